* sink_pulse: dac_sink at full scale through one pulse sequence, sink node held by a bench source while the sink has a path
.param vsink=2.7

* SUPPLIES, RAIL AND REFERENCE
vdd vdd 0 {vdd}
vls vls 0 {vls}
xgate vls 0 vgd gate_rail
iref iref 0 10u
rref iref 0 100meg

* CONTROL LINES
.include $ROOT/bench/include/pulse_lines.spice
benhb enhb_s 0 v = v(vgd) * (1 - v(sink_en) / v(vdd))
renhb enhb_s enhb 3k
.include $ROOT/bench/include/code_lines.spice

* SINK NODE
* Held at the mid-phase level through 10 Ohm while the dump or a low-side switch would conduct, and left
* open otherwise, so the sink collapses in the interphase as it does with no path in the channel.
bpath path 0 v = min(1, (v(dump) + v(ls1) + v(ls2)) / v(vdd))
vsense sn held 0
bhold held 0 i = v(path) * (v(held) - {vsink}) / 10

xdut vdd vls 0 iref sn sink_en enhb g3 g3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 0 vref_nc dac_sink

.control
set num_threads=1
option klu
save i(vsense) v(sn) v(vdd) v(sink_en) v(hs1) v(hs2)
* A 50 ns step moved neither phase's gain by more than 1e-6.
tran 100n 130u
write sink_pulse.raw
.endc
.end
