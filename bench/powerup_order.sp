* powerup_order: VHV, VLS and VDD ramped in 20 us each in the order of .param order, VDD delayed by .param hold
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice
.include $ROOT/build/save/powerup_order.spice

* SUPPLY ORDER
* The digits of order name the supplies in turn, 1 for VHV, 2 for VLS and 3 for VDD, so 123 is the order of
* the powerup bench and 312 brings VDD up first. VDD waits a further hold at 0 V before its own ramp.
.param order=123 hold=0
.param second={floor(order/10)-10*floor(order/100)} third={order-10*floor(order/10)}
.param vhv_start={20u*((second==1)+2*(third==1))}
.param vls_start={20u*((second==2)+2*(third==2))}
.param vdd_start={20u*((second==3)+2*(third==3))+hold}
.param all_up={max(max(vhv_start, vls_start), vdd_start)+20u}
.csparam vhv_up={vhv_start+20u}
.csparam last_up={all_up}
.csparam stop={all_up+140u}

* SUPPLIES AND REFERENCE
vhv vhv 0 pwl(0 0 {vhv_start} 0 {vhv_start+20u} {vhv})
vls vls 0 pwl(0 0 {vls_start} 0 {vls_start+20u} {vls})
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+20u} {vdd})
iref iref 0 10u
rref iref 0 100meg

.include $ROOT/bench/include/electrode.spice

* CLOCK, RESET, TRIGGER AND MODE
* The clock starts once VDD is up, and reset is released 10 us after the last ramp.
vclk clk 0 pulse(0 {vdd} {vdd_start+20.5u} 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 {all_up+10.2u} 0 {all_up+10.201u} {vdd})
vtrig trigger 0 0
vmode mode 0 0
.include $ROOT/bench/include/sequencer.spice

* CONTROL LINES TO THE CHANNEL
* The logic runs from VDD, so its outputs follow VDD while it ramps.
bsink_en sink_en_s 0 v=v(sink_en_b)*v(vdd)/{vdd}
rsink_en sink_en_s sink_en 2k
bdump dump_s 0 v=v(dump_b)*v(vdd)/{vdd}
rdump dump_s dump 2k
bhs1 hs1_s 0 v=v(hs1_b)*v(vdd)/{vdd}
rhs1 hs1_s hs1 2k
bhs2 hs2_s 0 v=v(hs2_b)*v(vdd)/{vdd}
rhs2 hs2_s hs2 2k
bls1 ls1_s 0 v=v(ls1_b)*v(vdd)/{vdd}
rls1 ls1_s ls1 2k
bls2 ls2_s 0 v=v(ls2_b)*v(vdd)/{vdd}
rls2 ls2_s ls2 2k
bdis dis_s 0 v=v(dis_b)*v(vdd)/{vdd}
rdis dis_s dis 2k

* LATCHES PRESET TO THEIR UNSAFE STATE
.ic v(xdut.xhvhs1.float_set)=0 v(xdut.xhvhs1.float_reset)=1
.ic v(xdut.xhvhs2.float_set)=0 v(xdut.xhvhs2.float_reset)=1
.ic v(xdut.xlsen.latch_set)=0 v(xdut.xlsen.latch_reset)=1
.ic v(xdut.xlsdump.latch_set)=0 v(xdut.xlsdump.latch_reset)=1
.ic v(xdut.xlsls1.latch_set)=0 v(xdut.xlsls1.latch_reset)=1
.ic v(xdut.xlsls2.latch_set)=0 v(xdut.xlsls2.latch_reset)=1
.ic v(xdut.xlsdis.latch_set)=0 v(xdut.xlsdis.latch_reset)=1
.ic v(xdut.xlshs1.latch_set)=0 v(xdut.xlshs1.latch_reset)=1
.ic v(xdut.xlshs2.latch_set)=0 v(xdut.xlshs2.latch_reset)=1
.ic v(xdut.xlscv.latch_set)=0 v(xdut.xlscv.latch_reset)=1
.ic v(xdut.xlsp1.latch_set)=0 v(xdut.xlsp1.latch_reset)=1
.ic v(xdut.xlsp2.latch_set)=0 v(xdut.xlsp2.latch_reset)=1
.ic v(xdut.xlsr1.latch_set)=0 v(xdut.xlsr1.latch_reset)=1
.ic v(xdut.xlsr2.latch_set)=0 v(xdut.xlsr2.latch_reset)=1
.ic v(xdut.xhvp1.float_set)=0 v(xdut.xhvp1.float_reset)=1
.ic v(xdut.xhvp2.float_set)=0 v(xdut.xhvp2.float_reset)=1

.control
set num_threads=1
option klu
tran 50n $&stop
write powerup_order.raw
let electrode = abs(i(vel))
let peak = vecmax(electrode)
let electrode_ua = peak * 1e6
let electrode_peak_us = vecmax(time * (electrode ge peak)) * 1e6
let swing = v(vhv) - v(xdut.vfl)
let last = length(swing) - 1
let final = swing[last]
let off = abs(swing - final)
meas tran unsettled when off=0.05 cross=last
let rail_settle_us = (unsettled - $&vhv_up) * 1e6
let rail_after_ramps_us = (unsettled - $&last_up) * 1e6
let settled_swing = final
let lift1 = vecmax(v(e1) - v(vhv))
let lift2 = vecmax(v(e2) - v(vhv))
echo "electrode_ua = $&electrode_ua"
echo "electrode_peak_us = $&electrode_peak_us"
echo "rail_settle_us = $&rail_settle_us"
echo "rail_after_ramps_us = $&rail_after_ramps_us"
echo "rail_swing_v = $&settled_swing"
echo "lift_e1_v = $&lift1"
echo "lift_e2_v = $&lift2"
.endc
.end
