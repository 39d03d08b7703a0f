# Lock, range and phase-noise benches of wake-rx-400

The specification's rows that need a simulation are measured by three benches of
Cedil's own, which signoff runs on the extracted ("rc") netlist of the laid-out block.
signoff calls each bench once for every corner, injection amplitude and mismatch sample,
with the models and the extracted cell in two files that every deck includes.

| Bench | Command | Where signoff runs it | Figures |
| --- | --- | --- | --- |
| `lock` | `python3 -m cedil bench lock` | nine corners at 0.1 and 0.2 V, and 40 mismatch samples at tt, 0.2 V | `locked`, `code`, `core_ua`, `spur_dbc`, `tlock_ns`, `duty_pct` (LOP, then LON), `rail_gap_pct` (LOP's low and high, then LON's), `runs`, `cpu_s` |
| `range` | `python3 -m cedil bench range` | tt at 0.1 and 0.2 V | `locked`, `code`, `lock_pct`, `f_low_mhz`, `f_high_mhz`, `predicted_pct`, `runs`, `cpu_s` |
| `pnoise` | `python3 -m cedil bench pnoise` | tt at 0.1 V | `locked`, `code`, `pn_in_dbc`, `pn_out_dbc`, `excess_db`, `pn_device_dbc`, `pn_floor_dbc`, `band_low_mhz`, `band_high_mhz`, `averages`, `sources`, `runs`, `search_cpu_s`, `cpu_s` |

The rows that read these figures are lock_range, lock_400, core_current, spur_fund,
lock_time and the stretch rows spur_fund_mc and phase_noise_tracking of the locked
limits, and lo_duty and lo_swing, rows of the project's own.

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

The lock test reads the rising crossings of V(LOP) - V(LON) in the lock window. A
crossing counts only where the difference comes from below -VDDO/2 and goes on above
+VDDO/2, and its time is that of the zero crossing that leads to the rise. Every
input period must hold exactly two. The even and the odd crossings are each held to the
input's own grid, and each set may drift by at most 0.005 of an output period across the
window. The alternation between the two sets, which is what makes the 200 MHz spur, is
left to the spur row. The run also counts as unlocked unless rings A and B run in
antiphase, each rising crossing of A1 within a quarter of an output period of a falling
crossing of B1. These limits are those of Cedil architecture, section Benches, and the written
waveforms of `tests/test_waveform.py` hold them.

Each line is then judged on its own. LOP and LON must each rise exactly twice in every
input period of the window, counted in the same bins as the difference, and a rise counts
only where the line comes from below a quarter of VDDO and goes on above three quarters.
A line that stops switching, that switches at the input frequency or that swings too little
leaves the run unlocked, and the reason names the line. Two lines that switch in phase
leave the difference without a swing, so the run reads unlocked on the difference. The
lock time applies the whole test to each window of 16 periods from the enable. A line's
duty cycle and its levels are not judged here, since those are the lo_duty and lo_swing
rows' job. Written runs in `tests/test_lock.py` hold the cases below, on a 1 V supply.

| Written run | Lock test |
| --- | --- |
| LOP between 0.3 and 1.0 V while LON toggles | unlocked on LOP, though LOP - LON passes |
| LOP between 0.24 and 1.0 V, or between 0 and 0.76 V | locked |
| LOP between 0.26 and 1.0 V, between 0 and 0.74 V, or between 0.26 and 0.74 V | unlocked on LOP |
| LOP between 0.45 and 0.55 V | unlocked on LOP |
| LOP at 200 MHz between 0.2 and 0.8 V | unlocked, on LOP - LON |
| LOP with a 30% duty | locked |
| LOP and LON the same clean line | unlocked, on LOP - LON |
| both lines clean | locked |

A written difference of 0.51 V peak reads a rise every period against thresholds of
+-0.5 V, and one of 0.49 V reads none.

### Figures of a locked run

| Figure | Measurement |
| --- | --- |
| `core_ua` | mean current into VDDC over the lock window, the integral of the written waveform |
| `spur_dbc` | the component at the input frequency against the one at twice it, over the spur window, the highest of LOP, LON and LOP - LON |
| `tlock_ns` | from the enable to the start of the first 16 consecutive input periods, counted from the enable, that meet the lock test |
| `duty_pct` | share of the lock window in which LOP, and then LON, lies above half the supply |
| `rail_gap_pct` | LOP's low level above VSS, its high level below VDDO, then LON's two, in % of VDDO; a line's low and high levels are its 2nd and 98th percentiles in time over the lock window |

The levels are read from the line resampled at 1 ps. A written line flat at 0.03 and
0.95 V for most of each half period reads both within 1 mV, and a ramp across the whole
window reads 2% and 98% of its span. The `lo_swing` row holds each of the four gaps to 10%.

The spur is the Fourier coefficient of each line at f_in and at 2 f_in, integrated
exactly over the straight segments that ngspice writes. The window holds a whole
number of input periods, so no window function is needed and both tones fall on exact
harmonics of it. The spur is negative by nature, so signoff takes it as printed
(`as_printed`), and a run that is not locked prints no spur at all.

## Trim search

The search starts at the code that the sizer gives for the corner and amplitude
(`first_codes` in `predicted.json`), the code whose DAC width lies nearest the width that
the sizer's model needs there. The specification's rows are held at the code that this
search finds. A code that locks further from the sizer's first code can exceed the spur
limit. Each trial is a whole lock run, so the run that locks is the final run and gives
every figure. An unlocked run's output frequency, over its last 50 ns, tells whether the
ring runs fast or slow. The next code is the one that the sizer's predicted frequencies of
the codes, scaled to that reading, put nearest 400 MHz. Where the run's rings are not in
antiphase or its output is silent, the walk takes one step instead, upward for a silent
output. The DAC's current and the ring's frequency rise with the code, so an unlocked run
with its rings in antiphase that runs slow rules out every lower code, and one that runs
fast every higher code. A run within 0.5% of 400 MHz rules out neither side, because a
ring that slips at the edge of its band can average to either side of the target. At sf,
-20 C and 200 mV on the compact layout, code 3 slipped at 400.03 MHz while it ran slow, and
code 4 locked. When the walk ends without a lock, every code that is neither tried nor
ruled out is run, nearest the first code first.

A corner where no code locks prints `locked = 0` with the runs that were made, and no
other lock figure. Its rows then fail as "not measured" at that corner, which no zero or
empty value can pass. The search prints one line with each code's verdict, for example

```
trim search at ss_hot, 0.1 V: code 4: phase drifts by 0.0130 of an output period, 361.20 MHz; ...
```

Every code was run once in a scratch folder at all nine corners and both amplitudes, with
the lock bench's deck on the extracted netlist of the block built at commit 3acb4de. The
same deck with the injection off gave each code's free-running frequency. At four of the
18 points the code nearest 400 MHz free-running does not lock, and the search finds one
that does. The found codes are those of signoff's run of the lock bench on the same
netlist. At sf, -20 C and 200 mV, code 3's ring ran at 399.7 MHz while LOP stayed above
0.3 V, so LOP - LON read 200.0 MHz, and the scaled jump went to code 7, past codes 4 to 6,
which lock.

| Corner | Injection | Nearest code | Its free-running frequency | Codes that lock | Code found |
| --- | --- | --- | --- | --- | --- |
| sf, -20 C | 200 mV | 3 | 387.5 MHz | 4 to 7 | 7 |
| ss, 85 C | 100 mV | 3 | 391.8 MHz | 4 and 5 | 4 |
| ff, 85 C | 100 mV | 0 | 370.6 MHz | 1 | 1 |
| sf, 85 C | 100 mV | 1 | 382.2 MHz | 2 | 2 |

At fs, 85 C and 200 mV, code 2 locks with a fundamental spur of -12.5 dBc, which fails the
spur limit, and code 3, the one found, gives -35.7 dBc. In the same scratch folder, VDDC
and VDDO at 0.95 V at ss, -20 C left every code unlocked at both amplitudes, where at
1.0 V codes 5 to 7 lock with 200 mV and codes 6 and 7 with 100 mV.

A mismatch sample is one run of the bench with signoff's seed in the header. The header is
the same in every run of the sample, so each trial of its search sees the same devices. An
operating point of the extracted block of commit 316cc05, run once in a scratch folder,
read VBN at 0.61029 V at codes 0 and 3 under sample 3's header, and 0.59427 V under
sample 4's.

## Range bench

The range bench first runs the trim search at tt. At the code found, it sweeps the input
frequency outward from 200 MHz in steps of a quarter of the sizer's predicted band, both
sides at once, to the first frequency on each side that does not lock. It then bisects
that last step on each side to 0.5 MHz at the input, 1 MHz at the output. The sweep
comes first so that a hole near the centre ends the band there. A side that still locks
40% from the centre is reported there, and the bench says that `lock_pct` is then a lower
bound. The range is the paper's, 2 (f_high - f_low) / (f_high + f_low) (equation 4),
which the sizer's report uses too.

Every point of the sweep is a lock run as the lock bench's, with the injection enabled
at 20 ns and 100 ns allowed for lock, which ends with the lock test's window since no spur
is read. The range is therefore the band that locks within the specification's lock time. A trial with the injection on from power-up instead
locked at no frequency in 180 ns, because the injector bias was still settling.

## Phase-noise bench

The phase-noise bench measures the stretch row phase_noise_tracking, which holds the
output's phase noise to the input's plus 6.02 dB within 1 dB at tt with 100 mV on each
input. ngspice's transient has no device noise, so the bench adds it as current sources.
It runs the trim search as the lock bench does, and then two runs of the extracted block
at the code found (`cedil/benches/pnoise.py`). Each is the lock run's power-up transient,
2.17 us long.

| Run | Input phase | Device sources | Gives |
| --- | --- | --- | --- |
| tracking | white noise at -120 dBc/Hz | on | `pn_in_dbc`, `pn_out_dbc`, `excess_db` |
| device | clean | on, the same samples | `pn_device_dbc`, the block's own noise, and `pn_floor_dbc`, the clean input's reading |

`excess_db` is |pn_out_dbc - (pn_in_dbc + 6.02)|. Each figure is the linear mean of L(f)
over the offset band from 1 to 10 MHz, which lies well inside the locking range at
100 mV (359.1 to 423.6 MHz at the output).

### Input noise

INP and INN carry the lock bench's 200 MHz sines of 100 mV about 0.5 V, whose phase carries
white noise as Gaussian samples 5 ns apart, one input period, joined linearly. The bench
writes both inputs as samples 10 ps apart and plays them through an XSPICE filesource,
whose linear steps then stray from the sine by about 2e-5 of its amplitude. Until the core
rings were closed, a behavioural source took the sine's phase from a node. On the block
with closed rings that source made each step of ngspice's KLU solver about 35 times
dearer, 122 CPU s for the first 10 ns against 3.5 s with the lock bench's sine sources,
and 5.0 s with the behavioural source on the block of commit 7b92d1e. Samples of rms a,
step T apart, give a one-sided S_phi of 2 a^2 T, so L(f) = a^2 T, and a = 14.1 mrad sets
-120 dBc/Hz. The density is 0.07 dB down at 10 MHz and has nulls at multiples of 200 MHz,
so the input's crossings, which sample its phase 400 million times a second, fold no noise
into the band.

We take -120 dBc/Hz because it is the level at which the block's own noise starts to
show. A 200 MHz source that is much quieter than this leaves the LO's noise to the block,
which the device run then measures on its own. One that is much noisier hides the block
and passes the row whatever the ring adds. The excess at another input level follows from
`pn_device_dbc` and the tracking run.

### Device noise

Every MOSFET and poly resistor of the extracted block, 194 devices in the build of this tree, gets a current source
across its drain and source or across its two ends (`cedil/benches/noise.py`). The levels
come from the models at each device's operating point in the locked cycle.

1. A lock run at the found code, 130 ns long, keeps every MOSFET's gm and every device
   net over its last two input periods.
2. Each MOSFET's operating point is the sample of its largest gm. For a ring, latch or
   buffer device that is the middle of its transition, where its noise moves the
   crossings most, and for a bias or DAC device it is its DC point. A resistor takes the
   mean of its two periods.
3. A replica of each device is held between ideal sources at those voltages, with its
   terminal current copied into one noiseless 1 ohm load. One `.noise` run at 1 and 10 MHz
   then reports each replica's own thermal and flicker densities.
4. The white level is the total less the flicker at 10 MHz. For a MOSFET it is 4kT gamma
   gm. In the bench's run of commit 33a02d3, with 187 devices, gamma came out between 0.73
   and 2.6 for the 120 devices with gm above 1 uS,
   near 1.8 for the ring nfets and 0.8 to 1.0 for the pfets. The other 61 are dummies and
   switches that are off.
5. The flicker is kept where it exceeds 1% of the white level at 1 MHz, with its slope
   read between 1 and 10 MHz, 1.2 for the nfets and 0.88 for the pfets. It is kept on all
   120, and at 1 MHz it reaches 3.7 times the white level.

A stationary source at the largest gm also runs while its device is off, so the device
run errs towards more noise. The res_xhigh_po model gives noise only for its contact
ends, so the buffer's two bias resistors carry 1.7e-28 A^2/Hz where 4kT/R would be about
1e-25. A hand estimate of 4kT/R at the buffer's input gives -142 dBc/Hz at LOP, so the
bench follows the model there.

Each source plays white samples 100 ps apart joined linearly, the lock run's largest
step. Its density is flat to 0.2 dB at 400 MHz and 1.7 dB down at 1.2 GHz, three times
the LO, and its noise bandwidth is 1/(3 x 100 ps) = 3.3 GHz. The flicker is white noise
shaped in frequency, with no component at zero frequency.

ngspice's trnoise draws a new sequence on every run whatever seed it is given, through
`setseed`, `rndseed` or `.options seed`, which would break the rule of fixed seeds. The
bench therefore draws the same kind of samples with numpy's generator at fixed seeds and
plays them through XSPICE `filesource` sources, 32 columns to a source, since a source of
120 columns stopped ngspice without a message. ngspice lowers `trtol` from 7 to 1 in a deck
with an XSPICE device, which made a run half again as long, so the deck sets `xtrtol=7`,
the lock run's setting.

### Static check of the sources

The sizing rule is held against `.noise` on two static cases, taken as the schematic sizes
them. The ring inverter is stage 1 of ring A with its gate tied to its drain, its source at
0.8 V and 15 fF on its output. The DAC leg is the first unit leg with the reference that it
mirrors, 5 uA into the reference and a noiseless 20 kohm load. Each case's operating point,
replicas and sources come from the same code as the bench's, and a 40 us transient with the
sources is read with a Welch estimate over 4 us segments, leaving out the first.

| Case | 1 to 10 MHz | 1 to 4 MHz | 4 to 7 MHz | 7 to 10 MHz |
| --- | --- | --- | --- | --- |
| ring inverter | +0.38 dB | +0.53 dB | +0.12 dB | +0.58 dB |
| DAC leg | +0.11 dB | +0.20 dB | -0.06 dB | +0.10 dB |

The table gives the transient's density over `.noise`'s at the same node, in a run of
`noise.static_check` at commit 33a02d3. `tests/test_noise.py` holds every band within 1 dB.
Each case's transient takes about 24 CPU s.

### Measurement

The crossings of LOP - LON and of INP - INN in both senses are taken over 2.05 us from
120 ns, which is the enable plus the specification's 100 ns lock time. Each edge's phase
error is read against the least-squares grid of its own edges, with an offset between
rising and falling edges so that a duty other than 50% adds nothing. A Welch average of
Hann segments of 1 us, overlapping by half, gives three averages and bins 1 MHz apart
(`cedil/benches/phase.py`). Both spectra come from the same run and the same input
sequence, so the excess is read against the input as measured, not as set.

A run counts as locked when the output's crossings cover the window, come at twice the
input's rate within 1e-4, and stay within pi/2 of their grid. A run that is not locked
prints `locked = 0` and no phase-noise figure.

### Figures

| Figure | Value |
| --- | --- |
| code | 2, found in one run |
| pn_in_dbc | -121.53 dBc/Hz |
| pn_out_dbc | -114.58 dBc/Hz |
| excess_db | 0.93 dB, against at most 1 dB |
| pn_device_dbc | -118.85 dBc/Hz |
| pn_floor_dbc | -181.07 dBc/Hz |
| averages | 3 |
| CPU s | 28.9 for the search, then 19 for the operating points, 324 for the tracking run and 320 for the device run, 662.7 in all |

The figures come from `signoff sim signoff/wake-rx-400.toml pnoise --corner tt --at
vinj=0.1` at commit 33a02d3, and the two-core CI run of commit a29b2fc printed the same
excess, 0.929 dB. The row is met with 0.07 dB to spare. In the CI run of commit 79042cd,
whose substrate and periphery rings carry closed local interconnect, the bench read
-121.52, -114.60 and -118.92 dBc/Hz and an excess of 0.902 dB. The block's own noise
is 3.3 dB below the input's 6.02 dB image, so the ring adds about 1 dB at this input level.
The input reads 1.5 dB below its set level, which is the spread of three averages, and the
excess does not depend on it. Two scratch runs of an earlier variant that used trnoise
sources, so with other noise sequences, read the input at -120.0 and -119.0 dBc/Hz and the
excess at 0.81 and 0.27 dB.

The build of this tree, with closed core rings, four injector units and the sampled inputs,
read -121.52, -115.19 and -119.59 dBc/Hz and an excess of 0.32 dB, with 194 sources, in a
run of the bench on its extracted netlist before CI. The stronger injection follows the input
more closely. The clean input there reads -176.3 dBc/Hz, 5 dB above the behavioural
source's floor and still 55 dB below the input's level. The run took 729 CPU s, 318 of them
for the tracking run and 368 for the device run.

![Phase noise at tt and 100 mV](figures/pnoise_tt_100mv.png)

The plot is drawn by `doc/figures/plot_pnoise.py` from the bench's run folder. Within the
band the output follows the input's image bin by bin within 3 dB, and the block's own noise
lies 1.4 to 6.5 dB below that image. From 15 to 40 MHz it lies 7 to 12 dB below.

## Duty cycle and swing

A passive mixer quad wants each LO line near half duty and switching from rail to rail,
in antiphase with the other, which the specification leaves unstated. The project's own
row lo_duty holds each of LOP and LON between 45% and 55% at all nine corners and both
amplitudes, and lo_swing holds each line's low level to at most 10% of VDDO and its high
level to at least 90%, as four `rail_gap_pct` figures a run, each at most 10%. Both rows
are written in `signoff/wake-rx-400.toml` and not in the locked limits. They read the lines
that the lock bench prints for its found code, so they add no simulation run. Lines in
phase are left to the lock test, under which they read unlocked.

## Figures

The tables below are the output of `python3 doc/figures/bench_table.py
build/signoff/wake-rx-400/spec` after the CI run of commit 4232787 on a clean clone, the
compact layout of Layout of wake-rx-400, pinned to two cores of this machine
(`taskset -c 0,1`). The first table is the lock bench at the corners, the second its 40
mismatch samples at tt and 0.2 V, and the third the range bench. Lock time and current are
limits at tt only, and the other corners are shown for the record.

| Corner | vinj (V) | locked | code | core (uA) | spur (dBc) | lock time (ns) | duty LOP, LON (%) | runs | CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.1 | 1 | 2 | 163.8 | -48.1 | 70 | 47.9, 48.2 | 1 | 31 |
| tt | 0.2 | 1 | 2 | 172.2 | -39.5 | 60 | 47.8, 48.5 | 1 | 30 |
| ss_cold | 0.1 | 1 | 5 | 153.9 | -45.4 | 115 | 50.1, 49.0 | 2 | 62 |
| ss_cold | 0.2 | 1 | 6 | 171.0 | -36.1 | 70 | 55.7, 47.5 | 1 | 32 |
| ss_hot | 0.1 | 1 | 4 | 172.7 | -48.6 | 85 | 48.8, 48.9 | 2 | 50 |
| ss_hot | 0.2 | 1 | 4 | 180.5 | -40.0 | 65 | 49.1, 48.9 | 1 | 25 |
| ff_cold | 0.1 | 1 | 1 | 158.8 | -49.5 | 60 | 47.4, 48.2 | 1 | 28 |
| ff_cold | 0.2 | 1 | 2 | 186.4 | -40.7 | 55 | 45.8, 49.5 | 1 | 28 |
| ff_hot | 0.1 | 1 | 1 | 171.9 | -47.1 | 50 | 47.3, 49.2 | 2 | 56 |
| ff_hot | 0.2 | 1 | 1 | 177.8 | -39.2 | 50 | 45.5, 50.8 | 1 | 24 |
| sf_cold | 0.1 | 1 | 5 | 162.3 | -42.4 | 80 | 50.1, 48.2 | 2 | 58 |
| sf_cold | 0.2 | 1 | 3 | 156.4 | -29.4 | 65 | 55.3, 46.9 | 1 | 30 |
| sf_hot | 0.1 | 1 | 2 | 164.7 | -47.9 | 80 | 47.4, 47.8 | 2 | 66 |
| sf_hot | 0.2 | 1 | 1 | 157.6 | -35.5 | 55 | 48.0, 48.2 | 1 | 36 |
| fs_cold | 0.1 | 1 | 3 | 169.6 | -45.9 | 80 | 49.2, 50.0 | 1 | 33 |
| fs_cold | 0.2 | 1 | 4 | 191.7 | -38.4 | 65 | 48.8, 50.2 | 1 | 29 |
| fs_hot | 0.1 | 1 | 3 | 176.6 | -47.0 | 100 | 49.8, 51.3 | 2 | 55 |
| fs_hot | 0.2 | 1 | 3 | 183.5 | -38.4 | 65 | 48.5, 51.7 | 1 | 25 |

| samples | locked | worst spur (dBc) | median spur (dBc) | runs | CPU s |
| --- | --- | --- | --- | --- | --- |
| 40 | 40 | -25.3 | -33.1 | 42 | 1098 |

| vinj (V) | code | range (%) | low edge (MHz) | high edge (MHz) | predicted (%) | runs | CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.1 | 2 | 16.49 | 359.1 | 423.6 | 25.2 | 14 | 415 |
| 0.2 | 2 | 34.84 | 309.9 | 440.6 | 66.7 | 18 | 526 |

Every corner locks at both amplitudes, and at tt the core current, the spur and the lock
time meet their rows. Both lines switch at every corner. Their duty lies within 45 to 55%
at 16 of the 18 points, and LOP misses at ss_cold and sf_cold with 0.2 V (55.7% and
55.3%), so lo_duty stays open in `signoff/pending`. The locking range at 0.1 V is 16.49%,
from 359.1 to 423.6 MHz at code 2, against the 15% of the specification, and 34.84% at
0.2 V. The worst spur is -29.4 dBc at sf_cold and 0.2 V, and the worst of the mismatch
samples -25.3 dBc.

The CI run of commit 602855f, on the row layout, gave 13.05% and 33.90% for the range, 190.9
and 223.1 uA at tt, and a worst spur of -36.0 dBc at sf_cold and 0.2 V. Its LOP duty was
57.5% at ss_cold and 55.05% at sf_cold with 0.2 V.

The CI run of commit aba58b7, before the buffer's bias resistor changed, gave 14.71% and
37.21% for the range, and LOP stayed above half the supply for the whole window at ss_cold
and sf_cold with 0.2 V. Sizer of wake-rx-400, section Output buffer, explains both.

![A locked run at tt, 0.1 V](figures/lock_tt_100mv.png)

The plot is drawn by `python3 doc/figures/plot_lock.py` from the run at tt, 0.1 V, code 1
of the CI run of commit 602855f, on the row layout. The lower panel shows the phase of each rising crossing of LOP - LON
against the input's grid. The rings run free until the enable at 20 ns, slip against the
input, and settle from about 60 ns. The lock instant, 90 ns or 70 ns after the enable,
is where 16 input periods in a row first meet the lock test.

### Attempts at the range

The first sizing gave 13.6% at 0.1 V with 300 ns allowed for lock (Sizer of wake-rx-400, Extracted netlist), and
9.4% in a run of this bench, because the bias was still settling when the injection
started. Each attempt below was run
on the extracted block in scratch runs that are not committed, at tt, 0.1 V.

| Design | Range | Why it was not taken |
| --- | --- | --- |
| latches at a sixth, 2 um trim switches, the DAC allowance (taken) | 14.95% | |
| the same with the replicas' currents doubled | 14.76% | narrower, and 9 uA more |
| latches at an eighth | 14.6 to 15.3% | the band moved up rather than widening, and an edge point locked where a point inside it did not |
| a fourth NMOS injector unit | 20.52% | -16.8 dBc spur at ff_cold, 0.2 V, code 0 |

### Weaknesses found

- At ss_cold and sf_cold with 0.2 V, LOP stayed above half the supply (duty 100%) while
  LON swung, in the run of aba58b7. The lock test then read LOP - LON alone, and lo_duty
  was held at tt only. The buffer's bias resistor caused it (Sizer of wake-rx-400, section
  Output buffer). Both lines now switch at every corner, the lock test judges each line,
  and lo_duty holds all eighteen points. LOP's duty still misses at ss_cold and sf_cold
  with 0.2 V, and lo_duty stays in `signoff/pending`.
- A line that switched between 0.45 and 0.55 V passed the per-line count of crossings at
  mid-supply. Each line's rise now has to pass a quarter and three quarters of VDDO
  (section Lock test). The earlier test also read a stalled ring as locked. In the CI run of
  commit 088eda9, with closed core rings and four injector units, sf_cold at 0.2 V read
  locked at code 3 with LOP's low level at 0.31 V, a duty of 77.6% and a spur of -7.7 dBc.
  The present test reads that code unlocked, and in a lock run of the same block before CI
  the trim search went on to code 7, which locked with a spur of -30.3 dBc and a duty of
  55.04%.
- The lock time reaches 115 ns at ss_cold, 0.1 V and 100 ns at fs_hot, 0.1 V in the CI run of 4232787. The row is held at tt only.
- The sizer's model puts VR 75 to 115 mV low at the sf corners, so its first codes there
  are one or two codes off and the search takes a second run.

### Planted fault

The patch `tests/faults/pmos-injector-quarter.patch` draws MIP8 at a quarter of MIP7's
width. signoff remakes the netlist and layout in a copy and runs spur_fund alone. In the
CI run of commit 4232787 the patched block locked at every corner and failed the row at
five points, the worst -5.4 dBc at sf_hot, 0.2 V. Its other points read -17.97 to -31.7 dBc.
On the first sizing, before the rules of Sizer of wake-rx-400, section Rules set by the lock
bench, scratch runs of the same patch stayed under the limit wherever the block locked
(worst -24.2 dBc at ff_hot, 0.2 V).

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
| each line's crossings | written runs with LOP stuck high, LOP at 200 MHz, LOP at 30% duty and both lines clean, and judgements of edge lists with either line short of edges | `tests/test_lock.py`, `tests/test_waveform.py` |
| core current | the bench's mean against ngspice's own `meas avg` over the same window, within 1% | `tests/test_lock.py` |
| range | the sweep and bisection against fake lock tests with known edges, one whose runs and range (12.29%) are worked out in its docstring | `tests/test_range.py` |
| range against the sizer | the bench prints `predicted_pct` beside `lock_pct`, and the schematic's edges are held to the prediction by `tests/test_predictions.py` | |
| trim search | fake runs with known locking codes, gaps and silent rings | `tests/test_search.py` |
| bench command | signoff's environment, the first code and the printed lines, with missing and garbled inputs | `tests/test_command.py` |
| phase noise | a written waveform with a 3 MHz phase modulation of index 0.1 reads its sideband within 0.2 dB of J1/J0 (-26.01 dBc), and a doubled copy 6.02 dB higher; written edges with 200 fs of white jitter read (2 pi f sigma)^2 / 2f within 0.5 dB; short, garbled and flat waveforms fail | `tests/test_phase.py` |
| phase-noise lock | written runs whose output slips, strays past pi/2, or stops halfway read unlocked and print no phase-noise figure | `tests/test_pnoise.py` |
| device sources | written samples read their white and flicker densities, and the static cases agree with `.noise` within 1 dB in each band | `tests/test_noise.py` |

## CPU budget

CI must end within an hour on two cores. Every bench run prints its runs and their CPU
seconds (`runs`, `cpu_s`), and the table below sums them over the CI run of commit
4232787, the compact layout, pinned to two cores (`taskset -c 0,1`).

| Stage | Invocations | Runs | CPU s | CPU s a run |
| --- | --- | --- | --- | --- |
| lock bench, nine corners at two amplitudes | 18 | 24 | 698 | 29.1 |
| lock bench, 40 mismatch samples | 40 | 42 | 1098 | 26.1 |
| range bench, tt at two amplitudes | 2 | 32 | 941 | 29.4 |
| phase-noise bench, tt at 0.1 V | 1 | 1 search run, 1 lock run of 130 ns, 2 runs of 2.17 us | 692 | 322 a long run |

The phase-noise row comes from `signoff sim` at commit 33a02d3, before CI ran the bench.

The two-core CI run of commit a29b2fc, the first with the phase-noise bench, took 57 min
17 s, with the spec check at 2434 s, the faults check at 895 s and `make test` at 1392 s
beside them, while other jobs ran on the machine's other cores. The run of commit 79042cd,
alone on the machine until a test run took the other cores during its faults check, took
69 min 47 s, over the hour, with the spec check at 3146 s, the
faults check at 929 s for five faults and `make test` at 1594 s. Its runs cost more CPU
seconds than the same runs had before: 32.9 a lock run against 29.1, 37.8 a range run
against 29.4, and 495 and 529 for the two long phase-noise runs against 324 and 320 under
`signoff sim`. A lock run at tt and code 2 alone on one core took 27 CPU s on the same
netlist after that run, so the CPU seconds of a run vary from one CI run to the next by
more than the bench's share, and the hour is not met with margin.

The run of 4232787 took 47 min 3 s, with the spec check at 1986 s, the faults check at 723 s and
`make test` at 1121 s beside them. The CI run of commit 602855f, on the row layout, summed
34.9, 40.1 and 38.2 CPU s a run for the same stages.

The run of 602855f took 61 min 3 s, with the spec check at 2687 s, the faults check at 878 s and
`make test` at 1464 s beside them. It shared the machine with the four-core run named
under Figures for its first 40 minutes, and the mismatch samples cost 40.1 CPU s a run
against 33.9 s in the run of aba58b7. The run of aba58b7 took 63 min 40 s, after which
`make test` was moved beside the sign-off and the no-dual-injection-factor fault was cut to
its test at 0.1 V. The run of 6e005bd then passed in 59 min 18 s.

Three cuts followed the run of 602855f, none of which changes a design or a limit.

| Cut | Saving |
| --- | --- |
| the range bench bisects each edge to 0.5 MHz at the input instead of 0.25 MHz | one run an edge, about 150 CPU s |
| the margin bench's power-up transient, run by `tests/test_circuit.py` at nine corners, takes the lock bench's 100 ps step instead of 20 ps | 166 s to 85 s of the test with two threads |
| the refusal tests of `tests/test_targets.py` run the build command in the test's own process, where the gm/ID tables are already read | about 45 CPU s |

The prediction tests also run a code's free-running transient only when a test needs it,
so that the no-dual-injection-factor fault, which runs one test, makes one such run
instead of eight. Their band search now starts 30% either side of the free-running
frequency instead of 40% and stops at 2% of it instead of 1%, one run fewer an edge. Their
tolerance on the range stays at 40%.

A run of the extracted block of the row layout cost about 35 CPU s, and one of the compact
layout costs about 28 CPU s. About 9 s of it is ngspice reading the models and the netlist,
which every run repeats. The row layout's extracted netlist held 221 transistors, each
finger one, and 7058 resistors, and the DAC's 113 fingers of 2 um were about half the
transistors. The compact layout's holds 193 devices and 4,477 resistors, with a DAC of 61
fingers. In scratch runs, wider DAC fingers cut a run by about a fifth, but a
pfet finger at L = 0.5 um carried 16 to 20% less current per um at 6 um than at the gm/ID
tables' 2 um, so the sizer would first have to model them. Drawing the local interconnect
of the tap rings as pads under their contacts took the resistors of the first sizing from
8457 to 6381, which cut a run by about a tenth in scratch runs. The guard-ring check now
wants that local interconnect closed round every ring, which took the compact layout's
resistors from 4,477 to 4,532, and to 6,839 once the core's n-tap rings were closed with
four injector units in each pair.
