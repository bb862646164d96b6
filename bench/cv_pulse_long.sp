* cv_pulse_long: whole channel with the sequencer in voltage mode, one full-scale pulse of any width into any series resistance
.include $ROOT/netlist/hbridge.spice
.include $ROOT/netlist/wistim_channel.spice
.include $ROOT/build/save/cv_pulse_long.spice
.param width=127 resistance=3000
.csparam stop={150u+2*(width-50)*1u}

* SUPPLIES AND REFERENCE
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
.include $ROOT/bench/include/iref_poly.spice

* ELECTRODE MODEL
vel e1 eload 0
rs eload ecdl {resistance}
cdl ecdl e2 150n
rp ecdl e2 1meg

* CLOCK, RESET, TRIGGER AND MODE
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.201u {vdd})
vtrig trigger 0 pwl(0 0 5.3u 0 5.301u {vdd} 6.3u {vdd} 6.301u 0)
vmode mode 0 {vdd}

* WIDTH PINS
vwidth6 width6 0 {vdd*(floor(width/64)-2*floor(width/128))}
vwidth5 width5 0 {vdd*(floor(width/32)-2*floor(width/64))}
vwidth4 width4 0 {vdd*(floor(width/16)-2*floor(width/32))}
vwidth3 width3 0 {vdd*(floor(width/8)-2*floor(width/16))}
vwidth2 width2 0 {vdd*(floor(width/4)-2*floor(width/8))}
vwidth1 width1 0 {vdd*(floor(width/2)-2*floor(width/4))}
vwidth0 width0 0 {vdd*(width-2*floor(width/2))}

* SEQUENCER AND CHANNEL
* As bench/include/sequencer.spice, with the width pins from the sources above.
abridge_in [clk rst_n trigger mode width6 width5 width4 width3 width2 width1 width0]
+          [dclk drst_n dtrigger dmode dwidth6 dwidth5 dwidth4 dwidth3 dwidth2 dwidth1 dwidth0] bridge_in
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* SETTINGS: RAMP 1, CODE LIMITS 63 AND 63, GAP 10, DISCHARGE 20
ahigh high tie_high
alow low tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* SEQUENCER
adut [dclk drst_n dtrigger high
+     high high high high high high
+     high high high high high high
+     dwidth6 dwidth5 dwidth4 dwidth3 dwidth2 dwidth1 dwidth0
+     low high low high low
+     low low high low high low low
+     dmode]
+    [sink_en_d dump_d hs1_d hs2_d ls1_d ls2_d dis_d busy_d
+     code5_d code4_d code3_d code2_d code1_d code0_d
+     t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+     cv_en_d pass1_d pass2_d ret1_d ret2_d]
+    sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wistim_cosim.vvp"]

* OUTPUT BRIDGES, EACH WITH A SERIES RESISTOR LIKE A CELL OUTPUT
abridge_ctl [sink_en_d dump_d hs1_d hs2_d ls1_d ls2_d dis_d]
+           [sink_en_b dump_b hs1_b hs2_b ls1_b ls2_b dis_b] bridge_out
abridge_cv [cv_en_d pass1_d pass2_d ret1_d ret2_d] [cv_en_b pass1_b pass2_b ret1_b ret2_b] bridge_out
abridge_therm [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 ]
+             [tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rtherm0 tb0 therm0 2k
rtherm1 tb1 therm1 2k
rtherm2 tb2 therm2 2k
rtherm3 tb3 therm3 2k
rtherm4 tb4 therm4 2k
rtherm5 tb5 therm5 2k
rtherm6 tb6 therm6 2k
rtherm7 tb7 therm7 2k
rtherm8 tb8 therm8 2k
rtherm9 tb9 therm9 2k
rtherm10 tb10 therm10 2k
rtherm11 tb11 therm11 2k
rtherm12 tb12 therm12 2k
rtherm13 tb13 therm13 2k
rtherm14 tb14 therm14 2k
rtherm15 tb15 therm15 2k
rtherm16 tb16 therm16 2k
rtherm17 tb17 therm17 2k
rtherm18 tb18 therm18 2k
rtherm19 tb19 therm19 2k
rtherm20 tb20 therm20 2k
rtherm21 tb21 therm21 2k
rtherm22 tb22 therm22 2k
rtherm23 tb23 therm23 2k
rtherm24 tb24 therm24 2k
rtherm25 tb25 therm25 2k
rtherm26 tb26 therm26 2k
rtherm27 tb27 therm27 2k
rtherm28 tb28 therm28 2k
rtherm29 tb29 therm29 2k
rtherm30 tb30 therm30 2k
rtherm31 tb31 therm31 2k
rtherm32 tb32 therm32 2k
rtherm33 tb33 therm33 2k
rtherm34 tb34 therm34 2k
rtherm35 tb35 therm35 2k
rtherm36 tb36 therm36 2k
rtherm37 tb37 therm37 2k
rtherm38 tb38 therm38 2k
rtherm39 tb39 therm39 2k
rtherm40 tb40 therm40 2k
rtherm41 tb41 therm41 2k
rtherm42 tb42 therm42 2k
rtherm43 tb43 therm43 2k
rtherm44 tb44 therm44 2k
rtherm45 tb45 therm45 2k
rtherm46 tb46 therm46 2k
rtherm47 tb47 therm47 2k
rtherm48 tb48 therm48 2k
rtherm49 tb49 therm49 2k
rtherm50 tb50 therm50 2k
rtherm51 tb51 therm51 2k
rtherm52 tb52 therm52 2k
rtherm53 tb53 therm53 2k
rtherm54 tb54 therm54 2k
rtherm55 tb55 therm55 2k
rtherm56 tb56 therm56 2k
rtherm57 tb57 therm57 2k
rtherm58 tb58 therm58 2k
rtherm59 tb59 therm59 2k
rtherm60 tb60 therm60 2k
rtherm61 tb61 therm61 2k
rtherm62 tb62 therm62 2k
rcv_en cv_en_b cv_en 2k
rpass1 pass1_b pass1 2k
rpass2 pass2_b pass2 2k
rret1 ret1_b ret1 2k
rret2 ret2_b ret2 2k

* CHANNEL
xdut vhv vls vdd 0 iref e1 e2 sink_en dump hs1 hs2 ls1 ls2 dis cv_en pass1 pass2 ret1 ret2
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62  wistim_channel

* CONTROL LINES TO THE CHANNEL
rsink_en sink_en_b sink_en 2k
rdump dump_b dump 2k
rhs1 hs1_b hs1 2k
rhs2 hs2_b hs2 2k
rls1 ls1_b ls1 2k
rls2 ls2_b ls2 2k
rdis dis_b dis 2k

* Gear integration, as in the voltage-mode pulse bench.
.control
set num_threads=1
option klu
option method=gear
tran 50n $&stop
write cv_pulse_long.raw
.endc
.end
