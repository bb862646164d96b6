mixed-case stress deck, never simulated
.param vhv=9.5
.include "stress_cells.spice"
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
XDUT vhv e1 e2 vdd bias channel
.control
* nothing here is read
xfake a b c nothing
.endc
.end
xlate after end nothing
