* output_compliance: whole channel at full scale in each phase's state, electrode voltage ramped from 1 V to VHV
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice

* SUPPLIES AND REFERENCE
* One channel is held in the cathodic state (xcat) and one in the anodic state (xano), each with its own
* reference, so one run gives both curves on one time axis.
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
irefc irefc 0 10u
rrefc irefc 0 100meg
irefa irefa 0 10u
rrefa irefa 0 100meg

.include $ROOT/bench/include/compliance_lines.spice
.include $ROOT/bench/include/code_lines.spice

xcat vhv vls vdd 0 irefc e1c e2c sink_enc dumpc hs1c hs2c ls1c ls2c disc 0 0 0 0 0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 wistim_channel
xano vhv vls vdd 0 irefa e1a e2a sink_ena dumpa hs1a hs2a ls1a ls2a disa 0 0 0 0 0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 wistim_channel

.control
set num_threads=1
option klu
save i(velc) i(vela) v(e1c) v(e2c) v(e1a) v(e2a) v(vhv)
tran 50n 214u 0 0.2u
write output_compliance.raw
.endc
.end
