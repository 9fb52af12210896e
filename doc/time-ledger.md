# CI time ledger

Minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took N min").
Run: `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a fresh clone of
commit 008e5bd with a copy of the shared folder beside it, on this 8-core machine held to
2 cores and otherwise idle, 2026-12-21. Renew a line when its step changes.

| step | what it does | minutes (2 cores) |
|---|---|---|
| install | apt-get update and install make, patch; pip install -e '.[test]' (klayout, numpy, matplotlib and pytest were already installed in the machine's Python) | 0.20 |
| gm/ID tables | `make gmid gmid-doc`: 140 ngspice runs for the ten tables, 9 values of VSB each (219 s), then 44 runs of check tables and the page and plots | 4.10 |
| sizing | `make size`: the sizing study, four capacitor rounds of 18 candidates each, in a pool of 2 workers | 0.63 |
| tests | `make test`: 191 pytest cases and 2 expected failures. The gm/ID cases sweep small tables at three corners; the sizing cases read the tables just built | 0.60 |
| build | `make layout netlist` (cap_array GDS through klayout -zz, its schematic) and `make check` (layout checker) | 0.07 |
| signoff stage | `signoff run signoff/stage.toml`: DRC 17 s, LVS 1 s, PEX 1 s, spec 32 s (ratio bench at 3 corners and 40 mismatch samples), faults 9 s (two faults, each rebuilding and re-extracting cap_array alone, the sizing result kept), rebuilt (the gm/ID and sizing pages) 0 s | 0.70 |
| signoff regfile | `signoff run signoff/regfile.toml`: lock and spec rows only (nothing built yet) | 0.02 |
| all | | 6.32 |

`canard size` alone took 49 s of wall clock on 2 cores and 20 s on all 8, with the same
result file for file. That was measured on the working tree before commit aa3ac75, so with
the study of that commit, whose slewing model was corrected later.

The gm/ID tables on all 8 cores of the same machine, in a clone of commit c8eeaac after removing
`build/gmid`: `make gmid gmid-doc` took 71 s of wall clock, of which 56 s for the ten tables
(7 values of VSB then; with 9, `make gmid` took 61 s on 8 cores while other work ran).

A cold install, `pip install -e '.[test]'` into a new virtual environment with an empty
HOME on 2 cores, downloaded klayout, numpy, matplotlib and pytest from PyPI in 25 s. The
apt step on a machine with no apt lists was not measured. The budget is 60 minutes on
2 cores (CANARD architecture, Section 8). The offset Monte Carlo, the settling runs and the
whole-stage extractions, the large items of that budget, are not built yet.
