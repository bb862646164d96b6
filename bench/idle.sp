* idle: whole channel between pulses, routed sequencer on the kit's transistors with its clock running
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/routed/wistim_sequencer.spice

* SUPPLIES AND REFERENCE
* The sequencer has a VDD source of its own. vdd_ua counts both sources and logic_ua the sequencer's alone.
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
iref iref 0 10u
rref iref 0 100meg

.include $ROOT/bench/include/electrode.spice

* CLOCK, RESET AND TRIGGER
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 1k
vrst rst_n 0 pwl(0 0 2.2u 0 2.201u {vdd})
vtrig trigger 0 0

* ROUTED SEQUENCER
* Settings ramp 1, code limits 63 and 63, width 50, gap 10, discharge 20 and mode 0 (current), tied most
* significant bit first. The voltage-mode outputs drive the channel's lines of the same names.
xsequencer clk rst_n trigger vdd_logic
+ vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ 0 vdd_logic vdd_logic 0 0 vdd_logic 0
+ 0 vdd_logic 0 vdd_logic 0
+ 0 0 vdd_logic 0 vdd_logic 0 0
+ 0
+ therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ sink_en dump hs1 hs2 ls1 ls2 dis cv_en pass1 pass2 ret1 ret2 code5 code4 code3 code2 code1 code0 busy
+ vdd_logic 0 wistim_sequencer

* DEFINED START
* rst_n is low through the operating point, which clears every flop but two: reset_held, which rst_n
* clears when high, and reset_fresh, which its fall sets. The operating point alone settles both either
* way, so their slave latches are held there to start reset_held at 0 and reset_fresh at 1, which keeps
* reset_done and dis cleared until the first clock edge.
.ic v(xsequencer.xreset_held__DFF_PP0_.a_1283_21#)={vdd}
.ic v(xsequencer.xreset_fresh__DFF_NP0_.a_1283_21#)=0

* CHANNEL
xdut vhv vls vdd 0 iref e1 e2 sink_en dump hs1 hs2 ls1 ls2 dis cv_en pass1 pass2 ret1 ret2
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 wistim_channel

.control
set num_threads=1
option klu
save i(vhv) i(vls) i(vdd) i(vlogic) v(dis) v(sink_en)
tran 100n 42.2u
let supply = -(i(vhv) + i(vls) + i(vdd) + i(vlogic))
meas tran vhv_avg avg i(vhv) from=32.2u to=42.2u
meas tran vls_avg avg i(vls) from=32.2u to=42.2u
meas tran vdd_avg avg i(vdd) from=32.2u to=42.2u
meas tran logic_avg avg i(vlogic) from=32.2u to=42.2u
meas tran total_avg avg supply from=32.2u to=42.2u
meas tran dis_min_v min v(dis) from=32.2u to=42.2u
meas tran sink_en_max_v max v(sink_en) from=32.2u to=42.2u
let supply_ua = total_avg * 1e6
let vhv_ua = -vhv_avg * 1e6
let vls_ua = -vls_avg * 1e6
let vdd_ua = -(vdd_avg + logic_avg) * 1e6
let logic_ua = -logic_avg * 1e6
echo "supply_ua = $&supply_ua"
echo "vhv_ua = $&vhv_ua"
echo "vls_ua = $&vls_ua"
echo "vdd_ua = $&vdd_ua"
echo "logic_ua = $&logic_ua"
.endc
.end
