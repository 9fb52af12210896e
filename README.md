# CANARD

Capacitor And Amplifier Residue Designer: sizes, draws and signs off the front stage of a
background-calibrated pipelined ADC on IHP SG13G2 (1.2 V sg13_lv_nmos, sg13_lv_pmos,
cap_cmim), and a two-port 8T register file for the calibration weights. The plan is the
shared folder's "CANARD architecture"; this repository holds what is built of it.

Built so far: the gm/ID tables of both lv devices at every corner, the sizing model (the
stage's capacitors and the opamp topology study), the stage's capacitor array (cell
`cap_array`), its generators, its ratio bench, the project's layout rule checker, and the
sign-off configurations. Everything not
built or not met yet is listed, a row each, in `signoff/pending`.

## Set-up (a fresh Debian machine with the kit and the EDA tools installed)

    apt-get update && apt-get install -y make patch
    python3 -m pip install -e '.[test]'

The project needs these tools on PATH, as this machine has them: `ngspice`, `klayout`,
`magic`, `netgen` and `signoff`, with `PDK_ROOT` pointing at the folder that holds
`ihp-sg13g2`. `signoff` is the sign-off command the project relies on; only a last line
`SIGNOFF PASS` means signed off (`SIGNOFF OPEN` means that everything failing is on the
pending list, which is not a sign-off).

## The main job, on the default specification

    make signoff

sweeps the gm/ID tables (`build/gmid/`, about 1 minute on 8 cores and 4 on 2) and writes their page,
runs the sizing model on the design file `spec/stage.toml` and the specification
`signoff/stage.limits.toml` (`canard size`, about a minute; `build/sizing/stage.json` and
the page `build/sizing/sizing.md`), builds every layout (`build/gds/`) and schematic
(`build/netlist/`) from the sizing result, runs the layout checker, then
`signoff run signoff/stage.toml` and `signoff run signoff/regfile.toml`. Another design
file: `make signoff SPEC=my.toml`; another specification: `canard size --limits my.limits.toml`.
A gm/ID query: `canard gmid query --device sg13_lv_nmos --corner tt --gm-id 15 --l 0.5 --vds 0.6`.

## The tests

    make test

It builds the gm/ID tables first if they are missing, as the sizing tests read them.

## Layout of the repository

- `spec/stage.toml`: the design file, the choices the sizing model starts from (stage
  timing, loads, the opamp study's options), each with its reason.
- `signoff/`: the locked specification (`*.limits.toml`, copied unchanged), the
  configurations `stage.toml` and `regfile.toml`, and `pending`.
- `canard/layout/`: PCell wrapper (`pcells.py`), kit look-ups (`kit.py`), common-centroid
  placer (`placer.py`), router (`router.py`), the array generator (`cap_array.py`).
- `canard/gmid/`: the gm/ID tables' sweep (`sweep.py`), look-up and inverse queries (`table.py`),
  and their generated page and plots (`doc.py`); `doc/gmid.md` describes them.
- `canard/sizing/`: the sizing model (`canard size`): stage formulas and capacitors
  (`stage.py`), the opamp's bias and small-signal network (`opamp.py`), the study
  (`study.py`) and its record and page (`report.py`); `doc/sizing_model.md` describes it.
- `canard/netlist.py`: SPICE schematics, from the sizing result alone (a path apart from the layout).
- `canard/check/layout.py`: the layout rule checker (`canard check`): closed dummy ring and
  coinciding group centroids, read from the GDS and the schematic.
- `benches/`: ngspice benches (`ratio.py` with `ratio.sp`).
- `tests/`: pytest; `tests/cases/` the project's own test inputs, `tests/faults/` the
  planted faults (patches applied to a copy by `signoff`).
- `doc/`: the design-review table (`review.md`), the gm/ID tables (`gmid.md`, with the
  generated `gmid_figures.md` and plots that `make docs` copies in), the sizing model
  (`sizing_model.md`, with the generated `sizing.md`), the array's figures (`cap_array.md`)
  and the CI time ledger (`time-ledger.md`).
