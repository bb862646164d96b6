.subckt dac_sink VDD VLS VSS IREF SN EN ENHB BOUT G3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 CVM VREF
xbias VDD VSS EN IREF VBP VL VI VRET ENB CVM ENC CVMB dac_bias
xarray VDD VSS VL VBP IB D VRET ENC
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62  dac_array
xsink VSS VI D X1 X2 G3 SN VC1 ENHB ENB sink
xboost VLS VSS IB X1 X2 BOUT VC1 CVM booster
xvref VSS D CVMB VREF dac_vref

.ends dac_sink
