v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VLS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -240 0 0 {name=p3 lab=VGD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {wide diode, recharges VGD fast after a draw} 60 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VLS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VGD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VGD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VLS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MN1 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {L=16 sets about 80 nA at tt} 60 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=VGD}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=VGD}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=stack_upper}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN2 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MN1} 60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=stack_upper}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=stack_upper}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=stack_lower}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MN3 W=0.5 L=16 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MN1} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=stack_lower}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=stack_lower}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -50 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
T {29 pF holds a 5 pC edge to 0.2 V} 440 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -80 0 1 {name=l17 lab=VGD}
C {lab_pin.sym} 400 -20 0 1 {name=l18 lab=VSS}
