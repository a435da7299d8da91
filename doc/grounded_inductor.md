# grounded_inductor

The block is a grounded parallel lossy inductor between IN and REF. One fbvdba (doc/fbvdba.md) senses IN on its non-inverting input, its z- current charges C2 at Z, its W- buffer copies Z to W, and R2 closes the loop from W back to IN. The gm reference and the code mirrors (doc/gm_reference.md) bias it, and CODE1 and CODE0 switch on one to four transconductor slices. The port admittance is

    Y = 1/Req + 1/(Rs + s Leq),   Leq = (R2 + Rw)(C2 + Cz)/(gm beta),   Req close to R2

where Rw is the buffer's output resistance, Cz the capacitance at Z, beta the buffer's gain and Rs = R2/(gm Rz) the series loss. The z+ half of the fbvdba is held off by ties in the top cell (VCNP, ZP and WP to VSS, VCPP and VBWP to VDD).

The block is a netlist so far (spice/grounded_inductor.spice, written by `make views`), with the drawn cells transconductor, gm_reference and bias_mirrors taken from their own netlists. Its layout is a later issue.

## Ports

| port | direction | function |
|---|---|---|
| IN | inout | inductor terminal |
| REF | input | DC level of IN, 0.265 V for the default design, from a low-impedance source; it carries no DC current |
| EN | input | enable, asserted high; low turns every branch off |
| CODE1, CODE0 | input | bias code 0 to 3; code c turns on c + 1 slices, so Leq falls as the code rises |
| VDD, VSS | supply | 1.8 V and ground |

At DC the block is nearly a short from IN to REF, with a gain of several thousand from IN to Z. IN may only be AC-coupled or loaded by a circuit that leaves its DC level to the block, and every bench feeds it from a current source with no DC part.

The results hold at 1.8 V. At 1.62 V and -40 C the wake-up exceeds 2 us at every process corner, by `signoff sim signoff/grounded_inductor.toml wake --schematic --at vdd=1.62` on the tree of 6f50844 (study:crossings).

The W- buffer carries the whole port current, so the peak current into IN must stay below the buffer's quiescent current, 18.6 uA at ff_cold to 25.6 uA at ss_hot, above which the block no longer acts as an inductor. At ff_cold, Leq from the phase of a 1 MHz sine stays within 2.4% of the .ac figure up to 19 uA peak at codes 1 and 3 and more than doubles at 20 uA. The currents are from an .op of the schematic at every corner, and the Leq figures from 1 MHz sine transients at tt and ff_cold, both outside the benches, on the tree of 6f50844.

## Sized values

From `gyrator size targets/grounded_inductor.toml` (make) on 2026-12-26. The target asks for Leq of 200 uH at the middle code, Req of 10 kohm, a band of 2 MHz, 150 uA of supply and a wake-up of 2 us. A target is refused when Leq at the middle code leaves the target's Leq by more than 25% at any of the 11 corners, with nominal passives and the bias cells' own currents, when no pair of scales holds the sigma of Leq to 3%, or when the wake-up estimate exceeds its budget (doc/sizing.md).

| part | value |
|---|---|
| R2 | 4.7 kohm: twelve res_xhigh_po_0p35 segments of 0.35 by 7.675 um in parallel from W to IN |
| C2 | 3.694 pF: one cap_mim_m3_1, 42.83 um square, from Z (top plate) to VSS |
| tail | 7.5 uA a slice, in two units of 10 by 2 um (two 5 um fingers); each slice also carries 7.5 uA in its z- branch |
| W buffer | 22.5 uA |
| reference | 1.875 uA a branch aimed at, P1 and P2 in 15 by 3 um units and N1 and N2 in 15 by 6 um units |
| drawn cells | transconductor 2072 um2, gm_reference 118.1 by 93.2 um, bias_mirrors 118.1 by 166.0 um (32672 um2 together) |

gm at tt from the tool, each code: 53.1, 105.3, 157.1 and 208.6 uS.

The sizing's sources of the sigma of Leq at the middle code (doc/sizing.md, Mismatch) sum to 2.81%, with the reference at three times a pair finger and the tail line at twice a tail unit, the pair of scales with the least settling time on PG, NG and VBW that holds 3%:

| source | devices | sigma (%) |
|---|---|---|
| R2 | 12 segments in parallel | 0.82 |
| reference, p | P1 against 4 units of P2 | 1.01 |
| reference, n | N1 against N2 | 0.85 |
| tail line, n | 4 TAILN copies | 0.28 |
| tail line, p | 4 tail units against TAILP | 1.31 |
| Rb | 12 segments in series, no mismatch in the kit's model | 0.00 |
| output mirrors | MZN, MYN and MPO against their diodes | 1.92 |

## Results

The table is from `signoff run signoff/grounded_inductor.toml` on 2026-12-26 on eight cores, on the tree committed as 9046f56, taken from its spec/values.csv. Every row ran on the schematic, because the block has no layout yet. Resistors and capacitors were typical in every run. ioff is the sum of the currents drawn from VDD, REF and the three logic pins with EN low.

| corner | leq_mid (uH) | leq_ratio | leq_band (MHz) | idd (uA) | ioff (nA) | wake (us) | req (kohm, stretch) |
|---|---|---|---|---|---|---|---|
| tt | 204.6 | 3.924 | 7.51 | 103.8 | 1.06 | 0.850 | 5.16 |
| tt_cold | 192.7 | 3.941 | 7.58 | 88.8 | 0.24 | 1.050 | 5.18 |
| tt_hot | 217.8 | 3.913 | 7.38 | 112.1 | 8.58 | 1.000 | 5.16 |
| ss_cold | 187.1 | 3.944 | 7.72 | 93.1 | 0.23 | 1.125 | 5.18 |
| ss_hot | 211.1 | 3.915 | 7.50 | 117.5 | 5.97 | 0.975 | 5.16 |
| ff_cold | 198.9 | 3.937 | 7.44 | 84.6 | 0.25 | 0.950 | 5.19 |
| ff_hot | 225.2 | 3.910 | 7.25 | 106.7 | 12.45 | 1.025 | 5.16 |
| sf_cold | 194.2 | 3.938 | 7.55 | 88.7 | 0.27 | 1.075 | 5.18 |
| sf_hot | 218.8 | 3.911 | 7.35 | 112.0 | 16.40 | 1.000 | 5.16 |
| fs_cold | 191.4 | 3.943 | 7.61 | 88.9 | 0.23 | 0.975 | 5.18 |
| fs_hot | 216.9 | 3.914 | 7.40 | 112.1 | 4.62 | 1.000 | 5.16 |
| limit | 150 to 250 | at least 3.5 | at least 2 | at most 150 | at most 200 | at most 2 | 8 to 12 |
| least margin | 24.8 (ff_hot) | 0.410 (ff_hot) | 5.25 (ff_hot) | 32.5 (ss_hot) | 183.6 (sf_hot) | 0.875 (ss_cold) | missed by 2.84 (ss_hot) |

Most of the off current at hot corners is drawn from REF: while EN is low, W is held at REF and the W- buffer's shunt device sits at a gate voltage of REF in weak inversion (11.5 nA at ff_hot, 15.3 nA at sf_hot, miss:w_hold_ref_leak). VDD supplies about 1 nA.

Under mismatch (mc_leq_mid, 40 fixed-seed samples at tt), Leq at the middle code runs from 192.8 uH (sample 9) to 217.5 uH (sample 16), every sample inside the row's window, with a mean of 206.1 uH and a sigma of 2.36% of the mean. The row mc_leq_mid_sigma of signoff/grounded_inductor.toml holds that sigma to the sizing's budget of 3%. `gyrator spread` reads the sizing's 2.81% as 18.9% above the samples, within its bound of 35%. The block wakes in 0.825 us in 29 of the 40 samples and in 0.850 us in the other 11 (mc_wake).

The same sum at three designs with one scale for both lines, from the sizing's own functions (sizing.mismatch.gains, units and sources) in a one-off script on the search's result of 2026-12-26, against the 40 samples of `signoff sim signoff/grounded_inductor.toml ac --corner tt --schematic --samples 40` on the same day (the second and third on netlists edited to the scale and count given):

| current-setting devices | R2 segments | sizing (%) | samples (%) |
|---|---|---|---|
| at a pair finger | 4 | 5.79 | 5.0 |
| at twice a pair finger | 12 | 3.21 | 2.94 |
| at three times a pair finger | 12 | 2.64 | 2.43 |

A one-off regression on the first design, with the same seeds, had split its variance into the reference current and its copy into the tails (0.75), R2 (0.22) and each output mirror (0.04 to 0.05). The output mirrors are now the largest source, and they are sized by the search for the delay and the loops: at 4.7 kohm the shapes with longer output mirrors miss the delay's design factor, so the mismatch stage cannot buy the sigma there. Rb is n+ diffusion, for which the kit models no mismatch, so its share reads zero both in the sizing and in the samples (miss:rb_mismatch_model).

Req misses its stretch row because the sizing took R2 = 4.7 kohm, the largest value at which every budget, the loop margins among them, holds with its design factor (doc/sizing.md). Leq rises from cold to hot in the benches, while the tool predicts the opposite, because ngspice leaves out the temperature coefficient of res_xhigh_po's body (miss:r2_tc_ngspice). The rows leq_methods, thd and noise have no bench yet.

The fault c2_halved, C2 drawn at half its area by a patch on the view writer, is caught by the leq_mid row on the schematic at 94.8 to 114.1 uH in the same run. The fault startup_dead, a patch that ties the gate of the start-up device ST to VSS, is caught by the wake row at 5 us (the length of the run) at all 11 corners: the EN-high operating point still finds the running reference, so the row fails because \|Z\| never settles.

![port impedance at tt](figures/port_impedance.png)

![Leq against frequency at tt](figures/leq_band.png)

## Wake-up

After EN rises the reference starts, and until it runs and VBW and VCP are near their levels, the bias cells hold W at REF and bring Z down from VDD to about one follower VGS above REF (doc/gm_reference.md). The holds then release and the loop settles. wake_us is the end of the first one-period window at 2 MHz after which every window stays within 5% of the settled \|Z\|, so the figure includes up to one period (0.5 us) after the port has settled. \|Z\| is taken from the difference of two transients driven at +1 uA and -1 uA, because after the holds release IN moves by itself by up to 60 mV, against 1 to 4 mV from the drive, and a single run reads that drift as \|Z\| (design review E1). In the run above the slowest corner is ss_cold at code 3, 1.125 us, a margin of 0.875 us on the 2 us row. At the cold corners the top code is the slowest, and at tt code 0. The plot is \|Z\| at 2 MHz against the end of the window after EN at tt, each code over its own settled value, from the same run.

![wake-up at tt](figures/wake.png)

Each EN rise dumps the charge of C2 from VDD down to its precharge level, 2.9 to 3.9 pC and 300 to 363 uA at its peak, into REF, so REF must come from a low-impedance source: with 1 kohm in series with REF it rises by 0.19 V and W and IN reach 0.43 V, though the wake figure does not change (design review H4). The holds are weaker than the plan asks in two cases, both listed in signoff/pending: on a supply ramp with EN tied high, Z is not lifted and W and IN fall to 0 V while W is held, and with the drawn cells extracted the wake-up after the ramp exceeds 2 us at the cold corners (miss:ramp_w_hold), and the precharge leaves Z 100 to 120 mV under its level, so that with 127 pF at IN or 100 pF of coupling IN rings between 0.245 and 0.285 V after the holds release (miss:hold_handover).

## Checks against the tool

`gyrator characterise` runs benches/ac.sp and benches/dc.sp on the same netlists at tt, and dc again at ff and 85 C. It holds the fitted Leq against (R2 + Rw)(C2 + Cz)/(gm beta) with the fbvdba's own figures from its characterisation, the supply current against the tool's branch currents with the bias run's currents, and the off current against the tool's summed leakage of the two bias cells and of the W- buffer's shunt that REF feeds. From `make characterise-full` on the tree of commit 9046f56 (doc/runs/characterise.md):

| figure | corner | bench | tool or hand law | error | bound |
|---|---|---|---|---|---|
| Leq, middle code | tt | 204.6 uH | 204.1 uH | +0.2% | 10% |
| supply current, top code | tt | 103.8 uA | 104.6 uA | -0.8% | 10% |
| off current, largest code | ff_hot | 12.45 nA | 12.32 nA | +1.0% | 40% |

The off current of the bench holds the fbvdba's other devices as well, which the tool's sum leaves out. `gyrator characterise-bias` holds the wake bench at tt against a hand sum and the sizing's estimate (doc/gm_reference.md, Characterisation).

## Benches

| bench | analysis | figures |
|---|---|---|
| benches/ac.sp | .ac from 10 kHz to 20 MHz at each code, 1 A into IN | leq_mid_uh, leq_ratio, leq_band_mhz, req_kohm, rs_ohm, Leq of each code |
| benches/dc.sp | .op at each code with EN high, and with EN low | idd_ua, ioff_na (each the largest over the codes, ioff from VDD, REF and the logic pins), ioff_vdd_na, ioff_ref_na, the DC levels of IN, Z and W at the middle code, IN with EN low |
| benches/wake.sp | at each code, .op and .ac at 2 MHz around the EN-high point, then two 5 us transients from the EN-low point with EN rising at 50 ns and +1 uA and -1 uA at 2 MHz into IN | wake_us (largest over the codes), each code's figure and settled \|Z\| |
| benches/wake_mid.sp | the same at the middle code, for the mismatch samples | wake_us, the settled \|Z\| |

The decks drive REF from build/benches/levels.sp, which `make views` writes from the design. Every deck clamps IN to the rails with two junction diodes of no capacitance, which carry no current inside the rails and remove a false operating point with IN near 1e7 V, where the body expression of res_xhigh_po turns negative (design review M6, W2). It keeps ngspice's own order of Newton, gmin stepping and source stepping, resets before each analysis, and sets IN to REF as the operating point's first guess; with source stepping alone most corners fell back to a transient operating point once the bias cells gained their holds. Each deck writes its vectors into its run folder, and `gyrator post ac`, `dc`, `wake` or `wake_mid` reads them. The admittance is fitted from 10 kHz to 2 MHz to Y = 1/Rp + 1/(Rs + s L), and the 10% band edge is interpolated in log frequency between the two points around it. For the wake-up figure a one-period lock-in at 2 MHz slides in 25 ns steps over the difference of the two transients, and the settled \|Z\| comes from the .ac. An EN-high point that draws less than 10 uA, or a \|Z\| that never settles, prints wake_us as the length of the run (5 us), so the row fails with a number. A figure that cannot be computed, a sweep that ends short of 20 MHz, or an EN-high point with IN more than 50 mV from REF voids the run. The transient's 5 ns step reads every code within one 25 ns slide of a 0.2 ns step with reltol=1e-4 at tt and ss_cold. A 0.2 ns step at the default reltol strays by 100 ns at ss_cold, code 0, where the port dips to the band's edge just after the holds release. With `taskset -c 0,1` on a loaded machine (2026-12-26), one corner of wake takes 21 s and the 40 samples of wake_mid 122 s.
