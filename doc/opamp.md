# Opamp (opamp)

The opamp is the residue amplifier of the stage: a fully differential folded cascode with a
PMOS input pair, both cascode pairs gain-boosted by fully differential folded boosters, a
continuous-time common-mode loop in each booster, a switched-capacitor main common-mode
loop, and a bias network fed by one reference current. Its sizes come from the sizing
study (the sizing model's page, and the generated sizing page for the figures), and
canard/netlist.py draws the cell from build/sizing/stage.json (`make netlist` writes
build/netlist/opamp.spice). Every element of the cell is a kit lv MOS device or a
cap_cmim. The cell has no layout yet.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| inp, inn | input pair's gates, the stage's summing nodes; input common mode 0.179 V at every corner |
| outp, outn | outputs; outp is on inp's side, so outp - outn = -A (inp - inn) |
| cmfb | gates of the sources' share under the main common-mode loop; a port so that a bench can hold it |
| ibias | reference current, 9.84 uA sunk into the cell (the sinks' current density times the master's 10 um) |
| phi1, phi1b | refresh phase of the main common-mode loop: refresh capacitors charged to vocm and vbps |
| phi2, phi2b | the refresh capacitors across the sense capacitors |

## Circuit

### Main amplifier

The input pair folds into the NMOS sinks. The NMOS and PMOS cascodes carry the output
branch, and their gates are driven by the boosters. Three quarters of each PMOS source's
fingers sit at vbps, the bias the sources' current needs, and one quarter at cmfb.

| Device | Type | W / L (um) | Fingers | Current (uA) |
|---|---|---|---|---|
| input pair (each) | pmos | 100 / 0.13 | 20 | 157.4 |
| tail | pmos | 260 / 1 | 52 | 314.9 |
| sink (each) | nmos | 320 / 1 | 64 | 314.9 |
| NMOS cascode (each) | nmos | 90 / 0.5 | 18 | 157.4 |
| PMOS cascode (each) | pmos | 320 / 0.5 | 64 | 157.4 |
| source (each), at vbps and at cmfb | pmos | 455 and 150 / 1 | 91 and 30 | 157.4 together |

### Boosters and their common-mode loops

The booster of the NMOS cascodes has a PMOS input pair that senses the sinks' drains (f)
and drives the NMOS cascodes' gates (gn). The booster of the PMOS cascodes has an NMOS
pair that senses the sources' drains (q) and drives gp. Each is a folded cascode, cascoded
on its fold side only, with the sizes of the sizing page.

Each booster holds its sensed nodes' common mode at a reference (refn for f, refq for q)
with two differential pairs, one on each sensed node, each against the reference. The
reference devices' drains meet in a diode that drives one quarter of the booster's fold
devices. The sensing devices' drains meet in a diode of the same size, so that both sides
of each pair see the same drain voltage (with the sensing drains on a rail, q sat 30 mV
off its reference). The other three quarters of the fold devices sit at a fixed bias.
With the whole fold device under the loop, the PMOS cascodes' loop had a phase margin of
-4 degrees at ff_cold, and the opamp oscillated at 2.5 MHz after start-up (a probe run on
the working tree, not kept).

### Main common-mode loop

A 38 fF sense capacitor (5 um x 5 um cap_cmim) couples each output to cmfb. In phi1 a
refresh capacitor of the same size is charged between vocm and vbps, and in phi2 it is
placed across the sense capacitor, so that in the periodic steady state cmfb sits at vbps
plus the output common mode less vocm. vocm is VDD/2 from two diode-connected PMOS
devices, each in its own well. The switches are transmission gates of 1/0.13 um NMOS and
2/0.13 um PMOS.

### Bias network

The reference current flows through a diode-connected cascode into the master diode (vbn).
Every NMOS copy is a device at vbn under a cascode whose gate is the pin's voltage, so that
it sees the master's Vds. Two replica stacks, each a diode-connected cascode replica on a
current-source replica in triode, give refn and refq, the sensed nodes' references, and
vbnc and vbpc, the boosters' cascode gates. The triode widths (1 um NMOS, 2.2 um PMOS) were
tuned at tt in ngspice so that refn and refq sit at the sources' Vdsat plus 50 mV, and they
track it at the other corners only roughly (below). vbpc and vbnc cascode the wide-swing
references (vbpt for the tails and the PMOS copies, vbps, vbns for the sinks, and the
boosters' fixed fold bias), so each of them sees its devices' Vds. No reference depends on
one drawn after it, so the network has no state without current. With the reference it
draws 12 times the reference current, 118 uA, against the 60 uA of the sizing study's
design file.

## Figures

The figures below come from the opamp step of `.ci/run` in the CI run of commit 048577d on
a fresh clone (benches/opamp_loop.py, opamp_cmloop.py, opamp_noise.py, opamp_startup.py
and opamp_settle.py at each corner, and opamp_settle.py's clocked start at ss_hot). The
operating point and supply tables are from the same benches; their figures do not depend
on the network's capacitors and are unchanged from the runs of commits db9ac21 and
78ee593.

Every bench holds the opamp in the amplify-phase network made of the capacitor array as
signoff extracts it (`signoff extract signoff/stage.toml cap_array`), at the corner's
capacitor corner: both input groups of a side on its input source, Cf on the output, and
the summing nodes on the input pair's gates. The load outside the array is the sizing
page's (the next stage, the comparators, the wiring) less the common-mode sense capacitor,
which the cell holds itself; the benches before commit 048577d counted that capacitor
twice (40 fF a side). The loop-gain bench sets the DC point with series 1 GOhm and 1 GH
from each summing node to its input and its output, and reads T0 by a differential
Middlebrook double injection at the input pair's gates, swept from 100 Hz up: T0 at 100 Hz,
the unity-gain frequency and the phase margin where the loop gain crosses 0 dB, and A0, the
opamp's own gain from its gates to its outputs in that network, at 100 Hz. The main
common-mode loop's steady state is set by a bench-only source on cmfb, vbps plus the
output common mode less vocm, through 1 GH, and the clocks are held in phi1. The model's
figures are the sizing page's, with the output common mode on target.

### Loop gain

| Corner | T0 at -0.38 / 0 / +0.38 V (dB) | model at +-0.38 / 0 V (dB) | bench - model at +-0.38 V (dB) | UGF (MHz), model | phase margin (deg), model |
|---|---|---|---|---|---|
| tt | 79.81 / 80.33 / 79.81 | 79.36 / 79.79 | +0.45 | 64.2, 62.3 | 84.1, 84.1 |
| ss_hot | 68.35 / 74.14 / 68.35 | 69.94 / 74.82 | -1.59 | 47.2, 48.3 | 84.3, 83.8 |
| ff_cold | 83.02 / 83.43 / 83.02 | 83.21 / 83.60 | -0.19 | 81.4, 77.1 | 83.9, 84.0 |

The unity-gain frequency and margin are those at the point of least T0 (-0.38 V); at zero
output they differ by under 2.1 MHz and 0.3 degrees. The least T0 is 68.35 dB at ss_hot at
the ends of the swing, 8.35 dB over the loop_gain row before layout, and over the 63 dB at
which the design would go back to the study. The model's least T0, 66.7 dB, has the output
common mode 30 mV low. With the sizing page's capacitances in place of the extracted array
the bench reads 68.28 dB there and 50.0 MHz: the extracted array's Cp is 46 fF a side under
the model's, and its Cf adds its bottom plate's 107 fF to each output (the capacitor
array's page, Parasitics of each side).

| Corner | A0 at +-0.38 / 0 V (dB) | model (dB) | A0 from the static error (dB) | T0 from the static error (dB) |
|---|---|---|---|---|
| tt | 87.18 / 87.73 | 86.20 / 86.63 | 87.50 | 80.10 |
| ss_hot | 75.38 / 81.20 | 76.71 / 81.58 | 79.96 | 72.89 |
| ff_cold | 91.38 / 91.82 | 90.16 / 90.55 | 91.59 | 83.20 |

The model's A0 is its T0 over its feedback factor. The second simulation reads the gain
from the closed loop's static error: between zero output and the positive end the
differential output moves by 0.38 V while the error across the input pair's gates moves by
a few tens of uV, and the ratio is the mean gain over that half of the swing. It lies
between the injection's figures at the two points at every corner, as a mean must, and T0
from it (the static gain plus the network's T0 less A0 at zero output) lies 0.30 dB over
the injection's T0 at +0.38 V at tt (tests/test_opamp_loop.py holds it within 1 dB). An
earlier version read the error from the outputs (1/(1 + A/2) of the step, 24 uV of 0.38 V),
which ngspice did not resolve at ff_cold (1.9 dB under both points); the error across the
gates is read directly.

T0 lies under A0 times the feedback factor by 0.9 dB at tt: at 100 Hz the voltage injection
alone reads 81.24 dB (A0 times 0.473), and the current injection shows that the opamp's
input takes a share of the injected current (94 dB at 100 Hz, 102 dB at 1 kHz). The loop
gain is flat within 0.13 dB from 100 Hz to 1 kHz, so the figure is T0's.

A differential resistor equal to the opamp's own output resistance lowers T0 at zero
output by 6.02 dB by hand, and the bench reads it within 0.3 dB at tt
(tests/test_opamp_loop.py).

Input pair at half length (R15): the pair is drawn at 0.13 um, the kit's shortest lv
channel, so the halved pair (65 nm) lies outside the kit's models. The loop-gain bench
refuses any device under 0.13 um as an invalid run (tests/test_opamp_loop.py), and no T0
is reported for it. The fault row stays on the pending list for the stage's loop_gain.

### Operating point

| Corner | supply (mA) | model (mA) | f (V) | model's f (V) | q (V) | model's q (V) | output common mode (V) | model's (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.355 | 1.216 | 0.188 | 0.182 | 0.981 | 1.022 | 0.608 | 0.601 |
| ss_hot | 1.322 | 1.216 | 0.228 | 0.220 | 0.845 | 0.868 | 0.544 | 0.545 |
| ff_cold | 1.405 | 1.216 | 0.161 | 0.157 | 1.107 | 1.166 | 0.671 | 0.660 |

The supply current exceeds the model's by 0.11 to 0.19 mA. 59 uA of it is the bias network
beyond the design file's 60 uA, and most of the rest is the tails, which run 4 to 10 %
(main tail and the NMOS cascodes' booster) and 4 to 19 % (the PMOS cascodes' booster) above
their design current, because their references see about 0.2 V of Vds against the tails'
0.5 V (tail currents from an operating point of the same cell, a probe run not kept). The
DC supply current lies under the supply_current row's 1.5 mA at every corner, but at
ff_cold it is over the 1.35 mA that the study keeps with its design margin. q sits 23 to 59 mV below the
model's level, because the PMOS cascodes' booster loop, with 12 to 14 dB of gain, leaves
most of the mismatch between its fixed fold bias and the current it needs. This gives the
PMOS sources more room and the PMOS cascode less at the high end of the swing. f sits 4 to
8 mV above the model's level, from the refn replica.

Vds - Vdsat of the stack devices at ss_hot at -0.38 V (side p low) and +0.38 V (side p
high), in mV:

| Device | -0.38 V, side p | -0.38 V, side n | +0.38 V, side p | +0.38 V, side n |
|---|---|---|---|---|
| tail | 222 | 222 | 222 | 222 |
| input pair | 237 | 236 | 236 | 237 |
| sink | 57 | 58 | 58 | 57 |
| NMOS cascode | -45 | 343 | 343 | -45 |
| PMOS cascode | 328 | -54 | -54 | 328 |
| source | 73 | 73 | 73 | 73 |
| booster n: sink, cascode, load | 82, 163, 341 | | 81, 136, 369 | |
| booster p: fold source, cascode, load | 139, 206, 236 | | 140, 216, 226 | |

At the ends of the swing the low side's NMOS cascode runs 45 mV under its Vdsat and the
high side's PMOS cascode 54 mV under it, and the boosters hold T0 there.

### Supply current

The loop-gain bench splits the DC supply current at zero output by the devices each branch
flows through from vdd, and the bias network takes what is left. The start-up bench
averages the supply current over the last 80 ns clock period, with the main loop clocked,
and compares it with the operating point's (at most 2 % apart, or the bench fails).

| Branch (uA) | tt | ss_hot | ff_cold | model |
|---|---|---|---|---|
| main | 645.0 | 642.5 | 652.8 | 629.7 |
| booster n | 89.0 | 87.4 | 91.2 | 85.2 |
| booster n, common-mode loop | 52.0 | 50.7 | 53.7 | 42.6 |
| booster p | 302.5 | 283.9 | 328.0 | 265.8 |
| booster p, common-mode loop | 147.9 | 139.1 | 159.4 | 132.9 |
| bias network | 118.8 | 118.3 | 120.0 | 60.0 |
| total, operating point | 1355.2 | 1321.8 | 1405.1 | 1216.3 |
| total, clocked, mean over one period | 1363.6 | 1328.9 | 1414.7 | |

The clocked mean lies 0.54 to 0.68 % above the operating point's. The booster n loop's
tails take 4 of the booster tail's 7 fingers, where half would be 3.5, so the loop draws
22 % more than the model's half of the booster's current.

### Settling of the amplify phase

benches/opamp_settle.py holds the opamp at the previous residue in the amplify-phase network
(the extracted array and the load) with bench-only switches, the load charged to that
residue. The servo on cmfb lets go 1 ns before the amplify phase, before phi1 ends, and the
refresh capacitors are preset by phi1. At T0 the network's DC paths open, phi2 closes, and
the input steps so that the output moves to the other level. The error is the differential
output less the settled level, an operating point at the final input with the DC paths
closed. The transient runs to 45 ns with steps of at most 10 ps and ngspice's default
tolerances. A run is broken, and the bench fails naming its log, when an output, a fold
node, a cascode gate or cmfb leaves the rails by more than 0.1 V, or the supply current
moves more than 10 % from its DC value, after the first 5 ns.

The method is checked against a reference run of each case at each corner (steps of at
most 2 ps, relative tolerance 1e-5): the two errors at 32 ns differ by at most 0.75 uV,
against the 20 uV (0.02 mV) that the bench allows before it fails. On one core a case takes
about 8 s with the bench's method and about 40 s with the reference.

| Corner | -0.38 V from +0.38 V, at 32 / 40 ns (uV) | 0 from -0.38 V | +0.38 V from -0.38 V | output common mode at 40 ns (V) |
|---|---|---|---|---|
| tt | -7.7 / -29.9 | 14.4 / 15.9 | 13.5 / 35.8 | 0.611 |
| ss_hot | 201.0 / 67.5 | -9.4 / 8.3 | -189.1 / -61.9 | 0.546 |
| ff_cold | -37.5 / -43.4 | 23.3 / 24.4 | 43.5 / 48.8 | 0.673 |

The worst error at 32 ns, 201 uV at ss_hot, is 0.034 % of the 0.6 V full scale against the
settling row's 0.05 %, and twice the third of it (100 uV) that the sizing study keeps. The
model predicted 94.5 uV there. With the sizing page's capacitances the same case reads
136.5 uV (146.4 uV before the sense capacitor was no longer counted twice). The extracted
array's output side explains part of the rest: in the network of the sizing page's
capacitances, 107 fF more on each output gave 164.9 uV, and that with the extracted Cp
(191.6 fF) 150.8 uV (probe runs of this bench, not kept). The remaining 50 uV come from the
array's other couplings (Cf to the other side's Cs1, one side's bottom plates to the
other's) and were not traced further. The two end cases differ by 12 uV, from the array's
p/n difference. These are the opamp's own figures before layout, not the stage's: the
settling row is read on the whole stage.

A first version of the bench let the servo go at T0, after phi1's switches had kicked vocm
by 31 mV through their charge injection, and the servo's last value took cmfb 32 mV low.
The output common mode then ran up by 0.16 V within 40 ns and the differential error grew
to 3 mV. vocm, two long diode-connected devices, recovers from that kick in about 40 ns.

#### The servo's start against a clocked start

`opamp_settle.py --clocked to_neg` runs the case from the servo's start and again from a
clocked start: every node of the opamp at 0 V, the supply and the reference current ramped
up in 1 us, and the stage's phases for 40 periods of 80 ns after the ramp, with the
network's capacitors charged to the servo start's operating point (ngspice's wrnodev of
every node of the network and the array) and its DC paths closed until the amplify phase,
which starts at 4.2 us where a phi2 phase does and, as in the servo's start, lasts to the
end of the run. Both runs take steps of at most 50 ps (the clocked run takes about 4
minutes on one core this way, and about 9 with 10 ps steps).

| Steps of at most | clocked less servo, differential at 32 / 40 ns (uV) | common mode at 32 / 40 ns (mV) |
|---|---|---|
| 50 ps (the CI step) | +7.1 / +2.4 | -3.28 / -3.46 |
| 10 ps (the bench's own method, run by hand on the same tree) | +6.0 / +1.4 | -3.27 / -3.45 |

The bench fails beyond 30 uV (0.03 mV) differential or 5 mV common mode. The servo's start
agrees with the clocked one within 7.1 uV differential, and its output common mode lies
3.3 to 3.5 mV over the clocked one's, within the bound but at 70 % of it. The cause of the
common-mode difference was not traced; the servo holds cmfb at the steady state computed
from vocm at DC, while in clocked operation phi1's switches kick vocm every period (the
design review's row on that kick).

A first version left out the input nodes from the charged nodes: ngspice charges a
capacitor at a start without an operating point to the difference of its nodes' initial
values, and takes 0 V for a node without one even where a source drives it, so Cs started
empty and the opamp railed. A second version clocked phi2 as a pulse train, which ended the
case's amplify phase at 39.4 ns, and its switch's charge moved the output before the 40 ns
reading. Neither is kept.

### Common-mode loops

Each loop is opened between its control node and the gates it drives, with a Middlebrook
double injection, in the loop-gain bench's network at zero output; T0 is read at 1 kHz.
The main loop is seen through its sense capacitors with the clocks in phi1, as it acts
between refreshes. The second simulation injects a common-mode current into the nodes
each loop holds (f_p and f_n, q_p and q_n, the outputs) at 1 kHz, with the loop and with
its control node shorted by 1 F to ground (open at DC, so the operating point is the same);
the ratio of the two common-mode responses is 1 + T.

| Corner | booster n: T0 (dB), second simulation (dB), UGF (MHz), margin (deg) | booster p | main, through the sense capacitors |
|---|---|---|---|
| tt | 24.38, 24.38, 32.2, 70.4 | 13.63, 13.64, 23.8, 51.3 | 11.36, 11.43, 1.07, 99.7 |
| ss_hot | 21.94, 21.94, 24.0, 71.8 | 12.27, 12.27, 19.0, 54.3 | 10.22, 10.30, 0.96, 102.3 |
| ff_cold | 26.07, 26.06, 39.4, 69.8 | 13.71, 13.72, 25.6, 58.0 | 11.52, 11.60, 1.14, 98.8 |

The two methods agree within 0.01 dB for the boosters' loops and 0.08 dB for the main
loop, where shorting cmfb also takes the sense capacitors off the outputs' common mode.
Every loop is stable at every corner. The main loop has little gain between refreshes,
because its sense capacitors are small against the 150 um of gate they drive. Its DC
level is set by the refresh.

### Start-up

Every node starts at 0 V, the supply and the reference current ramp up in 1 us, and the
main loop is clocked with the stage's 40 ns phases, in a network of 100 kOhm resistors.
12 us later the fold nodes, the boosters' nodes, the cascode gates, cmfb and the output
common mode lie within 20 mV of the loop-gain bench's operating point at every corner
(largest difference: the output common mode, -7.2 mV at tt and -10.1 mV at ss_hot; cmfb,
-6.3 mV at ff_cold). A0 after start-up is read from the loop-gain bench with its operating
point seeded (.nodeset) with every node of the cell at the end of the start-up, so that a
second state near the one reached would be kept: 87.73, 81.23 and 91.85 dB at tt, ss_hot
and ff_cold, within 0.03 dB of the bench's own (the bench fails beyond 1 dB).

### Noise

benches/opamp_noise.py runs ngspice's noise analysis on the loop-gain bench's network at
zero output, with the probe's sources off. The differential output noise is integrated
from 1 kHz to 100 GHz, as the sizing model integrates its thermal noise, and referred to
the stage's input by the square of the closed-loop gain (Cs + Cf)/Cf. The opamp's
input-referred density is the output's at 10 MHz times the network's feedback factor.

| Corner | referred to the input, from 1 kHz (uV) | from 1 MHz (uV) | model (uV) | bench / model, from 1 MHz | density at the opamp's input, 10 MHz (nV/sqrt(Hz)) |
|---|---|---|---|---|---|
| tt | 95.0 | 90.3 | 76.3 | 1.18 | 7.6 |
| ss_hot | 103.5 | 97.2 | 82.3 | 1.18 | 9.6 |
| ff_cold | 90.1 | 86.2 | 72.2 | 1.19 | 6.3 |

The bench lies 18 to 19 % over the model from 1 MHz up, and 25 to 26 % from 1 kHz. The model
takes the main amplifier's devices' thermal noise from the gm/ID tables; the bench has the
boosters', the common-mode loops' and the bias network's devices too, and the kit's flicker
noise, which still falls from 32 to 20 nV/sqrt(Hz) at the output between 1 and 10 MHz at
ss_hot. The contributions were not split by device. With the bench's figure in place of
the model's, the stage's noise at ss_hot by the model's sum would be 115.9 uV (with the
sampled 52.2 uV) against 97.5 uV, and its SNR 68.8 dB against the 70.3 dB of the sizing
page, both under the snr_ktc stretch row's 72 dB.

## Not built yet

| Item | State |
|---|---|
| supply over a whole conversion with the stage's load and steps | the start-up bench's mean over one clock period only |
| the stage's own settling cases and their cost in CI | not built (the stage is not built) |
| the noise of each device, and of both phases on the stage | not split; the stage's noise bench is not built |
| the opamp's layout and its extracted figures | not built |
