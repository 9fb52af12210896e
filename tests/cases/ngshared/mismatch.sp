* ngshared test: one sg13_lv_nmos of a seeded mismatch sample; the test fills in {PDK_ROOT} and {SEED}
.option seed={SEED}
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
vd d 0 0.6
vg g 0 0.6
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.end
