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

From `gyrator size targets/grounded_inductor.toml` (make) on 2026-12-25. The target asks for Leq of 200 uH at the middle code, Req of 10 kohm, a band of 2 MHz, 150 uA of supply and a wake-up of 2 us. A target is refused when Leq at the middle code leaves the target's Leq by more than 25% at any of the 11 corners, with nominal passives and the bias cells' own currents (doc/sizing.md).

| part | value |
|---|---|
| R2 | 4.7 kohm: four res_xhigh_po_0p35 segments of 0.35 by 2.585 um in parallel from W to IN |
| C2 | 3.694 pF: one cap_mim_m3_1, 42.83 um square, from Z (top plate) to VSS |
| tail | 7.5 uA a slice; each slice also carries 7.5 uA in its z- branch |
| W buffer | 22.5 uA |
| reference | 1.875 uA a branch aimed at; the bias run reads 1.94 uA, and 18.9 uA for the reference and its mirrors together, at tt |

gm at tt from the tool, each code: 53.1, 105.3, 157.1 and 208.6 uS.

## Results

The table is from `signoff run signoff/grounded_inductor.toml` on 2026-12-25 on two cores (taskset -c 0,1), on the working tree committed as a0299b5, taken from its spec/values.csv. Every row ran on the schematic, because the block has no layout yet. Resistors and capacitors were typical in every run.

| corner | leq_mid (uH) | leq_ratio | leq_band (MHz) | idd (uA) | ioff (nA) | req (kohm, stretch) |
|---|---|---|---|---|---|---|
| tt | 204.8 | 3.924 | 7.58 | 101.0 | 0.20 | 5.18 |
| tt_cold | 195.2 | 3.942 | 7.58 | 85.3 | 0.19 | 5.19 |
| tt_hot | 217.3 | 3.913 | 7.45 | 109.2 | 0.78 | 5.17 |
| ss_cold | 190.4 | 3.945 | 7.70 | 89.1 | 0.19 | 5.19 |
| ss_hot | 211.2 | 3.915 | 7.56 | 114.3 | 0.72 | 5.17 |
| ff_cold | 200.6 | 3.937 | 7.47 | 81.6 | 0.19 | 5.20 |
| ff_hot | 223.9 | 3.911 | 7.34 | 104.3 | 0.87 | 5.17 |
| sf_cold | 197.5 | 3.939 | 7.52 | 85.1 | 0.19 | 5.19 |
| sf_hot | 218.9 | 3.911 | 7.40 | 109.1 | 0.96 | 5.17 |
| fs_cold | 193.2 | 3.944 | 7.66 | 85.6 | 0.19 | 5.20 |
| fs_hot | 215.8 | 3.915 | 7.50 | 109.4 | 0.70 | 5.17 |
| limit | 150 to 250 | at least 3.5 | at least 2 | at most 150 | at most 200 | 8 to 12 |
| least margin | 26.1 (ff_hot) | 0.411 (ff_hot) | 5.34 (ff_hot) | 35.7 (ss_hot) | 199.0 (sf_hot) | missed by 2.83 (ss_hot) |

Under mismatch (mc_leq_mid, 40 fixed-seed samples at tt), Leq at the middle code runs from 187.5 to 234.8 uH, every sample inside the row's window, with a mean of 204.0 uH and a sigma of 10.3 uH (5.0%). The sizing's budget is a sigma of 3%. R2 is four segments chosen by hand, and the mirrors that set gm are not sized for mismatch yet, so that budget stays open (sizing:target in signoff/pending).

The sigma was split among its sources by a one-off study on 2026-12-25, which ran the same 40 seeds with the sign-off's deck header, read each device's threshold shift and the branch currents of each sample, and regressed the relative change of Leq on them. Its 40 values of Leq match those of the sign-off sample by sample.

| source | devices | share of the Leq variance |
|---|---|---|
| reference current | XMP2A to XMP2D against XMP1, and XMN1A,B against XMN2A,B, in gm_reference | 0.48 |
| copy of the reference into the tails | XMT1A,B and XMT2A,B of the transconductor against XMTAILP, and XMTAILNA to D against XMN2A,B | 0.41 |
| the two together (they share XMN2A,B) | | 0.75 |
| R2 (2.3% for the four segments) | XR2_1 to XR2_4 | 0.22 |
| output mirrors, each | XMZN/XMNB, XMYN/XMNA, XMPO/XMPD | 0.04 to 0.05 |
| input pair, beta, C2 | | 0.00 |

Leq goes as R2 to the power 1.03 and as the tail current to the power -0.78. A sigma of 3% therefore needs the tail current's sigma brought from 5.6% to about 2% and R2's from 2.3% to about 1.5%, which takes larger reference and tail-mirror devices and more R2 segments.

Req misses its stretch row because the sizing took R2 = 4.7 kohm, the largest value at which every budget, the loop margins among them, holds with its design factor (doc/sizing.md). Leq rises from cold to hot in the benches, while the tool predicts the opposite, because ngspice leaves out the temperature coefficient of res_xhigh_po's body (miss:r2_tc_ngspice). The rows wake, leq_methods, mc_wake, thd and noise have no bench yet.

The fault c2_halved, C2 drawn at half its area by a patch on the view writer, is caught by the leq_mid row on the schematic at 96.4 to 113.3 uH in the same run.

![port impedance at tt](figures/port_impedance.png)

![Leq against frequency at tt](figures/leq_band.png)

## Checks against the tool

`gyrator characterise` runs benches/ac.sp and benches/dc.sp on the same netlists at tt, and dc again at ff and 85 C. It holds the fitted Leq against (R2 + Rw)(C2 + Cz)/(gm beta) with the fbvdba's own figures from its characterisation, the supply current against the tool's branch currents with the bias run's currents, and the off current against the tool's summed leakage of the two bias cells. From `gyrator characterise --corners tt` on 2026-12-25:

| figure | corner | bench | tool or hand law | error | bound |
|---|---|---|---|---|---|
| Leq, middle code | tt | 204.8 uH | 204.1 uH | +0.3% | 10% |
| supply current, top code | tt | 101.0 uA | 101.9 uA | -0.9% | 10% |
| off current, largest code | ff_hot | 0.874 nA | 0.705 nA | +24.1% | 40% |

The off current of the bench holds the fbvdba's devices as well, which the tool's sum leaves out.

## Benches

| bench | analysis | figures |
|---|---|---|
| benches/ac.sp | .op and .ac from 10 kHz to 20 MHz at each code, 1 A into IN | leq_mid_uh, leq_ratio, leq_band_mhz, req_kohm, rs_ohm, Leq of each code |
| benches/dc.sp | .op at each code with EN high, and with EN low | idd_ua, ioff_na (each the largest over the codes), the DC levels of IN, Z and W at the middle code |

The decks drive REF from build/benches/levels.sp, which `make views` writes from the design. Each writes its vectors into its run folder, and `gyrator post ac` or `gyrator post dc` reads them. The admittance is fitted from 10 kHz to 2 MHz to Y = 1/Rp + 1/(Rs + s L), and the 10% band edge is interpolated in log frequency between the two points around it. A figure that cannot be computed, or a sweep that ends short of 20 MHz, voids the run. With `signoff sim signoff/grounded_inductor.toml BENCH --corner tt --schematic` on two cores (taskset -c 0,1, 2026-12-25), one corner of ac takes 4.5 s and of dc 4.9 s, and the 40 samples of ac 77 s. The whole signoff run named under Results took 3 min 36 s.
