v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VL}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=VBP}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=LINE}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=RET}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SU}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {8 um2 for 1.4 % unit sigma, 1.25 uA} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MON W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=GON}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=SU}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {lvt: triode switch with gate at VL} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=RET}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=GOFF}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=SU}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {matches MON} 560 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MI1P W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=GON}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {minimum, static drive} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MI1N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l17 sig_type=std_logic lab=GON}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 280 230 0 1 {name=l19 sig_type=std_logic lab=VL}
C {lab_pin.sym} 280 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {low level VL keeps 1.8 V gates inside rails} 300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=MI2P W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 sig_type=std_logic lab=GOFF}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=GON}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum} 560 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MI2N W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=GOFF}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=GON}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=VL}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CSU model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l29 sig_type=std_logic lab=SU}
C {lab_pin.sym} 260 430 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {holds SU above VSS against gate and bias edges} 300 340 0 0 0.15 0.15 {}
