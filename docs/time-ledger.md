# CI time ledger

Minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took N min").
Run: `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a fresh clone of
commit 8a8c65a with a copy of the shared folder beside it, on this 8-core machine held to
2 cores, 2026-12-20. Renew a line when its step changes.

| step | what it does | minutes (2 cores) |
|---|---|---|
| install | apt-get update and install make, patch; pip install -e '.[test]' (klayout, pytest already in the cache) | 0.22 |
| tests | `make test`: 70 pytest cases (layout checker cases, ratio bench hand checks, placer, router, design file, kit look-ups, reset probe) | 0.12 |
| build | `make -B layout netlist` (cap_array GDS through klayout -zz, its schematic) and `make check` (layout checker) | 0.07 |
| signoff stage | `signoff run signoff/stage.toml`: DRC 15 s, LVS 5 s, PEX 5 s, spec 28 s (ratio bench at 3 corners and 40 mismatch samples), faults 10 s (two faults, each rebuilding and re-extracting cap_array alone) | 0.65 |
| signoff regfile | `signoff run signoff/regfile.toml`: lock and spec rows only (nothing built yet) | 0.02 |
| all | | 1.07 (wall clock 1 min 4 s) |

Not measured: the install step on a machine with an empty pip cache and no apt lists,
where downloading klayout from PyPI adds its download time. The budget is 60 minutes
on 2 cores (architecture.md Section 8); the offset Monte Carlo, the settling runs and
the whole-stage extractions, the large items of that budget, are not built yet.
