reader case: R-C ladder in two levels of subcircuit
.subckt stage in out
R1 in n 1k
C1 n 0 1n
x1 n out inner
.ends
.subckt inner a b
R2 a m 500
Rb m b 500
C2 b 0 2n
.ends
V1 in 0 PULSE(0 1 1u 10n 10n 1 2)
VEL in E1 0
XDUT E1 out stage
Rload out 0 10k
.control
set num_threads=1
save all @rload[i]
tran 20n 60u
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
write rc_some.raw v(out) vel#branch xdut.x1.m @rload[i]
ac dec 5 1k 1meg
write rc_ac.raw v(out)
.endc
.end
