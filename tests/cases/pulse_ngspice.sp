pulse case: the sequence of a full-scale pulse into the electrode model, with ideal sources for the channel
* Control lines, edges of 10 ns centred on the cycle boundaries
Vsink_en sink_en 0 PWL(0 0 4.995u 0 5.005u 1.8 119.995u 1.8 120.005u 0)
Vdump dump 0 PWL(0 0 4.995u 0 5.005u 1.8 7.995u 1.8 8.005u 0 57.995u 0 58.005u 1.8 58.995u 1.8 59.005u 0
+ 66.995u 0 67.005u 1.8 67.995u 1.8 68.005u 0 117.995u 0 118.005u 1.8 119.995u 1.8 120.005u 0)
Vls1 ls1 0 PWL(0 0 6.995u 0 7.005u 1.8 58.995u 1.8 59.005u 0)
Vhs2 hs2 0 PWL(0 0 7.995u 0 8.005u 1.8 57.995u 1.8 58.005u 0)
Vls2 ls2 0 PWL(0 0 66.995u 0 67.005u 1.8 118.995u 1.8 119.005u 0)
Vhs1 hs1 0 PWL(0 0 67.995u 0 68.005u 1.8 117.995u 1.8 118.005u 0)
Vdis dis 0 PWL(0 1.8 4.995u 1.8 5.005u 0 119.995u 0 120.005u 1.8)

* Supplies
Vhv vhv 0 9.5
Vls vls 0 5
Vdd vdd 0 1.8

* Electrode model, with VEL at E1
VEL e1 a 0
Rs a b 3k
Cdl b e2 150n
Rp b e2 1meg

* Phase currents, the dump and the discharge switches, whose off resistance alone holds the common mode
Bsource2 vhv e2 I=1.575m*v(hs2)/1.8
Bsink1 e1 0 I=1.575m*v(hs2)/1.8
Bsource1 vhv e1 I=1.575m*v(hs1)/1.8
Bsink2 e2 0 I=1.575m*v(hs1)/1.8
Bdump vls 0 I=1.575m*v(dump)/1.8
Sdis1 e1 0 dis 0 discharge
Sdis2 e2 0 dis 0 discharge
.model discharge sw vt=0.9 vh=0 ron=100 roff=1e12

.control
set num_threads=1
save all @bdump[i]
tran 10n 130u
write pulse_ngspice.raw
.endc
.end
