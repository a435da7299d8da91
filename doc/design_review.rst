Second review of the plan
=========================

Two cases from a second reading of the plan held when simulated. Both were run on ideal elements with ``ngspice -b study/review/follower_swing.cir`` (ngspice-45), the deck that tests/test_review.py also runs.

Follower swing against the THD and Req rows
-------------------------------------------

At the middle code, W swings R2/(w Leq) times the port voltage. At 100 mV peak and 1 MHz the deck gives the following.

============================  =================  =================
figure                        10 kohm, 200 uH    8 kohm, 250 uH
============================  =================  =================
W swing (V peak)              0.796              0.509
lowest W with REF at 0.4 V    -0.396 V           -0.109 V
port current (uA peak)        80.2               64.9
============================  =================  =================

A W- follower that idles at 0.3 to 0.5 V would have to go below VSS and deliver several times the 16 uA of its planned bias, so the thd row and the req row cannot both be met with the planned follower and REF level. This is the record that DR4 of the design review asks for. The case stays open as miss:review_follower_swing in signoff/pending, and tests/test_review.py keeps it as a strict expected failure. A follower that swings 0.8 V both ways would need W and REF near mid-supply, which in turn needs an NMOS input pair, because a pfet_01v8 at 3.3 uA already takes about 1.1 V of source-gate voltage. The PMOS-input core that is drawn now serves the binding rows, and the follower choice is made when the fbvdba cell is built.

Sign of the inductor
--------------------

In a fully balanced VDBA the currents out of the two outputs are Iz+ = +gm (V+ - V-) and Iz- = -gm (V+ - V-). With IN on the inverting input and z- in the loop, as the plan first had it, the deck reads Leq = -200 uH, a negative inductor whose loop latches at DC. With IN on the non-inverting input (INP), REF on the inverting input (INN), and z- and W- in the loop, it reads +200 uH. The transconductor core keeps these signs (tests/test_core_bench.py, test_core_signs), and the rule is written into the cell:fbvdba row of signoff/pending until that cell is built.
