gm/ID table check: current gain of {DEVICE} at 100 MHz, drain held at AC ground
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
vd d 0 {VD}
vg gdc 0 {VG}
* the choke sets the gate's bias and opens above a few hertz
lchoke gdc g 1e6
ig 0 g dc 0 ac 1
vb b 0 {VB}
xm1 d g 0 b {DEVICE} w={W}u l={L}u ng={NG}
.control
set num_threads=1
ac lin 1 1e8 1e8
let h21f = abs(i(vd))*1e8
print h21f
.endc
.end
