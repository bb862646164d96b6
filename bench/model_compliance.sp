* model_compliance: Verilog-A model at full scale in each phase's state, electrode voltage ramped from 1 V to VHV
.include fit.spice

* SUPPLIES
vhv vhv 0 {vhv}
vdd vdd 0 {vdd}

* The sources, lines and timing of output_compliance, so one measurement reads both runs. The model
* takes hs2 as its cathodic phase and hs1 as its anodic phase.
.include $ROOT/bench/include/compliance_lines.spice

ncat vhv e1c e2c snc 0 hs2c hs1c ls1c ls2c dumpc disc channel code={code}
csnc snc 0 2p
nano vhv e1a e2a sna 0 hs2a hs1a ls1a ls2a dumpa disa channel code={code}
csna sna 0 2p

.control
pre_osdi $ROOT/build/model/wistim.osdi
set num_threads=1
save i(velc) i(vela) v(e1c) v(e2c) v(e1a) v(e2a) v(vhv)
tran 50n 214u 0 0.2u
write model_compliance.raw
.endc
.end
