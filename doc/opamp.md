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

The figures below come from the opamp step of `.ci/run` (benches/opamp_loop.py,
benches/opamp_cmloop.py and benches/opamp_startup.py at each corner), run by hand on the
tree of commit db9ac21, the static T0 and the supply figures from the same benches on the
tree of commit 78ee593, and the settling figures from benches/opamp_settle.py on the tree
of commit 931db2c, its check against the reference method on the tree of the commit that
added that check (the commit after 931db2c).
The loop-gain bench holds the opamp in the amplify-phase network with the sizing page's
Cs, Cf, array Cp and load, sets the DC point with series 1 GOhm and 1 GH across each
capacitor, and reads T0 by a differential Middlebrook double injection at the input pair's
gates at 100 Hz. The main common-mode loop's steady state is set by a bench-only source on
cmfb, vbps plus the output common mode less vocm, through 1 GH, and the clocks are held in
phi1. The model's and the ideal-loop netlist's figures are those of the sizing page, with
the output common mode on target.

### Loop gain

| Corner | T0 at -0.38 / 0 / +0.38 V (dB) | model (dB) | netlist with ideal loops (dB) | bench - model at +-0.38 V (dB) |
|---|---|---|---|---|
| tt | 79.7 / 80.3 / 79.7 | 79.4 / 79.8 / 79.4 | 79.35 / 79.77 / 79.35 | +0.3 |
| ss_hot | 68.3 / 74.1 / 68.3 | 69.9 / 74.8 / 69.9 | 69.42 / 73.83 / 69.42 | -1.6 |
| ff_cold | 82.9 / 83.4 / 82.9 | 83.2 / 83.6 / 83.2 | 82.37 / 82.74 / 82.37 | -0.3 |

The least T0 is 68.3 dB at ss_hot at the ends of the swing, 8.3 dB over the loop_gain row
before layout, and over the 63 dB at which the design would go back to the study. The
model's least T0, 66.7 dB, has the output common mode 30 mV low. The cell's own common mode
at ss_hot is 0.5436 V against the model's 0.5450 V.

A differential resistor equal to the opamp's own output resistance lowers T0 at zero
output by 6.02 dB by hand, and the bench reads it within 0.3 dB at tt
(tests/test_opamp_loop.py).

The second simulation reads T0 from the closed loop's static error. Between zero output and
the positive end the DC network (equal resistors, feedback factor 1/2) follows the input
step short by 1/(1 + A/2), which gives A, and A times the capacitive feedback factor of
the sizing page is T0. This averages the gain over the half swing.

| Corner | T0 from the static error (dB) | double injection at 0 / +0.38 V (dB) |
|---|---|---|
| tt | 79.0 | 80.3 / 79.7 |
| ss_hot | 72.3 | 74.1 / 68.3 |
| ff_cold | 81.0 | 83.4 / 82.9 |

At tt the two agree within 0.72 dB of the end's figure (tests/test_opamp_loop.py holds
them within 1 dB). At ss_hot the gain falls by 5.8 dB across the half swing, so an average
lies between the two points, as it does. At ff_cold the static figure lies 1.9 dB under
both points. The error there is 6e-5 of the step, 24 uV of output, well inside ngspice's
default convergence tolerance on the output (a relative tolerance of 1e-3, 0.67 mV), so the
figure may not be resolved. A run with a relative tolerance of 1e-7 did not converge at
ff_cold (at tt it gave the same figure), so the cause was not settled.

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
(the sizing page's Cs, Cf, array Cp and load) with bench-only switches, the load charged
to that residue. The servo on cmfb lets go 1 ns before the amplify phase, before phi1 ends,
and the refresh capacitors are preset by phi1. At T0 the network's DC paths open, phi2
closes, and the input steps so that the output moves to the other level. The error is the
differential output less the settled level, an operating point at the final input with
the DC paths closed (its own loop-gain error differs from the capacitive network's by
about 12 uV at ss_hot). The transient runs to 45 ns with steps of at most 10 ps and
ngspice's default tolerances. A run is broken, and the bench fails naming its log, when
an output, a fold node, a cascode gate or cmfb leaves the rails by more than 0.1 V, or the
supply current moves more than 10 % from its DC value, after the first 5 ns.

The method is checked against a reference run of each case at each corner (steps of at
most 2 ps, relative tolerance 1e-5): the two errors at 32 ns differ by at most 1.6 uV
(ff_cold), against the 20 uV (0.02 mV) that the bench allows before it fails. On one core
a case takes about 8 s with the bench's method and about 40 s with the reference.

| Corner | -0.38 V from +0.38 V, at 32 / 40 ns (uV) | 0 from -0.38 V | +0.38 V from -0.38 V | output common mode at 40 ns (V) |
|---|---|---|---|---|
| tt | 8.1 / -10.2 | 1.4 / 1.8 | -8.1 / 10.2 | 0.610 |
| ss_hot | 146.4 / 68.8 | -13.3 / -3.5 | -146.4 / -68.8 | 0.546 |
| ff_cold | -15.5 / -19.1 | 8.4 / 8.4 | 15.5 / 19.1 | 0.673 |

The worst error at 32 ns, 146 uV at ss_hot, is 0.024 % of the 0.6 V full scale against
the settling row's 0.05 %, and above the third of it (100 uV) that the sizing study keeps.
The model predicted 94.5 uV there. These are the opamp's own figures before layout, not
the stage's: the settling row is read on the whole stage.

A first version of the bench let the servo go at T0, after phi1's switches had kicked vocm
by 31 mV through their charge injection, and the servo's last value took cmfb 32 mV low.
The output common mode then ran up by 0.16 V within 40 ns and the differential error grew
to 3 mV. vocm, two long diode-connected devices, recovers from that kick in about 40 ns.

### Common-mode loops

Each loop is opened between its control node and the gates it drives, with a Middlebrook
double injection, in the loop-gain bench's network at zero output. The main loop is seen
through its sense capacitors with the clocks in phi1, as it acts between refreshes.

| Corner | booster n: T0 (dB), UGF (MHz), margin (deg) | booster p | main, through the sense capacitors |
|---|---|---|---|
| tt | 24.4, 32.0, 71.0 | 13.6, 23.8, 51.5 | 11.6, 1.13, 98.9 |
| ss_hot | 21.9, 23.9, 72.3 | 12.3, 19.0, 54.5 | 10.4, 1.00, 101.5 |
| ff_cold | 26.1, 39.3, 70.4 | 13.7, 25.6, 58.2 | 11.8, 1.20, 97.9 |

Every loop is stable at every corner. The main loop has little gain between refreshes,
because its sense capacitors are small against the 150 um of gate they drive. Its DC
level is set by the refresh.

### Start-up

Every node starts at 0 V, the supply and the reference current ramp up in 1 us, and the
main loop is clocked with the stage's 40 ns phases. 12 us later the fold nodes, the
boosters' nodes, the cascode gates, cmfb and the output common mode lie within 20 mV of the
loop-gain bench's operating point at every corner (largest difference: the output common
mode, -7.2 mV at tt and -10.1 mV at ss_hot; cmfb, -6.3 mV at ff_cold). A0 after start-up is
taken to be the bench's, because the operating point is the same. It was not measured
after the transient.

## Not built yet

| Item | State |
|---|---|
| loop gain on the extracted array's capacitances | the bench takes the sizing page's Cs, Cf and Cp |
| supply over a whole conversion with the stage's load and steps | the start-up bench's mean over one clock period only |
| settling: the case after 40 clocked periods from a 1 us supply ramp against the servo's start | not built |
| the stage's own settling cases and their cost in CI | not built (the stage is not built) |
| input-referred noise | not built |
| input-pair length halved (R15) | not run; 65 nm lies outside the kit |
| a hand value or second simulation for the common-mode loops' gain | not built |
