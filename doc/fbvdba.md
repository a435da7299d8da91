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
| follower | wbuffer | nfet_01v8 | 5 | 0.5 | 1 |
| shunt device | wbuffer | nfet_01v8 | 5 | 0.5 | 1 |
| source device | wbuffer | pfet_01v8 | 5 | 1 | 1 |

The tail carries 7.5 uA a slice and the buffer 15.9 uA, twice the peak port current of the binding benches (8 uA at 10 mV, 2 MHz and the top code). R2 is 5.6 kohm and C2 3.078 pF. REF is 0.265 V, set by the tail at sf_cold.

## Choice of input stage and buffer

The W- buffer carries the whole port current, and W swings R2/(w Leq) times the port voltage about REF. Two candidates were carried into the study, each sized and simulated at all 11 corners.

| | candidate A | candidate B |
|---|---|---|
| input pair | pfet_01v8, well on VDD | pfet_01v8_lvt, well on each slice's source |
| REF | 0.265 V (tail's limit at sf_cold) | 0.750 V (tail's limit 0.755 V at sf_cold, pair's 0.665 V at fs_hot) |
| W- buffer | flipped voltage follower, class A | two-stage class AB, rail-to-rail lvt input, Monticelli output |
| buffer quiescent current | 15.9 uA | 13.2 to 15.8 uA |
| Rw | 26.8 to 52.5 ohm | 70 to 357 ohm at 10 kohm, 69 to 351 ohm at 5 kohm |
| beta | 0.830 to 0.834 | 0.964 to 0.993 |
| buffer delay at 1 MHz | 0.09 ns (tt) | 3.4 to 4.8 ns |
| buffer THD | 31% at the 0.45 V peak of the thd point | 0.41 to 0.88% at 0.4 V peak, 0.53 to 1.00% at 0.5 V |
| how sized | `gyrator size`, buffer included | core placed by the tool; buffer by hand |

The figures of A come from `gyrator characterise` on 2026-12-25 (below). The figures of B come from study/buffer/candidate_b/sweep.sh on 2026-12-25 (ngspice-45, REF 0.70 V, R2 of 10 and 5 kohm in res_xhigh_po_0p35, 30 fF at W), and its REF from the tool's REF window for an lvt pair with the same lengths (``sizing.ref_limits``, a one-off script on 2026-12-25).

Candidate A is built. The excess delay of transconductor and buffer together must stay under Leq/(6 R2). With R2 = 5.6 kohm that is 2.57 to 3.58 ns at the top code, and A's transconductor alone takes 2.1 to 2.6 ns there. B's buffer alone takes 3.4 to 4.8 ns, so B cannot hold the delay budget at any corner, and at R2 = 10 kohm the limit halves again. B also spends Rw of up to 351 ohm against 280 ohm (5% of 5.6 kohm) at fs_hot. B would swing W across the thd point, but the rule of the plan keeps B only if it holds every budget of the binding rows with the same margin as A, and it does not. The thd row therefore stays out of reach. With A, W would have to swing 0.45 V peak about 0.265 V, and the input pair itself distorts at 100 mV differential because it runs near weak inversion (8 to 60% over the corners). Both are listed in signoff/pending (miss:review_follower_swing and miss:pair_thd).

Candidate B was not sized by the tool with its buffer, and was not built in the grounded block; study:buffer stays in signoff/pending narrowed to that. Its deck is study/buffer/candidate_b/buffer_b.cir, with ideal bias currents inside its subcircuit, and the deck of A at tt is study/buffer/candidate_a/fbvdba_tt.cir (a copy of the deck that `gyrator characterise` writes).

## Characterisation

`gyrator characterise` (make characterise) simulates the cell at every corner, one ngspice run a corner and two at a time. Each deck holds the cell twice. The open copy holds ZN at the design's Z level with a source and drives R2 into a source at REF, and gives gm (DC step of INP), Rz (DC step of Z), the delay of the transconductor (phase of the z- current at 1 MHz), beta and the buffer's delay (W over Z at 10 kHz and 1 MHz), and Rw (current into W at 10 kHz, R2 taken out). Beta is read with R2 on W, and its divider R2/(R2 + Rw) is taken out. The grounded copy has R2 in res_xhigh_po_0p35 (0.796 um) and C2 in cap_mim_m3_1 (39.08 um square), fed by a current source with no DC part. It gives the DC levels, the supply current and the port admittance, to which Y = 1/Rp + 1/(Rs + jwL) is fitted from 10 kHz to 2 MHz. The tail gates and the buffer's source gate come from replica devices with ideal currents, in the bench only. The supply current is that of the fbvdba alone with its z+ half off.

The table below is from `gyrator characterise build/design/grounded_inductor.json` on 2026-12-25 (ngspice-45). The delay is that of transconductor and buffer together, and the limit is Leq/(6 R2) with the fitted Leq.

| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | limit (ns) | Leq (uH) | Req (kohm) | IN (V) | Z (V) | W (V) | IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 52.3 | 420.3 | 1318 | 21998 | 37.6 | 0.832 | 5.35 | 12.21 | 410.3 | 6.15 | 0.269 | 0.999 | 0.269 | 30.8 |
| tt | 1 | 103.8 | 204.7 | 642 | 21246 | 37.6 | 0.832 | 3.42 | 6.16 | 207.0 | 6.29 | 0.269 | 0.999 | 0.269 | 45.6 |
| tt | 2 | 154.6 | 118.1 | 370 | 18248 | 37.6 | 0.832 | 2.74 | 4.14 | 139.0 | 6.42 | 0.268 | 0.999 | 0.268 | 60.3 |
| tt | 3 | 204.5 | 71.5 | 224 | 14618 | 37.6 | 0.832 | 2.38 | 3.13 | 105.1 | 6.54 | 0.268 | 0.999 | 0.268 | 75.0 |
| tt_cold | 0 | 62.2 | 364.3 | 1142 | 22671 | 28.8 | 0.834 | 4.76 | 10.22 | 343.5 | 6.17 | 0.268 | 1.040 | 0.268 | 30.7 |
| tt_cold | 1 | 123.8 | 185.1 | 580 | 22921 | 28.8 | 0.834 | 3.05 | 5.14 | 172.7 | 6.31 | 0.268 | 1.039 | 0.268 | 45.3 |
| tt_cold | 2 | 184.8 | 111.9 | 351 | 20677 | 28.8 | 0.834 | 2.43 | 3.44 | 115.7 | 6.45 | 0.268 | 1.039 | 0.268 | 60.0 |
| tt_cold | 3 | 245.0 | 71.6 | 224 | 17528 | 28.8 | 0.834 | 2.11 | 2.60 | 87.3 | 6.59 | 0.268 | 1.039 | 0.268 | 74.6 |
| tt_hot | 0 | 46.5 | 446.4 | 1400 | 20771 | 47.8 | 0.830 | 5.90 | 13.76 | 462.3 | 6.14 | 0.270 | 0.970 | 0.270 | 30.9 |
| tt_hot | 1 | 92.1 | 210.9 | 661 | 19416 | 47.8 | 0.830 | 3.75 | 6.95 | 233.7 | 6.26 | 0.269 | 0.969 | 0.269 | 45.7 |
| tt_hot | 2 | 136.9 | 117.4 | 368 | 16079 | 47.8 | 0.830 | 2.99 | 4.68 | 157.2 | 6.38 | 0.269 | 0.969 | 0.269 | 60.5 |
| tt_hot | 3 | 180.9 | 68.2 | 214 | 12332 | 47.8 | 0.830 | 2.60 | 3.54 | 119.1 | 6.50 | 0.269 | 0.969 | 0.269 | 75.2 |
| ss_cold | 0 | 61.5 | 370.2 | 1162 | 22778 | 26.8 | 0.834 | 4.81 | 10.35 | 347.6 | 6.16 | 0.268 | 1.057 | 0.268 | 30.6 |
| ss_cold | 1 | 122.5 | 188.0 | 590 | 23028 | 26.8 | 0.834 | 3.08 | 5.20 | 174.6 | 6.31 | 0.268 | 1.057 | 0.268 | 45.2 |
| ss_cold | 2 | 182.9 | 113.5 | 356 | 20757 | 26.8 | 0.834 | 2.46 | 3.48 | 117.0 | 6.45 | 0.268 | 1.057 | 0.268 | 59.7 |
| ss_cold | 3 | 242.4 | 72.5 | 228 | 17575 | 26.8 | 0.834 | 2.14 | 2.63 | 88.3 | 6.58 | 0.268 | 1.057 | 0.268 | 74.3 |
| ss_hot | 0 | 46.1 | 453.6 | 1424 | 20911 | 44.3 | 0.831 | 5.95 | 13.88 | 466.5 | 6.13 | 0.270 | 0.988 | 0.270 | 30.8 |
| ss_hot | 1 | 91.3 | 214.3 | 673 | 19561 | 44.3 | 0.831 | 3.79 | 7.01 | 235.7 | 6.26 | 0.269 | 0.987 | 0.269 | 45.6 |
| ss_hot | 2 | 135.7 | 119.3 | 375 | 16191 | 44.3 | 0.831 | 3.03 | 4.72 | 158.5 | 6.38 | 0.269 | 0.987 | 0.269 | 60.3 |
| ss_hot | 3 | 179.3 | 69.2 | 217 | 12406 | 44.3 | 0.831 | 2.64 | 3.57 | 120.1 | 6.50 | 0.269 | 0.987 | 0.269 | 75.0 |
| ff_cold | 0 | 62.9 | 357.5 | 1120 | 22499 | 31.5 | 0.833 | 4.71 | 10.11 | 339.7 | 6.17 | 0.269 | 1.022 | 0.269 | 30.8 |
| ff_cold | 1 | 125.2 | 181.8 | 569 | 22749 | 31.5 | 0.833 | 3.01 | 5.08 | 170.9 | 6.32 | 0.268 | 1.021 | 0.268 | 45.5 |
| ff_cold | 2 | 186.8 | 110.0 | 345 | 20537 | 31.5 | 0.833 | 2.40 | 3.41 | 114.5 | 6.45 | 0.268 | 1.021 | 0.268 | 60.2 |
| ff_cold | 3 | 247.5 | 70.4 | 221 | 17428 | 31.5 | 0.833 | 2.08 | 2.57 | 86.4 | 6.59 | 0.268 | 1.021 | 0.268 | 74.9 |
| ff_hot | 0 | 47.0 | 437.5 | 1371 | 20552 | 52.5 | 0.830 | 5.84 | 13.64 | 458.3 | 6.14 | 0.270 | 0.952 | 0.270 | 31.0 |
| ff_hot | 1 | 92.9 | 206.7 | 648 | 19206 | 52.5 | 0.830 | 3.71 | 6.90 | 231.8 | 6.27 | 0.269 | 0.951 | 0.269 | 45.9 |
| ff_hot | 2 | 138.2 | 115.2 | 361 | 15917 | 52.5 | 0.830 | 2.96 | 4.64 | 155.9 | 6.39 | 0.269 | 0.951 | 0.269 | 60.7 |
| ff_hot | 3 | 182.4 | 67.0 | 210 | 12224 | 52.5 | 0.830 | 2.57 | 3.52 | 118.1 | 6.50 | 0.269 | 0.951 | 0.269 | 75.5 |
| sf_cold | 0 | 61.4 | 367.1 | 1151 | 22544 | 30.2 | 0.834 | 4.81 | 10.36 | 348.2 | 6.17 | 0.268 | 1.008 | 0.268 | 30.3 |
| sf_cold | 1 | 122.2 | 187.2 | 587 | 22870 | 30.2 | 0.834 | 3.08 | 5.21 | 175.1 | 6.31 | 0.268 | 1.007 | 0.268 | 44.8 |
| sf_cold | 2 | 182.3 | 113.6 | 356 | 20714 | 30.2 | 0.834 | 2.46 | 3.49 | 117.3 | 6.45 | 0.267 | 1.007 | 0.267 | 59.3 |
| sf_cold | 3 | 241.6 | 73.0 | 229 | 17646 | 30.2 | 0.834 | 2.13 | 2.64 | 88.6 | 6.58 | 0.267 | 1.007 | 0.267 | 73.7 |
| sf_hot | 0 | 46.1 | 446.8 | 1401 | 20591 | 51.7 | 0.830 | 5.94 | 13.91 | 467.3 | 6.14 | 0.269 | 0.938 | 0.269 | 30.7 |
| sf_hot | 1 | 91.2 | 211.3 | 663 | 19271 | 51.7 | 0.830 | 3.78 | 7.03 | 236.2 | 6.27 | 0.269 | 0.938 | 0.269 | 45.3 |
| sf_hot | 2 | 135.6 | 118.0 | 370 | 16001 | 51.7 | 0.830 | 3.01 | 4.73 | 158.9 | 6.39 | 0.269 | 0.937 | 0.269 | 60.0 |
| sf_hot | 3 | 179.1 | 68.8 | 216 | 12322 | 51.7 | 0.830 | 2.62 | 3.58 | 120.4 | 6.50 | 0.269 | 0.937 | 0.269 | 74.5 |
| fs_cold | 0 | 63.0 | 360.7 | 1131 | 22737 | 27.7 | 0.834 | 4.70 | 10.09 | 339.2 | 6.17 | 0.269 | 1.072 | 0.269 | 31.0 |
| fs_cold | 1 | 125.4 | 182.5 | 572 | 22889 | 27.7 | 0.834 | 3.01 | 5.07 | 170.5 | 6.31 | 0.268 | 1.071 | 0.268 | 45.9 |
| fs_cold | 2 | 187.3 | 109.7 | 344 | 20545 | 27.7 | 0.834 | 2.41 | 3.40 | 114.2 | 6.45 | 0.268 | 1.071 | 0.268 | 60.7 |
| fs_cold | 3 | 248.2 | 69.7 | 219 | 17313 | 27.7 | 0.834 | 2.09 | 2.57 | 86.2 | 6.59 | 0.268 | 1.071 | 0.268 | 75.5 |
| fs_hot | 0 | 47.0 | 443.5 | 1391 | 20832 | 44.8 | 0.831 | 5.85 | 13.62 | 457.6 | 6.13 | 0.270 | 1.002 | 0.270 | 31.2 |
| fs_hot | 1 | 93.0 | 209.1 | 656 | 19439 | 44.8 | 0.831 | 3.72 | 6.88 | 231.3 | 6.26 | 0.270 | 1.001 | 0.270 | 46.2 |
| fs_hot | 2 | 138.3 | 116.1 | 364 | 16046 | 44.8 | 0.831 | 2.97 | 4.63 | 155.6 | 6.38 | 0.269 | 1.001 | 0.269 | 61.1 |
| fs_hot | 3 | 182.6 | 67.1 | 211 | 12250 | 44.8 | 0.831 | 2.58 | 3.51 | 117.9 | 6.50 | 0.269 | 1.001 | 0.269 | 75.9 |

THD at 100 mV and 1 MHz at the middle code, from the same run. The pair's part is the z- current with 100 mV peak on INP and Z held, the buffer's part is W with Z driven by the thd point's W swing over beta, and the block's part is IN in the grounded copy driven to 100 mV peak.

| corner | pair (%) | buffer (%) | block (%) |
|---|---|---|---|
| tt | 16.98 | 31.34 | 29.63 |
| tt_cold | 10.23 | 31.37 | 27.76 |
| tt_hot | 44.65 | 31.30 | 30.54 |
| ss_cold | 10.78 | 31.41 | 28.05 |
| ss_hot | 33.51 | 31.36 | 31.36 |
| ff_cold | 8.29 | 31.32 | 27.41 |
| ff_hot | 58.98 | 31.24 | 29.96 |
| sf_cold | 13.19 | 31.48 | 72.85 |
| sf_hot | 44.70 | 31.37 | 29.48 |
| fs_cold | 11.10 | 31.26 | 28.19 |
| fs_hot | 59.92 | 31.22 | 31.79 |

Each figure is held against the tool's prediction for the same corner and code, and the command fails when one is past its bound. The bounds catch a factor of 2 or a swapped sign. The fitted Leq is held both against the tool's Leq (leq) and against (R2 + Rw)(C2 + Cz)/(gm beta) from the bench's own open figures (leq_hand), and the command also fails on any delay past Leq/(6 R2) of its own fit. From the same run:

Excess delay nearest its limit Leq/(6 R2): 2.09 ns against 2.57 ns at fs_cold, code 3.

| figure | corner | code | tool | bench | error | bound |
|---|---|---|---|---|---|---|
| gm | sf_hot | 3 | 0.0001849 | 0.0001791 | +3.3% | 10% |
| rz | sf_cold | 3 | 6.395e+07 | 7.303e+07 | -12.4% | 30% |
| rw | ff_cold | 0 | 29.65 | 31.49 | -5.8% | 45% |
| beta | ss_cold | 0 | 0.8342 | 0.8338 | +0.1% | 3% |
| delay | sf_cold | 3 | 1.461e-09 | 2.135e-09 | -31.5% | 40% |
| leq | sf_hot | 3 | 0.0001146 | 0.0001204 | -4.8% | 10% |
| leq_hand | tt | 3 | 0.0001039 | 0.0001051 | -1.1% | 10% |

The tool's delay reads up to 31.5% under the bench (miss:sizing_delay), so the sizing holds its estimate to 0.6 of the limit. The measured delay stays at 0.81 of its limit or less.
