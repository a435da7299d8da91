# Sizing

`gyrator size TARGET` sizes the transconductor, its two Z output stages and the W buffer from the gm/ID tables (doc/gmid.md), chooses R2 and C2, places REF, and checks every budget these parts bear at all 11 corners and all four codes. It writes build/design/NAME.json, which the view writers and benches read, and a report beside it (NAME.txt) with each budget's worst corner and code and the figures of every corner and code. A target that no R2 and no shape can meet stops the tool with the closest attempt's failing budgets named. A refused target (a malformed field, a value out of range, or no design) removes what it would have written and nothing else: its own NAME.json and NAME.txt (or the --out file and its report), and the views in build/spice, build/gds and build/lef when build/views.json names its design. Views whose stamp is missing or garbled are removed as well, because no later step could tell whose they are. A target whose name cannot be read owns no design file. Views written from another design, other targets' designs and any other file stay, and a name must be a plain file name.

    .venv/bin/gyrator size targets/grounded_inductor.toml   # size the default target
    .venv/bin/gyrator compare                              # the transconductor against ngspice (make compare)
    .venv/bin/gyrator characterise                         # the fbvdba at every corner (make characterise, doc/fbvdba.md)

The gm reference and the code mirrors are sized after the fbvdba and then run in ngspice at every corner, and the fbvdba's budgets are checked again with their currents and levels (doc/gm_reference.md). R2 is drawn as equal res_xhigh_po_0p35 segments in parallel and C2 as one square cap_mim_m3_1, their sizes taken from a calibration run of two sizes of each at tt. The count of R2's segments and the scales of the devices that set the tail current follow from the mismatch and wake-up budgets (Mismatch, Wake-up). The block that these parts make up is described in doc/grounded_inductor.md. An lvt input pair (`--input pfet_01v8_lvt`) is refused, because its class AB buffer is not modelled (doc/fbvdba.md gives the study).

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
| 1 | 2 | 1 | 1 |
| 1 | 3 | 1 | 1 |
| 1 | 4 | 1 | 1 |
| 1.5 | 4 | 1 | 1 |
| 1 | 6 | 1 | 1 |
| 1 | 4 | 1.5 | 1 |
| 1 | 6 | 1.5 | 1 |
| 1 | 4 | 1 | 1.5 |
| 1 | 6 | 1.5 | 1.5 |
| 2 | 6 | 1.5 | 1.5 |
| 2 | 6 | 2 | 2 |

The mirrors sit in the signal path, so their lengths set the delay. The p cascode is kept short, because the capacitance at its source node is the second pole of the Z stage's diode loop (design review DR17). The 4 to 8 um p cascodes of the first design left that loop with -60 degrees at tt.

`gyrator size` tells each stage on stderr as it runs, and each attempt of the search with the number of budgets it holds. The report ends with the time of each stage. For the default target on two cores (`taskset -c 0,1 .venv/bin/gyrator size targets/grounded_inductor.toml`, 2026-12-25, at commit 4935d12), the search tried 45 points, at about 3.5 s each:

| stage | time (s) |
|---|---|
| tables (loading the 11 corners) | 9.0 |
| sizing search | 158.2 |
| the same lengths at twice the current | 3.6 |
| reference, mirrors and Rb | 6.0 |
| bias run at each corner | 29.1 |
| budgets with the bias cells' own currents | 37.2 |
| off current | 0.5 |
| total | 243.6 |

## Stability

Each shape gets the least capacitors, on a 5 fF step, that lift the diode loop and the W buffer loop to their aim at every code at tt: a cap_mim_m3_1 from Y to VDD in each Z stage (CY) and one from X to VSS in each W buffer (CX), drawn square from the kit's 2 fF/um2 and 0.15 um of edge growth. A shape that needs more than 1 pF fails the compensation capacitor budget. The loops are then estimated at every corner and code, each as real poles and a delay, and each margin must be at least 45 degrees.

| loop | gain | poles | delay |
|---|---|---|---|
| diode | gm of the p mirror over the conductance at Y | Y, and the p cascode's source node (its gm over the mirror's drain, its own gate-source and junction capacitance) | 0.4 of the source node's time constant |
| W buffer | gm of the shunt device over the conductance at W, times gm of the follower over the conductance at X | W (with R2 and 50 fF of wiring), and X | none |
| port | gm beta Rz | Rz (C2 + Cz), and (R2 + Rw) with 1 pF and the pair's gates at IN | the excess delay |

The delay of the diode loop is fitted to the Tian probe of `gyrator characterise`: at tt, code 1, with CY at 0, 100 and 210 fF, the two poles alone read 17, 9 and 6 degrees above the probe, a lag that grows with frequency as a delay does, and with the delay the estimate falls within 2 degrees of the probe (one-off runs of the loop bench on 2026-12-25). The buffer loop's estimate reads about 7 degrees above the probe (68.5 against 61.6 at tt, code 1, in the run of `gyrator characterise` given in doc/fbvdba.md), so its aim is 68 degrees in place of 60. The constant-gm reference has a positive loop whose gain must stay under 1 at DC, so that it never crosses unity. It is estimated from the tables at every point of the bias run, as gm of the wide device P2 degenerated by Rb over gm of the diode P1.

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

The band is not yet read by any budget.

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
| phase margin of the diode, buffer and port loops | at least 45 degrees (Stability) |
| compensation capacitor | CY and CX at most 1 pF each |
| reference loop gain | under 1 at every point of the bias run |
| Leq at the middle code | within 25% of the target's Leq at each of the 11 corners, with nominal passives and the bias run's own currents; the passive corners are reported beside it |
| wake-up time | the estimate at most 0.8 of the target's wake time at every corner and code (Wake-up) |

The binding swing of W is the port amplitude times R2/(w Leq), at the sine frequency for the middle code and at the wake frequency for every code. The shunt device may leave saturation at the low peak, because the loop raises its gate until it sinks the current. The W and Z ranges at the thd point (100 mV at the sine frequency, middle code) are printed beside the budgets and never stop the tool. Where the peak port current there exceeds the buffer's quiescent current, the report says so with both currents.

## Mismatch

The sigma of Leq at the middle code must be at most 3% over the 40 fixed-seed samples at tt. The kit's mismatch of the fets is a threshold shift only, sw_mm_vth0 over the square root of the device's area (times a shape of W and L for the nfet), and that of res_xhigh_po is sw_mm over the square root of the body's area. The tool reads these coefficients from the kit's model files and adds the sources of the sigma as squares, each a threshold sigma times its sensitivity from the tables at tt.

| source | sensitivity of ln Leq to one device's threshold |
|---|---|
| R2 | one segment's sigma over the square root of the count, as a share |
| reference, P1 and P2 | x/Vden, Vden = I2 Rb (1 + eta) + 1/(gm/ID)2 - 1/(gm/ID)1 |
| reference, N1 and N2 | x (gm/ID)n/((gm/ID)1 Vden), and for N2 also x (gm/ID)n through the tail line |
| tail line and tails | x (gm/ID) of the device |
| Rb | x I2 Rb/Vden times Rb's sigma, which the kit does not model (miss:rb_mismatch_model) |
| output mirrors | half of x(mirror) (gm/ID) of each mirror device, z- half only |

x is d ln gm/d ln I of the pair, x(mirror) that of the mirror device, and eta is P2's gmbs/gm. For the default design at tt they are 0.78, 0.79 for the n mirror and 0.67 for the p mirror (`gyrator size` of 2026-12-26).

The current-setting devices are drawn at two scales. The reference's scale covers P1, P2, N1 and N2 and every copy of PG or NG (TAILN, VCNP and VCPP), because a copy keeps its diode's current density only at its diode's size. The tail's scale covers what hangs on VBW: the tails, the tail line's diode TAILP, the comparison device CBP beside it and the W buffer's source. At scale s a unit is drawn at s times the width and length of its unit in s fingers, so it keeps its density. In the design file reference.pfet and reference.nfet carry the reference's scale, and transconductor.tail and buffer.source the tail's.

The gate area on PG, NG and VBW grows as the square of the two scales, and the wake-up time with it, whereas R2 and the output mirrors sit on no slow line. R2 is drawn as 4 to 32 segments, and its sigma falls as one over the count while its area grows as the count squared (32 um2 at 12 segments of 4.7 kOhm). A longer output mirror lowers the mirrors' share, so every shape of the search that holds every budget with its design factors at the chosen R2 is a candidate too. The tool tries each pair of scales from 1 to 4 with each candidate shape, and at each pair takes the fewest R2 segments whose sum holds 3%, with R2 alone held to a third of it. Of the pairs that hold 3% it keeps the one with the least wake-up estimate, then the fewest segments. This is the estimate that the wake-up budget judges right after the mismatch stage (Wake-up), the largest over every corner and code with the design's reference current, so a target is refused for its wake-up time only when no pair that holds 3% meets it. The estimate is taken only for the pairs that hold 3%. A target that no pair meets is refused with the least sum. The report gives every pair's sum and the estimate of each pair that holds it, and says what kept each other shape from being a candidate.

For the default target `gyrator size` on 2026-12-26 took the reference at 3, the tail at 2 and 12 segments, a sum of 2.81% of which the output mirrors give 1.92% and the tail line's p units 1.31%. At 4.7 kOhm only the shapes with 1 um mirrors are candidates, because the longer mirrors leave the delay at 0.72 to 0.88 of its limit, past its design factor of 0.6, or past the limit itself. The pairs that hold 3% in that run were these:

| reference | tail | R2 segments | sum (%) | wake-up estimate (us) |
|---|---|---|---|---|
| 3 | 2 | 12 | 2.81 | 1.240 |
| 2 | 3 | 24 | 2.98 | 1.251 |
| 3 | 3 | 12 | 2.64 | 1.369 |
| 2 | 4 | 16 | 2.96 | 1.759 |
| 3 | 4 | 12 | 2.57 | 1.869 |
| 4 | 2 | 12 | 2.66 | 1.930 |
| 4 | 3 | 12 | 2.48 | 1.930 |
| 4 | 4 | 12 | 2.41 | 2.023 |

Both scales at 2 read 3.12% even with 32 segments. At 3 x 2, 24 and 32 segments would give 2.72% and 2.70%.

`gyrator spread` holds the tool's sigma against that of the 40 samples of a signoff run (spec/values.csv) within 35%, and make check runs it after signoff. The design with both scales at 3 and 12 segments, a sum of 2.64%, read 2.42% over the samples of its signoff run (doc/grounded_inductor.md gives the sources and the same sum against the samples at scales 1 and 2).

## Wake-up

The wake-up time is the time from EN to the end of the first lock-in period of the wake bench after which |Z| at the wake frequency stays within 5% of its settled value. `gyrator size` estimates it at every corner and code from the tables and the drawn gate areas, and the estimate must stay within 0.8 of the target's wake.time_us. The start-up leg joins PG and NG within a few tens of ns, and the reference's current is taken to come within a factor of e of its value in one time constant of its slow mode. Its copies then pull the bias lines from their rails. The holds let go once SU is low, CB is high (VBW near its level) and VOK is high (VCP below the VOK inverter's switching level), and the port loop closes. The estimate is the sum of the first four parts below, but at least the reference's settling plus the lock-in period.

| part | estimate |
|---|---|
| reference | the slower root of (1 + s tau_p)(1 + s tau_n) = A, with tau_p the gate capacitance on PG over gm of P1, tau_n that on NG over gm of N2, and A the reference's loop gain at DC |
| slowest line | the gate charge that moves VBW or VCN from its rail to its level, or VCP from VDD to VOK's switching level after VCPP has lifted NL, over the current of the copies that pull it (TAILN for VBW, VCNP for VCN, the VCP copies for VCP) |
| loop | b(tau) with tau = (C2 + Cz)/(gm beta) |
| lock-in | one period T of the wake frequency |
| reference settled (the least) | b(tau) of the reference's slow mode |

A share of |Z| that decays from its full value with tau is seen by one lock-in period as k = tau (1 - exp(-T/tau))/T of it, so b(tau) = tau ln(k/0.05) is the time until that share is inside the band, and zero where k is under 0.05. The loop starts from its full error, because |Z| is far from its settled value while W is held at REF.

VCP's line ends at the VOK inverter's switching level, the VCP at which its two switch devices carry equal current with VOK at half the supply (0.62 to 0.74 V over the corners), because the holds let go there and VCP's further fall holds nothing up. A VCP level at or above the switching level would keep the holds on, and the estimate then fails. The gate loads are counted from the drawn rows of both bias cells, with the fbvdba's devices on the lines: the tails of the slices that are on and the z- buffer's source on VBW, the z- stage's n cascodes on VCN and its p cascodes on VCP. A copy carries its diode's current over the diode's units. Every device is taken at VDS = VGS, but for the self-cascode stacks, which sit in triode and are taken at 50 mV, and a device longer than the tables' 8 um is taken at 8 um with the same area. The gate charge is cgg integrated from the rail to the end level, and the capacitances of PG and NG are cgg at the level.

The estimate is checked twice. Right after the mismatch stage it is taken with the design's reference current at every corner, so a short target is refused before the bias run (a target of 0.2 us is refused with "infeasible target: wake-up time ..."). After the bias run it is taken again with each corner's own reference current, VBW, VCN and VCP, and that is the budget in the report. `sizing.wake.against_bench` compares the largest estimate over the codes at tt with the wake bench's largest wake_us over the codes, and they must agree within a factor of 1.45 either way, which catches an estimate twice too long or half as long from where it reads now.

The form was checked on 2026-12-26 against the wake deck of the signoff run on the tree of commit b81d37b, at all 11 corners for codes 0 and 3 and at every code at tt. Each deck was run with and without its 1 uA drive and the undriven V(IN, REF) was subtracted from the driven one, so that the lock-in reads |Z| alone and not IN's own drift after the holds let go. For the default design the bias run of `gyrator size` on 2026-12-26 gives these, each corner at its slowest code, against the largest time of the runs at that corner:

| corner | code | reference (ns) | slowest line | line (ns) | loop (ns) | total (us) | runs (us) | total over runs |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 257 | VCP | 265 | 101 | 1.123 | 0.825 | 1.36 |
| tt_cold | 0 | 239 | VCP | 297 | 74 | 1.110 | 1.050 | 1.06 |
| tt_hot | 0 | 284 | VCN | 261 | 124 | 1.170 | 1.000 | 1.17 |
| ss_cold | 0 | 227 | VCP | 285 | 75 | 1.086 | 1.125 | 0.97 |
| ss_hot | 0 | 270 | VCN | 256 | 126 | 1.152 | 0.875 | 1.32 |
| ff_cold | 0 | 252 | VCP | 312 | 73 | 1.136 | 0.900 | 1.26 |
| ff_hot | 0 | 301 | VCP | 270 | 123 | 1.193 | 1.025 | 1.16 |
| sf_cold | 0 | 239 | VCP | 304 | 74 | 1.118 | 1.075 | 1.04 |
| sf_hot | 0 | 285 | VCP | 258 | 125 | 1.168 | 1.000 | 1.17 |
| fs_cold | 0 | 238 | VCP | 292 | 73 | 1.103 | 1.025 | 1.08 |
| fs_hot | 0 | 283 | VCN | 264 | 124 | 1.172 | 1.000 | 1.17 |

The largest, 1.193 us at ff_hot, holds the limit of 1.6 us for the default target's 2 us. The design factor of 0.8 covers the lowest read, 0.97 at ss_cold, which is also the slowest corner of the runs. The estimate reads high at 27 and 85 C, where NG reaches its level within 50 ns of EN and runs past it while PG sits 100 to 180 mV below its own. The copies then pull at full current or more from the start, and the holds let go 134 to 263 ns after EN. At -40 C NG is still 27 to 60 mV short 50 ns after EN, the lines wait for it, and the holds let go 304 to 546 ns after EN. The one time constant of the reference ahead of the lines matches the cold corners and is not spent at the warm ones. At tt the estimate of the tool's point, 1.134 us, reads 1.33 of the wake bench (0.850 us at code 0, a signoff sim at tt on the working tree of commit b81d37b, 2026-12-26), and the comparison within 1.45 catches an estimate twice too long (2.66) and one half as long (0.67).

## Default design

From `gyrator size targets/grounded_inductor.toml` on 2026-12-25, on the tables of `gyrator tables` of the same day.

| figure | value |
|---|---|
| R2 | 4.7 kOhm, the largest of the series at which a shape holds every budget with its factor |
| C2 | 3.694 pF |
| Cz | 15.0 fF (cascode drains and the buffer's input) |
| CY, CX | 110 fF, 40 fF |
| gm, middle code, tt | 105.3 uS |
| tail current | 7.5 uA a slice |
| buffer current | 22.5 uA, three tails (15.9 uA asked) |
| REF | 0.265 V, set by the tail at sf_cold |
| Z | 0.912 to 1.050 V over the corners |
| lengths | n mirror 1 um, n cascode 2 um, p mirror 1 um, p cascode 1 um |

At 10 and 8.2 kOhm no shape holds every budget: the port loop with 1 pF at IN, the delay or Rz C2 fails. At 6.8 and 5.6 kOhm some shapes hold every budget, but none holds Rz C2 at 1.5 times its limit and the delay at 0.6 of its limit together (at 5.6 kOhm the first shape reads 1.29 and 0.63 times its limit). These come from ``sizing.search.place`` with each shape at each R2, a one-off script on 2026-12-25. R2 came down from 5.6 kOhm in the first design, whose long p cascodes gave the Rz that a larger R2 needs.

| budget | worst at | value | limit | margin |
|---|---|---|---|---|
| Rz C2 | fs_hot, code 3 | 153.5 us | 100 us | 53.49 us |
| DC gain gm Rz | ss_hot, code 3 | 7633 | 4700 | 2933 |
| drain-source margin (out_z) | fs_cold, code 3 | 0.1 V | 0.05 V | 0.05 V |
| Z range at the binding swings | fs_hot, code 1 | 0.2471 V | 0.05 V | 0.1971 V |
| W range at the binding swings | sf_hot, code 1 | 0.1884 V | 0.05 V | 0.1384 V |
| Rw | sf_hot, code 0 | 35.12 ohm | 235 ohm | 199.9 ohm |
| excess delay (Leq/(6 R2)) | fs_cold, code 3 | 1.589 ns | 2.99 ns | 1.401 ns |
| supply current (reference and mirrors at 20 uA) | tt, code 3 | 102.5 uA | 150 uA | 47.5 uA |
| cascode gate level (VCP above VSS) | sf_cold, code 3 | 0.2054 V | 0.15 V | 0.05539 V |
| phase margin of the diode loop | sf_cold, code 0 | 58.39 deg | 45 deg | 13.39 deg |
| phase margin of the buffer loop | fs_cold, code 0 | 66.35 deg | 45 deg | 21.35 deg |
| phase margin of the port loop | ff_cold, code 3 | 69.49 deg | 45 deg | 24.49 deg |
| compensation capacitor (Y or X) | tt, code 1 | 110 fF | 1000 fF | 890 fF |

The middle and top codes at each corner follow, from the same run. gm moves with temperature at the middle code because the bias currents are held equal at every corner here. With the constant-gm reference it follows 1/Rb instead (doc/gm_reference.md).

| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | least margin (V) | device | Z range (V) | W range (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 105.3 | 126.7 | 470.0 | 13344 | 27.0 | 0.832 | 2.75 | 0.139 | shunt | 0.293 | 0.264 |
| tt | 3 | 208.6 | 42.9 | 159.1 | 8946 | 27.0 | 0.832 | 1.80 | 0.100 | out_z | 0.313 | 0.264 |
| tt_cold | 1 | 124.8 | 114.6 | 425.0 | 14304 | 21.2 | 0.834 | 2.43 | 0.138 | tail | 0.311 | 0.320 |
| tt_cold | 3 | 248.1 | 42.3 | 156.9 | 10496 | 21.2 | 0.834 | 1.59 | 0.100 | out_z | 0.326 | 0.320 |
| tt_hot | 1 | 93.8 | 131.3 | 487.1 | 12316 | 33.3 | 0.831 | 3.03 | 0.124 | shunt | 0.277 | 0.220 |
| tt_hot | 3 | 185.3 | 41.8 | 154.9 | 7739 | 33.3 | 0.831 | 1.97 | 0.100 | out_z | 0.301 | 0.220 |
| ss_cold | 1 | 123.7 | 114.5 | 424.6 | 14160 | 20.6 | 0.834 | 2.46 | 0.126 | tail | 0.290 | 0.337 |
| ss_cold | 3 | 246.0 | 42.0 | 155.8 | 10330 | 20.6 | 0.834 | 1.61 | 0.100 | out_z | 0.305 | 0.337 |
| ss_hot | 1 | 93.1 | 131.1 | 486.4 | 12207 | 32.1 | 0.831 | 3.07 | 0.123 | shunt | 0.256 | 0.238 |
| ss_hot | 3 | 184.0 | 41.5 | 153.8 | 7633 | 32.1 | 0.831 | 1.99 | 0.100 | out_z | 0.280 | 0.238 |
| ff_cold | 1 | 126.0 | 114.6 | 425.2 | 14442 | 21.8 | 0.833 | 2.40 | 0.149 | tail | 0.331 | 0.302 |
| ff_cold | 3 | 250.3 | 42.5 | 157.7 | 10640 | 21.8 | 0.833 | 1.57 | 0.100 | out_z | 0.347 | 0.302 |
| ff_hot | 1 | 94.5 | 131.3 | 486.9 | 12403 | 34.7 | 0.830 | 3.00 | 0.125 | shunt | 0.298 | 0.201 |
| ff_hot | 3 | 186.7 | 42.0 | 155.6 | 7832 | 34.7 | 0.830 | 1.94 | 0.100 | out_z | 0.322 | 0.201 |
| sf_cold | 1 | 124.6 | 115.3 | 427.5 | 14359 | 21.8 | 0.834 | 2.43 | 0.100 | tail | 0.341 | 0.288 |
| sf_cold | 3 | 247.5 | 42.7 | 158.4 | 10570 | 21.8 | 0.834 | 1.59 | 0.100 | out_z | 0.356 | 0.288 |
| sf_hot | 1 | 93.6 | 131.6 | 487.9 | 12312 | 35.1 | 0.830 | 3.03 | 0.124 | shunt | 0.307 | 0.188 |
| sf_hot | 3 | 184.9 | 41.9 | 155.3 | 7744 | 35.1 | 0.830 | 1.97 | 0.100 | out_z | 0.331 | 0.188 |
| fs_cold | 1 | 125.3 | 113.7 | 421.5 | 14239 | 20.7 | 0.834 | 2.43 | 0.154 | out_z | 0.281 | 0.351 |
| fs_cold | 3 | 249.1 | 41.7 | 154.8 | 10398 | 20.7 | 0.834 | 1.59 | 0.100 | out_z | 0.296 | 0.351 |
| fs_hot | 1 | 93.9 | 130.4 | 483.7 | 12252 | 31.9 | 0.831 | 3.04 | 0.124 | shunt | 0.247 | 0.251 |
| fs_hot | 3 | 185.7 | 41.4 | 153.5 | 7685 | 31.9 | 0.831 | 1.97 | 0.100 | out_z | 0.271 | 0.251 |

## Predictions against ngspice

`gyrator compare` (make compare) writes a deck of the sized transconductor as the view writer draws it, both Z output stages, and ideal bias: the tail gates from a replica carrying the design's tail current with its drain held at the tail's drain level, VCN, VCP and REF at the design's levels, and each Z held at the design's level by a source. It reads gm, Rz, the cascodes' part of Cz, the delay of the z- current at 1 MHz and the drain-source margin of every device, and fails when one is off the tool's prediction by more than its bound (gm 10%, Rz and gm Rz 30%, Cz and the delay 40%, a margin 30 mV or a tenth).

The figures below come from `gyrator compare` on 2026-12-25 on the default design above.

| corner | code | figure | tool | direct | error | limit | result |
|---|---|---|---|---|---|---|---|
| tt | 1 | gm | 105.3 uS | 103.8 uS | +1.5% | 10% | pass |
| tt | 1 | rz | 126.7 Mohm | 132.2 Mohm | -4.1% | 30% | pass |
| tt | 1 | gain | 1.334e+04  | 1.372e+04  | -2.7% | 30% | pass |
| tt | 1 | cz | 8.016 fF | 14.52 fF | -44.8% | 40% | FAIL, listed |
| tt | 1 | delay | 2.744 ns | 3.39 ns | -19.1% | 40% | pass |
| tt | 3 | gm | 208.6 uS | 204.7 uS | +1.9% | 10% | pass |
| tt | 3 | rz | 42.88 Mohm | 46.49 Mohm | -7.8% | 30% | pass |
| tt | 3 | gain | 8945  | 9518  | -6.0% | 30% | pass |
| tt | 3 | cz | 8.048 fF | 14.68 fF | -45.2% | 40% | FAIL, listed |
| tt | 3 | delay | 1.787 ns | 2.309 ns | -22.6% | 40% | pass |
| sf_cold | 1 | gm | 124.6 uS | 122.2 uS | +2.0% | 10% | pass |
| sf_cold | 1 | rz | 115.3 Mohm | 124.2 Mohm | -7.2% | 30% | pass |
| sf_cold | 1 | gain | 1.436e+04  | 1.517e+04  | -5.3% | 30% | pass |
| sf_cold | 1 | cz | 8.216 fF | 14.65 fF | -43.9% | 40% | FAIL, listed |
| sf_cold | 1 | delay | 2.425 ns | 3.035 ns | -20.1% | 40% | pass |
| sf_cold | 3 | gm | 247.5 uS | 241.9 uS | +2.3% | 10% | pass |
| sf_cold | 3 | rz | 42.71 Mohm | 48.19 Mohm | -11.4% | 30% | pass |
| sf_cold | 3 | gain | 1.057e+04  | 1.166e+04  | -9.3% | 30% | pass |
| sf_cold | 3 | cz | 8.248 fF | 14.78 fF | -44.2% | 40% | FAIL, listed |
| sf_cold | 3 | delay | 1.585 ns | 2.069 ns | -23.4% | 40% | pass |

Two differences are known. Cz reads 44 to 45% low (miss:sizing_cz), past the 40% bound, and `gyrator compare` prints those rows as a listed miss that does not stop it: the tool counts cdd and the drain junction of the two cascodes. The part it misses is about 0.12 fF per um of cascode width in both designs, which points at the gate-drain overlap, but it is not traced further. The delay reads 19 to 23% low (miss:sizing_delay): the node phases of the .ac put the missing part on the A side, past the Y node, and it is not traced further. The delay's bound only catches a factor of 2.

`tests/test_compare.py` runs the same comparison at tt on the tables that the tests build.
