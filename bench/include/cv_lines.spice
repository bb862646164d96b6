* CONTROL LINES OF ONE VOLTAGE-MODE PULSE
* The sequencer's voltage-mode edges at width 50 and gap 10, each line through 2 kOhm like a cell output.
* The pass device closes one cycle before its return switch and opens one cycle before it.
vcv_en cv_en_b 0 pwl(0 0 7.5u 0 7.501u {vdd} 122.5u {vdd} 122.501u 0)
rcv_en cv_en_b cv_en 2k
vpass2 pass2_b 0 pwl(0 0 9.5u 0 9.501u {vdd} 60.5u {vdd} 60.501u 0)
rpass2 pass2_b pass2 2k
vret1 ret1_b 0 pwl(0 0 10.5u 0 10.501u {vdd} 61.5u {vdd} 61.501u 0)
rret1 ret1_b ret1 2k
vpass1 pass1_b 0 pwl(0 0 69.5u 0 69.501u {vdd} 120.5u {vdd} 120.501u 0)
rpass1 pass1_b pass1 2k
vret2 ret2_b 0 pwl(0 0 70.5u 0 70.501u {vdd} 121.5u {vdd} 121.501u 0)
rret2 ret2_b ret2 2k
vdis dis_b 0 pwl(0 0 1.5u 0 1.501u {vdd} 7.5u {vdd} 7.501u 0 122.5u 0 122.501u {vdd})
rdis dis_b dis 2k
