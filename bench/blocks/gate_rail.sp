gate_rail testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vhv=9.5 vls=5.0 vdd=1.8
* Trapezoidal integration rings on latch edges and inflates the stress figures.
.option method=gear

.include ../../build/xschem/gate_rail.spice
.include ../../build/xschem/level_shift_low.spice

* SUPPLIES
Vls vls 0 pwl(0 0 5u 0 25u {vls})
Vsense vls vls_dut 0
Vdd vdd 0 {vdd}

Xdut vls_dut 0 vgd gate_rail

* LOAD
* A low-side switch of W=600 um behind a shifter and a VGD driver takes about 5 pC an edge.
Vin in_source 0 pulse(0 {vdd} 100u 1n 1n 10u 20u)
Rin in_source in 2k
Vload vgd vgd_load 0
Xshift vdd vgd_load 0 vgd_load in drive drive_bar level_shift_low
Xdp gate_bar drive vgd_load vgd_load sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdn gate_bar drive 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xgp gate gate_bar vgd_load vgd_load sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
Xgn gate gate_bar 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
Xswitch 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=600 L=0.5 nf=20 ad=87 as=87 pd=640 ps=640

.control
set num_threads=1
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
save v(vls) v(vgd) i(vsense) i(vload) v(gate) v(xdut.stack_upper) v(xdut.stack_lower)
tran 10n 150u 0 0.1u

* LEVEL AND IDLE CURRENT
meas tran m_vgd avg v(vgd) from=60u to=95u
meas tran m_idle avg i(vsense) from=60u to=95u
let vgd_v = m_vgd
let idle_ua = m_idle * 1e6
meas tran m_vgd_max max v(vgd)
let vgd_max_v = m_vgd_max

* START-UP
let late = (time gt 25u) and (time lt 99u)
let off = abs(v(vgd) - m_vgd) gt 0.05
let settle_us = (vecmax(late * off * time) - 25u) * 1e6
if settle_us < 0
  let settle_us = 0
end

* SAG AND RECOVERY
meas tran m_vgd_min min v(vgd) from=99u to=150u
let sag_mv = (m_vgd - m_vgd_min) * 1e3
let window = (time gt 100u) and (time lt 110u)
let low = (m_vgd - v(vgd)) gt 0.05
let recover_us = (vecmax(window * low * time) - 100u) * 1e6
meas tran m_charge integ i(vload) from=99u to=109u
let charge_pc = m_charge * 1e12

* STRESS
let vgs5 = abs(v(vls) - v(vgd))
let vgs5 = max2(vgs5, abs(v(vgd) - v(xdut.stack_upper)))
let vgs5 = max2(vgs5, abs(v(xdut.stack_upper) - v(xdut.stack_lower)))
let vgs5 = max2(vgs5, abs(v(xdut.stack_lower)))
let vd5 = max2(vgs5, abs(v(vgd)))
let vgs5_v = vecmax(vgs5)
let vd5_v = vecmax(vd5)

print vgd_v vgd_max_v idle_ua settle_us sag_mv recover_us charge_pc vgs5_v vd5_v
.endc
.end
