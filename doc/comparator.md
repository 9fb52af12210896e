# Comparator bank (cmp_bank)

The bank holds the five comparators of the stage's 1.5-bit sub-ADC. Each is a StrongARM latch
whose input pair has a reference pair beside it, so that it compares the input's difference
with the reference's difference. Two inverters follow the latch's outputs xp and xn, and a NOR
SR latch after them holds the decision through the reset phase until the next evaluation. The bank evaluates while clk is
high and resets while clk is low. All five comparators are sized and drawn alike.

## Ports

| Port | Connects |
|---|---|
| clk | the evaluation clock, high to evaluate |
| vdd, vss | supply and ground of all five comparators |
| inp*k*, inn*k* | the residue input of comparator k (k = 0 to 4) |
| refp*k*, refn*k* | the reference levels of comparator k |
| out*k*, outb*k* | the held decision of comparator k: out*k* high when inp*k* - inn*k* exceeded refp*k* - refn*k* at the last rising edge of clk |

Inputs and references share a common mode of 0.55 V.

| Comparator | Threshold | refp - refn | Offset row |
|---|---|---|---|
| 0 | 0 | 0 | cmp_offset_zero |
| 1 | +0.25 Vr | +0.15 V | cmp_offset_pos_quarter |
| 2 | -0.25 Vr | -0.15 V | cmp_offset_neg_quarter |
| 3 | +0.5 Vr | +0.30 V | cmp_offset_pos_half |
| 4 | -0.5 Vr | -0.30 V | cmp_offset_neg_half |

## Operation

While clk is low the PMOS switches sdp, sdn, sxp and sxn hold dp, dn, xp and xn at VDD, the
tail is off, the inverters hold yp and yn low, and the NOR latch holds its state. When clk
rises the tail turns on. The input device ip and the reference device rn discharge dp, while
in and rp discharge dn. Once dp and dn have fallen by about one threshold the latch NMOS
devices conduct and xp and xn follow, and once xp or xn has fallen by a PMOS threshold the
cross-coupled pair regenerates. The node that falls raises its inverter's output: xp low
gives yp high, which pulls outb low and out high.

Side p carries I(inp) + I(refn) and side n carries I(inn) + I(refp). With inputs and
references at the same common mode the two sums are equal exactly where inp - inn equals
refp - refn, whatever the devices' law, so the curvature of the pairs gives no static offset.
It lowers the gain at ±0.5 Vr, where one device of each pair sits 0.15 V below the common mode
and nearly off, and so raises the input-referred random offset of comparators 3 and 4.

## Why a StrongARM

A double-tail comparator needs clk and its complement and a second tail stage, about four
devices more a comparator, and loads the clock twice. The StrongARM needs one clock phase,
draws no static current, and has the fewest devices. Its drawback is the stack of four devices
(tail, pair, latch NMOS, latch PMOS) from one supply. At ss_hot with 1.08 V and the 0.55 V
common mode the bank still decides in 1.37 ns with 1 mV of overdrive (table below), well
inside the 8 ns that the settling budget gives the decision and the q logic together.

## Devices

The sizing model (`canard size`, canard/sizing/comparator.py) writes the sizes to
`build/sizing/stage.json`, and the schematic and the layout read them from there. The pairs'
width and length are its result; the other devices come from the `[comparator]` table of the
design file.

| Devices | Type | W / L (um), fingers | Reason |
|---|---|---|---|
| ip, in, rn, rp | nmos | 2.6 / 0.5, 2 | the narrowest pair that meets the offset budget; of the lengths tried, 0.5 um loads the residue amplifier least |
| tail | nmos | 1 / 0.5, 1 | weak and long, so that the tail node stays at 0.14 to 0.21 V when the evaluation starts and the pairs start at a higher gm/ID |
| lnp, lnn | nmos | 4 / 0.13, 2 | the latch's own mismatch, referred through the pairs' integration gain, stays a small part of the offset |
| lpp, lpn | pmos | 4 / 0.13, 2 | as wide as lnp and lnn, whose capacitance on xp it shares |
| sdp, sdn, sxp, sxn | pmos | 1 / 0.13, 1 | reset in well under the 50 ns reset phase at ss_hot |
| bpp, bpn | pmos | 1 / 0.13, 1 | the inverters after xp and xn: small, because their gates load xp and xn |
| bnp, bnn | nmos | 0.5 / 0.13, 1 | as bpp and bpn |
| gpa, gpb, hpa, hpb | pmos | 1 / 0.13, 1 | the NOR latch's series PMOS, twice the NMOS |
| gna, gnb, hna, hnb | nmos | 0.5 / 0.13, 1 | the NOR latch's NMOS |

The pairs' lengths tried are 0.13, 0.18, 0.26, 0.36 and 0.5 um. In this kit the lv NMOS
threshold falls as the channel lengthens (0.43 V at 0.13 um, 0.27 V at 0.5 um, tt), so a
longer pair runs at a lower gm/ID at the same gate voltage. From 0.18 um up the offset budget
needs about the same gate area (1.4 to 1.6 um2), and a longer pair of that area has less
overlap capacitance. At 0.13 um it needs 2.5 um2, because the device 0.15 V below the common
mode is off at ±0.5 Vr and the drawn length's spread is largest. The sizing page
(doc/sizing.md) lists the narrowest width at each length.

## Offset budget

The offset rows hold the mean plus and minus 3 sigma of the trip point within ±40 mV at every
corner. The sizing keeps 20 % of that free (`offset_margin`) for what the hand estimate leaves
out, such as gradients and the extracted wiring. For every comparator at every corner, 3
sigma of the random offset plus the systematic shift must stay within 32 mV.

### Random offset

The pairs are judged at the bias where the evaluation starts. The drains are still at VDD,
each gate sits at its comparator's trip point (inp = refp = 0.55 V + threshold/2), and the
tail node is where the tail, gate at VDD, carries what the four pair devices draw. Currents,
gm/ID and the length dependence of the current come from the gm/ID tables at that bias.

The kit's mismatch model (sg13g2_moslv_mismatch.lib, read by the sizing) varies each device on
its own: VT by delvto_mm/sqrt(WL), the current factor by factuo_mm/sqrt(WL), and the drawn
W and L by dw_mm and dl_mm. Each of the four pair devices changes the difference of the side
currents by

| Cause | Change of I_dp - I_dn |
|---|---|
| VT | gm sigma_VT |
| current factor | I_D sigma_beta |
| drawn L | I_D (-dln I_D/dln L) sigma_L / L |
| drawn W | I_D sigma_W / W |

and each is referred to the input by the input gain (gm_ip + gm_in)/2. At comparator 0 the four
devices are alike and sigma is 2 sigma_VT from VT alone. At ±0.5 Vr the device 0.15 V above
the common mode carries most of the current, which raises the factor to up to 2.8.

The latch NMOS pair's VT mismatch is divided by the integration gain A1 = g_in Vtn/I_side, the
differential voltage that dp and dn build up before the latch NMOS turns on. The latch PMOS
pair's is divided by A1 A2 as well, with A2 = (gm/ID of the latch NMOS) |Vtp|.

### Hysteresis: the held decision

The first version hung a NAND SR latch on xp and xn directly. The NAND NMOS gated by xp has its
channel on while out is low and nearly off while out is high, so xp carried more capacitance
after a low decision and the comparator tended to repeat it. With the provisional sizes (pairs
4/0.2 um, latch 2/0.13 um, NAND 1/0.13 um, tail 4/0.13 um) the offset bench at tt found trip
points of +9.6 and -9.6 mV at comparator 0 from the two held decisions, and +15.5 and -15.1 mV
at comparator 3. The mean of each pair was within 0.2 mV of the threshold, so the shift came
from the held decision and not from the curvature of the pairs.

The inverters remove it. During reset xp and xn are high, so both inverters hold yp and yn low
whatever the NOR latch holds, and xp and xn see the same load before every evaluation. On the
same provisional sizes the two held decisions then gave trip points within the search's 0.1 mV
resolution at every comparator (offset bench at tt), and the sizing predicts no systematic
shift. The offset bench still searches the trip point holding low and then clocks the
held-high state at the bracket's end, so that any hysteresis that could make the figure worse
shows (figures below).

## Layout

The generator (canard/layout/cmp_bank.py, `make layout`) draws one comparator and places it
five times side by side. Each comparator is a column of rows, with the mirror images of its p
and n sides left and right of its middle.

| Row | Devices | Drawn as |
|---|---|---|
| tail | tail | below the guard ring |
| reference pair | rn, rp | D A B B A D, single-finger devices, A's and B's drains facing each other with no shared diffusion |
| input pair | ip, in | as the reference pair |
| NMOS | latch NMOS, inverter NMOS, NOR NMOS | p side left, n side its mirror |
| PMOS | latch PMOS, reset switches, inverter PMOS, NOR PMOS | in one NWell across the bank, tied to vdd by an ntap bar |

Both pair rows sit inside one closed ring of ptap tied to vss, and every dummy finger (D) has
its gate, source and drain on vss. Mirror nets (dp and dn, xp and xn, yp and yn, out and outb,
inp and inn, refp and refn) are routed on one level where both fit, and dp and dn are drawn
with equal lengths. clk runs across the bank on Metal4, vss on the ptap rail and vdd on the
ntap bar. Every port is labelled on metal in the top cell, with the inputs at the bottom edge
and the outputs at the top edge.

The cell measures 58.23 um x 27.02 um, and signoff's figure cmp_bank.area_um2 is 1573.4
(`make signoff` on commit 639db4a). The layout checker (`canard check --cell cmp_bank`) reads
the ten matched pairs from the schematic's `*.pair` lines and confirms, from the GDS alone,
that each pair's fingers share one row with common centroids, that a dummy finger of the
pair's size gated by vss sits at both ends, and that a closed ptap ring on vss surrounds the
row.

## Offset bench

The offset bench (benches/offset.py with benches/offset.sp) runs one ngspice session a Monte
Carlo sample on the extracted bank. It loads ngspice's shared library into its own process
(canard/ngshared.py), sources the deck once, so that the sample's mismatch is drawn once, and
then runs one short transient for every decision of the bank. Between decisions it moves the
input sources with `alter` and reads the waveforms back from memory, so it can choose each
comparator's next input from its last decisions without parsing the deck again.

One decision starts from an operating point in which bench-only switches hold every latch low
or high (each comparator's state is set on its own). The switches let go 0.05 ns into the
reset phase, the clock rises at 1 ns, and the bank is read 4 ns after the rising edge while it
still evaluates. A decision counts only when out and outb sit beyond 80 % and 20 % of VDD, xp
and xn lie at least 60 % of VDD apart, and the two agree. A latch still regenerating therefore
fails the run as undecided and is never read as the state it held. A decision whose transient
stalls ("Timestep too small") is simulated again with a 0.05 ns maximum step
(`stalled_decisions`).

Each comparator is searched on its own, and the bank clocks all that are still searching in
every decision:

1. Holding low, the first input is the threshold and the second lies 8 mV beyond it on the side
   the first decision points to. From then on each input aims at the trip point that two
   earlier decisions point at. At the latest time at which both decisions' xn - xp is still
   below a quarter of VDD, xn - xp is taken as proportional to the input less the trip point.
   Of the four decisions nearest the bracket, the pair whose farther member lies nearest its
   own aim is used. The input goes 0.044 mV beside the aim on the side of the bracket's farther
   end, or one resolution step from a known end where the aim lies within that step, so that
   the decision closes the bracket. Two aimed decisions that do not narrow the bracket fourfold
   are followed by a bisection.
2. The search ends when a decision low and a decision high lie at most 0.0977 mV apart (the
   step of the earlier bisection of 200 mV in 11 halvings). A trip point beyond 100 mV from the
   threshold fails the run.
3. Holding high, the comparator is clocked at the end of its held-low bracket away from the
   threshold. If it decides there as it did holding low, the held-high trip point lies no
   farther out and the held-low bracket holds the worse of the two. Otherwise the held-high
   trip point is searched outwards in the same way, and a hysteresis of more than 2 mV fails
   the run. A held-high trip point on the threshold's side makes the figure worse only if it
   lies past the threshold by more than the held-low one lies before it, which takes a
   hysteresis of over 4 mV once the held-low trip point lies 2 mV out. Within 2 mV of the
   threshold both ends are clocked and either side is searched.
4. A comparator that is done is parked 2 mV above its trip point until the others are done.

The figure is the trip point less the threshold, positive when the comparator needs more input
than its threshold to decide high, and with hysteresis the worse of the two held states. The
bench also prints each comparator's held-low trip point, the held-high one where it was
searched, the session's decisions and its stalled decisions.

The tests (tests/test_offset_bench.py) run the search on a synthetic bank with known trip
points (outside and inside the 100 mV bracket, hysteresis either way, just past and just
inside 2 mV, waveforms bent so that every aim is wrong, the decision limit) and the bench in
ngspice on the schematic. A second simulation moves three comparators by a reference shift of
+5 and -5 mV and a 5 mV gate source, and gives a fourth 1 mV of hysteresis, each of which
the bench must read back within 0.5 mV and 0.2 mV. The aimed search is run against a plain
bisection of the whole bracket on comparator 3 alone, the others parked, at ss_hot and at
ff_cold, and the two must agree within one step.

### Cost

The earlier bench bisected the held-low trip point in 11 steps, reset once and probed the
held-high state at both ends, each decision in an 8.1 ns window. Both benches ran on seeds 1
and 2 at each corner of the extracted bank, one after the other on one core of this machine
while two such pairs ran at once (user CPU time, s):

| Corner | Earlier bench | Aimed bench | Ratio |
|---|---|---|---|
| tt | 10.74, 10.26 | 6.05, 4.77 | 52 % |
| ss_hot | 9.62, 9.94 | 7.76, 8.28 | 82 % |
| ff_cold | 18.94, 12.21 | 8.46, 6.51 | 48 % |
| all six | 71.7 | 41.8 | 58 % |

At ss_hot a decision within 0.1 mV of the trip point took 0.73 to 1.06 s against 0.36 to
0.40 s for the first two, far from it (seed 2), and most of the aimed search's decisions lie
near the trip point, so the gain there is small. In signoff's run (below) the sessions took
7 to 14 decisions, 9.6 on average, with no stalled decision.

### Agreement with the earlier bench

signoff's 120 samples of the earlier bench (the CI run of commit 7009caf) and of this one
(the CI run of commit 250e0ec, the same extracted netlist) differ by +0.005 mV
on average. Of the 600 figures 546 agree within one 0.0977 mV step and 54 do not, by at most
0.33 mV (tt 0.14, ss_hot 0.24, ff_cold 0.33 mV). Two causes were found:

- Neighbours. A comparator's trip point moves when a neighbour regenerates slowly at the
  same time. In a hand probe (ff_cold, seed 1, deck not kept) comparator 3's trip point was
  7.114 mV with its four neighbours 0.5 mV below or above their own trip points, 7.039 mV with
  them 0.005 mV above, and 6.908 mV with them 0.05 mV above. Both benches search all five
  comparators at once, so each figure carries the neighbours' late decisions of its own
  search. In the stage the five comparators see one input and never sit near their trip
  points together. The bench parks a finished comparator away from its trip point, and the
  comparison against a plain bisection is made with the neighbours parked.
- Held state. The earlier bench took a held-high trip point inside the held-low search's last
  bracket as equal to the held-low one, and its figure then carries the held-low trip point
  alone. Hysteresis of one or two steps is common (below), so the two benches can report
  different held states of one comparator.

The rows' statistic moves by less than 0.1 mV between the two benches at every comparator and
corner.

## Offset after extraction

signoff ran the offset bench on the extracted bank in the CI run of commit 250e0ec (2 cores),
40 fixed-seed Monte Carlo samples at each of tt, ss_hot and ff_cold with the kit's MOS
mismatch. The rows hold the mean plus and minus 3 sigma within +-40 mV. Mean and sigma (n - 1)
below are computed from the 40 sample logs of each corner (build/signoff/stage/spec/offset/),
and their mean plus and minus 3 sigma equal signoff's figures of each row to 0.01 mV. The
last two columns are the sizing model's hand sigma and 3 sigma (doc/sizing.md).

| Comparator | Corner | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Hand sigma (mV) | Hand 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| zero | tt | +2.49 | 6.98 | -18.46 | +23.44 | 7.45 | 22.4 |
| zero | ss_hot | +2.79 | 7.61 | -20.03 | +25.61 | 7.60 | 22.8 |
| zero | ff_cold | +2.36 | 6.78 | -17.99 | +22.71 | 7.43 | 22.3 |
| pos quarter | tt | +0.86 | 8.73 | -25.33 | +27.05 | 8.38 | 25.1 |
| pos quarter | ss_hot | +0.59 | 9.18 | -26.94 | +28.11 | 8.41 | 25.2 |
| pos quarter | ff_cold | +1.02 | 8.53 | -24.57 | +26.61 | 8.41 | 25.2 |
| neg quarter | tt | +1.01 | 8.09 | -23.27 | +25.30 | 8.38 | 25.1 |
| neg quarter | ss_hot | +1.23 | 8.87 | -25.39 | +27.84 | 8.41 | 25.2 |
| neg quarter | ff_cold | +0.91 | 7.72 | -22.27 | +24.08 | 8.41 | 25.2 |
| pos half | tt | +1.94 | 11.84 | -33.58 | +37.46 | 10.32 | 31.0 |
| pos half | ss_hot | +1.49 | 12.26 | -35.28 | +38.27 | 10.19 | 30.6 |
| pos half | ff_cold | +2.19 | 11.66 | -32.80 | +37.18 | 10.47 | 31.4 |
| neg half | tt | +0.79 | 11.70 | -34.33 | +35.90 | 10.32 | 31.0 |
| neg half | ss_hot | +0.48 | 12.17 | -36.03 | +36.99 | 10.19 | 30.6 |
| neg half | ff_cold | +0.94 | 11.52 | -33.62 | +35.51 | 10.47 | 31.4 |

All five rows are met at the three corners. The worst end is +38.27 mV, at +0.5 Vr and ss_hot,
1.7 mV inside the row. At 0 and +-0.25 Vr the Monte Carlo sigma lies within 9 % of the hand
sigma. At +-0.5 Vr it is 13 to 20 % above it, where the device 0.15 V under the common mode is
nearly off and the hand model's small-signal gain is least accurate. The design margin of
20 % (`offset_margin`) absorbed that on these seeds. On other seeds it does not always: the
design review's third round found +41.80 mV at -0.5 Vr and ss_hot with 40 other seeds, and
that finding stays open (pending `review:cmp_offset_fresh_seed`). The means of +0.5 to
+2.8 mV agree in sign and size with the extracted bank's trip points without mismatch (+1.2
to +1.7 mV, table below).

Of the 600 searches (120 sessions of five comparators) 315 clocked the outward end holding
high and 48 both ends (trip points within 2 mV of the threshold), and in these the held-high
trip point lay no farther out than the held-low bracket. In the other 237 the held-high trip
point was searched and lay at most 0.31 mV from the held-low one. No decision stalled, and no probe decided
against the held-low bracket at both ends. The figures come from the sample logs of the same
run.

## Fault and checks

The planted fault comparator_width_halved (tests/faults/comparator_width_halved.patch) halves
the width of ip, one input device of the comparator at 0, through `for_comparator`, so that the
schematic and the layout both follow. signoff rebuilt and re-extracted the bank with it and ran
cmp_offset_zero's 120 samples with the aimed bench (the CI run of commit 250e0ec). The figures
come from the fault run's sample logs, and the earlier bench's run (`make signoff` on commit
f63ada8) gave the same to 0.01 mV.

| Corner | Mean (mV) | Sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|
| tt | +53.28 | 9.39 | +81.46 |
| ss_hot | +61.75 | 10.16 | +92.24 |
| ff_cold | +48.41 | 9.10 | +75.71 |

Its sessions took 8 to 14 decisions, 10.1 on average, with one stalled decision run again and
one probe against both ends of a bracket.

The row fails at every corner, so the fault is caught. A half-width ip draws less current at
the same gate voltage, and the comparator needs about 50 mV more input to balance it.

| Check (same run) | Outcome |
|---|---|
| DRC, the kit's KLayout deck (density and antenna rules not run) | clean |
| LVS with pins and sizes | match (125 devices, 33 ports) |
| PEX | done |
| layout checker (`make check`) | PASS for all ten pairs |
| cmp_offset rows, 3 corners, 40 samples | met |
| fault comparator_width_halved | caught (spec:cmp_offset_zero fails) |

## Timing, kickback and current

The timing bench (benches/cmp_timing.py) ran on the bank that signoff extracted in
`make signoff` on commit 639db4a (build/signoff/stage/netlists/cmp_bank.spice, Magic with
coupling capacitance), once a corner with the corner's MOS library, `.temp` and supply, run by
hand as `python3 benches/cmp_timing.py --netlist N --header H --dir D`. Every comparator sits
at its own threshold with the common mode at 0.55 V and 5 fF on each output. The decision time
runs from the clock's 50 % edge to the output's 50 % crossing with 1 mV past the comparator's
own trip point, against its held decision, and is the worse of the two senses. The kickback is
the peak difference between an input pin and its source through 1 kOhm, over a whole cycle
and over the evaluation alone, and the charge that flows into the pin while the bank
evaluates. The supply current is the mean from vdd over one 100 ns cycle (10 MS/s) in which
every comparator changes its decision.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| decision time, comparator 0 (ns) | 1.32 | 2.07 | 0.92 |
| decision time, comparator 3 (ns) | 1.16 | 1.92 | 0.77 |
| kickback peak, comparator 0 (mV) | 72 | 43 | 113 |
| kickback peak, comparator 3 (mV) | 80 | 45 | 132 |
| kickback peak while evaluating, comparator 0 (mV) | 18 | 11 | 27 |
| kickback peak while evaluating, comparator 3 (mV) | 32 | 18 | 48 |
| kickback charge, comparator 0 (fC) | 5.4 | 5.3 | 6.0 |
| kickback charge, comparator 3 (fC) | 7.3 | 7.0 | 8.0 |
| supply current of the bank (uA) | 6.45 | 5.95 | 7.25 |
| trip point without mismatch, comparator 0, from low / high (mV) | +1.20 / +1.25 | +1.25 / +1.25 | +1.20 / +1.20 |
| trip point without mismatch, comparator 3, from low / high (mV) | +1.59 / +1.64 | +1.49 / +1.54 | +1.64 / +1.68 |

The decision at ss_hot, 2.07 ns with 1 mV of overdrive, leaves most of the 8 ns that the
settling budget gives the decision and the q logic together. The two held decisions agree
within 0.05 mV, so the extracted bank shows no hysteresis at the bench's resolution. Without
mismatch the extracted bank trips 1.2 to 1.7 mV above every threshold, a systematic offset of
the layout that the Monte Carlo below includes.

The pin dips at the rising clock edge, when the tail pulls the pairs' sources down and their
channels form, and rises further at the falling edge, when the reset switches pull dp and dn
back to VDD through the pairs' gate-drain capacitance. Each pulse is short, so behind 1 kOhm
alone the pin swings far, while the residue amplifier's output, loaded by the next stage's
capacitors, moves by about the charge over that load. About 6 fC on the 3.47 pF that the
sizing model gives the opamp's output at tt (doc/sizing.md) is 1.7 mV.

The tests (tests/test_cmp_timing.py) read the decision time again from the saved waveform,
compare the kickback charge with the current of the ideal sources of the decision run, and
compare the supply current with the charge that the switched nodes draw by hand (within
0.8 to 1.25).

## Simulation tolerance

The decision rests on node differences far below ngspice's default reltol of 1e-3. With the
default and a 0.1 ns step, comparators 3 and 4 at ff_cold decided against up to 30 mV of
input, and the decisions changed with the time step. The timing bench sets reltol=1e-5. At
ss_hot, reltol=1e-6 left the trip points unchanged and moved the decision time by less than
1 %. The offset bench sets reltol=1e-4 with the gear method. In the bisecting form of the
bench that agreed with a 0.1 ns step at reltol 1e-5 within 0.1 to 0.4 mV on the schematic, which
is the size of the neighbours' pull described above.
