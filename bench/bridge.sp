* bridge: hbridge alone with the test load, one full-scale pulse sequence, sink node held by a bench current
.include $ROOT/netlist/hbridge.spice

* SUPPLIES AND RAILS
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
xgate vls 0 vgd gate_rail
xfloat vhv vfl 0 float_rail

.include $ROOT/bench/include/electrode.spice

* CONTROL LINES
* The pulse's VDD-domain lines, so the pulse measurement reads this run like the channel's.
.include $ROOT/bench/include/pulse_lines.spice

* SHIFTED GATE LINES
* Each line is redrawn at the level that its shifter gives (VGD, or VFL to VHV for the high-side gates)
* and reaches hbridge through about that shifter's output resistance.
bls1 ls1h_s 0 v = v(vgd) * v(ls1) / v(vdd)
rls1h ls1h_s ls1h 3k
bls2 ls2h_s 0 v = v(vgd) * v(ls2) / v(vdd)
rls2h ls2h_s ls2h 3k
bdump dumph_s 0 v = v(vgd) * v(dump) / v(vdd)
rdumph dumph_s dumph 3k
bdis dish_s 0 v = v(vgd) * v(dis) / v(vdd)
rdish dish_s dish 3k
benhb enhb_s 0 v = v(vgd) * (1 - v(sink_en) / v(vdd))
renhb enhb_s enhb 3k
bgh1 gh1_s 0 v = v(vhv) - (v(vhv) - v(vfl)) * v(hs1) / v(vdd)
rgh1 gh1_s gh1 1k
bgh2 gh2_s 0 v = v(vhv) - (v(vhv) - v(vfl)) * v(hs2) / v(vdd)
rgh2 gh2_s gh2 1k

* FULL-SCALE BENCH CURRENT
* 63 x 25 uA, raised and lowered only while the dump conducts, because nothing else holds the sink
* node during the interphase.
.param ibench=1.575m
vbench sn sn_bench 0
ibench sn_bench 0 pwl(0 0 7.7u 0 8.0u {ibench} 61.0u {ibench} 61.3u 0 69.7u 0 70.0u {ibench} 122.0u {ibench} 122.3u 0)

xbridge vhv vls vgd 0 e1 e2 sn gh1 gh2 ls1h ls2h dumph dish enhb 0 0 hbridge

.control
set num_threads=1
option klu
save i(vel) i(vbench) v(e1) v(e2) v(vhv) v(vdd) v(sink_en) v(dump) v(hs1) v(hs2) v(ls1) v(ls2) v(dis)
tran 50n 130u
write bridge.raw
.endc
.end
