# cap_array: the stage's capacitor array

Cs1, Cs2 and Cf of both sides of the fully differential flip-around MDAC, 16 cap_cmim units
a side, interleaved around one centroid inside a closed ring of dummy units.

## Parameters (spec/stage.toml)

- Unit: 10.8 um x 10.8 um cap_cmim. Counts a side: Cs1 = 4, Cs2 = 4, Cf = 8 (radix 2:
  Cs1 + Cs2 = Cf). The sizing model (issue 4) will replace these defaults.
- Reason: the kT/C figure of architecture.md Section 3, about 2.6 to 3 pF a side at 125 C
  for snr_ktc (72 dB). Hand value of a unit, from the kit's cap_cmim model (CJ = 1.5 fF/um2,
  CJSW = 0.04 fF/um): 1.5 x 116.64 + 0.04 x 43.2 = 176.688 fF; 16 units give 2.827 pF a side.

## Drawing (canard/layout/cap_array.py, make layout)

- Placement (canard/layout/placer.py): 4 x 8 active units, point-symmetric pairs handed out
  outward from the centre to the group furthest behind its share; ring of 28 dummy units;
  6 x 10 units in all at a pitch of 12.6 um (unit + 2 x 0.6 um Metal5 enclosure + 0.6 um
  wide-Metal5 space). Every group's centroid is the array's, exactly. Rows top first,
  `.` a dummy, 0 to 5 = cs1_p, cs2_p, cf_p, cs1_n, cs2_n, cf_n:

      . . . . . . . . . .
      . 2 0 2 0 3 5 3 5 .
      . 1 2 1 2 5 4 5 4 .
      . 4 5 4 5 2 1 2 1 .
      . 5 3 5 3 0 2 0 2 .
      . . . . . . . . . .

- Top plates: TopVia2 to one of three TopMetal2 lines over each column (sum_p, vss,
  sum_n), each over the whole array height, so every unit sees the same lines at the same
  offsets; lines end on TopMetal1 buses (sum_p and vss above, sum_n below).
- Bottom plates: a Via4 bar in the plate's lower margin, a Metal4 stub at the unit's centre,
  Via3 to the net's Metal3 track; every row carries one track for each bottom net and vss,
  all of one length, under the plates; Metal2 trunks left of the array. Dummies tie both
  plates to vss.
- Size 132.7 um x 90.0 um; signoff's figure cap_array.area_um2 = 11943.

## Figures

Run: CI run of commit 8a8c65a held to 2 cores (docs/time-ledger.md), `signoff run
signoff/stage.toml`, logs in build/signoff/stage/spec/ratio/<corner>/command.log; the
capacitances are those the ratio bench (benches/ratio.py) reads from each summing node of
the Magic-extracted array (parasitics "c", no wire resistance).

| corner | Cs1_p fF | Cs2_p fF | Cf_p fF | err_p % | err_n % | ratio.err_pct (worse side) |
|---|---|---|---|---|---|---|
| tt | 710.409 | 710.377 | 1420.662 | +0.0087 | +0.0044 | +0.0087 |
| ss_hot (cap wcs) | 780.682 | 780.650 | 1561.208 | +0.0079 | +0.0040 | +0.0079 |
| ff_cold (cap bcs) | 640.277 | 640.245 | 1280.399 | +0.0097 | +0.0049 | +0.0097 |

- cap_ratio (limit +-0.2 %): met at all three corners; worst +0.0097 % at ff_cold,
  margin 0.190 % to the limit.
- cap_ratio_mismatch (stretch, 40 fixed-seed samples at tt, mean +- 3 sigma of the worse
  side of each sample): -0.148 % to +0.184 %, met, margin 0.016 %. Each side alone
  (read from the same 40 logs): side p mean +0.0027 %, sigma 0.0462 %; side n mean
  +0.0167 %, sigma 0.0423 %. Hand value of one side's sigma, from the kit's MIM mismatch
  (1 % / sqrt(area in um2) a device, agauss in capacitors_mod_mismatch.lib):
  1 % x sqrt(1/(8 x 116.64) + 1/(8 x 116.64)) = 0.0463 %.
- Unit capacitance: 176.688 fF on the schematic through the same bench
  (tests/test_ratio_bench.py, equal to the hand value within 0.1 %); 177.60 fF a unit on
  the extracted array at tt (710.409 fF / 4), 0.5 % above it: the coupling of the wiring
  to the summing node.
- Coupling from sum_p to the bottom-plate nets inside the array (extracted netlist of the
  same run): cs1_p 3.66 fF, cs2_p 3.62 fF, cf_p 7.16 fF, in proportion to the units (4, 4, 8),
  so it moves the ratio by under 0.01 %. From sum_p to the n side: 0.5 to 1.0 fF a net.
- Wiring capacitance (signoff's cap_array.wiring_fF): 1071 fF over all nets.
- The summing node's own load from the array (same extracted netlist), for the sizing
  model's Cp and beta: sum_p to vss 97.5 fF, to the substrate node 7.7 fF, and 56.2 fF from
  sum_p to sum_n, mostly where each side's TopMetal2 lines pass over the other side's top
  plates; in differential mode that bridge loads each summing node with twice its value.
- A Cs1 one unit larger (fault cs1_one_unit_larger): +12.5 % by hand ((5 + 4) / 8 - 1);
  tests/test_ratio_bench.py reads +12.500 % from the schematic; signoff's fault run fails
  spec:cap_ratio with it.

## Checks

- signoff (same run): DRC clean (the kit's KLayout deck; density and antenna rules not run),
  LVS match (6 devices, 9 ports), PEX done.
- Layout checker (`make check`): 60 units, 32 active, closed ring of 28 dummies, every
  group's centroid offset 0.000 grid steps.
- Fault dummy_ring_removed: the checker prints "dummy ring open" and fails.
