gm/ID table check: drain current noise of {DEVICE} at 1 GHz
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
vd dd 0 {VD}
vsense dd d 0
* a noiseless transimpedance of 1 ohm turns the drain noise current into v(out)
hsense out 0 vsense 1
vg g 0 dc {VG} ac 1
vb b 0 {VB}
xm1 d g 0 b {DEVICE} w={W}u l={L}u ng={NG}
.control
set num_threads=1
noise v(out) vg lin 1 1e9 1e9
setplot noise1
let sid = onoise_spectrum^2
print sid
.endc
.end
