* opamp settling bench, clocked start: every node of the opamp at 0 V, a 1 us supply and reference
* ramp, the common-mode loop clocked with the stage's phases, and the amplify phase after 40 periods
* (filled in by benches/opamp_settle.py)
.lib cornerMOSlv.lib mos_{PROCESS}
.lib cornerCAP.lib cap_{CAP}
.temp {TEMP}
.include "{CELL}"
vdd vdd 0 pwl(0 0 {RAMP} {VDD})
iref vdd ibias pwl(0 0 {RAMP} {IBIAS})
xdut vdd 0 x_p x_n outp outn cmfb ibias phi1 phi1b phi2 phi2b opamp
* phi1 ends half a nanosecond before each amplify phase, phi2 starts with it, as in the servo's start;
* the case's amplify phase, the last, lasts to the end of the run as the servo start's does
vphi1 phi1 0 pwl({PHI1})
vphi1b phi1b 0 pwl({PHI1B})
vphi2 phi2 0 pwl({PHI2})
vphi2b phi2b 0 pwl({PHI2B})
* bench only: ideal switches that hold the network's DC paths until the amplify phase of the case;
* the network's capacitors start charged to the servo start's operating point
vclosed closed 0 pwl(0 1 {T0} 1 {T0_EDGE} 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{NETWORK}
.ic {IC}
.control
set num_threads=1
set numdgt=10
{RUNS}
.endc
.end
