v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=IREF}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VL}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VI}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VRET}
C {opin.sym} -300 -60 0 0 {name=p9 lab=ENB}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=CVM}
C {opin.sym} -300 0 0 0 {name=p11 lab=ENC}
C {opin.sym} -300 30 0 0 {name=p12 lab=CVMB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MENP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, NOR of EN and CVM, static} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, NOR} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MOPEN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {turns every source off while both enables are low} 560 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MPASS W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {opens the reference diode while idle} 820 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MHOLD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {holds IREF at VSS while idle} 1080 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MRET W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=VRET}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VRET}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {takes up to 78.75 uA of unused current} 1340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MCLR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=VRET}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VI}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {idle return node at VI} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=MKP W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=VI}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=VI}
C {lab_pin.sym} 280 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {keep-alive for VI and VL} 300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=MKM W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=VI}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=VI}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=VL}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {VI one Vgs above VL, so floating unit nodes stay above VSS} 560 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MKN W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=VL}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=VL}
C {lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {VL near 0.45 V, 1.8 V device spans VL only} 820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CVL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l41 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1040 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {absorbs steering-gate edges} 1080 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MCVP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=CVM}
C {lab_pin.sym} 20 370 0 1 {name=l45 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 20 400 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {minimum, series with MENP: ENB high only while EN and CVM are low} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=MCVN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 240 400 0 0 {name=l48 sig_type=std_logic lab=CVM}
C {lab_pin.sym} 280 430 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {minimum, parallel with MENN} 300 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=MENCP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l51 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 500 400 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 370 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 400 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {minimum as MENP: ENC = EN or CVM, static drive of reference gates} 560 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MENCN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l55 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 760 400 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 430 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {minimum as MENN} 820 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 400 0 0 {name=MCVBP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l59 sig_type=std_logic lab=CVMB}
C {lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=CVM}
C {lab_pin.sym} 1060 370 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {minimum as MENP: CVMB low closes the VREF switch, static} 1080 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=MCVBN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l63 sig_type=std_logic lab=CVMB}
C {lab_pin.sym} 1280 400 0 0 {name=l64 sig_type=std_logic lab=CVM}
C {lab_pin.sym} 1320 430 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {minimum as MENN} 1340 340 0 0 0.15 0.15 {}
