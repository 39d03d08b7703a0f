# Layout of wake-rx-400

The layout is drawn by `python3 -m cedil layout build/wake-rx-400`. Magic's sky130 generators draw one cell for each distinct device, and a KLayout script places the cells and draws the wiring, taps, wells and labels in the top cell. The GDS is built in CI and never committed.

![Floorplan](figures/floorplan.png)

The figure shows every placed device of the build of the tree of this report as a box, coloured by its part (`python3 doc/figures/plot_floorplan.py build/wake-rx-400 doc/figures/floorplan.png`). The dotted line is the block's vertical centre line, x = 0, about which the substrate ring is symmetric.

## Floorplan

From the bottom up the block holds the periphery, the lower area, the core's lower half, a p+ substrate strip on VSS across the whole block, the core's upper half and the upper area. A p+ substrate ring on VSS surrounds everything.

The core's upper half holds ring A and its latch inverters, and the lower half holds ring B and its latch inverters. The lower half is drawn by the same code as the upper one and mirrored in y about the centre strip. From the centre strip outwards each half has these rows.

| Row | Contents |
| --- | --- |
| nfet row | the nfets of the columns below, gate contacts facing outwards, sources strapped to the centre strip |
| gap | a landing zone, two met3 lanes, a landing zone, crossed by each column's met1 gate slab and met2 drain vertical |
| ring side | the inner side of the half's n-tap ring, 0.34 um wide, inside the n-well |
| pfet row | the pfets of the columns, gate contacts facing the gap |
| rails | a met2 VDDC rail, then a met2 rail with VR over the rings and VDDO over the buffers |
| DAC lanes | four met3 lanes, IBIAS, G0, G1 and G2, fed from their spines |
| DAC row | two pieces of each DAC leg, drains on a met2 bar brought down to VR between the legs, sources on the n-tap |
| n-tap | the outer side of the n-tap ring, an n+ strip on VDDC along the outer edge of the n-well |

The columns of a half, from left to right, are shared by both halves.

| Column | Upper half (ring A) | Lower half (ring B) |
| --- | --- | --- |
| dummy | nfet and pfet on their rails | nfet and pfet on their rails |
| buffer second | MBSAP over MBSAN, output LOP | MBSBP over MBSBN, output LON |
| buffer first | MBFAP over MBFAN | MBFBP over MBFBN |
| stage 3 | MA3P over MA3N, then latch MLA3 | MB3P over MB3N, then latch MLB3 |
| left | MDCA over MIN5 | MIP7 over MDCB |
| stage 1 | MA1P over MA1N, then latch MLA1 | MB1P over MB1N, then latch MLB1 |
| right | MIN6 | MIP8 |
| stage 2 | MA2P over MA2N, then latch MLA2 | MB2P over MB2N, then latch MLB2 |
| dummy | nfet and pfet on their rails | nfet and pfet on their rails |

The n-tap ring on VDDC closes round the pfet and DAC rows of its half, with tap, local interconnect and met1 on every side. Each gate slab jumps the ring's inner side on a met2 strap, between a via at the pfet landing zone and one just beyond the ring, and beside the ring the slab is no wider than its via pads.

An inverter column is a pfet above its nfet. Their gate contacts are joined by one met1 slab across the gap, and their drains by a met2 bar over each row's drain strips and one met2 vertical between the ring and latch columns of the stage. Stage 1 is centred on x = 0, so stage 3 drives stage 1 and stage 1 drives stage 2 on the gap's lower lane, each one column group to the right, and stage 2's output crosses stage 1 to stage 3 on the upper lane. Latch k of ring A, with input B_k and output A_k, stands right of ring A's stage k, and its gate is reached from the lower half on a met3 vertical that passes both nfet rows and the centre strip. Latch k of ring B is reached from the upper half in the same way.

The injector devices stand against stage 1 on either side at mirrored x, the right one drawn mirrored, and so do their capacitors C5 to C8 and resistors R5 to R8 in the areas. The injector gates and the return legs' gates (IBIAS for MDCA, VBN for MDCB) land in the gap from met4 verticals that come down from the areas. Each DAC leg is drawn as four pieces, two in each DAC row at mirrored x, so that its centroid lies on x = 0. A leg of fewer than four fingers has one piece a finger.

Each area holds two rows of horizontal poly resistors, a channel of met3 tracks and then the capacitors. The buffer capacitors CBA and CBB keep their bottom plates on A3 and B3 (Design review findings, Review of the compact floorplan, finding 11). Met4 spines beside the core join the two halves and the periphery. From the core outwards, VBN, VDDO and INP run on the left, and IBIAS, G0, G1, G2, VR, VBP, VDDC and INN on the right, so that each input runs beside a supply. The periphery holds the reference, the injector replicas and the trim logic in the earlier layout's style, an nfet row and a pfet row with a channel of met3 tracks between them.

Every row of the core, each DAC row and each periphery row ends in a dummy on its rail.

## Targets

The figures below are of the build of the tree of this report. Its sizes were derived with the wiring table of the layout before the core's n-tap rings were closed (Sizer of wake-rx-400, Method). The wiring and element counts come from `python3 -m cedil wiring` on the netlist that `signoff run signoff/wake-rx-400.toml --only drc,lvs,pex` leaves, and the frequencies from `python3 -m cedil free-running build/wake-rx-400 --netlist` on the same netlist. drc, lvs and pex pass.

| Target | Reached |
| --- | --- |
| laid-out free-running frequency at every code, at least 75% of the schematic's | 65.8% to 66.3%, missed |
| wiring on each of A1, A2, A3, B1, B2 and B3, at most 10 fF | 13.1 to 19.2 fF, missed |
| core area, at most 5,000 um2 | 7,299 um2, missed (the specification's limit is 10,000 um2) |

The three targets are missed, and the block still meets the specification's locking range (Sizer of wake-rx-400, Targets). The compact layout took the wiring of every ring net to between a half and three fifths of the row layout's, but the laid-out share of the frequency rose only from 57% to 66%, since the rings are the same devices and each ring node still carries wiring of the order of its devices' own capacitance. The block is 70.1 um wide and 104.2 um tall. Its width is set by the poly resistors of the areas, 50.6 um from end to end of each row, and the spines beside them, and its height by the two areas, the core and the periphery stacked.

## Wiring

| Net | Compact layout (fF) | Before the rings were closed, commit 7b92d1e (fF) | Row layout of commit e0d2a82 (fF) |
| --- | --- | --- | --- |
| A1 | 18.3 | 15.7 | 25.6 |
| A2 | 13.1 | 11.7 | 23.1 |
| A3 | 18.7 | 18.8 | 30.8 |
| B1 | 17.0 | 14.8 | 29.1 |
| B2 | 13.5 | 11.9 | 21.7 |
| B3 | 19.2 | 19.2 | 32.7 |

The figures of the earlier layouts are those of their committed builds, summed the same way. In a scratch build with three injector units, closing the core's n-tap rings added 1.0 to 1.3 fF to each ring net, mostly as coupling to VDDC. In the build of this tree, with four units, A3 and B3 carry what they did before the rings were closed, and A1 and B1, which carry the injectors' drains, 2.2 to 2.6 fF more. Most of what is on A1 and B1 lies in the devices' own strips and the met2 bars over the injectors and return legs, which stand on either side of stage 1. A3 and B3 also carry the buffer capacitors' bottom plates and their climb to the areas.

The longest routed nets, and the ring nets, by `python3 doc/figures/routes.py build/wake-rx-400` (half the perimeter of each net's met2, met3 and met4):

| Net | met2 (um) | met3 (um) | met4 (um) | Total (um) |
| --- | --- | --- | --- | --- |
| IBIAS | 62 | 137 | 102 | 302 |
| VBN | 18 | 113 | 119 | 249 |
| VR | 206 | 2 | 23 | 231 |
| G2 | 16 | 130 | 74 | 221 |
| G1 | 16 | 115 | 72 | 203 |
| G0 | 26 | 105 | 69 | 201 |
| VDDC | 120 | 5 | 62 | 186 |
| INN | 0 | 88 | 82 | 170 |
| VBP | 26 | 94 | 44 | 165 |
| INP | 0 | 81 | 82 | 162 |
| B3 | 19 | 43 | 29 | 90 |
| A3 | 18 | 43 | 28 | 89 |
| B2 | 19 | 34 | 0 | 53 |
| A2 | 18 | 34 | 0 | 52 |
| A1 | 33 | 17 | 0 | 50 |
| B1 | 31 | 17 | 0 | 48 |

The extracted netlist holds 6,839 resistors, 1,143 capacitors and 200 devices, against 7,058, 1,196 and 233 for the row layout of commit e0d2a82. The periphery's dummies are fewer and the DAC legs shorter, and most of the resistors that the row layout did not have are in the local interconnect of the closed rings.

## Free-running frequency

`python3 -m cedil free-running` runs the lock bench's transient with the injection off at tt, at each code, on the schematic netlist and on the extracted one.

| Code | Schematic (MHz) | Extracted (MHz) | Ratio |
| --- | --- | --- | --- |
| 0 | 486.9 | 320.6 | 0.658 |
| 1 | 567.1 | 374.4 | 0.660 |
| 2 | 632.8 | 417.7 | 0.660 |
| 3 | 686.1 | 454.1 | 0.662 |
| 4 | 731.5 | 483.6 | 0.661 |
| 5 | 768.5 | 508.9 | 0.662 |
| 6 | 799.7 | 530.0 | 0.663 |
| 7 | 829.2 | 548.5 | 0.661 |

An extracted run took 52.2 CPU s and a schematic run 10.7 CPU s, the means of eight, with other jobs on the machine. In the same comparison on the row layout of commit e0d2a82 the ratio was 0.566 to 0.579.

## Simulation time

One lock run at tt, 100 mV and code 1, the length of the lock bench's final run, took 51.6 CPU s on the extracted netlist of commit e0d2a82 and 48.7 CPU s on that of the compact layout, run side by side on this machine with other jobs. ngspice spends most of a run on the devices' models, whose count fell by a sixth, and less on the wiring's resistors. Over the CI runs, the lock bench's runs at the corners cost 29.1 CPU s each on the compact layout (commit 4232787) against 34.9 on the row layout (commit 602855f), both pinned to two cores, and the whole of `.ci/run` took 47 min 3 s against 61 min 3 s (Lock and range benches of wake-rx-400, CPU budget).

## Layout checks

signoff's DRC runs the kit's deck without its antenna rules, and no check of signoff's holds the guard rings, so two checks of Cedil's own read the built GDS. `.ci/run` runs both after `make` and fails when either fails.

| Check | Command | What it holds | Build of this tree |
| --- | --- | --- | --- |
| guard rings | `python3 -m cedil check-layout build/wake-rx-400` | every nfet diffusion lies inside a closed p+ tap loop outside the n-wells, and every n-well's diffusion inside a closed n+ tap loop within that well; the local interconnect and the met1 over each loop are closed too, and one of them carries the ring's net label, VSS or VDDC | passes |
| antennas | `python3 -m cedil antenna build/wake-rx-400` | Magic's `antennacheck` with the kit's sky130A.tech, after an extraction of the GDS, finds no gate over its ratio | passes |

The guard-ring check (`cedil/layout/guard.py`) works on KLayout regions. A loop is a tap polygon with a hole, and a ring holds when the devices or the well's diffusion lie in that hole. A gap cut across a ring removes the hole, so a broken ring reads as an absent one. The check looks at geometry and labels only, not at the contacts between the layers. Its tests cut the substrate ring, remove every n-tap, and cut a core ring's inner side through all three layers and through its met1 alone, each in a copy of the built block.

### Closing the core rings

Until this tree each core n-well had its n+ tap as a strip along its outer edge only, and the check failed there. A closed ring needs an inner side across the gap, and every gate slab has to jump that side on met2, since the ring's local interconnect and met1 are closed too. Four forms were drawn. All passed drc, lvs and the guard-ring check, and the three with three injector units in each pair took the locking range at tt and 0.1 V under the specification's 15%, where the open rings gave 16.49% (CI run of commit 7b92d1e).

| Form | Injector units | Wiring on A1, A3, B1 (fF) | Range at tt, 0.1 V | Band at the output (MHz) |
| --- | --- | --- | --- | --- |
| open rings, commit 7b92d1e | 3 | 15.7, 18.8, 14.8 | 16.49% | 359.1 to 423.6 |
| slabs at full width beside the ring | 3 | 17.1, 20.1, 16.4 | 14.91% | 361.4 to 419.7 |
| slabs narrowed to their via pads beside the ring, the inner side 0.8 um beyond the pfet landing zone's centre | 3 | 16.7, 19.8, 15.9 | 14.79% | 364.6 to 422.8 |
| the inner side 0.34 um beyond that centre, the lower via at it | 3 | 16.8, 19.8, 16.0 | 14.82% | 363.8 to 422.0 |
| the same with four units, this tree | 4 | 18.3, 18.7, 17.0 | 20.32% | 342.5 to 420.0 |

The closed-ring ranges come from `python3 -m cedil bench range` at code 2 on the extracted netlists, in scratch folders before CI.

The added wiring does not explain the loss. Adding 1.5 fF from each ring net to VDDC in the netlist of commit 7b92d1e lowered the band by about 10 MHz and the range only to 15.95%, whereas the closed rings left the band's centre where it was. The lock runs showed the cause. At tt, 0.1 V and code 2 the core drew 163.8 uA with the open rings and 168.6 uA with closed ones, and 169.0 uA with the open rings once every resistor of VDDC's wiring in their netlist was set to 1 mOhm. The open rings' VDDC wiring therefore dropped enough to cut the DAC's current by 3%. The closed ring's local interconnect and met1 lower that resistance, so the rings run at more current at the same code, and the injection ratio and the range fall with it.

The range was therefore restored by the sizer rather than the layout. Its design margin on the specification's range was 4/3, and the model gave 25.2% at tt and 0.1 V for three units, where the extracted block with closed rings measured 14.8%. The margin is now 1.7, which takes each injector pair to four units and each return leg with it (Sizer of wake-rx-400, The design). The stronger injection also took LOP's duty at 200 mV further from half, to 58.0% at ss_cold in a signoff run of a scratch build before CI, where three units gave 55.7%. That row stays in `signoff/pending`.

The antenna check (`cedil/layout/antenna.py`) runs Magic on the GDS with the kit's magicrc, extracts the top cell and runs `antennacheck` in its debug mode, the only mode that lists the violations. It fails unless Magic's own lines show that the extraction and the check ran to their end, every line in the check's section belongs to a violation, and Magic's count of feedback marks agrees with the violations listed. On the metal4 plane the kit's rule counts the metal's sidewall, perimeter times 0.845 um, over the gate area. For the written test layout, a 0.15 um by 1 um gate on a 100 um met4 wire 0.5 um wide, that is 2 x 100.5 x 0.845 / 0.15 = 1132 by hand, and Magic reports 1132.6 against its limit of 400. An earlier scratch run of the first-cut sizes failed MIN5 and MIN6 on metal4 at 430 to 450, and the compact layout passes with no mend. In a scratch run with every limit of a copy of the tech file set to 1, so that each gate's ratio is printed, the largest was 96.2 on metal4, at the NMOS injectors, and 40.0 at the PMOS injectors.

Two planted faults of the layout generator are `[[fault]]` entries of `signoff/wake-rx-400.toml`, each a patch under `tests/faults/` that signoff applies to a copy before it rebuilds the GDS.

| Fault | Patch | Fails |
| --- | --- | --- |
| open-injector-gate | a 0.3 um gap in the met1 stub of MIN5 just above its gate contacts, so the gate floats apart from GN5 | lvs |
| cut-spacing | the second contact of the centre substrate strip 0.3 um from the first, 0.13 um between the licons and between the mcons | drc |

## Misses

- **Targets.** The free-running share, the wiring and the area miss their targets, as in the section Targets.
- **Narrow DAC legs.** A leg of fewer than four fingers has one piece a finger, so its centroid lies off the centre line. The larger sizes of `tests/test_layout.py` make a block of 10,093 um2, a listed miss there.
