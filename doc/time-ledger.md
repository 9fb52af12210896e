# CI time ledger

CI must finish within 60 minutes on 2 cores (CANARD architecture, Section 8). The table
gives the minutes of each step of `.ci/run`, as the script prints them ("== ci: STEP took
N min"). The run was `taskset -c 0,1 env HOME=<empty folder> CI=true bash .ci/run` in a
fresh clone of commit 2e281da with a copy of the shared folder beside it, on this 8-core
machine held to 2 cores, on 2026-12-21. Other work on the machine during the run was
simulation of the opamp on the other cores. A line is renewed when its step changes.

| step | what it does | minutes (2 cores) |
|---|---|---|
| install | apt-get update and the install of make and patch, then pip install -e '.[test]' (klayout, numpy, matplotlib and pytest were already installed in the machine's Python) | 0.20 |
| gm/ID tables | `make gmid gmid-doc`, with 140 ngspice runs for the ten tables at 9 values of VSB each, then 44 runs of check tables, the page and the plots | 3.98 |
| sizing | `make size`, the sizing study with four capacitor rounds of 36 candidates each in a pool of 2 workers, each candidate judged at three output common modes, the comparator pairs, and 27 ngspice runs of the chosen opamp's netlist check | 1.05 |
| tests | `make test`, 421 pytest cases and 2 expected failures, run one after another. The gm/ID cases sweep small tables at three corners, the sizing cases read the tables just built and run the netlist check at ss_hot, and the comparator's timing and offset cases run the bank's schematic. | 5.63 |
| build | `make layout netlist` (both cells through klayout -zz, their schematics) and `make check` (layout checker on both cells) | 0.22 |
| signoff stage | `signoff run signoff/stage.toml`: DRC 20 s, LVS 8 s, PEX 8 s, spec 420 s (the ratio bench at 3 corners and 40 samples, and the offset bench over 120 samples on 2 workers), faults 910 s (three faults, of which comparator_width_halved reruns the 120 offset sessions on one worker), rebuilt 0 s | 22.18 |
| ratio figures of each side | `python3 -m canard ratio-stats` on the stage's ratio logs | 0.00 |
| signoff regfile | `signoff run signoff/regfile.toml`, lock and spec rows only (nothing built yet) | 0.02 |
| all | | 33.28 |

That commit had no opamp cell yet. The CI run of commit 931db2c on a fresh clone, taken the
same way on a quieter machine, took 29.32 minutes: install 0.20, gm/ID tables 3.35, sizing
1.02, tests 5.70, build 0.15, the opamp step 2.18 (the loop-gain, common-mode loop, start-up
and settling benches at three corners, each corner's benches one after another and the
corners side by side), signoff stage 16.70 (spec 313 s, faults 689 s), ratio-stats 0.00
and signoff regfile 0.02. The next commit runs the settling bench against its reference
method as well, and the opamp step then took 5.11 minutes on 2 cores of this machine in its
working tree (`taskset -c 2,3` on the step's own function). Of that, a settling case takes
about 8 s on one core with the bench's method and about 40 s with the reference, and a
start-up transient (12 us, clocked) about 45 s.

The comparator fault is the largest item. signoff runs it on one worker while the two cores
are held, so its 120 sessions run one after another and the second core idles for most of
its 15 minutes. The offset rows and the fault together take 22 minutes of the 33.

The same script on a fresh clone of commit 7009caf, with the earlier offset bench (a held-low
bisection of 11 steps, one reset and two held-high probes a sample), took 50.62 minutes in
all, with spec 831 s and faults 1651 s. During that run the other six cores were busy with
development work, which slows a run held to two cores, so the figure is on the high side. The
same steps before the signoff run took 9.24 minutes there against 11.08 here, where the
sizing study and the tests had grown.

Earlier ledger runs took 33.33 minutes (commit 250e0ec, the aimed offset bench), 58.90 minutes (commit f63ada8, the comparator fault under contention
from a second CI run), 7.85 minutes (commit 8f45094) and 6.32 minutes (commit 008e5bd), the
last two before the comparator bank.

## Other measurements

| measurement | conditions | wall clock |
|---|---|---|
| offset session, earlier and aimed bench | extracted bank, seeds 1 and 2 at each corner, one core each, two such pairs at once (doc/comparator.md) | 9.8 to 19.2 s earlier, 5.0 to 9.0 s aimed, and 58 % of the CPU time over the six |
| `canard size` alone | working tree before commit aa3ac75 (the study of that commit, whose slewing model was corrected later), 2 cores | 49 s |
| `canard size` alone | the same, all 8 cores, with the same result file for file | 20 s |
| `make gmid gmid-doc` | clone of commit c8eeaac with `build/gmid` removed, all 8 cores, 7 values of VSB | 71 s, of which 56 s for the ten tables |
| `make gmid` | 9 values of VSB, 8 cores while other work ran | 61 s |
| cold `pip install -e '.[test]'` | new virtual environment with an empty HOME, 2 cores, klayout, numpy, matplotlib and pytest downloaded from PyPI | 25 s |

The apt step on a machine with no apt lists was not measured. The settling runs and the
whole-stage extractions, the other large items of the budget, are not built yet, and the
budget table for them is not written yet.
