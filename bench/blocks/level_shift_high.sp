level_shift_high testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vhv=9.5 vls=5.0 vdd=1.8
* Trapezoidal integration rings on latch edges and inflates the stress figures.
.option method=gear

.include ../../build/xschem/level_shift_high.spice
.include ../../build/xschem/level_shift_low.spice
.include ../../build/xschem/float_rail.spice
.include ../../build/xschem/gate_rail.spice

* SUPPLIES
* VHV is up from the start and VLS ramps later, so VGD comes up under a preset latch.
Vhv vhv 0 {vhv}
Vls vls 0 pwl(0 0 5u 0 25u {vls})
Vdd vdd 0 {vdd}
Xrail vls 0 vgd gate_rail
Xfloat vhv vfl 0 float_rail

* INPUT
* The driving shifter has POK tied to its VGD.
Vin in_source 0 pulse(0 {vdd} 50u 1n 1n 25u 50u)
Rin in_source in_logic 2k
Xdriver vdd vgd 0 vgd in_logic in in_bar level_shift_low

Vsense_hv vhv vhv_dut 0
Vsense_gd vgd vgd_dut 0
Xdut vhv_dut vfl vgd_dut 0 in out outb level_shift_high
* high-side switch gate
Coutb outb vhv 0.8p
Cout out vhv 0.05p

* Start with OUTB at VFL, the switch on.
.ic v(xdut.float_set)={vhv/2} v(xdut.float_reset)={vhv} v(outb)={vhv/2} v(out)={vhv}

* VHV BEFORE VGD
* A second copy sees VHV ramp with VGD and IN at VSS.
Vhv2 vhv2 0 pwl(0 0 5u 0 25u {vhv})
Xfloat2 vhv2 vfl2 0 float_rail
Xdut2 vhv2 vfl2 0 0 0 out2 outb2 level_shift_high
Coutb2 outb2 vhv2 0.8p
Cout2 out2 vhv2 0.05p

.control
set num_threads=1
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
tran 1n 150u 0 10n

* SAFE DEFAULT
let mid = v(outb) - (v(vhv) + v(vfl)) / 2
meas tran m_start find v(outb) at=1u
let outb_preset_v = m_start
meas tran m_safe when mid=0 rise=1
meas tran m_safe_vgd find v(vgd) when mid=0 rise=1
let safe_at_us = m_safe * 1e6
let safe_at_vgd_v = m_safe_vgd
meas tran m_idle_off find v(outb) at=45u
meas tran m_vhv find v(vhv) at=45u
let outb_idle_drop_mv = (m_vhv - m_idle_off) * 1e3
meas tran m_first find v(outb2) at=40u
meas tran m_vhv2 find v(vhv2) at=40u
let outb_vhv_first_drop_mv = (m_vhv2 - m_first) * 1e3

* DELAYS
meas tran m_vgd avg v(vgd) from=40u to=50u
meas tran m_in_r when v(in)=m_vgd/2 rise=1 from=49u
meas tran m_in_f when v(in)=m_vgd/2 fall=1 from=49u
meas tran m_on when mid=0 fall=1 from=49u
meas tran m_off when mid=0 rise=1 from=74u
let midq = v(out) - (v(vhv) + v(vfl)) / 2
meas tran m_q_r when midq=0 rise=1 from=49u
meas tran m_q_f when midq=0 fall=1 from=74u
let delay_on_ns = (m_on - m_in_r) * 1e9
let delay_off_ns = (m_off - m_in_f) * 1e9
let delay_out_rise_ns = (m_q_r - m_in_r) * 1e9
let delay_out_fall_ns = (m_q_f - m_in_f) * 1e9

* LEVELS
let above_vfl = v(outb) - v(vfl)
meas tran m_low max above_vfl from=55u to=75u
let outb_low_above_vfl_v = m_low
let switch_vsg = v(vhv) - v(outb)
meas tran m_vsg min switch_vsg from=55u to=75u
let switch_vsg_v = m_vsg
meas tran m_high min v(outb) from=80u to=100u
let outb_off_drop_mv = (m_vhv - m_high) * 1e3
let head = v(vhv) - v(vfl)
meas tran m_head_min min head from=0 to=150u
meas tran m_head_max max head from=0 to=150u
let vfl_head_min_v = m_head_min
let vfl_head_max_v = m_head_max

* STATIC CURRENT
let supply = i(vsense_hv) + i(vsense_gd)
meas tran m_i_on avg supply from=65u to=75u
meas tran m_i_off avg supply from=90u to=100u
let on_na = m_i_on * 1e9
let off_na = m_i_off * 1e9

* STRESS
let vgs5 = abs(v(in) - v(vgd))
let vgs5 = max2(vgs5, abs(v(in)))
let vgs5 = max2(vgs5, abs(v(xdut.in_bar)))
let vgs5 = max2(vgs5, abs(v(vfl) - v(xdut.float_set)))
let vgs5 = max2(vgs5, abs(v(vfl) - v(xdut.float_reset)))
let vgs5 = max2(vgs5, abs(v(xdut.float_reset) - v(vhv)))
let vgs5 = max2(vgs5, abs(v(xdut.float_set) - v(vhv)))
let vgs5 = max2(vgs5, abs(v(out) - v(vhv)))
let vgs5 = max2(vgs5, abs(v(out) - v(vfl)))
let vd5 = abs(v(xdut.in_bar) - v(vgd))
let vd5 = max2(vd5, abs(v(xdut.in_bar)))
let vd5 = max2(vd5, abs(v(xdut.drain_set) - v(xdut.float_set)))
let vd5 = max2(vd5, abs(v(xdut.drain_set)))
let vd5 = max2(vd5, abs(v(xdut.drain_reset) - v(xdut.float_reset)))
let vd5 = max2(vd5, abs(v(xdut.drain_reset)))
let vd5 = max2(vd5, abs(v(xdut.float_set) - v(vhv)))
let vd5 = max2(vd5, abs(v(xdut.float_reset) - v(vhv)))
let vd5 = max2(vd5, abs(v(xdut.float_set) - v(vfl)))
let vd5 = max2(vd5, abs(v(xdut.float_reset) - v(vfl)))
let vd5 = max2(vd5, abs(v(outb) - v(vhv)))
let vd5 = max2(vd5, abs(v(outb) - v(vfl)))
let vd5 = max2(vd5, abs(v(out) - v(vhv)))
let vd5 = max2(vd5, abs(v(out) - v(vfl)))
let vgs5_v = vecmax(vgs5)
let vd5_v = vecmax(vd5)

print outb_preset_v safe_at_us safe_at_vgd_v outb_idle_drop_mv outb_vhv_first_drop_mv
print delay_on_ns delay_off_ns delay_out_rise_ns delay_out_fall_ns
print outb_low_above_vfl_v switch_vsg_v outb_off_drop_mv vfl_head_min_v vfl_head_max_v on_na off_na vgs5_v vd5_v
.endc
.end
