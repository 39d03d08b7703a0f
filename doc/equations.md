# Equations of the current-reuse ILFM

Cedil sizes wake-rx-400 from the equations of "A 17.8–34.8 GHz (64.6%) locking range current-reuse injection-locked frequency multiplier with dual injection technique" (Section 2, equations 4 to 14, Tables 1 and 2). This page describes the package `cedil/equations/` that holds them, how each equation is checked against the paper's own figures or a second simulation, and where the paper's text and the module part ways. The gm/ID tables that the sizer uses with these equations are described in the gm/ID tables report.

## Design

| Module | Contents | Used by the sizer for |
| --- | --- | --- |
| `cedil/equations/locking.py` | the locking range of equation 4 and the doubler's ceiling of equation 5 | the range target and the range bench's figure |
| `cedil/equations/injection.py` | the harmonics of a square-law injector pair over its conduction angle, dual injection, and the Adler-type limit of equations 7 to 10 | injector widths and quiescent currents |
| `cedil/equations/resonator.py` | the poles and load impedance of the fourth-order resonator with its distributed inductor, equations 13 and 14 | the paper's resonator only, since the ring has no tank |
| `cedil/paper.py` | a reader for Tables 1 and 2 in the project's copy of the paper's text | the tests and `python3 -m cedil theory` |

The locking range is the width of the band over its centre, (f_max - f_min) / ((f_max + f_min) / 2), the same at the input and at the output. A doubler's output may span at most one octave, or the fourth harmonic of the lowest input falls inside the band, which gives the ceiling of 2/3.

Each injector pair is driven in antiphase, so its summed drain current holds only even harmonics. For a square-law device, i = (k/2) max(V_ov + v, 0)^2, the Fourier coefficients are integrated in closed form over the device's conduction angle. This covers a pair biased below its swing, where each device is off for part of the period. The NMOS pair draws its current out of A1 and the PMOS pair pushes its current into B1. Both raise v(B1) - v(A1), so their second harmonics add in the differential sense. Where the two pairs' second harmonics are made equal, the dual injection is twice a single pair's, and `DUAL_INJECTION = 2` carries that factor into sin(alpha_max) = 2 gm,inj V_in / I_so. A ratio above 1 has no locking angle and is refused.

## The resonator and equation 14

The module's network is a transformer with the port on its primary L1 and C2 across its secondary L2, coupled by k. C1, which holds the buffer's 26.3 fF as Section 2.3 says, lies across the port in series with one distributed inductor L3 on each side. Its branch is (1 + 2 L3 C1 s^2) / (s C1), and the load impedance is

    ZL(s) = L1 s (1 + (1 - k^2) L2 C2 s^2) (1 + 2 L3 C1 s^2)
            / ( [(1 - k^2) L1 L2 C1 C2 + 2 L3 C1 L2 C2] s^4 + (L1 C1 + L2 C2 + 2 L3 C1) s^2 + 1 )

The text's copy of equation 14 reads, once unflattened, as the fourth-order resonator without L3 times (1 + 2 L3 C1 s^2):

    ZL(s) = [(1 - k^2) L1 L2 C2 s^3 + L1 s] / [(1 - k^2) L1 L2 C1 C2 s^4 + (L1 C1 + L2 C2) s^2 + 1] · (1 + 2 L3 C1 s^2)

The numerators agree, and the denominators differ by 2 L3 C1 s^2 (1 + L2 C2 s^2). The module follows the network, for two reasons. The printed form is not the impedance of any lossless network. It has zeros at 0 and at 27.4 GHz with no pole between them, which Foster's reactance theorem forbids. And a form that ngspice can check must come from elements that ngspice can hold. The printed form keeps the poles of the resonator without L3, which matches the text's remark that L3 does not directly move them, while the network's poles move down with L3 (table below). The text's figures cannot settle the question, because the resonator's poles are not printed and the devices' own capacitance is not in Table 1.

## Figures

The table is the output of `python3 -m cedil theory` on the commit that added this page. "Agrees" means that the module's figure, rounded to the digits that the paper prints, equals the printed one.

| Figure | Paper | Module | Agrees |
| --- | --- | --- | --- |
| doubler ceiling, equation 5 (%) | 66.7 | 66.667 | yes |
| measured range 17.8 to 34.8 GHz (%) | 64.6 | 64.639 | yes |
| simulated range 19 to 35 GHz (%) | 59 | 59.26 | yes |
| Table 2, This Work, 17.8 to 34.8 GHz (%) | 64.6 | 64.639 | yes |
| Table 2, This Work, FoM over 10.38 mW (%/mW) | 6.22 | 6.2235 | yes |
| Table 2, [18], 22.8 to 43.2 GHz (%) | 61.8 | 61.818 | yes |
| Table 2, [18], FoM over 14.8 mW (%/mW) | 4.18 | 4.1757 | yes |
| Table 2, [26], 20.6 to 35.5 GHz (%) | 53.1 | 53.119 | yes |
| Table 2, [26], FoM over 21.8 mW (%/mW) | 2.44 | 2.4358 | yes |
| Table 2, [8], 26.5 to 29.7 GHz (%) | 11.4 | 11.388 | yes |
| Table 2, [8], FoM over 24.3 mW (%/mW) | 0.47 | 0.4691 | yes |
| Table 2, [11], 22.5 to 26.5 GHz (%) | 14.8 | 16.327 | no |
| Table 2, [11], FoM over 10.4 mW (%/mW) | 1.22 | 1.5673 | no |
| Table 2, [27], 22.8 to 24.4 GHz (%) | 12.7 | 6.780 | no |
| Table 2, [27], FoM over 2.53 mW (%/mW) | 2.41 | 2.6877 | no |
| Table 2, [28], 26.5 to 29.7 GHz (%) | 11.4 | 11.388 | yes |
| Table 2, [28], FoM over 49.7 mW (%/mW) | 0.23 | 0.2294 | yes |
| Table 2, [29], 33.9 to 48.6 GHz (%) | 35 | 35.64 | no |
| Table 2, [29], FoM over 2.95 mW (%/mW) | 5.02 | 12.2034 | no |
| Table 2, [30], 49.25 to 50.33 GHz (%) | 6.1 | 2.169 | no |
| Table 2, [30], FoM over 34 mW (%/mW) | 1.4 | 0.065 | no |
| dual over single second harmonic, always on | 2 | 2.000000 | yes |
| dual over single second harmonic, part off | 2 | 2.000000 | yes |
| alpha_max at Iinj/Iso = 0.2, equation 10 (degrees) | - | 11.537 | - |
| alpha_max at Iinj/Iso = 0.5, equation 10 (degrees) | - | 30.000 | - |
| alpha_max at Iinj/Iso = 0.9, equation 10 (degrees) | - | 64.158 | - |
| lower pole of the network (GHz) | - | 24.363 | - |
| upper pole of the network (GHz) | - | 30.466 | - |
| lower pole of equation 14 as printed (GHz) | - | 29.263 | - |
| upper pole of equation 14 as printed (GHz) | - | 61.525 | - |

The FoM is the range, rounded as printed, over the total power where the table gives it and over the core's power where it gives only that. Dividing the unrounded range instead gives 6.23 for this work, one digit off, so the table evidently divided its printed percentages.

## Table 2 rows that the module does not reproduce

Four columns print a percentage that does not follow from their band. They stay in the tests as listed misses (`tests/test_paper.py`), which do not fail CI and fail it if they ever start to agree.

| Column | Band (GHz) | Module (%) | Printed (%) | Module FoM | Printed FoM |
| --- | --- | --- | --- | --- | --- |
| [11] | 22.5 to 26.5 | 16.3 | 14.8 | 1.57 | 1.22 |
| [27] | 22.8 to 24.4 | 6.8 | 12.7 | 2.69 | 2.41 |
| [29] | 33.9 to 48.6 | 35.6 | 35 | 12.20 | 5.02 |
| [30] | 49.25 to 50.33 | 2.2 | 6.1 | 0.06 | 1.4 |

The printed FoMs of these four columns follow from percentages printed in other columns. 12.7 % over 10.4 mW gives the 1.22 of [11], 6.1 % over 2.53 mW the 2.41 of [27], 14.8 % over 2.95 mW the 5.02 of [29], and 35 % over the 25 mW core power the 1.4 of [30]. The percentage row of the table appears to have been shuffled among these columns, and even so the bands of [11], [27] and [30] do not give the percentages that their FoMs imply. The module keeps the paper's definition and reports the misses.

## Checks and tolerances

| Check | Reference | Tolerance | Test |
| --- | --- | --- | --- |
| ceiling, 17.8 to 34.8 GHz, 19 to 35 GHz | the printed figures | the printed digits | `tests/test_locking.py` |
| every Table 2 column with a band in GHz, range and FoM | the printed figures | the printed digits | `tests/test_paper.py` |
| dual injection, always on and part off | ngspice transient of behavioural square-law sources, FFT over 4 input periods at 200 MHz | fundamental at least 60 dB below the second harmonic, dual over single 2 within 1 %, module within 1 % of the transient | `tests/test_injection.py` |
| alpha_max at ratios 0.2, 0.5 and 0.9 | a sweep of the injection phase, largest angle between I_so and I_so + I_inj | 0.1 degree | `tests/test_injection.py` |
| resonator poles and ZL, 1101 points from 5 to 60 GHz | ngspice AC of the ideal network | poles within 0.5 %, abs(ZL) within 1 % and its phase within 1 degree at every point | `tests/test_resonator.py` |

Each comparison has cases just inside and just past its tolerance on both sides, and each reader refuses a missing or garbled file. The resonator is also held to a hand calculation, since with L3 absent and L1 C1 = L2 C2 its poles are those of equation 13.

The transient of the dual-injection test uses the same square law as the closed form. It confirms the Fourier algebra and the conduction angle, not the kit's devices, whose subthreshold current the square law leaves out. In that test the fundamental of the dual case lay about 158 dB below the second harmonic, since ideal sources cancel exactly, so the 60 dB bound would catch a wrongly phased drive but says nothing about mismatch.

## Planted fault

The fault `resonator-l1-l2` (`tests/faults/resonator-l1-l2.patch`) swaps L1 and L2 in the numerator of the load impedance. Signoff applies it to a copy of the project and runs the resonator test, which fails at the first point with "ZL differs from the ngspice network at 5.000 GHz: 4.86 ohm at 90.00 deg against 2.286 ohm at 90.00 deg". `signoff run signoff/wake-rx-400.toml --only faults` on the tree of this commit showed it caught.
