** stand-ins for the kit devices of the stress case, resistors only, so that ngspice runs without the PDK

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
Rds d s 100k
Rgs g s 1meg
Rbs b s 1meg
.ends

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
Rds d s 100k
Rgs g s 1meg
Rbs b s 1meg
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1
Rds d s 100k
Rgs g s 1meg
Rbs b s 1meg
.ends

.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 b L=1
R1 r0 r1 10k
Rb b r0 10meg
.ends
