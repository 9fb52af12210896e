# CI time ledger

CI must finish within 60 minutes on 2 cores (CANARD architecture, Section 8). The table
gives the minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took
N min"). The run was `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a
fresh clone of commit f63ada8 with a copy of the shared folder beside it, on this 8-core
machine held to 2 cores, on 2026-12-21. Until the comparator fault's run began, other work on
the machine was limited to a signoff run on the six other cores. From then on a second CI run
used two other cores, so the faults line below is longer than it would be alone. A line is
renewed when its step changes.

| step | what it does | minutes (2 cores) |
|---|---|---|
| install | apt-get update and the install of make and patch, then pip install -e '.[test]' (klayout, numpy, matplotlib and pytest were already installed in the machine's Python) | 0.23 |
| gm/ID tables | `make gmid gmid-doc`, with 140 ngspice runs for the ten tables at 9 values of VSB each, then 44 runs of check tables, the page and the plots | 4.85 |
| sizing | `make size`, the sizing study with four capacitor rounds of 18 candidates each in a pool of 2 workers, and the comparator pairs | 0.87 |
| tests | `make test`, 390 pytest cases and 2 expected failures. The gm/ID cases sweep small tables at three corners, the sizing cases read the tables just built, and the comparator's timing and offset cases run the bank's schematic. | 5.42 |
| build | `make layout netlist` (both cells through klayout -zz, their schematics) and `make check` (layout checker on both cells) | 0.18 |
| signoff stage | `signoff run signoff/stage.toml`: DRC 30 s, LVS 2 s, PEX 2 s, spec 858 s (the ratio bench at 3 corners and 40 samples, the offset bench over 120 samples, about 14 s a session), faults 1980 s (three faults; comparator_width_halved reruns the 120 offset sessions with -j 2, under the contention noted above), rebuilt 0 s | 47.32 |
| ratio figures of each side | `python3 -m canard ratio-stats` on the stage's ratio logs | 0.02 |
| signoff regfile | `signoff run signoff/regfile.toml`, lock and spec rows only (nothing built yet) | 0.02 |
| all | | 58.90 |

The offset bench is the largest item. Its 120 sessions took 858 s on the 2 cores without
contention, and the comparator fault runs them again, so the whole run is about 42 minutes
when the fault run is not slowed (spec's 14.3 minutes counted twice). That leaves less than
20 minutes of the budget, and a slower machine would take more. One session of the offset
bench on one core took 7.0 to 10.8 s on the schematic (21 sessions) and about 14 s on the
extracted bank in this run.

Earlier ledger runs took 7.85 minutes in all (commit 8f45094) and 6.32 minutes (commit
008e5bd, the machine otherwise idle), before the comparator bank.

## Other measurements

| measurement | conditions | wall clock |
|---|---|---|
| `canard size` alone | working tree before commit aa3ac75 (the study of that commit, whose slewing model was corrected later), 2 cores | 49 s |
| `canard size` alone | the same, all 8 cores, with the same result file for file | 20 s |
| `make gmid gmid-doc` | clone of commit c8eeaac with `build/gmid` removed, all 8 cores, 7 values of VSB | 71 s, of which 56 s for the ten tables |
| `make gmid` | 9 values of VSB, 8 cores while other work ran | 61 s |
| cold `pip install -e '.[test]'` | new virtual environment with an empty HOME, 2 cores, klayout, numpy, matplotlib and pytest downloaded from PyPI | 25 s |

The apt step on a machine with no apt lists was not measured. The offset Monte Carlo, the
settling runs and the whole-stage extractions, the large items of the budget, are not
built yet.
