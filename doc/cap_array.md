# Capacitor array (cap_array)

The array holds Cs1, Cs2 and Cf of both sides of the fully differential flip-around MDAC.
Each side has 20 cap_cmim units, interleaved with the other side's around one centroid
inside a closed ring of dummy units. The top plates of a side form its summing node, and
each group's bottom plates form one port.

## Ports

| Port | Connects |
|---|---|
| sum_p, sum_n | top plates of the p and n side's units (the opamp's inputs) |
| cs1_p, cs2_p, cf_p | bottom plates of the p side's Cs1, Cs2 and Cf |
| cs1_n, cs2_n, cf_n | bottom plates of the n side's Cs1, Cs2 and Cf |
| vss | both plates of every dummy unit, and the shield lines and tracks |

## Parameters

The sizing model chooses the unit and the counts (`canard size`, described in the sizing
model's page) and writes them to `build/sizing/stage.json`. The generator and the schematic
read them from there.

| Parameter | Value | Reason |
|---|---|---|
| unit | 11 um x 11 um cap_cmim | 3.67 pF a side, where the sizing study's capacitor rounds stop within the supply_current row and its design margin (the generated sizing page, The study) |
| counts a side | Cs1 = 5, Cs2 = 5, Cf = 10 | radix 2 with Cs split into equal halves |
| unit capacitance | 183.26 fF by hand | 1.5 fF/um2 x 121 um2 + 0.04 fF/um x 44 um (the kit's cap_cmim model) |

## Placement

The placer (canard/layout/placer.py) hands out point-symmetric pairs of places, outward
from the centre, each to the group furthest behind its share. There are 5 x 8 active units
and 30 dummy units in the ring, 7 x 10 units in all at a pitch of 12.8 um (the unit, twice
the 0.6 um Metal5 enclosure and the 0.6 um wide-Metal5 space). Because Cs1 and Cs2 have odd
counts, their centroids cannot all sit on the array's, and the worst lies 0.2 grid steps
off. In the map below, rows are shown top first, `.` is a dummy and 0 to 5 are cs1_p,
cs2_p, cf_p, cs1_n, cs2_n and cf_n.

    . . . . . . . . . .
    . 2 4 2 1 4 5 0 5 .
    . 2 3 0 5 1 3 2 5 .
    . 1 5 2 3 0 2 5 1 .
    . 5 2 3 4 5 0 3 2 .
    . 5 0 5 4 1 2 4 2 .
    . . . . . . . . . .

## Wiring

The two sides are wired as mirror images of each other.

Each column carries three TopMetal2 lines over its whole height, with vss in the middle and
the two summing lines 4 um either side of it. The order is sum_p, vss, sum_n in even columns
and sum_n, vss, sum_p in odd columns, so two neighbouring columns face each other with lines
of the same net, and every sum_p line is separated from a sum_n line by a vss line. A unit's
top plate reaches its side's line through TopVia2. The sum_p lines end on a TopMetal1 bus
above the array and the sum_n lines on one below it, and a vss bus lies beyond each of
them. The vss lines reach both vss buses, so each summing bus has the array on one side and
a vss bus on the other.

Under each row lie nine Metal3 tracks, centred on the row. From the bottom they carry vss,
cf_p, cs2_p, cs1_p, vss, cs1_n, cs2_n, cf_n and vss, so each side's tracks are the mirror
of the other's about the middle vss track, and vss lies between the two groups and at both
edges. A unit's bottom plate reaches its track through a Via4 bar in the Metal5 margin
nearer that track (the lower margin on side p, the upper margin on side n) and a Metal4
stub at the unit's centre, so a stub crosses only its own side's tracks. The p tracks end
on Metal2 trunks left of the array and the n tracks on trunks right of it. The vss tracks
run from the left vss trunk to the right one, and both vss trunks are stacked up to both
vss buses. Dummy units tie both plates to vss.

The cell measures 137.2 um x 109.0 um (14955 um2). The array of 11.4 um units drawn by the
same generator measured 141.2 um x 111.8 um, and the first wiring, with one line order in
every column and all tracks in one order on the left, 138.7 um x 106.8 um with those
units. The stretch row area (20000 um2) is meant for the whole stage.

## Figures

The figures below come from `make signoff` on commit 883963a (this machine, all cores),
read from build/signoff/stage/spec/ratio/<corner>/command.log and
tabulated by `python3 -m canard ratio-stats`. The ratio bench (benches/ratio.py) drives
each port of the Magic-extracted array in turn at 1 MHz with every other port held, all in
one ngspice session, and reads the charge into each held port. Extraction is with
coupling capacitance and no wire resistance.

### Ratio

| Corner | Cs1_p (fF) | Cs2_p (fF) | Cf_p (fF) | err_p (%) | err_n (%) | ratio.err_pct, worse side (%) |
|---|---|---|---|---|---|---|
| tt | 920.286 | 920.113 | 1840.406 | -0.0004 | +0.0228 | +0.0228 |
| ss_hot (cap wcs) | 1011.410 | 1011.238 | 2022.655 | -0.0003 | +0.0207 | +0.0207 |
| ff_cold (cap bcs) | 829.344 | 829.172 | 1658.522 | -0.0004 | +0.0253 | +0.0253 |

The binding row cap_ratio (at most 0.2 % either way) is met at all three corners, with the
worst error +0.0253 % at ff_cold. Side n reads about 0.02 % above side p at every corner,
as it did on the array of 11.4 um units (about 0.03 %). This is about 0.4 fF on 1.8 pF, and
its cause has not been found. A unit reads 184.06 fF on the extracted array at tt
(920.286 fF over 5), 0.4 % above the hand value, because the wiring couples to the summing
node.

### Parasitics of each side

Cp is the summing node's capacitance to everything but its own three groups, with the
bridge to the other summing node counted twice because that node swings the other way in
differential mode. beta is Cf over the sum of the side's groups and Cp. The sampling load
is the capacitance of a side's joined bottom plates to vss and to the other summing node,
which are both held while the input is sampled. The extracted wiring capacitances carry no
corner, so these figures are the same at all three corners except beta. The right-hand
columns give side p of the same generator's array of 11.4 um units (`make signoff` on
commit d73b80b) and of its first wiring (commit dc5c5a4) with the same units.

| Figure | p | n | p/n difference | p, 11.4 um units | p, first wiring |
|---|---|---|---|---|---|
| sum_p to sum_n bridge (fF) | 39.17 | | | 55.49 | 92.39 |
| summing node to vss (fF) | 109.25 | 108.31 | 0.9 % | 121.64 | 122.45 |
| Cp, differential mode (fF) | 191.57 | 190.51 | 0.6 % | 237.91 | 312.53 |
| beta at tt | 0.4753 | 0.4753 | 0.0 % | 0.4717 | 0.4634 |
| beta at ss_hot | 0.4774 | 0.4775 | 0.0 % | 0.4741 | |
| beta at ff_cold | 0.4727 | 0.4728 | 0.0 % | 0.4687 | |
| Cf to vss (fF) | 106.81 | 106.69 | 0.1 % | 110.43 | 20.84 |
| Cf to the other side's Cs1 (fF) | 10.11 | 10.11 | 0.0 % | 10.43 | 94.97 |
| sampling load (fF) | 214.27 | 212.08 | 1.0 % | 222.71 | 57.34 |
| one side's bottom plates to the other's (fF) | 61.67 | | | 63.63 | 155.24 |

beta is 0.500001 with no Cp. No p/n difference is above 10 % of the larger value, so no
coupling is a listed miss. With the first wiring, Cf to vss, Cf to the other side's Cs1
and the sampling load differed between the sides by 58 to 87 %. The vss tracks beside
every group raise the sampling load to about 5.8 % of the 3.67 pF sampling capacitance, in
exchange for equal sides.

The bridge of 55.49 fF on the 11.4 um array had two parts, which were estimated from Magic
extractions of a two-unit test layout that is not kept in the repository. Two top plates
side by side couple by 0.80 fF, and the placement has 38 such pairs of a p unit beside an n
unit (30 fF). A summing line over a top plate of the other side couples by 0.52 fF, and
there are 40 such crossings (21 fF). The 11 um array's bridge, 39.17 fF, is lower than the
smaller units alone explain: an array of 11.7 um units from the same generator, extracted
as a probe with the same bench at tt (`signoff sim signoff/stage.toml ratio`, not kept),
gave 51.80 fF. The cause has not been traced. A placement that keeps the sides apart would
cut the first part, but it would put one side next to the dummy ring and make the sides
unlike.

The sizing model takes `cp_per_unit_ff` = 11.9 fF a unit for Cp, the largest of the three
5/5/10 arrays extracted so far (9.58 fF a unit with 11 um units, 11.90 fF with 11.4 um and
11.50 fF with 11.7 um). With 9.6 fF the study picks the 11.7 um array at 1.340 mA (a `canard
size` probe run with that value on the tree before commit 2e281da, not kept), whose Cp is
11.5 fF a unit, so a figure taken from whichever array was drawn last would not settle.
On this array the model's Cp is 46 fF a side above the extracted one, and its beta 0.4590 at
ss_hot (sizing page) lies under the extracted 0.4774, so the model's loop gain and settling
are on the safe side.

### Mismatch

The stretch row cap_ratio_mismatch reads ratio.err_pct, the worse side of each sample, over
40 fixed-seed samples at tt. Because the worse of two sides is taken, its sigma is larger
than one side's. The table gives both sides' statistics from the same 40 samples, with the
sample standard deviation (n - 1), which reproduces signoff's figure for the row.

| Figure | Mean (%) | Sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |
|---|---|---|---|---|
| err_p_pct | -0.0025 | 0.0350 | -0.1074 | +0.1024 |
| err_n_pct | +0.0186 | 0.0369 | -0.0921 | +0.1293 |
| ratio.err_pct (the row's figure) | +0.0142 | 0.0467 | -0.1258 | +0.1543 |

The row (at most 0.2 % either way) is met at +0.1543 %. Its sigma is 1.3 times either
side's, so its figure moves with the seeds more than either side's does. With 11.4 um units
and the same 40 seeds the row read +0.1887 % (commit d73b80b), and with 11.5 um units
+0.1546 % (commit 51f8cbb), because the kit draws each sample's devices anew when their
size changes. The sizing model's 3 sigma of one side is
3 x 1 % x sqrt(2 / (10 x 121)) = 0.122 %, from the kit's MIM mismatch of 1 % over
sqrt(area in um2) a device (agauss in capacitors_mod_mismatch.lib). The larger end of
side p, 0.107 %, lies under it and that of side n, 0.129 %, above it. Side n's mean of
+0.019 % holds the systematic +0.023 % of the ratio table, and the sides' sigmas of 0.0350
and 0.0369 % lie 14 and 9 % under the model's 0.0407 %, within the spread that 40 samples
allow.

### Faults

| Fault | Planted change | Expected | Outcome |
|---|---|---|---|
| cs1_one_unit_larger | Cs1 drawn one unit larger (patch to canard/params.py) | +10 % on 5/5/10 ((6 + 5) / 10 - 1) | fails spec:cap_ratio |
| dummy_ring_removed | the ring is not drawn (patch to canard/layout/cap_array.py) | checker reports "dummy ring open" | caught |

tests/test_ratio_bench.py reads +12.5 % for a Cs1 one unit larger on the 4/4/8 schematic,
the hand value (5 + 4) / 8 - 1.

## Checks

| Check | Outcome (same run) |
|---|---|
| DRC, the kit's KLayout deck (density and antenna rules not run) | clean |
| LVS with pins and sizes | match |
| PEX | done |
| layout checker (`make check`) | 70 units, 40 active, a closed ring of 30 dummies, centroids within 0.2 grid steps (tolerance 1) |
| faults | 2 of 2 caught |
