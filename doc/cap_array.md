# cap_array: the stage's capacitor array

Cs1, Cs2 and Cf of both sides of the fully differential flip-around MDAC, 20 cap_cmim units
a side, interleaved around one centroid inside a closed ring of dummy units.

## Parameters (from the sizing model)

- Unit: 11.5 um x 11.5 um cap_cmim. Counts a side: Cs1 = 5, Cs2 = 5, Cf = 10 (radix 2:
  Cs1 + Cs2 = Cf). `canard size` chooses them (doc/sizing_model.md) and writes them to
  `build/sizing/stage.json`, from which the generator and the schematic read them.
- Reason: the sizing study's capacitor rounds. Cs + Cf a side grows from the kT/C figure of
  snr_ktc while the best opamp still meets the binding rows; it stops at 4.00 pF a side,
  where the predicted SNR is 71.0 dB at ss_hot (doc/sizing.md). Hand value of a unit,
  from the kit's cap_cmim model (CJ = 1.5 fF/um2, CJSW = 0.04 fF/um):
  1.5 x 132.25 + 0.04 x 46 = 200.215 fF; 20 units give 4.004 pF a side.

## Drawing (canard/layout/cap_array.py, make layout)

- Placement (canard/layout/placer.py): 5 x 8 active units, point-symmetric pairs handed out
  outward from the centre to the group furthest behind its share; ring of 30 dummy units;
  7 x 10 units in all at a pitch of 13.3 um (unit + 2 x 0.6 um Metal5 enclosure + 0.6 um
  wide-Metal5 space). With an odd count in Cs1 and Cs2 their centroids cannot all sit on
  the array's; the worst lies 0.2 grid steps off. Rows top first, `.` a dummy, 0 to 5 =
  cs1_p, cs2_p, cf_p, cs1_n, cs2_n, cf_n:

      . . . . . . . . . .
      . 2 4 2 1 4 5 0 5 .
      . 2 3 0 5 1 3 2 5 .
      . 1 5 2 3 0 2 5 1 .
      . 5 2 3 4 5 0 3 2 .
      . 5 0 5 4 1 2 4 2 .
      . . . . . . . . . .

- Top plates: TopVia2 to one of three TopMetal2 lines over each column (sum_p, vss,
  sum_n), each over the whole array height, so every unit sees the same lines at the same
  offsets; lines end on TopMetal1 buses (sum_p and vss above, sum_n below).
- Bottom plates: a Via4 bar in the plate's lower margin, a Metal4 stub at the unit's centre,
  Via3 to the net's Metal3 track; every row carries one track for each bottom net and vss,
  all of one length, under the plates; Metal2 trunks left of the array. Dummies tie both
  plates to vss.
- Size 139.7 um x 107.5 um; signoff's figure cap_array.area_um2 = 15018, 75 % of the
  stretch row area (20000 um2), which is meant for the whole stage.

## Figures

Run: CI run of commit 23250d8 held to 2 cores (doc/time-ledger.md), `signoff run
signoff/stage.toml`, logs in build/signoff/stage/spec/ratio/<corner>/command.log; the
capacitances are those the ratio bench (benches/ratio.py) reads from each summing node of
the Magic-extracted array (parasitics "c", no wire resistance).

| corner | Cs1_p fF | Cs2_p fF | Cf_p fF | err_p % | err_n % | ratio.err_pct (worse side) |
|---|---|---|---|---|---|---|
| tt | 1006.658 | 1006.357 | 2013.037 | -0.0011 | +0.0299 | +0.0299 |
| ss_hot (cap wcs) | 1106.255 | 1105.954 | 2212.231 | -0.0010 | +0.0272 | +0.0272 |
| ff_cold (cap bcs) | 907.261 | 906.960 | 1814.243 | -0.0012 | +0.0332 | +0.0332 |

- cap_ratio (limit +-0.2 %): met at all three corners; worst +0.0332 % at ff_cold,
  margin 0.167 % to the limit. Side n is 0.03 % above side p at every corner: the two
  sides are not wired alike.
- cap_ratio_mismatch (stretch, 40 fixed-seed samples at tt, mean +- 3 sigma of the worse
  side of each sample): -0.131 % to +0.155 %, met. The sizing model's 3 sigma of one side,
  from the kit's MIM mismatch (1 % / sqrt(area in um2) a device, agauss in
  capacitors_mod_mismatch.lib): 3 x 1 % x sqrt(1/(10 x 132.25) + 1/(10 x 132.25)) = 0.117 %.
- Unit capacitance: 201.33 fF a unit on the extracted array at tt (1006.658 fF / 5), 0.6 %
  above the hand value: the coupling of the wiring to the summing node.
- Wiring capacitance (signoff's cap_array.wiring_fF): 1363 fF over all nets.
- The summing node's own load from the array (extracted netlist of the same run), against
  the sizing model's estimate of 13.6 fF a unit (272.0 fF for 20 units):

  | side | to vss | to the substrate node | to the other summing node | to the other side's bottom plates | in differential mode |
  |---|---|---|---|---|---|
  | p | 122.4 fF | 6.1 fF | 90.6 fF | 5.2 fF | 314.9 fF |
  | n | 104.9 fF | 12.9 fF | 90.6 fF | 5.6 fF | 304.6 fF |

  In differential mode the bridge between the summing nodes counts twice. The model's
  estimate is 14 % under the extracted figure of side p, so its beta is high by about
  1 % (43 fF on 4.35 pF at the summing node), a change of under 0.1 dB in T0. In the
  6/6/12 array of the CI run of aa3ac75 the same estimate was 16 % over (280.7 fF
  extracted): the bridge does not grow with the unit count alone. The two sides differ by
  3 %.
- A Cs1 one unit larger (fault cs1_one_unit_larger, a patch to canard/params.py): +12.5 %
  by hand for 4/4/8 ((5 + 4) / 8 - 1), which tests/test_ratio_bench.py reads from the
  schematic; for the drawn 5/5/10 it is (6 + 5) / 10 - 1 = +10 %. signoff's fault run
  fails spec:cap_ratio with it.

## Checks

- signoff (same run): DRC clean (the kit's KLayout deck; density and antenna rules not run),
  LVS match, PEX done.
- Layout checker (`make check`): 70 units, 40 active, closed ring of 30 dummies, group
  centroids within 0.2 grid steps of the array's (tolerance 1).
- Fault dummy_ring_removed: the checker prints "dummy ring open" and fails.
