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

1. **Ring.** Each stage is drawn from devices of the tables' 2 um reference width (`m` of them in parallel), nfet at 0.15 um and pfet at the specification's 0.35 um. The pfet count balances the two devices' current at VGS = 0.75 VDDC. The nfet count is the smallest whose node capacitance, gate plus drain, reaches 1.5 times the smallest wiring estimate (`RING_SHARE`). The latches are a sixth of the ring (`LATCH_SHARE`).
2. **Operating point.** VR is where the two rings draw what the DAC and the DC paths give them. A ring stage draws `RING_DRIVE` (0.6) of its driver's on-current at VGS = VR, and the frequency is the current over the charge per period, `RING_CHARGE_FACTOR` (1.34) times the six nodes' C VR. Node capacitance is the charge-averaged Cgg of the next stage and latch from the tables, drain capacitance of 0.71 fF/um (nfet) and 0.51 fF/um (pfet), the injectors and return legs on A1 and B1, the buffer's coupling capacitor in series with its gate on A3 and B3, and the wiring.
3. **Injectors.** Each pair's current over one input period is read from the tables at the replica's bias, with the drain at its node's mean voltage. Only `INJECTOR_SATURATION` (0.3) of the rise of the mean and of the second harmonic counts, because the drain sits near ground for half of each output period. Following Section 2.1 of "A 17.8–34.8 GHz (64.6%) locking range current-reuse injection-locked frequency multiplier with dual injection technique", sin(alpha_max) = 2 gm,inj V_in / I_so, with gm,inj the pairs' mean second harmonic per volt, the factor 2 for the dual injection, and I_so the ring driver's mean on-current at VR. The range is 2 alpha_max / `RING_PHASE_SLOPE` (0.72), at most `BAND_LIMIT` (42%, section Range at large injection). The sizer takes the fewest NMOS units that reach 1.7 times the specified 15% at 100 mV (`DESIGN_MARGIN`), and stops earlier if 200 mV passes the Adler-type limit or if the VDDC current at tt and 200 mV passes the 250 uA budget.
4. **Return legs.** MDCA mirrors the reference diode and MDCB the NMOS replica, each in whole units, at the quiescent current of the pair that it serves.
5. **DAC.** For each corner and amplitude the sizer finds the DAC width that puts the free-running centre at 400 MHz. Base and unit are set so that codes 0 to 7 span all eighteen, and where some base and unit allow it, so that every step lies within 60% of the smallest locking range at 100 mV (section Trim steps).
6. **Buffers.** The second inverter slews the 35 fF LO load in a tenth of a period, and the first drives the second with a taper of about three.
7. **Lock time.** The lock bench starts the injection 20 ns after power-up, while the NMOS injectors' bias is still coming up. The predicted lock time runs from that enable until the phase that the bias's shortfall holds and the Adler settling of the starting phase together lie within the lock test's drift. The section Lock time gives the model and its runs.

The wiring estimate per ring net comes from the "rc" extraction of the compact layout of commit 7b92d1e, whose core n-tap rings were still open and whose injectors had three units (Layout of wake-rx-400, Wiring), summed by `python3 -m cedil wiring`. The earlier row layout's figures are beside it.

| Net | Compact layout of commit 7b92d1e (fF) | Row layout of commit 83f73b7 (fF) |
| --- | --- | --- |
| A1 | 15.7 | 26.1 |
| A2 | 11.7 | 23.7 |
| A3 | 16.4 | 31.3 |
| B1 | 14.8 | 29.6 |
| B2 | 11.9 | 22.2 |
| B3 | 16.7 | 33.2 |

The layout of this tree carries 13.1 to 19.2 fF, up to 2.6 fF more than the estimate. With those figures `RING_SHARE` would take the rings to three nfet and five pfet units and the top code to 319 uA at tt and 200 mV, so the estimate was kept and the rings stay as they were measured.

`RING_SHARE` was three quarters until the compact layout. With that share and the compact layout's wiring the sizer gave rings of one nfet and two pfet units, and the extracted block free-ran at 59% of its schematic's frequency at every code (`python3 -m cedil free-running` on that build). At 1.5 the rings are as before and the model gives 67%. At 2 it gives 74%, but 208 uA at tt and 100 mV.

Four constants are set from runs rather than derived, and each is named in the code. `RING_DRIVE` and `RING_CHARGE_FACTOR` come from VR and the free-running frequency at codes 0, 5 and 7, and `INJECTOR_SATURATION` from the NMOS pair's mean current at 200 mV, all of a calibration design. `RING_PHASE_SLOPE` comes from that design's locking range at 100 mV. The calibration design had rings of 6 um and 10 um, injectors of 6 um (nfet) and 12 um (pfet), 12 um return legs and a DAC base of 36 um with a 8 um unit, with an ideal 22 fF capacitor on each ring node. It was simulated at tt in scratch probes that are not committed. Three-stage first-order stages would give a phase slope of 1.30 where 0.72 was measured.

## The design

| Part | Devices |
| --- | --- |
| ring | nfet 2 x 2 um / 0.15 um, pfet 3 x 2 um / 0.35 um |
| latch | nfet 0.67 um / 0.15 um, pfet 1 um / 0.35 um |
| NMOS injectors and replica | 4 x 2 um and 1 x 2 um / 0.15 um, 20 uA each at rest |
| PMOS injectors and replica | 4 x 2 um and 2 x 2 um / 0.35 um, 10 uA each at rest |
| return legs | MDCA 8 x 2 um / 0.5 um, MDCB 4 x 2 um / 0.15 um |
| DAC | reference 2 um / 0.5 um, base 19 x 2 um, unit 6 x 2 um |
| trim switches | nfet 2 um / 0.15 um, pfet 2 um / 0.35 um |
| buffers | first nfet 2 um, pfet 4 x 2 um; second nfet 2 um, pfet 4 x 2 um; bias resistor 20 um res_xhigh_po, about 114 kOhm |

By the tables the PMOS pair gives about a quarter of the NMOS pair's second harmonic at the same quiescent current, so matching the two, as finding 9 of the plan's review asks, would take several times the NMOS pair's current. The PMOS pair runs at half the NMOS pair's current instead (`PMOS_SHARE`), and the model counts both pairs' second harmonics. The dual-injection factor of 2 is therefore applied to their mean, which is the sum of the two.

`predicted.json` records the sizer's notes. For this design they are that no DAC of whole units covers every corner within the trim's step rule (section Trim steps), and that the top code draws 279 uA at tt and 200 mV, above the plan's 230 uA. The laid-out prediction at tt is 32.84% at 100 mV at code 1, drawing 176.55 uA, and 221.45 uA at 200 mV at code 3.

Until this tree the margin was 4/3, and the sizer took three units of each pair, for which the model gave 25.18% at 100 mV. The extracted block of those sizes measured 16.49% with the core's n-tap rings open (CI run of commit 7b92d1e) and 14.82% with them closed, in a range run of a scratch build (Layout of wake-rx-400, Closing the core rings). The margin of 1.7 covers that shortfall and takes each pair to four units.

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
| free-running, code 0 (MHz) | 518.5 | 486.9 | +6% |
| free-running, code 1 (MHz) | 599.1 | 567.1 | +6% |
| free-running, code 2 (MHz) | 670.5 | 632.8 | +6% |
| free-running, code 3 (MHz) | 732.5 | 686.1 | +7% |
| free-running, code 4 (MHz) | 788.2 | 731.5 | +8% |
| free-running, code 5 (MHz) | 836.6 | 768.5 | +9% |
| free-running, code 6 (MHz) | 880.6 | 799.7 | +10% |
| free-running, code 7 (MHz) | 918.1 | 829.2 | +11% |
| 0.1 V, code 0, locking range (%) | 39.5 | 39.6 | -0% |
| 0.1 V, code 0, band centre (MHz) | 489.8 | 435.3 | +13% |
| 0.1 V, code 0, VDDC current (uA) | 156.7 | 152.6 | +3% |
| 0.1 V, top code, VDDC current (uA) | 264.7 | 242.4 | +9% |
| 0.1 V, code 0, lock time (ns) | 67.8 | 59.7 | +13% |
| 0.2 V, code 0, locking range (%) | 42.0 | 29.2 | +44% |
| 0.2 V, code 0, band centre (MHz) | 393.9 | 413.4 | -5% |
| 0.2 V, code 0, VDDC current (uA) | 163.7 | 163.8 | -0% |
| 0.2 V, top code, VDDC current (uA) | 278.8 | 257.5 | +8% |
| 0.2 V, code 0, lock time (ns) | 69.5 | 62.9 | +11% |

`tests/test_predictions.py` holds these in CI with the tolerances below, each tight enough to catch a factor of 2. It also builds the second specification and holds its free-running frequencies and its range at 100 mV.

| Figure | Tolerance, against the prediction | Test |
| --- | --- | --- |
| free-running frequency, every code | 30% | `test_free_running_frequency_of_every_code` |
| locking range, both amplitudes | 40% | `test_locking_range` |
| VDDC current, locking and top code | 15% | `test_core_current_at_the_locking_and_top_codes` |
| lock time | 40% | `test_lock_time` |
| area, against the drawn outline | 30% | `test_area_against_the_drawn_outline` |

The area estimate is the devices' footprints over a fill of 0.181, set from the layout of the sizer's first design. It gave 8,393 um2 for this design, and signoff measured 8,667 um2.

## Range at large injection

The Adler angle grows with the injection ratio, and at 200 mV that ratio is 0.76 on the schematic and 0.43 on the laid-out block, where the angle alone would reach the doubler's ceiling of 66.7%. The runs show instead that the band stops growing at about 100 mV. The table gives the schematic of this tree at tt and code 0, whose free-running frequency is 486.9 MHz, in scratch runs before CI of `cedil.benches.range.measure` to 0.5 MHz at the output, each started at 0.98, 0.95 or 0.9 of that frequency until the start locked.

| Amplitude (V) | Band at the output (MHz) | Range | Low edge, from the free-running frequency | High edge |
| --- | --- | --- | --- | --- |
| 0.05 | 459.6 to 492.5 | 6.89% | -5.6% | +1.1% |
| 0.1 | 349.3 to 500.7 | 35.61% | -28.3% | +2.8% |
| 0.15 | 348.6 to 503.3 | 36.32% | -28.4% | +3.4% |
| 0.2 | 353.1 to 473.4 | 29.12% | -27.5% | -2.8% |

The band lies almost wholly below the free-running frequency, and past 100 mV its low edge stays near 0.72 of it. At 100 mV both edges fail by a phase slip, as the Adler model has it. At 200 mV neither does. In the comparison runs of the build with four injector units, under the earlier lock test, the runs below the low edge still held two crossings of LOP - LON in every input period with both phases held, but rings A and B had left antiphase. Above the high edge LOP crossed mid-supply only once an input period. Near the free-running frequency at 200 mV, A3 stops switching and LOP stays between 0.42 and 0.65 V, which the present lock test reads as unlocked (schematic, 486.9 MHz). The prediction test and `python3 -m cedil compare` therefore start their search at the predicted centre.

The second specification behaves alike. Its schematic at code 0, free-running at 379.2 MHz, locked from 257.5 to 390.7 MHz at 100 mV (41.11%) and from 233.3 to 357.8 MHz at 200 mV (42.13%), in the same kind of run.

No term of the circuit was found for where the rings fail, so the model stops the range at `BAND_LIMIT`, 42%, the wider of the second specification's two bands rounded down. The range is min(2 alpha_max / 0.72, 42%). The table holds the predictions of this tree against wake-rx-400's own runs.

| Netlist | Amplitude | Predicted | Measured | Run |
| --- | --- | --- | --- | --- |
| schematic | 0.1 V | 39.45% | 39.6% | `python3 -m cedil compare build/wake-rx-400` on this tree before CI |
| schematic | 0.2 V | 42.0% | 29.2% | the same |
| extracted | 0.1 V | 32.84% | 20.32% | `python3 -m cedil bench range` on this tree's extracted netlist before CI |
| extracted | 0.2 V | 42.0% | 33.70% | the same |

On the schematic both amplitudes lie within the prediction test's 40% of the prediction, 0.2 V with four points to spare. The laid-out predictions run high, and the design margin covers that at 100 mV (section The design).

Other candidates were looked at and not taken.

- **Phase slope away from small angles.** Three first-order stages at 60 degrees each give a loop phase of 3 atan(sqrt(3) f / f0) minus pi. For the angle of 200 mV on the schematic, 0.86 rad, that band reaches from 0.55 to 2.4 times the free-running frequency, widening upwards, where the runs widen only downwards.
- **The buffer's load on A3 and B3.** With the earlier 22 kOhm bias resistor the schematic locked over 52.7% at 200 mV (section Output buffer). The limit above holds at 100 mV as well, where the buffer's load is the same, so it was not modelled.
- **The injectors' second harmonic and `INJECTOR_SATURATION`.** Neither was run against a transient in this change. At 100 mV the model holds the schematic within 1%, and at 200 mV the band is no longer set by the injection's strength.

## Lock time

The lock time is set by the start-up of the NMOS injectors' bias. At power-up every node is discharged, and the replica's 5 uA feed charges VBN's node, which carries the 200 fF coupling capacitors of MIN5 and MIN6 through R5 and R6. In the schematic run at tt, code 0 and 0.1 V, VBN stood at 0.30 V when the injection started, and its mean over two input periods came within 1 mV of its final 0.603 V about 55 ns later. While VBN is low, the NMOS pair draws less than its quiescent current out of ring A and the rings run fast. At the enable they ran at 667 MHz, against 630 MHz once settled, so the output slipped by more than a period before it caught. Its phase then followed the offset as it decayed, and the lock test passed 58.9 ns after the enable.

The runs below each remove or change one candidate cause in a scratch copy of the schematic netlist, at tt and code 0, with the input at the prediction test's frequency for each amplitude (305.4 MHz and 273.1 MHz). They are not committed. With the bias settled, the lock takes a third of the time or less, and the lock time follows the coupling capacitors nearly in proportion. A faster bias for the buffer does not shorten it.

| Run | 0.1 V (ns) | 0.2 V (ns) |
| --- | --- | --- |
| the design | 58.9 | 54.9 |
| VBN, VBP and the four injector gates started at their final voltages | 19.6 | 11.0 |
| the injection enabled 150 ns after power-up | 19.6 | 11.0 |
| VBN and the two NMOS injector gates alone started at their final voltages | 36.0 | 29.3 |
| coupling capacitors of 7.07 um, half the area | 22.9 | 22.0 |
| coupling capacitors of 14.14 um, twice the area | 124.4 | 128.2 |
| R5 to R8 of 5 um instead of 20 um | 65.5 | 58.6 |
| RBA and RBB as 20 um res_high_po | 72.0 | 58.6 |

The sizer therefore models the start-up from the sizes (`bias_startup`). VBN's node holds the two coupling capacitors and the gates of the NMOS injectors, the replica, the sink and MDCB, read from the tables at VBN. The feed, a mirror of the reference at its own VSD, charges that node from zero to the replica's VBN in the slew time. The rest decays with the node's capacitance over the replica's gm, plus the RC of each bias resistor and its capacitor. The resistor is `POLY_RESISTANCE_PER_UM` times its length plus `POLY_HEAD_RESISTANCE`, from an op reading of res_high_po at tt. For the design this gives a slew of 50.1 ns and a time constant of 8.5 ns, 4.2 ns of it from the node and 4.3 ns from the 20.9 kOhm resistors. The NMOS pair's shortfall is its whole quiescent current, 30 uA, until the slew ends, and it then falls with that time constant.

`lock_time` turns the shortfall into phase. By the charge model a shortfall dI runs the rings fast by dI over their current I. The half range in rad/s is pi times the range times the frequency, so the locked phase sits dI / (pi I range) of an output period off its final value. The phase that the injection starts with is taken as a quarter turn (`STARTING_PHASE`), and it settles by Adler's equation, with tan(phi/2) falling as exp(-pi range f t). The lock time is the first instant after the enable at which the two together lie within the lock test's drift limit, 0.005 of an output period. The enable and the limit are read from the lock bench.

The design's rows below are printed by `python3 -m pytest -q -rP tests/test_predictions.py -k lock_time` on the tree of this report. The other rows are the scratch runs above, beside the sizer's figures for the same sizes.

| Run | vinj (V) | Predicted (ns) | Simulated (ns) | Error |
| --- | --- | --- | --- | --- |
| the design | 0.1 | 66.4 | 58.9 | +13% |
| the design | 0.2 | 58.4 | 54.9 | +6% |
| coupling capacitors of 7.07 um | 0.1 | 25.5 | 22.9 | +11% |
| coupling capacitors of 7.07 um | 0.2 | 21.3 | 22.0 | -3% |
| coupling capacitors of 14.14 um | 0.1 | 148.1 | 124.4 | +19% |
| coupling capacitors of 14.14 um | 0.2 | 132.6 | 128.2 | +3% |
| R5 to R8 of 5 um | 0.1 | 53.2 | 65.5 | -19% |
| R5 to R8 of 5 um | 0.2 | 48.2 | 58.6 | -18% |

With the wiring estimate the model gives 66.3 ns at 0.1 V, code 1, and 54.4 ns at 0.2 V, code 2. The lock bench read 70 ns and 60 ns on the extracted block at those codes in the CI run of commit 602855f, with the input at 200 MHz (Lock and range benches of wake-rx-400, section Figures).

## Hand checks

Each kind of predicted figure is also compared at one point with a hand calculation, and the sizer's tests repeat these.

- Frequency. A node of 60 fF swung to 0.8 V six times a period at 400 MHz takes 6 x 60 fF x 0.8 V x 400 MHz = 115 uA. The model's frequency is exactly the current over its charge per period (`test_ring_frequency_is_charge_over_current`).
- Drain capacitance. An AC reading of one 2 um device gave 0.71 fF/um for the nfet at VDS 0.4 V and 0.51 fF/um for the pfet (`test_drain_capacitance_matches_an_ac_reading`).
- Locking range. At a ratio of 0.1 the angle is asin(0.1) = 0.1002 rad, which gives 2 x 0.1002 / 0.72 = 27.8%, and a quarter turn stops at the 66.7% ceiling (`test_range_follows_the_angle_and_stops_at_the_ceiling`).
- Current. The VDDC current is the reference, the two replicas, the DAC, MDCA and the PMOS pair. At code 0 and 100 mV on the schematic the model gives 5 + 10 + 115.1 + 30.2 + 18.8 = 179.1 uA, against 172.6 uA in the run above.
- Area. An nfet of four 2 um fingers at 0.15 um takes 3.3 um by 4 x 0.45 um + 1.5 um, 10.9 um2 (`test_area_is_the_footprint_over_the_fill`).
- Lock time. A slew that ends 30 ns after the enable, a time constant of 10 ns, 30 uA short against 120 uA in the rings, and a 20% range hold the phase at 0.005 of a period once the shortfall has fallen by a factor of 30 / (120 x 0.005 pi 0.2) = 79.6, which is 10 ns x ln(79.6) = 43.8 ns after the slew, 73.8 ns after the enable. With the bias settled before the enable, a quarter turn settles in ln(1 / tan(0.005 pi)) = 4.15 Adler time constants (`test_lock_time_waits_for_the_bias_then_for_the_adler_settling`).
- Bias resistor. An op reading at 0.6 V gave 5.94, 20.86 and 40.76 kOhm for res_high_po of 5, 20 and 40 um (`test_bias_resistor_matches_an_op_reading`).

## Extracted netlist

`python3 -m cedil compare build/wake-rx-400 --netlist build/extracted/doubler.spice --laid-out --allowance 300 --resolution 1` holds the "rc" netlist that `make smoke` extracts against the predictions with wiring. Its lock runs leave 300 ns after the injection starts, because at 100 ns the run at the band's centre had not settled (see Misses), and it finds the edges to 1 MHz at the input. The table is that command's output on the tree of commit 393d063, the row layout of an earlier sizing, which took 121 CPU minutes. It has not been repeated on the compact layout, whose figures at sign-off are in the section Targets.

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

The figures on the extracted block are those of the lock and range benches in the CI run of commit 088eda9, the first with closed core rings and four injector units, which was stopped during its phase-noise bench (Lock, range and phase-noise benches of wake-rx-400, Weaknesses found). Layout of wake-rx-400, Targets, gives the layout's own.

| Target | Reached |
| --- | --- |
| locking range on the extracted netlist at tt and 100 mV, at least 15% | 20.32% at code 2 (342.5 to 420.0 MHz at the output), predicted 32.84% |
| core current at the locking code at tt, at most 250 uA | 183.8 uA at 100 mV (code 2) and 210.1 uA at 200 mV (code 3) |
| spur at tt | -46.9 dBc at 100 mV and -38.6 dBc at 200 mV |
| lock time at tt | 70 ns at 100 mV and 60 ns at 200 mV |
| core area within 10,000 um2 | 7,299 um2 |

The range meets the specification with 5.3 points to spare. With three injector units and open core rings the CI run of commit 7b92d1e gave 16.49%, 163.8 uA and 172.2 uA. The fourth unit costs about 20 uA at 100 mV and 38 uA at 200 mV. An earlier form of the compact layout, with the buffer capacitors' top plates on A3 and B3 and a DAC of 18 and 5 units, reached 18.34% at tt in the same bench, and LOP stopped switching at sf, -20 C and 200 mV (Design review findings, Review of the compact floorplan, finding 11). The model predicts 32.84%, 1.6 times the bench.

The earlier row layout reached 13.6% at 100 mV on the extracted netlist with an earlier sizing, and 13.05% in the CI run of 602855f. The compact layout roughly halved the wiring on each ring net, and the injection ratio and the range rose with it.

## Attempts at the range target

Three designs were simulated on the way to the one above.

1. Rings of 6 um and 10 um, injectors at three times their replicas with equal pairs at 15 uA each, 12 um return legs, and an ideal 22 fF on each ring node, in a scratch probe at tt. At the code nearest 400 MHz it locked from between 170 and 180 MHz to between 200 and 210 MHz at 100 mV, about 16%, and from 160 MHz or lower to 220 MHz at 200 mV. It drew 224 uA and 238 uA. This is the calibration design.
2. The same with injectors at four times their replicas, and variants with rings of 4 um and 8 um. At 100 mV the band reached from 170 to 200 MHz, at least 16%, and the blocks drew 223 to 258 uA at their lock codes. The smaller rings did not reach 400 MHz with the DAC that the probes gave them.
3. The sizer's design. With the PMOS pair at the NMOS pair's current, the budget allowed two NMOS units and the model gave 12.2% on the laid-out block. With the PMOS pair at half that current it allowed three, which gave 16.2% by the model and 13.6% on the extracted netlist.

## Trim steps

The plan holds each step of the trim to 60% of the smallest locking range at 100 mV over the nine corners (Cedil architecture, Circuit). The sizer judges this on its laid-out model with `trim_steps`. At each corner and amplitude it takes the locked-state centre at all eight codes, and each step as a share of the lower code's frequency. At each corner it takes the range at 100 mV at the code nearest 400 MHz, as the predictions do at tt. The rule holds when the widest of the 126 steps is at most `STEP_SHARE` (0.6) of the smallest of the nine ranges.

The DAC's base and unit are searched in whole 2 um units among those whose codes cover the widths that the eighteen corner and amplitude points need. Each base is tried with the least unit that covers, in order of the top code's width and so of its current at tt, and the first trial that holds is taken. The widest base has the narrowest first step, so when it breaks the rule at tt no trial is tried. If none holds, the sizer keeps the widest base that covers, whose steps come nearest the rule, and records the step at tt among the notes in `predicted.json`. It kept a span centred on the needed widths before, a base of 15 and a unit of 6 on the compact layout, and on the extracted block no code locked at ff, -20 C and 100 mV, where code 0 ran at 328.5 MHz and code 1 at 420.2 MHz in a signoff run of this tree before CI.

For wake-rx-400 none holds. The table gives the worst step at each corner for the design's DAC, a base of 19 x 2 um and a unit of 6 x 2 um. It is the output of `python3 doc/figures/trim_table.py specs/wake-rx-400.yaml` on the tree of this report.

| Corner | Codes | Amplitude (V) | Step (%) | Range at 0.1 V (%) |
| --- | --- | --- | --- | --- |
| tt | 0 to 1 | 0.2 | 22.9 | 32.84 |
| ss_cold | 0 to 1 | 0.2 | 29.6 | 36.18 |
| ss_hot | 0 to 1 | 0.2 | 20.8 | 22.35 |
| ff_cold | 0 to 1 | 0.2 | 22.9 | 41.61 |
| ff_hot | 0 to 1 | 0.2 | 18.1 | 24.09 |
| sf_cold | 0 to 1 | 0.2 | 32.2 | 48.03 |
| sf_hot | 0 to 1 | 0.2 | 23.1 | 26.66 |
| fs_cold | 0 to 1 | 0.2 | 19.4 | 33.82 |
| fs_hot | 0 to 1 | 0.2 | 15.4 | 21.62 |

The limit is 60% of the 21.62% at fs_hot, 12.97%, and every corner's worst step exceeds it. The widest, 32.2% at sf_cold and 0.2 V, is 2.5 times the limit. The base can be no wider than the narrowest width needed, at ff_hot and 0.1 V, and seven units must reach the widest, at ss_cold and 0.2 V, so the first step adds at least a quarter of the base's width. At sf_cold and 0.2 V the frequency rises almost in proportion. The rule is held on the sizer's figures in `tests/test_trim.py` as a listed miss.

## Misses

- **Lock time.** The model holds the design's schematic within 13% (section Lock time), but it leaves out two things whose errors offset in this design. It counts the NMOS pair alone, although the PMOS pair's bias follows VBN through the sink and comes up later. It also takes the charge model's sensitivity for the NMOS pair's shortfall. In scratch free-running runs of the schematic at code 0, 6 uA drawn from A1 moved the rings from 630.4 to 620.8 MHz (-1.5%), 6 uA pushed into B1 moved them to 637.9 MHz (+1.2%), and 6 uA drawn from VR to 612.1 MHz (-2.9%), where the charge model gives about 5%. With R5 to R8 at 5 um the NMOS side settles sooner, the PMOS side sets the end of the lock, and the model falls 18 to 19% short. With the bias settled before the injection starts, the Adler settling alone took 19.6 ns at 0.1 V and 11.0 ns at 0.2 V, where the model gives 9.1 and 3.5 ns. At 0.1 V that run's band reached from 265.0 to 321.1 MHz at the input, 19.2% against the 22.7% predicted, and the test's input of 305.4 MHz lay 44% of the half band above its centre, which slows the settling.
- **Free-running frequency.** The model runs 6% to 11% fast on the schematic (section Predictions against ngspice), because its constants were set with wiring on each node. The band centre inherits the error.
- **200 mV range.** The band limit is read from runs of the second specification and not derived from the circuit (section Range at large injection). The failures of the rings that set it, the loss of antiphase and a line that stops switching, are not modelled, so a design whose rings or latches differ much from these two may stop at another limit.
- **PMOS pair.** Its second harmonic is about a quarter of the NMOS pair's, against finding 9 of the plan's review.
- **Corners and mismatch.** The predictions are for tt only. The DAC's coverage of the other corners rests on the model, which was not checked there. The binary legs give unequal steps in frequency, and the lowest, which the fast corners use, breaks the plan's step rule at every corner (section Trim steps). The rule that some code lies within a third of the range of 400 MHz may therefore fail at ff.

## Refusal of a specification

Before it draws anything, `python3 -m cedil build` holds the sizer's predictions for the
laid-out block against the specification's targets. The laid-out figures are used because
they carry the wiring of the ring nets, as the signed-off block does. At every injection
amplitude the locking range `lock_pct` must reach `targets.locking_range`, and the core
current at the locking code `core_ua_locking` must stay within
`targets.core_current_budget`. For wake-rx-400 with a 39.3% range target
(`tests/cases/targets-range-above-prediction.yaml`) the build prints the rows below. The
sizer adds injector units towards 1.7 times the target until the current budget stops it.

| Field | Amplitude | Laid-out figure | Target | Predicted | Result |
| --- | --- | --- | --- | --- | --- |
| targets.locking_range | 0.1 V | lock_pct | at least 39.3% | 39.23% | missed |
| targets.locking_range | 0.2 V | lock_pct | at least 39.3% | 66.67% | met |
| targets.core_current_budget | 0.1 V | core_ua_locking | at most 250 uA | 195.5 uA | met |
| targets.core_current_budget | 0.2 V | core_ua_locking | at most 250 uA | 230.78 uA | met |

Each missed row is named on the standard error with both figures, and the build exits
with status 2. It keeps `sizes.json` and `predicted.json` for inspection. The device list,
schematic, netlist and layout of an earlier build are removed when a build starts, so a
refused specification leaves none of them and `make` stops at the netlist. A predicted
figure that is missing or is not a positive number stops the build with status 1.

The sizer itself refuses two kinds of specification with an error that names the field.
These are a locking range at or above a doubler's ceiling, and a current budget that a
single injector unit already exceeds at tt. The sizer holds the budget at code 0 with the
DAC centred on the output frequency, whereas the build holds it at the locking code. With
the compact layout's wiring the locking code draws less than the sizer's own check, so no
specification that the sizer accepts reaches the build's budget refusal. Its test writes the
laid-out current at the locking code just above the budget instead
(`tests/cases/targets-budget-below-prediction.yaml`).

The specification reader refuses a supply above the top of the tables' voltage grids, 1.2 V
(`cedil.kit.HIGHEST_SUPPLY`), naming `supplies.vddc` or `supplies.vddo`. All of these
checks are on the model. A block that passes them can still miss at sign-off, as the
extracted range at 100 mV does in the section Targets.

The planted fault `no-dual-injection-factor` halves the predicted range, to 16.39% at 100 mV
for the laid-out block of the committed sizes, and against the committed specification the
patched sizer would draw five injector units instead of four. signoff builds that fault from
`tests/cases/fault-no-dual-injection-factor.yaml`, the same specification with an 8% range
target, which gives the committed sizes. In a scratch copy the prediction test then read
37.1% on the schematic against 19.7% predicted and failed as intended.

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

`make smoke` now runs the extracted netlist at the laid-out locking code, code 2. The block's netlist is larger than the first cut's, since every modelled transistor is drawn as fingers, and one 200 ns run at a 20 ps step took 458.7 CPU s in the CI run on eight cores and 511.3 CPU s in the run pinned to two, against 192.7 CPU s for the first cut. It has since become the lock bench's run, a 220 ns run at a 100 ps step with the same deck and lock test as the bench's.

| Run | Commit | Wall time | Notes |
| --- | --- | --- | --- |
| `.ci/run` on a clean clone, eight cores | 83f73b7 | 1,391 s | `make test` 356 s; the extracted comparison ran beside it on eight jobs |
| `.ci/run` on a clean clone, `taskset -c 0,1` | 4cdc17d | 2,035 s | `make test` 843 s, the gm/ID sweep 84 s, signoff's faults 522 s; the extracted comparison ran beside it |

Both runs shared the machine with the extracted comparison, so their times are upper bounds. Signoff's two faults take most of their time in `no-dual-injection-factor`, which rebuilds the predictions and finds both ranges by bisection. The lock and range benches of the next issue run on the extracted netlist, and at about 500 CPU s per 200 ns run they cannot fit two cores' hour without the faster solver settings that that issue measures.

