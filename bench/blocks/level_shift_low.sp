level_shift_low testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vhv=9.5 vls=5.0 vdd=1.8
* Trapezoidal integration rings on latch edges and inflates the stress figures.
.option method=gear

.include ../../build/xschem/level_shift_low.spice
.include ../../build/xschem/supply_monitor.spice
.include ../../build/xschem/gate_rail.spice

* SUPPLIES
Vls vls 0 {vls}
Vdd vdd 0 {vdd}
Xrail vls 0 vgd gate_rail

* POK
* The monitor has its own copy of VDD, so POK can fall while IN is still driven.
Vmon vdd_monitor 0 pwl(0 0 20u 0 21u {vdd} 70u {vdd} 70.1u 0)
Xmonitor vls vgd vdd_monitor 0 pok supply_monitor

* INPUT
* Six pulses from 2 us, then IN is held high from 50 us.
Vpulse in_source in_step pulse(0 {vdd} 2u 1n 1n 3u 6u 6)
Vstep in_step 0 pwl(0 0 50u 0 50.001u {vdd})
Rin in_source in 2k

Vsense_dd vdd vdd_dut 0
Vsense_gd vgd vgd_dut 0
Xdut vdd_dut vgd_dut 0 pok in out outb level_shift_low
Cout out 0 0.2p
Coutb outb 0 0.2p

* Start with the latch set (OUT high) while POK is low.
.ic v(xdut.latch_set)=0 v(xdut.latch_reset)={0.8*vls} v(xdut.in_bar)={vdd}

.control
set num_threads=1
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
tran 1n 120u 0 10n

* SAFE STATE
meas tran m_vgd avg v(vgd) from=45u to=50u
meas tran m_pok_up when v(pok)=m_vgd/2 rise=1
meas tran m_out_start find v(out) at=0
meas tran m_out_preset find v(out) at=0.2u
meas tran m_out_safe max v(out) from=0.2u to=20u
let out_start_v = m_out_start
let out_preset_v = m_out_preset
let out_safe_max_v = m_out_safe
meas tran m_pok_down when v(pok)=m_vgd/2 fall=1 from=70u
let pok_low_at = m_pok_down + 0.5u
meas tran m_out_loss max v(out) from=pok_low_at to=120u
let out_after_loss_v = m_out_loss

* OUTPUT OVERLAP
let both = (v(out) + v(outb) - abs(v(out) - v(outb))) / 2
meas tran m_both max both from=0.2u to=120u
let both_high_v = m_both
let overlap = both gt 0.75 * v(vgd)
meas tran m_overlap integ overlap from=0.2u to=120u
let overlap_ns = m_overlap * 1e9

* DELAYS
meas tran m_in_r when v(in)={vdd/2} rise=1 from=31u
meas tran m_in_f when v(in)={vdd/2} fall=1 from=31u
meas tran m_out_r when v(out)=m_vgd/2 rise=1 from=31u
meas tran m_out_f when v(out)=m_vgd/2 fall=1 from=31u
meas tran m_outb_f when v(outb)=m_vgd/2 fall=1 from=31u
meas tran m_outb_r when v(outb)=m_vgd/2 rise=1 from=31u
let delay_out_rise_ns = (m_out_r - m_in_r) * 1e9
let delay_out_fall_ns = (m_out_f - m_in_f) * 1e9
let delay_outb_fall_ns = (m_outb_f - m_in_r) * 1e9
let delay_outb_rise_ns = (m_outb_r - m_in_f) * 1e9
meas tran m_out_high avg v(out) from=65u to=70u
meas tran m_vgd_high avg v(vgd) from=65u to=70u
let out_high_v = m_out_high
let out_drop_mv = (m_vgd_high - m_out_high) * 1e3

* STATIC CURRENT
let supply = i(vsense_dd) + i(vsense_gd)
meas tran m_high avg supply from=65u to=70u
meas tran m_low avg supply from=45u to=50u
let in_high_na = m_high * 1e9
let in_low_na = m_low * 1e9

* STRESS
let vgs5 = abs(v(in) - v(vdd))
let vgs5 = max2(vgs5, abs(v(in)))
let vgs5 = max2(vgs5, abs(v(pok) - v(vgd)))
let vgs5 = max2(vgs5, abs(v(pok)))
let vgs5 = max2(vgs5, abs(v(xdut.latch_reset) - v(vgd)))
let vgs5 = max2(vgs5, abs(v(in) - v(xdut.set_tail)))
let vgs5 = max2(vgs5, abs(v(xdut.latch_set) - v(vgd)))
let vgs5 = max2(vgs5, abs(v(xdut.in_bar)))
let vgs5 = max2(vgs5, abs(v(xdut.pok_bar)))
let vgs5 = max2(vgs5, abs(v(xdut.pok_bar) - v(vgd)))
let vgs5 = max2(vgs5, abs(v(xdut.pok_buf)))
let vgs5 = max2(vgs5, abs(v(xdut.latch_set)))
let vgs5 = max2(vgs5, abs(v(xdut.latch_reset)))
let vd5 = abs(v(xdut.in_bar) - v(vdd))
let vd5 = max2(vd5, abs(v(xdut.in_bar)))
let vd5 = max2(vd5, abs(v(xdut.pok_bar) - v(vgd)))
let vd5 = max2(vd5, abs(v(xdut.pok_bar)))
let vd5 = max2(vd5, abs(v(xdut.pok_buf) - v(vgd)))
let vd5 = max2(vd5, abs(v(xdut.pok_buf)))
let vd5 = max2(vd5, abs(v(xdut.latch_set) - v(vgd)))
let vd5 = max2(vd5, abs(v(xdut.latch_set) - v(xdut.set_tail)))
let vd5 = max2(vd5, abs(v(xdut.latch_set)))
let vd5 = max2(vd5, abs(v(xdut.set_tail)))
let vd5 = max2(vd5, abs(v(xdut.latch_reset) - v(vgd)))
let vd5 = max2(vd5, abs(v(xdut.latch_reset)))
let vd5 = max2(vd5, abs(v(out) - v(vgd)))
let vd5 = max2(vd5, abs(v(out)))
let vd5 = max2(vd5, abs(v(outb) - v(vgd)))
let vd5 = max2(vd5, abs(v(outb)))
let vgs5_v = vecmax(vgs5)
let vd5_v = vecmax(vd5)

print out_start_v out_preset_v out_safe_max_v out_after_loss_v out_high_v out_drop_mv both_high_v overlap_ns
print delay_out_rise_ns delay_out_fall_ns delay_outb_fall_ns delay_outb_rise_ns
print in_high_na in_low_na vgs5_v vd5_v
.endc
.end
