* knee: dac_sink full-scale current for a sink node falling from 1.2 V to 0 V
.param code=63

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vls vls 0 {vls}
iref iref 0 10u
rref iref 0 100meg
ven ven 0 {vdd}
ren ven en 2k
venhb enhb 0 0
* A slow ramp stands in for a DC sweep, as in the compliance deck. It falls at 10 mV/us.
vsn sn 0 pwl(0 1.2 20u 1.2 140u 0)

* CODE LINES
rt0 t0 THERM0 2k
vt0 t0 0 {vdd*(code>0)}
rt1 t1 THERM1 2k
vt1 t1 0 {vdd*(code>1)}
rt2 t2 THERM2 2k
vt2 t2 0 {vdd*(code>2)}
rt3 t3 THERM3 2k
vt3 t3 0 {vdd*(code>3)}
rt4 t4 THERM4 2k
vt4 t4 0 {vdd*(code>4)}
rt5 t5 THERM5 2k
vt5 t5 0 {vdd*(code>5)}
rt6 t6 THERM6 2k
vt6 t6 0 {vdd*(code>6)}
rt7 t7 THERM7 2k
vt7 t7 0 {vdd*(code>7)}
rt8 t8 THERM8 2k
vt8 t8 0 {vdd*(code>8)}
rt9 t9 THERM9 2k
vt9 t9 0 {vdd*(code>9)}
rt10 t10 THERM10 2k
vt10 t10 0 {vdd*(code>10)}
rt11 t11 THERM11 2k
vt11 t11 0 {vdd*(code>11)}
rt12 t12 THERM12 2k
vt12 t12 0 {vdd*(code>12)}
rt13 t13 THERM13 2k
vt13 t13 0 {vdd*(code>13)}
rt14 t14 THERM14 2k
vt14 t14 0 {vdd*(code>14)}
rt15 t15 THERM15 2k
vt15 t15 0 {vdd*(code>15)}
rt16 t16 THERM16 2k
vt16 t16 0 {vdd*(code>16)}
rt17 t17 THERM17 2k
vt17 t17 0 {vdd*(code>17)}
rt18 t18 THERM18 2k
vt18 t18 0 {vdd*(code>18)}
rt19 t19 THERM19 2k
vt19 t19 0 {vdd*(code>19)}
rt20 t20 THERM20 2k
vt20 t20 0 {vdd*(code>20)}
rt21 t21 THERM21 2k
vt21 t21 0 {vdd*(code>21)}
rt22 t22 THERM22 2k
vt22 t22 0 {vdd*(code>22)}
rt23 t23 THERM23 2k
vt23 t23 0 {vdd*(code>23)}
rt24 t24 THERM24 2k
vt24 t24 0 {vdd*(code>24)}
rt25 t25 THERM25 2k
vt25 t25 0 {vdd*(code>25)}
rt26 t26 THERM26 2k
vt26 t26 0 {vdd*(code>26)}
rt27 t27 THERM27 2k
vt27 t27 0 {vdd*(code>27)}
rt28 t28 THERM28 2k
vt28 t28 0 {vdd*(code>28)}
rt29 t29 THERM29 2k
vt29 t29 0 {vdd*(code>29)}
rt30 t30 THERM30 2k
vt30 t30 0 {vdd*(code>30)}
rt31 t31 THERM31 2k
vt31 t31 0 {vdd*(code>31)}
rt32 t32 THERM32 2k
vt32 t32 0 {vdd*(code>32)}
rt33 t33 THERM33 2k
vt33 t33 0 {vdd*(code>33)}
rt34 t34 THERM34 2k
vt34 t34 0 {vdd*(code>34)}
rt35 t35 THERM35 2k
vt35 t35 0 {vdd*(code>35)}
rt36 t36 THERM36 2k
vt36 t36 0 {vdd*(code>36)}
rt37 t37 THERM37 2k
vt37 t37 0 {vdd*(code>37)}
rt38 t38 THERM38 2k
vt38 t38 0 {vdd*(code>38)}
rt39 t39 THERM39 2k
vt39 t39 0 {vdd*(code>39)}
rt40 t40 THERM40 2k
vt40 t40 0 {vdd*(code>40)}
rt41 t41 THERM41 2k
vt41 t41 0 {vdd*(code>41)}
rt42 t42 THERM42 2k
vt42 t42 0 {vdd*(code>42)}
rt43 t43 THERM43 2k
vt43 t43 0 {vdd*(code>43)}
rt44 t44 THERM44 2k
vt44 t44 0 {vdd*(code>44)}
rt45 t45 THERM45 2k
vt45 t45 0 {vdd*(code>45)}
rt46 t46 THERM46 2k
vt46 t46 0 {vdd*(code>46)}
rt47 t47 THERM47 2k
vt47 t47 0 {vdd*(code>47)}
rt48 t48 THERM48 2k
vt48 t48 0 {vdd*(code>48)}
rt49 t49 THERM49 2k
vt49 t49 0 {vdd*(code>49)}
rt50 t50 THERM50 2k
vt50 t50 0 {vdd*(code>50)}
rt51 t51 THERM51 2k
vt51 t51 0 {vdd*(code>51)}
rt52 t52 THERM52 2k
vt52 t52 0 {vdd*(code>52)}
rt53 t53 THERM53 2k
vt53 t53 0 {vdd*(code>53)}
rt54 t54 THERM54 2k
vt54 t54 0 {vdd*(code>54)}
rt55 t55 THERM55 2k
vt55 t55 0 {vdd*(code>55)}
rt56 t56 THERM56 2k
vt56 t56 0 {vdd*(code>56)}
rt57 t57 THERM57 2k
vt57 t57 0 {vdd*(code>57)}
rt58 t58 THERM58 2k
vt58 t58 0 {vdd*(code>58)}
rt59 t59 THERM59 2k
vt59 t59 0 {vdd*(code>59)}
rt60 t60 THERM60 2k
vt60 t60 0 {vdd*(code>60)}
rt61 t61 THERM61 2k
vt61 t61 0 {vdd*(code>61)}
rt62 t62 THERM62 2k
vt62 t62 0 {vdd*(code>62)}

xdut vdd vls 0 iref sn en enhb g3 g3
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 0 vref_nc dac_sink

.control
set num_threads=1
option klu
save v(sn) vsn#branch
tran 0.5u 140u 20u
write knee.raw v(sn) vsn#branch
let isink = -vsn#branch
let ifull = isink[0]
let ifull_ua = ifull * 1e6
meas tran i_100mv find vsn#branch when v(sn)=0.1
let ratio_100mv = -i_100mv / ifull
echo "ifull_ua = $&ifull_ua"
echo "ratio_100mv = $&ratio_100mv"
.endc
.end
