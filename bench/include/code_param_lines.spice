* CODE LINES FROM PARAMETER code
* Line k rises at the start of the warm-up where code > k, through 2 kOhm like a cell output.
vt0 tb0 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>0)})
rt0 tb0 therm0 2k
vt1 tb1 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>1)})
rt1 tb1 therm1 2k
vt2 tb2 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>2)})
rt2 tb2 therm2 2k
vt3 tb3 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>3)})
rt3 tb3 therm3 2k
vt4 tb4 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>4)})
rt4 tb4 therm4 2k
vt5 tb5 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>5)})
rt5 tb5 therm5 2k
vt6 tb6 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>6)})
rt6 tb6 therm6 2k
vt7 tb7 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>7)})
rt7 tb7 therm7 2k
vt8 tb8 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>8)})
rt8 tb8 therm8 2k
vt9 tb9 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>9)})
rt9 tb9 therm9 2k
vt10 tb10 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>10)})
rt10 tb10 therm10 2k
vt11 tb11 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>11)})
rt11 tb11 therm11 2k
vt12 tb12 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>12)})
rt12 tb12 therm12 2k
vt13 tb13 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>13)})
rt13 tb13 therm13 2k
vt14 tb14 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>14)})
rt14 tb14 therm14 2k
vt15 tb15 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>15)})
rt15 tb15 therm15 2k
vt16 tb16 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>16)})
rt16 tb16 therm16 2k
vt17 tb17 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>17)})
rt17 tb17 therm17 2k
vt18 tb18 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>18)})
rt18 tb18 therm18 2k
vt19 tb19 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>19)})
rt19 tb19 therm19 2k
vt20 tb20 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>20)})
rt20 tb20 therm20 2k
vt21 tb21 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>21)})
rt21 tb21 therm21 2k
vt22 tb22 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>22)})
rt22 tb22 therm22 2k
vt23 tb23 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>23)})
rt23 tb23 therm23 2k
vt24 tb24 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>24)})
rt24 tb24 therm24 2k
vt25 tb25 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>25)})
rt25 tb25 therm25 2k
vt26 tb26 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>26)})
rt26 tb26 therm26 2k
vt27 tb27 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>27)})
rt27 tb27 therm27 2k
vt28 tb28 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>28)})
rt28 tb28 therm28 2k
vt29 tb29 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>29)})
rt29 tb29 therm29 2k
vt30 tb30 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>30)})
rt30 tb30 therm30 2k
vt31 tb31 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>31)})
rt31 tb31 therm31 2k
vt32 tb32 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>32)})
rt32 tb32 therm32 2k
vt33 tb33 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>33)})
rt33 tb33 therm33 2k
vt34 tb34 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>34)})
rt34 tb34 therm34 2k
vt35 tb35 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>35)})
rt35 tb35 therm35 2k
vt36 tb36 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>36)})
rt36 tb36 therm36 2k
vt37 tb37 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>37)})
rt37 tb37 therm37 2k
vt38 tb38 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>38)})
rt38 tb38 therm38 2k
vt39 tb39 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>39)})
rt39 tb39 therm39 2k
vt40 tb40 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>40)})
rt40 tb40 therm40 2k
vt41 tb41 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>41)})
rt41 tb41 therm41 2k
vt42 tb42 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>42)})
rt42 tb42 therm42 2k
vt43 tb43 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>43)})
rt43 tb43 therm43 2k
vt44 tb44 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>44)})
rt44 tb44 therm44 2k
vt45 tb45 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>45)})
rt45 tb45 therm45 2k
vt46 tb46 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>46)})
rt46 tb46 therm46 2k
vt47 tb47 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>47)})
rt47 tb47 therm47 2k
vt48 tb48 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>48)})
rt48 tb48 therm48 2k
vt49 tb49 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>49)})
rt49 tb49 therm49 2k
vt50 tb50 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>50)})
rt50 tb50 therm50 2k
vt51 tb51 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>51)})
rt51 tb51 therm51 2k
vt52 tb52 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>52)})
rt52 tb52 therm52 2k
vt53 tb53 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>53)})
rt53 tb53 therm53 2k
vt54 tb54 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>54)})
rt54 tb54 therm54 2k
vt55 tb55 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>55)})
rt55 tb55 therm55 2k
vt56 tb56 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>56)})
rt56 tb56 therm56 2k
vt57 tb57 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>57)})
rt57 tb57 therm57 2k
vt58 tb58 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>58)})
rt58 tb58 therm58 2k
vt59 tb59 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>59)})
rt59 tb59 therm59 2k
vt60 tb60 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>60)})
rt60 tb60 therm60 2k
vt61 tb61 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>61)})
rt61 tb61 therm61 2k
vt62 tb62 0 pwl(0 0 7.5u 0 7.501u {vdd*(code>62)})
rt62 tb62 therm62 2k
