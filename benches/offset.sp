* offset bench: trip point of every comparator of cmp_bank (filled in by benches/offset.py)
{HEADER}
{CELLS}
xdut {PORTS} cmp_bank
vvdd vdd 0 dc {VDD}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {VDD} {CLOCK})
{SOURCES}
* a decision within 0.1 mV of the trip point needs the tighter tolerance; the trapezoidal
* rule stalled on the regenerating nodes at ss_hot, gear does not
.option reltol=1e-4 method=gear
.control
set num_threads=1
{SEARCH}
.endc
.end
