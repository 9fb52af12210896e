gm/ID table check: small-signal charges of {DEVICE}, one terminal driven at 1 MHz
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
vd d 0 dc {VD} ac {AD}
vg g 0 dc {VG} ac {AG}
vs s 0 dc 0 ac {AS}
vb b 0 dc {VB} ac 0
xm1 d g s b {DEVICE} w={W}u l={L}u ng={NG}
.control
set num_threads=1
ac lin 1 1e6 1e6
let qg = imag(i(vg))/(2*pi*1e6)
let qb = imag(i(vb))/(2*pi*1e6)
print qg qb
.endc
.end
