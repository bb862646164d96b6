stress case with an instance of a subcircuit that is not defined
.include "stress_cells.spice"
XDUT vhv e1 e2 vdd bias channel
XEXTRA a b c level_shift_high
.end
