* idle: whole channel between pulses, sequencer reset and idle, bench reference connected
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice

* SUPPLIES AND REFERENCE
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 100meg

.include $ROOT/bench/include/electrode.spice

* CLOCK, RESET AND TRIGGER
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.201u {vdd})
vtrig trigger 0 0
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
save i(vhv) i(vls) i(vdd) v(dis) v(sink_en)
tran 100n 42.2u
let supply = -(i(vhv) + i(vls) + i(vdd))
meas tran vhv_avg avg i(vhv) from=32.2u to=42.2u
meas tran vls_avg avg i(vls) from=32.2u to=42.2u
meas tran vdd_avg avg i(vdd) from=32.2u to=42.2u
meas tran total_avg avg supply from=32.2u to=42.2u
let supply_ua = total_avg * 1e6
let vhv_ua = -vhv_avg * 1e6
let vls_ua = -vls_avg * 1e6
let vdd_ua = -vdd_avg * 1e6
echo "supply_ua = $&supply_ua"
echo "vhv_ua = $&vhv_ua"
echo "vls_ua = $&vls_ua"
echo "vdd_ua = $&vdd_ua"
.endc
.end
