* reset_run: whole channel, reset asserted mid-cathodic in one pulse and mid-anodic in the next
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice
.include $ROOT/build/save/reset_run.spice

* SUPPLIES AND REFERENCE
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 100meg

.include $ROOT/bench/include/electrode.spice

* CLOCK, RESET, TRIGGER AND MODE
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.201u {vdd} 30.3u {vdd} 30.301u 0 32.8u 0 32.801u {vdd} 120.3u {vdd} 120.301u 0 122.8u 0 122.801u {vdd})
vtrig trigger 0 pwl(0 0 5.3u 0 5.301u {vdd} 6.3u {vdd} 6.301u 0 40.3u 0 40.301u {vdd} 41.3u {vdd} 41.301u 0)
vmode mode 0 0
.include $ROOT/bench/include/sequencer.spice

* CONTROL LINES TO THE CHANNEL
rsink_en sink_en_b sink_en 2k
rdump dump_b dump 2k
rhs1 hs1_b hs1 2k
rhs2 hs2_b hs2 2k
rls1 ls1_b ls1 2k
rls2 ls2_b ls2 2k
rdis dis_b dis 2k

.control
set num_threads=1
option klu
tran 50n 130u
write reset_run.raw
let hs_on = (v(xdut.gh1) lt (v(vhv) - 2)) or (v(xdut.gh2) lt (v(vhv) - 2))
let dis_on = v(xdut.xbridge.disg) gt 1
let both = hs_on and dis_on
let both_time = integ(both)
let last = length(both_time) - 1
let overlap_ns = both_time[last] * 1e9
let lift1 = vecmax(v(e1) - v(vhv))
let lift2 = vecmax(v(e2) - v(vhv))
echo "overlap_ns = $&overlap_ns"
echo "lift_e1_v = $&lift1"
echo "lift_e2_v = $&lift2"
.endc
.end
