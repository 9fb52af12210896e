* ratio bench: capacitance between every pair of cap_array's ports (filled in by benches/ratio.py)
{HEADER}
{CELLS}
xdut {PORTS} cap_array
{SOURCES}
.control
set num_threads=1
set numdgt=10
{DRIVES}
.endc
.end
