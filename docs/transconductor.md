# Transconductor core

The transconductor core is the input stage of the FB-VDBA. It is built of four switched slices, each a PMOS tail source with its own bias input and a PMOS input pair, over one NMOS mirror load. A slice whose VBk is at VDD is off. CODE = c turns on c + 1 slices, so gm steps 1, 2, 3 and 4 times the gm of one slice and the largest over the least Leq is 4. Because whole slices are switched, the current density and gm/ID are the same at every code.

The left pair devices (Ak) drive node XA and the right ones (Bk) drive XB. The diodes NA and NB sense these currents, and four mirror outputs copy them, ZP and YN from XA and ZN and YP from XB. In the FB-VDBA a PMOS mirror from YP feeds ZP and one from YN feeds ZN, so that the currents out of the outputs are

    Iz+ = +gm (V+ - V-)        Iz- = -gm (V+ - V-)

with V+ on INP and V- on INN. In the grounded inductor, IN goes to INP and REF to INN, and z- with W- closes the loop (doc/design_review.rst gives the reason).

## Ports

| port | direction | function |
|---|---|---|
| INP | input | non-inverting input (V+) |
| INN | input | inverting input (V-) |
| VB1 to VB4 | input | gate of the tail source of each slice, VDD to turn the slice off |
| ZP | output | sinks the XA side current (part of z+) |
| ZN | output | sinks the XB side current (part of z-) |
| YP | output | sinks the XB side current, mirrored by the FB-VDBA into ZP |
| YN | output | sinks the XA side current, mirrored by the FB-VDBA into ZN |
| VDD | supply | 1.8 V, also the n-well of every pfet |
| VSS | supply | ground, also the substrate |

## Devices

The sizes are provisional. They come from the hand calculation below and stand until the sizing tool sizes the block from gm/ID tables (sizing:target in signoff/pending). Every device is split into two units of the size given, placed symmetrically about the middle of its row.

| device | model | W per unit (um) | L (um) | nf | units |
|---|---|---|---|---|---|
| Tk, tail of slice k | pfet_01v8 | 4 | 1 | 1 | 2 per slice |
| Ak, Bk, input pair | pfet_01v8 | 4 | 1 | 1 | 2 per device |
| NA, NB, diodes | nfet_01v8 | 1 | 2 | 1 | 2 per device |
| ZP, ZN, YP, YN, outputs | nfet_01v8 | 1 | 2 | 1 | 2 per device |

## Hand calculation

The target is gm of about 100 uS at the middle code, which gives C2 = Leq gm / R2 = 2 pF for 200 uH and 10 kohm. With a tail of 6.67 uA per slice, each pair device carries 3.33 uA at balance. At gm/ID of about 14, a moderate-inversion point at which a 8 um by 1 um pfet_01v8 with its gate at a REF of 0.4 V still leaves the tail about 0.25 V of VSD, each pair device gives about 47 uS. The FB-VDBA output takes the difference of the two side currents, so the gm of one slice is that of one pair device, and two slices give about 93 uS.

The mirror devices are 2 um by 2 um in all, so that the diode sits near 0.8 V at 6.67 uA and XA and XB are far from the rails. Long devices are chosen for matching here. Output resistance is the business of the FB-VDBA output stage (DR12 of the design review).

## Simulated figures

The figures below come from `pytest tests/test_core_bench.py` (deck tests/cases/core_middle_code.cir, tt at 27 C, ngspice-45, run on 2026-12-25), with the bias VB1 = VB2 taken from a diode-connected pfet of the same size carrying 6.67 uA, VB3 = VB4 at VDD, inputs at 0.4 V and every output held at 0.9 V.

| figure | value | compared with |
|---|---|---|
| gm of one pair device at 3.33 uA, alone | 46.5 uS | |
| gm of the core, d(I out of ZP - I out of YP)/d(V+ - V-), middle code | 99.8 uS | twice the single device, 93.0 uS (within 15%) |
| d(I out of ZP)/d(V+ - V-) | +49.9 uS | sign of Iz+ |
| d(I out of ZN)/d(V+ - V-) | -49.9 uS | sign of Iz- |

## Layout

The three matched groups are stacked, each in its own guard ring: the NMOS mirror in a p+ tap ring on VSS, the input pair and the tail sources each in an n+ tap ring on VDD. Each row is mirrored about its middle (A1 B1 A2 B2 ... A4 B4 B4 A4 ... B1 A1, and the same for the tails and the mirror), and a dummy tied to the row's rail sits at each end. Source and drain tracks run in metal 2 above each row and gate tracks below it, and metal-3 risers join a net's tracks across rows. Pins are metal 2 at the right-hand end of one track of each port.

The run of `signoff run signoff/grounded_inductor.toml` on 2026-12-25 gave the following for this cell.

| check | result |
|---|---|
| drc (KLayout and Magic) | pass |
| lvs | pass, 36 devices and 12 ports |
| pex | pass, 337.6 fF in all |
| lef | pass, 41.43 um by 33.195 um, 12 pins |
| area | 1375.3 um2 |
