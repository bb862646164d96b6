.subckt wistim_channel VHV VLS VDD VSS IREF E1 E2 SINK_EN DUMP HS1 HS2 LS1 LS2 DIS CV_EN PASS1 PASS2 RET1 RET2
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 

* RAILS AND SUPPLY MONITOR
xgate VLS VSS VGD gate_rail
xfloat VHV VFL VSS float_rail
xmon VLS VGD VDD VSS POK supply_monitor

* LEVEL SHIFTERS
* dis is inverted first, so the shifter's safe state (output low) leaves the discharge switches on.
xdisip DISN DIS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 V device on VDD, drives one shifter input
xdisin DISN DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsen VDD VGD VSS POK SINK_EN ENH ENHB level_shift_low
xlsdump VDD VGD VSS POK DUMP DUMPH DUMPHB level_shift_low
xlsls1 VDD VGD VSS POK LS1 LS1H LS1HB level_shift_low
xlsls2 VDD VGD VSS POK LS2 LS2H LS2HB level_shift_low
xlsdis VDD VGD VSS POK DISN DISOFF DISH level_shift_low
xlshs1 VDD VGD VSS POK HS1 HS1L HS1LB level_shift_low
xlshs2 VDD VGD VSS POK HS2 HS2L HS2LB level_shift_low
xhvhs1 VHV VFL VGD VSS HS1L HS1F GH1 level_shift_high
xhvhs2 VHV VFL VGD VSS HS2L HS2F GH2 level_shift_high

* VOLTAGE-MODE LINES
* Each shifter's safe state (output low) leaves the new switches open while VDD is absent.
xlscv VDD VGD VSS POK CV_EN CVH CVHB level_shift_low
xlsp1 VDD VGD VSS POK PASS1 P1H P1HB level_shift_low
xlsp2 VDD VGD VSS POK PASS2 P2H P2HB level_shift_low
xlsr1 VDD VGD VSS POK RET1 R1H R1HB level_shift_low
xlsr2 VDD VGD VSS POK RET2 R2H R2HB level_shift_low
xhvp1 VHV VFL VGD VSS P1H P1F P1FB level_shift_high
xhvp2 VHV VFL VGD VSS P2H P2F P2FB level_shift_high

* BRIDGE AND CORE
xbridge VHV VLS VGD VSS E1 E2 SN GH1 GH2 LS1H LS2H DUMPH DISH ENHB P1S P2S hbridge
xcore VDD VLS VSS IREF SN SINK_EN ENHB G3 G3
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 CV_EN VREF dac_sink

* VOLTAGE BUFFER
* The amplifier's output and the transconductor's input meet here, so a loop bench can break the loop there.
xcv VHV VFL VLS VGD VSS E1 E2 VREF CVA CVA CVH CVHB P1H P2H P1F P2F R1H R2H P1S P2S VDD cv_driver
.ends wistim_channel
