* opamp settling bench: the amplify phase alone (filled in by benches/opamp_settle.py)
.lib cornerMOSlv.lib mos_{PROCESS}
.lib cornerCAP.lib cap_{CAP}
.temp {TEMP}
.include "{CELL}"
vdd vdd 0 {VDD}
iref vdd ibias {IBIAS}
xdut vdd 0 x_p x_n outp outn cmfb ibias phi1 phi1b phi2 phi2b opamp
* phi1 ends half a nanosecond before the amplify phase, phi2 starts with it
vphi1 phi1 0 pwl(0 {VDD} {PHI1_END} {VDD} {PHI1_LOW} 0)
vphi1b phi1b 0 pwl(0 0 {PHI1_END} 0 {PHI1_LOW} {VDD})
vphi2 phi2 0 pwl(0 0 {T0} 0 {PHI2_HIGH} {VDD})
vphi2b phi2b 0 pwl(0 {VDD} {T0} {VDD} {PHI2_HIGH} 0)
* bench only: ideal switches. The servo holds the common-mode loop at its steady state until before
* phi1 ends, whose switches kick vocm; the network's DC paths hold the previous residue until the
* amplify phase. The refresh capacitors are preset by phi1.
vclosed closed 0 pwl(0 1 {T0} 1 {T0_EDGE} 0)
vservo servo_closed 0 pwl(0 1 {SERVO_END} 1 {SERVO_OFF} 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
bservo servo 0 v = v(xdut.vbps) + (v(outp) + v(outn)) / 2 - v(xdut.vocm)
sservo servo cmfb servo_closed 0 bench_switch
{NETWORK}
.control
set num_threads=1
set numdgt=10
{RUNS}
.endc
.end
