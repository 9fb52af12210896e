# CI time ledger

CI must finish within 60 minutes on 2 cores (CANARD architecture, Section 8). The table
gives the minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took
N min"). The run was `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a
fresh clone of commit 1dc225c with a copy of the shared folder beside it, on this 8-core
machine held to 2 cores, on 2026-12-21. For its first 10 minutes three other cores ran tests;
after that the machine was idle. A line is renewed when its step changes.

| step | what it does | minutes (2 cores) | commit c7e9134 |
|---|---|---|---|
| install | apt-get update and the install of make and patch, then pip install -e '.[test]' (klayout, numpy, matplotlib and pytest were already installed in the machine's Python) | 0.22 | 0.18 |
| gm/ID tables | `make gmid gmid-doc`, with 140 ngspice runs for the ten tables at 9 values of VSB each, then 44 runs of check tables, the page and the plots | 3.77 | 2.13 |
| sizing | `make size`, the sizing study with four capacitor rounds of 36 candidates each in a pool of 2 workers, each candidate judged at three output common modes, the comparator pairs, the switches, and 27 ngspice runs of the chosen opamp's netlist check | 1.35 | 0.58 |
| tests | `make test`, 1218 pytest cases and 2 expected failures on 2 workers, one test module a worker | 4.83 | 1.45 |
| build | `make layout netlist` (both layouts through klayout -zz, every schematic with the stage's), `make check` (layout checker on both cells), `signoff extract` of both cells and `canard balance` on the bank | 0.28 | 0.10 |
| opamp and stage benches | the stage's transfer sweeps at tt and ss_hot (73 conversions each, about 10 minutes of one core each) and its shifted run at ss_hot (10 conversions), the opamp's loop-gain, common-mode loop, noise, start-up and settling benches at three corners and the clocked start of one settling case at ss_hot, ten jobs in a pool of 2 workers, the longest first | 15.98 | 5.02 |
| signoff stage | `signoff run signoff/stage.toml`: DRC 20 s, LVS 2 s, PEX 1 s, spec 393 s (the ratio bench at 3 corners and 40 samples, and the offset bench over 120 samples on 2 workers), faults 845 s (three faults, of which comparator_width_halved reruns the 120 offset sessions on one worker), rebuilt 0 s | 20.63 | 13.62 |
| ratio figures of each side | `python3 -m canard ratio-stats` on the stage's ratio logs | 0.00 | 0.00 |
| signoff regfile | `signoff run signoff/regfile.toml`, lock and spec rows only (nothing built yet) | 0.02 | 0.02 |
| all | | 47.08 | 23.07 |

The steps that did not change since commit c7e9134 took 1.5 to 2.6 times as long in this run
(gm/ID tables 1.8, signoff stage 1.5, sizing 2.3 times), so the machine itself ran slower than in
that run, and the minutes above overstate what an idle 2-core machine of the earlier speed takes.
The clean-clone run of commit 78f0d93, with six other cores busy with transfer runs, took
51.88 minutes. The bench step's two transfer sweeps hold one worker each for about 10 minutes;
the opamp's jobs fill the rest. The tests grew from 553 to 1218 cases, and the q logic's truth
table at tt and ss_hot (about 2 minutes of one worker) is the longest module.

## Budget

The minutes of today's steps on 2 cores, and the minutes reserved for every item not built yet.
A reserve is an estimate from the nearest thing that runs today, named in its row. The reserves
are unchanged from the budget of commit c7e9134 except the stage's own.

| item | minutes (2 cores) | basis |
|---|---|---|
| today's steps | 47.1 | the CI run of commit 1dc225c above |
| stage settling cases | 12.0 | 9 cases (three outputs at three corners) and 8 cases at ss_hot (a threshold moved 40 mV, isel inside phase 2), each a conversion before the case and the case (about 8 s a conversion on the stage's schematic, the stage page, Transfer test), and one reference run a corner (5 times a case) |
| whole-stage DRC, LVS and extraction | 4.0 | Magic's extraction takes 2 to 3 minutes for 4,000 transistors (signoff's notes) |
| stage loop gain and supply benches in signoff | 1.5 | the opamp's loop-gain bench takes 5 s a corner, the clocked supply one transient |
| register file: pattern test, layout checks | 4.0 | the comparator bank's checks and one transient pattern a corner |
| prediction test | 3.0 | four cases and one at reltol 1e-7 |
| extractor study | 1.0 | NumPy over fixed-seed runs |
| views (symbol, LEF, Verilog-A, datasheet) | 1.0 | file generation |
| faults not built (input pair halved, Cp dropped) | 4.0 | each reruns one bench at three corners |
| all | 77.6 | |

The budget no longer closes: it is 17.6 minutes over the 60 on this run's machine. The bench
step grew from 5.02 to 15.98 minutes with the stage's transfer sweeps and the slower machine,
where 1.5 minutes were kept for the stage's netlists and the q logic's tests, and the slower
machine added about 12 minutes to the steps that did not change. The transfer test cannot shrink under its 71 inputs at two
corners. What can give, and must before the settling cases are added: the opamp's own settling
jobs (three corners with their reference runs and the clocked start, about 11 minutes of one
core), which the stage's settling bench replaces; the transfer sweeps on the schematic, once
the extracted stage's sweep replaces them; and the tests, 4.83 minutes against the 2.5 that
the third review asked. The largest single items are the two transfer sweeps (about 10 minutes
of one core each) and signoff's comparator fault, which reruns the 120 offset sessions on one
worker (about 14 minutes in this run).

## Other measurements

| measurement | conditions | wall clock |
|---|---|---|
| offset session, earlier and aimed bench | extracted bank, seeds 1 and 2 at each corner, one core each, two such pairs at once (the comparator page, Cost) | 9.8 to 19.2 s earlier, 5.0 to 9.0 s aimed, and 58 % of the CPU time over the six |
| `canard size` alone | working tree before commit aa3ac75 (the study of that commit, whose slewing model was corrected later), 2 cores | 49 s |
| `canard size` alone | the same, all 8 cores, with the same result file for file | 20 s |
| `make gmid gmid-doc` | clone of commit c8eeaac with `build/gmid` removed, all 8 cores, 7 values of VSB | 71 s, of which 56 s for the ten tables |
| `make gmid` | 9 values of VSB, 8 cores while other work ran | 61 s |
| cold `pip install -e '.[test]'` | new virtual environment with an empty HOME, 2 cores, klayout, numpy, matplotlib and pytest downloaded from PyPI | 25 s |
| offset session with the read at the first settled pause | extracted bank of commit 048577d, seeds 1 to 5 at each corner, alternating with the bench before on one core (the comparator page, Cost) | 3.80 against 3.96 s (ss_hot, seed 2), 2.80 against 3.03 s (tt, seed 4) |
| opamp settling case, the bench's method (10 ps steps) | one case to 47 ns, one core (the opamp page, Settling of the amplify phase) | about 8 s |
| opamp settling case, the reference method (2 ps, reltol 1e-5) | the same case | about 40 s |
| opamp clocked start (1 us ramp, 40 periods, then the case) | ss_hot, one core, steps of at most 50 ps and 10 ps | about 4 and 9 minutes |
| opamp start-up bench (12 us, clocked) | one corner, one core | about 45 s |
| opamp loop-gain, noise and common-mode loop benches | one corner, one core | about 5, 2 and 17 s |
| q logic truth-table bench (benches/qlogic.py), 96 cases | one corner, one core | about 1 minute at tt and ss_hot, 50 s at ff_cold |
| stage transfer sweep (benches/stage_transfer.py --run sequence), 73 conversions | one corner, one core, six such runs at once (the stage page, Transfer test) | 9.6 to 10.7 minutes |
| stage transfer, shifted run, 10 conversions | the same | 2.1 to 2.2 minutes |
| offset Monte Carlo, 120 sessions a corner | extracted bank, four sessions at once on four cores | about 3 minutes a corner |

The apt step on a machine with no apt lists was not measured.
