* cv_loop: voltage loop gain by Tian's method at cv_driver's ports, codes 1 and 63, three loads, cathodic mid-phase
* The loop is the amplifier, the transconductor, the pass device and the electrode, with the dividers back
* to the amplifier; it is broken between AOUT and GIN, which the channel joins. Cdl blocks DC, so it is
* replaced by a source at its mid-phase voltage and the phase's current flows through the pass device:
* vcdl = V_cv x (1 - exp(-25 us / (Rs x 150 nF))), the ideal regulated phase 25 us after its edge.
* The open electrode has only the dividers. At 300 Ohm and code 63 the load asks 26 mA, above the
* pass device's bound, so that case may be out of regulation, where its loop gain stays below one.
.include $ROOT/netlist/hbridge.spice
.param code=63 rload=3k open=0 mode=0
.param vcdl={code*0.125*(1-exp(-25u/(rload*150n)))}

* SUPPLIES AND RAILS
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
xgate vls 0 vgd gate_rail
xfloat vhv vfl 0 float_rail

* REFERENCE: THE DAC'S VREF, code x 7.8125 mV behind R_REF
vref vrefs 0 {code*7.8125m}
rref vrefs vref 6.25k

* CATHODIC PHASE: PASS 2 AND RETURN 1 CLOSED, STATIC LINES
vcvh cvh vgd 0
vcvhb cvhb 0 0
vp1h p1h 0 0
vp2h p2h vgd 0
vp1f p1f vfl 0
vp2f p2f vhv 0
vr1h r1h vgd 0
vr2h r2h 0 0

* BLOCKS OF THE VOLTAGE PATH
* hbridge's switches stay open and only load the electrodes, as in the channel's voltage mode.
xcv vhv vfl vls vgd 0 e1 e2 vref aout gin cvh cvhb p1h p2h p1f p2f r1h r2h p1s p2s vdd cv_driver
xbridge vhv vls vgd 0 e1 e2 sn vhv vhv 0 0 0 0 vgd p1s p2s hbridge

* ELECTRODE, Cdl AS A SOURCE AT ITS MID-PHASE VOLTAGE
* The cathodic current flows from E2 through Cdl and Rs into E1.
vcdls e2 ecdl {vcdl}
rp ecdl e2 1meg
rs ecdl e1 {open ? 1e12 : rload}

* TIAN PROBE
vprobe gin aout dc 0 ac {1-mode}
iprobe 0 gin dc 0 ac {mode}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each case: its operating point, then two ac runs (voltage, then current injection);
* the loop gain goes to cv_loop_CASE.txt as real and imaginary parts.

* CODE1, TEST
alterparam code=1
alterparam rload=3k
alterparam open=0
alterparam mode=0
reset
op
let e_code1_test = v(e2) - v(e1)
let i_code1_test = i(vcdls) * 1e3
echo "code1_test_across_v = $&e_code1_test"
echo "code1_test_load_ma = $&i_code1_test"
ac dec 20 1 1g
alterparam mode=1
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac1.vprobe#branch*ac2.v(gin)-ac1.v(gin)*ac2.vprobe#branch)+ac1.v(gin)+ac2.vprobe#branch))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cv_loop_code1_test.txt loop_re loop_im

* CODE1, OPEN
alterparam code=1
alterparam rload=3k
alterparam open=1
alterparam mode=0
reset
op
let e_code1_open = v(e2) - v(e1)
let i_code1_open = i(vcdls) * 1e3
echo "code1_open_across_v = $&e_code1_open"
echo "code1_open_load_ma = $&i_code1_open"
ac dec 20 1 1g
alterparam mode=1
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac3.vprobe#branch*ac4.v(gin)-ac3.v(gin)*ac4.vprobe#branch)+ac3.v(gin)+ac4.vprobe#branch))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cv_loop_code1_open.txt loop_re loop_im

* CODE1, 300
alterparam code=1
alterparam rload=300
alterparam open=0
alterparam mode=0
reset
op
let e_code1_300 = v(e2) - v(e1)
let i_code1_300 = i(vcdls) * 1e3
echo "code1_300_across_v = $&e_code1_300"
echo "code1_300_load_ma = $&i_code1_300"
ac dec 20 1 1g
alterparam mode=1
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac5.vprobe#branch*ac6.v(gin)-ac5.v(gin)*ac6.vprobe#branch)+ac5.v(gin)+ac6.vprobe#branch))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cv_loop_code1_300.txt loop_re loop_im

* CODE63, TEST
alterparam code=63
alterparam rload=3k
alterparam open=0
alterparam mode=0
reset
op
let e_code63_test = v(e2) - v(e1)
let i_code63_test = i(vcdls) * 1e3
echo "code63_test_across_v = $&e_code63_test"
echo "code63_test_load_ma = $&i_code63_test"
ac dec 20 1 1g
alterparam mode=1
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac7.vprobe#branch*ac8.v(gin)-ac7.v(gin)*ac8.vprobe#branch)+ac7.v(gin)+ac8.vprobe#branch))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cv_loop_code63_test.txt loop_re loop_im

* CODE63, OPEN
alterparam code=63
alterparam rload=3k
alterparam open=1
alterparam mode=0
reset
op
let e_code63_open = v(e2) - v(e1)
let i_code63_open = i(vcdls) * 1e3
echo "code63_open_across_v = $&e_code63_open"
echo "code63_open_load_ma = $&i_code63_open"
ac dec 20 1 1g
alterparam mode=1
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac9.vprobe#branch*ac10.v(gin)-ac9.v(gin)*ac10.vprobe#branch)+ac9.v(gin)+ac10.vprobe#branch))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cv_loop_code63_open.txt loop_re loop_im

* CODE63, 300
alterparam code=63
alterparam rload=300
alterparam open=0
alterparam mode=0
reset
op
let e_code63_300 = v(e2) - v(e1)
let i_code63_300 = i(vcdls) * 1e3
echo "code63_300_across_v = $&e_code63_300"
echo "code63_300_load_ma = $&i_code63_300"
ac dec 20 1 1g
alterparam mode=1
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac11.vprobe#branch*ac12.v(gin)-ac11.v(gin)*ac12.vprobe#branch)+ac11.v(gin)+ac12.vprobe#branch))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cv_loop_code63_300.txt loop_re loop_im
.endc
.end
