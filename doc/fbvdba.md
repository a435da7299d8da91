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
| n cascode on Z | zstage | nfet_01v8 | 5 | 2 | 1 |
| p mirror | zstage | pfet_01v8 | 5 | 1 | 1 |
| p cascode | zstage | pfet_01v8 | 20 | 1 | 4 |
| follower | wbuffer | nfet_01v8 | 10 | 0.5 | 2 |
| shunt device | wbuffer | nfet_01v8 | 5 | 0.5 | 1 |
| source device | wbuffer | pfet_01v8 | 15 | 1 | 3 |

Each Z stage also holds CY, a cap_mim_m3_1 of 110 fF from Y to VDD (7.27 um square), and each W buffer CX, one of 40 fF from X to VSS (4.325 um square). They set the margins of the diode loop and the buffer loop (Stability, below).

The tail carries 7.5 uA a slice. The buffer needs 15.9 uA, twice the peak port current of the binding benches (8 uA at 10 mV, 2 MHz and the top code), and carries 22.5 uA, because its source device hangs on the tail line and is drawn as three tails. R2 is 4.7 kohm and C2 3.694 pF. REF is 0.265 V, set by the tail at sf_cold.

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

The study was run on the first design, with R2 = 5.6 kohm and 4 um p cascodes. The figures of A come from `gyrator characterise` on 2026-12-25 on that design, whose open copy later proved to oscillate (design review DR17), so its pair THD below is not repeated in the run of the present design. The figures of B come from study/buffer/candidate_b/sweep.sh on 2026-12-25 (ngspice-45, REF 0.70 V, R2 of 10 and 5 kohm in res_xhigh_po_0p35, 30 fF at W), and its REF from the tool's REF window for an lvt pair with the same lengths (``sizing.search.ref_limits``, a one-off script on 2026-12-25).

Candidate A is built. The excess delay of transconductor and buffer together must stay under Leq/(6 R2). With R2 = 5.6 kohm that is 2.57 to 3.58 ns at the top code, and A's transconductor alone takes 2.1 to 2.6 ns there. B's buffer alone takes 3.4 to 4.8 ns, so B cannot hold the delay budget at any corner, and at R2 = 10 kohm the limit halves again. B also spends Rw of up to 351 ohm against 280 ohm (5% of 5.6 kohm) at fs_hot. B would swing W across the thd point, but the rule of the plan keeps B only if it holds every budget of the binding rows with the same margin as A, and it does not. The thd row therefore stays out of reach. With A, W would have to swing 0.45 V peak about 0.265 V, and the input pair itself distorts at 100 mV differential because it runs near weak inversion (2.5 to 4.6% over the corners in the present design). Both are listed in signoff/pending (miss:review_follower_swing and miss:pair_thd).

The study is closed on the delay budget (design review DR22): candidate B was sized by hand and simulated alone at the 11 corners, and it is not sized by the tool nor built in the grounded block, because its buffer's delay alone is past the limit at every corner. Its deck is study/buffer/candidate_b/buffer_b.cir, with ideal bias currents inside its subcircuit. The deck of A at tt, study/buffer/candidate_a/fbvdba_tt.cir, is the record of the run the figures of A come from: the deck that `gyrator characterise` wrote for the first design, with no teraohm at IN and an open copy that oscillates. The present deck is written by make characterise into build/characterise/tt/fbvdba.cir.

## Characterisation

`gyrator characterise` (make characterise) simulates the cell at every corner, one ngspice run a corner and two at a time. Each deck holds the cell twice. The open copy holds ZN at the design's Z level with a source and drives R2 into a source at REF, and gives gm (DC step of INP), Rz (DC step of Z), the delay of the transconductor (phase of the z- current at 1 MHz), beta and the buffer's delay (W over Z at 10 kHz and 1 MHz), and Rw (current into W at 10 kHz, R2 taken out). Beta is read with R2 on W, and its divider R2/(R2 + Rw) is taken out. The grounded copy has R2 in res_xhigh_po_0p35 and C2 in cap_mim_m3_1, fed by a current source with no DC part. It gives the DC levels, the supply current and the port admittance, to which Y = 1/Rp + 1/(Rs + jwL) is fitted from 10 kHz to 2 MHz. The tail gates and the buffer's source gate come from replica devices with ideal currents, in the bench only. The supply current is that of the fbvdba alone with its z+ half off.

The table below is from `gyrator characterise build/design/grounded_inductor.json` on 2026-12-25 (ngspice-45), on the design with 1 um p cascodes, CY and CX. In that run R2 was one 0.675 um segment of res_xhigh_po_0p35 and C2 a cap_mim_m3_1 42.83 um square; the benches now take both as the design draws them, R2 as segments in parallel (doc/grounded_inductor.md). The grounded copy holds IN to REF through a teraohm, which gives its operating point a DC path at IN (design review G4). The delay is that of transconductor and buffer together, and the limit is Leq/(6 R2) with the fitted Leq.

| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | limit (ns) | Leq (uH) | Req (kohm) | IN (V) | Z (V) | W (V) | IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 52.3 | 272.2 | 1015 | 14235 | 27.1 | 0.832 | 5.64 | 14.58 | 411.1 | 5.14 | 0.269 | 0.980 | 0.269 | 37.4 |
| tt | 1 | 103.8 | 132.2 | 493 | 13715 | 27.1 | 0.832 | 3.57 | 7.35 | 207.2 | 5.23 | 0.269 | 0.980 | 0.269 | 52.2 |
| tt | 2 | 154.6 | 76.3 | 285 | 11799 | 27.1 | 0.832 | 2.84 | 4.93 | 139.0 | 5.32 | 0.268 | 0.979 | 0.268 | 66.9 |
| tt | 3 | 204.7 | 46.5 | 173 | 9518 | 27.1 | 0.832 | 2.46 | 3.72 | 105.0 | 5.41 | 0.268 | 0.979 | 0.268 | 81.6 |
| tt_cold | 0 | 62.2 | 242.1 | 903 | 15053 | 21.3 | 0.834 | 4.96 | 12.21 | 344.3 | 5.14 | 0.269 | 1.023 | 0.269 | 37.2 |
| tt_cold | 1 | 123.8 | 121.8 | 454 | 15084 | 21.3 | 0.834 | 3.15 | 6.13 | 172.9 | 5.24 | 0.268 | 1.022 | 0.268 | 51.9 |
| tt_cold | 2 | 184.9 | 73.2 | 273 | 13528 | 21.3 | 0.834 | 2.51 | 4.11 | 115.8 | 5.34 | 0.268 | 1.022 | 0.268 | 66.6 |
| tt_cold | 3 | 245.2 | 46.6 | 174 | 11437 | 21.3 | 0.834 | 2.17 | 3.10 | 87.3 | 5.43 | 0.268 | 1.022 | 0.268 | 81.2 |
| tt_hot | 0 | 46.5 | 286.1 | 1067 | 13306 | 33.5 | 0.831 | 6.25 | 16.40 | 462.5 | 5.12 | 0.270 | 0.948 | 0.270 | 37.5 |
| tt_hot | 1 | 92.1 | 135.3 | 504 | 12453 | 33.5 | 0.831 | 3.93 | 8.28 | 233.5 | 5.21 | 0.269 | 0.948 | 0.269 | 52.3 |
| tt_hot | 2 | 137.0 | 75.9 | 283 | 10394 | 33.5 | 0.831 | 3.12 | 5.57 | 157.0 | 5.29 | 0.269 | 0.947 | 0.269 | 67.1 |
| tt_hot | 3 | 181.1 | 44.7 | 167 | 8099 | 33.5 | 0.831 | 2.70 | 4.21 | 118.8 | 5.37 | 0.269 | 0.947 | 0.269 | 81.8 |
| ss_cold | 0 | 61.5 | 246.4 | 919 | 15149 | 19.9 | 0.834 | 5.01 | 12.35 | 348.2 | 5.14 | 0.268 | 1.040 | 0.268 | 37.1 |
| ss_cold | 1 | 122.5 | 123.8 | 462 | 15165 | 19.9 | 0.834 | 3.19 | 6.20 | 174.8 | 5.24 | 0.268 | 1.040 | 0.268 | 51.8 |
| ss_cold | 2 | 182.9 | 74.2 | 277 | 13577 | 19.9 | 0.834 | 2.54 | 4.15 | 117.0 | 5.34 | 0.268 | 1.039 | 0.268 | 66.3 |
| ss_cold | 3 | 242.7 | 47.2 | 176 | 11456 | 19.9 | 0.834 | 2.20 | 3.13 | 88.2 | 5.43 | 0.268 | 1.039 | 0.268 | 80.9 |
| ss_hot | 0 | 46.1 | 290.7 | 1084 | 13395 | 31.2 | 0.831 | 6.30 | 16.54 | 466.4 | 5.12 | 0.270 | 0.966 | 0.270 | 37.4 |
| ss_hot | 1 | 91.2 | 137.2 | 512 | 12522 | 31.2 | 0.831 | 3.97 | 8.35 | 235.5 | 5.21 | 0.269 | 0.965 | 0.269 | 52.2 |
| ss_hot | 2 | 135.8 | 76.8 | 287 | 10432 | 31.2 | 0.831 | 3.15 | 5.61 | 158.2 | 5.29 | 0.269 | 0.965 | 0.269 | 66.9 |
| ss_hot | 3 | 179.5 | 45.2 | 168 | 8111 | 31.2 | 0.831 | 2.73 | 4.24 | 119.7 | 5.37 | 0.269 | 0.965 | 0.269 | 81.6 |
| ff_cold | 0 | 62.9 | 237.1 | 884 | 14910 | 23.2 | 0.833 | 4.92 | 12.08 | 340.7 | 5.14 | 0.269 | 1.006 | 0.269 | 37.4 |
| ff_cold | 1 | 125.2 | 119.5 | 446 | 14956 | 23.2 | 0.833 | 3.12 | 6.07 | 171.2 | 5.25 | 0.268 | 1.005 | 0.268 | 52.1 |
| ff_cold | 2 | 186.8 | 71.9 | 268 | 13435 | 23.2 | 0.833 | 2.48 | 4.07 | 114.7 | 5.34 | 0.268 | 1.005 | 0.268 | 66.8 |
| ff_cold | 3 | 247.8 | 45.9 | 171 | 11381 | 23.2 | 0.833 | 2.15 | 3.07 | 86.5 | 5.43 | 0.268 | 1.005 | 0.268 | 81.5 |
| ff_hot | 0 | 46.9 | 280.5 | 1046 | 13165 | 36.6 | 0.830 | 6.19 | 16.27 | 458.7 | 5.12 | 0.270 | 0.931 | 0.270 | 37.6 |
| ff_hot | 1 | 92.9 | 132.8 | 495 | 12336 | 36.6 | 0.830 | 3.89 | 8.22 | 231.8 | 5.21 | 0.269 | 0.930 | 0.269 | 52.5 |
| ff_hot | 2 | 138.2 | 74.7 | 278 | 10318 | 36.6 | 0.830 | 3.08 | 5.52 | 155.8 | 5.29 | 0.269 | 0.930 | 0.269 | 67.3 |
| ff_hot | 3 | 182.7 | 44.1 | 164 | 8059 | 36.6 | 0.830 | 2.67 | 4.18 | 117.9 | 5.38 | 0.269 | 0.930 | 0.269 | 82.0 |
| sf_cold | 0 | 61.4 | 245.3 | 914 | 15053 | 21.9 | 0.834 | 5.01 | 12.37 | 348.9 | 5.14 | 0.268 | 0.992 | 0.268 | 37.0 |
| sf_cold | 1 | 122.2 | 124.2 | 463 | 15171 | 21.9 | 0.834 | 3.18 | 6.22 | 175.3 | 5.24 | 0.268 | 0.992 | 0.268 | 51.5 |
| sf_cold | 2 | 182.4 | 75.1 | 280 | 13691 | 21.9 | 0.834 | 2.53 | 4.16 | 117.4 | 5.34 | 0.267 | 0.992 | 0.267 | 65.9 |
| sf_cold | 3 | 241.9 | 48.2 | 180 | 11657 | 21.9 | 0.834 | 2.19 | 3.14 | 88.5 | 5.43 | 0.267 | 0.992 | 0.267 | 80.3 |
| sf_hot | 0 | 46.1 | 288.8 | 1077 | 13304 | 35.2 | 0.830 | 6.29 | 16.57 | 467.3 | 5.12 | 0.270 | 0.918 | 0.270 | 37.3 |
| sf_hot | 1 | 91.2 | 137.2 | 512 | 12506 | 35.2 | 0.830 | 3.96 | 8.37 | 236.0 | 5.21 | 0.269 | 0.917 | 0.269 | 52.0 |
| sf_hot | 2 | 135.7 | 77.3 | 288 | 10492 | 35.2 | 0.830 | 3.14 | 5.63 | 158.6 | 5.29 | 0.269 | 0.917 | 0.269 | 66.6 |
| sf_hot | 3 | 179.3 | 45.9 | 171 | 8226 | 35.2 | 0.830 | 2.71 | 4.26 | 120.0 | 5.37 | 0.269 | 0.917 | 0.269 | 81.2 |
| fs_cold | 0 | 63.0 | 238.3 | 889 | 15012 | 20.9 | 0.834 | 4.91 | 12.05 | 339.9 | 5.14 | 0.269 | 1.054 | 0.269 | 37.5 |
| fs_cold | 1 | 125.4 | 119.1 | 444 | 14943 | 20.9 | 0.834 | 3.12 | 6.05 | 170.7 | 5.24 | 0.268 | 1.053 | 0.268 | 52.4 |
| fs_cold | 2 | 187.3 | 71.0 | 265 | 13306 | 20.9 | 0.834 | 2.49 | 4.05 | 114.3 | 5.34 | 0.268 | 1.053 | 0.268 | 67.2 |
| fs_cold | 3 | 248.5 | 44.9 | 167 | 11159 | 20.9 | 0.834 | 2.16 | 3.06 | 86.2 | 5.44 | 0.268 | 1.053 | 0.268 | 82.0 |
| fs_hot | 0 | 46.9 | 282.1 | 1052 | 13242 | 32.2 | 0.831 | 6.21 | 16.24 | 457.9 | 5.12 | 0.270 | 0.979 | 0.270 | 37.7 |
| fs_hot | 1 | 93.0 | 132.6 | 495 | 12330 | 32.2 | 0.831 | 3.91 | 8.20 | 231.2 | 5.21 | 0.270 | 0.978 | 0.270 | 52.7 |
| fs_hot | 2 | 138.3 | 74.0 | 276 | 10231 | 32.2 | 0.831 | 3.10 | 5.51 | 155.4 | 5.29 | 0.269 | 0.978 | 0.269 | 67.6 |
| fs_hot | 3 | 182.9 | 43.3 | 161 | 7916 | 32.2 | 0.831 | 2.69 | 4.17 | 117.6 | 5.38 | 0.269 | 0.978 | 0.269 | 82.5 |

THD at 100 mV and 1 MHz at the middle code, from the same run. The pair's part is the z- current with 100 mV peak on INP and Z held, the buffer's part is W with Z driven by the thd point's W swing over beta, and the block's part is IN in the grounded copy driven to 100 mV peak. The pair's part read 6 to 58% in the first design, whose open copy oscillated.

| corner | pair (%) | buffer (%) | block (%) |
|---|---|---|---|
| tt | 3.20 | 27.45 | 42.00 |
| tt_cold | 4.51 | 27.52 | 37.03 |
| tt_hot | 2.52 | 27.43 | 44.33 |
| ss_cold | 4.45 | 27.60 | 37.56 |
| ss_hot | 2.49 | 27.53 | 45.11 |
| ff_cold | 4.57 | 27.42 | 36.45 |
| ff_hot | 2.54 | 27.33 | 43.69 |
| sf_cold | 4.51 | 27.49 | 36.19 |
| sf_hot | 2.51 | 27.39 | 42.88 |
| fs_cold | 4.51 | 27.54 | 37.63 |
| fs_hot | 2.51 | 27.48 | 45.65 |

Each figure is held against the tool's prediction for the same corner and code, and the command fails when one is past its bound. The bounds catch a factor of 2 or a swapped sign. The fitted Leq is held both against the tool's Leq (leq) and against (R2 + Rw)(C2 + Cz)/(gm beta) from the bench's own open figures (leq_hand), and the command also fails on any delay past Leq/(6 R2) of its own fit. From the same run:

Excess delay nearest its limit Leq/(6 R2): 2.16 ns against 3.06 ns at fs_cold, code 3.

| figure | corner | code | tool | bench | error | bound |
|---|---|---|---|---|---|---|
| gm | sf_hot | 3 | 0.0001849 | 0.0001793 | +3.1% | 10% |
| rz | sf_cold | 3 | 4.271e+07 | 4.819e+07 | -11.4% | 30% |
| rw | ff_cold | 0 | 21.84 | 23.23 | -6.0% | 45% |
| beta | ss_cold | 0 | 0.834 | 0.8336 | +0.0% | 3% |
| delay | sf_hot | 3 | 1.966e-09 | 2.714e-09 | -27.5% | 40% |
| leq | sf_hot | 3 | 0.0001144 | 0.00012 | -4.7% | 10% |
| leq_hand | tt | 0 | 0.0004049 | 0.0004111 | -1.5% | 10% |

The tool's delay reads up to 27.5% under the bench (miss:sizing_delay), so the sizing holds its estimate to 0.6 of the limit. The measured delay stays at 0.71 of its limit or less. The least Rz C2 is 161 us (fs_hot, code 3).

## Stability

`gyrator characterise` also builds the grounded block with the z+ half tied off (x1), and an open copy of it (x2) with IN at REF, Z held at the design's level and R2 to REF. Each copy has its own gm_reference and bias_mirrors, so every loop runs on the bias cells' own currents and levels. Both are flattened into the deck, so that a probe can break a loop at any node. IN carries 1 pF and each W 50 fF of wiring, bench elements that stand for the port's load and the unextracted layout. Each loop gain is measured with a Tian probe in .ac from 10 Hz to 10 GHz at every corner and code.

| loop | copy | broken at | return side | forward side |
|---|---|---|---|---|
| reference | x1 | the gates of P2 | PG | the P2 gates |
| diode | x2 | the gates of the z- stage's p diode PD | Y | the PD gates |
| buffer | x2 | the gate of the W- buffer's shunt device | X | the shunt gate |
| port | x1 | between R2 and IN | R2's end | IN |

The margin is the least over every crossing of \|T\| through 1. A loop whose \|T\| stays under 1 has none (inf), as the reference's positive loop does. The port loop is judged only when the diode and buffer loops pass. A second run kicks x1 from its operating point with 10 ns pulses of 10 uA into Y and X and 20 uA into IN, 0.1 us apart, and the peak-to-peak of Y, Z, W and IN over the last microsecond of a 1.6 us run must stay under 2 mV. The kicked run uses the trapezoidal rule with steps of at most 200 ps, because Gear's method damps a ring that grows slowly (design review L1). A third run reads the DC path of every node of x1 at code 0 with EN high and with EN low. The command fails on a margin under 45 degrees, a kick past its bound, or a floating net other than those listed in miss:fbvdba_x_floating.

From the same run: margins in degrees, unity-gain frequencies in MHz, and the kicks' peak-to-peak in mV.

| corner | code | reference PM | reference UGF | diode PM | diode UGF | buffer PM | buffer UGF | port PM | port UGF | Y | Z | W | IN | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | inf | - | 60.8 | 37.1 | 61.7 | 455 | 82.8 | 1.85 | 0.195 | 0.394 | 0.328 | 0.353 | passes |
| tt | 1 | inf | - | 61.7 | 59 | 61.6 | 454 | 78.5 | 3.66 | 0.00445 | 0.00617 | 0.00524 | 0.00624 | passes |
| tt | 2 | inf | - | 62.7 | 74.6 | 61.6 | 454 | 74.3 | 5.41 | 8.6e-05 | 0.000133 | 5.1e-05 | 5e-05 | passes |
| tt | 3 | inf | - | 63.5 | 86.3 | 61.5 | 453 | 70.3 | 7.1 | 4.2e-05 | 8.5e-05 | 3.5e-05 | 3.8e-05 | passes |
| tt_cold | 0 | inf | - | 58.8 | 38.1 | 61.7 | 446 | 82.5 | 1.94 | 0.163 | 0.325 | 0.271 | 0.293 | passes |
| tt_cold | 1 | inf | - | 60.3 | 60.8 | 61.6 | 446 | 77.9 | 3.83 | 0.00266 | 0.0035 | 0.003 | 0.00364 | passes |
| tt_cold | 2 | inf | - | 61.6 | 76.8 | 61.6 | 445 | 73.6 | 5.67 | 5.3e-05 | 0.0001 | 3.8e-05 | 3.9e-05 | passes |
| tt_cold | 3 | inf | - | 62.6 | 88.8 | 61.5 | 445 | 69.4 | 7.42 | 1.8e-05 | 6e-05 | 2.2e-05 | 2.4e-05 | passes |
| tt_hot | 0 | inf | - | 62.2 | 35.5 | 62.4 | 431 | 83.1 | 1.75 | 0.237 | 0.485 | 0.403 | 0.431 | passes |
| tt_hot | 1 | inf | - | 62.7 | 56.4 | 62.3 | 431 | 79.0 | 3.45 | 0.00764 | 0.0111 | 0.00935 | 0.011 | passes |
| tt_hot | 2 | inf | - | 63.5 | 71.3 | 62.3 | 431 | 75.1 | 5.11 | 0.00013 | 0.000129 | 4.5e-05 | 4.4e-05 | passes |
| tt_hot | 3 | inf | - | 64.2 | 82.5 | 62.2 | 430 | 71.2 | 6.7 | 5.4e-05 | 0.000111 | 4.7e-05 | 5e-05 | passes |
| ss_cold | 0 | inf | - | 58.9 | 38.9 | 61.1 | 465 | 82.4 | 1.98 | 0.149 | 0.298 | 0.248 | 0.269 | passes |
| ss_cold | 1 | inf | - | 60.4 | 61.7 | 61.0 | 465 | 77.8 | 3.93 | 0.00209 | 0.00263 | 0.00228 | 0.00279 | passes |
| ss_cold | 2 | inf | - | 61.7 | 77.7 | 60.9 | 464 | 73.3 | 5.81 | 5.4e-05 | 0.0001 | 3.8e-05 | 4.1e-05 | passes |
| ss_cold | 3 | inf | - | 62.8 | 89.6 | 60.9 | 464 | 69.0 | 7.6 | 2.1e-05 | 5e-05 | 2.1e-05 | 2.3e-05 | passes |
| ss_hot | 0 | inf | - | 62.1 | 36.3 | 61.9 | 447 | 83.0 | 1.8 | 0.216 | 0.443 | 0.368 | 0.394 | passes |
| ss_hot | 1 | inf | - | 62.7 | 57.4 | 61.8 | 446 | 78.8 | 3.55 | 0.00609 | 0.00864 | 0.0073 | 0.00862 | passes |
| ss_hot | 2 | inf | - | 63.5 | 72.3 | 61.8 | 446 | 74.8 | 5.25 | 0.00012 | 0.000149 | 5.2e-05 | 5.2e-05 | passes |
| ss_hot | 3 | inf | - | 64.3 | 83.4 | 61.8 | 446 | 70.9 | 6.88 | 6.1e-05 | 0.00011 | 4.6e-05 | 4.9e-05 | passes |
| ff_cold | 0 | inf | - | 58.8 | 37.3 | 62.4 | 426 | 82.6 | 1.89 | 0.179 | 0.357 | 0.298 | 0.321 | passes |
| ff_cold | 1 | inf | - | 60.2 | 59.8 | 62.3 | 426 | 78.1 | 3.74 | 0.00343 | 0.00467 | 0.00398 | 0.00478 | passes |
| ff_cold | 2 | inf | - | 61.4 | 75.9 | 62.2 | 426 | 73.9 | 5.53 | 5.3e-05 | 9.6e-05 | 3.6e-05 | 3.7e-05 | passes |
| ff_cold | 3 | inf | - | 62.5 | 87.9 | 62.2 | 425 | 69.8 | 7.24 | 1.3e-05 | 5.1e-05 | 2.4e-05 | 2.6e-05 | passes |
| ff_hot | 0 | inf | - | 62.2 | 34.7 | 63.0 | 415 | 83.2 | 1.7 | 0.26 | 0.533 | 0.443 | 0.472 | passes |
| ff_hot | 1 | inf | - | 62.7 | 55.4 | 62.9 | 414 | 79.2 | 3.36 | 0.00963 | 0.0143 | 0.012 | 0.014 | passes |
| ff_hot | 2 | inf | - | 63.4 | 70.3 | 62.9 | 414 | 75.4 | 4.97 | 0.000154 | 0.000111 | 3.8e-05 | 5.2e-05 | passes |
| ff_hot | 3 | inf | - | 64.1 | 81.5 | 62.8 | 413 | 71.6 | 6.52 | 4.8e-05 | 0.000112 | 4.9e-05 | 5.2e-05 | passes |
| sf_cold | 0 | inf | - | 58.7 | 37.7 | 61.4 | 460 | 82.5 | 1.92 | 0.169 | 0.34 | 0.284 | 0.306 | passes |
| sf_cold | 1 | inf | - | 60.2 | 60 | 61.3 | 459 | 78.0 | 3.79 | 0.003 | 0.00399 | 0.00342 | 0.00413 | passes |
| sf_cold | 2 | inf | - | 61.5 | 75.9 | 61.3 | 459 | 73.7 | 5.61 | 6.3e-05 | 0.000105 | 3.8e-05 | 3.8e-05 | passes |
| sf_cold | 3 | inf | - | 62.6 | 87.6 | 61.2 | 459 | 69.6 | 7.35 | 2.2e-05 | 5.3e-05 | 2.4e-05 | 2.6e-05 | passes |
| sf_hot | 0 | inf | - | 62.0 | 35.3 | 62.3 | 440 | 83.1 | 1.74 | 0.242 | 0.497 | 0.413 | 0.441 | passes |
| sf_hot | 1 | inf | - | 62.6 | 56 | 62.2 | 439 | 79.1 | 3.43 | 0.00813 | 0.0119 | 0.01 | 0.0117 | passes |
| sf_hot | 2 | inf | - | 63.4 | 70.7 | 62.2 | 439 | 75.1 | 5.07 | 0.000153 | 0.000133 | 4.4e-05 | 4.3e-05 | passes |
| sf_hot | 3 | inf | - | 64.2 | 81.8 | 62.1 | 439 | 71.3 | 6.66 | 6.5e-05 | 0.000117 | 4.8e-05 | 5.1e-05 | passes |
| fs_cold | 0 | inf | - | 59.0 | 38.6 | 62.0 | 433 | 82.4 | 1.96 | 0.157 | 0.313 | 0.261 | 0.282 | passes |
| fs_cold | 1 | inf | - | 60.4 | 61.5 | 61.9 | 433 | 77.9 | 3.87 | 0.00239 | 0.00311 | 0.00267 | 0.00324 | passes |
| fs_cold | 2 | inf | - | 61.6 | 77.7 | 61.8 | 433 | 73.5 | 5.73 | 4.7e-05 | 9e-05 | 3.9e-05 | 4e-05 | passes |
| fs_cold | 3 | inf | - | 62.7 | 89.9 | 61.8 | 432 | 69.3 | 7.5 | 1.5e-05 | 4e-05 | 2.2e-05 | 2.4e-05 | passes |
| fs_hot | 0 | inf | - | 62.3 | 35.8 | 62.5 | 423 | 83.1 | 1.76 | 0.232 | 0.474 | 0.394 | 0.421 | passes |
| fs_hot | 1 | inf | - | 62.8 | 56.8 | 62.5 | 422 | 79.0 | 3.48 | 0.00722 | 0.0105 | 0.0088 | 0.0103 | passes |
| fs_hot | 2 | inf | - | 63.5 | 71.9 | 62.4 | 422 | 75.0 | 5.14 | 0.000115 | 0.000129 | 4.6e-05 | 4.5e-05 | passes |
| fs_hot | 3 | inf | - | 64.3 | 83.2 | 62.4 | 422 | 71.2 | 6.75 | 4.8e-05 | 0.000106 | 4.7e-05 | 5e-05 | passes |

| loop | least margin (deg) | corner | code |
|---|---|---|---|
| reference | inf | tt | 0 |
| diode | 58.7 | sf_cold | 0 |
| buffer | 60.9 | ss_cold | 3 |
| port | 69.0 | ss_cold | 3 |

The largest peak-to-peak after the kicks is 0.533 mV, at Z at ff_hot, code 0, where the port loop is slowest. The first design (tests/cases/design_oscillating.json) read -57.6 degrees for its diode loop and 40.7 for its buffer loop at tt, code 1 in the same bench (a one-off run of `loop_bench.characterise` on 2026-12-25), and its Y rang by 1.42 V peak-to-peak over the last microsecond.

Nets with no DC path are the same at every corner. With EN high at code 0 they are X of the tied-off W+ buffer, the sources of the three slices that are off (S2 to S4), the inner nodes of the code decoder's stacks (A2 to A5) and ZS, between the bias cells' precharge diode and its open switch. With EN low every node that only the bias held floats too, among them both Y nodes and the core's diodes, the inner nodes of the holds' logic and the local diode NL of the VCP copies. W, IN and the W- buffer's X have a DC path with EN low since the bias cells hold W at REF and Z at VDD (design review DR19, W1). All of them stand in miss:fbvdba_x_floating.

The tool's estimates of the loops are held against the probe at tt, code 1 within 30% in frequency and 20 degrees. From the same run:

| loop | tool UGF (MHz) | probe UGF (MHz) | tool PM (deg) | probe PM (deg) | verdict |
|---|---|---|---|---|---|
| diode | 59.8 | 59 | 61.3 | 61.7 | passes |
| buffer | 501 | 454 | 68.5 | 61.6 | passes |
| port | 3.73 | 3.66 | 79.4 | 78.5 | passes |

