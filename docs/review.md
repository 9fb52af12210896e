# Design review: findings, the test or run that guards each, and its state

The findings R1 to R10 are those of the design review of the plan (the shared
design-review.md). The second table holds the cases of the second review of the plan
(issue 6), which were found by reading, not simulating. "Built" means the named test or
run exists in this repository and runs in CI; "not built yet" names the part that will
carry it. The pending list (signoff/pending) carries every open item.

## First review (R1 to R10)

| finding | test or run that guards it | state |
|---|---|---|
| R1. The loop-gain bench has no DC point and no place for a probe | `loopgain` bench on the opamp cell (CMFB node a port), DC by bench-only elements that vanish above 1 Hz, differential probe; tt cross-check of T0 against the whole extracted stage's static error within 1 dB | not built yet: opamp cell and its bench (pending `stage:spec:loop_gain*`) |
| R2. In-spec offsets push the residue to +-0.38 V | settle cases at the +-0.38 V residues with one threshold shifted 40 mV; loopgain prints the least T0 of -0.38, 0, +0.38 V | not built yet: settle and loopgain benches (pending `stage:spec:settling*`, `stage:spec:loop_gain*`); the sizing study (issue 4) designs T0 over the range |
| R3. The prediction test compares errors that nominal ratios can't predict | prediction test over four cases with extracted Cs1, Cs2, Cf, Cp and A0 from the loop-gain bench; one point at reltol 1e-7 and by hand | not built yet (pending `brief:prediction_test`). Built here: the ratio bench prints each group's capacitance from its summing node on the extracted array (`c_cs1_p_ff` and the others), the values the model will read |
| R4. A correctly scaled correlation estimate has 4x the variance | extractor study, both correlators, repeated fixed-seed runs | not built yet (pending `brief:extractor_variance`) |
| R5. The settling model leaves out 40 % of the load and the booster doublet | sizing report's predicted settling error against the settle bench at each corner | not built yet: sizing model (issue 4) and settle bench |
| R6. One unlatched isel pin cannot follow the fragment swap | settle cases with isel_pos != isel_neg and each pin's edge inside phase 2 | not built yet: stage netlists and settle bench (pending `brief:stage_netlists`) |
| R7. The offset Monte Carlo cannot fit CI on the whole stage | CI time ledger's offset line, measured on 2 cores | not built yet: comparator bank and offset bench (pending `stage:spec:cmp_offset_*`). Built here: the time ledger (docs/time-ledger.md), and tests/test_reset_probe.py, which shows that a seeded sample keeps its devices across reset (see case 1 below) |
| R8. Whole-stage transients and RC extractions overrun the budget | CI time ledger under 60 minutes on 2 cores; each layout fault re-extracts only its small cell | built for what exists: the ledger measures every CI step on 2 cores; both faults of cap_array rebuild and re-extract cap_array alone. The stage's transients are not built yet |
| R9. Stacked cascodes don't fit 1.08 V; the input-length fault may not fail | sizing study table per corner, drawn and halved input length; the [[fault]] run | not built yet: sizing study (issue 4) and opamp (pending `brief:fault:input_pair_length_halved`) |
| R10. A sine-transient snr_ktc costs hours and cannot see thermal noise | noise bench (.noise of both phases, integrated, input-referred); one point against 2kT/C by hand | not built yet (pending `brief:stretch:snr_ktc`) |

## Second review (issue 6)

| case | what was run | outcome | state |
|---|---|---|---|
| 1. The offset bench redraws mismatch at every bisection step | tests/cases/reset_keeps_mismatch.sp through tests/test_reset_probe.py: one sg13_lv_nmos with the mismatch sections and `.option seed=N`, op, reset, op, alterparam and reset, op | under a seeded header (the one signoff writes for each sample) reset kept delvto and the drain current identical at all three steps, and seed 8 gave another device than seed 7; without `.option seed` reset did draw a new device (probe decks run by hand, not kept) | the case does not hold for a bench run by signoff; it holds for a deck run without a seed. The rule (each sample's bisections run under the seeded header; the test above stays in CI) is in the pending row of the offset rows |
| 2. The stage does not tell the back end which q it applied | nothing: the q logic is not built | not simulated | not built yet: rule in `brief:stage_netlists` (q and the selected fragment brought out as pins beside Dj, held through phase 2; test that pins plus residue reconstruct the input in every region) |
| 3. cap_ratio read on the array alone misses coupling added by the stage | the ratio bench on the extracted array: the summing node's coupling to each bottom-plate net inside the array is part of the figure (3.66, 3.62 and 7.16 fF from sum_p to cs1_p, cs2_p and cf_p, in proportion to 4, 4 and 8 units; docs/cap_array.md) | the array's own coupling is measured and proportional; the stage's wires don't exist yet | not built yet: rule in `brief:stage_layout` (cap_ratio read on the whole extracted stage, the array-only figure kept as a layout check) |
| 4. Reading a weight while it is written returns a value never stored | nothing: the register file is not built | not simulated | not built yet: rule in `regfile:spec:pattern_*` (same-word read and write return the whole old or new word; the pattern holds overlapping 0x7F/0x80 accesses) |
| 5. Settling cases leave out the previous residue on the next stage's capacitors | nothing: the stage and settle bench are not built | not simulated | not built yet: rule in `stage:spec:settling*` (each case preceded by a conversion to the opposite extreme residue on a switched C_next that keeps its charge) |
