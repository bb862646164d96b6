* model_pulse: Verilog-A model of the channel, one full-scale biphasic pulse with the sequencer's control timing
.include fit.spice

* SUPPLIES
vhv vhv 0 {vhv}
vdd vdd 0 {vdd}

.include $ROOT/bench/include/electrode.spice

* CONTROL LINES
* The lines of channel_pulse, so one measurement reads both runs. The model takes hs2 as its cathodic
* phase, hs1 as its anodic phase, ls1 and ls2 as its low-side switches, dump and dis.
.include $ROOT/bench/include/pulse_lines.spice

nchannel vhv e1 e2 sn 0 hs2 hs1 ls1 ls2 dump dis channel code={code}
csn sn 0 2p

.control
pre_osdi $ROOT/build/model/wistim.osdi
set num_threads=1
save i(vel) v(e1) v(e2) v(vhv) v(vdd) v(sn) v(sink_en) v(dump) v(hs1) v(hs2) v(ls1) v(ls2) v(dis)
tran 50n 130u
write model_pulse.raw
.endc
.end
