# Cedil

Cedil is a Python sizing tool that derives analog blocks on the open SKY130 kit
from a YAML specification. The first block is wake-rx-400, a ring-based
injection-locked frequency doubler. It takes a 200 MHz differential injection
and gives a 400 MHz LO to a mixer, from 1.0 V supplies. The block is specified
at 1.0 V on VDDC and VDDO only. With both supplies 5% low it fails to lock at
any trim code at ss, -20 C. A 3-bit current trim recentres the free-running
frequency at each corner. A part's trim code must be found with the injection
on, by a lock test of each code, as the lock bench's trim search does. The code
whose free-running frequency lies nearest 400 MHz fails to lock at sf, -20 C
with 200 mV and at ss, ff and sf, 85 C with 100 mV, and not every code that
locks meets the spur limit. The specification's rows are held at the code that
the search finds. The block's specification is `specs/wake-rx-400.yaml`.

## Requirements

The project uses the following tools, which are installed on the project's
machines.

- ngspice, xschem, Magic and netgen
- KLayout with its Python module
- the SKY130 kit (sky130A) under `PDK_ROOT`
- Python 3.11 with PyYAML, NumPy and SciPy
- `signoff`, the sign-off command

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has failing items, and each of them is listed in
`signoff/pending` with the reason.

## Set-up and use

On a fresh machine two commands do all the set-up, build the block and run the
tests.

```
make
make test
```

The first installs Cedil with its test dependencies, sweeps the gm/ID tables of
both transistors at the nine corners into `build/gmid/`, sizes wake-rx-400 from
its specification, and writes its sizes, predicted figures, schematic, netlist
and layout under `build/wake-rx-400/`. A specification
can be checked on its own, for example

```
python3 -m cedil check specs/wake-rx-400.yaml
```

which prints a one-line summary, or the field in error and exits with status 2.

The build stops after sizing when a figure that the sizer predicts for the laid-out
block misses a target of the specification, the locking range or the core current
at the locking code, at any injection amplitude. `python3 -m cedil build` prints each
target beside its predicted figure, names every miss with both figures and exits with
status 2. It keeps `sizes.json` and `predicted.json` for inspection and leaves no
device list, schematic, netlist or layout, so `make` stops there.

`make signoff` runs the full sign-off of wake-rx-400. Its lock, range and
phase-noise benches are Cedil's own, run by signoff on the extracted netlist as
`python3 -m cedil bench lock`, `python3 -m cedil bench range` and
`python3 -m cedil bench pnoise`, once for each corner, amplitude and mismatch
sample that a row asks for. `doc/benches.md` describes them and gives their
figures. `make smoke` asks signoff for the extracted netlist
of the built block and runs the lock bench's run of it once at tt and 100 mV, at the
trim code that the sizer predicts for the laid-out block, with the lock bench's
judgement of each line. The injector margins and the power-up of the rings at
all nine corners are printed by

```
python3 -m cedil margins build/wake-rx-400
```

The first-cut report in `doc/` gives the figures of these runs.

The lock bench's solver and time step are held against ngspice's default
solver at a 20 ps step by

```
python3 -m cedil steps build/extracted/doubler.spice
```

The sizer's predictions at tt are held against ngspice by the tests, and are
printed beside a fresh set of runs, edges of the locking range found by
bisection, by

```
python3 -m cedil compare build/wake-rx-400
python3 -m cedil compare build/wake-rx-400 --netlist build/extracted/doubler.spice --laid-out
```

the second for the extracted netlist that `make smoke` leaves. `doc/sizer.md`
describes the sizer and gives both tables.

Two targets of the layout are held against the extracted netlist that sign-off
leaves after its extraction step, for example

```
signoff run signoff/wake-rx-400.toml --only drc,lvs,pex
python3 -m cedil wiring build/signoff/wake-rx-400/netlists/doubler.spice
python3 -m cedil free-running build/wake-rx-400 --netlist build/signoff/wake-rx-400/netlists/doubler.spice
```

The first sums the capacitors on each of the six ring nets and fails when any
of them carries more than 10 fF of wiring. The second runs the lock bench's
transient with the injection off at codes 0 to 7, at tt, on the schematic and
on the extracted netlist. It prints the two free-running frequencies of each
code with their ratio, and fails when the extracted ring runs slower than 75% of
the schematic's at any code. Its sixteen runs take about six CPU minutes. The layout and
both figures are described in `doc/layout.md`.

Two checks of the built GDS stand beside signoff's:

```
python3 -m cedil check-layout build/wake-rx-400
python3 -m cedil antenna build/wake-rx-400
```

The first holds the substrate ring round every nfet and an n-tap ring round every
n-well, each closed in tap, local interconnect and met1 and labelled with its net.
The second runs Magic's antenna check with the kit's rules. Each prints one line a
problem and fails when it finds one. `.ci/run` runs both after `make`.

The equations of the current-reuse ILFM paper that the sizer uses are checked
against the paper's own figures by

```
python3 -m cedil theory
```

which prints the paper's figures beside the module's, as `doc/equations.md`
describes.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cedil/` | the Python package: specification reader, equations, gm/ID tables, sizer, circuit, schematic writer, layout generator and benches |
| `specs/` | block specifications in YAML |
| `signoff/` | sign-off configuration, limits and the list of pending items |
| `tests/` | pytest tests, with their own inputs in `tests/cases/`, copies of the paper's tables in `tests/fixtures/` and planted faults in `tests/faults/` |
| `doc/` | the first-cut report, the sizer report, the bench report, the equations, the gm/ID tables and the review table; `doc/figures/` holds the plots of a locked run and of the phase-noise spectra with the scripts that draw them (`pip install '.[plot]'`), and the script that tabulates a signoff run's bench figures |
