* model_train: Verilog-A model of the channel, full-scale pulses at 1 kHz without discharge
.include fit.spice
.param pulses=200
.csparam stop={pulses * 1m}

* SUPPLIES
vhv vhv 0 {vhv}

.include $ROOT/bench/include/electrode.spice

* PHASES
* The phase, low-side and dump timing of model_pulse, once a millisecond. The discharge switches stay open.
vcath cath 0 pulse(0 {vdd} 10.5u 1n 1n 50u 1m)
vanod anod 0 pulse(0 {vdd} 70.5u 1n 1n 50u 1m)
vls1 ls1 0 pulse(0 {vdd} 9.5u 1n 1n 52u 1m)
vls2 ls2 0 pulse(0 {vdd} 69.5u 1n 1n 52u 1m)
* The dump's four windows of each pulse, as four sources in series.
vdump1 dump1 0 pulse(0 {vdd} 7.5u 1n 1n 3u 1m)
vdump2 dump2 dump1 pulse(0 {vdd} 60.5u 1n 1n 1u 1m)
vdump3 dump3 dump2 pulse(0 {vdd} 69.5u 1n 1n 1u 1m)
vdump dump dump3 pulse(0 {vdd} 120.5u 1n 1n 2u 1m)
vdis dis 0 0

* READ-OUT MARK
* Rises where dis would, 2 us after each anodic phase. Found by its last edge, because a time printed
* into a measure loses digits past the sixth.
vmark mark 0 pulse(0 1 122.5u 1n 1n 10u 1m)
rmark mark 0 1meg

nchannel vhv e1 e2 sn 0 cath anod ls1 ls2 dump dis channel code={code}
csn sn 0 2p

.control
pre_osdi $ROOT/build/model/wistim.osdi
set num_threads=1
save v(e1) v(e2) v(mark)
tran 1u $&stop 0 5u
meas tran e1_last find v(e1) when v(mark)=0.5 rise=last
meas tran e2_last find v(e2) when v(mark)=0.5 rise=last
meas tran e1_first find v(e1) at=122.5u
meas tran e2_first find v(e2) at=122.5u
let accumulated = (e1_last - e2_last) * 1e3
let first = (e1_first - e2_first) * 1e3
echo "accumulated_mv = $&accumulated"
echo "first_mv = $&first"
.endc
.end
