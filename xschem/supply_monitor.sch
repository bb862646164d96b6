v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VLS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VGD}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {opin.sym} -300 -180 0 0 {name=p5 lab=POK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPU W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copies the gate rail diode, about 20 nA at tt} 60 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VLS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VGD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VLS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MNC W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {keeps sense_low a threshold below VGD} 60 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=sense}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=VGD}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=sense_low}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNV W=0.42 L=8 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {L=8 puts the trip near 1 V} 60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=sense_low}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MPO W=0.42 L=12 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {L=12 limits crowbar while VDD moves} 460 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=VGD}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=POK}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -50 0 0 {name=MNO W=0.42 L=12 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MPO} 460 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 1 {name=l17 lab=POK}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=sense_low}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {holds sense up while VLS ramps} 840 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -230 0 1 {name=l21 lab=VLS}
C {lab_pin.sym} 800 -170 0 1 {name=l22 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -50 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {holds POK low while VLS ramps} 840 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -80 0 1 {name=l23 lab=POK}
C {lab_pin.sym} 800 -20 0 1 {name=l24 lab=VSS}
