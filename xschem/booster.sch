v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VLS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=IB}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=X1}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=X2}
C {opin.sym} -300 -150 0 0 {name=p6 lab=OUT}
C {opin.sym} -300 -120 0 0 {name=p7 lab=VC1}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=CVM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNB W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 1.25 uA} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MNP W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2.5 uA into the PMOS diode} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPB W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VLS}
T {PMOS bias diode} 560 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MT W=6.4 L=2 nf=1 mult=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VLS}
T {tail 8 uA} 820 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MI1 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VLS}
T {weak inversion, gm about 110 uS} 1080 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MI2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VLS}
T {matches MI1} 1340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN1 W=9.6 L=2 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {fold sink 6 uA} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MN2 W=9.6 L=2 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=F2}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {fold sink 6 uA} 300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=MNC1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=ML}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=F1}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {fold cascode} 560 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=MNC2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=F2}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {fold cascode} 820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 200 0 0 {name=MPL1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1060 170 0 1 {name=l43 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VLS}
T {long L for output resistance} 1080 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MPL2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1320 170 0 1 {name=l47 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VLS}
T {matches MPL1} 1340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPC W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VLS}
T {1.25 uA cascode bias leg} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=MNC W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 280 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {weak diode sets VCN one Vdsat above a Vgs} 300 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=MPV W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l57 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 370 0 1 {name=l59 sig_type=std_logic lab=VLS}
C {lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VLS}
T {2.5 uA for the M1 cascode bias} 560 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MNV W=0.5 L=2 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 800 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {sets M1 drain near 0.4 V} 820 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 400 0 0 {name=MCL1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 430 0 1 {name=l67 sig_type=std_logic lab=CL1}
C {lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {clamp: three Vgs keep M3 under 5.5 V gate-source} 1080 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=MCL2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l69 sig_type=std_logic lab=CL1}
C {lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=CL1}
C {lab_pin.sym} 1320 430 0 1 {name=l71 sig_type=std_logic lab=CL2}
C {lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {clamp} 1340 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MCL3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=CL2}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=CL2}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {clamp} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 630 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {dominant pole} 300 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 600 0 0 {name=MIBD W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l79 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 500 600 0 0 {name=l80 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 540 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {W/L 40 beside MNB's 1: takes about 96 % of the bias unit's 1.25 uA in voltage mode, so the booster is off while IB stays near 0.5 V, well above VSS under the unit's 1.8 V wells} 560 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 600 0 0 {name=MIBOFF W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l83 sig_type=std_logic lab=IB}
C {lab_pin.sym} 760 600 0 0 {name=l84 sig_type=std_logic lab=CVM}
C {lab_pin.sym} 800 630 0 1 {name=l85 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 800 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {joins MIBD to IB only in voltage mode, so idle and current mode see IB as before; L 1 um cuts its off leakage from IB at ff_hot, 2 um wide keeps its drop near 25 mV} 820 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 600 0 0 {name=MVCOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l87 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1020 600 0 0 {name=l88 sig_type=std_logic lab=CVM}
C {lab_pin.sym} 1060 630 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {as MDIS3: holds M1C's gate at VSS in voltage mode, so no DAC current reaches M1} 1080 540 0 0 0.15 0.15 {}
