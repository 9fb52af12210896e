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

Cp is the summing node's capacitance in differential mode. It is the array's own parasitic,
taken from the design file as `cp_per_unit_ff` times the number of units, plus the input
pair's gate capacitance from the tables. The design file's 11.9 fF a unit is the largest of
the 5/5/10 arrays extracted with the present wiring (9.58 fF a unit with 11 um units, 11.90
fF with 11.4 um and 11.50 fF with 11.7 um, the capacitor array's page). The study picks the
11 um array with it, so the model's Cp lies 46 fF a side above the drawn array's, and its
beta and loop gain are on the safe side. A figure taken from the array drawn last does not
settle, because with 9.6 fF the study picks the 11.7 um array (a `canard size` probe run with
that value on the tree before commit 2e281da, not kept). The first wiring extracted
13.6 fF a unit on the 4/4/8 array (CI run of 8a8c65a), 15.7 fF on the 5/5/10 array of 11.5
um units (CI run of 23250d8) and 15.6 fF on the 5/5/10 array of 11.4 um units (the
capacitor array page, Parasitics of each side). A0 is T0/beta of the study's opamp at the
same corner. After layout the prediction test will read Cs1, Cs2, Cf and Cp from the
extracted array instead. That test is not built yet.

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
| cascode sources (held by the boosters) | Vdsat of the current source plus `source_margin_v` (50 mV) |
| output common mode | middle of the window in which both cascodes keep Vdsat plus `vds_margin` (30 mV) |
| input common mode | one value for all corners, the middle of the range in which the pair and its tail keep Vdsat plus `vds_margin` |
| output at the ends of the swing | the common mode plus or minus 0.19 V a side |

Vdsat is the kit model's own (PSP vdss) at the device's bias. The current sources keep
50 mV above it for the booster's input offset, the error of its common-mode loop and the
drop along the supply and ground wiring, which all move the cascodes' sources. With 30 mV
(the first sizing) any of these took a current source to its Vdsat. The window at ss_hot
is narrower than 0.38 V (0.416 to 0.674 V in the run below), so at the ends of the swing
a cascode runs under its Vdsat. Its gm/gds there comes from the tables, and the boosters
make up part of the loss. The sizing page gives every current source's and cascode's
Vds - Vdsat at zero output and at the ends of the swing.

The differential half circuit has six nodes: the summing node, the two cascode sources,
the output and the two cascode gates. Every device is a gm and gds with its Cgs, Cgd,
gate-to-bulk and drain junction capacitances, and each booster is a transconductor into
its output conductance and capacitance. The feedback network (Cs, Cp, Cf) and the load
(next stage's Cs + Cf, half of this stage's, the next stage's five comparator inputs, the
CMFB sense capacitor and wiring) are part of it. From this network:

- T0 is the return ratio of the input pair's gm at 1 Hz, at zero output and at the ends
  of the swing. At +-0.38 V the two half circuits sit at different operating points, one
  at the common mode plus 0.19 V and the other at the common mode less 0.19 V. They form
  one differential network of twelve nodes. The input pair splits its current between
  the two fold nodes, and the main common-mode loop and each booster's are ideal (a
  transconductance of 10^4 times the pair's gm from the common mode of the outputs and of
  the cascodes' sources). Both outputs carry the differential signal and their output
  conductances add, so the weaker half sets T0. For two halves of equal gm the result is
  gm beta over the mean of their output conductances, not the mean of their T0.
- T0 is also judged with the output common mode off its target by `cm_error_v` (30 mV)
  either way, the main common-mode loop's error bound until the opamp's own loop is shown
  to hold it closer. The least T0 over the three common modes, at zero output and at the
  ends of the swing, is the loop_gain prediction. The loop's unity-gain frequency and
  phase margin come from the same return ratio over frequency at zero output.
- Settling is slewing at the input pair's tail current while the input error exceeds the
  pair's linear range (2/(gm/ID)), then the step response (a matrix exponential) of the
  differential network at the end of the swing, where the step ends, for the time left.
  Slewing ends when the output error falls to the linear range over beta. The same
  step with the boosters a thousand times faster (same DC gain) leaves out the doublet,
  and the page gives the difference.
- Noise is the drain thermal noise (sid from the tables) of the input pair, current
  sources and cascodes, integrated at the output over 1 kHz to 100 GHz and referred to
  the input by G^2, plus 2kT/(Cs + Cf).

Each booster is a transconductor into its output conductance. Its transconductance is the
input device's gm times the share of the signal current that leaves the booster's fold node
through its cascode, (gm + gds)/(g_fold + gm + gds) of the cascode, because the rest flows
into the fold node's current source and the input device's gds. Leaving that share out
overstated the boosters' gain by 8 to 11 % at ss_hot on the first sizing's design, and T0
at zero output by 0.8 dB, against the netlist below (probe runs on the working tree that
became commit 883963a, not kept).

Each booster's unity-gain frequency is set at `ugf_ratio` (3) times the loop's closed-loop
bandwidth beta gm/C at the corner of lowest supply. Its current is at least `min_ua`, and
its common-mode loop draws `cmfb` (half) of its own current. The bias network draws
`branches` times `branch_ua`.

For each version, input L, current-source gm/ID and current-source L of the design file's
grid, the input current is the least (by bisection, 2 % steps) at which the largest step
settles to a third of the settling row's bound at every corner (`settle_margin`). The
candidate then meets the binding rows if its least T0 over corners, swing and common
mode is at least the loop_gain row plus `t0_margin_db` (6 dB), and its current is within
the supply_current row less `current_margin` (10 %, kept for what the model leaves out,
such as the switched CMFB's clocking and the bias network's start-up branch). The study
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
file's `[comparator]` table. The comparator page describes the budget (Offset budget) and
compares it with the Monte Carlo after extraction (Offset after extraction).

## Not in the model

| left out | effect on the figures |
|---|---|
| body transconductance gmb | the cascodes' output resistance and the boosters' gain are underestimated slightly; the netlist check, which has it, still reads up to 1.0 dB under the model at ss_hot, and that remainder has not been traced to one term |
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
| T0 of two half circuits whose output conductances differ tenfold, in both orders | gm beta over the mean of the two conductances | 0.1 % |
| a booster's share of its signal current at the fold node | (gm + gds)/(g_fold + gm + gds) by hand | 1e-12 |
| T0 at ss_hot of the chosen design and of the first sizing's NMOS-input design | the transistor netlist in ngspice (below), at 0 and +-0.38 V and three output common modes | 1.5 dB |
| Vds - Vdsat of every current source | `source_margin_v` | 1 mV |
| supply current | the sum of the branch currents | exact |
| A0 of a common-source stage | an ngspice operating point (gm and gds of both devices) | 3 % |

## Netlist check

`canard size` checks the model's T0 of the chosen design against a transistor netlist
(canard/sizing/netcheck.py). Every device of the opamp and its boosters is drawn at its
size from the kit's lv devices. The bias gates are ideal sources at the model's
gate voltages, and the main common-mode loop and each booster's are ideal behavioural
sources with a gain of 100, as the model assumes. The main loop holds the output common
mode, and each booster's loop holds the common mode of the cascodes' sources it senses.
The netlist sits in the amplify-phase network with the model's Cs, Cf, array Cp and load
at each corner. Series 1 GOhm and 1 GH across each capacitor set the DC point and vanish
at the probe frequency, and the input levels put the outputs at the half circuits'
voltages. T0 comes from a differential Middlebrook double injection at the input pair's
gates at 100 Hz. There is one ngspice run for each corner, output common mode and output
(0 and +-0.38 V), 27 in all, and the sizing page gives each with the model's figure. At
tt the two agree within 0.02 dB. At ss_hot and ff_cold the netlist reads 0.4 to 1.0 dB
under the model. The netlist has the body effect, which the model leaves out, so the
difference does not come from it. The operating points of the two agree within about 1 mV
at every node.

The netlist is not the opamp cell. Its common-mode loops and bias are ideal, and it has
no switched-capacitor CMFB, so it checks the model and not the circuit.

It also checks the current and loop-gain limits just past the model's figure, the worst
corner and the pick in both orders, an infeasible specification (supply_current at
0.3 mA, named in the error), and missing or garbled design files, specifications and
tables.

## Results

The figures below come from `make size` on the default design file and specification, in
the CI run recorded in the time ledger. The generated sizing page has every figure per
corner.

| figure | value |
|---|---|
| chosen opamp | PMOS-input folded cascode, input 100/0.13 um at 157 uA a side, current sources at gm/ID 18 and L = 1 um |
| least T0 (ss_hot, +-0.38 V, output common mode 30 mV low) | 66.7 dB by the model, 66.3 dB by the netlist |
| T0 at ss_hot, +-0.38 V, common mode on target | 69.9 dB by the model, 69.4 dB by the netlist |
| settling error at 32 ns (ss_hot) | 94.5 uV, 0.0158 % of FS against the 0.05 % row |
| supply current | 1.216 mA against 1.5 mA (1.35 mA with the design margin) |
| SNR (ss_hot) | 70.3 dB, 1.7 dB short of the stretch row snr_ktc |
| array | 5 / 5 / 10 units of 11 um, 3.67 pF a side at tt |
| T0 with PMOS gds at the NMOS self-gain | 50.8 dB at ss_hot, so the whole 6.7 dB margin rests on the PMOS model's gds |
| input length halved | 65 nm, outside the kit's lengths, so the fault run is invalid (R15) |

The NMOS-input version, chosen by the first sizing, misses the loop_gain row plus its
margin at every point of the grid. Its best least T0 is 60.6 dB, at ss_hot at the ends of
the swing (the candidates of the kept array on the sizing page). In that version the input pair folds into the PMOS sources, and
at the ends of the swing the PMOS cascode of the high side leaves saturation while its
booster, with an NMOS input sensing a node near VDD, reaches a gain of only 20 to 30. In
the PMOS-input version the NMOS sinks carry the folded current, the NMOS cascode's booster
keeps a gain above 100, and the weaker half at the ends is the low side, which the common
mode 30 mV low binds (62.7 dB for that half and 66.7 dB combined).

Three choices of the design file bring the PMOS-input version over 66 dB within the current
row. The boosters' input pairs run at gm/ID 20 and L = 0.36 um, and their loads at L = 2
um, which raises their gain at ss_hot from 75 and 19 (the first sizing's boosters in the
same model, a probe run not kept) to 126 and 31. The current sources may take L = 2 um as
well as 1 um. With the boosters of the first sizing (gm/ID 15, L = 0.5 um, 1 um loads) the
best PMOS-input candidate reached 63.4 dB at 1.491 mA, over the current row less its
margin, and 64.6 dB at 1.537 mA (probe runs of the study on the 5/5/10 array of 11.4 um
units, on the working tree that became commit 883963a, not kept). The current sources at
gm/ID 18 keep the output window widest. Sources at gm/ID 12 and 14 leave T0 at 59 to 64 dB
(the generated sizing page, The study).

An earlier probe of a PMOS-input design, outside this study (pair 60/0.13 um at 150 uA a
side, sinks 300/1 um, cascodes 100/0.5 and 200/0.26 um, one folded booster on each cascode
pair, ideal common-mode loops, 0.86 mA), reached A0 80.5 dB at 0.19 V a side at ss_hot
(CANARD architecture, Section 3). The model, given those sizes with this study's sources,
tail and boosters on the kept array, reads A0 74.2, 80.3 and 78.0 dB for the low, mid and
high half circuits at ss_hot, and 75.9 dB for the two ends combined. Its T0 at +-0.38 V is
69.2 dB with the common mode on target and 66.1 dB with it 30 mV low, at 0.90 mA. Its
settling error at ss_hot, 0.043 % of FS, misses a third of the settling row, so the study
would need more input current for it (a probe run of the model on the working tree that
became commit 883963a, not kept). The probe's own boosters are not known to the model, so
the two A0 figures are not of the same circuit.

The design still misses snr_ktc within the supply_current row. The current sources must
run at high gm/ID to fit 0.38 V of swing into 1.08 V at ss_hot, and there the drain noise of
the sink and the folding source is several times the input pair's.
