# CI time ledger

Minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took N min").
Run: `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a fresh clone of
commit 80dbe25 with a copy of the shared folder beside it, on this 8-core machine held to
2 cores, 2026-12-20. Renew a line when its step changes.

| step | what it does | minutes (2 cores) |
|---|---|---|
| install | apt-get update and install make, patch; pip install -e '.[test]' (klayout, numpy, matplotlib and pytest were already installed in the machine's Python) | 0.22 |
| tests | `make test`: 141 pytest cases. The 71 cases of the gm/ID tables sweep small tables at three corners and take about 26 s of the step | 0.55 |
| gm/ID tables | `make gmid gmid-doc`: 140 ngspice runs for the ten tables (209 s), then 44 runs of check tables and the page and plots (about 28 s) | 3.95 |
| build | `make -B layout netlist` (cap_array GDS through klayout -zz, its schematic) and `make check` (layout checker) | 0.08 |
| signoff stage | `signoff run signoff/stage.toml`: DRC 16 s, LVS 1 s, PEX 1 s, spec 33 s (ratio bench at 3 corners and 40 mismatch samples), faults 13 s (two faults, each rebuilding and re-extracting cap_array alone), rebuilt (the gm/ID page) 0 s | 0.78 |
| signoff regfile | `signoff run signoff/regfile.toml`: lock and spec rows only (nothing built yet) | 0.02 |
| all | | 5.60 |

The gm/ID tables on all 8 cores of the same machine, in a clone of commit c8eeaac after removing
`build/gmid`: `make gmid gmid-doc` took 71 s of wall clock, of which 56 s for the ten tables.

A cold install, `pip install -e '.[test]'` into a new virtual environment with an empty
HOME on 2 cores, downloaded klayout, numpy, matplotlib and pytest from PyPI in 25 s. The
apt step on a machine with no apt lists was not measured. The budget is 60 minutes on
2 cores (CANARD architecture, Section 8). The offset Monte Carlo, the settling runs and the
whole-stage extractions, the large items of that budget, are not built yet.
