* cmp_timing bench: {WHAT} (filled in by benches/cmp_timing.py)
{HEADER}
{CELLS}
* the decision rests on node differences far under the default reltol of 1e-3 of the supply
.option reltol=1e-5
vclk clk 0 pulse(0 {vdd} {RISE} {EDGE} {EDGE} {HIGH} {PERIOD})
{BANKS}
.control
set num_threads=1
set filetype=binary
tran {STEP} {STOP}
{MEASURES}
.endc
.end
