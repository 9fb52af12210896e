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

Inputs and references share one common mode (0.55 V in the bank's benches, VDD/2 in the stage).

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
common mode the bank still decides in 2.01 ns with 1 mV of overdrive (Timing, kickback and
current, below), well inside the 8 ns that the settling budget gives the decision and the q
logic together.

## Devices

The sizing model (`canard size`, canard/sizing/comparator.py) writes the sizes to
`build/sizing/stage.json`, and the schematic and the layout read them from there. The pairs'
width and length are its result; the other devices come from the `[comparator]` table of the
design file.

| Devices | Type | W / L (um), fingers | Reason |
|---|---|---|---|
| ip, in, rn, rp | nmos | 3.8 / 0.5, 2 | the narrowest pair that meets the offset budget; of the lengths tried, 0.5 um loads the residue amplifier least |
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
mode is off at ±0.5 Vr and the drawn length's spread is largest. The generated sizing page
(Sizing: the stage's capacitors and the opamp study) lists the narrowest width at each length.

## Offset budget

The offset rows hold the mean plus and minus 3 sigma of the trip point within ±40 mV at every
corner. The bank keeps 20 % of that free (`offset_margin`), so the Monte Carlo's mean plus and
minus 3 sigma, pooled over three seed sets, is to stay within ±32 mV for every comparator at
every corner. The sizing holds the hand figure to the same 32 mV: 3 sigma raised by 15 %
(`sigma_allowance`, what the Monte Carlo sigma was seen to lie over the hand sigma) plus the
extracted layout's trip point without mismatch (`layout_shift_mv`, 1.1 mV). One input pin's
load, 10.0 fF at the worst corner, must lie within the 15 fF a comparator input that the
opamp's load counts (`load.comparator_ff`), or the sizing fails.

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
after a low decision and the comparator tended to repeat it. With the provisional sizes of
tests/cases/comparator/sizing_provisional.json (pairs 4/0.2 um, latch 2/0.13 um, NAND 1/0.13
um, tail 4/0.13 um) the offset bench at tt without mismatch, on the schematic of the tree of
commit c7dc6a7, found trip points of +9.6 and -9.6 mV at comparator 0 from the two held
decisions, and +15.5 and -15.1 mV at comparator 3. The mean of each pair was within 0.2 mV of
the threshold, so the shift came from the held decision and not from the curvature of the
pairs.

The inverters remove it. During reset xp and xn are high, so both inverters hold yp and yn low
whatever the NOR latch holds, and xp and xn see the same load before every evaluation. On the
same provisional sizes the two held decisions then gave trip points within the search's 0.1 mV
resolution at every comparator (the same bench on the tree of commit e03aa83, which added the
inverters and the NOR latch), and the sizing predicts no systematic shift. The offset bench
still searches the trip point holding low and then clocks the held-high state at the bracket's
end, so that any hysteresis that could make the figure worse shows (figures below).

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
inp and inn, refp and refn) are routed on one level where both fit. Between the pair rows dp's
bus lies beside the reference row, dn's beside the input row and the tail's between them.
A's drains lie outside B's, so dp's pads would stand farther apart than dn's: both buses are
drawn as bars as tall as a via pad over one span. The tail's Metal3 tracks run down from the
tail bus across dp's bar to the tail row, and go on upwards across dn's bar as well, so that
both bars have the same crossings. clk runs across the bank on Metal4, vss on the ptap rail
and vdd on the ntap bar. Every port is labelled on metal in the top cell, with the inputs at the bottom edge
and the outputs at the top edge.

The cell measures 58.23 um x 28.22 um, and signoff's figure cmp_bank.area_um2 is 1643.3
(`signoff run signoff/stage.toml --only drc,lvs,pex` on the working tree after commit 048577d,
with the pairs at 3.8 um; 1573.4 with the earlier 2.6 um pairs). The layout checker
(`canard check --cell cmp_bank`) reads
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

Most decisions are over well before the window ends. The transient therefore pauses at every
third accepted time point from the 40th on (ngspice's `stop after`), and the bank is read at
the first pause at which every comparator read meets the same three conditions. Otherwise the
transient is resumed, up to the end of the window, where the conditions apply as before. A
pause leaves the time steps as they were, so the waveforms up to it, the decisions and the
aims are those of the full window. Parked comparators are not waited for.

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
ff_cold, and the two must agree within one step. The read at a pause is tested on a session
whose latches are given at each pause (a latch 0.59 VDD apart is simulated on, a parked one
does not hold the read, a latch still regenerating at the window's end fails as undecided) and
in ngspice, where the schematic sample run without pauses must print exactly what it prints
with them.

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

The read at the first settled pause was compared with the bench without pauses on seeds 1 to 5
at tt, ss_hot and ff_cold (a run on the working tree after commit 048577d, extracted bank of
that tree, two sessions at once on two cores). Both printed the same figures and decision
counts in all 15 sessions, 8 to 13 decisions each. The pauses save 9.4 % of the Newton
iterations (52 137 against 57 534) and 12 % of the time points. The saving lies in the quiet
end of each window, so user CPU time falls by less. In alternating runs on one core, three of
each, it was 3.80 s against 3.96 s at ss_hot (seed 2) and 2.80 s against 3.03 s at tt (seed 4).
Run side by side on two busy cores, single sessions scattered by up to 29 % and the totals of
the 15 sessions did not separate (62.4 s against 61.1 s).

A session spends about 0.45 s loading the deck and the kit's models. Each decision then takes
about 0.07 s for its operating point (80 Newton iterations), about 0.06 s for the reset phase
and about 0.2 s from the rising edge to the read. A shorter reset does not help: with the clock
at 0.2 ns instead of 1 ns, ngspice starts the evaluation with smaller steps, and the 15
sessions took 12 % more CPU time. A shorter window does not help either, because ngspice scales
its steps to the stop time (84 time points to 2.5 ns against 88 to 5 ns).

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

The neighbours' pull also ties each figure to the order of the bench's own decisions. With the
clock at 0.2 ns instead of 1 ns (the run above), the waveforms of the first decisions and with
them the aims changed, and figures of the 15 sessions moved by up to 0.29 mV (comparator 4,
ff_cold, seed 5). The same comparator measured alone, its neighbours parked 100 mV above
their thresholds, moved by 0.005 mV (11.610 against 11.614 mV held low). Alone, it trips at
11.61 mV against 11.46 mV in the bank's search, and comparator 3 at ff_cold (seed 1) at 7.16
against 6.94 mV. A search that takes other decisions than this bench's can therefore move
some figures by more than one step, while one comparator with its neighbours parked reads the
same trip point within a step.

## Systematic offset of the layout

Without mismatch the extracted bank trips above every threshold, because dp carries more
capacitance than dn. Each comparator's dp and dn, and xp and xn, are compared by their total
extracted capacitance (`canard balance`, which reads signoff's extraction and fails a pair that
differs by more than 1 %). The trip points below come from the offset bench on the extracted
bank with the kit's typical, slow or fast models and no mismatch (a header without the
mismatch library), run by hand on the working tree after commit 048577d, before and after the
buses became bars and the tail track was extended.

| Layout | dp, dn of comparator 3 (fF) | difference | Corner | Trip point less threshold, comparators 0 to 4 (mV) |
|---|---|---|---|---|
| before | 7.970, 7.809 | 2.05 % | tt | +1.14, +1.30, +1.20, +1.58, +1.54 |
| | | | ss_hot | +1.20, +1.32, +1.32, +1.46, +1.47 |
| | | | ff_cold | +1.14, +1.24, +1.23, +1.41, +1.37 |
| after | 8.219, 8.147 | 0.88 % | tt | +0.72, +0.79, +0.80, +1.05, +1.00 |
| | | | ss_hot | +0.78, +0.79, +0.79, +1.08, +0.92 |
| | | | ff_cold | +0.69, +0.77, +0.78, +0.89, +0.84 |
| after, 3.8 um pairs | 8.710, 8.631 | 0.91 % | tt | +0.62, +0.69, +0.69, +0.92, +0.86 |
| | | | ss_hot | +0.72, +0.74, +0.74, +0.88, +0.88 |
| | | | ff_cold | +0.59, +0.69, +0.69, +0.94, +0.87 |

The first two layouts have the 2.6 um pairs, the last the bank's 3.8 um pairs (Monte Carlo over
three seed sets, below). xp and xn differ by 0.09 % on every layout. The shift is now 0.59 to
0.94 mV, against the +-0.3 mV that the bank is to reach, and the sizing counts 1.1 mV of it
(`layout_shift_mv`). Of dp's 0.072 fF over dn, 0.033 fF come from the
reference pair's gate straps (the straps of A, whose gates lie outside B's, pass under more of
the row), 0.034 fF from vss and 0.019 fF from the tail. Two changes of the straps were tried and
not kept (layouts of the working tree after commit c7e9134 and before it, extracted the same
way). Straps of equal, mirrored length put one strap of each pair nearer its row, and the input
pins' loads grew further apart (inp 1.50 fF to vss against inn 0.71 fF). Straps crossed at the
comparator's middle (A's near the row on the left and far on the right, B's the mirror image,
A's halves joined in Metal2 and B's in Metal1) passed DRC and LVS and balanced dp's and dn's
coupling to the inputs (0.753 against 0.754 fF), but dp then coupled 0.056 fF more than dn to
the references, so dp and dn stayed 0.081 fF apart, and the Metal2 crossing put inp and refn
0.32 and 0.33 fF over inn and refp. The four input pins
carry 3.17 (inp), 3.34 (inn), 2.38 (refn) and 2.59 fF (refp) at comparator 3. The bars add
0.25 fF to dp and to dn.

## Monte Carlo over three seed sets

Forty samples give 3 sigma to within about 11 % either way, so the pairs are sized and checked
on seed sets pooled three at a time. Each sample is one session of the offset bench on the
extracted bank with the kit's MOS mismatch library and `.option seed=N`, run by hand on the
working tree after commit 048577d, two to four sessions at once. Sets 1, 2 and 3 are seeds 1001
to 1040, 2001 to 2040 and 3001 to 3040; sets 4, 5 and 6 are seeds 4001 to 4040, 5001 to 5040
and 6001 to 6040, which were drawn only once the pairs had been chosen. The extracted bank
assigns the draws to its devices in its own order, so the same seed gives another sample on
another layout.

Mean plus and minus 3 sigma (n - 1) of each pool of 120 samples, in mV, and the Monte Carlo
sigma over the hand sigma of the sizing page:

| Pairs (um) | Sets | Corner | zero | pos quarter | neg quarter | pos half | neg half |
|---|---|---|---|---|---|---|---|
| 2.6 / 0.5 | 1 to 3 | tt | -20.5, +22.3 (0.96) | -24.9, +25.9 (1.01) | -25.7, +26.7 (1.04) | -29.5, +32.3 (1.00) | -30.2, +32.3 (1.01) |
| | | ss_hot | -21.3, +23.2 (0.98) | -26.0, +27.0 (1.05) | -27.1, +28.0 (1.09) | -31.0, +33.7 (1.06) | -31.3, +33.4 (1.06) |
| | | ff_cold | -20.4, +22.2 (0.96) | -24.6, +25.6 (1.00) | -25.1, +26.1 (1.02) | -28.8, +31.6 (0.96) | -29.8, +32.0 (0.98) |
| 3.4 / 0.5 | 1 to 3 | tt | -19.5, +19.2 (0.98) | -22.7, +23.7 (1.03) | -22.7, +22.7 (1.01) | -29.6, +30.8 (1.09) | -24.2, +26.4 (0.92) |
| | | ss_hot | -20.6, +20.3 (1.01) | -23.5, +24.4 (1.06) | -24.2, +24.1 (1.07) | -30.8, +32.2 (1.15) | -25.9, +27.9 (0.98) |
| | | ff_cold | -19.2, +18.9 (0.97) | -22.5, +23.4 (1.02) | -22.0, +22.0 (0.97) | -29.2, +30.2 (1.06) | -23.6, +26.0 (0.89) |
| 3.8 / 0.5 | 1 to 3 | tt | -18.2, +20.9 (1.04) | -20.4, +21.7 (0.98) | -23.5, +22.5 (1.07) | -25.4, +25.5 (0.97) | -24.4, +28.9 (1.01) |
| | | ss_hot | -19.7, +22.5 (1.10) | -21.2, +22.5 (1.01) | -24.8, +23.6 (1.12) | -28.0, +27.9 (1.07) | -26.9, +31.4 (1.11) |
| | | ff_cold | -17.7, +20.3 (1.02) | -20.2, +21.6 (0.96) | -23.0, +22.0 (1.04) | -24.2, +24.4 (0.91) | -23.4, +27.9 (0.97) |
| 3.8 / 0.5 | 4 to 6 | tt | -17.1, +18.3 (0.95) | -23.0, +24.5 (1.10) | -24.1, +25.9 (1.16) | -25.6, +28.0 (1.02) | -22.7, +26.5 (0.93) |
| | | ss_hot | -18.1, +19.7 (0.99) | -24.5, +26.0 (1.17) | -25.2, +27.1 (1.21) | -28.3, +30.9 (1.13) | -24.3, +27.8 (1.00) |
| | | ff_cold | -17.0, +18.0 (0.94) | -22.4, +23.9 (1.07) | -23.7, +25.5 (1.14) | -24.5, +26.6 (0.96) | -22.1, +26.1 (0.91) |

The first two sizes are those of the earlier sizing (2.6 um) and of a first resize (3.4 um,
with `sigma_allowance` at 0.1). Both miss +32 mV at +-0.5 Vr at ss_hot, by 1.7 and 0.2 mV.
The bank's 3.8 um pairs lie within +-32 mV at every comparator and corner on the sets they were
sized on (largest +31.4 mV, -0.5 Vr at ss_hot) and on the three sets drawn afterwards (largest
+30.9 mV, +0.5 Vr at ss_hot), the bank's own 20 % margin.

A sigma read from 120 samples lies within about 6.5 % of the true one (one standard error),
and the ratios above scatter from 0.89 to 1.21, most of it within two standard errors of 1. The
+-0.5 Vr comparators at ss_hot, which the sizing bounds, read 0.98 to 1.15. Pooled over all six
sets of the 3.8 um bank (240 samples) the ratio lies between 0.93 and 1.10 at every threshold
and corner except -0.25 Vr, which reads 1.17 at ss_hot, 1.12 at tt and 1.09 at ff_cold against
1.09, 1.04 and 1.02 at +0.25 Vr; the hand model treats the two alike. The sizing raises the
hand sigma by 15 % (`sigma_allowance`) to cover what was seen at +-0.5 Vr. That the hand sigma
lies within 10 % of the Monte Carlo's at every threshold is therefore not shown: the
-0.25 Vr comparator exceeds it, and its cause was not found. The review's draw that found
13 to 20 % at +-0.5 Vr used one set of 40 samples, whose sigma scatters by about 11 %.

## Offset after extraction

signoff runs the offset bench on the extracted bank with 40 fixed-seed Monte Carlo samples at
each of tt, ss_hot and ff_cold with the kit's MOS mismatch. The rows hold the mean plus and
minus 3 sigma within +-40 mV. The figures below come from `signoff run signoff/stage.toml
--only spec` on the working tree after commit 048577d, with the 3.8 um pairs, on two cores.
Mean and sigma (n - 1) are computed from the 40 sample logs of each corner
(build/signoff/stage/spec/offset/), and the largest mean plus or minus 3 sigma of each
comparator is signoff's figure of its row. The last two columns are the sizing model's hand
sigma and 3 sigma (the generated sizing page, Comparator bank).

| Comparator | Corner | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Hand sigma (mV) | Hand 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| zero | tt | +1.16 | 5.45 | -15.20 | +17.52 | 6.24 | 18.7 |
| zero | ss_hot | +1.28 | 5.64 | -15.64 | +18.20 | 6.39 | 19.2 |
| zero | ff_cold | +1.11 | 5.43 | -15.19 | +17.41 | 6.22 | 18.7 |
| pos quarter | tt | +1.55 | 5.61 | -15.27 | +18.38 | 7.18 | 21.5 |
| pos quarter | ss_hot | +1.36 | 5.92 | -16.38 | +19.11 | 7.20 | 21.6 |
| pos quarter | ff_cold | +1.60 | 5.56 | -15.07 | +18.27 | 7.22 | 21.7 |
| neg quarter | tt | +1.77 | 8.71 | -24.36 | +27.90 | 7.18 | 21.5 |
| neg quarter | ss_hot | +1.99 | 9.19 | -25.58 | +29.55 | 7.20 | 21.6 |
| neg quarter | ff_cold | +1.66 | 8.49 | -23.82 | +27.14 | 7.22 | 21.7 |
| pos half | tt | +0.85 | 8.51 | -24.68 | +26.38 | 8.78 | 26.3 |
| pos half | ss_hot | +1.15 | 9.25 | -26.59 | +28.89 | 8.74 | 26.2 |
| pos half | ff_cold | +0.72 | 8.20 | -23.89 | +25.33 | 8.86 | 26.6 |
| neg half | tt | +0.18 | 8.72 | -25.99 | +26.35 | 8.78 | 26.3 |
| neg half | ss_hot | +0.20 | 9.50 | -28.28 | +28.69 | 8.74 | 26.2 |
| neg half | ff_cold | +0.14 | 8.40 | -25.04 | +25.33 | 8.86 | 26.6 |

All five rows are met at the three corners, the worst end +29.55 mV (-0.25 Vr at ss_hot),
10.5 mV inside the row and 2.5 mV inside the bank's own 32 mV. On these seeds the -0.25 Vr
comparator reads a sigma 28 % over the hand sigma, against 4 to 21 % on the six sets of the
Monte Carlo above, and +0.25 Vr reads 18 % under it. With the earlier 2.6 um pairs (the CI
run of commit 250e0ec) the worst end was +38.27 mV, at +0.5 Vr and ss_hot.

In that earlier run, of the 600 searches (120 sessions of five comparators) 315 clocked the outward end holding
high and 48 both ends (trip points within 2 mV of the threshold), and in these the held-high
trip point lay no farther out than the held-low bracket. In the other 237 the held-high trip
point was searched and lay at most 0.31 mV from the held-low one. No decision stalled, and no probe decided
against the held-low bracket at both ends. These counts come from the sample logs of that run
and were not taken again on the 3.8 um pairs.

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

The timing bench (benches/cmp_timing.py) ran on the bank with 3.8 um pairs as signoff extracts
it (`signoff extract signoff/stage.toml cmp_bank` on the working tree after commit 048577d),
once a corner with the corner's MOS library, `.temp` and supply, run by hand as
`python3 benches/cmp_timing.py --netlist N --header H --dir D`. Every comparator sits at its own
threshold with the common mode at 0.55 V and 5 fF on each output. The decision time runs from
the clock's 50 % edge to the output's 50 % crossing with 1 mV past the comparator's own trip
point, against its held decision, and is the worse of the two senses. The kickback is the
peak difference between an input pin and its source through 1 kOhm, over a whole cycle and
over the evaluation alone, and the charge that flows into the pin while the bank evaluates.
The supply current is the mean from vdd over one 100 ns cycle (10 MS/s) in which every
comparator changes its decision. `--comparator K` simulates comparator K alone with the others
left out of the cell, which the tests use on the schematic; the extracted bank couples its
comparators through wiring capacitance, so the bench refuses to split it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| decision time, comparator 0 (ns) | 1.26 | 2.01 | 0.87 |
| decision time, comparator 3 (ns) | 1.13 | 1.89 | 0.74 |
| kickback peak, comparator 0 (mV) | 83 | 49 | 133 |
| kickback peak, comparator 3 (mV) | 94 | 53 | 156 |
| kickback peak while evaluating, comparator 0 (mV) | 20 | 12 | 29 |
| kickback peak while evaluating, comparator 3 (mV) | 33 | 18 | 51 |
| kickback charge, comparator 0 (fC) | 7.7 | 7.4 | 8.4 |
| kickback charge, comparator 3 (fC) | 10.3 | 9.9 | 11.3 |
| supply current of the bank (uA) | 7.01 | 6.52 | 7.80 |
| trip point without mismatch, comparator 0, from low / high (mV) | +0.61 / +0.61 | +0.66 / +0.66 | +0.61 / +0.61 |
| trip point without mismatch, comparator 3, from low / high (mV) | +0.81 / +0.85 | +0.85 / +0.90 | +0.85 / +0.90 |

With the earlier 2.6 um pairs (the bank that `make signoff` extracted on commit 639db4a) the
decision times were 1.32, 2.07 and 0.92 ns at comparator 0, the kickback charge 5.4, 5.3 and
6.0 fC, and the bank drew 6.45, 5.95 and 7.25 uA. The wider pairs decide slightly sooner and
kick back about 40 % more charge. The decision at ss_hot, 2.01 ns with 1 mV of overdrive,
leaves most of the 8 ns that the settling budget gives the decision and the q logic together.
The two held decisions agree within 0.05 mV, so the extracted bank shows no hysteresis at the
bench's resolution. The trip points without mismatch, +0.6 to +0.9 mV, are the layout's
remaining systematic offset (Systematic offset of the layout, above).

The pin dips at the rising clock edge, when the tail pulls the pairs' sources down and their
channels form, and rises further at the falling edge, when the reset switches pull dp and dn
back to VDD through the pairs' gate-drain capacitance. Each pulse is short, so behind 1 kOhm
alone the pin swings far, while the residue amplifier's output, loaded by the next stage's
capacitors, moves by about the charge over that load. About 10 fC on the 3.30 pF that the
sizing model gives the opamp's output at tt (C_Leff in the generated sizing page, Opamp) is
3.0 mV.

The tests (tests/test_cmp_timing.py) read the decision time again from the saved waveform,
compare the kickback charge with the current of the ideal sources of the decision run, and
compare the supply current with the charge that the switched nodes draw by hand (within
0.8 to 1.25).

## Simulation tolerance

The decision rests on node differences far below ngspice's default reltol of 1e-3. With the
default and a 0.1 ns step, comparators 3 and 4 at ff_cold decided against up to 30 mV of input,
and the decisions changed with the time step. The timing bench sets reltol=1e-5. At ss_hot,
reltol=1e-6 left the trip points unchanged and moved the decision time by less than 1 %. These
were probe runs made while the timing bench was written, before it entered the repository with
reltol=1e-5 in commit dd48d1a, and they were not kept. The offset bench sets reltol=1e-4 with
the gear method. In the bisecting form of the bench that agreed with a 0.1 ns step at reltol
1e-5 within 0.1 to 0.4 mV on the schematic, which is the size of the neighbours' pull described
above (a probe run made before that bench entered with these options in commit 3dc88f2, not
kept).