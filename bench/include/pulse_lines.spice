* CONTROL LINES OF ONE FULL-SCALE PULSE
* The sequencer's edges at code 63, width 50 and gap 10, each line through 2 kOhm like a cell output.
vsink_en sink_en_b 0 pwl(0 0 7.5u 0 7.501u {vdd} 122.5u {vdd} 122.501u 0)
rsink_en sink_en_b sink_en 2k
vdump dump_b 0 pwl(0 0 7.5u 0 7.501u {vdd} 10.5u {vdd} 10.501u 0 60.5u 0 60.501u {vdd} 61.5u {vdd} 61.501u 0 69.5u 0 69.501u {vdd} 70.5u {vdd} 70.501u 0 120.5u 0 120.501u {vdd} 122.5u {vdd} 122.501u 0)
rdump dump_b dump 2k
vhs2 hs2_b 0 pwl(0 0 10.5u 0 10.501u {vdd} 60.5u {vdd} 60.501u 0)
rhs2 hs2_b hs2 2k
vls1 ls1_b 0 pwl(0 0 9.5u 0 9.501u {vdd} 61.5u {vdd} 61.501u 0)
rls1 ls1_b ls1 2k
vhs1 hs1_b 0 pwl(0 0 70.5u 0 70.501u {vdd} 120.5u {vdd} 120.501u 0)
rhs1 hs1_b hs1 2k
vls2 ls2_b 0 pwl(0 0 69.5u 0 69.501u {vdd} 121.5u {vdd} 121.501u 0)
rls2 ls2_b ls2 2k
vdis dis_b 0 pwl(0 0 1.5u 0 1.501u {vdd} 7.5u {vdd} 7.501u 0 122.5u 0 122.501u {vdd})
rdis dis_b dis 2k
