* dac_sink_vref: dac_sink in voltage mode (EN low, CVM high, ENHB high) at codes 1, 8, 32 and 63
* VREF against code x IREF/8 x R_REF = code x 7.8125 mV, and the current drawn from VDD.
* IREF is the ideal 10 uA of the current-mode benches, so VREF moves with the high_po sheet
* resistance at the res corners; the voltage-mode channel benches draw IREF from 1.2 V across
* a resistor of R_REF's type instead.

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vls vls 0 {vls}
iref iref 0 10u
rref iref 0 100meg
* sink_en low: EN at VSS, ENHB at the bench VGD, one threshold below VLS
ven en 0 0
venhb enhb 0 {vls-1.0}
* CVM HIGH FROM 2 TO 44 US; CODES 1, 8, 32 AND 63 FOR 10 US EACH FROM 2 US, EACH MEASURED OVER ITS LAST 3 US
vcvm vcvm 0 pwl(0 0 2u 0 2.001u {vdd} 44u {vdd} 44.001u 0)
rcvm vcvm cvm 2k

* CODE LINES: THERM k is high while the code exceeds k
vt0 t0 0 pwl(0 0 2u 0 2.001u {vdd} 42u {vdd} 42.001u 0)
rt0 t0 THERM0 2k
vt1 t1 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt1 t1 THERM1 2k
vt2 t2 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt2 t2 THERM2 2k
vt3 t3 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt3 t3 THERM3 2k
vt4 t4 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt4 t4 THERM4 2k
vt5 t5 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt5 t5 THERM5 2k
vt6 t6 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt6 t6 THERM6 2k
vt7 t7 0 pwl(0 0 12u 0 12.001u {vdd} 42u {vdd} 42.001u 0)
rt7 t7 THERM7 2k
vt8 t8 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt8 t8 THERM8 2k
vt9 t9 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt9 t9 THERM9 2k
vt10 t10 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt10 t10 THERM10 2k
vt11 t11 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt11 t11 THERM11 2k
vt12 t12 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt12 t12 THERM12 2k
vt13 t13 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt13 t13 THERM13 2k
vt14 t14 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt14 t14 THERM14 2k
vt15 t15 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt15 t15 THERM15 2k
vt16 t16 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt16 t16 THERM16 2k
vt17 t17 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt17 t17 THERM17 2k
vt18 t18 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt18 t18 THERM18 2k
vt19 t19 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt19 t19 THERM19 2k
vt20 t20 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt20 t20 THERM20 2k
vt21 t21 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt21 t21 THERM21 2k
vt22 t22 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt22 t22 THERM22 2k
vt23 t23 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt23 t23 THERM23 2k
vt24 t24 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt24 t24 THERM24 2k
vt25 t25 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt25 t25 THERM25 2k
vt26 t26 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt26 t26 THERM26 2k
vt27 t27 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt27 t27 THERM27 2k
vt28 t28 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt28 t28 THERM28 2k
vt29 t29 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt29 t29 THERM29 2k
vt30 t30 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt30 t30 THERM30 2k
vt31 t31 0 pwl(0 0 22u 0 22.001u {vdd} 42u {vdd} 42.001u 0)
rt31 t31 THERM31 2k
vt32 t32 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt32 t32 THERM32 2k
vt33 t33 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt33 t33 THERM33 2k
vt34 t34 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt34 t34 THERM34 2k
vt35 t35 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt35 t35 THERM35 2k
vt36 t36 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt36 t36 THERM36 2k
vt37 t37 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt37 t37 THERM37 2k
vt38 t38 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt38 t38 THERM38 2k
vt39 t39 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt39 t39 THERM39 2k
vt40 t40 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt40 t40 THERM40 2k
vt41 t41 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt41 t41 THERM41 2k
vt42 t42 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt42 t42 THERM42 2k
vt43 t43 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt43 t43 THERM43 2k
vt44 t44 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt44 t44 THERM44 2k
vt45 t45 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt45 t45 THERM45 2k
vt46 t46 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt46 t46 THERM46 2k
vt47 t47 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt47 t47 THERM47 2k
vt48 t48 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt48 t48 THERM48 2k
vt49 t49 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt49 t49 THERM49 2k
vt50 t50 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt50 t50 THERM50 2k
vt51 t51 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt51 t51 THERM51 2k
vt52 t52 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt52 t52 THERM52 2k
vt53 t53 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt53 t53 THERM53 2k
vt54 t54 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt54 t54 THERM54 2k
vt55 t55 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt55 t55 THERM55 2k
vt56 t56 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt56 t56 THERM56 2k
vt57 t57 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt57 t57 THERM57 2k
vt58 t58 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt58 t58 THERM58 2k
vt59 t59 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt59 t59 THERM59 2k
vt60 t60 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt60 t60 THERM60 2k
vt61 t61 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt61 t61 THERM61 2k
vt62 t62 0 pwl(0 0 32u 0 32.001u {vdd} 42u {vdd} 42.001u 0)
rt62 t62 THERM62 2k

xdut vdd vls 0 iref sn en enhb g3 g3
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 cvm vref dac_sink
* M3 is off in voltage mode; the sink node sits at a mid-range level.
vsn sn 0 2.0

.control
set num_threads=1
option klu
save v(vref) vdd#branch
tran 20n 48u
write dac_sink_vref.raw
meas tran vref1 avg v(vref) from=9u to=11.95u
meas tran idd1 avg vdd#branch from=9u to=11.95u
let vref1_mv = vref1 * 1000
let err1_mv = vref1_mv - 1 * 7.8125
let err1_pct = err1_mv / (1 * 7.8125) * 100
let idd1_ua = -idd1 * 1e6
echo "vref1_mv = $&vref1_mv"
echo "err1_mv = $&err1_mv"
echo "err1_pct = $&err1_pct"
echo "idd1_ua = $&idd1_ua"
meas tran vref8 avg v(vref) from=19u to=21.95u
meas tran idd8 avg vdd#branch from=19u to=21.95u
let vref8_mv = vref8 * 1000
let err8_mv = vref8_mv - 8 * 7.8125
let err8_pct = err8_mv / (8 * 7.8125) * 100
let idd8_ua = -idd8 * 1e6
echo "vref8_mv = $&vref8_mv"
echo "err8_mv = $&err8_mv"
echo "err8_pct = $&err8_pct"
echo "idd8_ua = $&idd8_ua"
meas tran vref32 avg v(vref) from=29u to=31.95u
meas tran idd32 avg vdd#branch from=29u to=31.95u
let vref32_mv = vref32 * 1000
let err32_mv = vref32_mv - 32 * 7.8125
let err32_pct = err32_mv / (32 * 7.8125) * 100
let idd32_ua = -idd32 * 1e6
echo "vref32_mv = $&vref32_mv"
echo "err32_mv = $&err32_mv"
echo "err32_pct = $&err32_pct"
echo "idd32_ua = $&idd32_ua"
meas tran vref63 avg v(vref) from=39u to=41.95u
meas tran idd63 avg vdd#branch from=39u to=41.95u
let vref63_mv = vref63 * 1000
let err63_mv = vref63_mv - 63 * 7.8125
let err63_pct = err63_mv / (63 * 7.8125) * 100
let idd63_ua = -idd63 * 1e6
echo "vref63_mv = $&vref63_mv"
echo "err63_mv = $&err63_mv"
echo "err63_pct = $&err63_pct"
echo "idd63_ua = $&idd63_ua"
* VREF at VSS through R_REF once CVM is low
meas tran vref_off avg v(vref) from=47u to=47.95u
let vref_off_mv = vref_off * 1000
echo "vref_off_mv = $&vref_off_mv"
.endc
.end
