# CI time ledger

CI must finish within 60 minutes on 2 cores (CANARD architecture, Section 8). The table
gives the minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took
N min"). The run was `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a
fresh clone of commit 8f45094 with a copy of the shared folder beside it, on this 8-core
machine held to 2 cores, on 2026-12-21. Other work on the machine during the run was
limited to reading files. A line is renewed when its step changes.

| step | what it does | minutes (2 cores) |
|---|---|---|
| install | apt-get update and the install of make and patch, then pip install -e '.[test]' (klayout, numpy, matplotlib and pytest were already installed in the machine's Python) | 0.23 |
| gm/ID tables | `make gmid gmid-doc`, with 140 ngspice runs for the ten tables at 9 values of VSB each, then 44 runs of check tables, the page and the plots | 4.88 |
| sizing | `make size`, the sizing study with four capacitor rounds of 18 candidates each in a pool of 2 workers | 0.85 |
| tests | `make test`, 231 pytest cases and 2 expected failures. The gm/ID cases sweep small tables at three corners, and the sizing cases read the tables just built. | 1.10 |
| build | `make layout netlist` (cap_array GDS through klayout -zz, its schematic) and `make check` (layout checker) | 0.10 |
| signoff stage | `signoff run signoff/stage.toml`, with DRC 19 s, LVS 1 s, PEX 1 s, spec 29 s (ratio bench at 3 corners and 40 mismatch samples, one ngspice session of eight AC analyses each), faults 9 s (two faults, each rebuilding and re-extracting cap_array alone, the stamp and sizing result kept) and rebuilt (the gm/ID and sizing pages) 0 s | 0.65 |
| ratio figures of each side | `python3 -m canard ratio-stats` on the stage's ratio logs | 0.00 |
| signoff regfile | `signoff run signoff/regfile.toml`, lock and spec rows only (nothing built yet) | 0.03 |
| all | | 7.85 |

The previous ledger run, on commit 008e5bd with the machine otherwise idle, took 6.32 minutes
in all, with 4.10 minutes for the gm/ID tables.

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
