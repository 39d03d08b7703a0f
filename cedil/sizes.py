"""Device sizes of the doubler, and the first cut's fixed ratios.

The sizer (cedil/sizer.py) decides the block's sizes. The first cut's ratios are kept
because the layout tests draw them as a second, differently shaped instance.
"""

from dataclasses import asdict, dataclass

from cedil.spec import Spec

NFET_MIN_WIDTH = 0.42


@dataclass(frozen=True)
class Fet:
    w: float
    l: float
    m: int = 1  # devices of width w in parallel


@dataclass(frozen=True)
class Sizes:
    ring_n: Fet
    ring_p: Fet
    latch_n: Fet
    latch_p: Fet
    injector_n: Fet
    injector_p: Fet
    replica_n: Fet
    replica_p: Fet
    replica_feed: Fet
    replica_sink: Fet
    return_n: Fet
    return_p: Fet
    reference: Fet
    dac_base: Fet
    dac_unit: Fet
    trim_inverter_n: Fet
    trim_inverter_p: Fet
    switch_n: Fet
    switch_p: Fet
    pullup: Fet
    buffer_first_n: Fet
    buffer_first_p: Fet
    buffer_second_n: Fet
    buffer_second_p: Fet
    coupling_cap_side: float
    bias_resistor_length: float
    buffer_cap_side: float
    buffer_resistor_length: float
    trim_bits: int

    def as_dict(self) -> dict:
        return asdict(self)


def _fet(w: float, l: float) -> Fet:
    return Fet(round(w, 2), round(l, 2))


def first_cut(spec: Spec) -> Sizes:
    nl = 0.15
    pl = max(0.35, spec.pfet_minimum_length * 1e6)
    mirror_l = 0.5

    # ring and latch
    ring_n = _fet(4.0, nl)
    ring_p = _fet(8.0, pl)
    latch_n = _fet(max(NFET_MIN_WIDTH, ring_n.w / 3), nl)
    latch_p = _fet(ring_p.w / 3, pl)

    # each injector mirrors its replica one to one
    replica_n = _fet(2.0, nl)
    replica_p = _fet(4.0, pl)
    injector_n = replica_n
    injector_p = replica_p

    # reference and DAC, set against the extracted ring at tt so that code 4 runs near 400 MHz
    reference = _fet(2.0, mirror_l)
    dac_unit = _fet(2 * reference.w, mirror_l)
    dac_base = _fet(32 * reference.w, mirror_l)

    # small logic and buffers; the first buffer inverter is skewed low because the ring swings only to VR
    return Sizes(
        ring_n=ring_n,
        ring_p=ring_p,
        latch_n=latch_n,
        latch_p=latch_p,
        injector_n=injector_n,
        injector_p=injector_p,
        replica_n=replica_n,
        replica_p=replica_p,
        replica_feed=reference,
        replica_sink=replica_n,
        return_n=_fet(4 * replica_n.w, nl),
        return_p=_fet(4 * reference.w, mirror_l),
        reference=reference,
        dac_base=dac_base,
        dac_unit=dac_unit,
        trim_inverter_n=_fet(NFET_MIN_WIDTH, nl),
        trim_inverter_p=_fet(0.84, pl),
        switch_n=_fet(NFET_MIN_WIDTH, nl),
        switch_p=_fet(0.84, pl),
        pullup=_fet(0.84, pl),
        buffer_first_n=_fet(1.5, nl),
        buffer_first_p=_fet(3.5, pl),
        buffer_second_n=_fet(3.0, nl),
        buffer_second_p=_fet(7.0, pl),
        coupling_cap_side=10.0,
        bias_resistor_length=20.0,
        buffer_cap_side=5.0,
        buffer_resistor_length=20.0,
        trim_bits=spec.trim_bits,
    )
