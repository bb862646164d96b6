* model_pulse: Verilog-A model of the channel, one full-scale biphasic pulse with the sequencer's control timing
.include fit.spice

* SUPPLIES
vhv vhv 0 {vhv}
vdd vdd 0 {vdd}

.include $ROOT/bench/include/electrode.spice

* CONTROL LINES
* The lines of channel_pulse, so one measurement reads both runs. The model takes hs2 as its cathodic
* phase, hs1 as its anodic phase and dis as discharge.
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

nchannel vhv e1 e2 sn 0 hs2 hs1 dis channel code={code}
csn sn 0 2p

.control
pre_osdi $ROOT/build/model/wistim.osdi
set num_threads=1
save i(vel) v(e1) v(e2) v(vhv) v(vdd) v(sn) v(sink_en) v(dump) v(hs1) v(hs2) v(ls1) v(ls2) v(dis)
tran 50n 130u
write model_pulse.raw
.endc
.end
