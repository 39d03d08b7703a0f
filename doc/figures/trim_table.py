"""The trim's worst step at each corner beside that corner's locking range, on the sizer's laid-out model.

    python3 doc/figures/trim_table.py specs/wake-rx-400.yaml

The block is sized afresh from the specification, which takes about half a minute."""

import sys

from cedil import sizer
from cedil.spec import load


def main(path: str) -> int:
    spec = load(path)
    sized = sizer.size(spec)
    judged = sizer.trim_steps(spec, sized.sizes)
    weak = min(spec.injection_amplitudes)
    base, unit = sized.sizes.dac_base, sized.sizes.dac_unit
    print(f"DAC base {base.m} x {base.w:g} um, unit {unit.m} x {unit.w:g} um\n")
    print(f"| Corner | Codes | Amplitude (V) | Step (%) | Range at {weak:g} V (%) |")
    print("| --- | --- | --- | --- | --- |")
    for corner in sizer.CORNER_NAMES:
        step = judged.worst_at(corner)
        print(f"| {corner} | {step.code} to {step.code + 1} | {step.amplitude:g} | {100 * step.fraction:.1f} "
              f"| {100 * judged.ranges[corner]:.2f} |")

    worst = judged.worst
    print(f"\nworst step {100 * worst.fraction:.1f}% at {worst.corner} and {worst.amplitude:g} V, limit "
          f"{100 * judged.limit:.2f}% from {judged.narrowest}, {'holds' if judged.holds else 'missed'}")
    return 0 if judged.holds else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
