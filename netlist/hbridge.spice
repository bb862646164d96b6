.subckt hbridge VHV VLS VGD VSS E1 E2 SN GH1 GH2 LS1H LS2H DUMPH DISH ENHB P1S P2S

* HIGH-SIDE SWITCHES
xhs1 E1 GH1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=11.6 as=13.92 pd=101.6 ps=121.92 $ about 75 Ohm at 4.5 V gate drive, inside the 200 Ohm budget
xhs2 E2 GH2 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=11.6 as=13.92 pd=101.6 ps=121.92 $ same as xhs1

* HIGH-SIDE GATE SENSE
* A small copy of each switch sees the real gate, so the interlock also covers a stopped clock.
* The cascode stops the sense node one threshold below VGD, so a ratioed stage restores full swing.
xsp1 SA1 GH1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sense copy, nanoamps when off
xsc1 SA1 VGD HS1S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the sense node inside VGD
xsr1 HS1S VGD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 6 uA pull-down while hs1 is on
xrn1 H1B HS1S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 H1B VSS VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load, 3 uA only while hs1 is on
xip1 H1 H1B VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 H1 H1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 SA2 GH2 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsp1
xsc2 SA2 VGD HS2S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsc1
xsr2 HS2S VGD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsr1
xrn2 H2B HS2S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 H2B VSS VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xrp1
xip2 H2 H2B VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 H2 H2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOW-SIDE HOLD: LS1 STAYS ON WHILE HS2 CONDUCTS, LS2 WHILE HS1 DOES
xn1p1 N1A LS1H VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1p2 LS1N H2 N1A VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1n1 LS1N LS1H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1n2 LS1N H2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2p1 N2A LS2H VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2p2 LS2N H1 N2A VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2n1 LS2N LS2H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2n2 LS2N H1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE INTERLOCK
* SAFE rises about 0.4 us after both high-side gates and both voltage-mode pass gates (P1S, P2S from
* cv_driver's gate sense) are seen off, and falls at once when one turns on.
xanp1 ANA H1 VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanp2 ANB H2 ANA VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanp3 ANC P1S ANB VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xanp4 HSOFF P2S ANC VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xann1 HSOFF H1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xann2 HSOFF H2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xann3 HSOFF P1S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xann4 HSOFF P2S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp SLOWN HSOFF VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdln SLOWN HSOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow pull-down sets the 0.4 us discharge hold-off
xdlc SLOWN VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ 0.8 pF for the hold-off
xsfp SAFE SLOWN VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfn SAFE SLOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdgp1 DISN DISH VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdgp2 DISN SAFE VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdgn1 DISN DISH DGA VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdgn2 DGA SAFE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRIVERS
* Low-side drivers pull up harder than they pull down, so dump and electrode paths overlap at each hand-over.
xd1p LS1G LS1N VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast turn-on, make before break
xd1n LS1G LS1N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow turn-off
xd2p LS2G LS2N VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast turn-on, make before break
xd2n LS2G LS2N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow turn-off
xdmip DUMPN DUMPH VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmin DUMPN DUMPH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmp DUMPG DUMPN VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast turn-on, make before break
xdmn DUMPG DUMPN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow turn-off
xddp DISG DISN VGD VGD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddn DISG DISN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOW-SIDE, DUMP AND DISCHARGE SWITCHES
* Each low-side switch sits in an isolated p-well tied to the sink node, so the impact-ionisation
* current of its drain returns through the sink instead of adding to the electrode current.
xls1 E1 LS1G SN SN sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=125.8 ps=150.96 $ source follower sets the sink node near VGD minus one threshold at 1.575 mA
xls2 E2 LS2G SN SN sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=125.8 ps=150.96 $ same as xls1
xdump VLS DUMPG SN VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=125.8 ps=150.96 $ same as xls1, so the sink node holds at each hand-over
xdis1 E1 DISG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=12.58 ps=25.16 $ about 1 kOhm, discharge only
xdis2 E2 DISG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=12.58 ps=25.16 $ same as xdis1

* SINK-NODE FLOOR WHILE THE SINK IS DISABLED
* After a reset or a supply loss the held low-side switch drains the electrode path here while the
* high-side switch opens, so neither electrode lifts above VHV. The diode stops the sink node about
* one threshold above VSS, so the other electrode, one Cdl voltage lower, stays near or above VSS.
xfd SN SN FL VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ one Vgs at 2 mA
xfl FL ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch at VSS for full gate drive at ss_cold

* ESTIMATED WIRE LOADS
cwe1 E1 VSS 200f
cwe2 E2 VSS 200f
cwsn SN VSS 150f
cwg1 GH1 VSS 50f
cwg2 GH2 VSS 50f
.ends hbridge
