# gm reference and code mirrors

The FB-VDBA takes its bias from two cells. gm_reference is a p-type constant-gm (beta-multiplier) reference with a start-up leg and power-down switches. bias_mirrors copies its current to the four transconductor slices, to the W buffer and to the two cascode gate levels of the Z output stage, and decodes CODE1 and CODE0.

In gm_reference the diode P1 is one finger of the input pair's device (5 um by 1 um) and P2 is four such fingers with Rb in their sources. The n mirror N1 and N2 forces equal currents in the two branches, so

    gm(P2) = 2 (sqrt(4) - 1) / Rb = 2 / Rb        gm(P1) = 1 / Rb

in the square law. P1 runs at the current density of a pair device, and a slice's pair device is two such fingers, so the gm of one slice is near 2/Rb at every corner. Rb is n+ diffusion (res_generic_nd), whose temperature coefficient of about +1.4e-3 per K works against the -2.5e-3 per K of R2 in Leq = R2 C2 / gm.

While EN is low, OFFP holds PG at VDD, OFFN holds NG at VSS and CHARGE charges the start-up node SU to VDD. When EN rises, SE and ST pull current from the diode P1 into the diode N2 until NG rises far enough for K to discharge SU. SU then has no path to VDD, so the start-up leg draws no current once the reference runs. KICK, a p device used as a capacitor from VDD to SU, lifts SU with the supply, so that a supply that rises with EN already high fires the leg too. A reference that stops while EN and VDD stay high is not restarted (miss:startup_dropout).

In bias_mirrors four n copies of NG feed TAILP, one pair finger, which sets the tail line VBW at the tails' current density (7.5 uA in a tail of two fingers). A transmission gate passes VBW to the tail gate of each slice that is on, and a p device pulls the gate of each slice that is off to VDD. CODE = c turns on c + 1 slices. VBW also biases the W buffer's source device, which is drawn as a whole number of tails for that reason. VCN and VCP come from self-cascodes: a diode of one finger of the cascode over a stack of 8 um devices that share its gate. The stack sits in triode and lifts the diode's source about one saturation voltage, which leaves the Z stage's mirror devices that much above their rails. VCP starts from VDD at wake and drives the gates of the p cascodes, so its generator is four such columns in parallel.

With EN low every bias line is pulled to the rail that turns its devices off (VBW and VB1 to VB4 to VDD, VCN to VSS, VCP to VDD) and HOLD ties Z to REF, so the loop does not start from a rail. The inner nodes of the self-cascode stacks then sit at the rail of their devices through the off devices. Every pfet is at L of 0.5 um or more.

## Ports

gm_reference:

| port | direction | function |
|---|---|---|
| EN | input | enable, asserted high |
| PG | output | gate line of the reference's p devices, VDD with EN low |
| NG | output | gate line of the reference's n mirror, VSS with EN low |
| VDD, VSS | supply | 1.8 V and ground |

bias_mirrors:

| port | direction | function |
|---|---|---|
| EN | input | enable, asserted high |
| CODE1, CODE0 | input | bias code 0 to 3 |
| PG, NG | input | gate lines from gm_reference |
| REF | input | level that Z is held at with EN low |
| Z | inout | the fbvdba's ZN, held at REF with EN low |
| VB1 to VB4 | output | tail gate of each slice, VBW when on and VDD when off |
| VBW | output | the tail line, also the gate of the W- buffer's source device |
| VCN, VCP | output | gate levels of the n and p cascodes of the z- stage |
| VDD, VSS | supply | 1.8 V and ground |

## Devices

The sizes come from `gyrator size targets/grounded_inductor.toml` (make) on 2026-12-25. Names are those of the netlists in spice/.

| device | cell | model | W of one device (um) | L (um) | count |
|---|---|---|---|---|---|
| P1 | gm_reference | pfet_01v8 | 5 | 1 | 1 |
| P2 | gm_reference | pfet_01v8 | 5 | 1 | 4 |
| KICK | gm_reference | pfet_01v8 | 5 | 1 | 1 |
| N1, N2 | gm_reference | nfet_01v8 | 5 | 2 | 2 each |
| Rb | gm_reference | res_generic_nd | 1 | 26.19 | 12 in series, with a dummy at each end |
| SE, ST, K, OFFN, INVN | gm_reference | nfet_01v8 | 1 | 0.5 | 1 each |
| CHARGE, OFFP, INVP | gm_reference | pfet_01v8 | 1 | 0.5 | 1 each |
| TAILN, VCPN | bias_mirrors | nfet_01v8 | 5 | 2 | 4 and 8 |
| VCNP, TAILP | bias_mirrors | pfet_01v8 | 5 | 1 | 2 and 1 |
| VCND | bias_mirrors | nfet_01v8 | 5 | 2 | 1 |
| SN1 to SN4 | bias_mirrors | nfet_01v8 | 5 | 8 | 4 in series |
| VCPD | bias_mirrors | pfet_01v8 | 5 | 1 | 4 in parallel |
| SP1, SP2 | bias_mirrors | pfet_01v8 | 5 | 8 | 4 in parallel at each of 2 places in series |
| decoder, switches, pull-ups, HOLD | bias_mirrors | nfet_01v8 and pfet_01v8 | 1 | 0.5 | 22 n and 26 p |

Rb is 37.08 kohm at tt (12 segments of 3090 ohm). The reference carries 1.875 uA in each branch by the tables, and the cells together draw 14.5 to 22.8 uA over the points of the bias run.

## Sizing

`gyrator size` sizes the fbvdba first (doc/sizing.md) and then both cells. The reference current is one pair finger at the pair's own current density. Rb is solved from the tables at tt so that VSG(P1) - VSG(P2) = I Rb, with P2's body on VDD and its drain on N2, and the segment length for 12 equal segments comes from two segments of the kit's model at tt. The tail line takes as many n copies as put one finger at the tails' density. The counts of the self-cascodes (VCN from two p copies over four 8 um devices, VCP from two n copies under two in each column) were found by hand at all 11 corners against the tool's own ideal levels, within 0.03 V at each.

The tool then runs both cells in ngspice at the 11 corners and at the high and low passive corners (hh, ll) at -40, 27 and 85 C, with a replica tail on VB1 and a replica buffer source on VBW, each drain held at the tool's level. The run refuses a design whose reference current at tt is more than 5% off the tables' aim, and reads every corner's tail and buffer currents, VCN, VCP and the cells' own supply current. The fbvdba's budgets are then checked again at every corner and code with these in place of ideal sources, and Leq at the middle code is computed with R2 and C2 from the same runs. ngspice keeps the body of res_xhigh_po flat over temperature, because it is a voltage-dependent resistor, so the tool takes R2's drift from the tc1 and tc2 of the kit's model card instead (-2.47e-3 per K at the nominal sheet). Every bench still sees a flat R2 (miss:r2_tc_ngspice). The off current of every device of both cells with EN low at ff and 85 C is taken from the tables at its own VDS and VGS = 0, to which Rb's junction current from the bias run is added, and summed for each code. A device that is on with a voltage across it while EN is low stops the tool.

Leq at the middle code with the cells' own bias, from `gyrator size` on 2026-12-25:

| passives | -40 C | 27 C | 85 C |
|---|---|---|---|
| nominal | 225.9 uH | 199.8 uH | 183.2 uH |
| high (hh) | 318.9 uH | 279.4 uH | 253.7 uH |
| low (ll) | 153.9 uH | 137.5 uH | 127.3 uH |

Over temperature Leq moves by +13% and -8%, because R2 drifts by +18% and -13% and gm, which follows 1/Rb, takes back only part of it. At the eleven corners with nominal passives Leq stays within 178.1 to 231.8 uH. The passive corners multiply instead (R2 and Rb by 15% and 10%, C2 by 11.5%), and most of both lie outside the 150 to 250 uH window with no trim (miss:leq_passive_corners).

With the cells' own currents and levels, every budget of the fbvdba still holds in the same run. The closest are the drain-source margin of the z- p mirror at sf_cold, code 3 (0.070 V against 0.05 V), and the VCP level at sf_cold (0.270 V against 0.15 V). The supply current is at most 115 uA (ss_hot, code 3). The loop margins hold as well: 58.1 degrees for the diode loop (ff_cold, code 0), 67.2 for the buffer loop and 71.0 for the port loop, and the reference's own positive loop gain is at most 0.50 (ff_hot), so it never crosses unity. The summed off current of both cells is 0.705 nA at code 0 and 0.701 nA at the other codes, of which 0.438 nA is Rb's junctions.

## Layout

Each matched group is one row in its own guard ring, and the groups are stacked: in gm_reference the n mirror (N1 N2 N2 N1), the start-up and power-down devices, Rb, the p pair (P2 P2 P1 P2 P2, with KICK beyond a dummy) and the p switches. Rb's 12 segments stand side by side, joined at alternate ends by metal-2 tracks, with a dummy segment tied to VSS at each end inside a p+ tap ring on VSS. In bias_mirrors the rows are the n copies (centred on the VCP copies), the VCN diode, the VCN stack, the n logic, the p copies (centred on TAILP), the VCP diode, the VCP stack and the p logic. Every row has a dummy on its rail at each end. Source, drain and segment-top tracks run above each row and gate and segment-bottom tracks below it in metal 2, and metal-3 risers join a net's tracks across rows. Pins are metal 2 at the right-hand end of a track.

The groups and their rings are written beside each GDS (build/gds/CELL.groups.json), and `make guard-rings` runs the project's own check (checks/guard_ring.py, KLayout Python) on every drawn cell. It finds the transistors and diffusion resistors of each group in its box, and requires a closed tap ring around them of the right kind (p+ tap outside the n-well for NMOS and Rb, n+ tap in the n-well for PMOS) on the right net. It fails on a device outside every group, on a missing or unreadable file, and on a group it cannot find.

The run of `signoff run signoff/grounded_inductor.toml` on 2026-12-25, on the design with 1 um p cascodes whose VCN and VCP generators copy the new cascode lengths, gave the following for the two cells, and both planted faults of this part were caught there (guard_ring_deleted by the guard-ring check, bias_rail_short by lvs of bias_mirrors).

| check | gm_reference | bias_mirrors |
|---|---|---|
| drc (KLayout and Magic) | pass | pass |
| lvs | pass, 32 devices and 5 ports | pass, 76 devices and 16 ports |
| pex | pass, 223.0 fF of wiring | pass, 1863.1 fF of wiring |
| lef | pass, 19.45 um by 76.795 um, 5 pins | pass, 90.07 um by 107.625 um, 16 pins |
| area | 1493.7 um2 | 9693.8 um2 |

## Characterisation

`gyrator characterise-bias` (make characterise-bias) runs both cells in ngspice at every corner with their real loads: the transconductor core on the slice gates (inputs at REF, outputs held at the tool's levels), a z- output stage on VCN and VCP, and the W buffer's source device on VBW. At each code it takes the reference current, Rb, the tail current and the gm of one slice (the z- current at 1 kHz, the B side through ZN less the A side through YN, over the number of slices on) with EN high, and the supply current of the two cells with EN low. A transient from the EN-low operating point then raises EN at the middle code. The start-up time is the time after the edge from which the reference current stays within 5% of its final value, and each line's settling time the time from which it stays within 10 mV of its level. A second copy of gm_reference has EN tied to its own supply, which ramps from zero over 10 us. The figures below come from that command on 2026-12-25, on the design above.

| corner | Iref (uA) | Rb (kohm) | tail (uA) | gm a slice, codes 0 to 3 (uS) | gm Rb/2 | start-up (ns) | off, codes 0 to 3 (nA) |
|---|---|---|---|---|---|---|---|
| tt | 1.939 | 37.08 | 7.482 | 52.34 / 52.26 / 52.18 / 52.11 | 0.969 | 104 | 0.128 / 0.126 / 0.128 / 0.126 |
| tt_cold | 1.657 | 33.66 | 6.337 | 54.84 / 54.96 / 55.01 / 55.01 | 0.925 | 258 | 0.121 / 0.119 / 0.120 / 0.119 |
| tt_hot | 2.081 | 40.23 | 8.082 | 49.40 / 49.22 / 49.09 / 48.97 | 0.990 | 118 | 0.699 / 0.696 / 0.700 / 0.700 |
| ss_cold | 1.730 | 32.23 | 6.607 | 56.15 / 56.30 / 56.36 / 56.36 | 0.907 | 296 | 0.121 / 0.119 / 0.120 / 0.119 |
| ss_hot | 2.178 | 38.52 | 8.450 | 50.72 / 50.55 / 50.42 / 50.31 | 0.974 | 115 | 0.640 / 0.638 / 0.641 / 0.640 |
| ff_cold | 1.585 | 35.22 | 6.071 | 53.48 / 53.57 / 53.60 / 53.60 | 0.943 | 233 | 0.121 / 0.119 / 0.120 / 0.119 |
| ff_hot | 1.986 | 42.09 | 7.723 | 48.05 / 47.85 / 47.72 / 47.61 | 1.007 | 122 | 0.787 / 0.783 / 0.788 / 0.789 |
| sf_cold | 1.650 | 33.66 | 6.275 | 54.24 / 54.35 / 54.39 / 54.39 | 0.915 | 290 | 0.121 / 0.119 / 0.120 / 0.119 |
| sf_hot | 2.076 | 40.23 | 8.034 | 49.08 / 48.89 / 48.76 / 48.65 | 0.983 | 110 | 0.872 / 0.868 / 0.874 / 0.877 |
| fs_cold | 1.664 | 33.66 | 6.395 | 55.39 / 55.53 / 55.57 / 55.58 | 0.934 | 226 | 0.121 / 0.119 / 0.121 / 0.119 |
| fs_hot | 2.085 | 40.23 | 8.129 | 49.71 / 49.53 / 49.40 / 49.28 | 0.996 | 123 | 0.610 / 0.608 / 0.611 / 0.610 |

| corner | VCP (V) | VCP settled (ns) | VCN (V) | VCN settled (ns) | VBW (V) | VBW settled (ns) | start-up on the ramp (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.329 | 288 | 1.029 | 64 | 0.666 | 90 | 0 |
| tt_cold | 0.309 | 380 | 0.963 | 314 | 0.582 | 110 | 0 |
| tt_hot | 0.360 | 250 | 1.082 | 186 | 0.743 | 98 | 0 |
| ss_cold | 0.288 | 410 | 0.989 | 360 | 0.565 | 208 | 0 |
| ss_hot | 0.334 | 257 | 1.115 | 165 | 0.724 | 99 | 0 |
| ff_cold | 0.329 | 359 | 0.938 | 271 | 0.598 | 85 | 0 |
| ff_hot | 0.386 | 246 | 1.049 | 200 | 0.762 | 100 | 0 |
| sf_cold | 0.270 | 404 | 0.934 | 344 | 0.538 | 148 | 0 |
| sf_hot | 0.320 | 266 | 1.052 | 162 | 0.699 | 96 | 0 |
| fs_cold | 0.347 | 352 | 0.993 | 272 | 0.625 | 92 | 0 |
| fs_hot | 0.400 | 237 | 1.111 | 203 | 0.787 | 103 | 0 |

The reference starts at every corner, the slowest in 296 ns at ss_cold, and the copy on the ramping supply has settled by the end of its ramp at every corner. VCP is the slowest line, settled 0.24 to 0.41 us after EN, within the 2 us of the wake-up row. The largest supply current with EN low is 0.877 nA (sf_hot, code 3), against the block's 200 nA. gm of a slice follows 1/Rb over temperature: Rb rises by 20% from -40 to 85 C at tt, gm falls by 10%, and gm Rb/2 stays between 0.90 and 1.01 at every corner and code.

Four checks hold the figures against a hand calculation or the tool, and the command fails when one is past its bound, when the reference does not start in either run, or when a line takes longer than the wake-up time:

| figure | against | bound | worst in the run above |
|---|---|---|---|
| gm of a slice times Rb over 2 | the square law, 1 | 15% | -9.5% at ss_cold, code 0 |
| supply current with EN low at ff_hot | the tool's summed off current | 40% | +12.6% at code 3 |
| gm of a slice at the middle code | the tool's gm at the tail current, VCN and VCP read in the same bench, which is how the sizing computes Leq with the cells' own bias | 10% | -1.5% at tt_hot and ff_hot |
| VCP settling after EN | the p cascodes' gate charge from VDD to VCP over the generator's current, C (VDD - VCP) / I, with C from the tables | 50% | +329 to +418%, a listed miss (below) |

The law reads low at -40 C, where the pair and P1 sit nearer weak inversion than the square law assumes. Since the p cascodes became 1 um long (design review DR17), their gate charge is a fifteenth of what it was, and VCP settles in 4.3 to 5.2 times the slew time. The settling is then set by the generator's own output conductance and the load, which the law leaves out, so the check fails at every corner. It is printed as failing and stands as miss:vcp_settling_law in signoff/pending, and it does not stop the command.
