v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=VHV}
C {opin.sym} -300 -770 0 0 {name=p2 lab=VFL}
C {iopin.sym} -300 -740 0 0 {name=p3 lab=VSS}
T {DIVIDER STRING} -40 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MS1 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {eight matched diodes, each in its own
n-well at its source, so each drops VHV/8} 60 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VHV}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=tap1}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=tap1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VHV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=CS1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matched, holds the division
on edges and at start-up} 540 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -630 0 1 {name=l5 lab=VHV}
C {lab_pin.sym} 500 -570 0 1 {name=l6 lab=tap1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -450 0 0 {name=MS2 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -480 0 1 {name=l7 lab=tap1}
C {lab_pin.sym} -20 -450 0 0 {name=l8 lab=tap2}
C {lab_pin.sym} 20 -420 0 1 {name=l9 lab=tap2}
C {lab_pin.sym} 20 -450 0 1 {name=l10 lab=tap1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -450 0 0 {name=CS2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -480 0 1 {name=l11 lab=tap1}
C {lab_pin.sym} 500 -420 0 1 {name=l12 lab=tap2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MS3 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=tap2}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=tap3}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=tap3}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=tap2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CS3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -330 0 1 {name=l17 lab=tap2}
C {lab_pin.sym} 500 -270 0 1 {name=l18 lab=tap3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=MS4 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=l19 lab=tap3}
C {lab_pin.sym} -20 -150 0 0 {name=l20 lab=tap4}
C {lab_pin.sym} 20 -120 0 1 {name=l21 lab=tap4}
C {lab_pin.sym} 20 -150 0 1 {name=l22 lab=tap3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=CS4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -180 0 1 {name=l23 lab=tap3}
C {lab_pin.sym} 500 -120 0 1 {name=l24 lab=tap4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MS5 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=tap4}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=tap5}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=tap5}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=tap4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CS5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 1 {name=l29 lab=tap4}
C {lab_pin.sym} 500 30 0 1 {name=l30 lab=tap5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MS6 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l31 lab=tap5}
C {lab_pin.sym} -20 150 0 0 {name=l32 lab=tap6}
C {lab_pin.sym} 20 180 0 1 {name=l33 lab=tap6}
C {lab_pin.sym} 20 150 0 1 {name=l34 lab=tap5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 150 0 0 {name=CS6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 120 0 1 {name=l35 lab=tap5}
C {lab_pin.sym} 500 180 0 1 {name=l36 lab=tap6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MS7 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=tap6}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=tap7}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=tap7}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=tap6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CS7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 270 0 1 {name=l41 lab=tap6}
C {lab_pin.sym} 500 330 0 1 {name=l42 lab=tap7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=MS8 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches MS1} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 420 0 1 {name=l43 lab=tap7}
C {lab_pin.sym} -20 450 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l46 lab=tap7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=CS8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matches CS1} 540 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 420 0 1 {name=l47 lab=tap7}
C {lab_pin.sym} 500 480 0 1 {name=l48 lab=VSS}
T {FOLLOWER AND ITS SOURCE} 960 -720 0 0 0.3 0.3 {}
T {Four units each, matched to the string. The source copies MS1 from tap1,
and the follower runs at the same density with its gate at tap5, so VFL lands on tap4.
Both see VHV/2 from drain to source, so drain-induced shifts cancel.} 960 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=MC1 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l49 lab=VHV}
C {lab_pin.sym} 980 -600 0 0 {name=l50 lab=tap1}
C {lab_pin.sym} 1020 -570 0 1 {name=l51 lab=VFL}
C {lab_pin.sym} 1020 -600 0 1 {name=l52 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MF1 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l53 lab=VFL}
C {lab_pin.sym} 980 -300 0 0 {name=l54 lab=tap5}
C {lab_pin.sym} 1020 -270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l56 lab=VFL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -600 0 0 {name=MC2 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l57 lab=VHV}
C {lab_pin.sym} 1280 -600 0 0 {name=l58 lab=tap1}
C {lab_pin.sym} 1320 -570 0 1 {name=l59 lab=VFL}
C {lab_pin.sym} 1320 -600 0 1 {name=l60 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MF2 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l61 lab=VFL}
C {lab_pin.sym} 1280 -300 0 0 {name=l62 lab=tap5}
C {lab_pin.sym} 1320 -270 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 -300 0 1 {name=l64 lab=VFL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MC3 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l65 lab=VHV}
C {lab_pin.sym} 1580 -600 0 0 {name=l66 lab=tap1}
C {lab_pin.sym} 1620 -570 0 1 {name=l67 lab=VFL}
C {lab_pin.sym} 1620 -600 0 1 {name=l68 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MF3 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l69 lab=VFL}
C {lab_pin.sym} 1580 -300 0 0 {name=l70 lab=tap5}
C {lab_pin.sym} 1620 -270 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l72 lab=VFL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -600 0 0 {name=MC4 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l73 lab=VHV}
C {lab_pin.sym} 1880 -600 0 0 {name=l74 lab=tap1}
C {lab_pin.sym} 1920 -570 0 1 {name=l75 lab=VFL}
C {lab_pin.sym} 1920 -600 0 1 {name=l76 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -300 0 0 {name=MF4 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l77 lab=VFL}
C {lab_pin.sym} 1880 -300 0 0 {name=l78 lab=tap5}
C {lab_pin.sym} 1920 -270 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1920 -300 0 1 {name=l80 lab=VFL}
T {source unit} 1060 -640 0 0 0.2 0.2 {}
T {follower unit, own n-well at VFL} 1060 -340 0 0 0.2 0.2 {}
T {RESERVOIR} 2260 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -600 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=14 spiceprefix=X}
T {split in two equal halves
so VFL starts at VHV/2 as VHV ramps} 2340 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -630 0 1 {name=l81 lab=VHV}
C {lab_pin.sym} 2300 -570 0 1 {name=l82 lab=VFL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=14 spiceprefix=X}
T {matches CT} 2340 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -330 0 1 {name=l83 lab=VFL}
C {lab_pin.sym} 2300 -270 0 1 {name=l84 lab=VSS}
