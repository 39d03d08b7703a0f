# Sizer of wake-rx-400

The sizer (`cedil/sizer.py`) derives every transistor of wake-rx-400 from `specs/wake-rx-400.yaml` and the gm/ID tables, and predicts the block's figures at tt. `make` runs it through `python3 -m cedil build`, which writes `build/wake-rx-400/sizes.json` and `build/wake-rx-400/predicted.json` beside the schematic. This report explains the method, the design that it gives, its predictions against ngspice, and what it misses.

## Circuit changes that came with the sizer

Two parts were added to the plan's circuit before the sizer was written, after a design review whose findings are in the review table.

| Part | Devices | Purpose |
| --- | --- | --- |
| DC return legs | MDCA, a pfet from VDDC into A1 with its gate on IBIAS; MDCB, an nfet from B1 to VSS with its gate on VBN | They hand back the injector pairs' quiescent current, so that the NMOS pair does not pull ring A low and the PMOS pair does not push ring B high. |
| AC-coupled buffer | CBA and CBB, 5 um by 5 um MIM capacitors from A3 and B3 to the buffer inputs XA and XB; RBA and RBB, 20 um poly resistors from each first inverter's output back to its input, res_xhigh_po since the section Output buffer | The first inverter sits at its own trip point and follows the ring's swing at any VR, amplitude and corner. |

Both came from probes of the schematic at tt with injectors at three times the first cut's. At 200 mV on each input the injectors' DC left A3 swinging only to 0.43 V in short pulses, and the outputs stopped toggling. With ideal 20 uA sources returning that DC, the same probe swung from 0 to 0.75 V and locked at both amplitudes. The legs of the design return the quiescent current only, because that part follows a mirror of the replica over process and temperature, while the rise with amplitude does not.

## Method

The sizer works at tt for the laid-out block, so each ring node carries the wiring estimate below, and then checks the DAC at all nine corners.

1. **Ring.** Each stage is drawn from devices of the tables' 2 um reference width (`m` of them in parallel), nfet at 0.15 um and pfet at the specification's 0.35 um. The pfet count balances the two devices' current at VGS = 0.75 VDDC. The nfet count is the smallest whose node capacitance, gate plus drain, reaches three quarters of the smallest wiring estimate. The latches are a sixth of the ring (`LATCH_SHARE`).
2. **Operating point.** VR is where the two rings draw what the DAC and the DC paths give them. A ring stage draws `RING_DRIVE` (0.6) of its driver's on-current at VGS = VR, and the frequency is the current over the charge per period, `RING_CHARGE_FACTOR` (1.34) times the six nodes' C VR. Node capacitance is the charge-averaged Cgg of the next stage and latch from the tables, drain capacitance of 0.71 fF/um (nfet) and 0.51 fF/um (pfet), the injectors and return legs on A1 and B1, the buffer's coupling capacitor in series with its gate on A3 and B3, and the wiring.
3. **Injectors.** Each pair's current over one input period is read from the tables at the replica's bias, with the drain at its node's mean voltage. Only `INJECTOR_SATURATION` (0.3) of the rise of the mean and of the second harmonic counts, because the drain sits near ground for half of each output period. Following Section 2.1 of "A 17.8–34.8 GHz (64.6%) locking range current-reuse injection-locked frequency multiplier with dual injection technique", sin(alpha_max) = 2 gm,inj V_in / I_so, with gm,inj the pairs' mean second harmonic per volt, the factor 2 for the dual injection, and I_so the ring driver's mean on-current at VR. The range is 2 alpha_max / `RING_PHASE_SLOPE` (0.72), at most the doubler's 66.7%. The sizer takes the fewest NMOS units that reach 4/3 of the specified 15% at 100 mV, and stops earlier if 200 mV passes the Adler-type limit or if the VDDC current at tt and 200 mV passes the 250 uA budget.
4. **Return legs.** MDCA mirrors the reference diode and MDCB the NMOS replica, each in whole units, at the quiescent current of the pair that it serves.
5. **DAC.** For each corner and amplitude the sizer finds the DAC width that puts the free-running centre at 400 MHz. Base and unit are set so that codes 0 to 7 span all eighteen.
6. **Buffers.** The second inverter slews the 35 fF LO load in a tenth of a period, and the first drives the second with a taper of about three.

The wiring estimate per ring net comes from the "rc" extraction of the layout of an earlier design of the sizer, whose PMOS pair ran at the NMOS pair's current. The layout of the final design gave the values in the last column.

| Net | Estimate (fF) | Final layout (fF) |
| --- | --- | --- |
| A1 | 27.1 | 26.1 |
| A2 | 24.9 | 23.7 |
| A3 | 32.0 | 31.3 |
| B1 | 34.5 | 29.6 |
| B2 | 23.2 | 22.2 |
| B3 | 34.2 | 33.2 |

Four constants are set from runs rather than derived, and each is named in the code. `RING_DRIVE` and `RING_CHARGE_FACTOR` come from VR and the free-running frequency at codes 0, 5 and 7, and `INJECTOR_SATURATION` from the NMOS pair's mean current at 200 mV, all of a calibration design. `RING_PHASE_SLOPE` comes from that design's locking range at 100 mV. The calibration design had rings of 6 um and 10 um, injectors of 6 um (nfet) and 12 um (pfet), 12 um return legs and a DAC base of 36 um with a 8 um unit, with an ideal 22 fF capacitor on each ring node. It was simulated at tt in scratch probes that are not committed. Three-stage first-order stages would give a phase slope of 1.30 where 0.72 was measured.

## The design

| Part | Devices |
| --- | --- |
| ring | nfet 2 x 2 um / 0.15 um, pfet 3 x 2 um / 0.35 um |
| latch | nfet 0.67 um / 0.15 um, pfet 1 um / 0.35 um |
| NMOS injectors and replica | 3 x 2 um and 1 x 2 um / 0.15 um, 15 uA each at rest |
| PMOS injectors and replica | 3 x 2 um and 2 x 2 um / 0.35 um, 7.5 uA each at rest |
| return legs | MDCA 6 x 2 um / 0.5 um, MDCB 3 x 2 um / 0.15 um |
| DAC | reference 2 um / 0.5 um, base 29 x 2 um, unit 12 x 2 um |
| trim switches | nfet 2 um / 0.15 um, pfet 2 um / 0.35 um |
| buffers | first nfet 2 um, pfet 4 x 2 um; second nfet 2 um, pfet 4 x 2 um; bias resistor 20 um res_xhigh_po, about 114 kOhm |

By the tables the PMOS pair gives about a quarter of the NMOS pair's second harmonic at the same quiescent current, so matching the two, as finding 9 of the plan's review asks, would take several times the NMOS pair's current. The PMOS pair runs at half the NMOS pair's current instead (`PMOS_SHARE`), and the model counts both pairs' second harmonics. The dual-injection factor of 2 is therefore applied to their mean, which is the sum of the two.

`predicted.json` records the sizer's notes. For this design they are that four NMOS units would draw 273 uA at tt and 200 mV, that the model gives 16.5% at 100 mV against the 20% aimed at, and that the top code draws 330 uA at tt and 200 mV.

## Rules set by the lock bench

The lock bench on the extracted block (Lock and range benches of wake-rx-400) showed three
faults of the first sizing, which were studied in scratch runs of the extracted netlist
that are not committed. Each is now a rule of the sizer.

| Finding | Rule |
| --- | --- |
| At ss, -20 C no code reached 400 MHz. The DAC's legs sat in triode with VR at 0.943 V, and the latches, at a third of the ring, fought every edge of their nodes. | The latches are a sixth of the ring (`LATCH_SHARE`). |
| The extracted rings need 20 to 40 mV more VR for 400 MHz than the charge model gives, which halves a leg's current in triode. | The DAC's current per um is read 30 mV closer to VDDC (`DAC_HEADROOM_ALLOWANCE`). |
| At tt and 100 mV the lock took 115 ns. A switched DAC leg's gate reached IBIAS through minimum trim switches, which barely conduct near 0.41 V, and settled with a time constant near 30 ns after power-up. | Each trim switch is one 2 um unit. |

The tables of the next two sections were made on the design before these rules (commit
4b6f70a) and are not rerun. The prediction tests hold the present design at tt in CI.

## Output buffer

The buffer's first inverter is AC-coupled from A3 (or B3) through CBA, 50 fF, and biased
at its own trip point through RBA from its output OA back to its input XA. With RBA a
20 um res_high_po, about 22 kOhm, the bias network's time constant with the capacitor and
the inverter's gate was under 2 ns, less than one output period. Finding 8 of the sizer's
review had named that time constant.

At ss and sf, -20 C and 200 mV, the NMOS pair's DC rise pulls ring A low, and A3 stays
near 0 V for about two thirds of each period. Over that flat low phase XA drifted up
through RBA by about 0.25 V, so the first inverter spent the period near its trip point.
OA then swung from 0.13 to 0.80 V only, and the second inverter never pulled LOP below
half the supply. LON, on the balanced ring B, switched. The same drift skewed both lines'
duty by 5 to 9 points at the fs corners and at ss, -20 C and 100 mV.

RBA and RBB are now res_xhigh_po of the same 20 um, about 114 kOhm and a time constant
near 9 ns, so XA follows A3's whole waveform and the inverter switches where A3 crosses its
own mean. The footprint and area are unchanged. In the table below the figures before the
change are those of the CI run of commit aba58b7, and those after it come from scratch
probes of the extracted block with the new resistor, at the codes that run found. The
signed-off figures are in Lock and range benches of wake-rx-400, section Figures.

| Corner | vinj (V) | Before, LOP and LON (%) | After, LOP and LON (%) |
| --- | --- | --- | --- |
| tt | 0.1 | 50.4, 52.7 | 48.5, 48.4 |
| tt | 0.2 | 46.6, 54.2 | 48.8, 48.5 |
| ss_cold | 0.1 | 59.1, 57.8 | 52.3, 50.0 |
| ss_cold | 0.2 | 100.0, 51.8 | 57.5, 47.8 |
| sf_cold | 0.2 | 100.0, 45.1 | 55.1, 47.3 |
| ff_hot | 0.2 | 45.3, 54.3 | 45.1, 50.4 |
| fs_cold | 0.2 | 49.2, 58.8 | 49.1, 50.4 |
| fs_hot | 0.2 | 50.3, 57.6 | 48.3, 52.0 |

At ss and sf, -20 C and 200 mV, LOP still lies above 55%, because ring A's low mean
shortens A3's high phase itself. Three changes aimed at ring A's balance or at the lines'
symmetry were probed on the extracted block with the new resistor and are not taken.

| Attempt | ss_cold, 0.2 V, LOP (%) | sf_cold, 0.2 V, LOP (%) | Why it was not taken |
| --- | --- | --- | --- |
| amplitude-tracking return legs, a sense pair of 0.5 um on each injector gate mirrored into MDCA through a res_xhigh_po filter, and the same for MDCB | 58.3, unlocked at code 7 | 50.7 | 31.7 uA more at tt and 200 mV, and four of eight points lost lock at their codes |
| cross-coupled inverters between OA and OB, drawn and extracted | 61.6, unlocked at code 7 | | OA and OB cross the block and carried about 40 fF each, which slowed both lines. With the first inverter doubled, 60.3% |
| MDCA of 10 units instead of 6, returning about 20 uA more | 55.1 | 52.3 | 16.5 uA more at tt and 200 mV at the same code, which the sizer's budget would repay with an NMOS injector unit |
| MDCA of 7 units, built by the sizer with the DAC base it then gives, 27 units, and run through signoff's spec check | 56.6 | 54.0 | no code locked at ff_cold, 0.1 V, where code 0 ran at 381 MHz and code 1 at 426 MHz |

A longer res_xhigh_po of 30 or 40 um gave 57.8% and 58.0% at ss_cold, 0.2 V, no better
than 20 um. The two points stay open in `signoff/pending` with their figures.

The change costs locking range. The 22 kOhm resistor, driven from the inverter's output,
loaded A3 and B3 more than the 114 kOhm one does. With the old resistor in the same
extracted netlist, code 1 ran free at 414.6 MHz and locked at 368 MHz with 100 mV on each
input. With the new one it ran free at 421.2 MHz and did not lock at 368 or 371 MHz. The
range bench at tt and 100 mV went from 14.71% to 13.05%, both at code 1, in the runs named
in Lock and range benches of wake-rx-400, section Figures.

## Predictions against ngspice

`python3 -m cedil compare build/wake-rx-400` runs the schematic at tt and prints the table below. It finds each range edge by bisection to 0.25 MHz at the input. The schematic has no wiring, so it runs fast, and its lowest code already lies above 400 MHz. Its locking code is therefore the code nearest 400 MHz, code 0, and the band lies around that code's own frequency. The table is the output of that command on the tree of this report.

| Figure | Predicted | Simulated | Error |
| --- | --- | --- | --- |
| free-running, code 0 (MHz) | 621.5 | 536.1 | +16% |
| free-running, code 1 (MHz) | 710.1 | 622.7 | +14% |
| free-running, code 2 (MHz) | 783.1 | 687.5 | +14% |
| free-running, code 3 (MHz) | 844.5 | 737.5 | +15% |
| free-running, code 4 (MHz) | 895.0 | 777.9 | +15% |
| free-running, code 5 (MHz) | 938.4 | 809.9 | +16% |
| free-running, code 6 (MHz) | 974.2 | 836.5 | +16% |
| free-running, code 7 (MHz) | 1005.8 | 858.7 | +17% |
| 0.1 V, code 0, locking range (%) | 21.7 | 23.9 | -9% |
| 0.1 V, code 0, band centre (MHz) | 603.2 | 501.8 | +20% |
| 0.1 V, code 0, VDDC current (uA) | 179.1 | 172.6 | +4% |
| 0.1 V, top code, VDDC current (uA) | 296.6 | 270.6 | +10% |
| 0.1 V, code 0, lock time (ns) | 16.9 | 59.8 | -72% |
| 0.2 V, code 0, locking range (%) | 66.7 | 52.7 | +26% |
| 0.2 V, code 0, band centre (MHz) | 543.9 | 464.1 | +17% |
| 0.2 V, code 0, VDDC current (uA) | 185.8 | 183.1 | +1% |
| 0.2 V, top code, VDDC current (uA) | 310.5 | 283.6 | +9% |
| 0.2 V, code 0, lock time (ns) | 5.5 | 60.3 | -91% |

`tests/test_predictions.py` holds these in CI with the tolerances below, each tight enough to catch a factor of 2. It also builds the second specification and holds its free-running frequencies and its range at 100 mV.

| Figure | Tolerance, against the prediction | Test |
| --- | --- | --- |
| free-running frequency, every code | 30% | `test_free_running_frequency_of_every_code` |
| locking range, both amplitudes | 40% | `test_locking_range` |
| VDDC current, locking and top code | 15% | `test_core_current_at_the_locking_and_top_codes` |
| lock time | 40% | `test_lock_time`, a listed miss |
| area, against the drawn outline | 30% | `test_area_against_the_drawn_outline` |

The area estimate is the devices' footprints over a fill of 0.181, set from the layout of the sizer's first design. It gave 8,393 um2 for this design, and signoff measured 8,667 um2.

## Hand checks

Each kind of predicted figure is also compared at one point with a hand calculation, and the sizer's tests repeat these.

- Frequency. A node of 60 fF swung to 0.8 V six times a period at 400 MHz takes 6 x 60 fF x 0.8 V x 400 MHz = 115 uA. The model's frequency is exactly the current over its charge per period (`test_ring_frequency_is_charge_over_current`).
- Drain capacitance. An AC reading of one 2 um device gave 0.71 fF/um for the nfet at VDS 0.4 V and 0.51 fF/um for the pfet (`test_drain_capacitance_matches_an_ac_reading`).
- Locking range. At a ratio of 0.1 the angle is asin(0.1) = 0.1002 rad, which gives 2 x 0.1002 / 0.72 = 27.8%, and a quarter turn stops at the 66.7% ceiling (`test_range_follows_the_angle_and_stops_at_the_ceiling`).
- Current. The VDDC current is the reference, the two replicas, the DAC, MDCA and the PMOS pair. At code 0 and 100 mV on the schematic the model gives 5 + 10 + 115.1 + 30.2 + 18.8 = 179.1 uA, against 172.6 uA in the run above.
- Area. An nfet of four 2 um fingers at 0.15 um takes 3.3 um by 4 x 0.45 um + 1.5 um, 10.9 um2 (`test_area_is_the_footprint_over_the_fill`).
- Lock time. At 23.9% and 502 MHz the Adler half range is 60 MHz, so the time constant is 1/(2 pi 60 MHz) = 2.7 ns, and ln(100) of them is 12 ns. The run took 60 ns, see the misses.

## Extracted netlist

`python3 -m cedil compare build/wake-rx-400 --netlist build/extracted/doubler.spice --laid-out --allowance 300 --resolution 1` holds the "rc" netlist that `make smoke` extracts against the predictions with wiring. Its lock runs leave 300 ns after the injection starts, because at 100 ns the run at the band's centre had not settled (see Misses), and it finds the edges to 1 MHz at the input. The table is that command's output on the tree of this report, which took 121 CPU minutes.

| Figure | Predicted | Simulated | Error |
| --- | --- | --- | --- |
| free-running, code 0 (MHz) | 326.3 | 312.9 | +4% |
| free-running, code 1 (MHz) | 374.0 | 363.4 | +3% |
| free-running, code 2 (MHz) | 413.6 | 401.4 | +3% |
| free-running, code 3 (MHz) | 446.9 | 431.0 | +4% |
| free-running, code 4 (MHz) | 474.4 | 453.6 | +5% |
| free-running, code 5 (MHz) | 498.1 | 473.0 | +5% |
| free-running, code 6 (MHz) | 517.7 | 488.5 | +6% |
| free-running, code 7 (MHz) | 535.0 | 502.0 | +7% |
| 0.1 V, code 2, locking range (%) | 16.2 | 13.6 | +19% |
| 0.1 V, code 2, band centre (MHz) | 405.8 | 386.3 | +5% |
| 0.1 V, code 2, VDDC current (uA) | 225.3 | 209.2 | +8% |
| 0.1 V, top code, VDDC current (uA) | 296.6 | 261.7 | +13% |
| 0.1 V, code 2, lock time (ns) | 22.6 | 108.7 | -79% |
| 0.2 V, code 3, locking range (%) | 64.9 | 49.1 | +32% |
| 0.2 V, code 3, band centre (MHz) | 416.9 | 367.7 | +13% |
| 0.2 V, code 3, VDDC current (uA) | 254.1 | 236.1 | +8% |
| 0.2 V, top code, VDDC current (uA) | 310.5 | 273.3 | +14% |
| 0.2 V, code 3, lock time (ns) | 5.6 | 76.1 | -93% |

With the wiring in place the model's frequencies fall within 7%, since its constants were set with wiring on each node.

## Targets

| Target | Reached | Run |
| --- | --- | --- |
| locking range on the schematic at tt, one code, both amplitudes, at least 20% | 23.9% at 100 mV and 52.7% at 200 mV, at code 0 | the schematic table |
| locking range on the extracted netlist at tt, at least 15% | 13.6% at 100 mV, missed; 49.1% at 200 mV | the extracted table |
| VDDC current at the top code, at most 230 uA | 261.7 uA at 100 mV and 273.3 uA at 200 mV on the extracted netlist, missed | the extracted table |
| core area within 10,000 um2 | 8,667 um2 | `signoff run signoff/wake-rx-400.toml --only drc,lvs,pex` |

The extracted range at 100 mV is missed after the three attempts below, with 13.6% as the best figure. It is limited by the current budget. Each NMOS injector unit adds 15 uA at rest that MDCA returns from VDDC, and the wiring, larger than the ring's own capacitance, sets the rings' current at 400 MHz. A fourth unit would take the current at tt and 200 mV to 271 uA by the model, over the row's 250 uA. The next levers are the ones that free current: AC-coupled injector drains (finding 11 of the sizer's review), which would take the return legs out of the budget, and shorter ring tracks, whose coupling across the centre line makes up much of the wiring.

The top-code current is missed too. The DAC's span covers the eighteen corner and amplitude centres, and by the model ss at -20 C and 200 mV needs 2.8 times the DAC width of ff at 85 C and 100 mV, because VR rises towards VDDC there and the DAC legs leave saturation. At tt the top code therefore draws far more than 400 MHz needs. The binding row holds the current at the code that the search finds, 209 uA at 100 mV and 236 uA at 200 mV on the extracted netlist.

## Attempts at the range target

Three designs were simulated on the way to the one above.

1. Rings of 6 um and 10 um, injectors at three times their replicas with equal pairs at 15 uA each, 12 um return legs, and an ideal 22 fF on each ring node, in a scratch probe at tt. At the code nearest 400 MHz it locked from between 170 and 180 MHz to between 200 and 210 MHz at 100 mV, about 16%, and from 160 MHz or lower to 220 MHz at 200 mV. It drew 224 uA and 238 uA. This is the calibration design.
2. The same with injectors at four times their replicas, and variants with rings of 4 um and 8 um. At 100 mV the band reached from 170 to 200 MHz, at least 16%, and the blocks drew 223 to 258 uA at their lock codes. The smaller rings did not reach 400 MHz with the DAC that the probes gave them.
3. The sizer's design. With the PMOS pair at the NMOS pair's current, the budget allowed two NMOS units and the model gave 12.2% on the laid-out block. With the PMOS pair at half that current it allowed three, which gave 16.2% by the model and 13.6% on the extracted netlist.

## Misses

- **Lock time.** The schematic runs take 60 ns and the extracted ones 76 and 109 ns, where the Adler time constant gives 6 to 23 ns. Something slower than the Adler dynamics sets the lock time, possibly the re-settling of the rings' operating point, IBIAS and the buffer's bias when the injection starts. At 100 mV the extracted block misses the specification's 100 ns, and `make smoke`, whose 200 ns run has the injection on from the start, ends with the phase still drifting by 0.0073 of an output period against the lock test's 0.005. The test is a listed miss.
- **Free-running frequency.** The model runs 14% to 17% fast on the schematic, because its constants were set with wiring on each node. The band centre inherits the error.
- **200 mV range.** The model gives 66.7% and 64.9% at 200 mV, where the runs gave 52.7% on the schematic and 49.1% on the extracted netlist. The injection ratio there is 0.23 to 0.36, outside the small-angle regime in which the linear phase slope was set. Since the buffer's bias resistor became 114 kOhm (section Output buffer), the schematic locks over 31.1% at 200 mV in the prediction test, outside its 40% tolerance. The old 22 kOhm resistor, driven from the inverter's output, loaded A3 and B3 with a loss that widened the band, and the model has no term for it. The 200 mV case is a listed miss in `tests/test_predictions.py`.
- **PMOS pair.** Its second harmonic is about a quarter of the NMOS pair's, against finding 9 of the plan's review.
- **Corners and mismatch.** The predictions are for tt only. The DAC's coverage of the other corners rests on the model, which was not checked there. The binary legs give unequal steps in frequency. By the laid-out model at tt they shrink from 13.6% between codes 0 and 1 to 3.3% between codes 6 and 7, and the lowest steps, which the fast corners use, are wider than two thirds of the predicted 16% range. The rule that some code lies within a third of the range of 400 MHz may therefore fail at ff.

## Refusal of a specification

Before it draws anything, `python3 -m cedil build` holds the sizer's predictions for the
laid-out block against the specification's targets. The laid-out figures are used because
they carry the wiring of the ring nets, as the signed-off block does. At every injection
amplitude the locking range `lock_pct` must reach `targets.locking_range`, and the core
current at the locking code `core_ua_locking` must stay within
`targets.core_current_budget`. For wake-rx-400 moved to 250 MHz in and 500 MHz out
(`tests/cases/wake-rx-500.yaml`) the build prints the rows below.

| Field | Amplitude | Laid-out figure | Target | Predicted | Result |
| --- | --- | --- | --- | --- | --- |
| targets.locking_range | 0.1 V | lock_pct | at least 15% | 4.41% | missed |
| targets.locking_range | 0.2 V | lock_pct | at least 15% | 18.32% | met |
| targets.core_current_budget | 0.1 V | core_ua_locking | at most 250 uA | 239.23 uA | met |
| targets.core_current_budget | 0.2 V | core_ua_locking | at most 250 uA | 243.19 uA | met |

Each missed row is named on the standard error with both figures, and the build exits
with status 2. It keeps `sizes.json` and `predicted.json` for inspection. The device list,
schematic, netlist and layout of an earlier build are removed when a build starts, so a
refused specification leaves none of them and `make` stops at the netlist. A predicted
figure that is missing or is not a positive number stops the build with status 1.

The sizer itself refuses two kinds of specification with an error that names the field.
These are a locking range at or above a doubler's ceiling, and a current budget that a
single injector unit already exceeds at tt. The sizer holds the budget at code 0 with the
DAC centred on the output frequency, whereas the build holds it at the locking code, which
can draw more when the trim steps are coarse. On two trim bits, wake-rx-400 draws 252.02 uA
at its locking code at 200 mV by the model. The build refuses this against a budget of
251 uA (`tests/cases/targets-budget-below-prediction.yaml`), although the sizer kept three
injector units within that budget.

The specification reader refuses a supply above the top of the tables' voltage grids, 1.2 V
(`cedil.gmid.HIGHEST_SUPPLY`), naming `supplies.vddc` or `supplies.vddo`. All of these
checks are on the model. A block that passes them can still miss at sign-off, as the
extracted range at 100 mV does in the section Targets.

The planted fault `no-dual-injection-factor` makes the sizer predict about 9% at 100 mV for
the laid-out block, so the committed specification would now stop before the netlist that
the fault's prediction test simulates. signoff builds that fault from
`tests/cases/fault-no-dual-injection-factor.yaml`, the same specification with an 8% range
target, which gives the same sizes. In a scratch copy the prediction test then read 23.4%
on the schematic against 11.4% predicted and failed as intended.

## Second specification

`tests/cases/wake-rx-320.yaml` asks for 320 MHz from 160 MHz with otherwise the same figures. The sizer gives the same ring, injectors and return legs, a DAC of 21 base and 5 unit, and notes that the top code draws 250 uA. The tests hold its free-running frequencies and its range at 100 mV against ngspice with the tolerances above. `python3 -m cedil compare` on its schematic, built into a scratch folder, gave the figures below.

| Figure | Predicted | Simulated | Error |
| --- | --- | --- | --- |
| free-running, code 0 (MHz) | 500.9 | 404.1 | +24% |
| free-running, code 7 (MHz) | 832.4 | 727.7 | +14% |
| 0.1 V, code 0, locking range (%) | 28.4 | 33.2 | -14% |
| 0.1 V, code 0, band centre (MHz) | 480.4 | 372.5 | +29% |
| 0.1 V, code 0, VDDC current (uA) | 147.5 | 143.3 | +3% |
| 0.1 V, top code, VDDC current (uA) | 240.0 | 225.3 | +7% |
| 0.1 V, code 0, lock time (ns) | 16.1 | 59.1 | -73% |
| 0.2 V, code 0, locking range (%) | 66.7 | at least 62.9 | |

Its lowest code gives the largest frequency error of either block, 24% of the simulated figure, and still lies within the test's 30% of the prediction.

## CI budget

`make smoke` now runs the extracted netlist at the laid-out locking code, code 2. The block's netlist is larger than the first cut's, since every modelled transistor is drawn as fingers, and one 200 ns run at a 20 ps step took 458.7 CPU s in the CI run on eight cores and 511.3 CPU s in the run pinned to two, against 192.7 CPU s for the first cut.

| Run | Commit | Wall time | Notes |
| --- | --- | --- | --- |
| `.ci/run` on a clean clone, eight cores | 83f73b7 | 1,391 s | `make test` 356 s; the extracted comparison ran beside it on eight jobs |
| `.ci/run` on a clean clone, `taskset -c 0,1` | 4cdc17d | 2,035 s | `make test` 843 s, the gm/ID sweep 84 s, signoff's faults 522 s; the extracted comparison ran beside it |

Both runs shared the machine with the extracted comparison, so their times are upper bounds. Signoff's two faults take most of their time in `no-dual-injection-factor`, which rebuilds the predictions and finds both ranges by bisection. The lock and range benches of the next issue run on the extracted netlist, and at about 500 CPU s per 200 ns run they cannot fit two cores' hour without the faster solver settings that that issue measures.

