v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VI}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=D}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=X1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=X2}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=G3}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=SN}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=VC1}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=ENB}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=ENBD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {101 um2, 0.35 V overdrive at 78.75 uA} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=M1C W=44 L=1 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {holds M1 drain near 0.4 V} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M2_1 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit of M2, same as M1} 560 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=M2_2 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M2_3 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=M2_4 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2_5 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=M2_6 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=X2}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=M2_7 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=M2_8 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=X2}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 0 {name=M2_9 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=M2_10 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M2_11 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=M2_12 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 sig_type=std_logic lab=X2}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=M2_13 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=M2_14 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 sig_type=std_logic lab=X2}
C {lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 400 0 0 {name=M2_15 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l65 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=M2_16 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l69 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=D}
C {lab_pin.sym} 1320 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M2_17 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 600 0 0 {name=M2_18 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l77 sig_type=std_logic lab=X2}
C {lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 600 0 0 {name=M2_19 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 600 0 0 {name=M2_20 W=44 L=2.3 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l85 sig_type=std_logic lab=X2}
C {lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 600 0 0 {name=M3 W=400 L=0.5 nf=20 mult=1 ad=58 as=63.8 pd=405.8 ps=446.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l89 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1060 630 0 1 {name=l91 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1060 600 0 1 {name=l92 sig_type=std_logic lab=X2}
T {isolated p-well at X2 returns impact current to the mirror} 1080 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 600 0 0 {name=MDIS3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l93 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {gate pull-down while disabled} 1340 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MDISD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=ENBD}
C {lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=VI}
C {lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {idle diode node at VI, not VSS; ENBD is the VDD-level disable of both modes} 40 740 0 0 0.15 0.15 {}
