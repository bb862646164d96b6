* FULL-SCALE CODE LINES
* Every line rises with sink_en at the start of the warm-up, through 2 kOhm like a cell output.
vcode code_b 0 pwl(0 0 7.5u 0 7.501u {vdd})
rtherm0 code_b therm0 2k
rtherm1 code_b therm1 2k
rtherm2 code_b therm2 2k
rtherm3 code_b therm3 2k
rtherm4 code_b therm4 2k
rtherm5 code_b therm5 2k
rtherm6 code_b therm6 2k
rtherm7 code_b therm7 2k
rtherm8 code_b therm8 2k
rtherm9 code_b therm9 2k
rtherm10 code_b therm10 2k
rtherm11 code_b therm11 2k
rtherm12 code_b therm12 2k
rtherm13 code_b therm13 2k
rtherm14 code_b therm14 2k
rtherm15 code_b therm15 2k
rtherm16 code_b therm16 2k
rtherm17 code_b therm17 2k
rtherm18 code_b therm18 2k
rtherm19 code_b therm19 2k
rtherm20 code_b therm20 2k
rtherm21 code_b therm21 2k
rtherm22 code_b therm22 2k
rtherm23 code_b therm23 2k
rtherm24 code_b therm24 2k
rtherm25 code_b therm25 2k
rtherm26 code_b therm26 2k
rtherm27 code_b therm27 2k
rtherm28 code_b therm28 2k
rtherm29 code_b therm29 2k
rtherm30 code_b therm30 2k
rtherm31 code_b therm31 2k
rtherm32 code_b therm32 2k
rtherm33 code_b therm33 2k
rtherm34 code_b therm34 2k
rtherm35 code_b therm35 2k
rtherm36 code_b therm36 2k
rtherm37 code_b therm37 2k
rtherm38 code_b therm38 2k
rtherm39 code_b therm39 2k
rtherm40 code_b therm40 2k
rtherm41 code_b therm41 2k
rtherm42 code_b therm42 2k
rtherm43 code_b therm43 2k
rtherm44 code_b therm44 2k
rtherm45 code_b therm45 2k
rtherm46 code_b therm46 2k
rtherm47 code_b therm47 2k
rtherm48 code_b therm48 2k
rtherm49 code_b therm49 2k
rtherm50 code_b therm50 2k
rtherm51 code_b therm51 2k
rtherm52 code_b therm52 2k
rtherm53 code_b therm53 2k
rtherm54 code_b therm54 2k
rtherm55 code_b therm55 2k
rtherm56 code_b therm56 2k
rtherm57 code_b therm57 2k
rtherm58 code_b therm58 2k
rtherm59 code_b therm59 2k
rtherm60 code_b therm60 2k
rtherm61 code_b therm61 2k
rtherm62 code_b therm62 2k
