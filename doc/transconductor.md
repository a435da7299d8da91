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

The sizes come from `gyrator size targets/grounded_inductor.toml` (doc/sizing.md) on 2026-12-26, at a tail current of 7.5 uA a slice. Every device is split into two units of the size given, placed symmetrically about the middle of its row.

| device | model | W per unit (um) | L (um) | nf | units |
|---|---|---|---|---|---|
| Tk, tail of slice k | pfet_01v8 | 15 | 3 | 3 | 2 per slice |
| Ak, Bk, input pair | pfet_01v8 | 5 | 1 | 1 | 2 per device |
| NA, NB, diodes | nfet_01v8 | 5 | 1 | 1 | 2 per device |
| ZP, ZN, YP, YN, outputs | nfet_01v8 | 5 | 1 | 1 | 2 per device |

Every finger is 5 um wide, the width of the tables' device. The tails are drawn at three times a pair finger's width and length for the mismatch of Leq (doc/sizing.md, Mismatch), which keeps their density. The pair runs at a gm/ID near 15.6 and the tail near 16 at the middle code at tt, above the 12 and 13 they were sized for (doc/sizing.md). The mirror devices are 1 um long because they sit in the signal path and set most of the excess delay, and the n cascode of the Z output stage, 3 um long, gives Rz its gain.

## Simulated figures

The figures below come from the deck of `tests/test_core_bench.py` (tests/cases/core_middle_code.cir filled in from the design, tt at 27 C, ngspice-45, run on 2026-12-26 on the design of commit a493fee). VB1 = VB2 are taken from a diode-connected pfet of the tail's size carrying 7.5 uA, VB3 = VB4 are at VDD, the inputs are at REF (0.265 V), and every output is held at 0.9 V.

| figure | value | compared with |
|---|---|---|
| gm of one pair device at 3.75 uA, alone | 53.8 uS | |
| gm of the core, d(I out of ZP - I out of YP)/d(V+ - V-), middle code | 108.0 uS | twice the single device, 107.6 uS, and the table's gm/ID of the drawn pair at 3.75 uA, 2 x 15.6 x 3.75 uA (each within 15%) |
| d(I out of ZP)/d(V+ - V-) | +54.0 uS | sign of Iz+ |
| d(I out of ZN)/d(V+ - V-) | -54.0 uS | sign of Iz- |
| current out of ZP | -7.62 uA | one tail current, 7.5 uA (within 15%) |

The replica diode sits at a VSD near its VSG, so it sets the tails about 2% above 7.5 uA here (13% with the 1 um tails of the first design). The sizing's own comparison (doc/sizing.md) holds the replica's drain at the tail's level instead.

## Layout

The three matched groups are stacked, each in its own guard ring: the NMOS mirror in a p+ tap ring on VSS, the input pair and the tail sources each in an n+ tap ring on VDD. Each row is mirrored about its middle (A1 B1 A2 B2 ... A4 B4 B4 A4 ... B1 A1, and the same for the tails and the mirror), and a dummy tied to the row's rail sits at each end. Source and drain tracks run in metal 2 above each row and gate tracks below it, and metal-3 risers join a net's tracks across rows. Pins are metal 2 at the right-hand end of one track of each port.

The run of `signoff run signoff/grounded_inductor.toml` on the tree of commit a493fee (2026-12-26) gave the following for this cell.

| check | result |
|---|---|
| drc (KLayout and Magic) | pass |
| lvs | pass, 36 devices and 12 ports |
| pex | pass, 794.6 fF of wiring |
| lef | pass, 105.67 um by 39.195 um, 12 pins |
| area | 4141.7 um2 (1363.6 um2 with the 1 um tails) |
