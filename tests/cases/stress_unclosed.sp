stress case with a subcircuit that is never closed
.subckt open a b
XM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5
XOPEN vhv e1 open
.end
