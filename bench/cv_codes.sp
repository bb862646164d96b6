* cv_codes: whole channel in voltage mode at codes 8, 32 and 63, control lines from sources, anodic phase cut to 6 us
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice
.param code=8

* SUPPLIES AND REFERENCE
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
.include $ROOT/bench/include/iref_poly.spice

.include $ROOT/bench/include/electrode.spice

* CONTROL LINES
* The sequencer's voltage-mode edges from bench sources; the current-mode lines stay low.
.include $ROOT/bench/include/cv_lines.spice
.include $ROOT/bench/include/code_param_lines.spice

xdut vhv vls vdd 0 iref e1 e2 0 0 0 0 0 0 dis cv_en pass1 pass2 ret1 ret2
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 wistim_channel

* Gear integration, as in the voltage-mode pulse.
* After reset the runs saved every vector, so each run gives its save list again.
.control
set num_threads=1
option klu
option method=gear
save i(vel) v(e1) v(e2) v(vhv) v(vdd) v(pass1) v(pass2) v(ret1) v(ret2) v(dis)
tran 50n 80u
write cv_codes_8.raw
alterparam code=32
reset
save i(vel) v(e1) v(e2) v(vhv) v(vdd) v(pass1) v(pass2) v(ret1) v(ret2) v(dis)
tran 50n 80u
write cv_codes_32.raw
alterparam code=63
reset
save i(vel) v(e1) v(e2) v(vhv) v(vdd) v(pass1) v(pass2) v(ret1) v(ret2) v(dis)
tran 50n 80u
write cv_codes_63.raw
.endc
.end
