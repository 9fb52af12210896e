# cap_array: the stage's capacitor array

Cs1, Cs2 and Cf of both sides of the fully differential flip-around MDAC, 24 cap_cmim units
a side, interleaved around one centroid inside a closed ring of dummy units.

## Parameters (from the sizing model)

- Unit: 11.2 um x 11.2 um cap_cmim. Counts a side: Cs1 = 6, Cs2 = 6, Cf = 12 (radix 2:
  Cs1 + Cs2 = Cf). `canard size` chooses them (docs/sizing_model.md) and writes them to
  `build/sizing/stage.json`, from which the generator and the schematic read them.
- Reason: the sizing study's capacitor rounds. Cs + Cf a side grows from the kT/C figure of
  snr_ktc while the best opamp still meets the binding rows; it stops at 4.56 pF a side,
  where the predicted SNR is 71.5 dB at ss_hot (docs/sizing.md). Hand value of a unit,
  from the kit's cap_cmim model (CJ = 1.5 fF/um2, CJSW = 0.04 fF/um):
  1.5 x 125.44 + 0.04 x 44.8 = 189.952 fF; 24 units give 4.559 pF a side.

## Drawing (canard/layout/cap_array.py, make layout)

- Placement (canard/layout/placer.py): 6 x 8 active units, point-symmetric pairs handed out
  outward from the centre to the group furthest behind its share; ring of 32 dummy units;
  8 x 10 units in all at a pitch of 13.0 um (unit + 2 x 0.6 um Metal5 enclosure + 0.6 um
  wide-Metal5 space). Every group's centroid is the array's, exactly. Rows top first,
  `.` a dummy, 0 to 5 = cs1_p, cs2_p, cf_p, cs1_n, cs2_n, cf_n:

      . . . . . . . . . .
      . 2 2 1 2 5 4 5 5 .
      . 1 2 2 0 3 5 5 4 .
      . 0 0 1 2 5 4 3 3 .
      . 3 3 4 5 2 1 0 0 .
      . 4 5 5 3 0 2 2 1 .
      . 5 5 4 5 2 1 2 2 .
      . . . . . . . . . .

- Top plates: TopVia2 to one of three TopMetal2 lines over each column (sum_p, vss,
  sum_n), each over the whole array height, so every unit sees the same lines at the same
  offsets; lines end on TopMetal1 buses (sum_p and vss above, sum_n below).
- Bottom plates: a Via4 bar in the plate's lower margin, a Metal4 stub at the unit's centre,
  Via3 to the net's Metal3 track; every row carries one track for each bottom net and vss,
  all of one length, under the plates; Metal2 trunks left of the array. Dummies tie both
  plates to vss.
- Size 136.7 um x 118.4 um; signoff's figure cap_array.area_um2 = 16185, 81 % of the
  stretch row area (20000 um2), which is meant for the whole stage.

## Figures

Run: CI run of commit aa3ac75 held to 2 cores (docs/time-ledger.md), `signoff run
signoff/stage.toml`, logs in build/signoff/stage/spec/ratio/<corner>/command.log; the
capacitances are those the ratio bench (benches/ratio.py) reads from each summing node of
the Magic-extracted array (parasitics "c", no wire resistance).

| corner | Cs1_p fF | Cs2_p fF | Cf_p fF | err_p % | err_n % | ratio.err_pct (worse side) |
|---|---|---|---|---|---|---|
| tt | 1144.577 | 1144.639 | 2289.041 | +0.0076 | +0.0038 | +0.0076 |
| ss_hot (cap wcs) | 1257.939 | 1258.000 | 2515.765 | +0.0070 | +0.0034 | +0.0070 |
| ff_cold (cap bcs) | 1031.443 | 1031.504 | 2062.772 | +0.0085 | +0.0042 | +0.0085 |

- cap_ratio (limit +-0.2 %): met at all three corners; worst +0.0085 % at ff_cold,
  margin 0.192 % to the limit.
- cap_ratio_mismatch (stretch, 40 fixed-seed samples at tt, mean +- 3 sigma of the worse
  side of each sample): -0.123 % to +0.143 %, met. The sizing model's 3 sigma of one side,
  from the kit's MIM mismatch (1 % / sqrt(area in um2) a device, agauss in
  capacitors_mod_mismatch.lib): 3 x 1 % x sqrt(1/(12 x 125.44) + 1/(12 x 125.44)) = 0.109 %.
- Unit capacitance: 190.76 fF a unit on the extracted array at tt (1144.577 fF / 6), 0.4 %
  above the hand value: the coupling of the wiring to the summing node.
- Wiring capacitance (signoff's cap_array.wiring_fF): 1435 fF over all nets.
- The summing node's own load from the array (extracted netlist of the same run), against
  the sizing model's estimate of 13.6 fF a unit (326.4 fF for 24 units):

  | side | to vss | to the substrate node | to the other summing node | to the other side's bottom plates | in differential mode |
  |---|---|---|---|---|---|
  | p | 121.4 fF | 10.5 fF | 72.9 fF | 2.9 fF | 280.7 fF |
  | n | 105.8 fF | 17.2 fF | 72.9 fF | 3.3 fF | 272.2 fF |

  In differential mode the bridge between the summing nodes counts twice. The model's
  estimate is 16 % above the extracted figure of side p, so its beta is slightly low.
  The two sides differ by 3 %.
- A Cs1 one unit larger (fault cs1_one_unit_larger, a patch to canard/params.py): +12.5 %
  by hand for 4/4/8 ((5 + 4) / 8 - 1), which tests/test_ratio_bench.py reads from the
  schematic; for the drawn 6/6/12 it is (7 + 6) / 12 - 1 = +8.3 %. signoff's fault run
  fails spec:cap_ratio with it.

## Checks

- signoff (same run): DRC clean (the kit's KLayout deck; density and antenna rules not run),
  LVS match, PEX done.
- Layout checker (`make check`): 80 units, 48 active, closed ring of 32 dummies, every
  group's centroid offset 0.000 grid steps.
- Fault dummy_ring_removed: the checker prints "dummy ring open" and fails.
