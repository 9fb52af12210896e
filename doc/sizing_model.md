# Sizing model

The sizing model sizes the stage's capacitors and its opamp from the gm/ID tables, and
predicts the stage's analog errors at each corner of the specification. It reads the
specification (`signoff/stage.limits.toml` by default, or `--limits`) for the rows it
designs to and the corners, and the design file (`spec/stage.toml`, or `--spec`) for the
choices it starts from. It is run by `canard size` (`make size`) and writes
`build/sizing/stage.json`, from which the capacitor array is drawn, and the generated page
`build/sizing/sizing.md`, which `make docs` copies to `doc/sizing.md`. The rebuilt check of
signoff compares the copy with the page built in the same run.

## Stage

The stage is the radix-2 flip-around MDAC of "A Robust and Fast Digital Background
Calibration Technique for Pipelined ADCs" (Section II), fully differential, with
Cs = Cs1 + Cs2 in two equal halves and Cf = Cs.

| figure | expression |
|---|---|
| realised gain | G^ = (Cs + Cf)/Cf / (1 + (Cs + Cf + Cp)/(A0 Cf)) |
| sub-DAC step | V^da = Vr Cs/(Cs + Cf) |
| residue step | R(Dc) = G^ V^da Dc |
| fragment step | R_i(Dc) = R(Dc) Cs_i/Cs |
| feedback factor | beta = Cf/(Cs + Cf + Cp) |
| sampled noise | 2kT/(Cs + Cf), differential |
| ratio mismatch | sigma of (Cs1 + Cs2)/Cf = s sqrt(1/A_Cs + 1/A_Cf), with s the kit's spread of one um2 |

Cp is the summing node's capacitance in differential mode. It is the array's own
parasitic, taken from the design file as `cp_per_unit_ff` times the number of units, plus
the input pair's gate capacitance from the tables. The design file's 11.9 fF a unit is the
extracted figure of the array that the same design file gives (237.9 fF over 20 units on
side p, the capacitor array's page), so the model and the drawn array agree. With 11.9 and
with 11.8 fF the study picks the same array. The first wiring extracted 13.6 fF a unit on
the 4/4/8 array (CI run of 8a8c65a) and 15.7 fF on the 5/5/10 array (CI run of 23250d8). A0
is T0/beta of the study's opamp at the same corner. After layout the prediction test will
read Cs1, Cs2, Cf and Cp from the extracted array instead. That test is not built yet.

The largest residue is 0.5 Vr plus twice the comparator offset bound, 0.38 V differential
with the specification's 40 mV (CANARD design review, R2). Settling is judged on a step
between the two extremes, 0.76 V differential, because the next stage's capacitors keep
the previous residue. The time for it is the amplify phase less `decision_ns`, the budget
for the comparator decision with 1 mV of overdrive and the q logic at ss_hot (8 ns until
the comparator bank is measured).

## Capacitors

The kit's cap_cmim model is read from its own files at each MIM corner: area and
perimeter capacitance (cornerCAP.lib, capacitors_mod.lib), temperature coefficients, and
the mismatch spread (agauss of 1 % on a 1 um2 device, capacitors_mod_mismatch.lib). Cs + Cf
a side is sized so that the sampled noise takes (1 - `amp_noise_share`) of the noise that
snr_ktc allows, (0.75 Vr)^2/2 over 10^7.2, at the worst corner. Each of Cs and Cf must also
hold enough area for 3 sigma of the ratio within the cap_ratio_mismatch bound. The counts
are n, n and 2n units, with n the least count whose unit side stays within
`unit_max_um`. The unit side is rounded up to `unit_grid_um` and is never below the kit's
smallest cap_cmim (1.14 um).

When the chosen opamp leaves snr_ktc short, the array grows by the shortfall and the
opamp study runs again. When no design meets the binding rows at the larger array, the
next round takes the geometric mean of the last array that worked and the one that did
not. There are at most four rounds. The round kept is the one whose chosen design has the
best SNR, which is the largest array that still meets the binding rows.

## Opamp

The opamp is a fully differential folded cascode with both cascode pairs gain-boosted and
switched-capacitor common-mode feedback. Two versions are sized, with a PMOS input pair
(NMOS sinks carry the folded current) and with an NMOS input pair (PMOS sources carry it).
The boosters are folded cascodes themselves. The one on the NMOS cascodes senses a node
near ground and has a PMOS input, the one on the PMOS cascodes has an NMOS input. Each is
cascoded on its fold side only, because its output sits near the opposite rail.

Every device carries a fixed current and is drawn in fingers of the tables' finger width
(5 um), its width set from its gm/ID and L at tt. At each corner the bias of each device
is found from its current density at its own VDS and VSB (Table.by_current), so gm/ID,
gm/gds and the capacitances move with the corner as the drawn device would. The node
voltages follow from the devices.

| node | voltage |
|---|---|
| cascode sources (held by the boosters) | Vdsat of the current source plus `vds_margin` |
| output common mode | middle of the window in which both cascodes keep Vdsat plus `vds_margin` |
| input common mode | one value for all corners, the middle of the range in which the pair and its tail stay saturated |
| output at the ends of the swing | the common mode plus or minus 0.19 V a side |

The window at ss_hot is narrower than 0.38 V (0.420 to 0.673 V in the run below), so at
the ends of the swing a cascode runs under its Vdsat plus margin. Its gm/gds there comes
from the tables, and the boosters make up part of the loss.

The differential half circuit has six nodes: the summing node, the two cascode sources,
the output and the two cascode gates. Every device is a gm and gds with its Cgs, Cgd,
gate-to-bulk and drain junction capacitances, and each booster is a transconductor into
its output conductance and capacitance. The feedback network (Cs, Cp, Cf) and the load
(next stage's Cs + Cf, half of this stage's, the next stage's five comparator inputs, the
CMFB sense capacitor and wiring) are part of it. From this network:

- T0 is the return ratio of the input pair's gm at 1 Hz, at the output's common mode and
  at each end of the swing. The differential T0 at +-0.38 V is the mean of the two
  half circuits' T0. The loop's unity-gain frequency and phase margin come from the same
  ratio over frequency.
- Settling is slewing at the input pair's tail current while the input error exceeds the
  pair's linear range (2/(gm/ID)), then the network's step response (a matrix
  exponential) for the time left. Slewing ends when the output error falls to the linear
  range over beta. Both ends of the swing are taken and the worse one counts. The same
  step with the boosters a thousand times faster (same DC gain) leaves out the doublet,
  and the page gives the difference.
- Noise is the drain thermal noise (sid from the tables) of the input pair, current
  sources and cascodes, integrated at the output over 1 kHz to 100 GHz and referred to
  the input by G^2, plus 2kT/(Cs + Cf).

Each booster's unity-gain frequency is set at `ugf_ratio` (3) times the loop's closed-loop
bandwidth beta gm/C at the corner of lowest supply. Its current is at least `min_ua`, and
its common-mode loop draws `cmfb` (half) of its own current. The bias network draws
`branches` times `branch_ua`.

For each version, input L and current-source gm/ID of the design file's grid, the input
current is the least (by bisection, 2 % steps) at which the largest step settles to a
third of the settling row's bound at every corner (`settle_margin`). The candidate then
meets the binding rows if its least T0 over corners and swing is at least the loop_gain
row plus `t0_margin_db` (6 dB) and its current is within the supply_current row less
`current_margin` (10 %, kept for what the model leaves out, such as the switched CMFB's
clocking and the bias network's start-up branch). The study
picks, among these, the least current of those that meet snr_ktc, or the best SNR if none
does. Nothing else enters the choice.

The same design is also judged with the input pair's length halved (same width and
current), the planted fault input_pair_length_halved, and with every PMOS's gm/gds held
to the NMOS's at the same gm/ID, L, VDS and VSB. The lecture notes "Analog Circuit Design"
(JKU, sizing chapter) report non-physical gm/gds for this kit's lv PMOS model, so the
page names the part of the T0 margin that rests on the PMOS gds alone.

## Comparator pairs

The model also sizes the comparator bank's input and reference pairs (canard/sizing/comparator.py).
For each length of the design file's list it finds the narrowest pair whose hand offset, 3
sigma at the bias where the evaluation starts, stays within the offset rows' bound less
`offset_margin` (20 %) at every corner and threshold, and it keeps the length whose pair loads
the residue amplifier least. Sigma comes from the kit's MOS mismatch parameters, read from the
kit's files, and from the gm/ID tables. The other devices of the bank are given in the design
file's `[comparator]` table. The comparator's page (doc/comparator.md) describes the budget and
compares it with the Monte Carlo after extraction.

## Not in the model

| left out | effect on the figures |
|---|---|
| body transconductance gmb | the cascodes' output resistance is underestimated slightly, so T0 is conservative |
| the boosters' and bias network's own noise, and the switches' noise | SNR is optimistic |
| the boosters' second pole and their common-mode loops | common-mode loops are taken as ideal (R11), and their stability is left to the opamp's benches |
| the switched-capacitor CMFB's effect other than its sense capacitor load | the CMFB's refresh is not modelled |
| finger widths other than 5 um | the tables hold for 5 um fingers only (the gm/ID tables' page) |

## Checks of the model

tests/test_sizing.py compares each kind of figure with a hand value or a second
simulation at one point:

| figure | compared with | tolerance |
|---|---|---|
| G^, V^da, R(+-1), R_i, beta | hand values at Cs = Cf = 1 pF, Cp = 0.2 pF, A0 = 1000 | 1e-9 |
| G^ with Cp dropped | its hand change, 3.98e-4 | 1 % |
| unit capacitance at each MIM corner, ratio sigma | the kit's formula, 176.688 fF at 10.8 um and 0.0463 % for 4/4/8 | 1e-9, 1e-4 % |
| T0, unity-gain frequency, phase margin | a single-pole network by hand | 0.1 %, 2 %, 3 degrees |
| step error | the same network, 4/3 exp(-t/tau) from its capacitive divider | 2 % |
| slewing time | twice the input branch current into the output load, down to 2/(gm/ID) over beta | 3 % |
| integrated noise | the same network, S/gm^2 (1/beta)^2 (pi/2) f_u | 3 % |
| T0 of the sized opamp at ss_hot | gm_in over the boosted cascodes' output conductance, times beta | 3 % |
| supply current | the sum of the branch currents | exact |
| A0 of a common-source stage | an ngspice operating point (gm and gds of both devices) | 3 % |

It also checks the current and loop-gain limits just past the model's figure, the worst
corner and the pick in both orders, an infeasible specification (supply_current at
0.3 mA, named in the error), and missing or garbled design files, specifications and
tables.

## Results

The figures below come from `make size` on the default design file and specification, in
the CI run recorded in the time ledger. The generated page (doc/sizing.md) has every
figure per corner.

| figure | value |
|---|---|
| chosen opamp | NMOS-input folded cascode, input 50/0.13 um at 151 uA a side, current sources at gm/ID 14 |
| least T0 (ss_hot, +-0.38 V) | 66.5 dB, 6.5 dB over the loop_gain row |
| settling error at 32 ns (ss_hot) | 94.4 uV, 0.0157 % of FS against the 0.05 % row |
| supply current | 1.297 mA against 1.5 mA (1.35 mA with the design margin) |
| SNR (ss_hot) | 70.9 dB, 1.1 dB short of the stretch row snr_ktc |
| array | 5 / 5 / 10 units of 11.4 um, 3.94 pF a side at tt |
| T0 with PMOS gds at the NMOS self-gain | 52.1 dB at ss_hot, so the whole 6.5 dB margin rests on the PMOS model's gds |
| input length halved | 65 nm, outside the kit's lengths, so the fault run is invalid (R15) |

The PMOS-input version needs more current at every point of the grid (1.547 against
1.297 mA with the chosen input length and source gm/ID). Its input pair is more than twice
as wide at the same gm/ID, which loads the summing node and the fold node more. Both
versions miss snr_ktc within the supply_current row. The current sources must run at high
gm/ID to fit 0.38 V of swing into 1.08 V at ss_hot, and there the drain noise of the sink
and the folding source is together about 3.4 times the input pair's (sid from the tables
at tt and ss_hot). Sources at gm/ID 12 reach 71.2 dB but leave T0 at 64.3 dB, under the
row plus the design margin. With cascodes of 0.26 um instead of 0.5 um, in the opamp and
its boosters, the best design needed 0.84 mA, but no larger array kept T0 over the row
plus the margin, and it reached 69.4 dB (a run of `canard size` on such a design file with
the earlier 13.6 fF a unit for Cp and no current margin, not kept).
