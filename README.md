# tailor-gyrator

A sizing and layout generator for a grounded parallel lossy inductor on SKY130 at 1.8 V. The simulated inductor is one fully balanced voltage differencing buffered amplifier (FB-VDBA) with a resistor R2 and a capacitor C2, biased from a constant-gm reference with four bias codes. The same Python objects write each cell's SPICE netlist, GDS and LEF.

The gm/ID tables of nfet_01v8, pfet_01v8 and their lvt variants at every corner are built in ngspice by the tool itself (doc/gmid.md). `gyrator size` sizes the transconductor, its Z output stages, the W buffer and the value of R2 from a target and the tables, checking every budget at every corner and code (doc/sizing.md). The first cell drawn is the transconductor core of the FB-VDBA (doc/transconductor.md). The whole FB-VDBA is a netlist so far, characterised at every corner and code by `gyrator characterise`, which also probes the loop gain of each of its loops and of the reference's, kicks the grounded block in a transient and checks the DC path of every node, with the study that chose its input stage and buffer (doc/fbvdba.md). The constant-gm reference and the code mirrors that bias it are sized by `gyrator size` as well, drawn, and characterised at every corner by `gyrator characterise-bias` (doc/gm_reference.md). `make guard-rings` checks that every matched group of every drawn cell sits in a closed tap ring on the right net (checks/guard_ring.py, KLayout Python). The equations and measurement code reproduce the FB-VDBA paper's examples with an ideal FB-VDBA (doc/paper-reproduction.md). The top cell grounded_inductor joins the fbvdba, the reference, the mirrors, R2 and C2 as a netlist, and signoff holds it to the specification on the schematic with benches/ac.sp, dc.sp, wake.sp and wake_mid.sp at every corner and over 40 mismatch samples (doc/grounded_inductor.md). While EN is low, and after EN until the bias lines are near their levels, the bias cells hold W at REF and Z near its level. The sizing draws R2's segments, the reference and the tail line for a sigma of Leq of at most 3% at the middle code, from the kit's mismatch coefficients, with the least settling time on the slow bias lines, and checks an estimate of the wake-up time against the target's (doc/sizing.md). `gyrator spread` holds the sigma against the samples of the signoff run. The fbvdba's and the block's layouts and the sine and noise benches are not built yet, and every such part is a row of signoff/pending.

## Commands

    make          # set up .venv, build the gm/ID tables, size targets/grounded_inductor.toml and write every view into build/
    make check    # cross-check, comparison, characterisations, guard rings and paper runs, tests, then signoff run signoff/grounded_inductor.toml, gyrator spread on its samples, then signoff/pending

The characterisations in `make check` run tt and the corners where each of their checks came nearest its bound in the last full run, which `make characterise-full characterise-bias-full NAMED="..."` makes at every corner outside CI and records in doc/runs/ with its report.

`make` installs the tool in .venv/bin, not on PATH: call it as `.venv/bin/gyrator` (for instance `.venv/bin/gyrator --help`, or `.venv/bin/gyrator size targets/my_target.toml` for a target of your own), or put it on PATH for the shell with `. .venv/bin/activate`. `gyrator size` tells each stage and its time on stderr as it goes, and a refused target removes only its own design, report and the views written from its design.

## Stage times

`.ci/run` on a clean clone of commit c3e65ae, with an empty HOME on two cores (taskset -c 0,1), 2026-12-26, took 1639 s in all. `make check` prints the time of each of its stages.

| stage | time (s) | budget of the plan (s) |
|---|---|---|
| make env | 28 | |
| make tables | 179 | 300 |
| make (sizing and views) | 213 | 180 |
| crosscheck, compare, characterise, characterise-bias | 34, 23, 152, 74 | 480 |
| guard rings, paper | 6, 2 | |
| tests (620 passed, 4 expected failures) | 298 | 300 |
| typecheck | 7 | |
| signoff run (spec 351 s, faults 267 s) | 619 | about 2100 |

In the signoff run of the same CI run, which runs two simulations at a time, one corner of benches/ac.sp took 4.0 s, of benches/dc.sp 4.1 s and of benches/wake.sp 18.8 s, one sample of benches/wake_mid.sp 5.8 s, and the 40 samples of wake_mid 121 s. The characterisations in CI are their short forms (Commands). The sizing is over its budget of the plan, and the tests are within 2 s of theirs; the room kept for the extracted benches is what signoff leaves of the 60 minutes.

## Tools

The project needs `signoff` on PATH for sign-off, with ngspice, Magic, Netgen and KLayout, and sky130A under `PDK_ROOT`. Python 3.11 is taken as `python3.11` (set `PYTHON` to choose another).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

## Layout of the repository

| path | contents |
|---|---|
| src/gyrator | the package, by stage: gmid (the tables, their lookup and cross-check), sizing (the search, the buffer and bias sizing, the target, the sized design), characterise (the benches of the fbvdba and the bias cells, the comparison, the loop bench), paper (the paper runs, the ideal model, the equations); below them the kit interface, layout primitives, cells, design, netlist, LEF and view writers, and the bench post-processing (measure, post). No module imports a stage above its own (tests/test_layers.py) |
| targets | design targets; grounded_inductor.toml is the default |
| spice, lef | committed views, generated by `make views` and compared with the built ones by signoff |
| signoff | the locked specification, the sign-off configuration and the pending list |
| benches | the ngspice decks that signoff runs on the block, with `gyrator post` as their post command |
| study | decks that use ideal elements, never part of a signed-off cell: the paper's examples, the review's cases and the buffer study |
| checks | the project's own layout checks (guard rings) |
| tests | pytest cases; own inputs in tests/cases, planted faults in tests/faults |
| doc | the cell descriptions, the sizing, the tables and the design review table |
