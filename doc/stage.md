# Stage (stage)

The stage is a radix-2 1.5-bit flip-around MDAC with its input sampling capacitor split into two
equal fragments, calibrated by the input-dependent q scheme of "A Robust and Fast Digital
Background Calibration Technique for Pipelined ADCs" (Section III). It is fully differential with
bottom-plate sampling. Its cells are the capacitor array (cap_array), the opamp (opamp), the
comparator bank (cmp_bank) and the q logic (qlogic), joined by the switches in the stage cell
itself. canard/netlist.py writes the stage's schematic from the sizing result (`canard netlist
--cell stage`, `make netlist` writes build/netlist/stage.spice with every cell it holds). The
stage has no layout yet.

## Circuit

In phase 1 the input is sampled on the bottom plates of Cs1, Cs2 and Cf of each side, while the
summing nodes (the top plates, at the opamp's inputs) are held at vcmi and the opamp's outputs
are shorted to each other. The summing-node switches open first, on phi1e, so that the charge on
each summing node is fixed before the input switches open and their charge cannot reach it. The
comparators decide on phi2's rising edge. In phase 2 Cf's bottom plate goes to the output on the
same side, and from phi2d on each fragment's bottom plate goes to vrefp, vrefc or vrefn as the q
logic chooses (side n takes the opposite reference). The residue is

    outp - outn = 2 (inp - inn) - (D1 + D2) Vr / 2

with D1 and D2 the fragments' levels (+1, 0 or -1) and Vr = vrefp - vrefn. One fragment takes q
and the other Dj, so that D1 + D2 = Dj + q.

The stage holds no ideal element. Vr, vcmi, the threshold references, the clocks and the bias
current come from pins. Each DAC control of the q logic drives its switches through a small
inverter and two inverters of 8/4 um, which give the control to the NMOS gates and its
complement to the PMOS gates.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| inp, inn | the stage's differential input, common mode at the opamp's output common mode (VDD/2) |
| outp, outn | the residue, into the next stage's Cs + Cf, comparator inputs and wire (the design file's `[load]`). The settling row holds only for a next stage whose sampling network (its switches with C_next) settles several times faster than this stage's own 2.5 ns at ss_hot (Sampling time constant). A next stage drawn by this stage's switch rules at half size makes the stage fail the settling row at ss_hot. Once the settling bench is built, it uses such a next stage and states its time constant. |
| vrefp, vrefc, vrefn | the DAC references, at the common mode plus Vr/2, the common mode, and the common mode less Vr/2 |
| vcmi | the summing nodes' level in phase 1, the opamp's input common mode (0.179 V) |
| ibias | the opamp's reference current, sunk into the pin |
| cmfb | the opamp's common-mode loop node, brought out for a bench's servo at start |
| phi1 | phase 1 |
| phi1b | phi1's complement |
| phi1e | early phase 1: it falls before phi1 and opens the summing-node switches |
| phi2, phi2b | phase 2 and its complement; phi2's rising edge clocks the comparators |
| phi2d | the DAC phase, phase 2 from the comparators' decision on |
| qr1, qr2 | the two pseudorandom sequences' bits, latched on phi1's falling edge |
| isel_pos, isel_neg | the fragment that takes q for a positive and for a negative input, latched on phi1's falling edge |
| refp0 to refp4, refn0 to refn4 | the thresholds of comparators 0 to 4 (0, +0.25, -0.25, +0.5 and -0.5 Vr), as refp<k> - refn<k>, at the input's common mode (VDD/2). A difference between the two moves the trip points of comparators 1 to 4 in proportion to their thresholds. |
| djp, djm | Dj = +1 and Dj = -1, held through phase 2 |
| qp, qm | the applied q = +1 and q = -1, held through phase 2 |
| frag | the fragment that took q (high: fragment 2), held through phase 2 |

## Clock phases

| Signal | High in each 80 ns period (ns) |
|---|---|
| phi1 | 0.5 to 39.5 |
| phi1e | 0.5 to 39.0 |
| phi2 | 40 to 79.4 |
| phi2d | 44 to 79.4 |
| comparator decisions | change from 42 ns on (the bank decides within 2.01 ns at ss_hot with 1 mV of overdrive) |

```
ns      0 0.5                                   39.0 39.5 40    44                              79.4 80
phi1    __/"""""""""""""""""""""""""""""""""""""""""""""\_____________________________________________
phi1e   __/""""""""""""""""""""""""""""""""""""""""""\________________________________________________
phi2    ______________________________________________________/"""""""""""""""""""""""""""""""""""\____
phi2d   ______________________________________________________________/"""""""""""""""""""""""""""\____
```

phi2d's 4 ns lie within the 8 ns that the sizing takes off the amplify phase for the decision
and the q logic. The clock generator outside the stage makes every phase and complement.

## Switches

The sizing model sizes each switch from the gm/ID tables (the generated sizing page, Switches).
A switch's on-resistance is 20 mV over the tables' drain current at 20 mV across, with its gate
at the rail and its body at its rail, and its width is the least that gives the design file's
time constant with the capacitance it drives, at the worst of the three corners and of the levels
it passes. All are 0.13 um long, in fingers of at most 5 um. A transmission gate's NMOS and PMOS
have the same width.

| Switch | Kind | W (um) | Fingers | Passes | Drives | Worst R (ohm), at | Time constant (ns) |
|---|---|---|---|---|---|---|---|
| input to Cs1 or Cs2 (sample_s) | transmission gate | 31.36 | 7 | the input, common mode +-0.225 V | a fragment | 496, ss_hot 0.590 V | 0.50 |
| input to Cf (sample_f) | transmission gate | 62.66 | 13 | the input | Cf | 248, ss_hot 0.590 V | 0.50 |
| summing node to vcmi (reset) | NMOS | 3.18 | 1 | 0.179 V | Cs + Cf + Cp | 455, ss_hot | 2.0 |
| fragment to vrefp (dac_p) | PMOS | 25.8 | 6 | common mode + 0.3 V | a fragment | 198, ss_hot 0.845 V | 0.20 |
| fragment to vrefc (dac_c) | transmission gate | 67.2 | 14 | common mode | a fragment | 198, ss_hot 0.545 V | 0.20 |
| fragment to vrefn (dac_n) | NMOS | 9.12 | 2 | common mode - 0.3 V | a fragment | 199, ss_hot 0.245 V | 0.20 |
| Cf to the output (flip) | transmission gate | 78.08 | 16 | the output, common mode +-0.19 V | Cf | 199, ss_hot 0.595 V | 0.40 |
| output short (short) | transmission gate | 28.68 | 6 | the output common mode | one output's load | 464, ss_hot 0.545 V | 1.0 |

The reasons, each at its worst corner (ss_hot, where VDD is 1.08 V and a transmission gate is
weakest near the middle of the supply):

- The input switches are transmission gates because the input swings 0.225 V either side of the
  common mode, where neither device alone conducts at ss_hot. Each is sized with its own
  capacitor, so all three bottom plates settle with one time constant.
- The summing nodes sit at the opamp's input common mode, 0.179 V, because the opamp's input
  pair is PMOS. An NMOS conducts well there at every corner (455 ohm for 3.18 um at ss_hot), so
  no PMOS is needed. The 0.96 V input common mode at which an NMOS would not conduct belonged to
  the NMOS-input version, which the study did not choose (the design review's table).
- The DAC switch to vrefp is a PMOS and the one to vrefn an NMOS, each on the reference it passes
  best. The switch to vrefc sits at mid-supply and needs a transmission gate, the widest switch
  for its time constant.
- Cf's switch lies inside the amplify phase's loop. With Cf in series with Cs + Cp (1.09 pF at
  ss_hot) its 199 ohm make a pole at 0.73 GHz, fifteen times the loop's unity-gain frequency at
  ss_hot (47.2 MHz, the opamp page), so the loop's phase margin loses under 4 degrees. A narrower
  switch moves the pole in; a wider one loads the output with its junctions.
- The DAC's 0.2 ns time constant adds about 0.2 ns to the settling of an amplify phase whose own
  time constant is 2.1 to 3.4 ns (the generated sizing page).

### Sampling time constant

At ss_hot each bottom plate settles to the input through its switch with 0.50 ns, and the summing
node to vcmi through the reset switch with 2.0 ns. Phase 1 until phi1e falls lasts 38.5 ns, 15
times their sum (2.5 ns), which leaves 2e-7 of a step (0.1 uV of a 0.45 V input step) against
the settling row's 0.3 mV (0.05 % of full scale).

### Charge injection on the summing nodes

Only the summing-node switch touches the summing nodes. The input switches open after it, so their
charge stays on the bottom plates, and the flip and DAC switches close in phase 2 from the output
and the references while the summing nodes' charge is fixed.

The reset switch puts half its channel charge and its overlap's feedthrough on each summing node
as it opens. That is a common-mode step, the same on both sides, and the sizing estimates it from
the tables (the generated sizing page, Switches). The transfer bench reads it as the mean change of
the summing nodes' common mode from 38.8 to 39.3 ns of every conversion:

| Corner | Estimate (mV) | Transfer bench (mV) |
|---|---|---|
| tt | -0.657 | -0.764 |
| ss_hot | -0.491 | -0.584 |
| ff_cold | -0.872 | -0.998 |

The bench's step lies 15 to 19 % over the estimate at every corner. The step moves the opamp's
input common mode by under 1 mV, which its input pair's 0.32 V of
headroom takes up, and it is the same in every conversion, so it costs neither the settling nor
the ratio budget.

The channel charge divides between the summing node and vcmi by the impedance on each side, and on
the summing node's side that is the input switches' resistance, which changes with the input's
level. So part of the charge follows the input, differentially. With a reset switch of 12.72 um
(a 0.5 ns time constant) the summing nodes' differential step was 24 to 60 uV on four inputs at
tt (0.1 to 0.44 V), enough to move the residue by up to 150 uV, half the settling row. Narrowed
to 3.18 um (2 ns) it is 3 uV on the same inputs, and the residue lies within 16 uV of its ideal
value (benches/stage_transfer.py at tt with two conversions each, working tree after commit
78f0d93, one core). Over the whole sweep the largest differential step is 14.4 uV at ss_hot,
6.2 uV at tt and 10.9 uV at ff_cold. Times the summing node's 4.4 pF over Cf's 2.0 pF it moves the residue by
under 32 uV (0.01 % of full scale), against the settling row's 0.3 mV and the cap_ratio
row's 0.2 % of the DAC step (0.6 mV).

## q logic (qlogic)

The q logic turns the comparators' held decisions and the two pseudorandom bits into the DAC
controls of both fragments. It is static CMOS drawn from the kit's lv devices at their shortest
length, 0.13 um (NMOS 0.5 um wide, PMOS 1 um, a series stack widened by its depth), 196 devices, written by
canard/netlist.py (`canard netlist --cell qlogic`, `make netlist` writes
build/netlist/qlogic.spice). It has no layout yet.

### Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| z, p1, n1, p2, n2 | held decisions of the comparators at 0, +0.25, -0.25, +0.5 and -0.5 Vr, high above the threshold |
| qr1, qr2 | the two pseudorandom sequences' bits, latched on phi1's falling edge |
| isel_pos, isel_neg | the fragment that takes q for a positive and for a negative input, latched on phi1's falling edge |
| phi1, phi1b | phase 1 and its complement: the latches follow their pins while phi1 is high |
| phi2d | the DAC phase: phase 2 from the comparators' decision on, when the DAC controls may be high |
| c1p, c1z, c1m | fragment 1's controls: to +Vr, to the common level, to -Vr (side p; side n takes the opposite reference) |
| c2p, c2z, c2m | fragment 2's controls |
| djp, djm | Dj = +1 and Dj = -1 |
| qp, qm | the applied q = +1 and q = -1 |
| frag | the fragment that took q (high: fragment 2) |

### Function

The input range is divided at 0 and +-0.5 Vr into four regions, and Dj is the 1.5-bit decision at
+-0.25 Vr. The fragment that takes q is chosen by isel_pos in A1 and A2 and by isel_neg in B1 and
B2, and the other fragment takes Dj.

| Region | Input (Vr) | q | Fragment for q |
|---|---|---|---|
| A2 | above +0.5 | +1 | isel_pos |
| A1 | 0 to +0.5 | +1 when qr1 is set, else 0 | isel_pos |
| B1 | -0.5 to 0 | -1 when qr2 is set, else 0 | isel_neg |
| B2 | below -0.5 | -1 | isel_neg |

qr1, qr2, isel_pos and isel_neg pass a transmission-gate latch each, transparent while phi1 is
high, so a pin edge in phase 2 never reaches the DAC. Each fragment's level is chosen by two NAND
levels between q and Dj, and each control is its level ANDed with phi2d, so all six are low in
phase 1 and while the decisions settle. djp, djm, qp, qm and frag follow the held decisions and
the latched pins, and hold through phase 2.

The cell runs on the stage's phases (Clock phases above).

### Truth-table bench

benches/qlogic.py drives the cell with one case a clock period: the pins are set in phase 1 and
turned over 10 ns into phase 2, the decisions change 2 ns into phase 2, and every output drives a
minimum inverter. At the end of each phase 2 every output is read against the scheme's table,
and the bench fails naming the case and the cause on a wrong entry, a decision that changes after
phi2d has risen, a control that crosses VDD/2 outside phi2d, a control that crosses it more than
once inside phi2d (a glitch), or an output between 20 % and 80 % of VDD. It prints the number of
cases and the longest time from phi2d's rise to a control's rise.

| Corner | Cases | Result | phi2d to a control (ns) |
|---|---|---|---|
| tt | 96 (every value of qr1, qr2, isel_pos and isel_neg in each of the six input intervals) | every entry as the table | 0.0655 |
| ss_hot | 96 | every entry as the table | 0.0971 |
| ff_cold | 96 | every entry as the table | 0.0489 |

The figures come from `python3 benches/qlogic.py --corner C` on the working tree after commit
d2be339, one core each; a run takes about 1 minute at tt and ss_hot and 50 s at ff_cold. The tests
(tests/test_qlogic.py) run the bench on the schematic at tt with the 96 cases and at ss_hot with
the 48 whose two selects differ, against a table that they write from the scheme's rules from
the input's value, and check each failure on waveforms drawn by hand (a glitch, a control high
outside phi2d, a decision 0.2 ns after phi2d and one 0.1 ns before it, an output between the
levels) and on a cell with qr2 wired in place of qr1.

## Transfer test

benches/stage_transfer.py converts one input a clock period on the stage's schematic, with the
clocks of the table above, and reads each conversion's residue and held outputs at 79.2 ns,
just before phase 2 ends. The inputs are 62 points over +-0.75 Vr with both ends, a count that
puts none on a threshold, and the two inputs 1 mV either side of every threshold, 72 in all. qr1,
qr2, isel_pos and isel_neg follow a fixed pseudorandom sequence (seed 19) and change 20 ns before
the end of the conversion before, inside its phase 2, so that the latches must keep them off the
DAC. Over the sweep A1 and B1 each see q = 0 and q = +-1, and every region sees both fragments
(tests/test_stage_transfer.py checks the sequence for this). A last conversion at +0.3 Vr with
q = 0 gives a hand value. The first conversion of a run lets the opamp's common-mode loop take
over from the bench's servo and is not judged.

The transient takes steps of at most 0.5 ns at a relative tolerance of 1e-4. On two
conversions at tt (with the earlier 12.72 um reset switch) a reference run at 1e-5 and 50 ps
steps read the same residues within 0.7 uV, a tolerance of 1e-3 moved them by 16 to 25 uV, and
Gear integration or a larger truncation-error tolerance saved under 15 % of the time or cost
accuracy (hand probes of the bench's deck, working tree after commit 78f0d93, not kept). A
conversion takes about 8 s of one core: the schematic holds about 500 devices, a Newton
iteration takes about 7.6 ms, and a period takes 1,100 to 1,500 of them, most at the clock
edges. The operating point takes about 12 s.

The bench names the conversion and the cause of every miss. The rules:

- Dj, q and the fragment must follow the scheme's table, from the input and the thresholds.
- The residue must lie within +-(0.5 Vr + 0.3 mV) for every input within +-0.75 Vr; 0.3 mV is the
  settling row's 0.05 % of full scale.
- The input rebuilt from Dj, q and the residue, (residue + (Dj + q) Vr / 2) / 2, must lie within
  |1 - G/2| |ideal residue| / 2 + 0.15 mV of the input, with G/2 the sizing model's gain at the
  corner.
- The hand point's residue must lie within 0.3 mV of (G/2)(2 Vin - Dj Vr / 2).
- The summing nodes' common-mode step must lie within a factor of 1.6 of the sizing's estimate.

The shifted run moves the +0.25 Vr threshold up and the -0.25 Vr threshold down by 40 mV through
their reference pins and converts 1 mV either side of each with q = 0, and the ends of the sweep.
Its residue must come within 2.3 mV of +-0.38 V (the inputs lie 1 mV inside the thresholds) and
go no further than 0.38 V + 0.3 mV.

### Figures

| Corner | Run | Conversions | Misses | Residue, least and greatest (mV) | Largest residue error (uV) | Slope against the ideal residue | Model's G/2 | Hand point, residue and hand value (mV) | Minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | sequence | 73 | 0 | -299.962, +299.962 | +38.3 | 0.999891 | 0.999890 | 59.9872, 59.9934 | 10.6 |
| ss_hot | sequence | 73 | 0 | -299.926, +299.921 | -79.4 | 0.999754 | 0.999537 | 59.9858, 59.9722 | 9.6 |
| ss_hot | complement | 73 | 0 | -299.926, +299.921 | -78.9 | 0.999748 | 0.999537 | 59.9858, 59.9722 | 10.5 |
| ff_cold | sequence | 73 | 0 | -299.965, +299.963 | -37.1 | 0.999908 | 0.999930 | 59.9846, 59.9958 | 10.7 |
| tt | shifted | 10 | 0 | -377.958, +377.958 | +42.4 | 0.999882 | 0.999890 | | 2.2 |
| ss_hot | shifted | 10 | 0 | -377.926, +377.928 | -78.6 | 0.999789 | 0.999537 | | 2.1 |

A sweep's 73 conversions are the 72 inputs and the hand point. The residue error is the residue
less its ideal value 2 Vin - (Dj + q) Vr / 2, and the slope is that of a least-squares line
through the residues against their ideal values (offsets under 0.5 uV). At tt and ff_cold the
slope lies within 2.2e-5 of the sizing model's gain. At ss_hot the stage's gain error (2.5e-4)
is half the model's (4.6e-4), which takes A0 at the least T0 over the output range, so the hand
point reads 13.6 uV over its hand value there. The complement run, with every pin inverted, gives
the same figures within 0.5 uV, so q and the fragment leave no mark on the residue beyond the
DAC's own step.

The figures come from `python3 benches/stage_transfer.py --corner C --run R` on the working tree
after commit 78f0d93, one core each, six runs at once on cores that no other job used. A sweep took
9.6 to 10.7 minutes and a shifted run about 2 minutes. CI runs the sweep at tt and ss_hot and the
shifted run at ss_hot, each a job of the bench step (the CI time ledger). The CI run of commit
1dc225c on a clean clone printed the same figures for those three runs.

![Transfer characteristic](stage_transfer.png)

The plot (doc/stage_transfer.png) is drawn by benches/stage_transfer_plot.py, which `make docs`
runs on the sweeps at tt and ss_hot. The residue's difference from its ideal value grows with the
residue's size, which is the stage's gain error, and with the input, which is what remains of the
reset switch's signal-dependent charge.

## Not built yet

| Item | State |
|---|---|
| the settling bench on the stage | not built; the settling row stays pending |
| the layout of the q logic, the switches and the stage | not built |
| the transfer test on the extracted stage | waits for the layout |
