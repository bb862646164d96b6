* CONTROL LINES OF ONE FULL-SCALE PULSE OF ANY WIDTH
* The sequencer's edges at code 63, width {width} cycles of 1 us and gap 10, each line through 2 kOhm
* like a cell output; at width 50 the edges of bench/include/pulse_lines.spice.
.param w={width * 1u}
vsink_en sink_en_b 0 pwl(0 0 7.5u 0 7.501u {vdd} {22.5u + 2 * w} {vdd} {22.501u + 2 * w} 0)
rsink_en sink_en_b sink_en 2k
vdump dump_b 0 pwl(0 0 7.5u 0 7.501u {vdd} 10.5u {vdd} 10.501u 0
+ {10.5u + w} 0 {10.501u + w} {vdd} {11.5u + w} {vdd} {11.501u + w} 0
+ {19.5u + w} 0 {19.501u + w} {vdd} {20.5u + w} {vdd} {20.501u + w} 0
+ {20.5u + 2 * w} 0 {20.501u + 2 * w} {vdd} {22.5u + 2 * w} {vdd} {22.501u + 2 * w} 0)
rdump dump_b dump 2k
vhs2 hs2_b 0 pwl(0 0 10.5u 0 10.501u {vdd} {10.5u + w} {vdd} {10.501u + w} 0)
rhs2 hs2_b hs2 2k
vls1 ls1_b 0 pwl(0 0 9.5u 0 9.501u {vdd} {11.5u + w} {vdd} {11.501u + w} 0)
rls1 ls1_b ls1 2k
vhs1 hs1_b 0 pwl(0 0 {20.5u + w} 0 {20.501u + w} {vdd} {20.5u + 2 * w} {vdd} {20.501u + 2 * w} 0)
rhs1 hs1_b hs1 2k
vls2 ls2_b 0 pwl(0 0 {19.5u + w} 0 {19.501u + w} {vdd} {21.5u + 2 * w} {vdd} {21.501u + 2 * w} 0)
rls2 ls2_b ls2 2k
vdis dis_b 0 pwl(0 0 1.5u 0 1.501u {vdd} 7.5u {vdd} 7.501u 0 {22.5u + 2 * w} 0 {22.501u + 2 * w} {vdd})
rdis dis_b dis 2k
