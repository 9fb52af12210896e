sizing check: common-source stage, sg13_lv_nmos with an sg13_lv_pmos current-source load
.lib cornerMOSlv.lib mos_{PROCESS}
.temp {TEMP}
* supplies
vdd vdd 0 {VDD}
vg g 0 {VGS_N}
vbp bp 0 {VBP}
* dut, output held at the model's bias
vout out 0 {VOUT}
xn out g 0 0 sg13_lv_nmos w={WN}u l={LN}u ng={NGN}
xp out bp vdd vdd sg13_lv_pmos w={WP}u l={LP}u ng={NGP}
.control
set num_threads=1
op
let id_n = @n.xn.nsg13_lv_nmos[ids]
let id_p = @n.xp.nsg13_lv_pmos[ids]
let gm_n = @n.xn.nsg13_lv_nmos[gm]
let gds_n = @n.xn.nsg13_lv_nmos[gds]
let gds_p = @n.xp.nsg13_lv_pmos[gds]
print id_n id_p gm_n gds_n gds_p
.endc
.end
