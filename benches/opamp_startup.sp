* opamp start-up bench: every node at 0 V, a supply ramp, the common-mode loop clocked
* (filled in by benches/opamp_startup.py)
.lib cornerMOSlv.lib mos_{PROCESS}
.lib cornerCAP.lib cap_{CAP}
.temp {TEMP}
.include "{CELL}"
vdd vdd 0 pwl(0 0 {RAMP} {VDD})
iref vdd ibias pwl(0 0 {RAMP} {IBIAS})
xdut vdd 0 g_p g_n outp outn cmfb ibias phi1 phi1b phi2 phi2b opamp
* non-overlapping phases of the stage, at the full supply from the start
vphi1 phi1 0 pulse(0 {VDD} 0 {EDGE} {EDGE} {HIGH} {PERIOD})
vphi1b phi1b 0 pulse({VDD} 0 0 {EDGE} {EDGE} {HIGH} {PERIOD})
vphi2 phi2 0 pulse(0 {VDD} {HALF} {EDGE} {EDGE} {HIGH} {PERIOD})
vphi2b phi2b 0 pulse({VDD} 0 {HALF} {EDGE} {EDGE} {HIGH} {PERIOD})
* resistive feedback that puts the summing nodes at the input common mode and the outputs at zero
vin_p in_p 0 {VIN}
vin_n in_n 0 {VIN}
rs_p in_p g_p {R}
rf_p g_p outp {R}
rs_n in_n g_n {R}
rf_n g_n outn {R}
cl_p outp 0 {CL}
cl_n outn 0 {CL}
.control
set num_threads=1
tran {STEP} {STOP} 0 uic
{MEASURES}
.endc
.end
