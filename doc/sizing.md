# Sizing

`gyrator size TARGET` sizes the transconductor, its two Z output stages and the W buffer from the gm/ID tables (doc/gmid.md), chooses R2 and C2, places REF, and checks every budget these parts bear at all 11 corners and all four codes. It writes build/design/NAME.json, which the view writers and benches read, and a report beside it (NAME.txt) with each budget's worst corner and code and the figures of every corner and code. A target that no R2 and no shape can meet stops the tool with the closest attempt's failing budgets named, and build/design, build/spice, build/gds and build/lef are removed.

    gyrator size targets/grounded_inductor.toml      # size the default target
    gyrator compare                                   # the transconductor against ngspice (make compare)
    gyrator characterise                              # the fbvdba at every corner (make characterise, doc/fbvdba.md)

The gm reference and the code mirrors are sized after the fbvdba and then run in ngspice at every corner, and the fbvdba's budgets are checked again with their currents and levels (doc/gm_reference.md). The R2 array is not sized yet (sizing:target in signoff/pending). An lvt input pair (`--input pfet_01v8_lvt`) is refused, because its class AB buffer is not modelled (doc/fbvdba.md gives the study).

## Circuit

The transconductor is the core of doc/transconductor.md, and the whole cell is doc/fbvdba.md. CODE = c turns on c + 1 slices. Each Z output stage takes the core's Z-side output through an n cascode to Z, and mirrors the core's Y-side output into Z through a wide-swing p cascode mirror. The W buffer is a flipped voltage follower.

| device | role | model | L (um) | gm/ID aimed at, tt, middle code |
|---|---|---|---|---|
| tail | tail source of a slice | pfet_01v8 | 1 | 13 |
| pair | input pair device | pfet_01v8 | 1 | 12 |
| mirror | core diodes and outputs, the lower n device on Z | nfet_01v8 | n mirror length | 10 |
| ncascode | n cascode on Z | nfet_01v8 | n cascode length | 12 |
| pmirror | lower p mirror devices | pfet_01v8 | p mirror length | 12 |
| pcascode | p cascodes of the mirror | pfet_01v8 | p cascode length | 16 |
| follower | buffer, gate Z and source W | nfet_01v8 | 0.5 | 18 |
| shunt | buffer, sinks at W | nfet_01v8 | 0.5 | 16 |
| source | buffer, feeds node X, on the tail line | pfet_01v8 | the tail's | the tail's |

Every unit is drawn in whole fingers of 5 um, the width of the tables' device, and at least one. The kit's models are binned by width, and at L = 6 um a 7.57 um finger of pfet_01v8 shows four times the gds per um of a 5 um finger (a one-off ngspice-45 operating point at tt on 2026-12-25). A device narrower than two fingers therefore runs at a higher gm/ID than aimed at, and the budgets are taken at the drawn size.

The tail and the z- branches spend 40% of the target's supply current at the top code. The buffer idles at twice the largest peak port current of the binding benches (the wake drive at every code and the sine at the middle code), which is 8 uA at 10 mV, 2 MHz and the top code. Its source device hangs on the tail line, so it is drawn as a whole number of tails and its current is rounded up to that many tail currents.

## Search

R2 starts at the target's Req and steps down the E12 series (10, 8.2, 6.8, 5.6, 4.7, 3.9, 3.3, 2.7 and 2.2 kOhm for a 10 kOhm target). At each R2 the shapes below are tried in turn, and the first that holds every budget, with Rz C2 at 1.5 times its limit and the delay at 0.6 of its limit, is kept. A smaller R2 lowers the gain that Rz C2 needs and raises the delay that the port can bear, both in proportion, at the cost of the req stretch row.

| n mirror (um) | n cascode (um) | p mirror (um) | p cascode (um) |
|---|---|---|---|
| 1 | 2 | 1 | 2 |
| 1 | 3 | 1 | 4 |
| 1.5 | 3 | 1 | 4 |
| 1 | 4 | 1 | 6 |
| 1.5 | 4 | 1 | 6 |
| 1 | 6 | 1 | 8 |
| 2 | 4 | 1.5 | 6 |
| 2 | 6 | 1.5 | 8 |
| 3 | 6 | 2 | 8 |
| 4 | 8 | 3 | 8 |

The mirrors sit in the signal path, so their lengths set the delay. The two p cascodes cancel in it (the Y-side one puts a zero where the Z-side one puts a pole), so the p cascode can be long.

## Target

The target file is TOML. A field that is missing, not a number, outside its range or unknown stops the tool with the field named.

| field | meaning | range accepted |
|---|---|---|
| inductor.leq_uh | Leq at the middle code | 20 to 2000 uH |
| inductor.req_kohm | Req, the largest R2 tried | 1 to 50 kOhm |
| inductor.band_mhz | frequency up to which Leq holds | 0.1 to 20 MHz |
| supply.current_ua | supply current at the top code | 20 to 1000 uA |
| wake.time_us | wake-up time | 0.1 to 100 us |
| bench.port_mv | port amplitude of the binding benches | 1 to 100 mV |
| bench.sine_mhz | frequency of the sine bench, middle code | 0.01 to 20 MHz |
| bench.wake_mhz | frequency of the wake bench, every code | 0.01 to 20 MHz |

The band and the wake-up time are not yet read by any budget.

## Operating points

The devices are sized at tt for the middle code. Every budget is then checked at all 11 corners and four codes from operating points in the tables, with the bias currents held equal at every corner. gm is the pair's gm times the number of slices, times the mirror gains that the unequal drain voltages of the mirrors give. Rz is the n cascode's output resistance beside the p cascode's. REF is one value at every corner, placed at the highest level that leaves each tail 0.1 V above Vdsat at its worst corner. W sits at REF and Z one follower VGS above it, and REF comes down in 5 mV steps while Z lacks room above.

The buffer's figures come from its three devices. The loop through the shunt device holds the follower's current, so beta is gm/(gm + gmbs + gds) of the follower and Rw is 1/(gm + gmbs) of the follower divided by the loop gain gm(shunt) R(X). Its delay is C(W)/(gm + gmbs) of the follower, the bound without the loop. Its input capacitance is counted in Cz. C2 then follows from Leq = (R2 + Rw)(C2 + Cz)/(gm beta) at the middle code at tt.

The excess delay of the transconductor is the mean of its two paths to z-: the B side through XB and the n cascode, the A side through XA, the Y node and the p cascode on Z. Each node adds its capacitance over the conductance that drives it.

## Budgets

| budget | limit |
|---|---|
| Rz C2 (with Cz) | at least 100 us |
| DC gain gm Rz | at least 100 us times R2 over the target's Leq at that code |
| drain-source margin | at least 50 mV in every transistor of the z- half and its buffer (the z+ half is the same) |
| Z range at the binding swings | Z plus and minus W/beta keeps both cascodes on Z 50 mV above Vdsat |
| W range at the binding swings | at both peaks of W the follower and its source device keep 50 mV above Vdsat, and the follower sources no more than its quiescent current |
| Rw | at most 5% of R2 |
| excess delay | transconductor and buffer at most Leq/(6 R2), with the Leq of that corner and code |
| supply current | tails, z- branches and the buffer at each code, with the reference and mirrors taken at 20 uA until they are sized, at most the target's supply current |
| cascode gate level | VCP at least 0.15 V above VSS and VCN at least 0.15 V below VDD |

The binding swing of W is the port amplitude times R2/(w Leq), at the sine frequency for the middle code and at the wake frequency for every code. The shunt device may leave saturation at the low peak, because the loop raises its gate until it sinks the current. The W and Z ranges at the thd point (100 mV at the sine frequency, middle code) are printed beside the budgets and never stop the tool. Where the peak port current there exceeds the buffer's quiescent current, the report says so with both currents.

## Default design

From `gyrator size targets/grounded_inductor.toml` on 2026-12-25, on the tables of `gyrator tables` of the same day.

| figure | value |
|---|---|
| R2 | 5.6 kOhm, the largest of the series at which a shape holds every budget with its factor |
| C2 | 3.081 pF |
| Cz | 36.5 fF (cascode drains and the buffer's input) |
| gm, middle code, tt | 105.4 uS |
| tail current | 7.5 uA a slice |
| buffer current | 22.5 uA, three tails (15.9 uA asked) |
| REF | 0.265 V, set by the tail at sf_cold |
| Z | 0.912 to 1.050 V over the corners |
| lengths | n mirror 1 um, n cascode 3 um, p mirror 1 um, p cascode 4 um |

At 10 and 8.2 kOhm and at 6.8 kOhm no shape holds Rz C2 at 1.5 times its limit and the delay at 0.6 of its limit together. At 8.2 kOhm the shape with 1 um mirrors and a 4 um n cascode holds every budget itself (Rz C2 115 us, delay 1.31 ns against 1.76 ns) but not the factors (``sizing.place`` with each shape at 8.2 kOhm, a one-off script on 2026-12-25, before the buffer current was rounded to whole tails).

| budget | worst at | value | limit | margin |
|---|---|---|---|---|
| Rz C2 | sf_hot, code 3 | 189.3 us | 100 us | 89.33 us |
| DC gain gm Rz | sf_hot, code 3 | 1.123e+04 | 5600 | 5629 |
| drain-source margin (pmir_z) | ss_hot, code 3 | 0.1 V | 0.05 V | 0.05 V |
| Z range at the binding swings | fs_hot, code 1 | 0.2358 V | 0.05 V | 0.1858 V |
| W range at the binding swings | sf_hot, code 1 | 0.1812 V | 0.05 V | 0.1312 V |
| Rw | sf_hot, code 0 | 35.12 ohm | 280 ohm | 244.9 ohm |
| excess delay (Leq/(6 R2)) | fs_cold, code 3 | 1.455 ns | 2.512 ns | 1.056 ns |
| supply current (reference and mirrors at 20 uA) | tt, code 3 | 102.5 uA | 150 uA | 47.5 uA |
| cascode gate level (VCP above VSS) | sf_cold, code 3 | 0.1854 V | 0.15 V | 0.0354 V |

The middle and top codes at each corner follow, from the same run. gm moves with temperature at the middle code because the bias currents are held equal at every corner here. With the constant-gm reference it follows 1/Rb instead (doc/gm_reference.md).

| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | least margin (V) | device | Z range (V) | W range (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 105.4 | 194.3 | 605.8 | 20477 | 27.0 | 0.832 | 2.48 | 0.139 | shunt | 0.283 | 0.256 |
| tt | 3 | 208.6 | 64.5 | 201.0 | 13447 | 27.0 | 0.832 | 1.64 | 0.100 | pmir_z | 0.302 | 0.256 |
| tt_cold | 1 | 124.9 | 173.0 | 539.3 | 21608 | 21.2 | 0.834 | 2.21 | 0.138 | tail | 0.301 | 0.312 |
| tt_cold | 3 | 248.1 | 63.9 | 199.3 | 15862 | 21.2 | 0.834 | 1.46 | 0.100 | pmir_z | 0.315 | 0.312 |
| tt_hot | 1 | 93.8 | 201.8 | 629.1 | 18936 | 33.3 | 0.831 | 2.72 | 0.124 | shunt | 0.266 | 0.212 |
| tt_hot | 3 | 185.3 | 61.7 | 192.4 | 11436 | 33.3 | 0.831 | 1.80 | 0.100 | pmir_z | 0.289 | 0.212 |
| ss_cold | 1 | 123.8 | 173.4 | 540.7 | 21467 | 20.6 | 0.834 | 2.24 | 0.126 | tail | 0.280 | 0.330 |
| ss_cold | 3 | 246.0 | 63.8 | 198.9 | 15694 | 20.6 | 0.834 | 1.48 | 0.100 | pmir_z | 0.294 | 0.330 |
| ss_hot | 1 | 93.2 | 202.8 | 632.3 | 18892 | 32.1 | 0.831 | 2.76 | 0.123 | shunt | 0.245 | 0.231 |
| ss_hot | 3 | 184.0 | 61.8 | 192.8 | 11379 | 32.1 | 0.831 | 1.83 | 0.100 | pmir_z | 0.268 | 0.231 |
| ff_cold | 1 | 126.1 | 172.4 | 537.7 | 21739 | 21.8 | 0.833 | 2.18 | 0.149 | tail | 0.321 | 0.294 |
| ff_cold | 3 | 250.3 | 63.9 | 199.2 | 15993 | 21.8 | 0.833 | 1.43 | 0.100 | pmir_z | 0.335 | 0.294 |
| ff_hot | 1 | 94.6 | 200.3 | 624.6 | 18943 | 34.7 | 0.830 | 2.68 | 0.125 | shunt | 0.287 | 0.194 |
| ff_hot | 3 | 186.7 | 61.4 | 191.6 | 11470 | 34.7 | 0.830 | 1.77 | 0.100 | pmir_z | 0.310 | 0.194 |
| sf_cold | 1 | 124.7 | 172.7 | 538.5 | 21532 | 21.8 | 0.834 | 2.22 | 0.100 | tail | 0.331 | 0.281 |
| sf_cold | 3 | 247.5 | 63.9 | 199.1 | 15806 | 21.8 | 0.834 | 1.46 | 0.100 | pmir_z | 0.344 | 0.281 |
| sf_hot | 1 | 93.6 | 199.2 | 621.2 | 18659 | 35.1 | 0.830 | 2.73 | 0.124 | shunt | 0.295 | 0.181 |
| sf_hot | 3 | 184.9 | 60.7 | 189.3 | 11229 | 35.1 | 0.830 | 1.80 | 0.100 | pmir_z | 0.319 | 0.181 |
| fs_cold | 1 | 125.4 | 172.9 | 539.1 | 21677 | 20.7 | 0.834 | 2.21 | 0.157 | shunt | 0.271 | 0.343 |
| fs_cold | 3 | 249.1 | 63.8 | 198.8 | 15888 | 20.7 | 0.834 | 1.46 | 0.100 | pmir_z | 0.285 | 0.343 |
| fs_hot | 1 | 94.0 | 203.3 | 633.7 | 19105 | 31.9 | 0.831 | 2.72 | 0.124 | shunt | 0.236 | 0.243 |
| fs_hot | 3 | 185.7 | 62.3 | 194.2 | 11568 | 31.9 | 0.831 | 1.79 | 0.100 | pmir_z | 0.259 | 0.243 |

## Predictions against ngspice

`gyrator compare` (make compare) writes a deck of the sized transconductor as the view writer draws it, both Z output stages, and ideal bias: the tail gates from a replica carrying the design's tail current with its drain held at the tail's drain level, VCN, VCP and REF at the design's levels, and each Z held at the design's level by a source. It reads gm, Rz, the cascodes' part of Cz, the delay of the z- current at 1 MHz and the drain-source margin of every device, and fails when one is off the tool's prediction by more than its bound (gm 10%, Rz and gm Rz 30%, Cz and the delay 40%, a margin 30 mV or a tenth).

The figures below come from `gyrator compare` on 2026-12-25 on the default design above.

| corner | code | figure | tool | direct | error | limit | result |
|---|---|---|---|---|---|---|---|
| tt | 1 | gm | 105.4 uS | 103.8 uS | +1.5% | 10% | pass |
| tt | 1 | rz | 194.7 Mohm | 204.7 Mohm | -4.9% | 30% | pass |
| tt | 1 | gain | 2.052e+04  | 2.125e+04  | -3.4% | 30% | pass |
| tt | 1 | cz | 30.31 fF | 47.92 fF | -36.7% | 40% | pass |
| tt | 1 | delay | 2.476 ns | 3.273 ns | -24.3% | 40% | pass |
| tt | 3 | gm | 208.6 uS | 204.5 uS | +2.0% | 10% | pass |
| tt | 3 | rz | 64.62 Mohm | 71.5 Mohm | -9.6% | 30% | pass |
| tt | 3 | gain | 1.348e+04  | 1.462e+04  | -7.8% | 30% | pass |
| tt | 3 | cz | 30.75 fF | 48.87 fF | -37.1% | 40% | pass |
| tt | 3 | delay | 1.635 ns | 2.261 ns | -27.7% | 40% | pass |
| sf_cold | 1 | gm | 124.7 uS | 122.2 uS | +2.0% | 10% | pass |
| sf_cold | 1 | rz | 173 Mohm | 187.2 Mohm | -7.6% | 30% | pass |
| sf_cold | 1 | gain | 2.157e+04  | 2.287e+04  | -5.7% | 30% | pass |
| sf_cold | 1 | cz | 31.03 fF | 47.94 fF | -35.3% | 40% | pass |
| sf_cold | 1 | delay | 2.211 ns | 2.951 ns | -25.1% | 40% | pass |
| sf_cold | 3 | gm | 247.5 uS | 241.6 uS | +2.4% | 10% | pass |
| sf_cold | 3 | rz | 63.95 Mohm | 73.02 Mohm | -12.4% | 30% | pass |
| sf_cold | 3 | gain | 1.583e+04  | 1.765e+04  | -10.3% | 30% | pass |
| sf_cold | 3 | cz | 31.48 fF | 48.84 fF | -35.5% | 40% | pass |
| sf_cold | 3 | delay | 1.454 ns | 2.034 ns | -28.5% | 40% | pass |

Two differences are known. Cz reads about 36% low (miss:sizing_cz): the tool counts cdd and the drain junction of the two cascodes, and where the rest comes from is not traced. The delay reads 24 to 29% low (miss:sizing_delay): the node phases of the .ac put the missing part on the A side, past the Y node, and it is not traced further. Both bounds only catch a factor of 2.

`tests/test_compare.py` runs the same comparison at tt on the tables that the tests build.
