stress case that includes a file that is not there
.include "stress_cells_missing.spice"
XDUT vhv e1 e2 vdd bias channel
.end
