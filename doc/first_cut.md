# First cut of wake-rx-400

This report covers the first laid-out instance of wake-rx-400, built by `make` from the specification `specs/wake-rx-400.yaml`. Its sizes came from fixed ratios in `cedil/sizes.py`. The sizer has since replaced them and changed the circuit, as the sizer report describes, so the figures below belong to the first cut only.

## Circuit

The block follows the plan. Two three-stage rings, A and B, of current-reuse inverters hang from VR, with a latch of back-to-back inverters between each A_k and B_k. The NMOS injector pair (MIN5, MIN6) draws from A1 to VSS, and the PMOS pair (MIP7, MIP8) pushes from VDDC into B1. Each injector gate has its own 10 um by 10 um MIM capacitor to INP or INN and its own 20 um res_high_po resistor to VBN or VBP. The two replicas are diodes of the injectors' own type and length. MFEED copies IREF into the NMOS replica MRN, and MSINK mirrors MRN to draw the PMOS replica MRP's current. Each injector mirrors its replica one to one, so each carries about IREF at rest.

The reference diode MREF carries IREF. The DAC is a base leg MD0 of 32 times MREF's width and three binary legs of 2, 4 and 8 times, so one code step is twice IREF while the legs are saturated. Each binary leg's gate is switched between IBIAS (the mirror's gate) and VDDC by a transmission gate and a pull-up, driven from its TRIM bit and a local inverter. No switch is in series with the current.

Each output has two inverters on VDDO. The ring swings only from 0 V to VR, about 0.78 V at tt, so the first inverter is skewed with a strong nfet and a weak pfet, which brings its trip point near the middle of the ring's swing. In an early trial on the schematic without that skew, LOP rose to only 0.17 V.

Every nfet body is VSS and every pfet body is VDDC, in one n-well. The ring and latch pfets therefore see a source-to-body voltage of VDDC less VR.

## Injector margins and power-up

The margin bench (`python3 -m cedil margins build/wake-rx-400`) checks at each of the nine corners that ring B's first-stage driver pulls B1 below the next stage's trip point while the PMOS pair pushes its quiescent current into B1. It also checks that ring A's driver lifts A1 above that trip point while the NMOS pair draws its current out of A1. VR, VBN and VBP come from a power-up transient of the whole block at the lowest trim code with the injection off, which gives the lowest VR. The rings are then cut open in a fixture of the same devices. Both margins must reach the bench's limit, and the power-up transient must leave A1 and B1 in antiphase. The table below is that command's output on the schematic netlist. The power-up run has since become the lock bench's run without injection, 130 ns long, with VR, VBN and VBP taken as its means over the last 16 input periods.

| Corner | VR (V) | VBN (V) | VBP (V) | trip (V) | B1 low (V) | A1 high (V) | pull-down (V) | pull-up (V) | antiphase |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.760 | 0.600 | 0.608 | 0.472 | 0.015 | 0.736 | 0.457 | 0.264 | yes |
| ss_cold | 0.835 | 0.670 | 0.481 | 0.476 | 0.005 | 0.815 | 0.470 | 0.340 | yes |
| ss_hot | 0.792 | 0.613 | 0.612 | 0.488 | 0.015 | 0.769 | 0.473 | 0.281 | yes |
| ff_cold | 0.722 | 0.575 | 0.613 | 0.455 | 0.019 | 0.695 | 0.436 | 0.240 | yes |
| ff_hot | 0.677 | 0.504 | 0.733 | 0.460 | 0.041 | 0.650 | 0.419 | 0.190 | yes |
| sf_cold | 0.818 | 0.571 | 0.417 | 0.392 | 0.004 | 0.772 | 0.388 | 0.380 | yes |
| sf_hot | 0.759 | 0.507 | 0.549 | 0.397 | 0.012 | 0.720 | 0.385 | 0.323 | yes |
| fs_cold | 0.787 | 0.686 | 0.690 | 0.566 | 0.021 | 0.773 | 0.545 | 0.207 | yes |
| fs_hot | 0.738 | 0.613 | 0.816 | 0.567 | 0.048 | 0.722 | 0.519 | 0.155 | yes |

## Layout

Magic's device generators draw every transistor, capacitor and resistor (`build/wake-rx-400/layout.tcl`), and a klayout.db script places and wires them (`build/wake-rx-400/layout.py`). The nfet row lies above the bottom side of the p+ guard ring. The pfet row is in one n-well inside an n-tap ring. Each row grows outward from the block's vertical centre line, with the rings and latches in the middle, then the injector pairs, mirrored about the centre line, then the buffers on the left and the DAC, reference, replicas and trim logic on the right, and a dummy at each end. The capacitors and resistors lie above the pfet row, mirrored the same way. Every terminal that is not a source on VSS or VDDC reaches its net's met3 track through a met2 column of its own, in a channel per row, and met4 joins a net's two channels.

The signoff run of this tree, limited to drc, lvs and pex, passed all three. It measured the figures below.

| Figure | Value |
|---|---|
| bounding box, `doubler.area_um2` | 6,818 um2 |
| wiring capacitance, `doubler.wiring_fF` | 495 fF |

Magic's resistance extraction ran on the cell, so the pex netlist carries parasitics "rc".

The DAC was first drawn at half its present base leg and unit. In a run of the smoke bench with the injection off on commit b046b9b, that layout's extracted ring free-ran near 212 MHz at code 4, against about 390 MHz on the schematic, and the run locked to the input's own 200 MHz. Summing the extracted capacitors by net showed 22 to 30 fF of wiring on each ring node, against 30 to 40 fF of device capacitance. The rings, latches and injectors were then drawn closer to the centre line, which took the six ring nets from 159 fF to 131 fF in all. The DAC's base and unit were then set from runs of the same bench at tt, first on "c" extractions of trial layouts and then on the "rc" netlist, which ran one code step slower, so that code 4 locks. The schematic's ring is correspondingly fast, and the sizer of a later issue must fold the wiring capacitance into its model.

## First timing

`make smoke` asks signoff for the extracted netlist of the cell (`signoff extract`, parasitics "rc") and runs one 200 ns transient of it at tt, 27 C. The supplies ramp from zero in 2 ns with every node discharged. The injection is 100 mV peak on each input, 200 MHz, from the start. The trim code is 4, the middle of the eight codes rounded up. ngspice runs on one thread with a 20 ps maximum step. The figures below are from that command on the tree of this commit.

| Figure | Value |
|---|---|
| ngspice CPU time | 192.7 s |
| output frequency over the last 50 ns | 400.06 MHz |
| mean VDDC current over the last 50 ns | 145.1 uA |
| mean VR over the last 50 ns | 0.788 V |
| locked | yes |
| drift of the even and odd crossings | 0.0016 and 0.0014 of an output period |
| alternation of odd against even crossings | -0.0025 of an output period |

The run is judged on the rising zero crossings of V(LOP) - V(LON) over its last 16 input periods (80 ns). It counts as locked only if every input period holds exactly two crossings, the even and the odd crossings each stay within 0.005 of an output period of the input's grid across the window, and each rising crossing of A1 lies within a quarter of the ring's period of a falling crossing of B1. The output frequency is the count of crossings over the last 50 ns divided by their span. The mean VDDC current is taken over the same 50 ns, and a test holds it to ngspice's own average within 1%.

The run looks locked. Every one of the last 16 input periods held two crossings of the differential output, the two sets of crossings kept their phases to within a sixth of the drift bound, and rings A and B ran in antiphase. One run at one corner, one amplitude and one code shows only that the extracted block can lock. The trim search, the other corners and the 200 mV amplitude come with the lock bench.

## CI budget

The plan took 30 to 40 CPU seconds for one lock bench on the extracted netlist. The smoke run above, a single 200 ns transient of the "rc" netlist, took 192.7 CPU seconds, of which about 8 s is the loading of the kit's models (a deck holding one resistor took 7.7 s). The same transient of a "c" extraction of a trial layout took 22 to 24 CPU seconds, and that netlist's ring ran about 3% faster than the "rc" one.

The table recounts the plan's largest items at one 200 ns run for each lock bench, the least that a bench can cost.

| Item | Runs | CPU min, "rc" | CPU min, "c" |
|---|---|---|---|
| lock at 9 corners and two amplitudes | 18 | 58 | 7 |
| lock Monte Carlo, 40 samples | 40 | 128 | 15 |
| spur fault, 18 lock runs after a rebuild | 18 | 58 | 7 |
| sum of these three | | 244 | 29 |

Two cores give 120 CPU minutes in the hour, so the lock bench cannot run on the "rc" netlist in CI at this cost even before its search runs are counted. The lock bench's issue must make it cheaper before any row or sample count is touched, for example by taking the "c" netlist for the transient benches, a longer maximum step, or shorter search runs, and must time the result again.

This issue's own CI job (build, tests, smoke and the whole signoff run) took 326 s of wall time on a clean clone of commit 01dd189, on a machine with eight cores and `make test` on four workers. The smoke run inside it took 202.7 CPU seconds, with the other jobs of the machine running beside it. The same job on a clean clone of commit 92db086, pinned to two cores with `taskset -c 0,1`, took 331 s, and its smoke run 211.7 CPU seconds.

## Not done in this issue

The lock, range and phase-noise benches, the equation module, the gm/ID tables, the sizer, the hand-over views, the mixer and the planted faults come with later issues. Their rows stay in the pending list. The margin bench and the smoke run were not run with mismatch. The guard rings are drawn but Cedil's own check of them is not built. Antenna rules are not run by signoff and were not checked.
