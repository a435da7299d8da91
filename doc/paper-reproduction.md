# Paper reproduction

Before the real block is measured, the tool's equations and its measurement code are checked against the FB-VDBA paper (Active Tunable Lossy Inductance Simulation Using Single Fully Balanced Voltage Differencing Buffered Amplifier, sections III to VII) with an ideal FB-VDBA. The ideal FB-VDBA contains controlled sources only and is written by the project's netlist writer (`gyrator study`, make study) to study/paper/fbvdba_ideal.spice. It is used in the study decks of study/paper and never in a signed-off cell, and the view writer refuses a signed-off cell that holds an ideal element.

## Ideal FB-VDBA

| port | function |
|---|---|
| P, N | inputs, drawing no current |
| ZP | current output, +gm (V(P) - V(N)) out of the pin |
| ZN | current output, -gm (V(P) - V(N)) out of the pin |
| WP, WN | voltage outputs, copies of V(ZP) and V(ZN) |

The subcircuit parameter gm sets the transconductance.

## Equations

`gyrator.paper.equations` holds the grounded parallel simulator (Req = R2, Leq = R2 C2/gm), the floating series simulator (Req = 1/gm, Leq = R1 C1/gm), both with the non-ideal gains alpha and beta of section IV, the parasitic models of section V (Rw+, Rw-, Rz-) for both simulators, the block's own budget Leq = (R2 + Rw)(C2 + Cz)/(gm beta), and the pole frequency and Q of the low-pass filter of section VII.

## Floating simulator

The copy of the paper in the project lacks the drawing of the floating simulator, so its connection was derived here from equations (3) and (15). Terminal 1 is on P and ZN, terminal 2 is on ZP, R1 runs from WP to N, and C1 from N to terminal 1. Node N then sits at (V2 + s R1 C1 V1)/(1 + s R1 C1), and the current into terminal 2 is gm (V2 - V1)/(1 + s R1 C1), which is a series Req = 1/gm and Leq = R1 C1/gm between the terminals as seen from terminal 2. The current into terminal 1 carries an extra s C1 (V1 - V2)/(1 + s R1 C1), so the simulator is not reciprocal. It serves the filter, whose input is driven by a voltage source, and the impedance seen from terminal 2 with terminal 1 grounded, which is how the paper states equation (6).

## Results

The figures below come from `gyrator paper` (make paper), run on 2026-12-25 with ngspice-45. The same figures are held to their limits by tests/test_paper.py.

| example | figure | reproduced | paper | limit |
|---|---|---|---|---|
| low-pass filter, gm 0.5 mA/V, R1 1 kohm, C1 0.1 nF, CLP 50 pF | pole frequency at -90 degrees | 1.592 MHz | 1.58 MHz | within 1% of 1.58 MHz |
| | Q, gain at the pole over the DC gain | 1.000 | 1 | within 2% |
| grounded, 1 kohm parallel to 0.2 mH, 1 MHz | phase by .ac | 38.51 degrees | about 38 degrees | 38.5 within 1 degree |
| | phase by transient, 80 mV peak | 38.51 degrees | | 38.5 within 1 degree |
| | Leq by admittance fit, by transient | 200.000 uH, 200.003 uH | 0.2 mH | within 1% of each other |
| floating, 2 kohm in series with 0.2 mH, 1 MHz | phase | 32.14 degrees | about 31 degrees | printed only |

The transient drives IN with a 1 MHz sine current of 102.2 uA peak and no DC part, which gives 80 mV peak at the port, and takes amplitude and phase over the last five of twelve periods.

## Tuning points

The table is printed by `gyrator paper` and is a comparison, never a pass mark. The paper's figures at 0.2 and 0.3 mA/V do not follow from its own equations (16) and (17).

| gm (mA/V) | fp equations (MHz) | fp simulated (MHz) | fp paper (MHz) | Q equations | Q simulated | Q paper |
|---|---|---|---|---|---|---|
| 0.2 | 1.007 | 1.007 | 1.00 | 0.632 | 0.632 | 0.65 |
| 0.3 | 1.233 | 1.233 | 1.30 | 0.775 | 0.775 | 0.82 |
| 0.5 | 1.592 | 1.592 | 1.58 | 1.000 | 1.000 | 1.00 |
| 1 | 2.251 | 2.251 | 2.25 | 1.414 | 1.414 | 1.41 |

## Measurements

`gyrator.measure` is the measurement code of the benches of the real block. Y is always the current into IN over the voltage from IN to REF, and Leq = -1/(w Im Y) in every method.

| function | figure |
|---|---|
| fit_admittance | Rp, Rs and L of Y = 1/Rp + 1/(Rs + sL), least squares from 10 kHz to 2 MHz, refused when the rms misfit exceeds 2% |
| leq_pointwise, leq_band | Leq(f), and the highest frequency up to which Leq stays within 10% of its 10 kHz value |
| transient_admittance, transient_leq | amplitude and phase of port voltage and current over whole periods |
| wake_time | end of the first 2 MHz period after which every period stays within 5% of a settled value taken from a separate .ac, or the simulated length when that never happens or the operating point draws less than the liveness floor |
| thd_pct | THD over whole periods |
| largest, least | the extreme over the codes, with its code |

Each was compared with a hand calculation in ngspice by `pytest -s tests/test_measure.py -k ngspice`, run on 2026-12-25.

| comparison | result | hand value | limit |
|---|---|---|---|
| fit of 10 kohm parallel to 2 ohm plus 200 uH | Rp, Rs and L within 2e-9 | 10 kohm, 2 ohm, 200 uH | 1% |
| transient Leq of the same port at 1 MHz | 200.0012 uH | 200.0005 uH, L + Rs^2/(w^2 L) | 1% |
| wake-up of a port whose impedance decays with a time constant of 0.5 us | 1.809 us | 1.5 us, three time constants | one period, 0.5 us |
| THD of a source with 1% second and 0.5% third harmonic | 1.1180% | 1.1180% | 0.1 point |

The wake-up figure lies 0.31 us late, within the one period that the detector's window of one period allows.
