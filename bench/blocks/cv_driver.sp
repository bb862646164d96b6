* cv_driver: voltage-mode pulse at codes 63, 32 and 8, loop gain at codes 1 and 63 with three loads, current-mode leakage
* Tran: cathodic (pass 2, return 1), 8 us interphase, anodic (pass 1, return 2), 20 us with both returns closed.
* Loop: Tian's probe between AOUT and GIN, Cdl replaced by a source at its mid-phase voltage (each case's own
* cathodic transient), cathodic state. The Miller capacitors sit on GIN's side, so the probe breaks only the outer loop.
* Leak: CVH and every select low, both electrodes forced to VHV, to 10 V or to 0 V, load open; the current into
* one electrode (leak_*) and, at VHV and 0 V, the VHV supply's (ivhv_*, with the deck's float rail and level shifters).

.param code=63 lg=0 rshv=1e12 vcsv=0 mode=0 rfv=1e12 fhv=0 vfa=0

* SUPPLIES AND RAILS
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
xrail vls 0 vgd gate_rail
xfloat vhv vfl 0 float_rail

* REFERENCE: code x 7.8125 mV behind the DAC's 6.25 kOhm
vrs vrs 0 {code*7.8125m}
rref vrs vref 6.25k

* SEQUENCE AT 1 MHz: a logic level (0 or 1) each; lg adds the static cathodic state for the loop runs
* CVH at 3 us, warm-up to 5 us; cathodic: PASS2 at 5 us, RET1 at 6 us, phase 6 to 56 us, PASS2 off at 56 us, RET1 off at 57 us
* interphase 8 us; anodic: PASS1 at 63 us, RET2 at 64 us, phase 64 to 114 us, PASS1 off at 114 us, RET2 off at 115 us
* both returns closed 116 to 136 us, CVH off at 137 us
vcvhp cvhp 0 pwl(0 0 3u 0 3.005u 1 137u 1 137.005u 0)
vcvhs cvhl cvhp {lg}
vp1p p1p 0 pwl(0 0 63u 0 63.005u 1 114u 1 114.005u 0)
vp1s p1l p1p 0
vp2p p2p 0 pwl(0 0 5u 0 5.005u 1 56u 1 56.005u 0)
vp2s p2l p2p {lg}
vr1p r1p 0 pwl(0 0 6u 0 6.005u 1 57u 1 57.005u 0 116u 0 116.005u 1 136u 1 136.005u 0)
vr1s r1l r1p {lg}
vr2p r2p 0 pwl(0 0 64u 0 64.005u 1 115u 1 115.005u 0 116u 0 116.005u 1 136u 1 136.005u 0)
vr2s r2l r2p 0
bcvh cvh 0 v=v(vgd)*min(max(v(cvhl),0),1)
bcvhb cvhb 0 v=v(vgd)*(1-min(max(v(cvhl),0),1))
bp1 pass1h 0 v=v(vgd)*min(max(v(p1l),0),1)
bp2 pass2h 0 v=v(vgd)*min(max(v(p2l),0),1)
br1 ret1h 0 v=v(vgd)*min(max(v(r1l),0),1)
br2 ret2h 0 v=v(vgd)*min(max(v(r2l),0),1)
xls1 vhv vfl vgd 0 pass1h pass1f pass1fb level_shift_high
xls2 vhv vfl vgd 0 pass2h pass2f pass2fb level_shift_high

* DEVICE; AOUT and GIN joined through the probe
xdut vhv vfl vls vgd 0 e1 e2 vref aout gin cvh cvhb pass1h pass2h pass1f pass2f ret1h ret2h p1s p2s vdd cv_driver
vprobe gin aout dc 0 ac {1-mode}
iprobe 0 gin dc 0 ac {mode}

* LOAD: the test electrode; for the loop Cdl is shorted and a source at its mid-phase voltage takes its place
.include $ROOT/bench/include/electrode.spice
rsh ecdl ecdls {rshv}
vcs ecdls e2 {vcsv}
* current-mode leakage: each electrode forced through rf1, rf2
vf1 ef1 0 {fhv*vhv+(1-fhv)*vfa}
rf1 ef1 e1 {rfv}
vf2 ef2 0 {fhv*vhv+(1-fhv)*vfa}
rf2 ef2 e2 {rfv}

.option method=gear

.control
set num_threads=1
option klu
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
define min2(a, b) ((a) + (b) - abs((a) - (b))) / 2

* FULL-SCALE PULSE, TEST LOAD
tran 20n 140u 0 20n
write cv_driver.raw
let full = 7.875
let vcat = v(e2) - v(e1)
let vano = v(e1) - v(e2)
let vcdl = v(ecdl) - v(e2)
meas tran c5 find vcat at=11u
meas tran cmid find vcat at=31u
meas tran a5 find vano at=69u
meas tran amid find vano at=89u
meas tran vcdl_end find vcdl at=139.9u
meas tran vcdl_mid find vcdl at=31u
meas tran iel_mid find i(vel) at=31u
let err_c = abs(c5 - 63 * 0.125) / full * 100
let err_a = abs(a5 - 63 * 0.125) / full * 100
let amp63 = max2(err_c, err_a)
let set_c = abs(c5 - cmid) / full * 100
let set_a = abs(a5 - amid) / full * 100
let settle = max2(set_c, set_a)
let emax = max2(v(e1), v(e2))
let emin = min2(v(e1), v(e2))
let above = vecmax(emax) - vecmax(v(vhv))
let lowest = vecmin(emin)
let ipm = -iel_mid * 1e3
set amp63v = "$&amp63"
set vcdl63t = "$&vcdl_mid"
echo "amp63_cathodic_v = $&c5"
echo "amp63_anodic_v = $&a5"
echo "amp63_error_pct = $&amp63"
echo "settling_error_pct = $&settle"
echo "e_above_vhv_v = $&above"
echo "e_lowest_v = $&lowest"
echo "cdl_end_v = $&vcdl_end"
echo "cdl_mid63_v = $&vcdl_mid"
echo "ipass_mid63_ma = $&ipm"

* CODES 32 AND 8, TEST LOAD
alterparam code=32
reset
tran 20n 70u 0 20n
let vcat = v(e2) - v(e1)
let vano = v(e1) - v(e2)
meas tran c5 find vcat at=11u
meas tran a5 find vano at=69u
let err_c = abs(c5 - 32 * 0.125) / 7.875 * 100
let err_a = abs(a5 - 32 * 0.125) / 7.875 * 100
let amp32 = max2(err_c, err_a)
set amp32v = "$&amp32"
echo "amp32_error_pct = $&amp32"
alterparam code=8
reset
tran 20n 70u 0 20n
let vcat = v(e2) - v(e1)
let vano = v(e1) - v(e2)
meas tran c5 find vcat at=11u
meas tran a5 find vano at=69u
let err_c = abs(c5 - 8 * 0.125) / 7.875 * 100
let err_a = abs(a5 - 8 * 0.125) / 7.875 * 100
let amp8 = max2(err_c, err_a)
echo "amp8_error_pct = $&amp8"
let worst = max2($amp63v, max2($amp32v, amp8))
echo "amplitude_error_pct = $&worst"

* MID-PHASE CDL VOLTAGES OF THE OTHER LOOP CASES, CATHODIC
alterparam code=1
reset
tran 20n 31u 0 20n
let vcdl = v(ecdl) - v(e2)
meas tran vx find vcdl at=31u
set vcdl1t = "$&vx"
alterparam code=1
reset
alter rs = 300
tran 20n 31u 0 20n
let vcdl = v(ecdl) - v(e2)
meas tran vx find vcdl at=31u
set vcdl1s = "$&vx"
alterparam code=63
reset
alter rs = 300
tran 20n 31u 0 20n
let vcdl = v(ecdl) - v(e2)
meas tran vx find vcdl at=31u
meas tran iel find i(vel) at=31u
set vcdl63s = "$&vx"
let i300 = -iel * 1e3
echo "ipass_mid63_300_ma = $&i300"

* LOOP GAIN: cathodic state (CVH, PASS2, RET1), Cdl shorted and its mid-phase voltage in VCS
alterparam lg=1
alterparam rshv=1e-3

* CODE 1, TEST LOAD
alterparam code=1
alterparam vcsv=$vcdl1t
alterparam mode=0
reset
alter rs = 3k
ac dec 40 1k 1g
set pv = $curplot
alterparam mode=1
reset
alter rs = 3k
ac dec 40 1k 1g
let ip = {$pv}.vprobe#branch
let vx = {$pv}.v(gin)
let iy = vprobe#branch
let vy = v(gin)
let loop = -1/(1-1/(2*(ip*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1e3
let peak = vecmax(loop_db)
echo "dc_gain_code1_test_db = $&dc_gain"
echo "loop_peak_code1_test_db = $&peak"
set pm0 = 1000
if peak > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac lag find loop_deg at=crossover
  meas ac xlast when loop_db=0 cross=last
  meas ac laglast find loop_deg at=xlast
  let pm = min2(180 + lag, 180 + laglast)
  set pm0 = "$&pm"
  echo "pm_code1_test_deg = $&pm"
  echo "crossover_code1_test_hz = $&crossover"
end
wrdata loop_code1_test.txt loop_db loop_deg

* CODE 1, OPEN LOAD
alterparam code=1
alterparam vcsv=0
alterparam mode=0
reset
alter rs = 1e12
ac dec 40 1k 1g
set pv = $curplot
alterparam mode=1
reset
alter rs = 1e12
ac dec 40 1k 1g
let ip = {$pv}.vprobe#branch
let vx = {$pv}.v(gin)
let iy = vprobe#branch
let vy = v(gin)
let loop = -1/(1-1/(2*(ip*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1e3
let peak = vecmax(loop_db)
echo "dc_gain_code1_open_db = $&dc_gain"
echo "loop_peak_code1_open_db = $&peak"
set pm1 = 1000
if peak > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac lag find loop_deg at=crossover
  meas ac xlast when loop_db=0 cross=last
  meas ac laglast find loop_deg at=xlast
  let pm = min2(180 + lag, 180 + laglast)
  set pm1 = "$&pm"
  echo "pm_code1_open_deg = $&pm"
  echo "crossover_code1_open_hz = $&crossover"
end
wrdata loop_code1_open.txt loop_db loop_deg

* CODE 1, 300 LOAD
alterparam code=1
alterparam vcsv=$vcdl1s
alterparam mode=0
reset
alter rs = 300
ac dec 40 1k 1g
set pv = $curplot
alterparam mode=1
reset
alter rs = 300
ac dec 40 1k 1g
let ip = {$pv}.vprobe#branch
let vx = {$pv}.v(gin)
let iy = vprobe#branch
let vy = v(gin)
let loop = -1/(1-1/(2*(ip*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1e3
let peak = vecmax(loop_db)
echo "dc_gain_code1_300_db = $&dc_gain"
echo "loop_peak_code1_300_db = $&peak"
set pm2 = 1000
if peak > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac lag find loop_deg at=crossover
  meas ac xlast when loop_db=0 cross=last
  meas ac laglast find loop_deg at=xlast
  let pm = min2(180 + lag, 180 + laglast)
  set pm2 = "$&pm"
  echo "pm_code1_300_deg = $&pm"
  echo "crossover_code1_300_hz = $&crossover"
end
wrdata loop_code1_300.txt loop_db loop_deg

* CODE 63, TEST LOAD
alterparam code=63
alterparam vcsv=$vcdl63t
alterparam mode=0
reset
alter rs = 3k
ac dec 40 1k 1g
set pv = $curplot
alterparam mode=1
reset
alter rs = 3k
ac dec 40 1k 1g
let ip = {$pv}.vprobe#branch
let vx = {$pv}.v(gin)
let iy = vprobe#branch
let vy = v(gin)
let loop = -1/(1-1/(2*(ip*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1e3
let peak = vecmax(loop_db)
echo "dc_gain_code63_test_db = $&dc_gain"
echo "loop_peak_code63_test_db = $&peak"
set pm3 = 1000
if peak > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac lag find loop_deg at=crossover
  meas ac xlast when loop_db=0 cross=last
  meas ac laglast find loop_deg at=xlast
  let pm = min2(180 + lag, 180 + laglast)
  set pm3 = "$&pm"
  echo "pm_code63_test_deg = $&pm"
  echo "crossover_code63_test_hz = $&crossover"
end
wrdata loop_code63_test.txt loop_db loop_deg

* CODE 63, OPEN LOAD
alterparam code=63
alterparam vcsv=0
alterparam mode=0
reset
alter rs = 1e12
ac dec 40 1k 1g
set pv = $curplot
alterparam mode=1
reset
alter rs = 1e12
ac dec 40 1k 1g
let ip = {$pv}.vprobe#branch
let vx = {$pv}.v(gin)
let iy = vprobe#branch
let vy = v(gin)
let loop = -1/(1-1/(2*(ip*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1e3
let peak = vecmax(loop_db)
echo "dc_gain_code63_open_db = $&dc_gain"
echo "loop_peak_code63_open_db = $&peak"
set pm4 = 1000
if peak > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac lag find loop_deg at=crossover
  meas ac xlast when loop_db=0 cross=last
  meas ac laglast find loop_deg at=xlast
  let pm = min2(180 + lag, 180 + laglast)
  set pm4 = "$&pm"
  echo "pm_code63_open_deg = $&pm"
  echo "crossover_code63_open_hz = $&crossover"
end
wrdata loop_code63_open.txt loop_db loop_deg

* CODE 63, 300 LOAD
alterparam code=63
alterparam vcsv=$vcdl63s
alterparam mode=0
reset
alter rs = 300
ac dec 40 1k 1g
set pv = $curplot
alterparam mode=1
reset
alter rs = 300
ac dec 40 1k 1g
let ip = {$pv}.vprobe#branch
let vx = {$pv}.v(gin)
let iy = vprobe#branch
let vy = v(gin)
let loop = -1/(1-1/(2*(ip*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1e3
let peak = vecmax(loop_db)
echo "dc_gain_code63_300_db = $&dc_gain"
echo "loop_peak_code63_300_db = $&peak"
set pm5 = 1000
if peak > 0
  meas ac crossover when loop_db=0 fall=1
  meas ac lag find loop_deg at=crossover
  meas ac xlast when loop_db=0 cross=last
  meas ac laglast find loop_deg at=xlast
  let pm = min2(180 + lag, 180 + laglast)
  set pm5 = "$&pm"
  echo "pm_code63_300_deg = $&pm"
  echo "crossover_code63_300_hz = $&crossover"
end
wrdata loop_code63_300.txt loop_db loop_deg

* worst over the cases whose loop gain reaches unity; a case that never does (peak below 0 dB) prints its peak,
* which is its gain margin, and no phase margin
let worst = min2($pm0, min2($pm1, min2($pm2, min2($pm3, min2($pm4, $pm5)))))
echo "phase_margin_deg = $&worst"

* CURRENT MODE: everything low, load open, both electrodes forced to VHV, 10 V and 0 V
alterparam lg=0
alterparam rshv=1e12
alterparam rfv=1e-3
alterparam fhv=1
reset
alter rs = 1e12
op
let leak = max2(abs(i(vf1)), abs(i(vf2))) * 1e9
echo "leak_at_vhv_na = $&leak"
let ihv = abs(i(vhv)) * 1e9
echo "ivhv_at_vhv_na = $&ihv"
alterparam fhv=0
alterparam vfa=10
reset
alter rs = 1e12
op
let leak = max2(abs(i(vf1)), abs(i(vf2))) * 1e9
echo "leak_at_10v_na = $&leak"
alterparam vfa=0
reset
alter rs = 1e12
op
let leak = max2(abs(i(vf1)), abs(i(vf2))) * 1e9
echo "leak_at_0v_na = $&leak"
let ihv = abs(i(vhv)) * 1e9
echo "ivhv_at_0v_na = $&ihv"
.endc
.end
