* stage transfer bench: one conversion a clock period over a list of inputs (filled in by
* benches/stage_transfer.py)
.lib cornerMOSlv.lib mos_{PROCESS}
.lib cornerCAP.lib cap_{CAP}
.temp {TEMP}
.include "{CELL}"
vdd vdd 0 {VDD}
* bench only: the reference current, the references, the summing-node level and the thresholds,
* which a ladder and a bias block shared by the stages give outside the stage
iref vdd ibias {IBIAS}
vrefp vrefp 0 {VREFP}
vrefc vrefc 0 {VREFC}
vrefn vrefn 0 {VREFN}
vcmi vcmi 0 {VCMI}
{THRESHOLDS}
xdut vdd 0 inp inn outp outn vrefp vrefc vrefn vcmi ibias cmfb phi1 phi1b phi1e phi2 phi2b phi2d qr1 qr2 isel_pos
+ isel_neg {THRESHOLD_PINS} djp djm qp qm frag stage
* bench only: the clocks, the input and the pins, from ideal sources
{SOURCES}
* bench only: the next stage's load on each output, and a servo that holds the common-mode loop's node
* at its steady state from the operating point until the first phase 2 (the refresh capacitors are
* preset in phase 1)
cl_p outp 0 {CLOAD}
cl_n outn 0 {CLOAD}
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vservo servo_closed 0 pwl(0 1 {SERVO_END} 1 {SERVO_OFF} 0)
bservo servo 0 v = v(xdut.xamp.vbps) + (v(outp) + v(outn)) / 2 - v(xdut.xamp.vocm)
sservo servo cmfb servo_closed 0 bench_switch
* every held output drives an inverter's gate
.subckt load_inverter vdd vss a y
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends load_inverter
{LOADS}
{OPTIONS}
.control
set num_threads=1
tran {STEP} {STOP} 0 {TMAX}
write {RAW} {VECTORS}
.endc
.end
