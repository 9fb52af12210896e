* Second review, case 1: does reset redraw the kit's mismatch within one sample?
* One sg13_lv_nmos (W = 1 um, L = 0.13 um) at VDS = VGS = 0.6 V, mismatch sections, the
* seed as signoff's header writes it (.option seed=N). tests/test_reset_probe.py fills in
* {PDK_ROOT} and {SEED}, runs op, reset, op, alterparam and reset, op, and compares.
.option seed={SEED}
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.param dummy=1
Vd d 0 0.6
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
set num_threads=1
op
print @n.xm1.nsg13_lv_nmos[delvto]
print -i(vd)
reset
op
print @n.xm1.nsg13_lv_nmos[delvto]
print -i(vd)
alterparam dummy=2
reset
op
print @n.xm1.nsg13_lv_nmos[delvto]
print -i(vd)
.endc
.end
