# Sizing

`gyrator size TARGET` sizes the transconductor and its two Z output stages from the gm/ID tables (doc/gmid.md), chooses C2 from gm, places REF, and checks the budgets that these parts bear at all 11 corners and all four codes. It writes build/design/NAME.json, which the view writers and benches read, and a report beside it (NAME.txt) with each budget's worst corner and code and the figures of every corner. An infeasible target stops the tool with the budget, corner and code named, and build/design, build/spice, build/gds and build/lef are deleted so that no later step reads an older design.

    gyrator size targets/grounded_inductor.toml                         # pfet_01v8 input pair
    gyrator size targets/grounded_inductor.toml --input pfet_01v8_lvt   # lvt pair, well on each slice's source
    gyrator compare                                                      # predictions against ngspice (make compare)

The buffer, R2 array, gm reference and code mirrors are not sized yet (sizing:target in signoff/pending).

## Circuit

The transconductor is the core of doc/transconductor.md. CODE = c turns on c + 1 slices. Each Z output stage takes the core's Z-side output (ZN for z-) through an n cascode to Z, and mirrors the core's Y-side output (YN) into Z through a wide-swing p cascode mirror. Node Y is the gate of both lower p devices and is reached through the Y-side cascode, so both lower p devices sit at the same VSD. The Y side needs no n cascode, because Y is a low-impedance node, and an n cascode there leaves no room under the p mirror's VSG of about 1.2 V.

| device | role | model | L (um) | gm/ID at tt, middle code |
|---|---|---|---|---|
| tail | tail source of a slice | pfet_01v8 | 1 | 13 |
| pair | input pair device | pfet_01v8 or pfet_01v8_lvt | 1 | 12 |
| mirror | core diodes NA, NB and outputs ZN, ZP, YN, YP | nfet_01v8 | output length | 10 |
| ncascode | n cascode on Z | nfet_01v8 | output length | 12 |
| pmirror | lower p mirror devices | pfet_01v8 | output length | 12 |
| pcascode | p cascodes of the mirror | pfet_01v8 | output length | 16 |

The p side runs at higher gm/ID than the n side because its VSG sets how far VCP sits above VSS. The tail and the z- branches together spend 40% of the target's supply current at the top code, eight tail currents in all, which sets the tail current. Each device is drawn as two units of equal size, rounded to 10 nm, in fingers of at most 8 um.

The output length is the shortest of 1, 1.5, 2, 3, 4, 5, 6 and 8 um at which Rz C2 reaches 1.5 times its limit at every corner and code and every other budget holds. At a fixed length and gm/ID every branch current scales with C2, so Rz C2 does not improve with a larger C2 (DR10).

## Target

The target file is TOML. A field that is missing, not a number, outside its range or unknown stops the tool with the field named.

| field | meaning | range accepted |
|---|---|---|
| inductor.leq_uh | Leq at the middle code | 20 to 2000 uH |
| inductor.req_kohm | Req, taken as R2 | 1 to 50 kOhm |
| inductor.band_mhz | frequency up to which Leq holds | 0.1 to 20 MHz |
| supply.current_ua | supply current at the top code | 20 to 1000 uA |
| wake.time_us | wake-up time | 0.1 to 100 us |
| bench.port_mv | port amplitude of the binding benches | 1 to 100 mV |
| bench.sine_mhz | frequency of the sine bench, middle code | 0.01 to 20 MHz |
| bench.wake_mhz | frequency of the wake bench, every code | 0.01 to 20 MHz |

The band and the wake-up time are not yet read by any budget. They bind the buffer's delay and the reference's start-up, which later issues size.

## Operating points

The devices are sized at tt for the middle code. Every budget is then checked at all 11 corners and four codes from operating points in the tables, with the bias currents taken as ideal and equal at every corner. Each node voltage (XA, the pair's source, Y, the cascode sources) is found by fixed-point iteration to 1 uV, and a node that does not settle within 30 steps stops the tool. The lookups take each device's current and size (`Table.by_current`), with VDS and VSB from the nodes. Vdsat is taken as 2/(gm/ID), and a device's drain-source margin is VDS less Vdsat.

gm is the pair's gm times the number of slices, times the mirror gains that the unequal drain voltages of the n mirror (diode against ZN and YN) and the p mirror give (about 0.98 to 1.00). Rz is the n and p cascodes on Z in parallel, each ro1 + ro2 + (gm2 + gmbs2) ro1 ro2. C2 comes from Leq = R2 (C2 + Cz)/(gm beta) at the middle code at tt, where Cz is the drain capacitance (cdd and the drain junction, from the tables) of the two cascodes on Z.

REF is one value at every corner. It is placed at the highest level that leaves each tail 0.1 V above Vdsat at its worst corner, or midway when no REF leaves both the tail and the pair that much, and the report says so. REF is also lowered while Z lacks room above. The cascode gate levels VCN and VCP are set at each corner for 0.1 V above Vdsat in the lower devices at the top code, and the design file holds them for the benches. Until the buffer is sized (study:buffer), Z sits one VGS of an nfet_01v8 follower (L 1 um, gm/ID 10, body on VSS) above REF for a pfet_01v8 pair, as a flipped voltage follower would hold it, and at REF for an lvt pair, as a class AB loop would. Its swing is counted with a follower gain beta of 0.86.

## Budgets

| budget | limit |
|---|---|
| Rz C2 (with Cz) | at least 100 us |
| DC gain gm Rz | at least 100 us times R2 over the target's Leq at that code (5000 at the middle code, 10000 at the top) |
| drain-source margin | at least 50 mV in every transistor of the z- half (the z+ half is the same) |
| Z range at the binding swings | Z plus and minus its swing keeps both cascodes on Z 50 mV above Vdsat |
| cascode gate level | VCP at least 0.15 V above VSS and VCN at least 0.15 V below VDD, so that a bias device can hold it |

The binding swing of W is the port amplitude times R2/(w Leq), at the sine frequency for the middle code and at the wake frequency for every code, and Z swings W/beta. For the default target this is 92.5 mV at Z for the middle and top codes. The swings at the thd point (100 mV at the port) never enter a budget (DR13).

## Default design

From `gyrator size targets/grounded_inductor.toml` on 2026-12-25, on the tables of `gyrator tables` of the same day.

| figure | value |
|---|---|
| R2 | 10.000 kOhm |
| C2 | 1.500 pF |
| Cz | 34.5 fF |
| gm, middle code, tt | 89.23 uS |
| tail current | 7.5 uA a slice |
| tails and z- branches, top code | 60 uA |
| REF | 0.245 V, set by the tail at sf_cold |
| Z | 0.999 to 1.154 V over the corners |
| output length | 4 um |

| device | W (um, both units) | L (um) | nf a unit |
|---|---|---|---|
| tail | 14.68 | 1 | 1 |
| pair | 5.20 | 1 | 1 |
| mirror | 6.52 | 4 | 1 |
| ncascode | 9.66 | 4 | 1 |
| pmirror | 45.30 | 4 | 3 |
| pcascode | 148.60 | 4 | 10 |

| budget | worst at | value | limit | margin |
|---|---|---|---|---|
| Rz C2 | sf_hot, code 3 | 205.5 us | 100 us | 105.5 us |
| DC gain gm Rz | sf_hot, code 3 | 21080 | 10000 | 11080 |
| drain-source margin | ff_cold, code 3 (ZN output) | 0.100 V | 0.05 V | 0.05 V |
| Z range at the binding swings | fs_hot, code 1 | 0.127 V | 0.05 V | 0.077 V |
| cascode gate level | sf_cold (VCP) | 0.197 V | 0.15 V | 0.046 V |

With the same lengths and every current doubled, C2 is 3.001 pF and the least Rz C2 is 205.3 us, against 205.5 us at 1.500 pF (DR10).

The middle and top codes at each corner follow. gm moves from 79 uS at 85 C to 105 uS at -40 C at the middle code, because the bias currents are held equal at every corner here. The constant-gm reference (cell:gm_reference) is what will hold gm over temperature.

| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | least margin (V) | device | Z range (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 89.2 | 643.8 | 988.1 | 57448 | 0.186 | pmir_z | 0.160 |
| tt | 3 | 177.3 | 163.6 | 251.1 | 29010 | 0.100 | pmir_z | 0.179 |
| tt_cold | 1 | 105.0 | 585.5 | 898.7 | 61501 | 0.137 | tail | 0.164 |
| tt_cold | 3 | 209.0 | 169.7 | 260.4 | 35469 | 0.100 | out_z | 0.178 |
| tt_hot | 1 | 79.6 | 618.5 | 949.3 | 49225 | 0.195 | pmir_z | 0.154 |
| tt_hot | 3 | 157.9 | 138.5 | 212.6 | 21876 | 0.100 | pmir_z | 0.178 |
| ss_cold | 1 | 104.1 | 584.8 | 897.6 | 60863 | 0.125 | tail | 0.147 |
| ss_cold | 3 | 207.1 | 168.6 | 258.8 | 34930 | 0.100 | out_z | 0.161 |
| ss_hot | 1 | 79.0 | 622.9 | 956.1 | 49190 | 0.195 | pmir_z | 0.137 |
| ss_hot | 3 | 156.7 | 139.9 | 214.7 | 21922 | 0.100 | pmir_z | 0.160 |
| ff_cold | 1 | 106.0 | 585.0 | 897.8 | 62014 | 0.149 | tail | 0.181 |
| ff_cold | 3 | 211.0 | 170.2 | 261.2 | 35908 | 0.100 | out_z | 0.195 |
| ff_hot | 1 | 80.2 | 611.7 | 938.9 | 49073 | 0.194 | pmir_z | 0.172 |
| ff_hot | 3 | 159.2 | 136.6 | 209.7 | 21747 | 0.100 | pmir_z | 0.195 |
| sf_cold | 1 | 104.7 | 588.9 | 903.9 | 61651 | 0.100 | tail | 0.192 |
| sf_cold | 3 | 208.3 | 171.1 | 262.6 | 35646 | 0.100 | out_z | 0.206 |
| sf_hot | 1 | 79.3 | 603.9 | 926.9 | 47918 | 0.195 | pmir_z | 0.182 |
| sf_hot | 3 | 157.4 | 133.9 | 205.5 | 21083 | 0.100 | pmir_z | 0.205 |
| fs_cold | 1 | 105.5 | 578.3 | 887.6 | 60999 | 0.174 | tail | 0.137 |
| fs_cold | 3 | 209.9 | 166.8 | 256.0 | 35023 | 0.100 | out_z | 0.150 |
| fs_hot | 1 | 79.8 | 624.9 | 959.1 | 49865 | 0.194 | pmir_z | 0.127 |
| fs_hot | 3 | 158.3 | 141.3 | 216.9 | 22372 | 0.100 | pmir_z | 0.150 |

With an lvt input pair the same target is refused: Z at REF (0.79 V) leaves the n cascode on Z 3 mV short of its room below at ss_hot, code 3, even with 8 um output devices (same run). That is a question for the buffer study, where the class AB buffer may hold Z elsewhere.

## Predictions against ngspice

`gyrator compare` (make compare) writes a deck of the sized transconductor as the view writer draws it, both Z output stages as the sizing counts them, and ideal bias: the tail gates from a replica carrying the design's tail current with its drain held at the tail's drain level, VCN, VCP and REF at the design's levels, and each Z held at the design's Z level by a voltage source. It runs an operating point at tt and at sf_cold for the middle and top codes. gm comes from a 1 mV step of INP, Rz from a 10 mV step of Z, and Cz from an .ac at 1 MHz. Each figure is compared with the tool's prediction at the same point. The bounds are 10% for gm, 30% for Rz and gm Rz, 40% for Cz, and 30 mV or a tenth of the direct value, whichever is more, for a margin. Each bound catches a factor of 2 or a swapped sign.

The figures below come from `gyrator compare` on 2026-12-25 on the default design above.

| corner | code | gm tool / direct (uS) | Rz tool / direct (Mohm) | gm Rz error | Cz tool / direct (fF) | largest margin error |
|---|---|---|---|---|---|---|
| tt | 1 | 89.23 / 86.87 (+2.7%) | 643.8 / 623.2 (+3.3%) | +6.1% | 34.5 / 53.0 (-34.9%) | pair, +23.8 mV |
| tt | 3 | 177.3 / 171.0 (+3.7%) | 163.7 / 161.2 (+1.5%) | +5.3% | 34.5 / 54.3 (-36.4%) | pair, +24.7 mV |
| sf_cold | 1 | 104.7 / 99.2 (+5.5%) | 588.9 / 579.4 (+1.6%) | +7.3% | 34.5 / 53.1 (-35.0%) | pair, +24.5 mV |
| sf_cold | 3 | 208.3 / 195.9 (+6.4%) | 171.1 / 173.1 (-1.1%) | +5.1% | 34.5 / 54.4 (-36.6%) | pair, +24.9 mV |

The margins that bind (ZN output and lower p devices at the top code, 0.100 V from the tool) read 0.095 to 0.103 V in ngspice. Three differences are known.

* The pair's margin reads about 25 mV high. The pair devices are 2.6 um wide and the tables' device 5 um, and at the same current the drawn pair needs about 14 mV less VSG at tt, so its source and VSD sit lower. The tables hold one finger width, and narrower fingers are not cross-checked. The same width effect is the larger part of gm reading 3 to 6% high.
* Cz reads about 35% low. The drain capacitances of the two cascodes in the deck add up to the tool's 34.5 fF (16.2 fF a unit of the p cascode and 0.8 fF a unit of the n cascode, from an operating point of the same deck at tt, code 1), but the node takes about 53 fF in the .ac, and where the rest comes from was not traced. C2 is therefore about 19 fF high, which puts Leq about 1.2% above the target. This stands as miss:sizing_cz in signoff/pending.
* Z is held by a source in the deck, at the level the placeholder buffer gives. The sized buffer will set it.

`tests/test_compare.py` runs the same comparison at tt on the tables that the tests build.
