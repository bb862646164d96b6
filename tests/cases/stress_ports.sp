stress case with an instance that has one node too few
.include "stress_cells.spice"
XDUT vhv e1 e2 vdd channel
.end
