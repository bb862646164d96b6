# Wistim stimulator channel

Wistim is one biphasic constant-current stimulator channel for an implantable neurostimulator, built at transistor level on SKY130 (sky130A). It drives code × 25 uA, from 25 uA to 1.575 mA in 63 steps, through an electrode in either direction: a cathodic phase, an interphase gap and an anodic phase of the same width and code, then a discharge of both electrodes to VSS. It runs from VHV (9.0 to 10.0 V), VLS (4.5 to 5.5 V) and VDD (1.62 to 1.98 V), and draws about 2 uA between pulses. At full scale it delivers its current up to 9.007 V between the electrodes with VHV at 9.5 V, 0.43 to 0.60 V below VHV over the corners (section Output compliance).

The current is set by a 6-bit thermometer DAC of 63 PMOS units of 1.25 uA, summed into the diode of a 1:20 mirror. The mirror's output is a gain-boosted cascode: a PMOS-input folded-cascode booster on VLS holds the drain of the 20-unit output M2 at the drain of the reference M1, so the output resistance is g_m3 r_o2 r_o3 (1 + A_V) and the current holds while the sink node swings. An H-bridge of drain-extended switches steers the sink current through the electrode. A SystemVerilog sequencer sets the phases and steps the code between two limits, one step a pulse.

Every figure below names the run that made it and its source. "Extracted" means that dac_sink (DAC array, mirror, gain-boosted sink and booster) was simulated from its Magic extraction (capacitance only) and the other analog blocks from their schematics with junction areas. "Model" means the Verilog-A model of model/wistim.va, fitted at the same corner.

## Block diagram

```
            VHV ──┬─────────────────────────────┬──
                  │ hs2 (pfet_g5v0d10v5)        │ hs1
   E2 ────────────┤                             ├──────────── E1
   (3k + 150n||1M │ ls2 (nfet_g5v0d10v5)        │ ls1          between E1 and E2)
                  └──────────┬── sink node ─────┘   dump: VLS to sink node
                             │                      dis1, dis2: E1, E2 to VSS
  IREF ── reference ── 63 units ── D ── M1/M1C   M3 ◄── booster (VLS)
  10 uA   8 units       therm[62:0]      1:20 ── M2 (20 units)

  gate_rail (VGD) · float_rail (VFL ≈ VHV/2) · supply_monitor (POK)
  level_shift_low (VDD to VGD) · level_shift_high (VGD to VFL..VHV)
  wistim_sequencer (SystemVerilog): phases, ramp, thermometer decoder
  cv_driver (voltage mode): dividers, amplifier, pass and return devices on E1, E2
```

In the cathodic phase hs2 and ls1 are on and the sink draws the current from VHV through E2, the load and E1. The anodic phase uses hs1 and ls2. Around each phase edge the dump switch carries the sink current from VLS, so the booster is in regulation when an electrode takes over. The incoming low-side switch closes one clock cycle before its high-side switch, and a high-side switch opens one cycle before its low-side switch. After the anodic phase the discharge switches short both electrodes to VSS and stay on while idle.

## Pins

The channel (subcircuit wistim_channel):

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VHV | | supply | high-voltage rail, 9.0 to 10.0 V |
| VLS | | supply | low-side rail, 4.5 to 5.5 V (booster, gate rail) |
| VDD | | supply | logic supply, 1.62 to 1.98 V |
| VSS | | supply | ground |
| IREF | VDD | in | 10 uA drawn out of the reference diode (8 units) by an external reference; in current mode independent of the high_po sheet resistance (Operating conditions) |
| E1, E2 | VHV | inout | electrodes; E1 is the stimulating one, cathodic first |
| THERM0 to THERM62 | VDD | in | thermometer code, active high |
| SINK_EN | VDD | in | enables reference, DAC, mirror and booster |
| DUMP | VDD | in | sink current from VLS instead of an electrode |
| HS1, HS2 | VDD | in | high-side switch on E1, E2 |
| LS1, LS2 | VDD | in | low-side switch from E1, E2 to the sink node |
| DIS | VDD | in | discharge switches on both electrodes |
| CV_EN | VDD | in | voltage mode: enables the reference, the DAC with R_REF, and cv_driver's bias, dividers and amplifier |
| PASS1, PASS2 | VDD | in | voltage mode: selects the pass device that drives E1 or E2 |
| RET1, RET2 | VDD | in | voltage mode: return switch from E1 or E2 to VSS |

The hbridge interlock keeps the discharge switches open until both high-side gates and both pass gates have been off for about 0.4 us, whatever DIS does. cv_driver's gate sense keeps an electrode's return switch open while its own pass device conducts more than about 300 uA, and each return switch has a foot device gated by VDD, so no return conducts while VDD is absent. The supply monitor holds HS1, HS2, LS1, LS2, DUMP, SINK_EN, CV_EN, PASS1, PASS2, RET1 and RET2 off and DIS on from power-up until VDD rises above about 1 V. It has hysteresis, so on a falling VDD it holds them again only at a lower VDD. SINK_EN and CV_EN are never high together; the sequencer's bench checks it.

The sequencer (module wistim_sequencer, routed on sky130_fd_sc_hd):

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 MHz, one cycle is 1 us |
| rst_n | in | 1 | asynchronous reset, active low |
| trigger | in | 1 | starts one pulse, synchronised, ignored while busy |
| ramp | in | 1 | 1 steps the code up after each pulse, 0 steps it down |
| code_low, code_high | in | 6 each | code limits; if code_low exceeds code_high the code holds at code_high |
| width | in | 7 | cathodic and anodic width in cycles; 0 skips the pulse |
| gap | in | 5 | interphase in cycles, taken as 2 below 2 |
| discharge | in | 7 | discharge time in cycles, taken as 1 when 0 |
| mode | in | 1 | 0 current mode, 1 voltage mode; taken with the other settings at the trigger |
| therm, sink_en, dump, hs1, hs2, ls1, ls2, dis | out | 63, 1 each | channel controls, current mode (sink_en to hs1 stay low in voltage mode) |
| cv_en, pass1, pass2, ret1, ret2 | out | 1 each | channel controls, voltage mode (low in current mode) |
| code | out | 6 | present code |
| busy | out | 1 | a pulse is in progress |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VHV | 9.0 | 9.5 | 10.0 | V |
| VLS | 4.5 | 5.0 | 5.5 | V |
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| IREF | | 10 | | uA |
| Clock | | 1 | | MHz |
| Code | 0 | | 63 | |
| Phase width | 1 | 50 | 127 | cycles |
| Electrode load (test load) | | 3 kOhm + (150 nF ‖ 1 MOhm) | | |

The current mode's figures, the gain row among them, assume IREF = 10 uA independent of the high_po sheet resistance. An IREF made from a bandgap over a high_po resistor, which the voltage mode's figures assume, moves the current mode's full scale with the sheet resistance, by about as much as VREF moves with an exact 10 uA (section Reference and its tracking).

The corners of every run are tt (tt devices, 27 C, VDD 1.8 V, VLS 5.0 V, VHV 9.5 V, typical passives), ss_cold (ss, 0 C, 1.62 V, 4.5 V, 9.0 V, high passives) and ff_hot (ff, 85 C, 1.98 V, 5.5 V, 10.0 V, low passives).

## Output compliance

The output compliance is the highest voltage between the electrodes at which the channel still delivers its current. The output_compliance bench holds the whole channel at full scale in each phase's state (cathodic: sink_en, ls1 and hs2 on; anodic: sink_en, ls2 and hs1 on; every line from a bench source through 2 kOhm, after the pulse's own discharge, warm-up and pre-close), replaces the electrode model by a voltage source and ramps it from 1 V to VHV in 200 us. The compliance is the first electrode voltage above 1 V at which the current is 1 % below its value at 1 V, and the headroom is VHV less the compliance, the V_H of Equation (1) in Design of Dual-Mode Stimulus Chip With Built-In High Voltage Generator, Section II: the high-side switch's drop, the low-side switch in triode and the sink's knee. Figures from the output_compliance bench, extracted, and the model bench's sweep of the model fitted at the same corner, both in the CI run of 3700270:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VHV | 9.5 V | 9.0 V | 10.0 V |
| current at 1 V, each phase | 1.5744 mA | 1.5728 mA | 1.5740 mA |
| output compliance, 1 % below, worst phase | 9.007 V | 8.567 V | 9.397 V |
| headroom V_H = VHV − compliance (row output_headroom, at most 0.75 V) | 0.493 V | 0.433 V | 0.603 V |
| 50 % below | 9.352 V | 8.858 V | 9.835 V |
| model, 1 % and 50 % below | 8.987 V, 9.349 V | 8.539 V, 8.854 V | 9.403 V, 9.833 V |
| model against transistors, worst (row model_compliance, at most 50 mV) | 20.2 mV | 28.0 mV | 6.0 mV |

The cathodic and anodic phases agree to 0.1 mV, because the bridge is symmetric. From 1 V to 8.5 V the current falls by 0.06 % at tt, which includes the sink's own settling (the ramp starts 6.5 us after sink_en). Over that span the low-side switch leaves its cascode level and the sink node follows the low electrode down, which the sink's output resistance hardly sees, until the sink node reaches the sink's knee (1 % low at 0.34 V, section Curves). Past the 1 % point the current falls by about 2 to 4 mA per volt, so the model is judged by the voltages at which it crosses 1 % and 50 %, not by its current there. The curve at tt is in section Curves.

## Electrode load region

The region has three bounds at full scale: a lower bound on Rs·Cdl from the stress rows, an upper bound from the output compliance, and a bound on the Cdl voltage from the pre-close.

**Lower bound, stress.** The stress rows hold for the test load at every width and code. With a low-impedance electrode the voltage that the cathodic phase leaves on Cdl can exceed the drop across Rs, and then the low-side electrode starts the anodic phase above VHV. Every electrode stays within VHV + 0.3 V, and every 5 V drain within 10.5 V at VHV = 10 V, where

Rs·Cdl ≥ W − Cdl·(0.3 V / I + 62 Ohm),

with W the phase width, I = code × 25 uA and 62 Ohm the high-side drop at ff_hot. At full scale with 150 nF this is Rs·Cdl ≥ W − 38 us, so Rs ≥ 81 Ohm at width 50 us and Rs ≥ 595 Ohm at width 127 us. Lower codes widen the region (at code 32 and width 127 us, Rs ≥ 410 Ohm, which follows from the expression and was not simulated). The region comes from the load sweep of `make width-127` at ff_hot, first on the schematic (2026-12-20) and again on the extracted core (2026-12-21, commit da737f6). In both every run fell on the side of the bound that it predicts. Two runs just inside it, 100 Ohm at width 50 and 600 Ohm at width 127, were made on the schematic only and peaked 0.270 V and 0.273 V above VHV with 10.27 V on the worst drain. Outside the region the drain-well junction of the high-side switch conducts. At 10 Ohm and width 127 on the extracted core the anodic charge came out 11.39 % over and the worst drain saw 11.032 V. Those runs predate cv_driver, and `make width-127` was not rerun with it. With cv_driver in the channel the pulse bench's drain figure on the test load at width 50 is 10.290 V at ff_hot, on cv_driver's gate steering device, whose drain is the deselected pass gate kicked about 0.29 V above VHV when its electrode steps to VHV (CI run of 831308c).

**Upper bound, output compliance.** The cathodic phase ends with I·Rs + I·W/Cdl across the electrodes, and that must stay within the output compliance at the corner (section Output compliance), so Rs ≤ V_comp/I − W/Cdl. At full scale into 150 nF:

| Corner | Output compliance | Rs at most, width 50 | Rs at most, width 127 |
|---|---|---|---|
| tt | 9.007 V | 5,386 Ohm | 4,872 Ohm |
| ss_cold | 8.567 V | 5,106 Ohm | 4,593 Ohm |
| ff_hot | 9.397 V | 5,633 Ohm | 5,120 Ohm |

Beyond the bound the cathodic phase runs out of headroom at its end and delivers less charge than the anodic phase, which starts with the Cdl voltage in its favour, so the residual grows. In the held-out pulse of width 50 into 5.6 kOhm (peak 9.345 V, beyond the bound at tt and ss_cold and inside it at ff_hot) the channel delivered 77.918 and 78.680 nC at tt (cathodic 1.06 % short) with a residual of 5.30 mV, 74.890 and 78.132 nC at ss_cold (4.9 % short) with 21.8 mV, and 78.701 and 78.729 nC at ff_hot with 0.40 mV (`make model-heldout`, extracted, commit 3700270). The model gave 77.760 and 78.678 nC with 6.33 mV, 74.810 and 77.930 nC with 21.0 mV, and 78.674 and 78.735 nC with 0.62 mV.

**Pre-close bound.** For the 1 us in which a low-side switch is closed before its high-side switch, the other electrode floats, and the Cdl voltage that the previous phase left pulls it below the sink node. The drain-well junction of that electrode's low-side switch, whose p-well is the sink node, then discharges Cdl through the electrode, the switch that is closed and Rs, outside the phase. After the cathodic phase this adds to the anodic charge. The loop carries 10 uA (10 pC in the pre-close, 0.07 mV of residual) once I·W/Cdl exceeds the junction's drop at 10 uA (its series resistance included) plus 10 uA × (Rs + 22 Ohm, the closed switch in triode): with the test load 0.630 V at tt, 0.685 V at ss_cold and 0.510 V at ff_hot, that is widths of 60, 65 and 49 us at full scale into 150 nF (junction drops from the low-side deck, hbridge alone, in the model bench of the CI run of 3700270). On the test load at width 50 (0.525 V on Cdl) the anodic pre-close carried 0.79, 0.23 and 12.5 pC in the channel and 0.86, 0.28 and 12.7 pC in the model at tt, ss_cold and ff_hot (the same model bench, read from its raw files), so at ff_hot the conduction has started at width 50. Below about 30 uA each 60 to 80 mV more on Cdl raises the current tenfold; above it the series resistance sets the current. At width 127 on the test load (1.33 V on Cdl) the anodic pre-close carried 0.209, 0.194 and 0.241 nC at tt, ss_cold and ff_hot in the channel, about 0.1 % of the phase's 200 nC, and the residual was 2.46, 2.48 and 2.81 mV; the model gave 0.212, 0.196 and 0.244 nC and 2.51, 2.77 and 2.82 mV (`make model-heldout`, extracted and model, commit 3700270). Into 5.6 kOhm at width 50 (0.525 V on Cdl) the pre-close carried 0.67, 0.19 and 8.8 pC in the channel and 0.66, 0.19 and 9.0 pC in the model. The pre-close is not shortened: it is one cycle of the 1 MHz sequencer, and a shorter one would need the other clock edge in the sequencer and its flow, for a charge of about 0.1 % of a phase at width 127 with the residual inside its limit.


## Voltage mode

With mode = 1 at the trigger, the channel drives a voltage instead of a current: V_cv = code × 125 mV between the electrodes, 0.125 to 7.875 V, with the same sequence, width, gap and discharge as the current mode. The dual-mode chip of the reference paper (Design of Dual-Mode Stimulus Chip With Built-In High Voltage Generator, Section II-C) drives its biphasic voltage with a high-voltage op amp around its own pass devices and reuses its DAC as the voltage reference; wistim does the same within its rails.

```
  DAC (code × 1.25 uA) ── CVM switch ── VREF ── R_REF 6.25 kOhm (res_high_po) ── VSS
                                          │
  E1 ── 15 R ─┬─ R ── MB ── VSS           │            VHV ──┬── diode ── PG1 ── pass 1 ── E1
              tap1 ─┐                     │                  │             ▲
  E2 ── 15 R ─┬─ R ── MB ── VSS           ▼                  └── diode ── PG2 ── pass 2 ── E2
              tap2 ─┤ mux ── INA, INR ── amplifier ── AOUT = GIN ── transconductor ─┘ (steered by PASSk)
                    │        (VLS, PMOS pairs)             ▲
  E1, E2 ── 1.8 pF Miller capacitor ── switch (PASSk) ─────┘      returns: E1, E2 ── RETk ── foot (VDD) ── VSS
```

| Block | Voltage-mode part |
|---|---|
| dac_sink | CVM (cv_en) enables the reference and the DAC with EN; the DAC's summed current flows through a 5 V PMOS switch into R_REF instead of M1's diode, and VREF = code × IREF/8 × R_REF = code × 7.8125 mV is taken at R_REF's top. The mirror, M3 and the booster stay off (the booster's bias is shunted and VC1 held at VSS). Drawn with the rest of the core. |
| cv_driver | 16:1 dividers of 16 matched high_po units (about 1 MOhm) on each electrode, switched at the bottom; an input multiplexer of drain-extended NMOS that takes the driven electrode's tap to INA and the returning electrode's tap to INR, INR held at VSS until the return closes; a folded-cascode differential difference amplifier on VLS holding (INA − INR) at (VREF − VSS); a drain-extended NMOS pair, inverting and bounded by its tail of about 240 uA, steered into the selected gate load; a diode-connected PMOS gate load in the floating domain, a 1:25 mirror into the pass PMOS (W = 100 um, L = 1 um), pulled to VHV while deselected and kept no lower than about VFL − Vt by a clamp; a return NMOS of about 100 Ohm on each electrode with a foot device gated by VDD; a bleed of 80 uA on the driven electrode; a 1.8 pF Miller capacitor from each electrode to GIN through a transmission gate; a gate-sense interlock that keeps an electrode's return open while its pass device conducts. |
| wistim_channel | CV_EN, PASS1, PASS2, RET1 and RET2 through level_shift_low, and the pass selects also through level_shift_high into the floating domain; AOUT and GIN joined here; P1S and P2S into hbridge's discharge interlock. |
| wistim_sequencer | mode, registered at the trigger; cv_en, pass1, pass2, ret1, ret2. |

Sequence, one clock cycle a step (voltage mode; sink_en, dump, hs and ls stay low):

| Step | cv_en | pass2 | ret1 | pass1 | ret2 |
|---|---|---|---|---|---|
| warm-up (2 cycles) | 1 | 0 | 0 | 0 | 0 |
| cathodic pre-close | 1 | 1 | 0 | 0 | 0 |
| cathodic (width) | 1 | 1 | 1 | 0 | 0 |
| cathodic release | 1 | 0 | 1 | 0 | 0 |
| interphase | 1 | 0 | 0 | 0 | 0 |
| anodic pre-close | 1 | 0 | 0 | 1 | 0 |
| anodic (width) | 1 | 0 | 0 | 1 | 1 |
| anodic release | 1 | 0 | 0 | 0 | 1 |
| residual | 1 | 0 | 0 | 0 | 0 |
| discharge, idle | 0 | 0 | 0 | 0 | 0 |

The pass device closes one cycle before its return switch, the reverse of the current mode's pre-close, so the returning electrode never starts one Cdl voltage below VSS. In the pre-close the returning electrode's tap counts as VSS, so the loop drives the active electrode against VSS while the other floats one Cdl voltage away; once the return closes, the loop holds the difference of the two taps, so the return switch's drop is inside the loop.

**Reference and its tracking.** V_cv = 16 × VREF = code × 2 × IREF × R_REF. With the ideal 10 uA of the current-mode benches V_cv moves with the high_po sheet resistance: VREF came out +0.03 to −0.07 % of code × 7.8125 mV at tt, +11.15 to +11.47 % at ss_cold and −11.16 to −11.22 % at ff_hot (dac_sink_vref deck, extracted core, codes 1, 8, 32 and 63, 2026-12-21). A host makes IREF from a bandgap over a resistor of the same poly type, so V_cv = code × 16 × V_BG × R_REF / (8 × R_BIAS) follows a ratio of two resistors of one type. The voltage-mode benches do exactly that: IREF is 1.2 V across a res_high_po resistor of 120 kOhm at tt (19.2 × R_REF), mirrored out of the IREF pin, and their amplitude figures below include that tracking at every corner.

**Rows.** Project rows of the voltage mode (signoff/wistim.toml), at the three corners, CI run of commit 831308c (`.ci/run` on a clean clone under two cores, 2026-12-21; dac_sink extracted, cv_driver and the other leaves from their schematics):

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| cv_amplitude: voltage between the electrodes 5 us into each phase against code × 125 mV, codes 8, 32 and 63, worst, of full scale | ≤ 2 % | 0.474 % | 0.705 % | 0.524 % | cv_codes |
| cv_settling: 5 us after each phase edge against mid-phase, full scale | ≤ 1 % | 0.060 % | 0.257 % | 0.029 % | cv_pulse |
| cv_stability: phase margin by Tian's probe at AOUT/GIN, six cases, worst | ≥ 60 deg | 88.4 deg | 88.7 deg | 87.8 deg | cv_loop |
| cv_stress_gate_5v: gate to source of any 5 V device over a voltage-mode pulse | ≤ 5.5 V | 4.783 V | 4.524 V | 5.033 V | cv_pulse |
| cv_stress_drain_5v: drain to source or body of any 5 V device | ≤ 10.5 V | 9.745 V | 9.257 V | 10.238 V | cv_pulse |
| cv_stress_1v8: any two terminals of any 1.8 V device | ≤ 1.98 V | 1.593 V | 1.349 V | 1.960 V | cv_pulse |
| cv_residual: voltage on Cdl 20 us into the discharge, full scale | printed | 82.9 mV | 81.9 mV | 83.1 mV | cv_pulse |

cv_amplitude takes codes 8, 32 and 63 from a deck whose control lines are bench sources with the sequencer's voltage-mode timing, the cathodic phase whole and the anodic phase cut to its first 6 us (the amplitude is read 5 us into it); the pulse bench runs the sequencer in d_cosim at full scale, width 50, on the test load. cv_stability is the worst of six cases, codes 1 and 63 with the test load, an open electrode and 300 Ohm, each at the cathodic mid-phase operating point with Cdl replaced by a source at V_cv × (1 − e^(−25 us/(Rs × 150 nF))); at 300 Ohm and code 63 the load asks 26 mA, beyond the pass device's bound, and that case's loop gain stays below one (its loop gain peaks 9.1, 8.6 and 11.0 dB below unity at tt, ss_cold and ff_hot, with 5.65, 4.72 and 6.76 mA through the pass device), so it has no phase margin and is printed without one. Tian's probe sits between AOUT and GIN; the Miller capacitors close their own loop inside cv_driver, away from that break, and the transient benches show that loop settled (no oscillation at codes 8, 32 and 63, ripple around mid-phase at the benches' step, at most 3.1 mV peak to peak over 1 us at mid-phase, at code 32 at ss_cold, and 1.2 mV at full scale, CI run of 831308c).

**Edges.** The driven electrode slews at about 5 to 6 V/us at full scale, the Miller capacitor charged by the amplifier's output current: at tt it reached 5.8 V at the end of the 1 us pre-close and 7.64 V 1.5 us after the return closed (cv_pulse at tt, `signoff sim` of the tree before its last change to the returns' foot, 2026-12-21), and the current peaked at 2.86, 2.85 and 2.86 mA at tt, ss_cold and ff_hot (CI run of 831308c).

**Floating electrode.** In the anodic pre-close E1 is driven against VSS while E2 floats one Cdl voltage above it. With the test load the Cdl voltage after the cathodic phase is V_cv × (1 − e^(−W/450 us)), so the floating electrode stays below V_cv × (2 − e^(−W/450 us)). At ff_hot (VHV = 10.0 V) that bound is below VHV for every code at every width up to 127 (9.81 V at code 63 and width 127). At ss_cold (9.0 V) it stays below VHV for every code at width 50 and for codes up to 57 at width 127; at tt (9.5 V) for codes up to 61 at width 127. Those ss_cold and tt bounds at width 127 were not simulated. Because the 1 us pre-close ends before the driven electrode has slewed to V_cv, the floating electrode stays well below the bound: in the anodic pre-close it reached 6.58, 5.76 and 6.85 V at tt, ss_cold and ff_hot at width 50 (CI run of 831308c), and 7.83 V at ff_hot at width 127 (`make cv-width-127`, commit 831308c), where the highest electrode stayed 1.98 V below VHV.

**Load region.** The pass device's current is bounded by the transconductor's tail: 5.65 mA at tt, 4.72 mA at ss_cold and 6.76 mA at ff_hot in the loop deck's 300 Ohm case at code 63 (CI run of 831308c). Regulation at full scale therefore needs Rs ≥ 7.875 V / I_bound less the return's resistance (about 115 Ohm, estimated), about 1.3 kOhm at tt and 1.6 kOhm at ss_cold, and V_cv + I × 115 Ohm within the pass device's headroom below VHV; the test load takes 2.5 to 2.9 mA.

**Residual.** Driving a voltage does not balance the charge: with the test load at full scale and width 50 the cathodic phase leaves about 0.82 V on Cdl, the anodic phase starts from it and ends past zero, and the 20 us discharge removes only a few percent: 82.9, 81.9 and 83.1 mV at tt, ss_cold and ff_hot after 86.2, 85.2 and 86.4 mV before the discharge (CI run of 831308c). Through the discharge path (the discharge switches, Rs and Rp, time constant about 506 us, taken from the same runs' 20 us of discharge) and the 100 us of drive in the next pulse (Rs × Cdl = 450 us), each pulse's residual decays before the next: at 10 and 100 pulses a second the electrode is back below 1 uV before the next pulse; at 1,000 pulses a second it starts each pulse at about 17.6 mV and the residual after each pulse settles at about 97 mV. These rate figures are computed from the measured residual and time constant, not simulated. At width 127 the residual was 455.7 mV at ff_hot (`make cv-width-127`, commit 831308c). The residual row gates nothing until a balancing scheme is planned.

![Voltage-mode pulse](cv_pulse_tt.png)

The full-scale voltage-mode pulse at tt (cv_pulse bench, whole channel with the sequencer in d_cosim, extracted core, `make cv-pulse`, commit 831308c): E2 is driven to 7.875 V above E1 for 50 us, then E1 to 7.875 V above E2; the current falls through each phase as Cdl charges.

## Electrical characteristics

Unless the Run column says otherwise, every figure is from the CI run of commit 831308c on 2026-12-21: `.ci/run` on a clean clone under two cores (`taskset -c 0,1`), both signoff configurations, the three corners, and the mismatch samples that a row asks for. The CI run of e4493af (the voltage-mode codes deck shortened) gave the same value for every row at every corner and sample. The CI run of 11623c7 (the sequencer's flop reset_fresh, 2026-12-22) gave the same figure for every row to the digits printed here, except the rows that its routed sequencer sets, whose Run column names it. cv_driver joined the channel in 831308c, so every channel bench holds it; the figures that moved against the CI run of 3700270 are named in the README's section Results. "Worst" is the worst corner or sample, named in the next column. "Extracted" means the mix described at the top, and "model" means the Verilog-A model against the extracted transistors at the same corner.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Charge per phase against 78.75 nC, typical | ≤ 2 % | 0.041 % | tt | extracted | CI |
| Charge per phase against 78.75 nC, every corner | ≤ 4 % | 0.138 % | ss_cold | extracted | CI |
| Residual electrode voltage before discharge | ≤ 15 mV (stretch 5 mV) | 0.356 mV | ss_cold | extracted | CI |
| Current within 1 % of final 2 us after each phase edge | ≤ 1 % | 0.034 % | tt | extracted | CI |
| 5 V device, gate to source (source by potential), full cycle | ≤ 5.5 V | 5.252 V | ff_hot | extracted | CI |
| 5 V device, drain to source or body, full cycle | ≤ 10.5 V | 10.290 V | ff_hot | extracted | CI |
| 1.8 V device, any two terminals, full cycle | ≤ 1.98 V | 1.961 V | ff_hot | extracted | CI |
| Idle current, all three supplies | ≤ 4 uA | 1.806 uA | tt | extracted, routed sequencer on transistors | CI, 11623c7 |
| Active overhead beyond the load current, full scale (stretch) | ≤ 200 uA | 212.9 uA, missed | tt | extracted | CI |
| Full-scale gain error, untrimmed, 20 samples a corner | ±4 % | +1.04 % (range -0.89 to +1.04 %) | ff_hot sample 10 | extracted | CI |
| Full-scale gain error, 100 samples a corner | ±4 % | -3.170 % (range -3.170 to +1.938 %) | ss_cold sample 12 | extracted | `make mismatch`, commit 8753bbb, 2026-12-21 |
| Largest INL over 64 codes into the electrode at 9.5 V, 8 samples | ≤ 0.75 LSB | 0.699 LSB | tt sample 4 | extracted | CI |
| The same, last schematic run | ≤ 0.75 LSB | 0.533 LSB | tt | schematic | `signoff run` before the layout, 2026-12-20 |
| The same, 100 samples | ≤ 0.75 LSB | 0.677 LSB | tt sample 94 | extracted | `make mismatch`, commit 8753bbb, 2026-12-21 |
| Full-scale current change, sink node 1.0 to 4 V | ≤ 1 % | 0.0040 % | ss_cold | extracted | CI, both configurations |
| Booster phase margin, codes 1 and 63, sink node 1.0 and 4 V | ≥ 60 deg | 78.2 deg | ff_hot | extracted | CI |
| Floating rail settled after the supply ramps | ≤ 100 us | 54.8 us | ss_cold | extracted | CI |
| Electrode current while the supplies ramp and the logic leaves reset | ≤ 10 uA | 0.637 uA | ff_hot | extracted | CI |
| Charge per phase, model against transistors, predicted from block decks | ≤ 2 % | 0.046 % | ss_cold | model | CI |
| Electrode voltage after 200 pulses at 1 kHz without discharge (stretch, no limit) | | 18.8 to 34.9 mV | tt to ss_cold | model | CI |
| Sequencer bench failures; outputs unknown after reset | 0; 0 | 0; 0 | Icarus | RTL | CI, 11623c7 |
| Setup and hold slack, slow library (ss, 100 C, 1.60 V), 5 % derate | ≥ 0 ns | 794.91 / 0.456 ns | flow | routed netlist | CI, 11623c7 |
| Setup and hold slack, fast library (ff, -40 C, 1.95 V), 5 % derate | ≥ 0 ns | 798.08 / 0.119 ns | flow | routed netlist | CI, 11623c7 |
| Route violations | 0 | 0 | flow | routed netlist | CI, 11623c7 |

The project's own rows:

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| 1.8 V device of dac_sink through enable, code, disable and voltage-mode edges | ≤ 1.98 V | 1.963 V | ff_hot | extracted | CI |
| 5 V gate to source in the same bench | ≤ 5.5 V | 5.255 V | ff_hot | extracted | CI |
| Model against the transistors' operating points at codes 1, 2 and 4 | ≤ 1 % | 0.057 % | ss_cold | model | CI |
| Model's residual against the transistors' after one pulse | ≤ 0.05 mV | 0.042 mV | ss_cold | model | CI |
| Model's full-scale current at 0.2 and 0.6 V sink node, of full scale | ≤ 1 % | 0.20 % | tt | model | CI |
| Model's current at code 0 | ≤ 0.1 uA | 0.0035 uA | ff_hot | model | CI |
| Model's charge per phase against code × 25 uA × 50 us, gain fitted from the circuit | ≤ 4 % | 0.33 % | ss_cold | model | CI |
| Headroom below VHV at the output compliance (1 % below the current at 1 V), full scale, worst phase | ≤ 0.75 V | 0.603 V | ff_hot | extracted | CI |
| Model's electrode voltages at 1 % and 50 % below the current at 1 V against the transistors', worst | ≤ 50 mV | 30.2 mV | ss_cold | model | CI |

The voltage mode's project rows are in section Voltage mode. signoff/dac_sink.toml judged the drawn core alone in the same run, with its new CVM and VREF ports and R_REF drawn: SIGNOFF PASS, with zero DRC errors, an LVS match and the compliance row at 0.0040 % (ss_cold, extracted). signoff/wistim.toml also ended SIGNOFF PASS with signoff/pending empty. The four planted faults were caught in that run: the swapped booster inputs by the compliance row, the M2 unit wired as a dummy by model_fit_charge, the anodic width taken from its pin by the sequencer bench, and cv_driver's Miller-capacitor switches driven by the other side's select by cv_stability (−20.2 deg at tt in a copy of the tree with the fault applied, `signoff sim`, 2026-12-21).

The specification names the gain and INL rows as schematic rows. Every bench that holds dac_sink simulates its extraction, which is the stricter source, so those rows are judged on the extraction in CI, and the schematic figures are kept beside them from the last runs that simulated the schematic.

## Supply current

Between pulses (idle bench at tt, 30 us after reset, clock running at 1 MHz, trigger low, routed sequencer on the kit's transistors with its wire capacitance, CI run of 11623c7):

| Supply | Current |
|---|---|
| VHV | 1.530 uA |
| VLS | 0.128 uA |
| VDD, channel | 0.072 uA |
| VDD, sequencer | 0.077 uA |
| Total | 1.806 uA |

VHV's share rose from 1.210 uA (CI run of 3afca6e) with cv_driver in the channel: its off pass devices leak from VHV into the electrodes, which the discharge switches hold at VSS (about 0.16 uA each at tt in cv_driver's block deck).

The flow builds a clock tree for the gated branch alone, so between pulses the free-running clock reaches the clock gate and the six flops that stay on it as one routed net, with no buffer. With the tree of the stock flow (nine clkbuf_16 on that branch) the sequencer drew 0.956 uA (CI run of f573a55). The kit's standard cells carry no junction areas, so their junction leakage is left out.

During a full-scale pulse (pulse bench, 115 us from the start of warm-up to the start of discharge, CI run of 831308c):

| Corner | VHV | VLS | VDD | Load | Overhead |
|---|---|---|---|---|---|
| tt | 158.9 nC | 12.8 nC | 10.3 nC | 157.4 nC | 212.9 uA |
| ss_cold | 158.2 nC | 12.4 nC | 10.3 nC | 157.3 nC | 205.5 uA |
| ff_hot | 159.2 nC | 13.3 nC | 10.3 nC | 157.5 nC | 220.4 uA |

The overhead is the supply charge less the load charge over the window. The dump carries 9.9 nC of it at tt (86 uA), the DAC units and the reference 10.3 nC from VDD (90 uA), and the booster, rails and interlock sense the rest. The stretch row of 200 uA is missed. A one-cycle warm-up or a leaner booster is what it needs.

## Curves

All curves are from runs at tt on the extracted core, made by `make plots` on 2026-12-21.

![Full-scale pulse](pulse_tt.png)

The full-scale pulse (pulse bench, whole channel with the sequencer in d_cosim): 1.575 mA for 50 us each way, with 10 us between the phases and the discharge after the anodic phase.

![INL and DNL](linearity_tt.png)

INL and DNL against the line through codes 0 and 63. The upper panel is from operating points at every code (codes bench, dac_sink with the sink node at 3 V): 0.021 LSB at most, a smooth bow with its top at code 30, and 0.0014 LSB of DNL. The lower panel is the inl bench's staircase into the electrode, 2 us a code: 0.610 LSB at code 1 and 0.611 LSB of DNL into code 2. Its code 1 is still charging the diode node from code 0 when its step ends, and from code 2 on the staircase follows the operating points.

![Sink current against sink-node voltage](sink_voltage_tt.png)

Full-scale current against the sink-node voltage, from the knee bench (1.2 V down to 0 V) and the compliance bench (4 V down to 1.0 V), both slow ramps. The current is 1 % below its 4 V value at 0.344 V and 10 % below at 0.213 V, and it moves by 0.0021 % from 1.0 to 4 V. The step at the 4 V end is the start of the ramp, whose displacement current (about 20 nA) counts against the compliance figure.

![Electrode current against electrode voltage](output_compliance_tt.png)

Electrode current against electrode voltage at full scale, from the model bench at tt, which runs the output_compliance deck on the transistors and the same ramp on the model fitted from its block decks (section Output compliance). The right panel is the knee, with the 1 % and 50 % points marked. The model crosses 1 % 20 mV below the transistors and 50 % 2 mV below.

![Booster loop gain and phase](booster_loop_tt.png)

Gain-boost loop gain by Tian's method, loop broken between the BOUT and G3 ports of the extracted dac_sink:

| Code | Sink node | Gain at 10 kHz | Crossover | Phase margin |
|---|---|---|---|---|
| 1 | 1.0 V | 50.9 dB | 3.56 MHz | 80.5 deg |
| 1 | 4.0 V | 51.3 dB | 3.73 MHz | 80.0 deg |
| 63 | 1.0 V | 51.0 dB | 3.67 MHz | 82.9 deg |
| 63 | 4.0 V | 51.2 dB | 3.81 MHz | 82.7 deg |

The phase is already near -72 deg at 10 kHz, so the gain there is not the loop's DC gain.

![dac_sink layout](dac_sink_layout.png)

dac_sink as drawn by layout/dac_sink.tcl: 84,725 um² (296.2 × 286.0 um), clean in DRC (the kit's KLayout deck and Magic's full rules) and matched in LVS (936 devices, 72 ports). The area is reported, not judged.

## Verilog-A model

model/wistim.va models the channel between its electrodes, continuous in time and without events. Its ports are vhv, e1, e2, sn (the sink node), vss and, as voltages, the two phase lines (cath, driven by hs2, and anod, driven by hs1), the low-side lines ls1 and ls2, dump and dis; the code is an instance parameter.

| Term | Equation | Fitted from, at the same corner |
|---|---|---|
| current against code | I_code = 25 uA · code · (1 + gain) + I_inl(code) | operating points at all 64 codes (codes bench), which the table reproduces exactly |
| sink current, in each phase | I_sink = I_code · k · (s(V_sn) + (V_sn − V_ref) · gout / I_full), with s = tanh((V_sn/vknee)^nknee)^(1/nknee); the output conductance scales with the code's current, so code 0 sinks nothing | knee ramp 1.2 to 0 V (vknee, nknee), compliance ramp 3.0 to 3.9 V (gout = 1/R_out at full scale), V_ref = 3 V |
| edge settling | first-order lag of time constant tau on each phase | bridge deck: the electrode current's rise after each hand-over from the dump, both phases |
| phase imbalance | k = kcath or kanod, fitted apart, each the product of a bridge gain and a sink gain | bridge deck: each phase's electrode charge less its pre-close against its full-scale bench current; sink deck: dac_sink's mean current over each phase against the code table's full scale |
| high-side and discharge switches | Ron of hs1 and hs2, discharge 1 kOhm | bridge deck: the drop from VHV to the electrode at mid-phase |
| low-side switches, the sink's cascode with a triode floor | I_ls = I_tri · I_sat / (I_sat^4 + I_tri^4)^(1/4), I_tri = (E_low − V_sn)/Ron_ls, I_sat = ((V0 − V_sn)/a)^2, so the sink node is the smaller of E_low − I·Ron_ls and V0 − a·√I, joined smoothly; on while its ls line is high | low-side deck, hbridge alone in each phase's state: the sink node held at 0.3 V with 1.575 mA into the low electrode (Ron_ls), and the low electrode held at VHV/2 with 1.575 mA and 25 uA drawn from the sink node (V0 and a through both points) |
| dump | while dump is high, I_code − ((V0d − V_sn)/a_d)^2 leaves the sink node, so the dump holds it at its own cascode level | low-side deck: the dump alone with the same two currents |
| drain-well diodes | from the sink node to each electrode: V = n kT/q · ln(I/Is + 1) + I·Rs, straight above 10 mA | low-side deck, the other phase's pre-close state: the sink node held at 2.5 V and 1 uA, 10 uA, 100 uA and 1 mA drawn out of the electrode; a linear least-squares fit of V against ln I, 1 and I |
| electrode nodes | 200 fF from each electrode to VSS | not fitted: the channel's estimated wire load on E1 and E2 |
| load | the electrode model of the bench | |

No term divides by the current, so code 0 is legal. The model bench (`python3 -m wistim.modelbench full`) runs six block decks at the corner that signoff sets (codes, compliance, knee, the low-side deck of hbridge alone, the bridge deck of hbridge alone with a full-scale bench current on its sink node, and the sink deck of dac_sink alone through the pulse's timing), fits, and runs the model for one pulse, through the output-compliance ramp, at six comparison points (codes 0, 1, 2 and 4, and full scale at 0.2 and 0.6 V) and for 200 pulses at 1 kHz without discharge. Only then does it run the whole channel's transistor pulse and output-compliance ramp, with which it compares the model's charge per phase, residual and compliance, so model_agreement and model_compliance are predictions from block decks. A fit that cannot identify a parameter (a knee outside the sweep, a sweep whose current levels off only near its top, a code table without a span, a straight-line scatter of more than 0.01 %, a sink node that does not fall as the current rises, diode points more than 2 mV off the junction's curve or with a negative series resistance) stops the bench. The knee is fitted by scipy's least_squares, which ends on relative tolerances, so a tie in the last digits of the sweep cannot stop it; the other fits are closed forms or linear least squares. The discharge resistance is not fitted. It stays at the 1 kOhm of the switch's sizing.

Fitted parameters (model bench in the CI run of 3700270, from the extracted core's block decks at each corner):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain | -0.104 % | -0.235 % | -0.030 % |
| kcath, kanod | 1.00034, 1.00025 | 1.00057, 1.00076 | 1.00005, 1.00003 |
| of which bridge (hand-overs) | 1.00003, 1.00004 | 1.00003, 1.00004 | 1.00003, 1.00004 |
| of which sink (start-up tail, interphase recovery) | 1.00031, 1.00021 | 1.00054, 1.00072 | 1.00001, 0.99999 |
| tau | 0.16 ns | 0.20 ns | 0.12 ns |
| gout (1/R_out) | 5.1 nS | 8.8 nS | 2.7 nS |
| vknee, nknee | 148 mV, 1.04 | 140 mV, 1.15 | 167 mV, 0.99 |
| knee fit, rms | 0.31 % | 0.45 % | 0.19 % |
| Ron hs1, hs2 | 66.7, 66.7 Ohm | 66.8, 66.7 Ohm | 71.6, 71.6 Ohm |
| Ron ls1, ls2 (triode, sink node at 0.3 V) | 22.1, 22.1 Ohm | 23.9, 23.9 Ohm | 23.0, 23.0 Ohm |
| V0, a of ls1 and ls2 | 2.789 V, 9.73 V/√A | 2.237 V, 9.13 V/√A | 3.417 V, 11.15 V/√A |
| sink node at full scale and at code 1 (V0 − a·√I) | 2.403, 2.740 V | 1.874, 2.191 V | 2.974, 3.361 V |
| V0, a of the dump | 2.397 V, 7.62 V/√A | 1.891 V, 7.20 V/√A | 2.981 V, 8.77 V/√A |
| drain-well diode Is, n kT/q, Rs (both switches) | 5.4 fA, 28.1 mV, 31.2 Ohm | 0.067 fA, 25.4 mV, 31.6 Ohm | 7.1 pA, 33.8 mV, 30.1 Ohm |

The low-side switch's gate sits at VGD, so while the electrode is high it is a source follower that sets the sink node at V0 − a·√I. As the low electrode falls toward that level the switch leaves saturation and the sink node follows the electrode down; in the model this happens within Ron_ls·I (about 35 mV) of that level and in the transistors more gradually, and the current does not see the difference, because the sink node is then still far above the sink's knee. The dump has its body at VSS rather than on the sink node, so at full scale it holds the sink node 0.27 to 0.34 V below the level that a low-side switch sets (2.095 against 2.403 V at tt). The drain-well diode is the junction between the n+ drain of ls1 or ls2, on its electrode, and the isolated p-well, which is tied to the sink node; it conducts when the floating electrode of a pre-close is pulled below the sink node (section Electrode load region). tau comes from a bench current that is already in regulation when the hand-over starts, so it holds only the switches' own delay. The channel's booster recovery at the anodic edge is carried by the sink gain as charge, not as a lag.

Model rows at each corner (model bench, CI run of 3700270):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge per phase against the transistors (model_agreement), a prediction from block decks | 0.010 % | 0.019 % | 0.0068 % |
| Cathodic charge, model / transistors | 78.697 / 78.705 nC | 78.611 / 78.623 nC | 78.733 / 78.738 nC |
| Anodic charge, model / transistors | 78.691 / 78.699 nC | 78.626 / 78.641 nC | 78.744 / 78.749 nC |
| Residual after one pulse, model / transistors | 0.168 / 0.170 mV | 0.310 / 0.330 mV | 0.286 / 0.280 mV |
| Codes 1, 2 and 4, worst against the transistors | 0.034 % | 0.057 % | 0.0047 % |
| Full scale at 0.2 and 0.6 V sink node, of full scale | 0.20 % | 0.099 % | 0.14 % |
| Code 0 | 0.0020 uA | 0.0016 uA | 0.0035 uA |
| Electrode voltage at 1 % and 50 % below the current at 1 V, against the transistors (model_compliance) | 20.2, 2.3 mV | 28.0, 3.4 mV | 6.0, 1.7 mV |
| 200 pulses at 1 kHz without discharge | 18.7 mV | 34.7 mV | 29.1 mV |
| model_fit: charge against nominal | 0.20 % | 0.33 % | 0.13 % |

The model gives the code-1 current within 0.06 % at every corner because the code table comes from operating points, not from the staircase, whose code 1 still carries the settling from code 0. After 200 pulses the electrode is still rising, and `make model-record` runs 2,000 pulses to give the level in the next section.

Held-out pulses (`make model-heldout`, commit 3700270, 2026-12-21): the model bench's fit at each corner, then one full-scale pulse of another width and load on the model and on the whole channel (extracted core), with the same control lines from bench sources. No parameter comes from these pulses.

| Pulse | Corner | Charge per phase, model / transistors | Worst phase | Residual, model / transistors | Anodic pre-close, model / transistors |
|---|---|---|---|---|---|
| width 50 into 5.6 kOhm, peak 9.345 V | tt | 77.760 / 77.918 nC, 78.678 / 78.680 nC | 0.20 % | 6.33 / 5.30 mV | 0.66 / 0.67 pC |
| | ss_cold | 74.810 / 74.890 nC, 77.930 / 78.132 nC | 0.26 % | 21.0 / 21.8 mV | 0.19 / 0.19 pC |
| | ff_hot | 78.674 / 78.701 nC, 78.735 / 78.729 nC | 0.034 % | 0.62 / 0.40 mV | 9.0 / 8.8 pC |
| width 127 into the test load, 1.33 V on Cdl | tt | 199.887 / 199.866 nC, 200.081 / 200.053 nC | 0.014 % | 2.51 / 2.46 mV | 0.212 / 0.209 nC |
| | ss_cold | 199.670 / 199.664 nC, 199.904 / 199.853 nC | 0.025 % | 2.77 / 2.48 mV | 0.196 / 0.194 nC |
| | ff_hot | 199.977 / 199.977 nC, 200.218 / 200.217 nC | 0.0004 % | 2.82 / 2.81 mV | 0.244 / 0.241 nC |

Before the low-side switch was modelled as the sink's cascode, the first of these pulses came out 13.6 and 14.4 % short on the model at tt, and at width 127 the model's residual was 1.14 mV against 2.46 mV, because it had no pre-close conduction (design review, C2 and C9).

## Conditions outside the specification that were run

These runs are make targets outside CI. The README gives their tables in full.

| Run | Conditions | Result | Source, run |
|---|---|---|---|
| Crossings (`make crossings`) | gain, compliance, booster_loop and pulse at ss 0 C with VDD 1.98 V, VLS 5.5 V, VHV 10.0 V and low passives, ff 85 C with 1.62 V, 4.5 V, 9.0 V and high passives, sf and fs at 27 C, and fs 0 C with 1.62 V, 5.5 V, 9.5 V, where a pulse of width 90 also runs | every limit of the CI corners met except the overhead stretch, missed at every crossing at width 50 as at the CI corners (206.8 to 220.3 uA). Gain error -0.494 to +0.015 %, compliance 0.0050 %, phase margin 77.6 deg or more, charge error 0.429 %, residual 0.90 mV (width 90), stress 5.056 V gate, 10.056 V drain, 1.756 V on 1.8 V devices. At fs 0 C the gate figure is M3 through the interphase, and G3 is kicked 0.26 V above VLS at the pre-close edge that follows | extracted, 2026-12-21, da737f6 |
| Supply orders (`make supply-orders`) | all six orders of VHV, VLS and VDD, 20 us ramps, latches preset unsafe, at ss_cold, ff_hot, sf and fs, and VDD held at 0 V for 200 us at ss_cold and ff_hot | every run inside: electrode current 353 nA at most (limit 10 uA), rail settled 63.3 us after VHV's ramp at most (64.5 us with VDD held, limit 100 us), stress 5.013 V gate, 10.120 V drain, 1.800 V. With VLS before VHV both electrodes rise up to 0.92 V above a VHV that is still at 0 V, and at sf with VHV, VDD, VLS the high-side shifters' flip lifts both floating electrodes 0.19 V above VHV for a few nanoseconds | extracted, 2026-12-21, da737f6 |
| Reset runs (`make reset-run`) | rst_n asserted for 2.5 us mid-cathodic and, in the next pulse, mid-anodic, at ss_cold and ff_hot | no overlap of a high-side switch with the discharge switches, electrodes at least 0.085 V below VHV, stress 5.053 V gate, 10.144 V drain, 1.936 V | extracted, commit 2c71845, 2026-12-21 |
| Width 127 (`make width-127`) | full scale, width 127 into the test load at ff_hot and fs, and a load sweep from 3 kOhm to 10 Ohm at widths 50 and 127 at ff_hot | test load inside every limit at width 127 (charge 0.096 %, residual 2.82 mV, drain 10.042 V). At 1 kOhm and width 127 the residual (5.55 mV) misses only its stretch. 300 Ohm and 10 Ohm at width 127 lie outside the load region and miss the drain limit (10.710 and 11.032 V), the residual and the settling. At width 50 the overhead stretch is missed (220.5 to 220.8 uA), as in the CI pulse | extracted, 2026-12-21, da737f6 |
| Mismatch (`make mismatch`) | gain at tt, ss_cold and ff_hot and inl at tt, 100 samples each at signoff's default seeds | all 400 samples inside: gain error -3.170 to +1.938 % (sigma 0.81 to 0.98 %), INL 0.482 to 0.677 LSB, worst at code 1. The schematic run of 2026-12-20 gave -2.137 to +2.156 % and 0.399 to 0.559 LSB | extracted, commit 8753bbb, 2026-12-21 |
| Model record (`make model-record`) | the model bench at tt, ss_cold and ff_hot with 2,000 pulses at 1 kHz without discharge, with the model before its low-side switches became the sink's cascode | 26.2, 48.7 and 41.9 mV at tt, ss_cold and ff_hot, against 19.3, 36.0 and 31.0 mV after 200 pulses. The electrode model's 1 MOhm leak (150 ms with 150 nF) sets the level, about 150 times one pulse's residual | model fitted from the extracted core's block decks, commit c768a92, 2026-12-21 |

The crossings, the supply orders and the width-127 runs were made on the extracted core (dac_sink from its Magic extraction, the other blocks from their schematics) on 2026-12-21 at commit da737f6. The reset runs and the mismatch run were made on the schematic of dac_sink, before its layout took the place of its leaf netlists in the benches, and were not repeated on the extraction. The README gives each run in full.
