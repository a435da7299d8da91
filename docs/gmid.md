# gm/ID tables

The sizing tool works from tables of nfet_01v8 and pfet_01v8 that the project builds itself with ngspice, one table for each corner of the specification. `make tables` (or `gyrator tables`) writes build/gmid/CORNER.npz for all 11 corners, running one ngspice process for each corner and as many processes at once as there are cores.

## Grid

Each device is a single finger 5 um wide. Voltages are magnitudes, so the same grid serves both devices, and VSB is the reverse bias of the body.

| axis | values |
|---|---|
| L (um) | 0.15, 0.18, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1, 1.2, 1.4, 1.7, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8 |
| VSB (V) | 0 to 1.25 in steps of 0.25 |
| VDS (V) | 0.05 to 1.8 in steps of 0.05 |
| VGS (V) | 0 to 1.8 in steps of 0.025 |

The pfet below L = 0.25 um is in the table but is never drawn (DR8 of the design review). At every point the table holds id, gm, gds, gmbs, cgg, cgs, cgd and vth as ngspice's BSIM4 instance parameters give them, stored as magnitudes. Each file also records its corner, process, temperature, the ngspice version and the grid.

The deck of a corner loads sky130.lib.spice once. Both devices hang on the same gate and drain sources, the pfet through inverting controlled sources, so each point of a sweep serves both tables. A control loop steps L and VSB with `alterparam` and `reset` and runs a nested DC sweep of VGS inside VDS, and `wrdata` writes one file for each device and step. Every line of those files is parsed and checked for its field count, and a file that is short, garbled or missing stops the build with the file and line named.

## Lookup

`gyrator.lookup.Table(path, device).at(L, gm/ID, VDS, VSB)` returns VGS, current density ID/W, gm/gds, gmbs/gm, the transit frequency gm/(2 pi cgg), vth and cgg, cgs and cgd per um of width. The table is interpolated with scipy's piecewise cubic Hermite (PCHIP) method on log L, VSB, VDS and VGS, with the current as its logarithm. VGS is then found for the wanted gm/ID, first on the 25 mV grid and then on 1 mV steps. A value of L, VDS, VSB or gm/ID outside the table is an error, and nothing is extrapolated.

Note that gm/ID of pfet_01v8 has a second hump in weak inversion (near gm/ID = 17 and ID/W = 10 nA/um at tt, figure below), so a gm/ID between about 14 and 17 can be met at more than one VGS. The lookup takes the highest VGS, which needs the smallest device.

## Cross-check

At one point per device and corner, off the grid in L, VSB and VDS, the lookup is compared with a direct operating point. The point is L = 1.25 um, VSB = 0.3 V, VDS = 0.63 V and gm/ID = 12, and the direct device is 10 um wide in two fingers. The direct device is biased at the VGS that the lookup returned, so that each quantity is compared at one bias. The limits are 2% for current density and gm/ID and 5% for gds. The other quantities are held to bounds of the project's own (5%, and 2% for vth), as the second row gives.

The errors below, in percent of the direct value, come from `gyrator crosscheck` (make crosscheck) run on 2026-12-25 on the tables of the run in the next section. Every point is within its limit. The worst errors are +1.14% in current density (pfet at fs_hot), -0.46% in gm/ID (pfet at fs_cold) and -1.24% in gds (pfet at sf_cold).

| corner | device | id_per_um | gm_id | gds_per_um | gmbs_gm | vth | cgg_per_um | cgs_per_um | ft_hz |
|---|---|---|---|---|---|---|---|---|---|
| limit (%) | | 2 | 2 | 5 | 5 | 2 | 5 | 5 | 5 |
| tt | nfet | +0.02 | -0.03 | -0.14 | -0.00 | +0.00 | -0.02 | -0.03 | +0.01 |
| tt | pfet | -0.00 | -0.03 | -0.05 | -0.00 | +0.00 | -0.02 | -0.02 | -0.02 |
| tt_cold | nfet | -0.02 | -0.03 | -0.16 | -0.00 | +0.00 | -0.02 | -0.03 | -0.03 |
| tt_cold | pfet | -0.03 | -0.00 | -0.08 | -0.00 | +0.00 | -0.02 | -0.02 | -0.01 |
| tt_hot | nfet | +0.05 | -0.04 | -0.13 | +0.00 | +0.00 | -0.02 | -0.02 | +0.03 |
| tt_hot | pfet | +0.03 | -0.07 | -0.03 | -0.00 | +0.00 | -0.02 | -0.02 | -0.02 |
| ss_cold | nfet | -0.36 | +0.19 | -0.35 | -0.02 | +0.06 | -0.08 | -0.09 | -0.09 |
| ss_cold | pfet | -0.42 | +0.10 | -0.73 | -0.03 | +0.02 | +0.01 | +0.01 | -0.34 |
| ss_hot | nfet | -0.40 | +0.16 | -0.38 | +0.01 | +0.09 | -0.09 | -0.11 | -0.15 |
| ss_hot | pfet | -0.38 | +0.04 | -0.68 | +0.02 | +0.03 | -0.00 | -0.01 | -0.34 |
| ff_cold | nfet | +0.29 | -0.22 | +0.01 | +0.01 | -0.06 | +0.03 | +0.04 | +0.04 |
| ff_cold | pfet | +0.37 | -0.12 | +0.49 | +0.02 | -0.01 | -0.06 | -0.06 | +0.31 |
| ff_hot | nfet | +0.49 | -0.23 | +0.12 | -0.00 | -0.09 | +0.05 | +0.06 | +0.21 |
| ff_hot | pfet | +0.43 | -0.16 | +0.52 | -0.02 | -0.02 | -0.03 | -0.03 | +0.30 |
| sf_cold | nfet | +0.97 | -0.46 | +0.60 | -0.03 | -0.12 | +0.01 | +0.03 | +0.49 |
| sf_cold | pfet | -1.13 | +0.45 | -1.24 | +0.01 | +0.08 | -0.09 | -0.12 | -0.59 |
| sf_hot | nfet | +1.04 | -0.40 | +0.68 | -0.01 | -0.14 | +0.03 | +0.05 | +0.60 |
| sf_hot | pfet | -1.08 | +0.21 | -1.17 | +0.01 | +0.09 | -0.13 | -0.18 | -0.74 |
| fs_cold | nfet | -1.01 | +0.41 | -0.93 | +0.02 | +0.11 | -0.06 | -0.08 | -0.54 |
| fs_cold | pfet | +1.09 | -0.46 | +1.10 | -0.02 | -0.08 | +0.05 | +0.07 | +0.57 |
| fs_hot | nfet | -0.93 | +0.32 | -0.93 | +0.01 | +0.13 | -0.08 | -0.10 | -0.54 |
| fs_hot | pfet | +1.14 | -0.33 | +1.12 | -0.02 | -0.09 | +0.10 | +0.15 | +0.71 |

At the tt, ss and ff corners the errors stay below 0.8%. At sf and fs they reach about 1% in current density and gds, with opposite signs for the two devices. For the nfet at fs_hot an error of -1.06% was also seen at L = 1 um, VSB = 0.3 V and VDS = 0.63 V, where only VSB and VDS lie off the grid, so most of it lies between the direct device and the table's device rather than in the interpolation over L. Its cause was not traced further. With an L grid in steps of 1.5 (1, 1.5, 2) instead of about 1.2, the error of the nfet at fs_hot was -2.34%, which is why the grid is this fine. `tests/test_tables.py` runs the same cross-check at tt on a table that it builds itself.

## Build time

`gyrator tables --jobs 2` built all 11 corners in 146.8 s on 2026-12-25, with two ngspice processes at a time on a machine of 8 cores, each corner taking 21.5 s to 26.9 s. Run as `taskset -c 0,1 .ci/run` on a clean clone, so on two cores, the same build took 160.6 s. CI builds the tables from source and prints the time of its own run.

`make bench-tables` builds the tt table twice in one run, once as above and once with one ngspice process, and so one load of the models, for every (L, VSB) step. On 2026-12-25 it took 20.0 s and 585.0 s on one job, a ratio of 29.2, and the two tables were identical. The 144 model loads are what the second variant spends its time on.

## Figures

The figures are written by `gyrator plots` (make plots) from the tt table, at |VDS| = 0.9 V and VSB = 0.

![nfet_01v8 at tt](figures/gmid_nfet_tt.png)

![pfet_01v8 at tt](figures/gmid_pfet_tt.png)
