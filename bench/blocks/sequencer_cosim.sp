wistim sequencer in d_cosim, one full-scale pulse in the mode that vmode gives (0 current, 1.8 voltage)

* Run from the project root after building the simulation image:
*   iverilog -g2012 -s wistim_cosim -o build/rtl/wistim_cosim.vvp rtl/wistim_cosim.sv rtl/wistim_sequencer.sv
*   ngspice -b bench/blocks/sequencer_cosim.sp

* CLOCK, RESET, TRIGGER AND MODE
vclk clk 0 pulse(0 1.8 0.5u 10n 10n 490n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.21u 1.8)
vtrig trigger 0 pwl(0 0 5.3u 0 5.31u 1.8 6.3u 1.8 6.31u 0)
vmode mode 0 0

abridge_in [clk rst_n trigger mode] [dclk drst_n dtrigger dmode] bridge_in
.model bridge_in adc_bridge in_low=0.7 in_high=1.1

* SETTINGS
* ramp 1, code_low 63, code_high 63, width 50, gap 10, discharge 20
ahigh high tie_high
alow low tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* SEQUENCER
* Nodes follow the port table of wistim_cosim, each port most significant bit first.
adut [dclk drst_n dtrigger high
+     high high high high high high
+     high high high high high high
+     low high high low low high low
+     low high low high low
+     low low high low high low low
+     dmode]
+    [sink_en_d dump_d hs1_d hs2_d ls1_d ls2_d dis_d busy_d
+     code5_d code4_d code3_d code2_d code1_d code0_d
+     t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47
+     t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+     cv_en_d pass1_d pass2_d ret1_d ret2_d]
+    sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/wistim_cosim.vvp"]

* OUTPUT BRIDGES
abridge_out [sink_en_d dump_d hs1_d hs2_d ls1_d ls2_d dis_d busy_d
+            code5_d code4_d code3_d code2_d code1_d code0_d t62 t0
+            cv_en_d pass1_d pass2_d ret1_d ret2_d]
+           [sink_en dump hs1 hs2 ls1 ls2 dis busy
+            code5 code4 code3 code2 code1 code0 therm62 therm0
+            cv_en pass1 pass2 ret1 ret2]
+           bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

.control
set num_threads=1
tran 10n 150u

let code_value = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / 1.8

meas tran dis_after_reset when v(dis)=0.9 rise=1
meas tran busy_rise when v(busy)=0.9 rise=1
meas tran dis_rise when v(dis)=0.9 rise=2
meas tran busy_fall when v(busy)=0.9 fall=1
meas tran code_full_scale find code_value at=35u
meas tran therm62_full_scale find v(therm62) at=35u
meas tran mode_level find v(mode) at=1u
let dis_after_reset_us = dis_after_reset * 1e6
let busy_us = (busy_fall - busy_rise) * 1e6

* The phase runs while the high side, or the pass device and its return switch, are closed.
if mode_level < 0.9
  meas tran hs2_rise when v(hs2)=0.9 rise=1
  meas tran hs2_fall when v(hs2)=0.9 fall=1
  meas tran hs1_rise when v(hs1)=0.9 rise=1
  meas tran hs1_fall when v(hs1)=0.9 fall=1
  let voltage_lines = v(cv_en) + v(pass1) + v(pass2) + v(ret1) + v(ret2)
  meas tran voltage_max max voltage_lines
  let hs2_rise_us = hs2_rise * 1e6
  let cathodic_us = (hs2_fall - hs2_rise) * 1e6
  let interphase_us = (hs1_rise - hs2_fall) * 1e6
  let anodic_us = (hs1_fall - hs1_rise) * 1e6
  let dis_holdoff_us = (dis_rise - hs1_fall) * 1e6
  print hs2_rise_us cathodic_us interphase_us anodic_us dis_holdoff_us dis_after_reset_us busy_us
  print voltage_max
else
  meas tran cv_en_rise when v(cv_en)=0.9 rise=1
  meas tran cv_en_fall when v(cv_en)=0.9 fall=1
  meas tran pass2_rise when v(pass2)=0.9 rise=1
  meas tran pass2_fall when v(pass2)=0.9 fall=1
  meas tran ret1_rise when v(ret1)=0.9 rise=1
  meas tran ret1_fall when v(ret1)=0.9 fall=1
  meas tran pass1_rise when v(pass1)=0.9 rise=1
  meas tran pass1_fall when v(pass1)=0.9 fall=1
  meas tran ret2_rise when v(ret2)=0.9 rise=1
  meas tran ret2_fall when v(ret2)=0.9 fall=1
  meas tran current_max max v(sink_en)
  let current_lines = v(hs1) + v(hs2) + v(ls1) + v(ls2) + v(dump)
  meas tran hs_max max current_lines
  let pass2_rise_us = pass2_rise * 1e6
  let cathodic_us = (pass2_fall - ret1_rise) * 1e6
  let cathodic_lead_us = (ret1_rise - pass2_rise) * 1e6
  let cathodic_lag_us = (ret1_fall - pass2_fall) * 1e6
  let interphase_us = (ret2_rise - pass2_fall) * 1e6
  let anodic_us = (pass1_fall - ret2_rise) * 1e6
  let anodic_lead_us = (ret2_rise - pass1_rise) * 1e6
  let anodic_lag_us = (ret2_fall - pass1_fall) * 1e6
  let dis_holdoff_us = (dis_rise - pass1_fall) * 1e6
  let cv_en_us = (cv_en_fall - cv_en_rise) * 1e6
  print pass2_rise_us cathodic_us cathodic_lead_us cathodic_lag_us interphase_us
  print anodic_us anodic_lead_us anodic_lag_us dis_holdoff_us dis_after_reset_us busy_us cv_en_us
  print current_max hs_max
end
.endc

.end
