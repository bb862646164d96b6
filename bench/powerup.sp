* powerup: VHV, then VLS, then VDD ramped in 20 us each, latches preset unsafe, reset released last
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice

* SUPPLIES AND REFERENCE
vhv vhv 0 pwl(0 0 20u {vhv})
vls vls 0 pwl(0 0 20u 0 40u {vls})
vdd vdd 0 pwl(0 0 40u 0 60u {vdd})
iref iref 0 10u
rref iref 0 100meg

.include $ROOT/bench/include/electrode.spice

* CLOCK, RESET, TRIGGER AND MODE
vclk clk 0 pulse(0 {vdd} 60.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 70.2u 0 70.201u {vdd})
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
save vel#branch v(vhv) v(xdut.vfl) v(e1) v(e2) v(dis) v(xdut.dish) v(xdut.gh1) v(xdut.gh2)
tran 50n 120u
let electrode = abs(vel#branch)
let peak = vecmax(electrode)
let electrode_ua = peak * 1e6
let swing = v(vhv) - v(xdut.vfl)
let last = length(swing) - 1
let final = swing[last]
let off = abs(swing - final)
meas tran unsettled when off=0.05 cross=last
let rail_settle_us = (unsettled - 20e-6) * 1e6
let settled_swing = final
echo "electrode_ua = $&electrode_ua"
echo "rail_settle_us = $&rail_settle_us"
echo "rail_swing_v = $&settled_swing"
.endc
.end
