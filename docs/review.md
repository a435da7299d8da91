# Review table

Each finding of the design review of the plan is covered by the test or run named here. A row whose test does not exist yet is open, and its part stands in signoff/pending.

| finding | subject | covered by | exists |
|---|---|---|---|
| DR1 | a voltage source on IN removes the DC loop around Z | dc bench figures (DC levels of IN, Z and W) at every corner; unit test that no bench writer places a DC source on IN | no: benches not built (spec:idd, spec:ioff rows) |
| DR2 | the wake-up figure passed a block that never wakes | `gyrator.measure.wake_time` against an independent settled value and a liveness floor (tests/test_measure.py: a constant \|Z\| and one settling at 2.1 us fail, one at 1.9 us passes, an exponential port in ngspice within one period of 3 time constants); fault:startup_dead failing spec:wake | partly: the detector and its tests exist, the wake bench and the fault do not (spec:wake, fault:startup_dead rows) |
| DR3 | below a few hundred kHz the port is not a parallel RL | `gyrator.measure.fit_admittance` on 10 kohm parallel to 2 ohm plus 200 uH in ngspice, Rp, Rs and L within 1% (tests/test_measure.py, docs/paper-reproduction.md) | yes for the measurement; the ac bench of the block is not built (spec:leq_mid row) |
| DR4 | the follower carries the whole port current | the sizing tool's Rw and headroom report; rs_ohm, req_kohm and thd_pct of the ac and sine benches; the ideal-source study study/review/follower_swing.cir and its test in tests/test_review.py | partly: the study and its test exist, the follower and benches do not (cell:fbvdba, miss:review_follower_swing rows) |
| DR5 | the gm/ID tables had no VDS or body-bias axis | tables on L, VGS, VDS and VSB with gmbs, interpolated on L, gm/ID, VDS and VSB; the cross-check of each device and corner against a direct operating point, off the grid in every axis (`gyrator crosscheck` in `make check`, and tests/test_tables.py, test_crosscheck_at_tt) | yes (docs/gmid.md) |
| DR6 | a magnitude-only flatness budget let the port turn active | the sizing tool's delay figure against Leq/(6 R2); req_kohm positive at every code and corner | no: sizing and ac bench not built (sizing:target, spec:leq_band rows) |
| DR7 | Leq spread over temperature, passive corners and mismatch | the tool's Leq at -40 C and 85 C against the extracted ac bench; crossing runs at the passive corners | no: not built (sizing:target, study:crossings rows) |
| DR8 | minimum-length PMOS leakage spends the shutdown budget | the primitive refuses a pfet_01v8 below L = 0.25 um (tests/test_inputs.py, test_pfet_length_limit); every drawn pfet read back from the GDS at 0.25 um or more (tests/test_views.py); the ioff figure at ff_hot against the tool's leakage sum | partly: the length tests exist, the ioff bench and the leakage sum do not (spec:ioff row) |
| DR9 | planted faults could be sized away or stop the build | each [[fault]] entry failing its named check in signoff run; a failed view build clears old views (tests/test_inputs.py, test_bad_design_fails_with_its_reason) | partly: view clearing is tested, no fault entry exists (fault: rows) |
| DR10 | a larger C2 does not ease Rz C2 | the sizing tool's Rz C2 at two values of C2 with the same lengths | no: sizing not built (sizing:target row) |
| DR11 | the two Leq methods used opposite signs | one convention, Y into IN over V(IN) - V(REF) and Leq = -1/(w Im Y), in the fit and the transient; both agree within 1% on the passive port and on the ideal grounded inductor (tests/test_measure.py, tests/test_paper.py) | yes; the sine bench of the block is not built (spec:leq_methods row) |
| DR12 | a plain cascode cannot hold Rz C2 at 100 us | the sizing tool's A and Rz C2 at every code and corner against leq_band_mhz and rs_ohm of the extracted ac bench | no: output stage and sizing not built (cell:fbvdba, sizing:target rows) |
