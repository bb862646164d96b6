v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VHV}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VFL}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VGD}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=IN}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OUT}
C {opin.sym} -300 -220 0 0 {name=p7 lab=OUTB}
T {INPUT INVERTER} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {on VGD, so in_bar rises with VGD} 60 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VGD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_bar}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VGD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MNI W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives one gate} 60 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=in_bar}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
T {PULL-DOWNS AND CASCODES} 360 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -50 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {gate at VFL stops float_set near VFL
own n-well at the source, so the drain
junction sees VHV/2 at most} 460 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 1 {name=l9 lab=float_set}
C {lab_pin.sym} 380 -50 0 0 {name=l10 lab=VFL}
C {lab_pin.sym} 420 -20 0 1 {name=l11 lab=drain_set}
C {lab_pin.sym} 420 -50 0 1 {name=l12 lab=float_set}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MN1 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drain-extended, sees VHV when off
L=1 for low leakage at ff_hot} 460 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=drain_set}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -50 0 0 {name=MC2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as MC1} 1060 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -80 0 1 {name=l17 lab=float_reset}
C {lab_pin.sym} 980 -50 0 0 {name=l18 lab=VFL}
C {lab_pin.sym} 1020 -20 0 1 {name=l19 lab=drain_reset}
C {lab_pin.sym} 1020 -50 0 1 {name=l20 lab=float_reset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MN2 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MN1} 1060 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=drain_reset}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=in_bar}
C {lab_pin.sym} 1020 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=VSS}
T {FLOATING LATCH} 360 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=MPA W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak, so MN1 through MC1 wins} 460 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 1 {name=l25 lab=VHV}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=float_reset}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=float_set}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MPB W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as MPA} 1060 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -430 0 1 {name=l29 lab=VHV}
C {lab_pin.sym} 980 -400 0 0 {name=l30 lab=float_set}
C {lab_pin.sym} 1020 -370 0 1 {name=l31 lab=float_reset}
C {lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VHV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -250 0 0 {name=MNA W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {body at VFL, isolated p-well in deep n-well
pulls float_set the last threshold to VFL} 1460 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -280 0 1 {name=l33 lab=float_set}
C {lab_pin.sym} 1380 -250 0 0 {name=l34 lab=float_reset}
C {lab_pin.sym} 1420 -220 0 1 {name=l35 lab=VFL}
C {lab_pin.sym} 1420 -250 0 1 {name=l36 lab=VFL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MNB W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MNA} 1460 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -130 0 1 {name=l37 lab=float_reset}
C {lab_pin.sym} 1380 -100 0 0 {name=l38 lab=float_set}
C {lab_pin.sym} 1420 -70 0 1 {name=l39 lab=VFL}
C {lab_pin.sym} 1420 -100 0 1 {name=l40 lab=VFL}
T {OUTPUT DRIVERS} 1960 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MPO W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {switch gate of about 0.8 pF, driven from OUT} 2060 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -430 0 1 {name=l41 lab=VHV}
C {lab_pin.sym} 1980 -400 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 2020 -370 0 1 {name=l43 lab=OUTB}
C {lab_pin.sym} 2020 -400 0 1 {name=l44 lab=VHV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -250 0 0 {name=MNO W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {body at VFL, isolated p-well in deep n-well} 2060 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -280 0 1 {name=l45 lab=OUTB}
C {lab_pin.sym} 1980 -250 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 2020 -220 0 1 {name=l47 lab=VFL}
C {lab_pin.sym} 2020 -250 0 1 {name=l48 lab=VFL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -400 0 0 {name=MPQ W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, so its crowbar stays low
while the latch decides} 2660 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -430 0 1 {name=l49 lab=VHV}
C {lab_pin.sym} 2580 -400 0 0 {name=l50 lab=float_set}
C {lab_pin.sym} 2620 -370 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 2620 -400 0 1 {name=l52 lab=VHV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -250 0 0 {name=MNQ W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {body at VFL, isolated p-well in deep n-well} 2660 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -280 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 2580 -250 0 0 {name=l54 lab=float_set}
C {lab_pin.sym} 2620 -220 0 1 {name=l55 lab=VFL}
C {lab_pin.sym} 2620 -250 0 1 {name=l56 lab=VFL}
T {POWER-UP BIAS} 3160 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {with C2, tips the latch to OUTB = VHV
when VHV rises before VGD} 3240 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 -430 0 1 {name=l57 lab=VHV}
C {lab_pin.sym} 3200 -370 0 1 {name=l58 lab=float_set}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -250 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {matches C1} 3240 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 -280 0 1 {name=l59 lab=float_reset}
C {lab_pin.sym} 3200 -220 0 1 {name=l60 lab=VFL}
