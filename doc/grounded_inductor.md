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

## Sized values

From `gyrator size targets/grounded_inductor.toml` (make) on 2026-12-26. The target asks for Leq of 200 uH at the middle code, Req of 10 kohm, a band of 2 MHz, 150 uA of supply and a wake-up of 2 us. A target is refused when Leq at the middle code leaves the target's Leq by more than 25% at any of the 11 corners, with nominal passives and the bias cells' own currents, or when no scale of the current-setting devices holds the sigma of Leq to 3% (doc/sizing.md).

| part | value |
|---|---|
| R2 | 4.7 kohm: twelve res_xhigh_po_0p35 segments of 0.35 by 7.675 um in parallel from W to IN |
| C2 | 3.694 pF: one cap_mim_m3_1, 42.83 um square, from Z (top plate) to VSS |
| tail | 7.5 uA a slice, in two units of 15 by 3 um (three 5 um fingers); each slice also carries 7.5 uA in its z- branch |
| W buffer | 22.5 uA |
| reference | 1.875 uA a branch aimed at, P1 and P2 in 15 by 3 um units and N1 and N2 in 15 by 6 um units; the bias run reads 1.91 uA, and 18.9 uA for the reference and its mirrors together, at tt |
| drawn cells | transconductor 105.7 by 39.2 um, gm_reference 156.9 by 76.4 um, bias_mirrors 156.9 by 119.0 um (34785 um2 together) |

gm at tt from the tool, each code: 53.1, 105.3, 157.1 and 208.6 uS.

The sizing's sources of the sigma of Leq at the middle code (doc/sizing.md, Mismatch) sum to 2.64%:

| source | devices | sigma (%) |
|---|---|---|
| R2 | 12 segments in parallel | 0.82 |
| reference, p | P1 against 4 units of P2 | 1.01 |
| reference, n | N1 against N2 | 0.85 |
| tail line, n | 4 TAILN copies | 0.28 |
| tail line, p | 4 tail units against TAILP | 0.87 |
| Rb | 12 segments in series, no mismatch in the kit's model | 0.00 |
| output mirrors | MZN, MYN and MPO against their diodes | 1.92 |

## Results

The table is from `signoff run signoff/grounded_inductor.toml` on 2026-12-26 on eight cores, on the tree committed as 4b72d24, taken from its spec/values.csv. Every row ran on the schematic, because the block has no layout yet. Resistors and capacitors were typical in every run.

| corner | leq_mid (uH) | leq_ratio | leq_band (MHz) | idd (uA) | ioff (nA) | req (kohm, stretch) |
|---|---|---|---|---|---|---|
| tt | 203.0 | 3.923 | 7.57 | 101.1 | 0.21 | 5.17 |
| tt_cold | 190.9 | 3.940 | 7.65 | 86.9 | 0.19 | 5.19 |
| tt_hot | 216.4 | 3.913 | 7.40 | 109.0 | 0.86 | 5.16 |
| ss_cold | 185.3 | 3.944 | 7.80 | 91.1 | 0.19 | 5.18 |
| ss_hot | 209.7 | 3.914 | 7.53 | 114.4 | 0.78 | 5.16 |
| ff_cold | 197.2 | 3.947 | 7.50 | 82.7 | 0.19 | 5.19 |
| ff_hot | 223.8 | 3.910 | 7.28 | 103.7 | 0.97 | 5.17 |
| sf_cold | 192.2 | 3.937 | 7.62 | 86.7 | 0.19 | 5.19 |
| sf_hot | 217.2 | 3.911 | 7.38 | 109.0 | 1.09 | 5.16 |
| fs_cold | 189.8 | 3.943 | 7.68 | 87.0 | 0.19 | 5.19 |
| fs_hot | 215.6 | 3.914 | 7.42 | 108.9 | 0.74 | 5.16 |
| limit | 150 to 250 | at least 3.5 | at least 2 | at most 150 | at most 200 | 8 to 12 |
| least margin | 26.2 (ff_hot) | 0.410 (ff_hot) | 5.28 (ff_hot) | 35.6 (ss_hot) | 198.9 (sf_hot) | missed by 2.84 (ss_hot) |

Under mismatch (mc_leq_mid, 40 fixed-seed samples at tt), Leq at the middle code runs from 195.1 uH (sample 10) to 216.7 uH (sample 19), every sample inside the row's window, with a mean of 203.0 uH and a sigma of 2.42% of the mean. The row mc_leq_mid_sigma of signoff/grounded_inductor.toml holds that sigma to the sizing's budget of 3%. `gyrator spread` reads the sizing's 2.64% as 9.3% above the samples, within its bound of 35%.

The same sum at three designs, from the sizing's own functions (sizing.mismatch.gains, units and sources) in a one-off script on the search's result of 2026-12-26, against the 40 samples of `signoff sim signoff/grounded_inductor.toml ac --corner tt --schematic --samples 40` on the same day (the second and third on netlists edited by hand to the scale and count given):

| current-setting devices | R2 segments | sizing (%) | samples (%) |
|---|---|---|---|
| at a pair finger | 4 | 5.79 | 5.0 |
| at twice a pair finger | 12 | 3.21 | 2.94 |
| at three times a pair finger | 12 | 2.64 | 2.43 |

A one-off regression on the first design, with the same seeds, had split its variance into the reference current and its copy into the tails (0.75), R2 (0.22) and each output mirror (0.04 to 0.05). The output mirrors are now the largest source, and they are sized by the search for the delay and the loops, not for mismatch. Rb is n+ diffusion, for which the kit models no mismatch, so its share reads zero both in the sizing and in the samples (miss:rb_mismatch_model). Drawing the current-setting devices three times wider and longer at the same currents puts nine times the gate capacitance on PG and NG, and the reference now starts in up to 1.78 us (miss:wake_headroom, doc/gm_reference.md).

Req misses its stretch row because the sizing took R2 = 4.7 kohm, the largest value at which every budget, the loop margins among them, holds with its design factor (doc/sizing.md). Leq rises from cold to hot in the benches, while the tool predicts the opposite, because ngspice leaves out the temperature coefficient of res_xhigh_po's body (miss:r2_tc_ngspice). The rows wake, leq_methods, mc_wake, thd and noise have no bench yet.

The fault c2_halved, C2 drawn at half its area by a patch on the view writer, is caught by the leq_mid row on the schematic at 93.8 to 113.3 uH in the same run.

![port impedance at tt](figures/port_impedance.png)

![Leq against frequency at tt](figures/leq_band.png)

## Checks against the tool

`gyrator characterise` runs benches/ac.sp and benches/dc.sp on the same netlists at tt, and dc again at ff and 85 C. It holds the fitted Leq against (R2 + Rw)(C2 + Cz)/(gm beta) with the fbvdba's own figures from its characterisation, the supply current against the tool's branch currents with the bias run's currents, and the off current against the tool's summed leakage of the two bias cells. From `gyrator characterise --corners tt,ss_cold,fs_cold` on 2026-12-26, on the tree of commit 4b72d24:

| figure | corner | bench | tool or hand law | error | bound |
|---|---|---|---|---|---|
| Leq, middle code | tt | 203.0 uH | 204.1 uH | -0.5% | 10% |
| supply current, top code | tt | 101.1 uA | 102.0 uA | -0.9% | 10% |
| off current, largest code | ff_hot | 0.973 nA | 0.811 nA | +19.9% | 40% |

The off current of the bench holds the fbvdba's devices as well, which the tool's sum leaves out.

## Benches

| bench | analysis | figures |
|---|---|---|
| benches/ac.sp | .op and .ac from 10 kHz to 20 MHz at each code, 1 A into IN | leq_mid_uh, leq_ratio, leq_band_mhz, req_kohm, rs_ohm, Leq of each code |
| benches/dc.sp | .op at each code with EN high, and with EN low | idd_ua, ioff_na (each the largest over the codes), the DC levels of IN, Z and W at the middle code |

The decks drive REF from build/benches/levels.sp, which `make views` writes from the design, and find their operating point by source stepping, because gmin stepping led some mismatch samples to a false operating point with IN near 1e7 V, where the body expression of res_xhigh_po turns negative (design review M6). Each writes its vectors into its run folder, and `gyrator post ac` or `gyrator post dc` reads them. The admittance is fitted from 10 kHz to 2 MHz to Y = 1/Rp + 1/(Rs + s L), and the 10% band edge is interpolated in log frequency between the two points around it. A figure that cannot be computed, or a sweep that ends short of 20 MHz, voids the run. With `signoff sim signoff/grounded_inductor.toml BENCH --corner tt --schematic` on two cores (taskset -c 0,1, 2026-12-26, on the tree of commit 6a88dbe), one corner of ac takes 4.9 s and of dc 4.0 s, and the 40 samples of ac 92 s. The whole signoff run inside the `.ci/run` of commit 752ad85 on two cores took 243 s.
