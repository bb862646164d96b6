.subckt dac_sink VDD VLS VSS IREF SN EN ENHB THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 
xbias VDD VSS EN IREF VBP VL VI VRET ENB dac_bias
xarray VDD VSS VL VBP IB D VRET EN
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62  dac_array
xsink VSS VI D X1 X2 G3 SN VC1 ENHB sink
xboost VLS VSS IB X1 X2 G3 VC1 booster

* ESTIMATED WIRE LOADS
* Lengths from the floorplan of the array (about 90 x 110 um) and the mirror beside it.
cwd D VSS 120f
cwbp VBP VSS 120f
cwret VRET VSS 100f
cwvl VL VSS 150f
cwx1 X1 VSS 20f
cwx2 X2 VSS 60f
cwg3 G3 VSS 30f
cwsn SN VSS 80f
cwib IB VSS 40f
cwvc1 VC1 VSS 20f
cwt0 THERM0 VSS 8f
cwt1 THERM1 VSS 8f
cwt2 THERM2 VSS 8f
cwt3 THERM3 VSS 8f
cwt4 THERM4 VSS 8f
cwt5 THERM5 VSS 8f
cwt6 THERM6 VSS 8f
cwt7 THERM7 VSS 8f
cwt8 THERM8 VSS 8f
cwt9 THERM9 VSS 8f
cwt10 THERM10 VSS 8f
cwt11 THERM11 VSS 8f
cwt12 THERM12 VSS 8f
cwt13 THERM13 VSS 8f
cwt14 THERM14 VSS 8f
cwt15 THERM15 VSS 8f
cwt16 THERM16 VSS 8f
cwt17 THERM17 VSS 8f
cwt18 THERM18 VSS 8f
cwt19 THERM19 VSS 8f
cwt20 THERM20 VSS 8f
cwt21 THERM21 VSS 8f
cwt22 THERM22 VSS 8f
cwt23 THERM23 VSS 8f
cwt24 THERM24 VSS 8f
cwt25 THERM25 VSS 8f
cwt26 THERM26 VSS 8f
cwt27 THERM27 VSS 8f
cwt28 THERM28 VSS 8f
cwt29 THERM29 VSS 8f
cwt30 THERM30 VSS 8f
cwt31 THERM31 VSS 8f
cwt32 THERM32 VSS 8f
cwt33 THERM33 VSS 8f
cwt34 THERM34 VSS 8f
cwt35 THERM35 VSS 8f
cwt36 THERM36 VSS 8f
cwt37 THERM37 VSS 8f
cwt38 THERM38 VSS 8f
cwt39 THERM39 VSS 8f
cwt40 THERM40 VSS 8f
cwt41 THERM41 VSS 8f
cwt42 THERM42 VSS 8f
cwt43 THERM43 VSS 8f
cwt44 THERM44 VSS 8f
cwt45 THERM45 VSS 8f
cwt46 THERM46 VSS 8f
cwt47 THERM47 VSS 8f
cwt48 THERM48 VSS 8f
cwt49 THERM49 VSS 8f
cwt50 THERM50 VSS 8f
cwt51 THERM51 VSS 8f
cwt52 THERM52 VSS 8f
cwt53 THERM53 VSS 8f
cwt54 THERM54 VSS 8f
cwt55 THERM55 VSS 8f
cwt56 THERM56 VSS 8f
cwt57 THERM57 VSS 8f
cwt58 THERM58 VSS 8f
cwt59 THERM59 VSS 8f
cwt60 THERM60 VSS 8f
cwt61 THERM61 VSS 8f
cwt62 THERM62 VSS 8f
.ends dac_sink
