gm/ID table check: {DEVICE} in its linear region, VDS = {VDS_MAG} V
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
vd d 0 {VD}
vg g 0 0
vb b 0 {VB}
xm1 d g 0 b {DEVICE} w={W}u l={L}u ng={NG}
.control
set num_threads=1
save v(g) i(vd)
dc vg 0 {VG} {VG_STEP}
write linear.raw
.endc
.end
