Design review table
===================

Every finding on the plan and on the project's own changes has a row here: the failing case, its severity, the fix (or the reason there is none) and the test or run that covers it. DR1 to DR16 are the findings of the plan's design review (Design review of the grounded inductor plan, sections DR1 to DR16). R1 and R2 are the two cases of the second review of the plan, written up below the table. S1 to S8 are findings on the sizing step, and V1 to V9 those of the review of the buffer and delay sizing, the fbvdba netlist and its characterisation (one reviewer, 2026-12-25). G1 to G4 were found while the gm reference and code mirrors were built, and B1 to B5 are those of the review of that change (one reviewer who had no part in it, 2026-12-25, working from the netlists of the sized default design). DR17 to DR22 are the findings of the revised plan's review (Design review of the grounded inductor plan, sections DR17 to DR22). L1 to L7 are those of the review of the stability change (one reviewer who had no part in it, 2026-12-25, working cases in ngspice), and L8 and L9 were found while the loop bench was built. P1 to P9 are those of the review of the package regroup and its repairs (one reviewer who had no part in it, 2026-12-25, working cases on a clone). K1 to K9 are those of the review of the block at schematic level, its benches and the c2_halved fault (one reviewer who had no part in it, 2026-12-25, working cases with signoff sim and ngspice). M1 to M5 are those of the review of the sizing for mismatch (one reviewer who had no part in it, 2026-12-26, working cases in ngspice with one device's threshold stepped at a time), and M6 to M9 were found while it was built. W1 to W6 were found while the holds and the wake budget were built, and H1 to H4 are those of the review of the holds (one reviewer who had no part in it, 2026-12-26, working cases in ngspice on the netlists of the change). E1 and E2 are those of the review of the wake measurement and budget (one reviewer who had no part in it, 2026-12-26, working cases with synthetic data, edited decks and the sizing), and E3 was found while E1 was fixed. A row whose test or run does not exist yet is open, and its part stands in signoff/pending.

Severity is high where the case makes a row of the specification fail or a check pass falsely, medium where a printed figure or margin is wrong but no row is, and low for reporting.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - A voltage source on IN puts the offset times gm Rz on Z, so Z rails in the operating point.
     - high
     - IN is fed from a current source with no DC part in every bench; the datasheet will say IN is left free at DC.
     - Open: the dc bench and the bench-writer test do not exist (spec:idd and spec:ioff rows).
   * - DR2
     - A dead block has a constant \|Z\| and passed the wake-up figure.
     - high
     - Settled value from an .ac around the EN-high point, a liveness floor, a 5 us run.
     - ``gyrator.measure.wake_time`` in tests/test_measure.py (a constant \|Z\| and one settling at 2.1 us fail, one at 1.9 us passes); tests/test_post.py (a dead block and one that never settles read 5 us); the fault startup_dead, caught by spec:wake at 5 us at every corner in signoff run.
   * - DR3
     - Below a few hundred kHz Re Y is set by Rs, so Req read from Re Y is about 0.7 kohm.
     - high
     - The port is fitted to Y = 1/Rp + 1/(Rs + sL).
     - ``fit_admittance`` on 10 kohm parallel to 2 ohm plus 200 uH within 1% (tests/test_measure.py). Open: the ac bench (spec:leq_mid).
   * - DR4
     - The W- follower carries the whole port current, 80 uA peak at the thd point.
     - high
     - The study of two buffer candidates chose a flipped voltage follower idling at twice the peak port current of the binding benches (doc/fbvdba.md). The thd point stays out of reach.
     - ``gyrator characterise`` on 2026-12-25 (Rw 26.8 to 52.5 ohm at every corner against 280 ohm). Open: miss:review_follower_swing, with the buffer's part of THD at 31%.
   * - DR5
     - Tables without VDS and VSB lose gds and the body effect.
     - high
     - Tables on L, VGS, VDS and VSB with gmbs, interpolated on L, gm/ID, VDS and VSB.
     - ``gyrator crosscheck`` in make check for all four devices at every corner, and test_crosscheck_at_tt (doc/gmid.md).
   * - DR6
     - A pole that meets a flatness bound still delays the loop, and -tau/Leq turns the port active at the top code.
     - high
     - Excess-delay budget of Leq/(6 R2), with each code's Leq, held by the sizing to 0.6 of the limit (S6).
     - test_budget_just_inside_and_past (excess delay case); ``gyrator compare`` and ``gyrator characterise`` against the .ac (2.08 to 2.64 ns against 2.57 to 3.58 ns at the top code, 2026-12-25). Open: req_kohm of the block's ac bench.
   * - DR7
     - Leq moves with temperature and the passive corners multiply.
     - high
     - Rb in res_generic_nd; the tool reports Leq over temperature and passive corners.
     - Open: gm reference not built (cell:gm_reference, study:crossings).
   * - DR8
     - A 0.15 um pfet_01v8 leaks 40 nA per um at ff and 85 C.
     - high
     - Every pfet_01v8 at L of 0.25 um or more.
     - test_pfet_length_limit (tests/test_inputs.py) and the GDS read-back in tests/test_views.py. Open: the leakage sum and the ioff bench.
   * - DR9
     - A fault in the sizing step is sized away or stops the build.
     - high
     - Faults are patches on view writers built by make views; a refused target deletes its own design, its report and the views written from its design (views.json names the design), and views of unknown origin.
     - test_refused_target_removes_only_its_own_outputs and test_views_of_another_design_stay_and_views_of_unknown_origin_go (tests/test_sizing.py), test_bad_design_fails_with_its_reason (tests/test_inputs.py). Open: the fault entries.
   * - DR10
     - A larger C2 does not ease Rz C2.
     - medium
     - The tool reports Rz C2 at two values of C2 with the same lengths.
     - ``gyrator size`` report (doc/sizing.md) and test_rz_c2_does_not_follow_c2.
   * - DR11
     - The two Leq methods had opposite signs.
     - high
     - One convention, Leq = -1/(w Im Y).
     - tests/test_measure.py and tests/test_paper.py. Open: the sine bench (spec:leq_methods).
   * - DR12
     - A plain cascode was expected to reach only 7 us of Rz C2.
     - high
     - The 7 Mohm of the plan's sweep came from a cascode whose lower device sat at 0.16 V, in triode (S5). Plain cascodes with 4 um devices held Rz C2 but broke the delay budget (S6), so the tool lowers R2 until short mirrors and a 3 um n cascode hold both: 191.3 us at the worst corner with R2 = 5.6 kohm (``gyrator size`` on 2026-12-25).
     - The Rz C2 and gain budgets of ``gyrator size``, ``gyrator compare`` (Rz within 12.4%) and ``gyrator characterise`` (Rz C2 210 us or more, 2026-12-25). Open: leq_band_mhz and rs_ohm of the extracted ac bench.
   * - DR13
     - A thd-point swing as a budget refused every target.
     - medium
     - The Z range budget gates on the binding benches' swings only.
     - test_budget_just_inside_and_past (Z range case) and test_default_target_sizes_at_tt; the default target sizes at every corner.
   * - DR14
     - REF placed from tt, ss and ff alone left the tail 76 mV at sf and -40 C, and gm fell 21%.
     - high
     - REF is placed at the worst of all 11 corners.
     - test_ref_at_the_least_upper_limit (both orders); the default design places REF at sf_cold. ``gyrator characterise`` on 2026-12-25 reads gm at sf_cold within 2.4% of the tool at every code.
   * - DR15
     - Candidate B could not be sized by the tool.
     - medium
     - Tables of nfet_01v8_lvt and pfet_01v8_lvt with the same cross-check; ``gyrator size --input pfet_01v8_lvt``.
     - ``gyrator crosscheck`` (doc/gmid.md) and the lvt cases of tests/test_tables.py. The tool places REF for the lvt core (0.750 V). B's class AB buffer is sized by hand and not in the tool; the study is closed on the delay budget (DR22).
   * - DR16
     - A small W+ follower stops the floating simulator from reusing fbvdba.
     - medium
     - W+ is a second instance of the W- buffer.
     - test_fbvdba_holds_two_instances_of_one_buffer (tests/test_views.py). Open: the grounded block's supply current with W+ off (spec:idd).
   * - R1
     - W swings 0.8 V peak about REF at 100 mV and 1 MHz (10 kohm, 200 uH).
     - high
     - None yet: the buffer study decides REF and the buffer.
     - tests/test_review.py (strict expected failure), miss:review_follower_swing.
   * - R2
     - With IN on the inverting input the loop is a negative inductor that latches.
     - high
     - IN on INP, REF on INN, z- and W- in the loop.
     - tests/test_review.py and test_core_signs (tests/test_core_bench.py). Open: the fbvdba cell keeps the rule (cell:fbvdba).
   * - S1
     - C2 was set from Leq gm / R2, leaving out the follower gain and Cz, so Leq read 237 to 288 uH against the 250 uH limit at the hot corners (the review's runs on 2026-12-25, with beta of 0.86 and 0.8), and Rz C2 was 1/beta too high.
     - high
     - C2 = Leq gm beta / R2 - Cz, with beta the one follower gain that also sets the Z swing (0.86 until the buffer is sized) and Cz the drain capacitance of the two cascodes on Z. The output length moved from 3 um to 4 um.
     - test_default_target_sizes_at_tt (Leq recovered from R2 (C2 + Cz) / (gm beta)), and Cz against an .ac in ``gyrator compare``. The tables gained cdd and capbd for Cz, and Cz still reads about 35% under the .ac (miss:sizing_cz, strict expected failure test_cz_within_a_tenth).
   * - S2
     - Z was placed as one free level in the middle of the output stage's range, but the loop holds it at REF plus a follower VGS, which moves with the corner. The printed Z range was about 0.1 V too large.
     - medium
     - Z at each corner is REF plus the VGS of a placeholder nfet_01v8 follower (L 1 um, gm/ID 10, body on VSS) for a pfet_01v8 pair, and REF for an lvt pair, until the buffer is sized. REF comes down when Z lacks room above.
     - ``gyrator size`` report of 2026-12-25 (Z 0.999 to 1.154 V, worst Z range at fs_hot), test_range_margin_takes_the_nearer_side.
   * - S3
     - None of the sizing step's own tests existed.
     - medium
     - Tests of every budget just inside and just past, the worst corner in both orders, refused targets and lookups outside the grid.
     - tests/test_sizing.py, tests/test_target.py, tests/test_compare.py, tests/test_tables.py.
   * - S4
     - An empty REF window for the lvt pair was split with no word of it.
     - low
     - The report says that no REF holds the design margin at both ends and by how much.
     - test_empty_ref_window_goes_midway_and_says_so.
   * - S5
     - The plan's 7 Mohm cascode (two 4 by 2 um nfet_01v8 at 10 uA, ff and 85 C) had its cascode gate at 0.9 V, which left the lower device 0.163 V and 21.9 uS of gds. With the gate at 1.15 V the lower device has 0.356 V and the same cascode gives 108 Mohm, against 107 Mohm from the operating-point parameters.
     - medium
     - The sizing places each cascode gate for 0.1 V above saturation at the top code and checks every margin.
     - A one-off ngspice-45 sweep of that cascode on 2026-12-25 (output resistance from a DC sweep of the drain); the margins of ``gyrator compare``.
   * - S6
     - The design of the previous sizing (4 um mirrors and cascodes, pmirror 45 um wide) had an excess delay of 17.3 ns in an .ac of its transconductor at tt, code 1, against 3.3 ns. The Y node of the p mirror alone took about 19 ns (the comparison deck with INP driven, a one-off ngspice-45 run on 2026-12-25). Req would have read about 74 kohm at the middle code and the port would have turned active at the top code.
     - high
     - The sizing gained the delay estimate and budget, separate lengths for the mirrors and cascodes, and the search over R2.
     - The excess-delay budget of ``gyrator size``; ``gyrator compare`` (delay within 40%); ``gyrator characterise`` at every corner.
   * - S7
     - The kit's models are binned by width. A pfet_01v8 finger of 7.57 um at L = 6 um has four times the gds per um of the tables' 5 um finger, and the 0.86 um mirror units drew 1.4 times the gds of the tables (one-off ngspice-45 operating points at tt on 2026-12-25). The tool over-read Rz by up to 70%.
     - high
     - Every unit is drawn in whole 5 um fingers, at least one.
     - test_widths_round_to_whole_table_fingers; ``gyrator compare`` (Rz within 12.4%, 2026-12-25).
   * - S8
     - The tool's excess delay reads 24 to 32% under the .ac, on the A side past Y, not traced.
     - medium
     - The sizing holds the estimate to 0.6 of the limit; the compare bound is 40%.
     - test_delay_within_a_tenth, a strict expected failure (miss:sizing_delay).
   * - V1
     - ``gyrator characterise`` with C2 halved in a copy of the design passed every check at tt (Leq 105.4 uH at code 1) and did not fail on a delay over its limit (3.42 ns against 3.14 ns at code 1). Leq is held only against a formula of the bench's own figures, and the delay limit is printed, not gated.
     - high
     - The fitted Leq is now held against the tool's Leq (leq, 10%) as well as against the bench's own formula (leq_hand, 10%), and every delay against Leq/(6 R2) of its own fit; either fails the run.
     - test_bounds_just_inside_and_past, test_delay_limit_just_inside_and_past and test_delay_nearest_its_limit_in_both_orders (tests/test_characterise.py); ``gyrator characterise`` in make check.
   * - V2
     - The Rw bound of 50% passes a tool Rw of exactly half the bench (error -0.500).
     - medium
     - The Rw bound is 45%.
     - test_swapped_sign_and_factor_of_two_fail (tests/test_characterise.py).
   * - V3
     - The bench reads beta with R2 loading W, so it reads beta R2/(R2 + Rw) (0.8225 against 0.8223 at sf_hot, code 0), and the Leq formula of the bench counts Rw twice (about +0.9%).
     - low
     - The bench's beta is divided by R2/(R2 + Rw) of its own Rw.
     - test_read_corner_against_a_made_record (56 ohm beside 5.6 kohm reads 1% higher).
   * - V4
     - The docstring of the fbvdba named the wrong z+ ties (VBWP to VSS). With those ties and ZP and WP left open, ZP floats to 0.769 V and the W+ follower draws 57.7 uA at tt, code 1 (ngspice operating point). With the bench's ties the X node of the W+ buffer has no DC path and settles on leakage at 0.719 V.
     - high
     - The docstring now names the bench's ties (VCNP, ZP and WP to VSS, VCPP and VBWP to VDD). The X node needs a tie of its own in the cell or the top cell.
     - Open: miss:fbvdba_x_floating, and the top cell's ties (spec:idd).
   * - V5
     - The supply current is not a budget. A target with port_mv = 50 sizes at R2 = 3.3 kohm with the buffer at 79.6 uA and 139.6 uA at the top code before the reference and mirrors, about 160 uA with them against 150 uA.
     - high
     - A supply budget at every code: tails, z- branches and buffer, with the reference and mirrors taken at the plan's 20 uA until they are sized.
     - test_budget_just_inside_and_past (supply case) and test_worst_corner_and_code_in_both_orders.
   * - V6
     - At 5.6 kohm R2 is one 0.35 by 0.796 um segment of res_xhigh_po_0p35, with a mismatch sigma of about 8.8% against the 3% Leq budget.
     - high
     - None yet: R2 as an array of unit segments sized for the Leq mismatch budget (sizing:target).
     - Open: sizing:target, spec:mc_leq_mid.
   * - V7
     - The thd-point ranges print -inf with no figure, and are taken at every code with the middle code's Leq, so the worst is reported at code 0.
     - low
     - The thd point is taken at the middle code only, and the report gives the swing and, where the buffer cannot source it, the peak current against the quiescent current.
     - test_thd_point_is_reported_at_the_middle_code.
   * - V8
     - The binding port current takes the target's nominal Leq at each code, not each corner's: at fs_cold, code 3 the bench Leq is 86.2 uH, the peak current 9.23 uA and W 51.7 mV, against 7.96 uA and 44.6 mV in the tool. The buffer then idles at 1.72 times the peak there. No budget changes verdict.
     - low
     - None yet: the swings from each corner's Leq.
     - Open: miss:port_current_nominal.
   * - V9
     - The comment on DELAY_DESIGN gave 24 to 29%, and the bench reads 31.5% under at worst.
     - low
     - The comment now reads 24 to 32%.
     - The comment in src/gyrator/sizing/search.py and miss:sizing_delay.
   * - G1
     - A fault patch applied to a copy of the project was never built into its views: make views ran the package installed in editable mode, which points at the original sources, so the patched layout writer was not used.
     - high
     - make views puts the copy's own src first on PYTHONPATH.
     - Both faults of signoff/grounded_inductor.toml in signoff run (guard_ring_deleted, bias_rail_short).
   * - G2
     - The first off-current sum read 0.17 nA at ff_hot against 0.67 nA simulated, because it left out the junctions of Rb to the substrate (36 pA a segment at 1.8 V).
     - medium
     - The bias run measures one segment's junction current at every point, and the sum adds it for all segments.
     - The off-current check of ``gyrator characterise-bias`` (40% bound), tests/test_characterise_bias.py.
   * - G3
     - The first gm of a slice read half the expected value, because it took the z- current through ZN alone and left out the A side, which reaches Z through YN and the p mirror.
     - medium
     - gm is read as the current through ZN less that through YN.
     - The gm Rb/2 check of ``gyrator characterise-bias`` (15% bound).
   * - G4
     - With the buffer at 22.5 uA, the grounded copy of the fbvdba bench found an operating point with IN at 2e15 V at sf_hot, code 3, where R2's voltage-dependent body carries no current, and the characterisation stopped.
     - medium
     - A teraohm from IN to REF in the bench gives the operating point a DC path at IN. It shifts the port's conductance by less than 1e-8 of 1/R2.
     - ``gyrator characterise`` at every corner (make check).
   * - B1
     - In a transient of the fbvdba characterisation deck at tt, with ideal bias, the z- stage rings at about 17 MHz from t = 0 (YN -0.07 to 1.45 V, Z 0.90 to 1.05 V). The stage alone keeps ringing after a 0.1 uA kick, and 1 pF from Y to VDD settles it. No check runs the stage in a transient.
     - high
     - None in this change: the Y node needs a dominant pole or a smaller p cascode, in the fbvdba.
     - Open: miss:zstage_ringing.
   * - B2
     - VCP starts from VDD at wake and drives the gates of the p cascodes (about 1200 um2) from one reference current: it settled 2.3 to 3.0 us after EN at every corner, past the 2 us wake limit.
     - high
     - The VCP generator is four columns in parallel at the same density (7.5 uA), and the characterisation loads VCN and VCP with a z- stage and VBW with the buffer's source.
     - ``gyrator characterise-bias``: VCP settles to 10 mV in 0.79 to 1.10 us, and a line that takes longer than the wake limit fails the command.
   * - B3
     - The start-up leg fired only on an EN edge: with VDD and EN ramping together over 10 us, SU stayed at 0.15 to 0.39 V and the reference started from leakage after 0.1 to 5 ms.
     - medium
     - KICK, a p device used as a capacitor from VDD to SU, lifted SU with the supply. KEEP has since replaced it (W3): it holds SU up whenever NG is low, on a ramp and also after a drop-out with EN and VDD high.
     - ``gyrator characterise-bias``: the copy with its supply ramped over 10 us is settled at the end of the ramp at every corner. Open for the drop-out: the case of the mode-change issue is not built (miss:startup_dropout).
   * - B4
     - ngspice keeps the body of res_xhigh_po flat over temperature, because it is a voltage-dependent resistor (147.29 kohm at -40, 27 and 85 C for 0.35 by 20 um), so the tool's Leq over temperature left out R2's -2.47e-3 per K.
     - medium
     - The tool reads tc1 and tc2 of the body from the kit's model card and applies them where ngspice reads R2 flat. Every bench still sees a flat R2.
     - tests/test_bias.py (the card by hand, a garbled card, flat and moving R2). Open for the benches: miss:r2_tc_ngspice.
   * - B5
     - The sizing report given to the review was written before the cells' own supply current was read from the right source, and showed a negative current.
     - low
     - The report was regenerated; the supply of the two cells is read from their own source in the bias run.
     - The bias run of ``gyrator size`` (make).
   * - DR17
     - The grounded block of the first fbvdba oscillated in a 10 us transient at all 11 corners, codes 0 and 3, at 5.8 to 28 MHz (Y 1.4 to 1.6 V peak-to-peak). A Tian probe at the p mirror diode's gates read a loop gain of 101, 69 MHz and -60 degrees at tt, code 1: the 150 by 4 um p cascodes put the pole of their source node under the crossover.
     - high
     - The p cascodes are 1 um long, and a cap_mim_m3_1 from Y to VDD (110 fF in the default design) sets the diode loop's margin. ``gyrator size`` holds a phase-margin budget of at least 45 degrees for every loop at every corner and code and aims the diode and buffer loops at 60 degrees at tt. The estimate of the diode loop carries a delay of 0.4 of the cascode node's time constant, fitted to the probe (doc/sizing.md).
     - tests/test_loop_bench.py, test_committed_oscillating_design_fails_both_checks (the first design in tests/cases fails the probe and the kick); the loop run of ``gyrator characterise`` at every corner and code (doc/fbvdba.md); the phase-margin rows of ``gyrator size``.
   * - DR18
     - The W buffer's loop (broken at the shunt gates, R2 to REF and 50 fF at W) crossed at 797 MHz with 41 degrees at tt, code 1.
     - high
     - The same budget holds the buffer loop with R2 and 50 fF of wiring at W, and a cap_mim_m3_1 from X to VSS (40 fF) is sized with it. The estimate reads about 7 degrees above the probe, so it aims 8 degrees higher.
     - The loop run of ``gyrator characterise`` (open copy with R2 to REF and 50 fF at W). Open: the extracted load at W, once the fbvdba is drawn (cell:fbvdba).
   * - DR19
     - With 127 pF at IN and nothing holding W or IN while EN is low, the port took about 3 us to wake.
     - high
     - W is to be held at REF and Z near its level while EN is low or the supply ramps. bias_mirrors holds Z at REF; nothing holds W yet, and the DC-path run of ``gyrator characterise`` lists W and IN as floating with EN low.
     - The W hold of the bias cells (W1) and the wake bench at every corner. Open: the tank and coupling cases of the mode-change issue (miss:hold_handover, miss:ramp_w_hold).
   * - DR20
     - REF plus the tail's VSG at sf -40 C leaves the tail 0.04 V at 1.62 V.
     - medium
     - sf -40 C at 1.62 V joins the crossings as an expected miss, and the datasheet will state the supply range over which every row holds.
     - Open: study:crossings.
   * - DR21
     - A whole-period grid read wake_us only in 0.5 us steps, and a decade .ac grid read the band edge at 1.995 MHz for an edge anywhere up to 2.5 MHz.
     - medium
     - The band edge is interpolated in log frequency (``measure.leq_band``), and the wake figure comes from a one-period lock-in that slides in 25 ns steps (``measure.sliding_impedance``).
     - tests/test_measure.py for the band; tests/test_post.py (envelopes crossing 5% at 1.9 and 2.1 us, and a block 13.6% off at 2 us that fails); the wake bench in signoff run.
   * - DR22
     - Candidate B's class AB buffer could not reach the thd row at 10 kohm and 200 uH, nor at 8 kohm and 250 uH.
     - medium
     - Candidate B is closed; the study chose A on the delay budget, and the thd row stays a listed miss with its figure.
     - doc/fbvdba.md (Choice of input stage and buffer), where the study is closed on the delay budget; miss:review_follower_swing in signoff/pending.
   * - L1
     - The kicked run used Gear's method at steps up to 1 ns. An ideal tank at 700 MHz growing by 1.5% a period, kicked the same way, read 0 mV and passed.
     - high
     - The kicked run uses the trapezoidal rule with steps of at most 200 ps, which keeps the growth.
     - tests/test_loop_bench.py, test_kicked_run_catches_a_slowly_growing_ring (growing tanks fail, a decaying one passes).
   * - L2
     - Nets with no DC path were printed but never failed ``gyrator characterise``.
     - high
     - A net with no DC path fails the run unless it is one of the nets listed in miss:fbvdba_x_floating.
     - tests/test_loop_bench.py, test_an_unlisted_floating_net_fails_and_a_listed_one_does_not.
   * - L3
     - The bench's teraohm from IN to REF counted as a DC path, so IN and W could never be reported floating. With EN low they sit 195 mV under REF on leakage.
     - high
     - An ideal resistor above 1 Gohm is no path.
     - tests/test_dcpath.py, test_a_teraohm_is_no_path.
   * - L4
     - A diode-connected device 435 mV under its threshold counted as a path (x1_core_xa with EN low).
     - medium
     - A diode is judged on its gate drive as any other channel.
     - tests/test_dcpath.py, test_diode_on_leakage_floats_and_tied_gate_is_off.
   * - L5
     - The margin was read at the first fall of \|T\| through 1 only. A loop whose \|T\| rises to 8 again at 50 MHz with the phase past -180 degrees passed with 95 degrees.
     - high
     - The least margin over every crossing is taken.
     - tests/test_loops.py, test_resonant_rise_past_the_first_crossing_fails.
   * - L6
     - A stable loop with two zeros at DC starts with Re T < 0 and was called positive feedback.
     - medium
     - A loop is called positive feedback only where \|T\| is 1 or more with Re T < 0 at the bottom of the sweep.
     - tests/test_loops.py, test_phase_lead_at_the_bottom_of_the_sweep_is_no_latch.
   * - L7
     - The phase-margin rows of ``gyrator size`` compare the bare estimate with 45 degrees, so a design at the limit in the tool can fail the probe by a degree.
     - low
     - None in the rows: the aim of 60 degrees at tt protects the limit, and ``gyrator characterise`` holds the estimate within 20 degrees and 30% of the probe at tt, code 1.
     - The estimate table of ``gyrator characterise`` (doc/fbvdba.md).
   * - L8
     - A probe at the diode's gates in the closed block also cut the port loop's path through the output mirror, and with that mirror left on Y the port loop closed around the probe, so neither read the diode loop.
     - medium
     - The diode and buffer loops are probed on an open copy with Z held and R2 to REF, each copy with its own reference and mirrors.
     - The loop run of ``gyrator characterise``.
   * - L9
     - The bench's operating point landed on points that R2's model allows with volts to gigavolts across it: W at 17 V (ff_cold, code 0), IN at -4e9 V (ss_cold, code 0) and IN at 20 V (sf_cold, code 3), where the loops read dead and the kicked run drifted.
     - medium
     - A node set at IN, W and Z, and bench clamps of 1 S from each end of R2 to REF that conduct only past 1 V from REF.
     - The loop run of ``gyrator characterise`` at every corner and code.
   * - P1
     - A stamp in build/views.json that names ``spice/../../x`` made a refused target delete a file outside the build folder.
     - high
     - A stamp may name only a file in a view folder with that folder's ending; any other stamp counts as garbled.
     - test_a_stamp_naming_a_file_outside_the_view_folders_is_garbled (tests/test_sizing.py).
   * - P2
     - A target named ``variants/fast`` wrote its design into a subfolder, and its refusal removed the default target's design (the file's stem) and left its own.
     - high
     - A target's name must be a plain file name; a target whose name cannot be read owns no design file, so its refusal removes none.
     - test_name_must_be_a_plain_file_name (tests/test_target.py) and the target_path_name case of test_refused_target_removes_only_its_own_outputs.
   * - P3
     - A stamp that listed a folder stopped the refusal with IsADirectoryError, and the target's own error and exit status were lost.
     - medium
     - Such a stamp is garbled (P1); a removal that fails is told on stderr and the target's error is raised as before.
     - test_a_stamp_naming_a_file_outside_the_view_folders_is_garbled.
   * - P4
     - With no stamp, a refused target deleted every file of the view folders, notes among them.
     - medium
     - Views of unknown origin are the files the view writer writes (.spice, .gds, .groups.json, .lef) and nothing else; write_views clears the same set.
     - test_views_of_another_design_stay_and_views_of_unknown_origin_go, which keeps a notes file in spice/ and gds/.
   * - P5
     - The layer test missed relative imports and let sizing and characterise import paper.
     - medium
     - Relative imports are resolved against their package; paper stands apart from the chain gmid, sizing, characterise, and only cli imports it.
     - test_a_planted_import_is_found (tests/test_layers.py), with a relative case and the paper cases.
   * - P6
     - The stage times of ``gyrator size`` were not in doc/sizing.md.
     - low
     - The table of a named run on two cores is in doc/sizing.md (Search).
     - ``gyrator size`` on 2026-12-25 at commit 4935d12.
   * - P7
     - The shared deck opening moved the corner in the title line of the compare, fbvdba and passive decks.
     - low
     - The opening takes the whole title, so every title line reads as before; the passive deck gains ``.temp 27``, the default of ngspice.
     - The decks written by ``make characterise`` and ``make compare``.
   * - P8
     - Two tests imported PM_LIMIT_DEG from the loops module, which only imports it from the sizing.
     - low
     - They import it from gyrator.sizing.stability.
     - tests/test_loops.py and tests/test_loop_bench.py.
   * - P9
     - A progress line of the search said that every budget held for a shape that the search then passed over for a design factor.
     - low
     - Each line ends with kept, short of a design factor, or refused.
     - The search's lines in the log of ``make``.
   * - K1
     - The off-current check of the block passed a bench at half the tool's summed leakage, because its bound was 50%.
     - medium
     - The bound is 40%, so a factor of 2 either way fails; the bench reads 24% above the tool, whose sum leaves the fbvdba out.
     - test_bench_against_the_tool_just_inside_and_past (tests/test_block.py).
   * - K2
     - ``gyrator post ac`` printed a band of 1.41 MHz from a sweep cut at 1.5 MHz, where the run read 7.58 MHz.
     - medium
     - A sweep that ends short of 20 MHz voids the run.
     - test_a_sweep_short_of_its_end_voids_the_run (tests/test_post.py).
   * - K3
     - The test of the Leq window in both orders ran the same input twice.
     - low
     - The worse corner comes first in one case and last in the other.
     - test_leq_window_names_the_worse_corner_in_either_order (tests/test_bias.py).
   * - K4
     - The block's deck writer took a bench's first element for its title when the bench had no title line.
     - low
     - A bench without a title line is refused.
     - test_a_bench_without_its_levels_is_refused (tests/test_block.py).
   * - K5
     - ``gyrator post`` with no folder and no SIGNOFF_DIR read the current folder.
     - low
     - It fails and says to give a folder or set SIGNOFF_DIR.
     - test_post_without_a_folder_fails (tests/test_post.py).
   * - K6
     - The fit's misfit limit had no case just inside and just past.
     - low
     - A port with a shunt capacitance is fitted with the limit just above and just below its own misfit.
     - test_fit_misfit_just_inside_and_past (tests/test_measure.py); the ten-point limit is test_fit_needs_ten_points_in_the_band.
   * - K7
     - The stretch:req row did not name its worst corner.
     - low
     - It names 5.166 kohm at ss_hot.
     - signoff/pending.
   * - K8
     - The README gave no stage times of a named run.
     - low
     - It gives those of the CI run of this change.
     - README.md (Commands).
   * - K9
     - The sizing:target row gave the mismatch mean as 205 uH where the run's 40 values give 204.0 uH.
     - low
     - Corrected from spec/values.csv of the run.
     - signoff/pending.
   * - M1
     - The output mirrors' term took a threshold step as a step of the mirror's gain by (gm/ID) dv, where the gain moves by only x (gm/ID) dv, x being the device's d ln gm / d ln I (0.79 for the n mirror, 0.67 for the p mirror). Stepping each device's threshold by 2 mV read 3.4 to 3.6 per V of ln Leq for the n mirror devices and 1.9 for the p mirror devices, against 4.49 and 2.90 in the model. The model read 20 to 22% above the 40 samples at three designs.
     - medium
     - Each mirror's term carries its own power from the tables.
     - tests/test_mismatch.py (test_the_reference_term_by_hand); the sizing report of ``make`` and ``gyrator spread`` after the signoff run.
   * - M2
     - Each unit's sigma came from 40 copies in one ngspice run, whose sampling error (about 11%) was larger than the margin of the choice: two copies of the same 15 by 3 um device read 0.956 and 0.808 mV, and six R2 segments read a higher sigma than four shorter ones. With the kit's own coefficients the same model chose a scale of 4.
     - medium
     - The sigmas are taken from the kit's coefficients, sw_mm_vth0 for the nfet and pfet with the nfet's shape, and sw_mm for the xhigh_po body, read from the kit's model files; the kit's mismatch of these devices is a threshold shift only.
     - tests/test_mismatch.py (test_the_kits_coefficients, test_parse_pelgrom and the failing cases).
   * - M3
     - Rb was reported as measured with a sigma of 0.00%, while res_generic_nd has no mismatch in the kit's models (the run read 1.7e-16).
     - medium
     - The report says that the kit models no mismatch of Rb, and loading the kit fails if res_generic_nd ever gains one, so that the sizing is changed to read it.
     - tests/test_mismatch.py; signoff/pending names the case under miss:rb_mismatch_model.
   * - M4
     - The choice fixed R2 at the fewest segments within R2's share and never tried more, so it could refuse a design that meets with more segments (3.001% at 12 segments, 2.963% at 16).
     - medium
     - At each scale every count within the share is tried, fewest first.
     - tests/test_mismatch.py (test_more_r2_segments_where_the_fewest_miss_the_sum).
   * - M5
     - ``gyrator spread`` took samples of any corner and unit, and refused a run whose samples are numbered from another seed.
     - low
     - It takes tt samples in uH only, and any 40 distinct sample numbers.
     - tests/test_spread.py.
   * - M6
     - With the matched design, mismatch samples of the ac bench settled at code 2 at a false operating point with IN near 1e7 to 1e15 V, where the body expression of res_xhigh_po turns negative, and the post voided them (2 and 3 of 40 samples). A .nodeset of IN, W and Z and a 1 Gohm path from IN to REF each left the false point in place.
     - high
     - The ac and dc benches find their operating point by source stepping (``.option gminsteps=0``).
     - ``signoff sim signoff/grounded_inductor.toml ac dc --schematic --samples 40``: every sample measured.
   * - M7
     - With the tails at three times the pair finger's length, the W buffer's source, still at 1 um, copied the tail line at 30.7 uA in place of 23.1 uA at tt.
     - medium
     - The W buffer's source is scaled with the tails.
     - The bias run of ``gyrator size`` (22.9 uA at tt).
   * - M8
     - With the tails at 3 um, the replica that sets the tail gates in the characterisation's decks (a p device whose drain a voltage-controlled source of gain 100 holds at the tool's level) cut the transient's step to 1e-21 s: 0.5 us of the pair's THD run took 6 minutes and stopped, where it had taken 5 s with 1 um tails.
     - high
     - A 100 pF capacitor on the replica's drain gives that loop its dominant pole; the DC point is unchanged.
     - ``make characterise`` on two cores, timed in the README's stage times.
   * - M9
     - With the n mirror at 15 by 6 um, NG sits 23 mV lower, and the start-up's K (1 by 0.5 um, gate on NG) was more than 0.1 V below its threshold at ss_cold and fs_cold, so SU had no DC path with EN high there.
     - medium
     - K is drawn in the n mirror's own unit beyond a dummy, whose threshold is lower at the longer length.
     - ``gyrator characterise`` (DC paths at every corner) and ``gyrator characterise-bias`` (start-up at every corner).
   * - W1
     - With W held at REF while EN is low and Z held at REF as before, the W buffer's X floated up to 0.85 V at tt, because the off source device leaks more than the follower at no gate drive, and the shunt device then drew 133 uA from REF through the hold. With Z at 0.5 V the same case drew 28 uA at ss_cold.
     - high
     - Z is pulled to VDD while EN is low, which keeps the follower on and X at W. What is left is the shunt's weak inversion at a gate voltage of REF (miss:w_hold_ref_leak).
     - tests/test_review.py (test_w_held_at_ref_needs_z_a_threshold_above_it).
   * - W2
     - With the holds in the bias cells, ngspice's source stepping, which the ac and dc benches had used since M6, failed at most corners and fell back to a transient operating point whose supply current was off by up to 10% (49 uA against 56 uA at tt, code 0). An op followed by an .ac without a reset reached a different, half-started state.
     - high
     - Every bench clamps IN to the rails with two junction diodes of no capacitance, which removes the false point of M6, keeps ngspice's own order (Newton, gmin stepping, source stepping), and resets before each analysis. The wake bench also voids a run whose EN-high point has IN far from REF.
     - The wake, ac and dc benches at every corner and over the 40 samples in signoff run (no stepping failed).
   * - W3
     - Without a DC start-up, the reference's dead state and a half-started one (SU at 0.85 V, NG at 0.35 V, no current in Rb) were DC solutions with EN high. An .ac at such a point read the port as 6.95 kohm, and the wake figure as 5 us for a block that woke in 1.3 us.
     - high
     - KEEP, a 1 by 20 um pfet on NG, holds SU up while NG is low, so the start-up leg also acts in DC and on a rising supply. It replaces KICK. K pulls SU to 2 to 23 mV against it once the reference runs.
     - The wake bench at every corner (each EN-high point alive); ``gyrator characterise-bias`` (start-up from EN and on the ramp).
   * - W4
     - Copies of NG or PG at another scale than their diode do not carry their diode's current. A 5 by 2 um n unit carried 0.48 to 0.69 of a 15 by 6 um unit's current at the same gate voltage, a 5 by 1 um p unit 1.55 to 1.90 of a 15 by 3 um one. With the VCP and VCN copies at a pair finger's scale, VCP rose so far that the z- stage's p mirror kept -0.028 V of drain-source margin at ss_cold, code 3.
     - medium
     - Every copy that sets a level is drawn at its diode's scale.
     - The bias run of ``gyrator size`` (drain-source margin budget at every corner).
   * - W5
     - The eight VCP copies hung on NG put half of NG's gate area there, and the reference then settled with a time constant near 1 us: the wake figure read 1.975 us at ss_cold with the reference at three times a pair finger.
     - high
     - One p copy of PG feeds a local diode NL, and the VCP copies hang on NL. The same design then read 1.325 us.
     - The wake bench at every corner.
   * - W6
     - With the holds released while the reference was still dead (before SU fell), W rose to 0.62 V in the first 0.3 us after EN at ss_cold, because the pair's common source lifted IN as the tails came on.
     - medium
     - The holds last until the reference runs and VBW and VCP are near their levels.
     - tests/test_bias.py (test_holds_last_until_the_reference_runs_and_both_lines_are_near); the wake bench.
   * - H1
     - On a supply ramp with EN tied high, ZUP (gate on EN) stays off, so Z sits at 6 to 40 mV while W is held. Once VBW comes up, X of the W buffer rises, the shunt device pulls W and IN to 0 V against WHOLD, and REF sources 70 to 134 uA. A single-run lock-in, which also counts IN's own drift (E1), read the wake-up 2.025 to 2.10 us after a 1 us or 10 us ramp ends at the cold corners, against 1.575 us from EN.
     - high
     - Not fixed. Every pull-up of Z that is gated by the reference's state made the EN-high operating point fail: ZUP on while EN is high and SU high failed gmin and source stepping at 8 of 11 corners (1 by 0.5 um) and at 5 (1 by 4 um), a 1 by 20 um one converged everywhere but lifts Z by only 0.1 V per us, and a copy of the buffer's current into Z or into the precharge diode failed likewise. The W buffer's own bias line of the mode-change issue allows its source to be held off while W is held, which removes the case at its root.
     - Open: miss:ramp_w_hold, and the supply-ramp cases of the mode-change issue.
   * - H2
     - The committed wake bench kept ``gminsteps=0`` and no clamp, and read a false operating point at the cold corners (supply current -20.3 mA, settled \|Z\| 237 kohm), so spec:wake read 5 us for a block that wakes in 1.3 us. The dc bench read 276 uA at sf_cold, code 1 (IN at -5.5e5 V), and ioff counted VDD only.
     - high
     - Every bench takes the recipe of W2, with a .nodeset of IN at REF; ioff is the sum of the currents from VDD, REF and the logic pins.
     - The wake, wake_mid, ac and dc benches in signoff run; tests/test_post.py (test_a_live_point_with_in_far_from_ref_voids_the_run, test_off_current_counts_ref_and_the_logic_pins).
   * - H3
     - The precharge leaves Z 100 to 120 mV under its level, because the diode carries almost no current at the end, so X rises to about 0.77 V once VBW comes up and before the holds release. W then drops to 0.18 to 0.20 V and REF sources 13 to 33 uA at every corner run (0.185 to 0.203 V over the 40 samples at tt). The bare port still wakes in time, but with 127 pF at IN, or 100 pF coupled to 0.9 V, IN rings between 0.245 and 0.285 V, and a single-run lock-in (E1) read \|Z\| outside 5% at 5 us at tt and ss_cold, code 1.
     - medium
     - Not fixed here. A copy of the buffer's current into the diode sets Z exactly but made the EN-high operating point fail (H1). Holding the W buffer's source off while W is held, on its own bias line, is the fix the mode-change issue brings.
     - Open: miss:hold_handover, and the loaded wake-up cases of the mode-change issue.
   * - H4
     - At every EN rise the precharge dumps C2's charge from VDD down to about one follower VGS above REF into REF, 2.9 to 3.9 pC and 300 to 363 uA peak. With 1 kohm in series with REF, REF rises by 0.19 V and W and IN reach 0.43 V, while the wake figure does not change.
     - low
     - REF must come from a low-impedance source, as the Ports section says; the datasheet gives the charge.
     - doc/grounded_inductor.md (Wake-up).
   * - E1
     - The wake figure demodulated V(IN, REF) alone, and after the holds release IN moves by itself by 14 to 60 mV against 1.2 to 3.8 mV from the 1 uA drive, so the one-period lock-in read IN's drift as \|Z\|. The driven part alone read 1.000 us at ss_cold, code 0, where the bench read 1.325 us, and 0.850 us at ff_hot, code 0, against 1.300 us; the datasheet's ring of -9% at the hot corners was IN's drift. A port settled from the first window read 2.225 us when IN settled by 10 mV with a 700 ns time constant, so a good design could fail the row.
     - medium
     - Each code's transient runs twice, with the sine at +1 uA and at -1 uA, and the lock-in demodulates the difference of the two port voltages against the difference of the two currents.
     - tests/test_post.py (the drifting port reads 0.5 us, the single run 2.225 us; a missing or repeated second file voids the run); tests/test_measure.py (an ngspice port with the same drift against the hand figure); the wake benches in signoff run.
   * - E2
     - The mismatch stage ranked the pairs of scales by the reference's time constant and VBW's slew, while the wake budget found VCP the slowest line at every corner, so a feasible target was refused: with a wake time of 1.75 us the tool chose 3 x 2 and refused it at 1.493 us against 1.400 us, where 2 x 3, which holds 2.98%, passed every budget at 1.345 us.
     - medium
     - The pairs that hold the sigma budget are ranked by the wake estimate itself, the figure that the budget judges.
     - tests/test_mismatch.py and tests/test_wake_budget.py (a stubbed pair that misses the budget and the next that holds, in both orders; the 0.2 us target still refused).
   * - E3
     - The hand sum that characterise-bias holds the wake bench against added the reference's start-up, the slowest line after it, the loop and one lock-in period, while the holds release before the lines settle; with the bench of E1 it read 0.61 of the sum at tt against a bound of 0.60, so it could not catch a doubled sum.
     - low
     - The sum takes the holds' release from the same run, then the loop's settling and one lock-in period.
     - tests/test_characterise_wake.py; ``gyrator characterise-bias`` (the wake bench at tt against the sum).
   * - X1
     - Extracted cells: wake-up 2.775 us after a 1 us supply ramp (sf_cold, code 0); schematic at 1.62 V, -40 C: 2.725 us (ss).
     - high
     - Open: miss:ramp_w_hold, study:crossings.
     - ``signoff sim`` wake at vdd=1.62; a ramp deck outside the benches, 6f50844.

Second review of the plan
-------------------------

Both cases were run on ideal elements with ``ngspice -b study/review/follower_swing.cir`` (ngspice-45), the deck that tests/test_review.py also runs.

Follower swing against the THD and Req rows (R1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the middle code, W swings R2/(w Leq) times the port voltage. At 100 mV peak and 1 MHz the deck gives the following.

============================  =================  =================
figure                        10 kohm, 200 uH    8 kohm, 250 uH
============================  =================  =================
W swing (V peak)              0.796              0.509
lowest W with REF at 0.4 V    -0.396 V           -0.109 V
port current (uA peak)        80.2               64.9
============================  =================  =================

A W- follower that idles at 0.3 to 0.5 V would have to go below VSS and deliver several times the 16 uA of its planned bias, so the thd row and the req row cannot both be met with the planned follower and REF level. The case stays open as miss:review_follower_swing in signoff/pending, and tests/test_review.py keeps it as a strict expected failure. The sized default design places REF at 0.245 V, which makes the case no easier.

Sign of the inductor (R2)
~~~~~~~~~~~~~~~~~~~~~~~~~

In a fully balanced VDBA the currents out of the two outputs are Iz+ = +gm (V+ - V-) and Iz- = -gm (V+ - V-). With IN on the inverting input and z- in the loop, as the plan first had it, the deck reads Leq = -200 uH, a negative inductor whose loop latches at DC. With IN on the non-inverting input (INP), REF on the inverting input (INN), and z- and W- in the loop, it reads +200 uH. The transconductor core keeps these signs (tests/test_core_bench.py, test_core_signs), and the rule is written into the cell:fbvdba row of signoff/pending until that cell is built.
