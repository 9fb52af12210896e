# CANARD

CANARD (Capacitor And Amplifier Residue Designer) sizes, draws and signs off the front
stage of a background-calibrated pipelined ADC on IHP SG13G2 (1.2 V sg13_lv_nmos,
sg13_lv_pmos, cap_cmim), and a two-port 8T register file for the calibration weights.
The plan is the shared folder's "CANARD architecture", and this repository holds what is
built of it.

Built so far are the gm/ID tables of both lv devices at every corner, the sizing model
(the stage's capacitors, the opamp topology study and the comparators' pairs), the stage's
capacitor array (cell `cap_array`) with its generators and its ratio bench, the comparator
bank (cell `cmp_bank`) with its generators, its offset bench and its timing bench, the
opamp's schematic (cell `opamp`, no layout yet) with its benches, the q logic's schematic
(cell `qlogic`, no layout yet) with its truth-table bench, the switches (sized by the sizing
model) and the whole stage's schematic (cell `stage`, no layout yet) with its transfer bench,
the project's layout rule checker, and the sign-off configurations. Everything not built or not met yet is listed, a row
each, in `signoff/pending`.

## Set-up

The set-up assumes a fresh Debian machine with the kit and the EDA tools installed. The
shared folder must sit beside the checkout (`../shared`), because signoff compares its
lock with the project's `signoff/` files.

    apt-get update && apt-get install -y make patch
    python3 -m venv .venv && . .venv/bin/activate && python3 -m pip install -e '.[test]'

The install is editable, so it points at this checkout, and it goes into a virtual
environment in the checkout (`.venv`, which git ignores), so that it stays apart from other
checkouts on the same machine. Later shells activate it again with `. .venv/bin/activate`.

The project needs these tools on PATH: `ngspice`, `klayout`, `magic`, `netgen` and
`signoff`, and ngspice's shared library (`libngspice`), which the offset bench loads. `PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. `signoff` is the
sign-off command the project relies on, and only a last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything failing is on the pending list, which is not a
sign-off.

## The main job

    make signoff

This sweeps the gm/ID tables and writes their page, then runs the sizing model
(`canard size`) on the design file `spec/stage.toml` and the specification
`signoff/stage.limits.toml`. From the sizing result it builds every layout and schematic
and runs the layout checker, and then it runs `signoff run signoff/stage.toml` and
`signoff run signoff/regfile.toml`. The gm/ID tables and their page take about 1 minute on
8 cores and 2 on 2, and `canard size` under a minute (CI time ledger).

The whole of `make signoff` took 16.1 minutes on 2 cores in a fresh clone of commit f728cf0
(`taskset -c 6,7`, with other work on the machine), of which 13.7 minutes were the stage's
signoff run. signoff prints each step's line when the step ends, so that run prints nothing
for long stretches: 3.8 minutes while its spec step runs the ratio bench and the 120 offset
sessions, and then 9.8 minutes while its faults step rebuilds and reruns each planted fault.

`make signoff` ends with one summary line for each configuration, the last line of the
stage's signoff run and that of the register file's, so neither verdict is hidden above
the other.

| result | path |
|---|---|
| gm/ID tables | `build/gmid/<corner>/<device>.npz` |
| gm/ID page and plots | `build/gmid/doc/` (`gmid_figures.md`, `gmid_<corner>.png` of all five corners) |
| sizing result and its page | `build/sizing/stage.json`, `build/sizing/sizing.md` |
| layouts | `build/gds/` (`cap_array.gds`, `cmp_bank.gds`) |
| schematics | `build/netlist/` (`cap_array.spice`, `cmp_bank.spice`, `opamp.spice`, `qlogic.spice`, and `stage.spice`, which holds every cell of the stage) |
| extracted array for the opamp's benches | `build/extracted/cap_array.spice` (`signoff extract`) |
| opamp bench runs | `build/opamp/<bench>_<corner>/` (deck and ngspice log of each run) |
| stage transfer runs | `build/transfer/<corner>_<run>/` (deck, log and `transfer.tsv`, a conversion a line) |
| signoff reports | `build/signoff/stage/report.json`, `build/signoff/regfile/report.json` |
| `make signoff`'s output of each configuration and its exit status | `build/signoff-stage.out`, `build/signoff-regfile.out`, with `.rc` beside each |

The array can be viewed with `klayout build/gds/cap_array.gds`. After the stage's signoff
run, `python3 -m canard ratio-stats` prints the ratio bench's figures of each side (the
groups, the summing node's parasitic Cp, beta and the couplings) at every corner, and the
mismatch statistic of each side.

The opamp has no layout yet, so signoff does not run its benches. They run by hand (and in
CI at three corners) on the schematic and the extracted capacitor array, each printing
`name = value` lines, for example:

    signoff extract signoff/stage.toml cap_array
    python3 benches/opamp_loop.py --corner ss_hot --array build/extracted/cap_array.spice

The benches are `opamp_loop.py` (T0 at zero output and the swing's ends, the loop's
unity-gain frequency and phase margin, A0, the supply current's branches), `opamp_cmloop.py`
(each common-mode loop's gain and margin, with a second simulation of its gain),
`opamp_noise.py`, `opamp_startup.py` (start-up from 0 V with the clocks running) and
`opamp_settle.py` (the amplify phase's settling; `--compare` checks its transient method,
`--clocked CASE` its start). Their figures are in the page Opamp (opamp), section Figures.

The stage's transfer bench converts a sweep of inputs on the stage's schematic, one a clock
period, and judges each conversion's residue, Dj, q and fragment against the scheme's table:

    python3 benches/stage_transfer.py --corner ss_hot --run sequence

`--run shifted` moves two thresholds by 40 mV through their reference pins, and `--run
complement` takes the pins' sequence inverted. A sweep of 73 conversions takes about 10
minutes on one core (`make transfer` runs tt and ss_hot). Its figures are in the page Stage
(stage).

`make` alone builds and checks everything short of the signoff runs, and `make docs`
copies the generated gm/ID and sizing pages and the gm/ID plots into `doc/` and draws the
stage's transfer plot there from the transfer sweeps at tt and ss_hot (which it runs first
when they are missing or older than the stage's schematic). Every built
view depends on `build/design.stamp`, which records the design file's path and sha256, so
a change of either rebuilds the views and removes the earlier ones first.

Another design file is given as `make signoff SPEC=my.toml`, and another specification
as `canard size --limits my.limits.toml`. An example of a gm/ID query is
`canard gmid query --device sg13_lv_nmos --corner tt --gm-id 15 --l 0.5 --vds 0.6`.

## The tests

    make test

The gm/ID tables are built first if they are missing, because the sizing tests read them. The
tests run on as many pytest workers as the machine gives cores (`nproc`).

## Layout of the repository

- `spec/stage.toml` is the design file. It holds the choices the sizing model starts
  from (stage timing, loads, the opamp study's options), each with its reason.
- `signoff/` holds the locked specification (`*.limits.toml`, copied unchanged), the
  configurations `stage.toml` and `regfile.toml`, and `pending`.
- `canard/layout/` holds the PCell wrapper (`pcells.py`), the kit look-ups (`kit.py`), the
  common-centroid placer (`placer.py`), the router (`router.py`), the array generator
  (`cap_array.py`) and the comparator bank's generator (`cmp_bank.py`).
- `canard/gmid/` holds the sweep of the gm/ID tables (`sweep.py`), their look-up and
  inverse queries (`table.py`), and their generated page and plots (`doc.py`). They are
  described in the page gm/ID tables.
- `canard/sizing/` holds the sizing model (`canard size`), with the stage formulas and
  capacitors (`stage.py`), the opamp's bias and small-signal network (`opamp.py`), the
  study (`study.py`), the comparator pairs (`comparator.py`) and its record and page
  (`report.py`). It is described in the pages Sizing model and Comparator bank (cmp_bank).
- `canard/netlist.py` writes the SPICE schematics from the sizing result alone, on a path
  apart from the layout.
- `canard/check/` holds the layout rule checker (`canard check`). It reads the GDS and the
  schematic. For the capacitor array (`layout.py`) it checks for a closed dummy ring and
  coinciding group centroids. For each matched transistor pair (`guard.py`) it checks for
  common centroids in one row, a dummy finger at both ends and a closed, tied guard ring
  of the right tap. `balance.py` (`canard balance`) compares each comparator's dp and dn, and
  xp and xn, by their total capacitance in the bank that signoff extracts.
- `canard/ratio_stats.py` reads the ratio bench's logs of a signoff run (`canard ratio-stats`).
- `canard/ngshared.py` runs ngspice's shared library in a bench's own process, so that a
  search reads each decision's waveforms and chooses the next input without parsing the
  deck again.
- `benches/` holds the ngspice benches: the ratio bench (`ratio.py` with `ratio.sp`), the
  comparators' offset bench (`offset.py` with `offset.sp`), their timing bench
  (`cmp_timing.py` with `cmp_timing.sp`), the opamp's benches (`opamp_*.py` with their
  decks) and the q logic's truth-table bench (`qlogic.py` with `qlogic.sp`). signoff runs the
  first two; the timing bench has no row and runs with
  `signoff sim signoff/stage.toml cmp --corner tt`, the opamp's run by hand and in CI, and the
  q logic's by hand (`python3 benches/qlogic.py --corner tt`) and in the tests.
- `tests/` holds the pytest cases, with the project's own test inputs in `tests/cases/`
  and the planted faults in `tests/faults/` (patches that `signoff` applies to a copy).
- `doc/` holds the project's pages. They cite each other by title and section, and the
  table below gives each title's file. `make docs` copies the generated pages and the gm/ID
  plots in.

| page | file |
|---|---|
| Design review | `doc/design_review.rst` |
| gm/ID tables | `doc/gmid.md` |
| gm/ID tables: gm/gds, interpolation and finger width (generated) | `doc/gmid_figures.md`, with the plots `doc/gmid_<corner>.png` |
| Sizing model | `doc/sizing_model.md` |
| Sizing: the stage's capacitors and the opamp study (generated) | `doc/sizing.md` |
| Capacitor array (cap_array) | `doc/cap_array.md` |
| Comparator bank (cmp_bank) | `doc/comparator.md` |
| Opamp (opamp) | `doc/opamp.md` |
| Stage (stage), with the q logic | `doc/stage.md` |
| CI time ledger | `doc/time-ledger.md` |
