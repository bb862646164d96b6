* CONTROL LINES OF ONE VOLTAGE-MODE PULSE, ANODIC PHASE CUT SHORT
* The sequencer's voltage-mode edges at width 50 and gap 10, each line through 2 kOhm like a cell output.
* The pass device closes one cycle before its return switch and opens one cycle before it.
* The cathodic phase keeps its 50 us, so the anodic phase starts from the same Cdl voltage as in a whole
* pulse; the anodic phase is cut to 6 us, because the amplitude is read 5 us into it.
vcv_en cv_en_b 0 pwl(0 0 7.5u 0 7.501u {vdd} 78.5u {vdd} 78.501u 0)
rcv_en cv_en_b cv_en 2k
vpass2 pass2_b 0 pwl(0 0 9.5u 0 9.501u {vdd} 60.5u {vdd} 60.501u 0)
rpass2 pass2_b pass2 2k
vret1 ret1_b 0 pwl(0 0 10.5u 0 10.501u {vdd} 61.5u {vdd} 61.501u 0)
rret1 ret1_b ret1 2k
vpass1 pass1_b 0 pwl(0 0 69.5u 0 69.501u {vdd} 76.5u {vdd} 76.501u 0)
rpass1 pass1_b pass1 2k
vret2 ret2_b 0 pwl(0 0 70.5u 0 70.501u {vdd} 77.5u {vdd} 77.501u 0)
rret2 ret2_b ret2 2k
vdis dis_b 0 pwl(0 0 1.5u 0 1.501u {vdd} 7.5u {vdd} 7.501u 0 78.5u 0 78.501u {vdd})
rdis dis_b dis 2k
