# gm/ID tables

The sizing tool works from tables of nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt that the project builds itself with ngspice, one file for each corner of the specification. `make tables` (or `gyrator tables`) writes build/gmid/CORNER.npz for all 11 corners. Each corner takes two ngspice runs, one for the regular pair of devices and one for the lvt pair, and as many runs go at once as there are cores.

## Grid

Each device is a single finger 5 um wide. Voltages are magnitudes, so the same grid serves both types, and VSB is the reverse bias of the body.

| axis | nfet_01v8, pfet_01v8 | nfet_01v8_lvt, pfet_01v8_lvt |
|---|---|---|
| L (um) | 0.15, 0.18, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1, 1.2, 1.4, 1.7, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8 | the same from 0.35 |
| VSB (V) | 0 to 1.25 in steps of 0.25 | 0 to 0.75 in steps of 0.25 |
| VDS (V) | 0.05 to 0.8 in steps of 0.05, then 0.9 to 1.8 in steps of 0.1 | the same |
| VGS (V) | 0 to 1.8 in steps of 0.025 | the same |

pfet_01v8_lvt has no model below L = 0.35 um, so the lvt run starts there. The shorter VSB axis of the lvt devices and the coarser VDS steps above 0.8 V keep the whole build inside its 5 minutes on two cores. An lvt pair with each well on its slice's source runs at VSB = 0. The pfet below L = 0.25 um is in the table but is never drawn (DR8 of the design review).

At every point the table holds id, gm, gds, gmbs, cgg, cgs, cgd, cdd, capbd (the drain junction) and vth as ngspice's BSIM4 instance parameters give them, stored as magnitudes. Each file also records its corner, process, temperature, the ngspice version and each device's grid.

The deck of a run loads sky130.lib.spice once. Both devices hang on the same gate and drain sources, the p-type through inverting controlled sources, so each point of a sweep serves both tables. A control loop steps L and VSB with `alterparam` and `reset` and runs two nested DC sweeps of VGS inside VDS, and `wrdata` writes one file for each device, step and sweep. Every line of those files is checked for its field count, and a file that is short, garbled or missing stops the build with the file and line named.

## Lookup

`gyrator.gmid.lookup.Table(path, device)` reads one device at one corner. `lookup(L, gm/ID, VDS, VSB)` returns VGS, current density ID/W, gm/gds, gmbs/gm, the transit frequency gm/(2 pi cgg), vth, and cgg, cgs, cgd, cdd and capbd per um of width. `by_current(L, ID/W, VDS, VSB)` returns the same for a device of known size and current, and `at_vgs` for a known VGS. Each takes arrays and answers every point in one call. `Table.stack` puts the tables of several corners on one page axis, and a page index picks the corner of each point, so the sizing step asks for all 11 corners at once.

The table is interpolated by piecewise cubic Hermite (PCHIP) interpolation on log L, VSB, VDS and VGS, with the current as its logarithm. The interpolation is scipy's RegularGridInterpolator with method "pchip", which interpolates along VGS first and then folds VDS, VSB and L in turn. PCHIP is local, so each point gathers a window of four nodes on each axis and folds it (gyrator.gmid.pchip), and the slopes along VGS, and along VDS on the VGS nodes, are computed once when a table is read. For a gm/ID, VGS is found first on the 25 mV grid and then on 1 mV steps, where the last crossing (the highest VGS) is taken. gm/ID of pfet_01v8 has a second hump in weak inversion (near gm/ID = 17 and ID/W = 10 nA/um at tt, figure below), so a gm/ID between about 14 and 17 can be met at more than one VGS, and the highest VGS needs the smallest device. For a current density, VGS is found by false position with the Illinois step inside the last interval where the current rises through it. A value of L, VDS, VSB, gm/ID or current density outside the table is an error, and nothing is extrapolated.

`Table.at`, the first lookup, answers one point a call through scipy's RegularGridInterpolator itself. It is kept as the reference for the vectorised lookup, which agrees with it to 1e-9 relative in tests/test_tables.py and to the last digits in the benchmark below.

## Lookup time

`make bench-lookup` times, at tt, 10 points of each device with a fixed seed: the vectorised lookup (mean of 20 calls), the first lookup, and a direct ngspice operating point (a run with one model load for each of 2 points a device). It fails unless the two lookups agree to 0.1% in every figure of every point. On 2026-12-25 on a machine of 8 cores it gave the following.

| lookup | time a point |
|---|---|
| vectorised, 10 points a call | 0.633 ms |
| first lookup | 275.5 ms |
| direct ngspice operating point | 3717 ms |

The first lookup takes 435 times and a direct operating point 5874 times as long as the vectorised one. The largest relative difference between the two lookups was 5.5e-15. With 1000 points in one call it took 0.56 ms a point.

## Cross-check

At two points per device and corner, each off the grid in L, VSB and VDS, the lookup is compared with a direct operating point. The points are L = 1.25 um, VSB = 0.3 V, VDS = 0.63 V at gm/ID = 12, and L = 2.3 um, VSB = 0.4 V, VDS = 1.35 V (in the coarse VDS steps) at gm/ID = 10. The direct device is 10 um wide in two fingers and is biased at the VGS that the lookup returned, so that each quantity is compared at one bias. The limits are 2% for current density and gm/ID and 5% for gds. The other quantities are held to bounds of the project's own (5%, and 2% for vth). drain_per_um is cdd plus capbd.

The largest errors over the 11 corners and both points, in percent of the direct value, with the corner and point where each occurred, come from `gyrator crosscheck` (make crosscheck) run on 2026-12-25 on the tables of the run in the next section. Every point is within its limit.

| device | id_per_um | gm_id | gds_per_um | gmbs_gm | vth | cgg_per_um | cgs_per_um | drain_per_um | ft_hz |
|---|---|---|---|---|---|---|---|---|---|
| limit (%) | 2 | 2 | 5 | 5 | 2 | 5 | 5 | 5 | 5 |
| nfet_01v8 | +1.04 (sf_hot, 1) | +0.48 (fs_cold, 2) | +1.34 (sf_cold, 2) | -0.03 (sf_cold, 1) | -0.16 (sf_hot, 2) | -0.09 (ss_hot, 1) | -0.11 (ss_hot, 1) | +0.04 (sf_cold, 1) | +0.60 (sf_hot, 1) |
| pfet_01v8 | +1.14 (fs_hot, 1) | -0.46 (fs_cold, 1) | +2.35 (ff_hot, 2) | -0.13 (ff_hot, 2) | +0.09 (sf_hot, 1) | +0.16 (fs_hot, 2) | +0.20 (fs_hot, 2) | +0.03 (fs_cold, 1) | -0.74 (sf_hot, 1) |
| nfet_01v8_lvt | -1.27 (fs_hot, 2) | -0.31 (sf_cold, 2) | -1.40 (ss_hot, 2) | -0.21 (ff_hot, 2) | +0.12 (fs_cold, 2) | -0.08 (ss_hot, 1) | -0.07 (fs_hot, 1) | +0.03 (sf_cold, 1) | -1.18 (fs_cold, 2) |
| pfet_01v8_lvt | -1.46 (sf_cold, 1) | +0.53 (sf_cold, 1) | -1.22 (ss_hot, 1) | +0.93 (sf_cold, 2) | -0.53 (fs_hot, 1) | +0.61 (fs_cold, 1) | +1.17 (ff_hot, 1) | -0.01 (ss_cold, 1) | -0.71 (sf_hot, 1) |

At the tt, ss and ff corners the errors of the regular devices stay below 0.8% at the first point. At sf and fs they reach about 1% in current density and gds, with opposite signs for the two types. For the nfet at fs_hot an error of -1.06% was also seen at L = 1 um, VSB = 0.3 V and VDS = 0.63 V, where only VSB and VDS lie off the grid, so most of it lies between the direct device and the table's device rather than in the interpolation over L. Its cause was not traced further. With an L grid in steps of 1.5 (1, 1.5, 2) instead of about 1.2, the error of the nfet at fs_hot was -2.34%, which is why the grid is this fine. The largest gds error, +2.35% for the pfet at ff_hot, is at the second point, in the 0.1 V steps of VDS.

The fingers of the drawn devices are narrower than the tables' 5 um, and narrower fingers are not cross-checked. The sizing comparison (doc/sizing.md) shows what that costs in the transconductor: 2.6 um pair fingers need about 14 mV less VSG than the table gives. `tests/test_tables.py` runs the same cross-check at tt on tables that it builds itself.

## Build time

Run as `taskset -c 0,1 gyrator tables --jobs 2` on 2026-12-25, so on two cores, all 11 corners and both runs of each took 182.2 s. Each corner's two runs took 27.8 s to 38.2 s together. In `.ci/run` on a clean clone under `taskset -c 0,1` on the same day the build took 151.4 s. CI builds the tables from source and prints the time of its own run.

`make bench-tables` builds the tt table twice in one run, once as above and once with one ngspice process, and so one load of the models, for every (L, VSB) step. Before the lvt devices were added, on 2026-12-25, it took 20.0 s and 585.0 s on one job, a ratio of 29.2, and the two tables were identical. It has not been run on the tables with the lvt devices.

## Figures

The figures are written by `gyrator plots` (make plots) from the tt table, at |VDS| = 0.9 V and VSB = 0.

![nfet_01v8 at tt](figures/gmid_nfet_tt.png)

![pfet_01v8 at tt](figures/gmid_pfet_tt.png)
