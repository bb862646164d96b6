stress case simulated with stand-in devices
.include "stress_standins.spice"
.include "stress_cells.spice"
XDUT vhv e1 e2 vdd bias channel
Vhv vhv 0 9.5
Ve1 e1 0 PWL(0 4 2u 4 3u 9.9 4u 4)
Ve2 e2 0 PWL(0 9.3 5u 9.3 6u 2 7u 9.3)
Vvdd vdd 0 1.8
Vbias bias 0 1.2
.control
set num_threads=1
set ngbehavior=hsa
save all
tran 50n 10u
write stress_ngspice.raw
.endc
.end
