* q logic bench: every region with both values of qr1, qr2, isel_pos and isel_neg, one case a clock
* period (filled in by benches/qlogic.py)
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
.include "{CELL}"
vdd vdd 0 {VDD}
xdut vdd 0 z p1 n1 p2 n2 qr1 qr2 isel_pos isel_neg phi1 phi1b phi2d c1p c1z c1m c2p c2z c2m djp djm qp qm frag qlogic
{SOURCES}
* every output drives an inverter's gate, as a switch's driver would
{LOADS}
.control
set num_threads=1
tran {STEP} {STOP} 0 {TMAX}
write {RAW} {VECTORS}
.endc
.end
