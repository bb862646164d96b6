* model_points: Verilog-A model's sink current at codes 0, 1, 2, 4 and 63, sink node held
.include fit.spice

* SUPPLIES AND PHASE
* The cathodic phase and ls1 are held on. The electrodes float, so the sink current is the held source's.
vhv vhv 0 {vhv}
vphase phase 0 {vdd}
voff off 0 0

* CODES AT THE TABLE'S SINK-NODE VOLTAGE
vs0 s0 0 {vref}
n0 vhv a0 b0 s0 0 phase off phase off off off channel code=0
vs1 s1 0 {vref}
n1 vhv a1 b1 s1 0 phase off phase off off off channel code=1
vs2 s2 0 {vref}
n2 vhv a2 b2 s2 0 phase off phase off off off channel code=2
vs4 s4 0 {vref}
n4 vhv a4 b4 s4 0 phase off phase off off off channel code=4

* FULL SCALE BELOW THE KNEE
vlow slow 0 {vlow}
nlow vhv alow blow slow 0 phase off phase off off off channel code=63
vhigh shigh 0 {vhigh}
nhigh vhv ahigh bhigh shigh 0 phase off phase off off off channel code=63

.control
pre_osdi $ROOT/build/model/wistim.osdi
set num_threads=1
op
let code0 = -vs0#branch
let code1 = -vs1#branch
let code2 = -vs2#branch
let code4 = -vs4#branch
let low = -vlow#branch
let high = -vhigh#branch
echo "code0_a = $&code0"
echo "code1_a = $&code1"
echo "code2_a = $&code2"
echo "code4_a = $&code4"
echo "low_a = $&low"
echo "high_a = $&high"
.endc
.end
