* ratio bench: capacitance from one summing node of cap_array to each port (filled in by benches/ratio.py)
{HEADER}
{CELLS}
xdut {PORTS} cap_array
{SOURCES}
.control
set num_threads=1
set numdgt=10
ac lin 1 {FREQ} {FREQ}
{LETS}
{PRINTS}
.endc
.end
