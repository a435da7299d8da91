# FB-VDBA

The FB-VDBA is the transconductor core (doc/transconductor.md), a Z output stage on each of its two outputs, and a W buffer on each Z. In the grounded inductor, IN drives the non-inverting input INP, REF drives INN, z- charges C2 at ZN, the W- buffer copies ZN to WN, and R2 runs from WN back to IN. The currents out of the outputs are

    Iz+ = +gm (V+ - V-)        Iz- = -gm (V+ - V-)

Each Z output stage is an n cascode on the core's Z-side output and a wide-swing p cascode mirror from the core's Y-side output. Each W buffer is a flipped voltage follower: the follower (gate Z, source W) carries the current of a p source device into node X, and the shunt device (gate X, drain W) sinks whatever the load leaves. The loop through the shunt device holds the follower's current, so W follows Z with the follower's body effect alone and Rw is 1/gm of the follower divided by the loop gain. The W+ buffer is a second instance of the same subcircuit, so that the floating simulator can reuse the cell. In the grounded block the z+ half is switched off by ties alone: VCNP to VSS, VCPP and VBWP to VDD, and ZP and WP to VSS.

The cell is a netlist only (spice/fbvdba.spice, written by `make views`). Its layout is a later issue, and cell:fbvdba stays in signoff/pending until then.

## Ports

| port | direction | function |
|---|---|---|
| INP | input | non-inverting input (V+), IN in the grounded block |
| INN | input | inverting input (V-), REF in the grounded block |
| VB1 to VB4 | input | tail gate of each slice, VDD to turn the slice off |
| VCNP, VCPP | input | cascode gate levels of the z+ stage |
| VBWP | input | gate of the W+ buffer's source device |
| VCNN, VCPN | input | cascode gate levels of the z- stage |
| VBWN | input | gate of the W- buffer's source device |
| ZP, ZN | output | z+ and z-, the high-impedance nodes |
| WP, WN | output | W+ and W-, the buffered copies of ZP and ZN |
| VDD, VSS | supply | 1.8 V and ground |

## Devices

The sizes come from `gyrator size targets/grounded_inductor.toml` on 2026-12-25 (doc/sizing.md). Every device is two units of the size given, each unit in whole 5 um fingers.

| device | subcircuit | model | W per unit (um) | L (um) | nf |
|---|---|---|---|---|---|
| tail source of a slice | transconductor | pfet_01v8 | 5 | 1 | 1 |
| input pair | transconductor | pfet_01v8 | 5 | 1 | 1 |
| n mirror (diodes and outputs) | transconductor | nfet_01v8 | 5 | 1 | 1 |
| n cascode on Z | zstage | nfet_01v8 | 5 | 3 | 1 |
| p mirror | zstage | pfet_01v8 | 5 | 1 | 1 |
| p cascode | zstage | pfet_01v8 | 75 | 4 | 15 |
| follower | wbuffer | nfet_01v8 | 10 | 0.5 | 2 |
| shunt device | wbuffer | nfet_01v8 | 5 | 0.5 | 1 |
| source device | wbuffer | pfet_01v8 | 15 | 1 | 3 |

The tail carries 7.5 uA a slice. The buffer needs 15.9 uA, twice the peak port current of the binding benches (8 uA at 10 mV, 2 MHz and the top code), and carries 22.5 uA, because its source device hangs on the tail line and is drawn as three tails. R2 is 5.6 kohm and C2 3.081 pF. REF is 0.265 V, set by the tail at sf_cold.

## Choice of input stage and buffer

The W- buffer carries the whole port current, and W swings R2/(w Leq) times the port voltage about REF. Two candidates were carried into the study, each sized and simulated at all 11 corners.

| | candidate A | candidate B |
|---|---|---|
| input pair | pfet_01v8, well on VDD | pfet_01v8_lvt, well on each slice's source |
| REF | 0.265 V (tail's limit at sf_cold) | 0.750 V (tail's limit 0.755 V at sf_cold, pair's 0.665 V at fs_hot) |
| W- buffer | flipped voltage follower, class A | two-stage class AB, rail-to-rail lvt input, Monticelli output |
| buffer quiescent current | 22.5 uA (three tails) | 13.2 to 15.8 uA |
| Rw | 19.9 to 36.7 ohm | 70 to 357 ohm at 10 kohm, 69 to 351 ohm at 5 kohm |
| beta | 0.830 to 0.834 | 0.964 to 0.993 |
| buffer delay at 1 MHz | 0.06 ns (tt) | 3.4 to 4.8 ns |
| buffer THD | 28% at the 0.45 V peak of the thd point | 0.41 to 0.88% at 0.4 V peak, 0.53 to 1.00% at 0.5 V |
| how sized | `gyrator size`, buffer included | core placed by the tool; buffer by hand |

The figures of A come from `gyrator characterise` on 2026-12-25 (below). The figures of B come from study/buffer/candidate_b/sweep.sh on 2026-12-25 (ngspice-45, REF 0.70 V, R2 of 10 and 5 kohm in res_xhigh_po_0p35, 30 fF at W), and its REF from the tool's REF window for an lvt pair with the same lengths (``sizing.ref_limits``, a one-off script on 2026-12-25).

Candidate A is built. The excess delay of transconductor and buffer together must stay under Leq/(6 R2). With R2 = 5.6 kohm that is 2.57 to 3.58 ns at the top code, and A's transconductor alone takes 2.1 to 2.6 ns there. B's buffer alone takes 3.4 to 4.8 ns, so B cannot hold the delay budget at any corner, and at R2 = 10 kohm the limit halves again. B also spends Rw of up to 351 ohm against 280 ohm (5% of 5.6 kohm) at fs_hot. B would swing W across the thd point, but the rule of the plan keeps B only if it holds every budget of the binding rows with the same margin as A, and it does not. The thd row therefore stays out of reach. With A, W would have to swing 0.45 V peak about 0.265 V, and the input pair itself distorts at 100 mV differential because it runs near weak inversion (8 to 60% over the corners). Both are listed in signoff/pending (miss:review_follower_swing and miss:pair_thd).

Candidate B was not sized by the tool with its buffer, and was not built in the grounded block; study:buffer stays in signoff/pending narrowed to that. Its deck is study/buffer/candidate_b/buffer_b.cir, with ideal bias currents inside its subcircuit, and the deck of A at tt is study/buffer/candidate_a/fbvdba_tt.cir (a copy of the deck that `gyrator characterise` writes).

## Characterisation

`gyrator characterise` (make characterise) simulates the cell at every corner, one ngspice run a corner and two at a time. Each deck holds the cell twice. The open copy holds ZN at the design's Z level with a source and drives R2 into a source at REF, and gives gm (DC step of INP), Rz (DC step of Z), the delay of the transconductor (phase of the z- current at 1 MHz), beta and the buffer's delay (W over Z at 10 kHz and 1 MHz), and Rw (current into W at 10 kHz, R2 taken out). Beta is read with R2 on W, and its divider R2/(R2 + Rw) is taken out. The grounded copy has R2 in res_xhigh_po_0p35 (0.796 um) and C2 in cap_mim_m3_1 (39.08 um square), fed by a current source with no DC part. It gives the DC levels, the supply current and the port admittance, to which Y = 1/Rp + 1/(Rs + jwL) is fitted from 10 kHz to 2 MHz. The tail gates and the buffer's source gate come from replica devices with ideal currents, in the bench only. The supply current is that of the fbvdba alone with its z+ half off.

The table below is from `gyrator characterise build/design/grounded_inductor.json` on 2026-12-25 (ngspice-45), on the design with the buffer at three tails. The grounded copy holds IN to REF through a teraohm, which gives its operating point a DC path at IN (design review G4). The delay is that of transconductor and buffer together, and the limit is Leq/(6 R2) with the fitted Leq.

| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | limit (ns) | Leq (uH) | Req (kohm) | IN (V) | Z (V) | W (V) | IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 52.3 | 419.8 | 1321 | 21969 | 27.1 | 0.832 | 5.32 | 12.24 | 411.1 | 6.14 | 0.269 | 0.980 | 0.269 | 37.4 |
| tt | 1 | 103.8 | 204.4 | 643 | 21212 | 27.1 | 0.832 | 3.40 | 6.17 | 207.4 | 6.27 | 0.269 | 0.980 | 0.269 | 52.2 |
| tt | 2 | 154.6 | 117.9 | 371 | 18217 | 27.1 | 0.832 | 2.71 | 4.14 | 139.3 | 6.40 | 0.268 | 0.979 | 0.268 | 66.9 |
| tt | 3 | 204.5 | 71.4 | 225 | 14595 | 27.1 | 0.832 | 2.36 | 3.13 | 105.3 | 6.52 | 0.268 | 0.979 | 0.268 | 81.6 |
| tt_cold | 0 | 62.2 | 364.1 | 1146 | 22657 | 21.3 | 0.834 | 4.74 | 10.25 | 344.4 | 6.16 | 0.268 | 1.023 | 0.268 | 37.3 |
| tt_cold | 1 | 123.8 | 185.0 | 583 | 22911 | 21.3 | 0.834 | 3.03 | 5.15 | 173.1 | 6.30 | 0.268 | 1.022 | 0.268 | 51.9 |
| tt_cold | 2 | 184.8 | 111.9 | 352 | 20675 | 21.3 | 0.834 | 2.41 | 3.45 | 116.0 | 6.43 | 0.268 | 1.022 | 0.268 | 66.6 |
| tt_cold | 3 | 245.0 | 71.6 | 225 | 17533 | 21.3 | 0.834 | 2.09 | 2.61 | 87.6 | 6.57 | 0.268 | 1.022 | 0.268 | 81.2 |
| tt_hot | 0 | 46.5 | 444.9 | 1401 | 20702 | 33.5 | 0.831 | 5.86 | 13.77 | 462.7 | 6.12 | 0.270 | 0.948 | 0.270 | 37.5 |
| tt_hot | 1 | 92.1 | 209.9 | 661 | 19325 | 33.5 | 0.831 | 3.72 | 6.96 | 233.9 | 6.24 | 0.269 | 0.948 | 0.269 | 52.3 |
| tt_hot | 2 | 136.9 | 116.8 | 368 | 15990 | 33.5 | 0.831 | 2.96 | 4.68 | 157.3 | 6.36 | 0.269 | 0.947 | 0.269 | 67.1 |
| tt_hot | 3 | 180.9 | 67.8 | 213 | 12256 | 33.5 | 0.831 | 2.57 | 3.55 | 119.2 | 6.47 | 0.269 | 0.947 | 0.269 | 81.8 |
| ss_cold | 0 | 61.5 | 370.4 | 1167 | 22786 | 19.9 | 0.834 | 4.79 | 10.37 | 348.6 | 6.15 | 0.268 | 1.040 | 0.268 | 37.2 |
| ss_cold | 1 | 122.5 | 188.2 | 593 | 23046 | 19.9 | 0.834 | 3.06 | 5.21 | 175.1 | 6.30 | 0.268 | 1.040 | 0.268 | 51.8 |
| ss_cold | 2 | 182.9 | 113.7 | 358 | 20786 | 19.9 | 0.834 | 2.44 | 3.49 | 117.3 | 6.43 | 0.268 | 1.039 | 0.268 | 66.3 |
| ss_cold | 3 | 242.4 | 72.7 | 229 | 17611 | 19.9 | 0.834 | 2.12 | 2.63 | 88.5 | 6.57 | 0.268 | 1.039 | 0.268 | 80.9 |
| ss_hot | 0 | 46.1 | 453.3 | 1428 | 20896 | 31.2 | 0.831 | 5.92 | 13.90 | 467.0 | 6.12 | 0.270 | 0.966 | 0.270 | 37.4 |
| ss_hot | 1 | 91.3 | 213.9 | 674 | 19523 | 31.2 | 0.831 | 3.76 | 7.02 | 236.0 | 6.24 | 0.269 | 0.965 | 0.269 | 52.2 |
| ss_hot | 2 | 135.7 | 119.0 | 375 | 16150 | 31.2 | 0.831 | 3.00 | 4.72 | 158.7 | 6.36 | 0.269 | 0.965 | 0.269 | 66.9 |
| ss_hot | 3 | 179.3 | 69.0 | 217 | 12368 | 31.2 | 0.831 | 2.60 | 3.58 | 120.2 | 6.47 | 0.269 | 0.965 | 0.269 | 81.6 |
| ff_cold | 0 | 62.9 | 357.1 | 1123 | 22472 | 23.2 | 0.833 | 4.69 | 10.14 | 340.6 | 6.16 | 0.269 | 1.006 | 0.269 | 37.4 |
| ff_cold | 1 | 125.2 | 181.6 | 571 | 22726 | 23.2 | 0.833 | 2.99 | 5.10 | 171.3 | 6.30 | 0.268 | 1.005 | 0.268 | 52.1 |
| ff_cold | 2 | 186.8 | 109.9 | 346 | 20522 | 23.2 | 0.833 | 2.38 | 3.42 | 114.8 | 6.44 | 0.268 | 1.005 | 0.268 | 66.8 |
| ff_cold | 3 | 247.5 | 70.4 | 221 | 17422 | 23.2 | 0.833 | 2.06 | 2.58 | 86.7 | 6.57 | 0.268 | 1.005 | 0.268 | 81.5 |
| ff_hot | 0 | 47.0 | 435.1 | 1369 | 20437 | 36.7 | 0.830 | 5.81 | 13.65 | 458.6 | 6.12 | 0.270 | 0.931 | 0.270 | 37.6 |
| ff_hot | 1 | 92.9 | 205.2 | 646 | 19069 | 36.7 | 0.830 | 3.68 | 6.90 | 231.9 | 6.25 | 0.269 | 0.930 | 0.269 | 52.5 |
| ff_hot | 2 | 138.2 | 114.3 | 360 | 15789 | 36.7 | 0.830 | 2.92 | 4.64 | 156.0 | 6.36 | 0.269 | 0.930 | 0.269 | 67.3 |
| ff_hot | 3 | 182.4 | 66.4 | 209 | 12117 | 36.7 | 0.830 | 2.54 | 3.52 | 118.2 | 6.47 | 0.269 | 0.930 | 0.269 | 82.0 |
| sf_cold | 0 | 61.4 | 366.5 | 1154 | 22507 | 21.9 | 0.834 | 4.79 | 10.39 | 349.1 | 6.16 | 0.268 | 0.992 | 0.268 | 37.0 |
| sf_cold | 1 | 122.2 | 186.9 | 588 | 22834 | 21.9 | 0.834 | 3.06 | 5.22 | 175.5 | 6.30 | 0.268 | 0.992 | 0.268 | 51.5 |
| sf_cold | 2 | 182.3 | 113.5 | 357 | 20685 | 21.9 | 0.834 | 2.44 | 3.50 | 117.6 | 6.43 | 0.267 | 0.992 | 0.267 | 65.9 |
| sf_cold | 3 | 241.6 | 72.9 | 230 | 17626 | 21.9 | 0.834 | 2.11 | 2.64 | 88.8 | 6.56 | 0.267 | 0.992 | 0.267 | 80.3 |
| sf_hot | 0 | 46.1 | 443.6 | 1397 | 20447 | 35.2 | 0.830 | 5.91 | 13.91 | 467.5 | 6.12 | 0.269 | 0.918 | 0.269 | 37.3 |
| sf_hot | 1 | 91.2 | 209.5 | 660 | 19103 | 35.2 | 0.830 | 3.75 | 7.03 | 236.3 | 6.24 | 0.269 | 0.917 | 0.269 | 52.0 |
| sf_hot | 2 | 135.6 | 116.8 | 368 | 15843 | 35.2 | 0.830 | 2.98 | 4.73 | 159.0 | 6.36 | 0.269 | 0.917 | 0.269 | 66.6 |
| sf_hot | 3 | 179.1 | 68.1 | 214 | 12188 | 35.2 | 0.830 | 2.59 | 3.58 | 120.4 | 6.47 | 0.269 | 0.917 | 0.269 | 81.2 |
| fs_cold | 0 | 63.0 | 361.1 | 1136 | 22757 | 20.9 | 0.834 | 4.68 | 10.12 | 340.1 | 6.16 | 0.269 | 1.054 | 0.269 | 37.5 |
| fs_cold | 1 | 125.4 | 182.7 | 575 | 22923 | 20.9 | 0.834 | 2.99 | 5.09 | 170.9 | 6.30 | 0.268 | 1.053 | 0.268 | 52.4 |
| fs_cold | 2 | 187.3 | 110.0 | 346 | 20591 | 20.9 | 0.834 | 2.39 | 3.41 | 114.5 | 6.44 | 0.268 | 1.053 | 0.268 | 67.2 |
| fs_cold | 3 | 248.2 | 70.0 | 220 | 17366 | 20.9 | 0.834 | 2.07 | 2.57 | 86.4 | 6.57 | 0.268 | 1.053 | 0.268 | 82.0 |
| fs_hot | 0 | 47.0 | 443.9 | 1397 | 20850 | 32.2 | 0.831 | 5.82 | 13.63 | 458.1 | 6.12 | 0.270 | 0.979 | 0.270 | 37.7 |
| fs_hot | 1 | 93.0 | 209.1 | 658 | 19436 | 32.2 | 0.831 | 3.69 | 6.89 | 231.5 | 6.24 | 0.270 | 0.978 | 0.270 | 52.7 |
| fs_hot | 2 | 138.3 | 116.0 | 365 | 16035 | 32.2 | 0.831 | 2.94 | 4.63 | 155.7 | 6.36 | 0.269 | 0.978 | 0.269 | 67.6 |
| fs_hot | 3 | 182.6 | 67.0 | 211 | 12238 | 32.2 | 0.831 | 2.55 | 3.51 | 118.0 | 6.47 | 0.269 | 0.978 | 0.269 | 82.5 |

THD at 100 mV and 1 MHz at the middle code, from the same run. The pair's part is the z- current with 100 mV peak on INP and Z held, the buffer's part is W with Z driven by the thd point's W swing over beta, and the block's part is IN in the grounded copy driven to 100 mV peak.

| corner | pair (%) | buffer (%) | block (%) |
|---|---|---|---|
| tt | 14.39 | 28.16 | 32.27 |
| tt_cold | 11.09 | 28.20 | 28.57 |
| tt_hot | 42.31 | 28.15 | 33.93 |
| ss_cold | 12.12 | 28.25 | 29.07 |
| ss_hot | 33.32 | 28.22 | 34.58 |
| ff_cold | 6.42 | 28.13 | 28.01 |
| ff_hot | 57.65 | 28.07 | 33.28 |
| sf_cold | 9.25 | 28.19 | 27.78 |
| sf_hot | 47.88 | 28.13 | 32.64 |
| fs_cold | 10.94 | 28.20 | 29.79 |
| fs_hot | 58.30 | 28.18 | 35.26 |

Each figure is held against the tool's prediction for the same corner and code, and the command fails when one is past its bound. The bounds catch a factor of 2 or a swapped sign. The fitted Leq is held both against the tool's Leq (leq) and against (R2 + Rw)(C2 + Cz)/(gm beta) from the bench's own open figures (leq_hand), and the command also fails on any delay past Leq/(6 R2) of its own fit. From the same run:

Excess delay nearest its limit Leq/(6 R2): 2.07 ns against 2.57 ns at fs_cold, code 3.

| figure | corner | code | tool | bench | error | bound |
|---|---|---|---|---|---|---|
| gm | sf_hot | 3 | 0.0001849 | 0.0001791 | +3.3% | 10% |
| rz | sf_cold | 3 | 6.385e+07 | 7.294e+07 | -12.5% | 30% |
| rw | ff_cold | 0 | 21.84 | 23.25 | -6.1% | 45% |
| beta | ss_cold | 0 | 0.834 | 0.8336 | +0.1% | 3% |
| delay | sf_cold | 3 | 1.46e-09 | 2.114e-09 | -30.9% | 40% |
| leq | sf_hot | 3 | 0.0001144 | 0.0001204 | -5.0% | 10% |
| leq_hand | tt | 3 | 0.0001041 | 0.0001053 | -1.1% | 10% |

The tool's delay reads up to 30.9% under the bench (miss:sizing_delay), so the sizing holds its estimate to 0.6 of the limit. The measured delay stays at 0.81 of its limit or less.
