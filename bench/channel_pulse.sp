* channel_pulse: whole channel, one full-scale biphasic pulse with the sequencer's control timing
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice

* SUPPLIES AND REFERENCE
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 100meg

.include $ROOT/bench/include/electrode.spice

* CONTROL LINES
* The pulse bench's edges from bench sources. Without the 1 MHz clock the run takes a fraction of its time.
.include $ROOT/bench/include/pulse_lines.spice
.include $ROOT/bench/include/code_lines.spice

xdut vhv vls vdd 0 iref e1 e2 sink_en dump hs1 hs2 ls1 ls2 dis 0 0 0 0 0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 wistim_channel

.control
set num_threads=1
option klu
save i(vel) v(e1) v(e2) v(vhv) v(vdd) v(sink_en) v(dump) v(hs1) v(hs2) v(ls1) v(ls2) v(dis)
tran 50n 130u
write channel_pulse.raw
.endc
.end
