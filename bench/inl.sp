* inl: dac_sink through one high-side and one low-side switch into the electrode model, 64 codes of 2 us
.include $ROOT/netlist/hbridge.spice
.param tstart=4u vgd_bench={vls-1.0}

* SUPPLIES AND REFERENCE
* The switch gates come from bench levels here: VGD one threshold below VLS, the high-side gate 4.75 V below VHV.
vhv vhv 0 9.5
vls vls 0 {vls}
vdd vdd 0 {vdd}
vgd vgd 0 {vgd_bench}
iref iref 0 10u
rref iref 0 100meg
ven ven 0 {vdd}
ren ven en 2k
venhb enhb 0 0
vgh2 gh2 0 {9.5-4.75}
vgh1 gh1 0 9.5
vls1 ls1h 0 {vgd_bench}
vls2 ls2h 0 0
vdump dumph 0 pwl(0 {vgd_bench} {tstart} {vgd_bench} {tstart+1n} 0)
vdish dish 0 0

.include $ROOT/bench/include/electrode.spice

* CODE LINES: CODE K FROM TSTART + K * 2 US
rt0 t0 THERM0 2k
vt0 t0 0 pwl(0 0 {tstart+(0+1)*2u} 0 {tstart+(0+1)*2u+1n} {vdd})
rt1 t1 THERM1 2k
vt1 t1 0 pwl(0 0 {tstart+(1+1)*2u} 0 {tstart+(1+1)*2u+1n} {vdd})
rt2 t2 THERM2 2k
vt2 t2 0 pwl(0 0 {tstart+(2+1)*2u} 0 {tstart+(2+1)*2u+1n} {vdd})
rt3 t3 THERM3 2k
vt3 t3 0 pwl(0 0 {tstart+(3+1)*2u} 0 {tstart+(3+1)*2u+1n} {vdd})
rt4 t4 THERM4 2k
vt4 t4 0 pwl(0 0 {tstart+(4+1)*2u} 0 {tstart+(4+1)*2u+1n} {vdd})
rt5 t5 THERM5 2k
vt5 t5 0 pwl(0 0 {tstart+(5+1)*2u} 0 {tstart+(5+1)*2u+1n} {vdd})
rt6 t6 THERM6 2k
vt6 t6 0 pwl(0 0 {tstart+(6+1)*2u} 0 {tstart+(6+1)*2u+1n} {vdd})
rt7 t7 THERM7 2k
vt7 t7 0 pwl(0 0 {tstart+(7+1)*2u} 0 {tstart+(7+1)*2u+1n} {vdd})
rt8 t8 THERM8 2k
vt8 t8 0 pwl(0 0 {tstart+(8+1)*2u} 0 {tstart+(8+1)*2u+1n} {vdd})
rt9 t9 THERM9 2k
vt9 t9 0 pwl(0 0 {tstart+(9+1)*2u} 0 {tstart+(9+1)*2u+1n} {vdd})
rt10 t10 THERM10 2k
vt10 t10 0 pwl(0 0 {tstart+(10+1)*2u} 0 {tstart+(10+1)*2u+1n} {vdd})
rt11 t11 THERM11 2k
vt11 t11 0 pwl(0 0 {tstart+(11+1)*2u} 0 {tstart+(11+1)*2u+1n} {vdd})
rt12 t12 THERM12 2k
vt12 t12 0 pwl(0 0 {tstart+(12+1)*2u} 0 {tstart+(12+1)*2u+1n} {vdd})
rt13 t13 THERM13 2k
vt13 t13 0 pwl(0 0 {tstart+(13+1)*2u} 0 {tstart+(13+1)*2u+1n} {vdd})
rt14 t14 THERM14 2k
vt14 t14 0 pwl(0 0 {tstart+(14+1)*2u} 0 {tstart+(14+1)*2u+1n} {vdd})
rt15 t15 THERM15 2k
vt15 t15 0 pwl(0 0 {tstart+(15+1)*2u} 0 {tstart+(15+1)*2u+1n} {vdd})
rt16 t16 THERM16 2k
vt16 t16 0 pwl(0 0 {tstart+(16+1)*2u} 0 {tstart+(16+1)*2u+1n} {vdd})
rt17 t17 THERM17 2k
vt17 t17 0 pwl(0 0 {tstart+(17+1)*2u} 0 {tstart+(17+1)*2u+1n} {vdd})
rt18 t18 THERM18 2k
vt18 t18 0 pwl(0 0 {tstart+(18+1)*2u} 0 {tstart+(18+1)*2u+1n} {vdd})
rt19 t19 THERM19 2k
vt19 t19 0 pwl(0 0 {tstart+(19+1)*2u} 0 {tstart+(19+1)*2u+1n} {vdd})
rt20 t20 THERM20 2k
vt20 t20 0 pwl(0 0 {tstart+(20+1)*2u} 0 {tstart+(20+1)*2u+1n} {vdd})
rt21 t21 THERM21 2k
vt21 t21 0 pwl(0 0 {tstart+(21+1)*2u} 0 {tstart+(21+1)*2u+1n} {vdd})
rt22 t22 THERM22 2k
vt22 t22 0 pwl(0 0 {tstart+(22+1)*2u} 0 {tstart+(22+1)*2u+1n} {vdd})
rt23 t23 THERM23 2k
vt23 t23 0 pwl(0 0 {tstart+(23+1)*2u} 0 {tstart+(23+1)*2u+1n} {vdd})
rt24 t24 THERM24 2k
vt24 t24 0 pwl(0 0 {tstart+(24+1)*2u} 0 {tstart+(24+1)*2u+1n} {vdd})
rt25 t25 THERM25 2k
vt25 t25 0 pwl(0 0 {tstart+(25+1)*2u} 0 {tstart+(25+1)*2u+1n} {vdd})
rt26 t26 THERM26 2k
vt26 t26 0 pwl(0 0 {tstart+(26+1)*2u} 0 {tstart+(26+1)*2u+1n} {vdd})
rt27 t27 THERM27 2k
vt27 t27 0 pwl(0 0 {tstart+(27+1)*2u} 0 {tstart+(27+1)*2u+1n} {vdd})
rt28 t28 THERM28 2k
vt28 t28 0 pwl(0 0 {tstart+(28+1)*2u} 0 {tstart+(28+1)*2u+1n} {vdd})
rt29 t29 THERM29 2k
vt29 t29 0 pwl(0 0 {tstart+(29+1)*2u} 0 {tstart+(29+1)*2u+1n} {vdd})
rt30 t30 THERM30 2k
vt30 t30 0 pwl(0 0 {tstart+(30+1)*2u} 0 {tstart+(30+1)*2u+1n} {vdd})
rt31 t31 THERM31 2k
vt31 t31 0 pwl(0 0 {tstart+(31+1)*2u} 0 {tstart+(31+1)*2u+1n} {vdd})
rt32 t32 THERM32 2k
vt32 t32 0 pwl(0 0 {tstart+(32+1)*2u} 0 {tstart+(32+1)*2u+1n} {vdd})
rt33 t33 THERM33 2k
vt33 t33 0 pwl(0 0 {tstart+(33+1)*2u} 0 {tstart+(33+1)*2u+1n} {vdd})
rt34 t34 THERM34 2k
vt34 t34 0 pwl(0 0 {tstart+(34+1)*2u} 0 {tstart+(34+1)*2u+1n} {vdd})
rt35 t35 THERM35 2k
vt35 t35 0 pwl(0 0 {tstart+(35+1)*2u} 0 {tstart+(35+1)*2u+1n} {vdd})
rt36 t36 THERM36 2k
vt36 t36 0 pwl(0 0 {tstart+(36+1)*2u} 0 {tstart+(36+1)*2u+1n} {vdd})
rt37 t37 THERM37 2k
vt37 t37 0 pwl(0 0 {tstart+(37+1)*2u} 0 {tstart+(37+1)*2u+1n} {vdd})
rt38 t38 THERM38 2k
vt38 t38 0 pwl(0 0 {tstart+(38+1)*2u} 0 {tstart+(38+1)*2u+1n} {vdd})
rt39 t39 THERM39 2k
vt39 t39 0 pwl(0 0 {tstart+(39+1)*2u} 0 {tstart+(39+1)*2u+1n} {vdd})
rt40 t40 THERM40 2k
vt40 t40 0 pwl(0 0 {tstart+(40+1)*2u} 0 {tstart+(40+1)*2u+1n} {vdd})
rt41 t41 THERM41 2k
vt41 t41 0 pwl(0 0 {tstart+(41+1)*2u} 0 {tstart+(41+1)*2u+1n} {vdd})
rt42 t42 THERM42 2k
vt42 t42 0 pwl(0 0 {tstart+(42+1)*2u} 0 {tstart+(42+1)*2u+1n} {vdd})
rt43 t43 THERM43 2k
vt43 t43 0 pwl(0 0 {tstart+(43+1)*2u} 0 {tstart+(43+1)*2u+1n} {vdd})
rt44 t44 THERM44 2k
vt44 t44 0 pwl(0 0 {tstart+(44+1)*2u} 0 {tstart+(44+1)*2u+1n} {vdd})
rt45 t45 THERM45 2k
vt45 t45 0 pwl(0 0 {tstart+(45+1)*2u} 0 {tstart+(45+1)*2u+1n} {vdd})
rt46 t46 THERM46 2k
vt46 t46 0 pwl(0 0 {tstart+(46+1)*2u} 0 {tstart+(46+1)*2u+1n} {vdd})
rt47 t47 THERM47 2k
vt47 t47 0 pwl(0 0 {tstart+(47+1)*2u} 0 {tstart+(47+1)*2u+1n} {vdd})
rt48 t48 THERM48 2k
vt48 t48 0 pwl(0 0 {tstart+(48+1)*2u} 0 {tstart+(48+1)*2u+1n} {vdd})
rt49 t49 THERM49 2k
vt49 t49 0 pwl(0 0 {tstart+(49+1)*2u} 0 {tstart+(49+1)*2u+1n} {vdd})
rt50 t50 THERM50 2k
vt50 t50 0 pwl(0 0 {tstart+(50+1)*2u} 0 {tstart+(50+1)*2u+1n} {vdd})
rt51 t51 THERM51 2k
vt51 t51 0 pwl(0 0 {tstart+(51+1)*2u} 0 {tstart+(51+1)*2u+1n} {vdd})
rt52 t52 THERM52 2k
vt52 t52 0 pwl(0 0 {tstart+(52+1)*2u} 0 {tstart+(52+1)*2u+1n} {vdd})
rt53 t53 THERM53 2k
vt53 t53 0 pwl(0 0 {tstart+(53+1)*2u} 0 {tstart+(53+1)*2u+1n} {vdd})
rt54 t54 THERM54 2k
vt54 t54 0 pwl(0 0 {tstart+(54+1)*2u} 0 {tstart+(54+1)*2u+1n} {vdd})
rt55 t55 THERM55 2k
vt55 t55 0 pwl(0 0 {tstart+(55+1)*2u} 0 {tstart+(55+1)*2u+1n} {vdd})
rt56 t56 THERM56 2k
vt56 t56 0 pwl(0 0 {tstart+(56+1)*2u} 0 {tstart+(56+1)*2u+1n} {vdd})
rt57 t57 THERM57 2k
vt57 t57 0 pwl(0 0 {tstart+(57+1)*2u} 0 {tstart+(57+1)*2u+1n} {vdd})
rt58 t58 THERM58 2k
vt58 t58 0 pwl(0 0 {tstart+(58+1)*2u} 0 {tstart+(58+1)*2u+1n} {vdd})
rt59 t59 THERM59 2k
vt59 t59 0 pwl(0 0 {tstart+(59+1)*2u} 0 {tstart+(59+1)*2u+1n} {vdd})
rt60 t60 THERM60 2k
vt60 t60 0 pwl(0 0 {tstart+(60+1)*2u} 0 {tstart+(60+1)*2u+1n} {vdd})
rt61 t61 THERM61 2k
vt61 t61 0 pwl(0 0 {tstart+(61+1)*2u} 0 {tstart+(61+1)*2u+1n} {vdd})
rt62 t62 THERM62 2k
vt62 t62 0 pwl(0 0 {tstart+(62+1)*2u} 0 {tstart+(62+1)*2u+1n} {vdd})

xbridge vhv vls vgd 0 e1 e2 sn gh1 gh2 ls1h ls2h dumph dish enhb 0 0 hbridge
xcore vdd vls 0 iref sn en enhb g3 g3
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 0 vref_nc dac_sink

.control
set num_threads=1
option klu
save vel#branch v(e1) v(e2) v(sn)
tran 50n 132u
write inl.raw vel#branch v(e1) v(e2) v(sn)
.endc
.end
