# gm/ID tables

Cedil sizes its transistors from tables of its own, swept from the kit's combined model library for the two devices the doubler may use, nfet_01v8_lvt and pfet_01v8_lvt. `make` builds them under `build/gmid/` with `python3 -m cedil tables build/gmid`, and the sizer reads them through `cedil.gmid`.

## Design

One ngspice run for each device and each of the specification's nine corners sweeps the drain and gate voltages of one instance per table length, all at the reference width of 2 um with one finger and the source and bulk at 0 V. The runs are single-threaded, each in its own run folder under `build/gmid/runs/`, and run side by side, one per core. Each run saves BSIM4's drain current, gm, gds and gate capacitances for every instance, and the table stores them per micron of the drawn width.

The voltages are source-referred magnitudes, VGS and VDS for the nfet and VSG and VSD for the pfet. ngspice reports the pfet's drain current as a positive figure, the current that leaves its drain, and its gm, gds and Cgg as positive too. The tests check the current against the drain source's own current for both devices, so a swapped sign fails.

BSIM4's `cgg` leaves out the gate overlap capacitances. The table's Cgg is therefore the sum of `cgg`, `cgso`, `cgdo` and `cgbo`, which is the capacitance a driver sees with the other terminals held. At the nfet probe of the tests (W 1.9 um, L 0.42 um, VGS 0.55 V, VDS 0.45 V), `cgg` alone was 0.786 of an AC reading of the gate, and the sum agreed with it within 2%.

| Grid | nfet_01v8_lvt | pfet_01v8_lvt |
|---|---|---|
| L (um) | 0.15 to 0.25 in 10 nm steps, then 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0 (25 lengths) | 0.35, 0.375, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0 (11 lengths) |
| VGS (V) | 0 to 1.2 in 25 mV steps (49 points) | the same |
| VDS (V) | 0.01 to 1.2 in 10 mV steps (120 points) | the same |
| W (um) | 2, one finger | 2, one finger |
| corners | tt 27 C and the eight others of the specification | the same |

The VDS grid starts one step above zero, where the drain current vanishes and gm/ID has no value. Its 10 mV step, with the interpolation in log VDS described below, keeps lookups near zero VDS within the errors given there. Below 0.35 um the nfet's current does not fall steadily with length. In the tt table at VGS 0.7 V and VDS 0.6 V it drops by 20% from 0.15 to 0.18 um, rises to 0.21 um, dips at 0.25 um and peaks again at 0.3 um, with a kink at each model bin edge. The nfet's grid therefore holds every bin edge and steps by 10 nm up to 0.25 um.

The sizer reads its devices at gate and drain voltages up to each supply, so the specification reader refuses a VDDC or VDDO above the top of the VGS and VDS grids. The grids reach `cedil.kit.HIGHEST_SUPPLY`, 1.2 V, and the reader takes its limit from there, so that it loads nothing of the tables.

## Files

Each table is one NumPy `.npz` archive, `build/gmid/DEVICE-CORNER.npz`, for example `nfet_01v8_lvt-ss_cold.npz`. The sweep writes `build/gmid/sweep.json` last, with the CPU seconds of every run, and make takes that file as the target.

| Entry | Content | Unit |
|---|---|---|
| `header` | JSON: `format` (`cedil-gmid-1`), `device`, `corner`, `process`, `temperature`, `width`, `units`, `quantities` | |
| `lengths` | L grid | um |
| `vgs` | VGS grid | V |
| `vds` | VDS grid | V |
| `id` | drain current per micron of width | A/um |
| `gm` | transconductance per micron | S/um |
| `gds` | output conductance per micron | S/um |
| `cgg` | gate capacitance with overlaps per micron | F/um |

The four figures are arrays indexed by L, VGS and VDS. The loader refuses a table that is missing, is not an archive, or whose header differs from the requested device and corner, the corner's process and temperature, this format or these units. It also refuses a table whose grids do not rise, whose arrays do not fit the grids, or that holds a figure that is not finite and positive. Each refusal is a `TableError` naming the file and what is wrong.

## Lookup

| Function | Result |
|---|---|
| `lookup(device, corner, quantity, length, vgs, vds, folder=build/gmid)` | `id`, `gm`, `gds` or `cgg` per micron, or `gm_id` in 1/V, at L in um and VGS, VDS in V, with arrays broadcast |
| `vgs_for_gm_id(device, corner, gm_id, length, vds, folder=build/gmid)` | VGS in V at which the device reaches that gm/ID |
| `table(device, corner, folder=build/gmid)` | the loaded `Table`, kept for the session, with the same two methods |

The default folder is relative to the working directory, the top of the repository when make runs.

A lookup interpolates the logarithm of each figure linearly in log L, VGS and log VDS with SciPy's `RegularGridInterpolator`. The logarithms follow the device. The current is exponential in VGS in weak inversion, falls roughly as 1/L, and rises in proportion to VDS near zero, and each of these becomes a straight line. gm/ID is the ratio of the interpolated gm and drain current.

A point outside the grid is refused with `OutOfGridError`, a kind of `TableError`, for example `VGS = 1.3 V is outside the nfet_01v8_lvt at tt table's 0 to 1.2 V`. A point within 1e-9 V or 1e-9 um of an edge counts as on it. `vgs_for_gm_id` follows gm/ID along the VGS grid from its highest point towards strong inversion and solves for the target between the two grid points that bracket it. A target above that peak or below the value at 1.2 V is refused in the same way.

The test `test_lookups_between_grid_points_match_a_fresh_sweep` compares lookups at 2 um against a fresh tt sweep half a grid step off in VGS and VDS and at lengths between grid points. Its run on this tree, with the tables of the sweep under Sweep time, found these largest errors.

| Figure | nfet_01v8_lvt | pfet_01v8_lvt |
|---|---|---|
| drain current | 3.5% (L 0.155 um, VGS 0.0125 V, VDS 1.195 V) | 1.6% |
| gm | 3.5% (same point) | 1.5% |
| gds | 4.4% (VDS 0.015 V) | 1.9% (VDS 0.015 V) |
| Cgg | 0.2% | 0.4% |
| gm/ID | 0.9% | 0.5% |

## Bin edges

The kit bins both models by drawn length and width. The nfet's length bins meet at 0.18, 0.25, 0.5 and 1.0 um and the pfet's at 0.5, 1.0 and 1.5 um, and both devices have a width bin from 1 to 3 um. As Cedil runs ngspice, with no compatibility mode, a device takes a bin whose range holds its length and width within 1 nm, and a device on an edge takes the shorter or narrower bin. `test_bin_edges` checks this against the kit's model cards, so 0.5 um takes the 0.25 to 0.5 um bin, 0.5011 um the 0.5 to 1 um bin, 3 um the reference's bin and 1 um the bin below it.

Every length edge in the range is a grid length, so each interval between grid lengths lies within one bin, except that its shorter end on an edge carries the shorter bin's value. Just above an edge, a lookup thus blends a figure of the shorter bin into the longer bin's curve, and its error there is at most the step between the two bins. The same test measured that step between 0.9 and 1.1 nm past each edge, over VGS from 0.2 to 1.2 V at VDS 0.5 V and tt. It was at most 1.24% in any figure at the nfet's 0.18 and 0.25 um edges, 0.29% at its 0.5 and 1.0 um edges, and 0.15% at the pfet's edges.

The table holds one width, and a device of another width differs per micron, inside the reference's bin as well as outside it. The same run of `test_bin_edges` compared fresh devices of other widths at L 0.15, 0.5 and 1.0 um (0.35, 0.5 and 1.0 um for the pfet) with the table. Below is the largest difference over those lengths and over VGS from 0.2 to 1.2 V at VDS 0.5 V, tt.

| W (um) | nfet drain current per um | nfet gm/ID | nfet Cgg per um | pfet drain current per um | pfet gm/ID | pfet Cgg per um |
|---|---|---|---|---|---|---|
| 0.42 | 69% | 14% | 10% | 73% | 13% | 16% |
| 1.0 | 36% | 8.5% | 5.9% | 85% | 13% | 13% |
| 1.5 | 13% | 2.5% | 2.0% | 23% | 4.6% | 4.0% |
| 2.5 | 8.1% | 1.3% | 1.2% | 12% | 3.0% | 2.2% |
| 3.0 | 14% | 2.1% | 2.0% | 20% | 5.0% | 3.7% |
| 4.0 | 24% | 5.8% | 2.4% | 42% | 8.7% | 9.2% |
| 6.0 | 42% | 8.5% | 3.3% | 62% | 16% | 17% |
| 10 | 70% | 8.9% | 4.5% | 66% | 18% | 18% |

Inside the reference's bin, from 1.5 to 3 um, the test holds these differences below 25% in drain current per micron, 6% in gm/ID and 5% in Cgg per micron. A width other than 2 um is therefore an error of the sizer's model and not of the lookup. The sizer draws each transistor that its model uses as a whole number of 2 um fingers, which keeps the table's channel figures. The layout's fingers share their diffusion, so the laid-out device has less junction capacitance than the schematic's copies. The tables hold single-finger devices only.

## Checks

The tests of `tests/test_gmid.py` read the tables that `make` built and fail, naming the command, when they are missing. A fresh tt operating point of a device of 1.9 um and of a length between grid lengths (nfet 0.42 um, pfet 0.65 um) must agree with the table within 2% in drain current, gm, gds, Cgg and gm/ID. The table must also agree within 2% with a second reading of each figure, the drain source's current, gm and gds from 5 mV steps of the gate and drain, and Cgg from the gate's current at 1 MHz in an AC analysis. gm/ID must stay below q/kT at each corner's temperature in every table, and above half of it, since the subthreshold slope factor is below 2. Cgg per square micron at L 1 um, VGS 1.2 V and VDS 10 mV must lie within 20% of the oxide capacitance from the model cards' toxe, 8.3 fF/um2 for the nfet and 8.2 fF/um2 for the pfet.

## Sweep time

The figures below are from `make build/gmid/sweep.json` on the tree of this change, on top of commit 232beed, with eight cores and eight runs at a time. The sweep took 32.8 s of wall time and 179.7 CPU seconds in all. Most of each run is the loading of the kit's models, which took 7.7 s for a deck holding one resistor in the first-cut report, section CI budget.

| Corner | nfet_01v8_lvt (CPU s) | pfet_01v8_lvt (CPU s) |
|---|---|---|
| tt | 10.80 | 9.14 |
| ss_cold | 9.54 | 7.91 |
| ss_hot | 10.64 | 8.93 |
| ff_cold | 14.00 | 8.06 |
| ff_hot | 10.07 | 9.25 |
| sf_cold | 11.83 | 8.87 |
| sf_hot | 11.11 | 8.21 |
| fs_cold | 11.04 | 8.91 |
| fs_hot | 11.74 | 9.65 |

The same sweep pinned to two cores with `taskset -c 0,1`, run right after it as `python3 -m cedil tables` into a scratch folder, ran two at a time and took 68.1 s of wall time and 131.0 CPU seconds. An earlier two-core run of the same grids, before the last edits to the module's messages and comments, took 98.0 s and 186.2 CPU seconds, so such a run can vary by half on this machine. The tables take 59 MB under `build/gmid/`.

## Libraries

SciPy's `RegularGridInterpolator` does the interpolation and its `brentq` the search for VGS. We read the `Lookup` class of pygmid, the Python port of the gm/ID starter kit, and did not take it. It loads only MATLAB files, it needs a source-bulk axis that these tables do not sweep, and outside the grid it prints a warning and returns NaN where Cedil must raise an error. It also interpolates the figures themselves rather than their logarithms. Its sweep is not used either, since every run must go through Cedil's one-thread run folders.
