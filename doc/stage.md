# Stage (stage)

The stage is a radix-2 1.5-bit flip-around MDAC with its input sampling capacitor split into two
equal fragments, calibrated by the input-dependent q scheme of "A Robust and Fast Digital
Background Calibration Technique for Pipelined ADCs" (Section III). Its cells are the capacitor
array (cap_array), the comparator bank (cmp_bank), the opamp (opamp) and the q logic (qlogic).
The switches and the whole stage's schematic are not built yet. This page holds the q logic.

## q logic (qlogic)

The q logic turns the comparators' held decisions and the two pseudorandom bits into the DAC
controls of both fragments. It is static CMOS drawn from the kit's lv devices at their shortest
length (NMOS 0.5 um, PMOS 1 um, a series stack widened by its depth), 196 devices, written by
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

### Clock phases

| Signal | High in each 80 ns period (ns) |
|---|---|
| phi1 | 0.5 to 39.5 |
| phi2 | 40 to 79.4 |
| phi2d | 44 to 79.4 (phase 2 from 4 ns on) |
| comparator decisions | change from 42 ns on (the bank decides within 2.01 ns at ss_hot with 1 mV of overdrive) |

phi2d's 4 ns lie within the 8 ns that the sizing takes off the amplify phase for the decision
and the q logic. The clock generator outside the stage makes all three phases.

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

## Not built yet

| Item | State |
|---|---|
| the switches (bottom-plate sampling, summing-node reset, Cf flip, DAC) and their sizing | not built |
| the whole stage's schematic, its transfer test and the shifted-threshold case | not built |
| the q logic's layout | not built |
