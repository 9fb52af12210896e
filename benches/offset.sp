* offset bench: trip point of every comparator of cmp_bank (filled in by benches/offset.py)
{HEADER}
{CELLS}
xdut {PORTS} cmp_bank

* supplies
vvdd vdd 0 dc {VDD}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {VDD} {CLOCK})

* stimulus, set by the search with alter
{SOURCES}

* held decision: these bench-only switches force every latch in the operating point and let go
* 0.05 ns into the reset phase; the search enables each comparator's low or high set with alter
vhold hold 0 pulse(1 0 0.05n 0.01n 0.01n 1 2)
.model held sw vt=0.5 vh=0.1 ron=100 roff=1e12
{HOLDS}

* a decision within 0.1 mV of the trip point needs the tighter tolerance; the trapezoidal
* rule stalled on the regenerating nodes at ss_hot, gear does not
.option reltol=1e-4 method=gear
.end
