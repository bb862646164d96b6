v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VGD}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=POK}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=IN}
C {opin.sym} -300 -150 0 0 {name=p6 lab=OUT}
C {opin.sym} -300 -120 0 0 {name=p7 lab=OUTB}
T {INPUT INVERTER} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPI W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {5 V device, VDD reaches 1.98 V} 60 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_bar}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives two gates only} 60 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=in_bar}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
T {POK INVERTER} 360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MPK W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, POK moves slowly} 460 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=VGD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=POK}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=pok_bar}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -50 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {small, POK moves slowly} 460 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 1 {name=l13 lab=pok_bar}
C {lab_pin.sym} 380 -50 0 0 {name=l14 lab=POK}
C {lab_pin.sym} 420 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=MPK2 W=0.42 L=4 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak pull-up puts the trip near 1 V} 460 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l57 lab=VGD}
C {lab_pin.sym} 380 100 0 0 {name=l58 lab=pok_bar}
C {lab_pin.sym} 420 130 0 1 {name=l59 lab=pok_buf}
C {lab_pin.sym} 420 100 0 1 {name=l60 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=MNK2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Set is enabled only once pok_bar is below 1 V,
where MNQ can no longer hold latch_reset against MPB,
so OUT and OUTB never overlap while POK moves} 460 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 220 0 1 {name=l61 lab=pok_buf}
C {lab_pin.sym} 380 250 0 0 {name=l62 lab=pok_bar}
C {lab_pin.sym} 420 280 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l64 lab=VSS}
T {LATCH} 760 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=MPA W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak, loses to a VDD-level
gate at ss_cold} 860 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=VGD}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=latch_reset}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=latch_set}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -50 0 0 {name=MNS W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W=4, in series with MNP} 860 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -80 0 1 {name=l21 lab=latch_set}
C {lab_pin.sym} 780 -50 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 820 -20 0 1 {name=l23 lab=set_tail}
C {lab_pin.sym} 820 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MNP W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {no set without POK} 860 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=set_tail}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=pok_buf}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MPB W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as MPA} 1260 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=VGD}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=latch_set}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 lab=latch_reset}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -50 0 0 {name=MNR W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {reset by IN low} 1260 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -80 0 1 {name=l33 lab=latch_reset}
C {lab_pin.sym} 1180 -50 0 0 {name=l34 lab=in_bar}
C {lab_pin.sym} 1220 -20 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MNQ W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds reset while POK is low,
beats MPB} 1260 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=latch_reset}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=pok_bar}
C {lab_pin.sym} 1220 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=VSS}
T {OUTPUT BUFFERS} 1560 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.2 pF in a few ns} 1660 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 1 {name=l41 lab=VGD}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=latch_set}
C {lab_pin.sym} 1620 -170 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 1620 -200 0 1 {name=l44 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -50 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.2 pF in a few ns} 1660 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -80 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1580 -50 0 0 {name=l46 lab=latch_set}
C {lab_pin.sym} 1620 -20 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 -50 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MPOB W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as MPO} 2060 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -230 0 1 {name=l49 lab=VGD}
C {lab_pin.sym} 1980 -200 0 0 {name=l50 lab=latch_reset}
C {lab_pin.sym} 2020 -170 0 1 {name=l51 lab=OUTB}
C {lab_pin.sym} 2020 -200 0 1 {name=l52 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -50 0 0 {name=MNOB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MNO} 2060 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -80 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} 1980 -50 0 0 {name=l54 lab=latch_reset}
C {lab_pin.sym} 2020 -20 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 -50 0 1 {name=l56 lab=VSS}
