# gm/ID tables

The sizing model reads the small-signal behaviour of sg13_lv_nmos and sg13_lv_pmos from
tables swept in batch ngspice on the kit's own models. One table holds one device at one
corner, on a grid of channel length, source-bulk, drain-source and gate-source voltage.
`make gmid` (or `canard gmid build`) writes them to `build/gmid/<corner>/<device>.npz`. They
are generated data and are never committed.

## Corners

The first three corners are the specification's, read from the locked limits of the front
stage. The skewed corners sf and fs are added at the typical corner's supply and temperature.

| corner | MOS library section | supply (V) | temperature (C) |
|---|---|---|---|
| tt | mos_tt | 1.20 | 27 |
| ss_hot | mos_ss | 1.08 | 125 |
| ff_cold | mos_ff | 1.32 | -40 |
| sf | mos_sf | 1.20 | 27 |
| fs | mos_fs | 1.20 | 27 |

## Grid

| axis | values |
|---|---|
| L | 0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.36, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0 um |
| VSB | 0 to 0.6 V in steps of 0.1 V, then 0.75 and 0.9 V |
| VDS | 0 to the corner's supply in steps of 20 mV |
| VGS | 0 to the corner's supply in steps of 10 mV |

Every device is swept as one finger of 5 um (w=5u, ng=1). A PMOS is described by magnitudes,
so its VGS, VDS, VSB, ID and Vth are positive numbers in the tables and in every query.

The width of a finger matters in this kit. At equal gm/ID, tt and VDS = 0.6 V the current
density of a 1 um NMOS finger is up to 12.5 % lower than that of a 5 um finger, and that of a
1 um PMOS finger up to 11 % higher. These figures come from the check tables that
`make gmid-doc` sweeps at 1, 2 and 10 um, and the generated gm/ID page gives them at each of
those widths (gm/ID tables: gm/gds, interpolation and finger width, section Finger width).
The tables therefore hold for 5 um fingers only, and a device sized from them is drawn in
fingers of 5 um. Scaling by the number of fingers of one width holds within 2 %, which
`test_width_scaling_at_one_finger_width` checks at 1 and 10 fingers.

## Quantities

Each quantity is computed from the PSP operating-point values that ngspice reports for the
device. Widths are the total drawn width in um.

| name | unit | meaning | from the PSP values |
|---|---|---|---|
| id_w | A/um | drain current over width | ids / W |
| gm_id | 1/V | gm/ID (undefined at VDS = 0, where ID is 0) | gm / ids |
| gm_gds | 1 | intrinsic gain | gm / gds |
| ft | Hz | transit frequency | gm / (2 pi cgg_w W) |
| cgg_w | F/um | gate capacitance, overlaps included | (cgg + cgsol + cgdol) / W |
| cgs_w | F/um | charge into the gate per volt on the source | (cgs + cgsol) / W |
| cgd_w | F/um | charge into the gate per volt on the drain | (cgd + cgdol) / W |
| cdb_w | F/um | charge into the bulk per volt on the drain, junction included | (cbd + cjd) / W |
| vth | V | threshold voltage | vth |
| vdsat | V | drain saturation voltage | vdss |
| sid_w | A2/Hz/um | drain thermal-noise current density | sid / W |

Each table also records its grid, corner, process, supply, temperature, finger width, the
simulator's version and the kit (the heading of its change log and a SHA-256 prefix of each
model file that the sweep reads).

## Queries

A look-up interpolates linearly in VGS, VDS and VSB. Between two lengths it interpolates in
log L, and the currents, capacitances, gain, fT and noise are taken as powers of L (linear in
log value against log L). VGS, Vth, Vdsat and gm/ID are interpolated linearly in log L.

The inverse query takes gm/ID, L, VDS and VSB and returns VGS, ID/W, gm/gds, fT and Cgg/W.
On each neighbouring grid line it finds where gm/ID falls through the requested value above
its peak in VGS, and it blends those results at fixed gm/ID, where they vary much less with
L than at fixed VGS. A bias outside the grid, or a gm/ID above the largest or below the
smallest on a neighbouring line, is refused with the axis and its range. Nothing is
extrapolated.

    canard gmid query --device sg13_lv_nmos --corner ss_hot --gm-id 15 --l 0.5 --vds 0.3

    from canard.gmid.table import open_table
    nmos = open_table("sg13_lv_nmos", "ss_hot")
    nmos.by_gm_id(15, 0.5, 0.3)          # {'vgs': ..., 'id_w': ..., 'gm_gds': ..., 'ft': ..., 'cgg_w': ...}
    nmos.at("cdb_w", 0.5, 0.55, 0.3)     # quantity, L, VGS, VDS (VSB defaults to 0)

## Build

One ngspice run covers one device, corner and length. It sweeps VGS and VDS for every VSB of
the grid and writes one binary raw file a VSB, which is read and deleted. Each run has its
own folder under `build/gmid/runs/` with the kit's `.spiceinit`, the deck and its log, and
runs with one simulator thread. The runs share one pool of at most as many workers as the
process may use cores (`--jobs` lowers it). A progress line is printed as each run ends.

A run that fails (an ngspice error, a missing raw file or vector, a sweep off its grid) stops
the build with the run's log named, and no table is written. Each table is read back and
checked before any is moved into place, so a table that would not load is never written.
Every table of the build is removed before it starts, so an earlier table is never taken
for a current one. A missing `PDK_ROOT`, a kit that is not under it, a missing or garbled
limits file and a truncated or garbled table each fail with the cause named.

The time to build every table on 2 and on 8 cores is in the CI time ledger.

## Checks

The tests (`tests/test_gmid.py`) sweep small tables at tt, ss_hot and ff_cold with the same
code and compare them at L = 0.5 um, VGS = VDS = 0.6 V with a second simulation or a hand
value. The decks are in `tests/cases/gmid/`.

| figure | compared with | tolerance |
|---|---|---|
| ID/W, gm/ID, gm/gds, Vth, Vdsat, sid/W (VSB = 0.3 V) | a direct operating point at that bias | 0.5 % |
| Cgg, Cgs, Cgd, Cdb (VSB = 0.3 V) | the charge into one terminal per volt on another, AC at 1 MHz | 1 % |
| fT | abs(h21) f at 100 MHz, drain at AC ground | 2 % |
| sid/W | .noise of the drain current at 1 GHz, which is larger by the flicker noise | 3 % |
| Vth | extrapolation at the largest gm, VDS = 20 mV | 50 mV |
| Vdsat (VGS = 0.8 V) | (VGS - Vth)/n, with n from the largest gm/ID of the same line | 10 % |
| gm/ID, gm/gds | the slopes of ID/W along the same table's VGS and VDS grid | 1 %, 3 % |
| inverse query between grid points | a direct operating point at the returned VGS | gm/ID 0.5 %, ID/W 2 %, gm/gds 1 % |
| ID/W at 1 and 10 fingers | a direct operating point | 2 % |
| ID order at VGS = VDS = 0.9 V | ss_hot < tt < ff_cold, with the least picked in both orders | exact |

A look-up on a grid point returns the stored value exactly, and an inverse query at a
stored gm/ID returns the stored VGS.

The generated gm/ID page (gm/ID tables: gm/gds, interpolation and finger width, written by
`make gmid-doc`) gives gm/gds of both devices at gm/ID 10 and 15 for L = 0.13, 0.26, 0.5, 1
and 2 um at each corner, the error of the inverse query at the midpoint of every pair of
grid lengths against a table swept at that length, and the finger-width figures. Signoff
compares the committed page with the one built in the same run (its rebuilt check).

## Listed misses

| test | outcome | reason |
|---|---|---|
| `test_width_scaling_across_finger_widths` | fails, marked as an expected failure | ID/W of one 10 um finger against one 1 um finger at L = 0.5 um, VGS = VDS = 0.6 V and tt differs by +29.7 % for the NMOS (39.21 against 30.22 uA/um) and by -11.4 % for the PMOS (4.578 against 5.169 uA/um), read from the test's failures with `pytest --runxfail` on commit f728cf0. The kit's models do not scale with finger width, so the tables fix it at 5 um. |

## Plots

Each plot shows gm/ID against ID/W and gm/gds against gm/ID at half the supply and
VSB = 0, one plot for each of the specification's corners. They are generated by
`make gmid-doc`, which also plots sf and fs in `build/gmid/doc/`.

![tt](gmid_tt.png)
![ss_hot](gmid_ss_hot.png)
![ff_cold](gmid_ff_cold.png)
