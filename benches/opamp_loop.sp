* opamp loop-gain bench: the opamp in the amplify-phase network (filled in by benches/opamp_loop.py)
.lib cornerMOSlv.lib mos_{PROCESS}
.lib cornerCAP.lib cap_{CAP}
.temp {TEMP}
.include "{CELL}"
vdd vdd 0 {VDD}
iref vdd ibias {IBIAS}
xdut vdd 0 g_p g_n outp outn cmfb ibias phi1 phi1b phi2 phi2b opamp
* clocks held in the refresh phase
vphi1 phi1 0 {VDD}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {VDD}
* bench only: the switched-capacitor loop's steady state, a unit level shift of the output common
* mode onto the sources' reference, through 1 GH so that it is open at the probe frequency
bservo servo 0 v = v(xdut.vbps) + (v(outp) + v(outn)) / 2 - v(xdut.vocm)
rservo servo lservo 1k
lservo lservo cmfb 1G
{NETWORK}
.control
set num_threads=1
set numdgt=10
{POINTS}
.endc
.end
