CI calibration: two rings of 21 kit inverters, 1.8 V and 5 V devices
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* 1.8 V INVERTER
.subckt inv18 a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* 5 V INVERTER
.subckt inv5 a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

vdd vdd 0 1.8
vhv vhv 0 5

* RINGS OF 21 STAGES
xa1 a1 a2 vdd inv18
xa2 a2 a3 vdd inv18
xa3 a3 a4 vdd inv18
xa4 a4 a5 vdd inv18
xa5 a5 a6 vdd inv18
xa6 a6 a7 vdd inv18
xa7 a7 a8 vdd inv18
xa8 a8 a9 vdd inv18
xa9 a9 a10 vdd inv18
xa10 a10 a11 vdd inv18
xa11 a11 a12 vdd inv18
xa12 a12 a13 vdd inv18
xa13 a13 a14 vdd inv18
xa14 a14 a15 vdd inv18
xa15 a15 a16 vdd inv18
xa16 a16 a17 vdd inv18
xa17 a17 a18 vdd inv18
xa18 a18 a19 vdd inv18
xa19 a19 a20 vdd inv18
xa20 a20 a21 vdd inv18
xa21 a21 a1 vdd inv18
xb1 b1 b2 vhv inv5
xb2 b2 b3 vhv inv5
xb3 b3 b4 vhv inv5
xb4 b4 b5 vhv inv5
xb5 b5 b6 vhv inv5
xb6 b6 b7 vhv inv5
xb7 b7 b8 vhv inv5
xb8 b8 b9 vhv inv5
xb9 b9 b10 vhv inv5
xb10 b10 b11 vhv inv5
xb11 b11 b12 vhv inv5
xb12 b12 b13 vhv inv5
xb13 b13 b14 vhv inv5
xb14 b14 b15 vhv inv5
xb15 b15 b16 vhv inv5
xb16 b16 b17 vhv inv5
xb17 b17 b18 vhv inv5
xb18 b18 b19 vhv inv5
xb19 b19 b20 vhv inv5
xb20 b20 b21 vhv inv5
xb21 b21 b1 vhv inv5

* START FROM ALTERNATE LEVELS
.ic v(a1)=0 v(a2)=1.8 v(a3)=0 v(a4)=1.8 v(a5)=0 v(a6)=1.8 v(a7)=0 v(a8)=1.8 v(a9)=0 v(a10)=1.8 v(a11)=0 v(a12)=1.8 v(a13)=0 v(a14)=1.8 v(a15)=0 v(a16)=1.8 v(a17)=0 v(a18)=1.8 v(a19)=0 v(a20)=1.8 v(a21)=0
.ic v(b1)=0 v(b2)=5 v(b3)=0 v(b4)=5 v(b5)=0 v(b6)=5 v(b7)=0 v(b8)=5 v(b9)=0 v(b10)=5 v(b11)=0 v(b12)=5 v(b13)=0 v(b14)=5 v(b15)=0 v(b16)=5 v(b17)=0 v(b18)=5 v(b19)=0 v(b20)=5 v(b21)=0

.control
save v(a1) v(b1)
tran 10p 600n uic
meas tran ring18_ten_periods trig v(a1) val=0.9 rise=5 targ v(a1) val=0.9 rise=15
meas tran ring5_ten_periods trig v(b1) val=2.5 rise=5 targ v(b1) val=2.5 rise=15
.endc
.end
