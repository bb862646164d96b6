v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=D}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CVMB}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSW W=80 L=0.5 nf=8 mult=1 ad=11.6 as=13.92 pd=101.6 ps=121.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CVMB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=D}
T {5 V PMOS with its well on D, gate at VSS while CVM is high: D stops one threshold above VSS at low codes, so no off unit's 1.8 V switch sees VDD to D; 80 um keeps D at 1.17 V for 78.75 uA at ss_cold, near its current-mode level} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 0 0 0 {name=RREF L=25.93 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 260 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {R_REF: high_po 1.41 um (sky130_fd_pr__res_high_po_1p41), L 25.93 um gives 6.25 kOhm at tt with its heads; voltage-mode benches draw IREF from 1.2 V across this same type} 300 -60 0 0 0.15 0.15 {}
