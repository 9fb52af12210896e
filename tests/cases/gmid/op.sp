gm/ID table check: operating point of {DEVICE}
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
vd d 0 {VD}
vg g 0 {VG}
vb b 0 {VB}
xm1 d g 0 b {DEVICE} w={W}u l={L}u ng={NG}
.control
set num_threads=1
op
let id = abs(i(vd))
let gm = @n.xm1.n{DEVICE}[gm]
let gds = @n.xm1.n{DEVICE}[gds]
let vth = @n.xm1.n{DEVICE}[vth]
let vdss = @n.xm1.n{DEVICE}[vdss]
let sid = @n.xm1.n{DEVICE}[sid]
print id gm gds vth vdss sid
.endc
.end
