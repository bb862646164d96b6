float_rail testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vhv=9.5 vls=5.0 vdd=1.8
* Trapezoidal integration rings on latch edges and inflates the stress figures.
.option method=gear

.include ../../build/xschem/float_rail.spice

* SUPPLY
Vhv vhv 0 pwl(0 0 5u 0 25u {vhv})
Vsense vhv vhv_dut 0
Xdut vhv_dut vfl 0 float_rail

* GATE LOAD
* A floating driver pulls a 1 pF gate from VHV to VFL every 50 us from 150 us.
* Its input source rides on VFL, as the shifter latch does.
Vdrive drive vfl pulse(0 {vhv/2} 150u 5n 5n 25u 50u)
Xdp gate drive vhv vhv sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
Xdn gate drive vfl vfl sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cgate gate vhv 1p

.control
set num_threads=1
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
save v(vhv) v(vfl) i(vsense) v(gate) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7)
tran 10n 350u 0 0.1u

* LEVEL AND IDLE CURRENT
let head = v(vhv) - v(vfl)
meas tran m_vfl avg v(vfl) from=100u to=140u
meas tran m_head avg head from=100u to=140u
meas tran m_idle avg i(vsense) from=60u to=140u
let vfl_v = m_vfl
let head_v = m_head
let error_mv = (m_vfl - (m_vfl + m_head) / 2) * 1e3
let idle_ua = m_idle * 1e6

* START-UP
let half = abs(v(vfl) - v(vhv) / 2)
meas tran m_ramp max half from=5u to=25u
let ramp_error_mv = m_ramp * 1e3
let late = (time gt 25u) and (time lt 145u)
let off = abs(v(vfl) - m_vfl) gt 0.05
let settle_us = (vecmax(late * off * time) - 25u) * 1e6
if settle_us < 0
  let settle_us = 0
end

* GATE EDGES
meas tran m_head_min min head from=145u to=350u
meas tran m_head_max max head from=145u to=350u
let head_min_v = m_head_min
let head_max_v = m_head_max
let bump_mv = (m_head - m_head_min) * 1e3
let window = (time gt 150u) and (time lt 175u)
let away = abs(v(vfl) - m_vfl) gt 0.05
let recover_us = (vecmax(window * away * time) - 150u) * 1e6

* STRESS
let vgs5 = abs(v(vhv) - v(xdut.tap1))
let vgs5 = max2(vgs5, abs(v(xdut.tap1) - v(xdut.tap2)))
let vgs5 = max2(vgs5, abs(v(xdut.tap2) - v(xdut.tap3)))
let vgs5 = max2(vgs5, abs(v(xdut.tap3) - v(xdut.tap4)))
let vgs5 = max2(vgs5, abs(v(xdut.tap4) - v(xdut.tap5)))
let vgs5 = max2(vgs5, abs(v(xdut.tap5) - v(xdut.tap6)))
let vgs5 = max2(vgs5, abs(v(xdut.tap6) - v(xdut.tap7)))
let vgs5 = max2(vgs5, abs(v(xdut.tap7)))
let vgs5 = max2(vgs5, abs(v(vfl) - v(xdut.tap5)))
let vd5 = max2(vgs5, abs(head))
let vd5 = max2(vd5, abs(v(vfl)))
let vgs5_v = vecmax(vgs5)
let vd5_v = vecmax(vd5)

print vfl_v head_v error_mv idle_ua ramp_error_mv settle_us head_min_v head_max_v bump_mv recover_us vgs5_v vd5_v
.endc
.end
