* core_stress: dac_sink with one switch pair through enable, code, disable and voltage-mode edges, for device stress
.include $ROOT/netlist/hbridge.spice
.include $ROOT/build/save/core_stress.spice
.param vgd_bench={vls-1.0}

* SUPPLIES AND REFERENCE
* The switch gates come from bench levels: VGD one threshold below VLS, the high-side gate 4.75 V below VHV.
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
vgd vgd 0 {vgd_bench}
iref iref 0 10u
rref iref 0 100meg

* ENABLE AT 2 US, CODE 63 FROM 4 TO 10 US AND FROM 14 TO 18 US, DISABLE AT 20 US
* VOLTAGE MODE (CVM) FROM 21 TO 27 US WITH CODE 63 FROM 22 TO 26 US
ven ven 0 pwl(0 0 2u 0 2.001u {vdd} 20u {vdd} 20.001u 0)
ren ven en 2k
venhb enhb 0 pwl(0 {vgd_bench} 2u {vgd_bench} 2.001u 0 20u 0 20.001u {vgd_bench})
vcode code 0 pwl(0 0 4u 0 4.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0
+ 22u 0 22.001u {vdd} 26u {vdd} 26.001u 0)
vcvm vcvm 0 pwl(0 0 21u 0 21.001u {vdd} 27u {vdd} 27.001u 0)
rcvm vcvm cvm 2k
vgh2 gh2 0 {vhv-4.75}
vgh1 gh1 0 {vhv}
vls1 ls1h 0 pwl(0 0 3u 0 3.001u {vgd_bench} 19u {vgd_bench} 19.001u 0)
vls2 ls2h 0 0
vdump dumph 0 pwl(0 0 2u 0 2.001u {vgd_bench} 5u {vgd_bench} 5.001u 0 18u 0 18.001u {vgd_bench} 20u {vgd_bench} 20.001u 0)
vdish dish 0 pwl(0 {vgd_bench} 2u {vgd_bench} 2.001u 0 20.5u 0 20.501u {vgd_bench})

.include $ROOT/bench/include/electrode.spice

* CODE LINES, ALL FROM ONE EDGE
rt0 code THERM0 2k
rt1 code THERM1 2k
rt2 code THERM2 2k
rt3 code THERM3 2k
rt4 code THERM4 2k
rt5 code THERM5 2k
rt6 code THERM6 2k
rt7 code THERM7 2k
rt8 code THERM8 2k
rt9 code THERM9 2k
rt10 code THERM10 2k
rt11 code THERM11 2k
rt12 code THERM12 2k
rt13 code THERM13 2k
rt14 code THERM14 2k
rt15 code THERM15 2k
rt16 code THERM16 2k
rt17 code THERM17 2k
rt18 code THERM18 2k
rt19 code THERM19 2k
rt20 code THERM20 2k
rt21 code THERM21 2k
rt22 code THERM22 2k
rt23 code THERM23 2k
rt24 code THERM24 2k
rt25 code THERM25 2k
rt26 code THERM26 2k
rt27 code THERM27 2k
rt28 code THERM28 2k
rt29 code THERM29 2k
rt30 code THERM30 2k
rt31 code THERM31 2k
rt32 code THERM32 2k
rt33 code THERM33 2k
rt34 code THERM34 2k
rt35 code THERM35 2k
rt36 code THERM36 2k
rt37 code THERM37 2k
rt38 code THERM38 2k
rt39 code THERM39 2k
rt40 code THERM40 2k
rt41 code THERM41 2k
rt42 code THERM42 2k
rt43 code THERM43 2k
rt44 code THERM44 2k
rt45 code THERM45 2k
rt46 code THERM46 2k
rt47 code THERM47 2k
rt48 code THERM48 2k
rt49 code THERM49 2k
rt50 code THERM50 2k
rt51 code THERM51 2k
rt52 code THERM52 2k
rt53 code THERM53 2k
rt54 code THERM54 2k
rt55 code THERM55 2k
rt56 code THERM56 2k
rt57 code THERM57 2k
rt58 code THERM58 2k
rt59 code THERM59 2k
rt60 code THERM60 2k
rt61 code THERM61 2k
rt62 code THERM62 2k

xbridge vhv vls vgd 0 e1 e2 sn gh1 gh2 ls1h ls2h dumph dish enhb 0 0 hbridge
xcore vdd vls 0 iref sn en enhb g3 g3
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 cvm vref dac_sink

.control
set num_threads=1
option klu
tran 20n 30u
write core_stress.raw
.endc
.end
