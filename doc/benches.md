# Lock and range benches of wake-rx-400

The specification's binding rows that need a simulation are measured by two benches of
Cedil's own, which signoff runs on the extracted ("rc") netlist of the laid-out block.
signoff calls each bench once for every corner, injection amplitude and mismatch sample,
with the models and the extracted cell in two files that every deck includes.

| Bench | Command | Where signoff runs it | Figures |
| --- | --- | --- | --- |
| `lock` | `python3 -m cedil bench lock` | nine corners at 0.1 and 0.2 V, and 40 mismatch samples at tt, 0.2 V | `locked`, `code`, `core_ua`, `spur_dbc`, `tlock_ns`, `duty_pct` (LOP, then LON), `runs`, `cpu_s` |
| `range` | `python3 -m cedil bench range` | tt at 0.1 and 0.2 V | `locked`, `code`, `lock_pct`, `f_low_mhz`, `f_high_mhz`, `predicted_pct`, `runs`, `cpu_s` |

The rows that read these figures are lock_range, lock_400, core_current, spur_fund,
lock_time and the stretch row spur_fund_mc of the locked limits, and lo_duty, a row of
the project's own.

## The lock run

Every simulation of both benches is one lock run (`cedil/benches/lock.py`). The supplies
ramp from 0 V to the corner's supply in 2 ns with every node of the block discharged,
and the trim inputs ramp with them to the code under test. IBIAS sinks 5 uA, and LOP and
LON each drive 35 fF. INP and INN carry sines of the bench's amplitude in antiphase
about 0.5 V, which are held off for the first 20 ns and then start at zero phase. The
run ends 100 ns after the enable plus 20 input periods, 220 ns at 200 MHz.

| Window | Input periods | Time at 200 MHz | Used for |
| --- | --- | --- | --- |
| lock window | last 16 | 140 to 220 ns | lock test, `core_ua`, `duty_pct` |
| spur window | last 20 | 120 to 220 ns | `spur_dbc` |
| settling | from the enable | 20 to 220 ns | `tlock_ns` |

ngspice runs on one thread with KLU and a largest time step of 100 ps. The section on
the solver below holds this against the default solver at 20 ps.

### Lock test

The lock test reads the rising crossings of V(LOP) - V(LON) in the lock window. Every
input period must hold exactly two. The even and the odd crossings are each held to the
input's own grid, and each set may drift by at most 0.005 of an output period across the
window. The alternation between the two sets, which is what makes the 200 MHz spur, is
left to the spur row. The run also counts as unlocked unless rings A and B run in
antiphase, each rising crossing of A1 within a quarter of an output period of a falling
crossing of B1. These limits are the plan's (architecture, Benches), and the written
waveforms of `tests/test_waveform.py` hold them.

### Figures of a locked run

| Figure | Measurement |
| --- | --- |
| `core_ua` | mean current into VDDC over the lock window, the integral of the written waveform |
| `spur_dbc` | the component at the input frequency against the one at twice it, over the spur window, the highest of LOP, LON and LOP - LON |
| `tlock_ns` | from the enable to the start of the first 16 consecutive input periods, counted from the enable, that meet the lock test |
| `duty_pct` | share of the lock window in which LOP, and then LON, lies above half the supply |

The spur is the Fourier coefficient of each line at f_in and at 2 f_in, integrated
exactly over the straight segments that ngspice writes. The window holds a whole
number of input periods, so no window function is needed and both tones fall on exact
harmonics of it. The spur is negative by nature, so signoff takes it as printed
(`as_printed`), and a run that is not locked prints no spur at all.

## Trim search

The search starts at the code that the sizer gives for the corner and amplitude
(`first_codes` in `predicted.json`), the code whose DAC width lies nearest the width that
the sizer's model needs there. Each trial is a whole lock run, so the run that locks is
the final run and gives every figure. An unlocked run's output frequency, over its last
50 ns, tells whether the ring runs fast or slow, and the next code is one step the other
way. The DAC's current and the ring's frequency rise with the code, so an unlocked run
with its rings in antiphase that runs slow rules out every lower code, and one that runs
fast every higher code. When the walk ends without a lock, every code that is neither
tried nor ruled out is run, nearest the first code first.

A corner where no code locks prints `locked = 0` with the runs that were made, and no
other lock figure. Its rows then fail as "not measured" at that corner, which no zero or
empty value can pass. The search prints one line with each code's verdict, for example

```
trim search at ss_hot, 0.1 V: code 4: phase drifts by 0.0130 of an output period, 361.20 MHz; ...
```

A mismatch sample is one run of the bench with signoff's seed in the header. The header is
the same in every run of the sample, so each trial of its search sees the same devices.

## Range bench

The range bench first runs the trim search at tt. At the code found, it sweeps the input
frequency outward from 200 MHz in steps of a quarter of the sizer's predicted band, both
sides at once, to the first frequency on each side that does not lock. It then bisects
that last step on each side to 0.25 MHz at the input, 0.5 MHz at the output. The sweep
comes first so that a hole near the centre ends the band there. A side that still locks
40% from the centre is reported there, and the bench says that `lock_pct` is then a lower
bound. The range is the paper's, 2 (f_high - f_low) / (f_high + f_low) (equation 4),
which the sizer's report uses too.

Every point of the sweep is a lock run as the lock bench's, with the injection enabled
at 20 ns and 100 ns allowed for lock, which ends with the lock test's window since no spur
is read. The range is therefore the band that locks within the specification's lock time. A trial with the injection on from power-up instead
locked at no frequency in 180 ns, because the injector bias was still settling.

## Duty cycle

A passive mixer quad wants each LO line near half duty, which the specification leaves
unstated. The project's own row lo_duty holds each of LOP and LON between 45% and 55% at
tt at both amplitudes. It is written in `signoff/wake-rx-400.toml` and not in the locked
limits.

## Solver and time step

A lock run of the extracted block takes about 400 CPU s with ngspice's default solver and
a 20 ps step, which the CI budget cannot carry. The benches use KLU and a largest step of
100 ps instead. `python3 -m cedil steps NETLIST` runs both settings at one point and
prints them side by side. The table below is its output for the extracted netlist of
commit 316cc05, at tt, code 2 and 0.1 V.

| Figure | Default solver, 20 ps | KLU, 100 ps |
| --- | --- | --- |
| locked | 1 | 1 |
| core_ua | 209.311 | 209.305 |
| spur_dbc | -52.41 | -52.43 |
| tlock_ns | 115 | 115 |
| duty of LOP (%) | 50.02 | 50.03 |
| duty of LON (%) | 52.10 | 52.06 |
| largest phase drift (of an output period) | 0.0039 | 0.0037 |
| CPU s | 409.6 | 43.9 |

The longer step moves the phase drift by 0.0002 of an output
period, 4% of the lock test's limit. A 200 ps step was tried and rejected, because it
read the same run's drift as 0.0075 and the run as unlocked.

## Hand checks

signoff judges the figures that the benches print but does not measure them, so each
measurement is held by tests against a value known beforehand.

| Measurement | Check | Test |
| --- | --- | --- |
| spur | 400 MHz carriers with a 200 MHz tone at -20 and -26 dBc on a jittered time grid read within 0.2 dB; a pure 400 MHz tone reads below -100 dBc; a square wave whose every second rising edge is late by 0.02 or 0.05 of a period reads within 0.2 dB of its Fourier series (-30.05 and -22.03 dBc) | `tests/test_spectrum.py` |
| lock time | a written output that locks at a known instant reads that instant | `tests/test_lock.py` |
| duty cycle | written square and trapezoid waves of known duty | `tests/test_lock.py` |
| core current | the bench's mean against ngspice's own `meas avg` over the same window, within 1% | `tests/test_lock.py` |
| range | the sweep and bisection against fake lock tests with known edges, one worked by hand (12.29%) | `tests/test_range.py` |
| range against the sizer | the bench prints `predicted_pct` beside `lock_pct`, and the schematic's edges are held to the prediction by `tests/test_predictions.py` | |
| trim search | fake runs with known locking codes, gaps and silent rings | `tests/test_search.py` |
| bench command | signoff's environment, the first code and the printed lines, with missing and garbled inputs | `tests/test_command.py` |
