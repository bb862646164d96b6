* codes: dac_sink current at every code with the sink node at 3 V, one operating point a code

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vls vls 0 {vls}
iref iref 0 10u
rref iref 0 100meg
ven ven 0 {vdd}
ren ven en 2k
venhb enhb 0 0
vsn sn 0 3

* CODE LINES
* Line k is high above code k, so a DC sweep of vcode from 0 to 63 steps through every code.
vcode code 0 0
bt0 t0 0 v={vdd}*(v(code) > 0.5)
rt0 t0 THERM0 2k
bt1 t1 0 v={vdd}*(v(code) > 1.5)
rt1 t1 THERM1 2k
bt2 t2 0 v={vdd}*(v(code) > 2.5)
rt2 t2 THERM2 2k
bt3 t3 0 v={vdd}*(v(code) > 3.5)
rt3 t3 THERM3 2k
bt4 t4 0 v={vdd}*(v(code) > 4.5)
rt4 t4 THERM4 2k
bt5 t5 0 v={vdd}*(v(code) > 5.5)
rt5 t5 THERM5 2k
bt6 t6 0 v={vdd}*(v(code) > 6.5)
rt6 t6 THERM6 2k
bt7 t7 0 v={vdd}*(v(code) > 7.5)
rt7 t7 THERM7 2k
bt8 t8 0 v={vdd}*(v(code) > 8.5)
rt8 t8 THERM8 2k
bt9 t9 0 v={vdd}*(v(code) > 9.5)
rt9 t9 THERM9 2k
bt10 t10 0 v={vdd}*(v(code) > 10.5)
rt10 t10 THERM10 2k
bt11 t11 0 v={vdd}*(v(code) > 11.5)
rt11 t11 THERM11 2k
bt12 t12 0 v={vdd}*(v(code) > 12.5)
rt12 t12 THERM12 2k
bt13 t13 0 v={vdd}*(v(code) > 13.5)
rt13 t13 THERM13 2k
bt14 t14 0 v={vdd}*(v(code) > 14.5)
rt14 t14 THERM14 2k
bt15 t15 0 v={vdd}*(v(code) > 15.5)
rt15 t15 THERM15 2k
bt16 t16 0 v={vdd}*(v(code) > 16.5)
rt16 t16 THERM16 2k
bt17 t17 0 v={vdd}*(v(code) > 17.5)
rt17 t17 THERM17 2k
bt18 t18 0 v={vdd}*(v(code) > 18.5)
rt18 t18 THERM18 2k
bt19 t19 0 v={vdd}*(v(code) > 19.5)
rt19 t19 THERM19 2k
bt20 t20 0 v={vdd}*(v(code) > 20.5)
rt20 t20 THERM20 2k
bt21 t21 0 v={vdd}*(v(code) > 21.5)
rt21 t21 THERM21 2k
bt22 t22 0 v={vdd}*(v(code) > 22.5)
rt22 t22 THERM22 2k
bt23 t23 0 v={vdd}*(v(code) > 23.5)
rt23 t23 THERM23 2k
bt24 t24 0 v={vdd}*(v(code) > 24.5)
rt24 t24 THERM24 2k
bt25 t25 0 v={vdd}*(v(code) > 25.5)
rt25 t25 THERM25 2k
bt26 t26 0 v={vdd}*(v(code) > 26.5)
rt26 t26 THERM26 2k
bt27 t27 0 v={vdd}*(v(code) > 27.5)
rt27 t27 THERM27 2k
bt28 t28 0 v={vdd}*(v(code) > 28.5)
rt28 t28 THERM28 2k
bt29 t29 0 v={vdd}*(v(code) > 29.5)
rt29 t29 THERM29 2k
bt30 t30 0 v={vdd}*(v(code) > 30.5)
rt30 t30 THERM30 2k
bt31 t31 0 v={vdd}*(v(code) > 31.5)
rt31 t31 THERM31 2k
bt32 t32 0 v={vdd}*(v(code) > 32.5)
rt32 t32 THERM32 2k
bt33 t33 0 v={vdd}*(v(code) > 33.5)
rt33 t33 THERM33 2k
bt34 t34 0 v={vdd}*(v(code) > 34.5)
rt34 t34 THERM34 2k
bt35 t35 0 v={vdd}*(v(code) > 35.5)
rt35 t35 THERM35 2k
bt36 t36 0 v={vdd}*(v(code) > 36.5)
rt36 t36 THERM36 2k
bt37 t37 0 v={vdd}*(v(code) > 37.5)
rt37 t37 THERM37 2k
bt38 t38 0 v={vdd}*(v(code) > 38.5)
rt38 t38 THERM38 2k
bt39 t39 0 v={vdd}*(v(code) > 39.5)
rt39 t39 THERM39 2k
bt40 t40 0 v={vdd}*(v(code) > 40.5)
rt40 t40 THERM40 2k
bt41 t41 0 v={vdd}*(v(code) > 41.5)
rt41 t41 THERM41 2k
bt42 t42 0 v={vdd}*(v(code) > 42.5)
rt42 t42 THERM42 2k
bt43 t43 0 v={vdd}*(v(code) > 43.5)
rt43 t43 THERM43 2k
bt44 t44 0 v={vdd}*(v(code) > 44.5)
rt44 t44 THERM44 2k
bt45 t45 0 v={vdd}*(v(code) > 45.5)
rt45 t45 THERM45 2k
bt46 t46 0 v={vdd}*(v(code) > 46.5)
rt46 t46 THERM46 2k
bt47 t47 0 v={vdd}*(v(code) > 47.5)
rt47 t47 THERM47 2k
bt48 t48 0 v={vdd}*(v(code) > 48.5)
rt48 t48 THERM48 2k
bt49 t49 0 v={vdd}*(v(code) > 49.5)
rt49 t49 THERM49 2k
bt50 t50 0 v={vdd}*(v(code) > 50.5)
rt50 t50 THERM50 2k
bt51 t51 0 v={vdd}*(v(code) > 51.5)
rt51 t51 THERM51 2k
bt52 t52 0 v={vdd}*(v(code) > 52.5)
rt52 t52 THERM52 2k
bt53 t53 0 v={vdd}*(v(code) > 53.5)
rt53 t53 THERM53 2k
bt54 t54 0 v={vdd}*(v(code) > 54.5)
rt54 t54 THERM54 2k
bt55 t55 0 v={vdd}*(v(code) > 55.5)
rt55 t55 THERM55 2k
bt56 t56 0 v={vdd}*(v(code) > 56.5)
rt56 t56 THERM56 2k
bt57 t57 0 v={vdd}*(v(code) > 57.5)
rt57 t57 THERM57 2k
bt58 t58 0 v={vdd}*(v(code) > 58.5)
rt58 t58 THERM58 2k
bt59 t59 0 v={vdd}*(v(code) > 59.5)
rt59 t59 THERM59 2k
bt60 t60 0 v={vdd}*(v(code) > 60.5)
rt60 t60 THERM60 2k
bt61 t61 0 v={vdd}*(v(code) > 61.5)
rt61 t61 THERM61 2k
bt62 t62 0 v={vdd}*(v(code) > 62.5)
rt62 t62 THERM62 2k

xdut vdd vls 0 iref sn en enhb g3 g3
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15
+ THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31
+ THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47
+ THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 0 vref_nc dac_sink

.control
set num_threads=1
option klu
save vsn#branch
dc vcode 0 63 1
write codes.raw vsn#branch
let isink = -vsn#branch
let i63_ua = isink[63] * 1e6
let i1_ua = isink[1] * 1e6
echo "i63_ua = $&i63_ua"
echo "i1_ua = $&i1_ua"
.endc
.end
