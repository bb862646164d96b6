supply_monitor testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vhv=9.5 vls=5.0 vdd=1.8
* Trapezoidal integration rings on latch edges and inflates the stress figures.
.option method=gear

.include ../../build/xschem/supply_monitor.spice
.include ../../build/xschem/gate_rail.spice

* VLS FIRST, THEN VDD
* VDD rises slowly for the trip point, drops in 100 ns for the loss delay, then ramps up and down again.
Vls vls 0 pwl(0 0 5u 0 25u {vls})
Vdd vdd 0 pwl(0 0 60u 0 80u {vdd} 150u {vdd} 150.1u 0 200u 0 240u {vdd} 260u {vdd} 300u 0)
Xrail vls 0 vgd gate_rail
Vsense_ls vls vls_dut 0
Vsense_gd vgd vgd_dut 0
Xdut vls_dut vgd_dut vdd 0 pok supply_monitor
* seven shifter POK inputs and their wire
Cpok pok 0 0.1p

* VDD FIRST, THEN VLS
Vls2 vls2 0 pwl(0 0 40u 0 60u {vls})
Vdd2 vdd2 0 pwl(0 0 5u 0 25u {vdd})
Xrail2 vls2 0 vgd2 gate_rail
Xdut2 vls2 vgd2 vdd2 0 pok2 supply_monitor
Cpok2 pok2 0 0.1p

.control
set num_threads=1
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
save v(vls) v(vgd) v(vdd) v(pok) i(vsense_ls) i(vsense_gd) v(xdut.sense) v(xdut.sense_low) v(pok2) v(vgd2) v(vls2) v(vdd2)
tran 10n 300u 0 0.2u

* CURRENT FROM VLS AND VGD
let supply = i(vsense_ls) + i(vsense_gd)
meas tran m_off avg supply from=40u to=58u
meas tran m_on avg supply from=110u to=145u
let vdd_off_na = m_off * 1e9
let vdd_on_na = m_on * 1e9

* LEVELS
meas tran m_ramp max v(pok) from=0 to=59u
let pok_vls_ramp_v = m_ramp
meas tran m_high avg v(pok) from=110u to=145u
meas tran m_vgd avg v(vgd) from=110u to=145u
let pok_high_v = m_high
let pok_drop_mv = (m_vgd - m_high) * 1e3

* TRIP AND RESPONSE
let half = v(pok) - v(vgd) / 2
meas tran m_trip find v(vdd) when half=0 rise=1 from=60u
let vdd_trip_v = m_trip
meas tran m_fall when half=0 fall=1 from=150u
let loss_delay_us = (m_fall - 150.05u) * 1e6
meas tran m_trip2 find v(vdd) when half=0 rise=1 from=200u
let vdd_trip2_v = m_trip2

* VDD FIRST
meas tran m_early max v(pok2) from=0 to=40u
let pok_vdd_first_early_v = m_early
meas tran m_late avg v(pok2) from=80u to=100u
meas tran m_vgd2 avg v(vgd2) from=80u to=100u
let pok_vdd_first_drop_mv = (m_vgd2 - m_late) * 1e3

* STRESS
let vgs5 = abs(v(vls) - v(vgd))
let vgs5 = max2(vgs5, abs(v(vgd) - v(xdut.sense_low)))
let vgs5 = max2(vgs5, abs(v(vdd)))
let vgs5 = max2(vgs5, abs(v(vgd) - v(xdut.sense)))
let vgs5 = max2(vgs5, abs(v(xdut.sense_low)))
let vd5 = abs(v(vls) - v(xdut.sense))
let vd5 = max2(vd5, abs(v(xdut.sense) - v(xdut.sense_low)))
let vd5 = max2(vd5, abs(v(xdut.sense)))
let vd5 = max2(vd5, abs(v(vgd) - v(pok)))
let vd5 = max2(vd5, abs(v(pok)))
let vgs5_v = vecmax(vgs5)
let vd5_v = vecmax(vd5)

print vdd_off_na vdd_on_na pok_vls_ramp_v pok_high_v pok_drop_mv vdd_trip_v vdd_trip2_v loss_delay_us
print pok_vdd_first_early_v pok_vdd_first_drop_mv vgs5_v vd5_v
.endc
.end
