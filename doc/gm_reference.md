# gm reference and code mirrors

The FB-VDBA takes its bias from two cells. gm_reference is a p-type constant-gm (beta-multiplier) reference with a start-up leg and power-down switches. bias_mirrors copies its current to the four transconductor slices, to the W buffer and to the two cascode gate levels of the Z output stage, decodes CODE1 and CODE0, and holds W and Z while the block is off or waking.

In gm_reference the diode P1 is a pair finger (5 um by 1 um) drawn at three times its width and length in three fingers, which keeps its current density, and P2 is four such devices with Rb in their sources. The n mirror N1 and N2 forces equal currents in the two branches, so

    gm(P2) = 2 (sqrt(4) - 1) / Rb = 2 / Rb        gm(P1) = 1 / Rb

in the square law. P1 runs at the current density of a pair device, and a slice's pair device is two such fingers, so the gm of one slice is near 2/Rb at every corner. Rb is n+ diffusion (res_generic_nd), whose temperature coefficient of about +1.4e-3 per K works against the -2.5e-3 per K of R2 in Leq = R2 C2 / gm.

While EN is low, OFFP holds PG at VDD, OFFN holds NG at VSS and CHARGE charges the start-up node SU to VDD. When EN rises, SE and ST pull current from the diode P1 into the diode N2 until NG rises far enough for K to pull SU down. KEEP, a 1 by 20 um pfet with its gate on NG, holds SU up whenever NG is low, so the leg also fires on a supply that rises with EN high, and the dead reference is not a DC solution with EN high, which an operating point would otherwise find (design review W3). Once the reference runs, K carries KEEP's 23 to 275 nA with SU at 2 to 23 mV. SU is a port, because bias_mirrors waits for it.

In bias_mirrors four n copies of NG feed TAILP, one tail unit, which sets the tail line VBW at the tails' current density (7.5 uA in a tail of two units). A transmission gate passes VBW to the tail gate of each slice that is on, and a p device pulls the gate of each slice that is off to VDD. CODE = c turns on c + 1 slices. VBW also biases the W buffer's source device, which is drawn as a whole number of tail units for that reason. VCN and VCP come from self-cascodes: a diode of one finger of the cascode over a stack of 8 um devices that share its gate. The stack sits in triode and lifts the diode's source about one saturation voltage, which leaves the Z stage's mirror devices that much above their rails. VCP starts from VDD at wake and drives the gates of the p cascodes, so its generator is four such columns in parallel, fed by eight n units. Those units hang on NL, a local diode of two n units at a pair finger's scale that one p copy of PG (VCPP) feeds, and not on NG, whose gate area they would double (W5). Every copy that sets a level is drawn at the scale of its own diode, because a 5 by 2 um n unit carries only 0.48 to 0.69 of a 15 by 6 um unit's current at the same gate voltage (W4).

With EN low every bias line is pulled to the rail that turns its devices off (VBW and VB1 to VB4 to VDD, VCN to VSS, VCP to VDD). WHOLD ties W to REF, so that IN and any capacitance on it stay at REF through R2, and ZUP pulls Z to VDD. Z must stay a threshold above W while W is held, because with the follower off the W buffer's X floats up and its shunt device draws from REF through WHOLD (133 uA at tt with Z at REF, W1). After EN the holds stay until the block is ready: W is held while SU is high or while VBW or VCP is far from its level, and meanwhile PRE, a diode of one follower finger switched to REF by PRES, brings Z down from VDD to about one follower VGS above REF. VBW counts as near once CBP, a tail unit on VBW, outruns CBN, one unit of NL (CBK holds CB up while the reference is dead), and VCP once it is below the threshold of an inverter (0.65 to 0.78 V, against VCP's 0.27 to 0.40 V). Once ready, every hold is off and draws nothing. Every pfet is at L of 0.5 um or more.

| signal | logic | asserted |
|---|---|---|
| HW (WHOLD's gate) | not (EN and not SU and CB and not VCP) | with EN low, and after EN until ready |
| HZ (PRES's gate) | EN and HW | after EN until ready |
| ZUP's gate | EN | ZUP on with EN low |

## Ports

gm_reference:

| port | direction | function |
|---|---|---|
| EN | input | enable, asserted high |
| PG | output | gate line of the reference's p devices, VDD with EN low |
| NG | output | gate line of the reference's n mirror, VSS with EN low |
| SU | output | start-up node, high while the reference is off or starting |
| VDD, VSS | supply | 1.8 V and ground |

bias_mirrors:

| port | direction | function |
|---|---|---|
| EN | input | enable, asserted high |
| CODE1, CODE0 | input | bias code 0 to 3 |
| PG, NG, SU | input | gate lines and start-up node from gm_reference |
| REF | input | level that W is held at |
| Z | inout | the fbvdba's ZN, at VDD with EN low and brought down to about one follower VGS above REF while waking |
| W | inout | the fbvdba's WN, held at REF with EN low and while waking |
| VB1 to VB4 | output | tail gate of each slice, VBW when on and VDD when off |
| VBW | output | the tail line, also the gate of the W- buffer's source device |
| VCN, VCP | output | gate levels of the n and p cascodes of the z- stage |
| VDD, VSS | supply | 1.8 V and ground |

## Devices

The sizes come from `gyrator size targets/grounded_inductor.toml` (make) on 2026-12-26. Names are those of the netlists in spice/.

| device | cell | model | W of one device (um) | L (um) | count |
|---|---|---|---|---|---|
| P1 | gm_reference | pfet_01v8 | 15 (3 fingers) | 3 | 1 |
| P2 | gm_reference | pfet_01v8 | 15 (3 fingers) | 3 | 4 |
| N1, N2 | gm_reference | nfet_01v8 | 15 (3 fingers) | 6 | 2 each |
| K | gm_reference | nfet_01v8 | 5 | 2 | 1 |
| KEEP | gm_reference | pfet_01v8 | 1 | 20 | 1 |
| Rb | gm_reference | res_generic_nd | 1 | 26.24 | 12 in series, with a dummy at each end |
| SE, ST, OFFN, INVN | gm_reference | nfet_01v8 | 1 | 0.5 | 1 each |
| CHARGE, OFFP, INVP | gm_reference | pfet_01v8 | 1 | 0.5 | 1 each |
| TAILN | bias_mirrors | nfet_01v8 | 15 (3 fingers) | 6 | 4 |
| VCNP, VCPP | bias_mirrors | pfet_01v8 | 15 (3 fingers) | 3 | 2 and 1 |
| NL, VCPN, CBN | bias_mirrors | nfet_01v8 | 5 | 2 | 2, 8 and 1 |
| TAILP, CBP | bias_mirrors | pfet_01v8 | 10 (2 fingers) | 2 | 1 each |
| VCND | bias_mirrors | nfet_01v8 | 5 | 2 | 1 |
| SN1 to SN4 | bias_mirrors | nfet_01v8 | 5 | 8 | 4 in series |
| VCPD | bias_mirrors | pfet_01v8 | 5 | 1 | 4 in parallel |
| SP1, SP2 | bias_mirrors | pfet_01v8 | 5 | 8 | 4 in parallel at each of 2 places in series |
| PRE, PRES | bias_mirrors | nfet_01v8 | 5 | 0.5 | 1 each |
| CBK | bias_mirrors | pfet_01v8 | 1 | 20 | 1 |
| decoder, switches, pull-ups, holds and their logic | bias_mirrors | nfet_01v8 and pfet_01v8 | 1 | 0.5 | 31 n and 36 p |

Rb is 37.15 kohm at tt (12 segments). The reference carries 1.875 uA in each branch by the tables.

## Sizing

`gyrator size` sizes the fbvdba first (doc/sizing.md) and then both cells. The reference current is one pair finger at the pair's own current density. The devices that copy NG and PG (the reference itself, TAILN, VCNP and VCPP) are drawn at one scale and those that copy VBW (the tails, TAILP, CBP and the W buffer's source) at another, each chosen by the mismatch stage for the least settling time of the slow lines that holds the sigma of Leq (doc/sizing.md, Mismatch). The default design takes three times a pair finger for the reference and two times a tail unit for the tail line. Rb is solved from the tables at tt so that VSG(P1) - VSG(P2) = I Rb, with P2's body on VDD and its drain on N2, and the segment length for 12 equal segments comes from two segments of the kit's model at tt. The tail line takes as many n copies as put one tail unit at the tails' density. The counts of the self-cascodes (VCN from two p copies over four 8 um devices, VCP from two n units under two in each column) are fixed in the tool rather than sized by it, and they were set against the tool's own ideal levels at all 11 corners, within 0.03 V at each.

The tool then runs both cells in ngspice at the 11 corners and at the high and low passive corners (hh, ll) at -40, 27 and 85 C, with a replica tail on VB1 and a replica buffer source on VBW, each drain held at the tool's level. The run refuses a design whose reference current at tt is more than 5% off the tables' aim, and reads every corner's tail and buffer currents, VCN, VCP and the cells' own supply current. The fbvdba's budgets are then checked again at every corner and code with these in place of ideal sources, and Leq at the middle code is computed with R2 and C2 from the same runs. ngspice keeps the body of res_xhigh_po flat over temperature, because it is a voltage-dependent resistor, so the tool takes R2's drift from the tc1 and tc2 of the kit's model card instead (-2.47e-3 per K at the nominal sheet). Every bench still sees a flat R2 (miss:r2_tc_ngspice). The off current of every device of both cells with EN low at ff and 85 C is taken from the tables at its own VDS and VGS = 0, to which Rb's junction current from the bias run is added, and summed for each code. A device that is on with a voltage across it while EN is low stops the tool. The wake-up budget (doc/sizing.md, Wake-up) is checked with the same run's currents and levels.

## Layout

Each matched group is one row in its own guard ring, and the groups are stacked: in gm_reference the n mirror (N1 N2 N2 N1), K, the start-up and power-down devices, Rb, the p pair (P2 P2 P1 P2 P2), the p switches and KEEP. Rb's 12 segments stand side by side, joined at alternate ends by metal-2 tracks, with a dummy segment tied to VSS at each end inside a p+ tap ring on VSS. In bias_mirrors the rows are the tail line's n copies, the local diode with the VCP units (NL and CBN centred among them), the VCN diode, the VCN stack, the n logic, the precharge, the p copies of PG (VCPP centred between the VCNP), TAILP with CBP, the VCP diode, the VCP stack, the p logic and CBK. Every row has a dummy on its rail at each end. Source, drain and segment-top tracks run above each row and gate and segment-bottom tracks below it in metal 2, and metal-3 risers join a net's tracks across rows. Pins are metal 2 at the right-hand end of a track.

The groups and their rings are written beside each GDS (build/gds/CELL.groups.json), and `make guard-rings` runs the project's own check (checks/guard_ring.py, KLayout Python) on every drawn cell. It finds the transistors and diffusion resistors of each group in its box, and requires a closed tap ring around them of the right kind (p+ tap outside the n-well for NMOS and Rb, n+ tap in the n-well for PMOS) on the right net. It fails on a device outside every group, on a missing or unreadable file, and on a group it cannot find.

`signoff run signoff/grounded_inductor.toml --only drc,lvs,pex,lef -v` on 2026-12-26 (09:00 UTC, the design of reference scale 3 and tail scale 2) and `make guard-rings` gave the following for the two cells. Both planted faults of this part were caught in the same tree (guard_ring_deleted by the guard-ring check, bias_rail_short by lvs of bias_mirrors).

| check | gm_reference | bias_mirrors |
|---|---|---|
| drc (KLayout and Magic) | pass | pass |
| lvs | pass, 32 devices and 6 ports | pass, 107 devices and 18 ports |
| pex | pass, 1054 fF of wiring | pass, 3811 fF of wiring |
| lef | pass, 118.07 um by 93.205 um, 6 pins | pass, 118.07 um by 165.965 um, 18 pins |
| area | 11005 um2 | 19595 um2 |
| guard rings | 7 groups, each closed on its net | 12 groups, each closed on its net |

## Characterisation

`gyrator characterise-bias` runs both cells in ngspice with their real loads: the transconductor core on the slice gates (inputs at REF, outputs held at the tool's levels), a z- output stage on VCN and VCP, and a W buffer on VBW, Z and W. At each code it takes the reference current, Rb, the tail current and the gm of one slice (the z- current at 1 kHz, the B side through ZN less the A side through YN, over the number of slices on) with EN high, and the supply current of the cells with EN low, counted from VDD, REF and the logic pins. It reads the holds at every operating point: with EN high HW and HZ must be low and WHOLD and PRES carry nothing, with EN low HW must be high, HZ low, W at REF and Z at VDD. A transient from the EN-low operating point then raises EN at the middle code. The start-up time is the time after the edge from which the reference current stays within 5% of its final value, each line's settling time the time from which it stays within 10 mV of its level, and the holds' release the time from which HW stays below half of VDD. A second copy of gm_reference has EN tied to its own supply, which ramps from zero over 10 us.

`make characterise-bias-full` runs every corner outside CI and writes its report to doc/runs/characterise-bias.md (generated, with the run it came from), where every corner's figures stand. From that run on the tree of commit 9f26884: the reference starts at every corner, the slowest in 861 ns at ss_cold, and on the ramping supply within 0.95 us of the end of its ramp; the holds release 152 to 456 ns after EN; VCN and VCP are the slowest lines, settled 0.21 to 0.94 us after EN. With EN high HW and HZ stay below 1e-7 V and WHOLD and PRES carry less than 1 fA at every corner and code, and with EN low W sits within 0.05 mV of REF and Z at VDD. The largest supply current with EN low is 16.3 nA (sf_hot), of which 15.3 nA comes from REF through the W- buffer's shunt (miss:w_hold_ref_leak). gm of a slice follows 1/Rb over temperature, and gm Rb/2 stays between 0.92 and 1.01 at every corner and code. In `make check` the command runs tt and the corners where each check came nearest its bound in the full run (doc/runs/characterise-bias.json).

Four checks hold the figures against a hand calculation or the tool, and the command fails when one is past its bound, when the reference does not start in either run, when a line or the holds' release takes longer than the wake-up time, or when a hold is in the wrong state:

| figure | against | bound | worst in the full run |
|---|---|---|---|
| gm of a slice times Rb over 2 | the square law, 1 | 15% | -7.9% at ss_cold, code 0 |
| supply current with EN low at ff_hot | the tool's summed off current of both cells and of the W- buffer's shunt that REF feeds | 40% | +0.3% at code 3 |
| gm of a slice at the middle code | the tool's gm at the tail current, VCN and VCP read in the same bench, which is how the sizing computes Leq with the cells' own bias | 10% | -1.4% at the hot corners |
| VCP settling after EN | the p cascodes' gate charge from VDD to VCP over the generator's current, C (VDD - VCP) / I, with C from the tables | 50% | +320 to +1490%, a listed miss (below) |

The law reads low at -40 C, where the pair and P1 sit nearer weak inversion than the square law assumes. VCP settles in 4.2 to 15.9 times the slew of the p cascodes' gate charge, because with 1 um p cascodes the settling is set by the generator's own output conductance and the load, which the law leaves out, so the check fails at every corner. It is printed as failing and stands as miss:vcp_settling_law in signoff/pending, and it does not stop the command.

The command also runs the wake bench at tt and holds it against a hand sum (the holds' release from its own run, the loop's settling to 5% as ln 20 times C2 over gm, and one 2 MHz period of the lock-in) and against the sizing's wake estimate, each with bounds that catch a factor of 2. In the full run of commit 9f26884 the bench's 825 ns at code 1 is 1.00 of the hand sum of 824 ns (bounds 0.60 to 1.40), and its 850 ns at code 0 is 0.75 of the sizing's 1134 ns (bounds 0.69 to 1.45). The sizing reads high at tt, because there NG reaches its level within 50 ns of EN while the estimate keeps one time constant of the reference ahead of the lines (doc/sizing.md, Wake-up).
