# wistim

Wistim is one biphasic constant-current stimulator channel for an implantable neurostimulator on SKY130, built at transistor level. A 6-bit thermometer DAC of 63 PMOS units sets code × 1.25 uA, a 1:20 mirror with a gain-boosted cascode sinks code × 25 uA (1.575 mA at code 63), and an H-bridge of drain-extended switches steers that current through the electrode in either direction. It runs from VHV (9.0 to 10.0 V), VLS (4.5 to 5.5 V) and VDD (1.62 to 1.98 V) and draws 1.81 uA between pulses, 0.08 uA of it in the sequencer (idle bench at tt, routed sequencer on the kit's transistors, extracted core, CI run of 11623c7). With the sequencer's input mode at 1 it drives a voltage instead, code × 125 mV between the electrodes (section Voltage mode). The test load is 3 kOhm in series with 150 nF parallel 1 MOhm. The core (DAC array, mirror, gain-boosted sink and booster) is drawn in Magic, clean in DRC and LVS, and every bench that holds it simulates its extracted netlist. Its output compliance at full scale is 9.005 V with VHV at 9.5 V, and it leaves 0.43 to 0.60 V of headroom below VHV over the corners (output_compliance bench, extracted, CI run of 831308c). A Verilog-A model fitted from block decks at each corner predicts the channel's charge per phase and its output compliance and carries the long records. The datasheet, doc/datasheet.md, gives the pins, operating conditions, every row with its source and run, the curves, the model and the electrode load region.

The gain-boosted sink sets the channel apart. A PMOS-input folded-cascode booster on VLS holds the drain of the 20-unit mirror output M2 at the drain of the reference M1, so the output resistance is g_m3 r_o2 r_o3 (1 + A_V) and the full-scale current moves by 0.004 % at most while the sink node swings from 1.0 to 4 V (compliance bench, extracted core). M3 and the low-side switches sit in isolated p-wells tied to their sources, so the impact-ionisation current of the drain-extended devices returns into the mirror's current instead of adding to the electrode current.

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

During the cathodic phase hs2 and ls1 are on and the sink pulls the current from VHV through E2, the load and E1. The anodic phase uses hs1 and ls2. Around each phase edge the dump switch carries the sink current from VLS, so the booster is in regulation when an electrode takes over. After the anodic phase the discharge switches short both electrodes to VSS and stay on while idle.

## Results

The table is from one `.ci/run` on a clean clone of commit 831308c on 2026-12-21 under `taskset -c 0,1` (both configurations through `make test`, all three corners, mismatch where the row asks for it), with dac_sink drawn. Both configurations ended SIGNOFF PASS, signoff/pending was empty, and all four planted faults were caught. The CI run of the next commit, e4493af, which shortened the voltage-mode codes deck, gave the same value for every row at every corner and sample. The CI run of 11623c7 on 2026-12-22, which added the sequencer's flop reset_fresh (failure log, section Logic), gave the same figure for every row to the digits printed here, except the idle current (1.806 uA, from 1.807) and the slack rows, which its routed sequencer sets; the table gives those from it, and the logic rows. Commit 831308c put cv_driver into the channel, so every channel bench holds it; against the CI run of 3700270 the figures that moved are the 5 V and 1.8 V stress of the pulse (cv_driver's deselected pass gates are kicked above VHV when an electrode steps to VHV, and the core's new switches add to the 1.8 V figure), the idle current (the off pass devices' leakage from VHV), the electrode current at power-up (now worst at ff_hot), the mismatch rows (the core gained devices, and a sample's draws follow the netlist; we take that to be the cause and did not trace it further) and, in their last digits, the model's rows and the rest. Every row still holds. Every bench that holds dac_sink simulates its extracted netlist (C only, from Magic), and the other analog blocks (gate_rail, float_rail, supply_monitor, the two level shifters, cv_driver, hbridge and the channel level) are simulated from their schematics with junction areas on every device. "Extracted" in the Source column means that mix. The sequencer rows come from Icarus and the OpenROAD flow, where no analog corner applies. The worst corner and sample is named.

| Row | Limit | Worst figure | Where | Source | State |
|---|---|---|---|---|---|
| Charge per phase, typical (charge_typical) | ≤ 2 % | 0.041 % | tt | extracted | met |
| Charge per phase, every corner (charge) | ≤ 4 % | 0.138 % | ss_cold | extracted | met |
| Residual before discharge (residual) | ≤ 15 mV | 0.356 mV | ss_cold | extracted | met (stretch 5 mV met too) |
| Settling 2 us after each phase edge (settling) | ≤ 1 % | 0.034 % | tt | extracted | met |
| 5 V gate-source stress (stress_gate_5v) | ≤ 5.5 V | 5.252 V | ff_hot | extracted | met |
| 5 V drain stress (stress_drain_5v) | ≤ 10.5 V | 10.290 V | ff_hot | extracted | met |
| 1.8 V stress (stress_1v8) | ≤ 1.98 V | 1.961 V | ff_hot | extracted | met |
| Idle current, three supplies (idle_current) | ≤ 4 uA | 1.81 uA | tt | extracted, routed sequencer on transistors | met |
| Active overhead (overhead, stretch) | ≤ 200 uA | 212.9 uA | tt | extracted | missed |
| Full-scale gain error, 20 samples a corner (gain_error) | ±4 % | -0.89 to +1.04 % | ff_hot | extracted | met |
| INL, 8 samples (inl) | ≤ 0.75 LSB | 0.699 LSB | tt | extracted | met |
| Compliance, sink node 1.0 to 4 V (compliance, both configurations) | ≤ 1 % | 0.0040 % | ss_cold | extracted | met |
| Booster phase margin, codes 1 and 63, sink node 1.0 and 4 V (booster_stability) | ≥ 60 deg | 78.2 deg | ff_hot | extracted | met |
| Floating rail settled after the ramps (startup_rail) | ≤ 100 us | 54.8 us | ss_cold | extracted | met |
| Electrode current during power-up (startup_quiet) | ≤ 10 uA | 0.64 uA | ff_hot | extracted | met |
| Model against transistors, charge per phase, predicted from block decks (model_agreement) | ≤ 2 % | 0.046 % | ss_cold | model against extracted | met |
| Electrode voltage after 200 pulses without discharge (accumulation, stretch) | none | 18.8 to 34.9 mV | tt to ss_cold | model | measured |
| Sequencer bench failures (logic_bench) | 0 | 0 | Icarus | RTL | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL | met |
| Setup and hold slack, slow corner | ≥ 0 ns | 794.91 / 0.456 ns | ss_100C_1v60 | routed netlist | met |
| Setup and hold slack, fast corner | ≥ 0 ns | 798.08 / 0.119 ns | ff_n40C_1v95 | routed netlist | met |
| Route violations | 0 | 0 | flow | routed netlist | met |
| 1.8 V stress in dac_sink through enable, code, disable and voltage-mode edges (project row) | ≤ 1.98 V | 1.963 V | ff_hot | extracted | met |
| 5 V gate-source stress in the same bench (project row) | ≤ 5.5 V | 5.255 V | ff_hot | extracted | met |
| Model against transistors at codes 1, 2 and 4 (project row model_codes) | ≤ 1 % | 0.057 % | ss_cold | model against extracted | met |
| Model's residual against the transistors' (project row model_residual) | ≤ 0.05 mV | 0.042 mV | ss_cold | model against extracted | met |
| Model's full-scale current at 0.2 and 0.6 V sink node, of full scale (project row model_knee) | ≤ 1 % | 0.20 % | tt | model against extracted | met |
| Model's current at code 0 (project row model_code_zero) | ≤ 0.1 uA | 0.0035 uA | ff_hot | model | met |
| Model's charge per phase against nominal, gain fitted from the circuit (project row model_fit_charge) | ≤ 4 % | 0.33 % | ss_cold | model | met |
| Headroom below VHV at the output compliance, full scale, worst phase (project row output_headroom) | ≤ 0.75 V | 0.604 V | ff_hot | extracted | met |
| Model's electrode voltages at 1 % and 50 % below the current at 1 V against the transistors' (project row model_compliance) | ≤ 50 mV | 30.2 mV | ss_cold | model against extracted | met |
| Voltage mode: amplitude 5 us into each phase, codes 8, 32 and 63, of full scale (project row cv_amplitude) | ≤ 2 % | 0.705 % | ss_cold | extracted | met |
| Voltage mode: settling 5 us after each phase edge against mid-phase, full scale (project row cv_settling) | ≤ 1 % | 0.257 % | ss_cold | extracted | met |
| Voltage mode: loop phase margin, codes 1 and 63, test load, open and 300 Ohm (project row cv_stability) | ≥ 60 deg | 87.8 deg | ff_hot | extracted | met |
| Voltage mode: 5 V gate-source stress over a pulse (project row cv_stress_gate_5v) | ≤ 5.5 V | 5.033 V | ff_hot | extracted | met |
| Voltage mode: 5 V drain stress over a pulse (project row cv_stress_drain_5v) | ≤ 10.5 V | 10.238 V | ff_hot | extracted | met |
| Voltage mode: 1.8 V stress over a pulse (project row cv_stress_1v8) | ≤ 1.98 V | 1.960 V | ff_hot | extracted | met |
| Voltage mode: voltage on Cdl 20 us into the discharge, full scale (project row cv_residual, stretch) | none | 81.9 to 83.1 mV | ss_cold to ff_hot | extracted | measured |

Against the last schematic run (`signoff run` before the layout existed) the extraction moved the INL from 0.533 to 0.653 LSB over the 8 samples and widened the gain-error spread from ±2.2 % to -3.2..+1.9 % (mean -0.33 %, sigma 1.06 % at tt over 20 samples). Both keep inside their limits. With the voltage-mode devices in the drawn core the 20 samples a corner gave -0.89 to +1.04 % and the INL 0.699 LSB (CI run of 831308c).

The stress script takes each 5 V device's source at every sample by potential (the lower diffusion terminal of an NMOS, the higher of a PMOS), and checks each diffusion terminal against the other and against the body for the drain figure, so a device that Magic names backwards reads as its schematic does. The CI run of 8753bbb, which took the netlist's source, gave 5.161 V at tt on MDIS3, whose extracted source is G3 (failure log, section Drawn core). The worst gate-source figure of the pulse is now 5.053 V at ff_hot, on the high-side shifter's output PMOS at the enable edge, and the core_stress row reads 5.255 V at ff_hot, on the ls1 driver's PMOS while its drain (LS1G) is kicked above VGD, a device whose drain now counts as its source. With cv_driver in the channel the worst gate-source figure of the current-mode pulse is 5.252 V at ff_hot on cv_driver's pass-gate pull-up (xmu1, gate to drain) and the drain figure 10.290 V on its gate steering device (xmsw1, drain to body): a deselected pass gate is kicked about 0.29 V above VHV when its electrode steps to VHV, against 0.38 V before the pull-up was widened (failure log, section Voltage buffer).

The idle figure holds the routed sequencer on the kit's transistors beside the channel: 1.530 uA from VHV, 0.128 uA from VLS and 0.149 uA from VDD, of which 0.077 uA is the sequencer's (CI run of 11623c7). VHV's share was 1.210 uA before cv_driver joined the channel; its off pass devices leak from VHV into the electrodes that the discharge switches hold at VSS. The flow builds a clock tree for the gated branch alone, so the free-running clock is a single routed net between pulses (failure log, section Routed sequencer). Before that change the sequencer drew 0.956 of 2.364 uA (CI run of f573a55). The long decks (pulse, power-up, idle, gain, inl, compliance, core stress and the model's transistor decks) solve with KLU (`option klu`), which takes about half the time of ngspice's default solver on the extracted core. booster_loop keeps the default solver.

The output_compliance bench holds the whole channel at full scale in each phase's state and ramps a source in place of the electrode from 1 V to VHV in 200 us. In the CI run of 831308c the headroom was 0.495, 0.431 and 0.604 V at tt, ss_cold and ff_hot against the 0.75 V of the plan's budget (extracted), and the model's 1 % and 50 % points lay within 30.2 mV of the transistors' at every corner. In the CI run of 3700270, before cv_driver, the current was 1 % below its value at 1 V at 9.007 V at tt (VHV 9.5 V), 8.567 V at ss_cold (9.0 V) and 9.397 V at ff_hot (10.0 V), a headroom of 0.493, 0.433 and 0.603 V. The datasheet gives the curve, the upper bound that the compliance sets on the load (Rs ≤ 5,386 Ohm at width 50 at tt) and the pre-close bound.

The stretch row for the active overhead is missed: 212.9 uA at tt and 205.5 to 220.4 uA at ss_cold and ff_hot (pulse bench, extracted, CI run of 831308c). Over the 115 us window the dump carries 9.9 nC (86 uA), the DAC units and the reference draw 10.3 nC from VDD (90 uA), and the booster, rails and interlock sense make up the other 37 uA. The plan's own budget was 215 uA; a one-cycle warm-up or a leaner booster is what the row needs.

## Voltage mode

With the sequencer's input mode at 1, the channel drives V_cv = code × 125 mV between its electrodes (0.125 to 7.875 V) with the same sequence and timing as the current mode, through the new leaf cv_driver. The core's DAC feeds its summed current into a 6.25 kOhm high_po resistor R_REF (VREF = code × 7.8125 mV, drawn in the core); matched 16:1 dividers on both electrodes and a differential difference amplifier on VLS hold the difference of the two taps at VREF; a bounded drain-extended transconductor drives a diode gate load in the floating domain, mirrored 1:25 into a pass PMOS on each electrode; a return NMOS on each electrode, with a foot device gated by VDD, takes the current back to VSS; 1.8 pF Miller capacitors from each electrode to the transconductor's input set the loop crossover between 94 and 229 kHz over the five cases of the loop bench that reach unity gain (CI run of 831308c). The pass device closes one cycle before its return, and until the return closes the returning electrode's tap counts as VSS (design review, V1). The datasheet's section Voltage mode gives the function, the sequence, the pins, the reference's tracking, the floating electrode's region, the load region and the residual against pulse rate.

| Row (project, signoff/wistim.toml) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cv_amplitude: 5 us into each phase against code × 125 mV, codes 8, 32 and 63, of full scale | ≤ 2 % | 0.474 % | 0.705 % | 0.524 % |
| cv_settling: 5 us after each phase edge against mid-phase, full scale | ≤ 1 % | 0.060 % | 0.257 % | 0.029 % |
| cv_stability: phase margin by Tian's probe at cv_driver's ports, six cases | ≥ 60 deg | 88.4 deg | 88.7 deg | 87.8 deg |
| cv_stress_gate_5v | ≤ 5.5 V | 4.783 V | 4.524 V | 5.033 V |
| cv_stress_drain_5v | ≤ 10.5 V | 9.745 V | 9.257 V | 10.238 V |
| cv_stress_1v8 | ≤ 1.98 V | 1.593 V | 1.349 V | 1.960 V |
| cv_residual: Cdl 20 us into the discharge, full scale | printed | 82.9 mV | 81.9 mV | 83.1 mV |

Figures from the CI run of 831308c, with dac_sink extracted and cv_driver from its schematic. The voltage-mode decks draw IREF from 1.2 V across a high_po resistor of 120 kOhm at tt, as a host's bandgap reference would, so V_cv follows a ratio of two resistors of one type; the current-mode decks keep the ideal 10 uA. With the ideal 10 uA, VREF would move by +11.2 % at ss_cold and −11.2 % at ff_hot with the sheet resistance (dac_sink_vref deck, extracted core). The current mode's figures, the gain row among them, assume IREF = 10 uA independent of the high_po sheet resistance. An IREF made from a bandgap over a high_po resistor, which the voltage mode's figures assume, moves the current mode's full scale with the sheet resistance, by about as much as VREF moves with an exact 10 uA. The residual is large because a voltage drive does not balance charge: about 83 mV stays on Cdl after one full-scale pulse of width 50 and its 20 us discharge, 456 mV at width 127 (ff_hot, `make cv-width-127`, commit 831308c). It gates nothing until a balancing scheme is planned. Current mode did not change: every locked row holds with cv_driver in the channel (table above), and the idle current rose from 1.485 to 1.807 uA, mostly the off pass devices' leakage from VHV.

Open in this cut: the off pass devices leak about 0.16 uA each from VHV into an electrode at VSS at tt (0.25 uA at ff_hot; block deck), which the idle figure carries; in the loop bench at tt the operating point of code 1 with an open electrode came only from ngspice's transient fallback, which signoff notes (the electrode sat at 0.117 V, in regulation); the codes deck runs codes 8, 32 and 63 only, not every code; the crossings, supply orders and reset runs outside CI were not rerun with cv_driver; the model has no voltage mode; cv_driver is not drawn. CI's cost rose from 69.1 to 85.9 calibration units with the voltage mode (section CI time, which gives the later runs).

## Drawn core

dac_sink is drawn by one Magic script, layout/dac_sink.tcl, from the kit's own device generators (magic::gencell). The script places and wires every device with loops over a few pitches set at the top of each block; it has no router. `make layout` runs it in batch Magic and writes build/layout/dac_sink.gds, and `make layout-png` redraws doc/dac_sink_layout.png from that GDS with KLayout's Python module.

![dac_sink layout](doc/dac_sink_layout.png)

| Region | Contents | Matching |
|---|---|---|
| unit array | 63 code units, 8 reference units, the bias unit and the 38-unit dummy ring, 10 rows of 11 at a pitch of 5.9 × 19.9 um. Each unit holds MS, MON and MOFF with its 4 × 4 um MIM above the row's gate tracks. Metal3 over the array is one VSS sheet for the MIM bottom plates | positions and switching order of scripts/gen_dac_array.py, every unit in the same orientation |
| unit drivers | the two 5 V inverters of each unit in a strip left of the array, one driver column per array column. Each row's GON tracks lie together on metal2, then its GOFF tracks, at a pitch of 0.64 um | none, the thick-oxide wells stay out of the array |
| mirror | M1 and the 20 M2 units as one row of 23 four-finger units (W = 11 um, L = 2.3 um a finger), M1 in the middle, a VSS dummy unit at each end, M1C above M1 | equal gate, source and drain wiring to every unit |
| output device | M3 (20 fingers of 20 um) in its isolated p-well: deep n-well, an n-well ring tied to VLS at the top level, the p-well ring on X2 | none |
| booster | input pair as one four-finger device in the order MI1 MI2 MI2 MI1 around the shared tail, fold pair and mirror load side by side, the 30 × 30 um compensation MIM beside the rows | pairs share orientation |
| bias | dac_bias with its 20 × 20 um VL MIM; the 1.8 V MKN 2 um from the 5 V devices | none |
| voltage reference | dac_vref right of the bias, flipped: the 5 V PMOS switch from D to VREF (W = 80 um, its well on D) and R_REF (high_po 1.41 um, L = 25.93 um, 6.25 kOhm); dac_bias's NOR and inverter for EN or CVM, and the booster's CVM shunt beside their blocks | none |
| top | mirror row at the bottom, array, booster and bias above a routing channel of one metal2 track a net, booster and bias upside down so their ports face the channel | |

Every port of dac_sink is labelled on metal in the top cell (the code lines at the array's left edge, the others at the channel's left end), CVM and VREF among them. BOUT and G3 are separate ports, joined in wistim_channel and broken by the booster_loop bench for Tian's probe. dac_sink has no estimated wire loads any more, so every bench that instantiates it simulates the extraction.

`signoff run signoff/dac_sink.toml` ends SIGNOFF PASS on this tree (CI run of 831308c, 2026-12-21). The layout is clean in the kit's KLayout deck and in Magic's full rules, LVS matches 947 devices and 74 ports, and the extraction holds 7417 fF of wiring. The locked compliance row holds on the extraction at the three corners (0.0040 % at most, at ss_cold). The area is 100,588 um², reported and not judged (84,725 um² before the voltage reference, placed right of the bias, and its tracks, which raised the blocks above the channel by 6 um); the tall array (row pitch 19.9 um, set by the gate-track spacing below) and the empty corner above the booster and bias take most of it.

Two planted faults cover the drawing. tests/faults/no_deep_nwell.patch leaves the deep n-well out of M3's isolated well, and LVS catches it (VSS gains M3's body). tests/faults/swapped_booster_inputs.patch swaps X1 and X2 at the booster in the layout script and in netlist/dac_sink.spice alike, its build remakes both, and the compliance row catches it on the extraction (96.4 % at ss_cold and 2.18 % at tt, CI run of 3afca6e). The fault aims at compliance, three runs, rather than at the 60 samples of gain_error, which also caught it (-100 % at tt), to keep CI's CPU time down.

## Verilog-A model

model/wistim.va is a continuous-time model of the channel between its electrodes, without events, which make compiles with OpenVAF into build/model/wistim.osdi. It gives the current against code from a table of all 64 codes, the sink current in each phase, I_code · (s(V_sn) + (V_sn − V_ref) · gout / I_full) with a smooth knee, a first-order lag at each phase edge, a gain for each phase, the high-side switches' resistances, each low-side switch as the sink's cascode with a triode floor (the sink node is the smaller of E_low − I·Ron and V0 − a·√I), the dump holding the sink node at its own cascode level, each low-side switch's drain-well diode from the sink node to its electrode and, in the benches, the electrode model. The datasheet lists its equations and the parameters fitted at each corner.

The fit is product code (wistim/fit.py, run by wistim/modelbench.py) and takes every parameter from block decks at the corner that signoff sets. No parameter comes from the whole channel. The model bench runs six block decks, with dac_sink from its extraction and hbridge and the rails from their schematics:

| Deck | Circuit | Parameters |
|---|---|---|
| bench/codes.sp | dac_sink, operating points at all 64 codes with the sink node at 3 V (one DC sweep) | gain and the I_inl table |
| bench/compliance.sp | dac_sink at full scale, sink node ramped from 4 V to 1 V | gout (1/R_out) |
| bench/knee.sp | dac_sink at full scale, sink node ramped from 1.2 V to 0 V | vknee, nknee |
| bench/low_side.sp | hbridge alone with gate_rail and float_rail, one operating point of 18 instances, each gate at its shifter's level: in each phase's state the sink node held at 0.3 V with 1.575 mA into the low electrode (triode), and the low electrode held at VHV/2 with 1.575 mA and 25 uA drawn from the sink node (cascode); the dump alone with the same two currents; in each pre-close state the sink node held at 2.5 V and 1 uA, 10 uA, 100 uA and 1 mA drawn out of the other electrode | Ron, V0 and a of ls1 and ls2, V0 and a of the dump, and Is, n kT/q and series resistance of each low-side switch's drain-well diode |
| bench/bridge.sp | hbridge alone with gate_rail and float_rail, the test load, its gate inputs redrawn from the pulse's control lines at the shifters' levels (VGD, or VFL to VHV) through 3 kOhm and 1 kOhm, and the sink node held by a full-scale bench current of 1.575 mA that is lowered only while the dump conducts | Ron of hs1 and hs2 from the mid-phase drops, tau from the electrode current's rise after each hand-over, and each phase's hand-over gain from its charge, less the charge of its pre-close, against the bench current |
| bench/sink_pulse.sp | dac_sink at full scale through the pulse's enable and code timing, its sink node held at 2.7 V through 10 Ohm while the dump or a low-side switch would conduct and left open otherwise | each phase's sink gain, from the mean sink current over the phase against the code table's full scale |

kcath and kanod are the products of the bridge's and the sink's gains. The bridge deck alone gives the model no phase imbalance beyond the hand-overs, while the sink deck shows that the cathodic phase still carries the tail of the sink's start-up (0.9 uA above its operating point at the start of the phase and 0.3 uA at its end, sink deck at tt) and that the anodic phase begins with the booster's recovery from the interphase, in which the sink has no path. The failure log (section Model) gives the figures of the bridge alone.

The model bench then runs the model for one pulse (bench/model_pulse.sp), through the output-compliance ramp (bench/model_compliance.sp), at codes 0, 1, 2 and 4 and at two sink-node voltages below 1.0 V (bench/model_points.sp), and for 200 pulses at 1 kHz without discharge (bench/model_train.sp). Only after the parameter card is written does it run the whole channel for one full-scale pulse with the sequencer's control timing from bench sources (bench/channel_pulse.sp), whose charge per phase and residual are compared with the model's, and the output_compliance deck, whose electrode voltages at 1 % and 50 % below the current at 1 V are compared with the model's (model_compliance). model_agreement is therefore a prediction from block decks, and a pytest case shows that the fit reads the six block decks' raw files and nothing else, and that the channel pulse runs after the card is written. A parameter that the runs cannot identify stops the bench.

The pre-close of the drain-well diode is counted once. The bridge deck carries it too, because its sink node is held while the dump conducts, so each phase's hand-over gain is taken from its charge less the charge of its own pre-close; otherwise the model would count that conduction in the diode and again in kanod (12.5 pC at ff_hot, where model_residual read 0.087 mV before the change, failure log, section Model).

| Figure (model bench, CI run of 3700270) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cathodic charge, model / transistors | 78.697 / 78.705 nC | 78.611 / 78.623 nC | 78.733 / 78.738 nC |
| Anodic charge, model / transistors | 78.691 / 78.699 nC | 78.626 / 78.641 nC | 78.744 / 78.749 nC |
| model_agreement, worst phase | 0.010 % | 0.019 % | 0.0068 % |
| Residual after one pulse, model / transistors | 0.168 / 0.170 mV | 0.310 / 0.330 mV | 0.286 / 0.280 mV |
| Output compliance (1 % below the current at 1 V), model / transistors | 8.987 / 9.007 V | 8.539 / 8.567 V | 9.403 / 9.397 V |
| 50 % below, model / transistors | 9.349 / 9.352 V | 8.854 / 8.858 V | 9.833 / 9.835 V |
| model_compliance, worst | 20.2 mV | 28.0 mV | 6.0 mV |

The model_fit bench fits the gain alone from the gain deck's three operating points and runs the model's pulse, so a change of the circuit's gain shows in the model's charge. tests/faults/m2_unit_off_output.patch wires one M2 unit as a dummy in the layout script and the sink schematic alike, and model_fit_charge catches it.

## Runs outside CI

These runs are make targets. They simulate dac_sink from its extraction like the CI benches, with nominal devices except in `make mismatch`, and every table below comes from a run of 2026-12-21 on the extracted core, whose commit each section names. Where a table keeps a figure of the schematic runs of 2026-12-20 for comparison, its column says so.

### Crossings

`make crossings` runs gain, compliance, booster_loop and pulse at five crossings of the ranges: ss at 0 C with VDD 1.98, VLS 5.5, VHV 10.0 and low passives (ss_cold_high), ff at 85 C with VDD 1.62, VLS 4.5, VHV 9.0 and high passives (ff_hot_low), sf and fs at 27 C with VDD and VLS at opposite ends (sf_cross, fs_cross), and fs at 0 C with VDD 1.62, VLS 5.5 and VHV 9.5 (fs_cold_cross). At fs_cold_cross it also runs pulse_long with width 90 into the 3 kOhm test load. The rows are from one run of `make crossings` on 2026-12-21 at commit da737f6, with dac_sink from its Magic extraction and the other blocks from their schematics. The target ran its 21 simulations one after another in 2511 s.

| Crossing | Gain error | Compliance | Phase margin | Charge error | Residual | Overhead | 5 V gate / drain | 1.8 V |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | +0.015 % | 0.0011 % | 77.6 deg | 0.048 % | 0.17 mV | 219.4 uA | 5.056 / 10.056 V | 1.694 V |
| ff_hot_low | -0.299 % | 0.0050 % | 80.9 deg | 0.273 % | 0.44 mV | 206.8 uA | 4.546 / 9.047 V | 1.586 V |
| sf_cross | -0.107 % | 0.0013 % | 80.1 deg | 0.079 % | 0.17 mV | 216.5 uA | 4.809 / 9.551 V | 1.482 V |
| fs_cross | -0.090 % | 0.0041 % | 80.0 deg | 0.060 % | 0.25 mV | 211.6 uA | 4.786 / 9.537 V | 1.756 V |
| fs_cold_cross | -0.494 % | 0.0011 % | 79.8 deg | 0.429 % | 0.09 mV | 220.3 uA | 5.056 / 9.555 V | 1.351 V |
| fs_cold_cross, width 90 | not run | not run | not run | 0.422 % | 0.90 mV | 185.5 uA | 5.056 / 9.556 V | 1.351 V |

Every crossing meets the limits of the charge, residual, settling, stress, gain, compliance and stability rows. The active overhead misses its 200 uA stretch at every crossing at width 50, as it does at the CI corners. At width 90 the dump's fixed charge is spread over a longer window, and the figure is 185.5 uA.

The largest gate-source figure, 5.056 V, comes up twice. At ss_cold_high it is on xmc1 in the high-side shifter xhvhs2 (g to d in the netlist, VFL to drain_set) at the edge where hs2 closes, 10.5 us into the run. At fs_cold_cross it is on the sink's M3 (xdut.xcore.x40, one of its fingers in the extraction, g to s, G3 to the sink node) through the interphase, at both widths. There the sink node is at VSS and the booster holds G3 at its clamp level. At the pre-close edge that follows, G3 is kicked 0.26 V above VLS, to 5.76 V, which lies between the gate and the drain of MDIS3 (ENHB and its other terminal are at VSS). The failure log (section Core) gives the cause. G3 also rises above VLS at ss_cold_high, ff_hot_low and fs_cross, by 0.05, 0.12 and 0.37 V.

The leaf cells' own decks in bench/blocks/ were run at the first four crossings while the cells were designed, before the stress script took each device's source by potential. The largest stress there was 5.03 V gate-source and 10.05 V drain, in level_shift_high.

### Reset run

`make reset-run` runs the whole channel with rst_n asserted for 2.5 us in the middle of a cathodic phase and, in the next pulse, in the middle of an anodic phase.

| Corner | High-side and discharge on together | Highest electrode above VHV | 5 V gate / drain | 1.8 V |
|---|---|---|---|---|
| ss_cold | 0 ns | -0.085 V | 4.542 / 9.045 V | 1.362 V |
| ff_hot | 0 ns | -0.104 V | 5.053 / 10.144 V | 1.936 V |

The table is from one run on 2026-12-21 on commit 2c71845, with dac_sink simulated from its extraction and the stress taken by potential. The schematic run of 2026-12-20 gave the same overlap and lift, and 5.036 / 10.150 V and 1.931 V at ff_hot.

### Mismatch, 100 samples

`make mismatch` runs the gain bench with 100 mismatch samples at each of tt, ss_cold and ff_hot, and the inl bench with 100 samples at tt, all at signoff's default seed, so sample n has seed n and the first 20 (gain) or 8 (inl) samples are the ones that CI runs. scripts/sample_statistics.py reads the per-sample values that signoff leaves in each run's spec/values.csv and gives the worst sample, the mean and the sigma (with n - 1 in the divisor). The table is from one run on 2026-12-21 on commit 8753bbb, whose circuits and benches are those of this tree, with dac_sink simulated from its extraction. The last two columns keep the schematic run of 2026-12-20 for comparison.

| Figure | Corner | Limit | Range | Worst sample | Mean | Sigma | Mean ± 3 sigma | Samples outside the limit | Schematic range |
|---|---|---|---|---|---|---|---|---|---|
| Full-scale gain error (gain.error_pct) | tt | ±4 % | -2.709 to +1.938 % | -2.709 % (sample 12) | -0.165 % | 0.894 % | -2.85 to +2.52 % | none | -1.882 to +1.944 % |
| Full-scale gain error (gain.error_pct) | ss_cold | ±4 % | -3.170 to +1.913 % | -3.170 % (sample 12) | -0.305 % | 0.981 % | -3.25 to +2.64 % | none | -2.137 to +2.156 % |
| Full-scale gain error (gain.error_pct) | ff_hot | ±4 % | -2.330 to +1.824 % | -2.330 % (sample 12) | -0.083 % | 0.805 % | -2.50 to +2.33 % | none | -1.635 to +1.979 % |
| INL (inl.inl_lsb) | tt | 0.75 LSB | 0.482 to 0.677 LSB | 0.677 LSB (sample 94) | 0.602 LSB | 0.032 LSB | up to 0.698 LSB | none | 0.399 to 0.559 LSB |

Every one of the 400 samples meets its limit. The extraction widens the gain spread (sigma 0.81 to 0.98 % against 0.76 to 0.88 %) and moves the INL up by about 0.1 LSB, as the CI rows showed once the core was drawn. Sample 12 is the worst gain sample at every corner, and it is one of the 20 that CI runs. In all 100 inl samples the largest INL is at code 1, where the diode node charges from code 0 within its 2 us step (Design failures, section Core, INL of 3.4 LSB). Its mean ± 3 sigma stays 0.05 LSB inside the limit. The run took 101 minutes of wall time and 275 CPU-minutes, three samples at a time on a machine shared with other runs.

### Power-up in every supply order

`make supply-orders` runs the power-up bench in all six orders of VHV, VLS and VDD, each ramping in 20 us after the one before, at ss_cold and ff_hot and at the crossings sf_cross and fs_cross. It also runs the order VHV, VLS, VDD with VDD held at 0 V for a further 200 us, at ss_cold and ff_hot. The order and the hold are parameters of bench/powerup_order.sp, which keeps the powerup bench's latches preset to their unsafe state, starts the clock once VDD is up, releases reset 10 us after the last ramp and ends 140 us after it. The rows are from one run of `make supply-orders` on 2026-12-21 at commit da737f6, with dac_sink from its Magic extraction and the other blocks from their schematics. The target ran its 26 simulations three at a time in 2917 s. The rail columns give the time at which VHV less the floating rail last left a band of 50 mV around its final value, counted from the end of VHV's ramp (as in the powerup bench) and from the end of the last ramp. A negative time means the rail was already inside the band when that ramp ended.

| Corner | Order | Largest electrode current | Rail settled after VHV's ramp | After the last ramp | Highest electrode above VHV | 5 V gate / drain | 1.8 V |
|---|---|---|---|---|---|---|---|
| ss_cold | VHV, VLS, VDD | 338 nA at 35.5 us | 63.3 us | 23.3 us | 0.100 V | 4.498 / 9.100 V | 1.442 V |
| ss_cold | VHV, VDD, VLS | 0.00284 nA at 50.3 us | -0.2 us | -40.2 us | 0.000 V | 4.500 / 9.000 V | 1.446 V |
| ss_cold | VLS, VHV, VDD | 0.277 nA at 15.4 us | -0.2 us | -20.2 us | 0.924 V | 4.504 / 9.059 V | 1.442 V |
| ss_cold | VLS, VDD, VHV | 0.277 nA at 15.4 us | -0.2 us | -0.2 us | 0.924 V | 4.500 / 9.000 V | 1.442 V |
| ss_cold | VDD, VHV, VLS | 0.00296 nA at 23.6 us | -0.2 us | -20.2 us | 0.000 V | 4.500 / 9.000 V | 1.446 V |
| ss_cold | VDD, VLS, VHV | 0.000275 nA at 21.5 us | -0.2 us | -0.2 us | 0.041 V | 4.500 / 9.000 V | 1.446 V |
| ff_hot | VHV, VLS, VDD | 139 nA at 30.2 us | 30.2 us | -9.8 us | 0.120 V | 5.000 / 10.120 V | 1.790 V |
| ff_hot | VHV, VDD, VLS | 76.3 nA at 48.1 us | -0.2 us | -40.2 us | 0.000 V | 5.000 / 10.000 V | 1.792 V |
| ff_hot | VLS, VHV, VDD | 0.537 nA at 10.3 us | -0.2 us | -20.2 us | 0.724 V | 5.012 / 10.075 V | 1.790 V |
| ff_hot | VLS, VDD, VHV | 0.537 nA at 10.3 us | -0.2 us | -0.2 us | 0.724 V | 5.000 / 10.000 V | 1.799 V |
| ff_hot | VDD, VHV, VLS | 103 nA at 48.1 us | -0.2 us | -20.2 us | 0.000 V | 5.000 / 10.000 V | 1.794 V |
| ff_hot | VDD, VLS, VHV | 0.000883 nA at 21.5 us | -0.2 us | -0.2 us | 0.000 V | 5.000 / 10.000 V | 1.800 V |
| sf_cross | VHV, VLS, VDD | 353 nA at 31.8 us | -0.05 us | -40.0 us | 0.115 V | 4.750 / 9.615 V | 1.360 V |
| sf_cross | VHV, VDD, VLS | 249 nA at 50.0 us | 56.9 us | 16.9 us | 0.186 V | 4.750 / 9.810 V | 1.364 V |
| sf_cross | VLS, VHV, VDD | 0.317 nA at 11.7 us | -0.2 us | -20.2 us | 0.861 V | 4.758 / 9.570 V | 1.360 V |
| sf_cross | VLS, VDD, VHV | 0.317 nA at 11.7 us | -0.2 us | -0.2 us | 0.861 V | 4.750 / 9.500 V | 1.364 V |
| sf_cross | VDD, VHV, VLS | 0.000193 nA at 21.5 us | -0.2 us | -20.2 us | 0.000 V | 4.750 / 9.500 V | 1.368 V |
| sf_cross | VDD, VLS, VHV | 0.000821 nA at 28.2 us | -0.2 us | -0.2 us | 0.487 V | 4.750 / 9.500 V | 1.368 V |
| fs_cross | VHV, VLS, VDD | 0.0226 nA at 33.7 us | -0.06 us | -40.1 us | 0.000 V | 4.761 / 9.577 V | 1.659 V |
| fs_cross | VHV, VDD, VLS | 96.2 nA at 51.6 us | 48.3 us | 8.3 us | 0.000 V | 4.750 / 9.767 V | 1.663 V |
| fs_cross | VLS, VHV, VDD | 0.294 nA at 14.4 us | -0.2 us | -20.2 us | 0.837 V | 4.757 / 9.563 V | 1.659 V |
| fs_cross | VLS, VDD, VHV | 0.294 nA at 14.4 us | -0.2 us | -0.2 us | 0.837 V | 4.750 / 9.500 V | 1.663 V |
| fs_cross | VDD, VHV, VLS | 0.00124 nA at 8.8 us | -0.2 us | -20.2 us | 0.000 V | 4.750 / 9.500 V | 1.667 V |
| fs_cross | VDD, VLS, VHV | 0.00124 nA at 8.8 us | -0.2 us | -0.2 us | 0.000 V | 4.750 / 9.500 V | 1.667 V |
| ss_cold | VHV, VLS, VDD held 200 us | 338 nA at 35.5 us | 64.5 us | -175.6 us | 0.100 V | 4.506 / 9.100 V | 1.442 V |
| ff_hot | VHV, VLS, VDD held 200 us | 139 nA at 30.2 us | 30.2 us | -209.8 us | 0.120 V | 5.013 / 10.120 V | 1.790 V |

Every run meets the power-up rows and the stress limits. The largest electrode current is 353 nA (limit 10 uA), at sf_cross in the order of the CI bench while VLS ramps. The floating rail settles 63.3 us after VHV's ramp at most in the six orders (limit 100 us), at ss_cold in the order of the CI bench. The CI powerup bench gives 55.7 us for that case because it ends at 120 us and takes its final swing there. Holding VDD at 0 V for 200 us moves the figures by 1.2 us and 13 mV at most, since the largest current comes during the VLS ramp and the rail settles without VDD. The largest stresses are all at ff_hot: 5.013 V gate-source on xmpo in the high-side shifter xhvhs2 (g to s, hs2f to VHV) with VDD held, 10.120 V drain on the discharge switch dis1 (E1 to VSS, while VLS ramps) and 1.800 V on the bias unit's steering device (IB to its well at VDD) in the order VDD, VLS, VHV.

Some orders leave both electrodes above VHV for a while, which the 5 V limits allow at these supplies. When VLS comes before VHV, the sink node rises to about 0.9 V and reaches both electrodes through the low-side switches, whose latches start in the unsafe state, while VHV is still at 0 V (up to 0.92 V above it). With VHV, VDD, VLS at sf_cross, the high-side gates jump from VFL to VHV as the high-side shifters flip to their safe state during the VLS ramp, which lifts both floating electrodes 0.19 V above VHV for a few nanoseconds. In that order at sf_cross and fs_cross both electrodes float at VHV until the discharge switches close during the VLS ramp and take them to VSS together, and the small difference between the two is the electrode current of 249 and 96.2 nA in those rows.

### Pulse of width 127 and load sweep

`make width-127` runs the whole channel with one full-scale pulse of width 127 cycles into the 3 kOhm test load at ff_hot and at the fs crossing (fs_cross), and sweeps the series resistance at ff_hot through 3 kOhm, 1 kOhm, 300 Ohm and 10 Ohm, each with 150 nF parallel 1 MOhm, at widths 50 and 127. The width and the series resistance are parameters of bench/pulse_long.sp, whose width sources drive the sequencer's width pins, and the post script takes the nominal charge from the same width. The rows are from one run of `make width-127` on 2026-12-21 at commit da737f6, with dac_sink from its Magic extraction and the other blocks from their schematics. The target ran its 9 simulations three at a time in 1547 s. The electrode column is the largest of E1 and E2 less VHV over the run, and the settling column is the worst of the four phase edges.

| Corner | Series resistance | Rs·Cdl | Width | Charge error | Residual | Settling | Overhead | Highest electrode above VHV | 5 V gate / drain | 1.8 V | Outside |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 3 kOhm | 450 us | 127 | 0.096 % | 2.82 mV | 0.004 % | 170.9 uA | -0.104 V | 5.053 / 10.042 V | 1.936 V | none |
| fs_cross | 3 kOhm | 450 us | 127 | 0.077 % | 2.61 mV | 0.027 % | 162.3 uA | -0.096 V | 4.787 / 9.537 V | 1.756 V | none |
| ff_hot | 1 kOhm | 150 us | 127 | 0.302 % | 5.55 mV | 0.004 % | 169.4 uA | -0.096 V | 5.088 / 10.042 V | 1.936 V | residual stretch (5 mV) |
| ff_hot | 300 Ohm | 45 us | 127 | 1.109 % | 16.29 mV | 3.80 % | 163.4 uA | 0.710 V | 5.184 / 10.710 V | 1.936 V | residual, settling, drain stress, VHV + 0.3 V |
| ff_hot | 10 Ohm | 1.5 us | 127 | 11.39 % | 153.3 mV | 101.9 % | 86.9 uA | 1.032 V | 5.226 / 11.032 V | 1.936 V | charge, residual, settling, drain stress, VHV + 0.3 V |
| ff_hot | 3 kOhm | 450 us | 50 | 0.015 % | 0.28 mV | 0.004 % | 220.8 uA | -0.104 V | 5.053 / 10.042 V | 1.936 V | overhead stretch (200 uA) |
| ff_hot | 1 kOhm | 150 us | 50 | 0.014 % | 0.34 mV | 0.004 % | 220.7 uA | -0.096 V | 5.071 / 10.042 V | 1.936 V | overhead stretch |
| ff_hot | 300 Ohm | 45 us | 50 | 0.022 % | 0.39 mV | 0.004 % | 220.6 uA | -0.059 V | 5.167 / 10.044 V | 1.936 V | overhead stretch |
| ff_hot | 10 Ohm | 1.5 us | 50 | 0.033 % | 0.45 mV | 0.011 % | 220.5 uA | 0.409 V | 5.216 / 10.409 V | 1.936 V | overhead stretch, VHV + 0.3 V |

With the 3 kOhm test load the pulse of width 127 meets every limit at ff_hot and fs_cross, with vd5_v at 10.042 V, the same as at width 50. The residual grows with the width and as the series resistance falls. At width 127 it is 2.82 mV at 3 kOhm and 5.55 mV at 1 kOhm, where it misses only the 5 mV stretch. The active overhead misses its 200 uA stretch in every run of width 50 at ff_hot, as in the CI pulse, and meets it at width 127, where the dump's fixed charge is spread over a window of 269 us. The 1.8 V stress is 1.936 V at ff_hot in every run, on the bias unit's steering device (IB to its well at VDD) at the enable edge. The gate figure rises as the series resistance falls, to 5.226 V at 10 Ohm and width 127, on xmpo in the high-side shifter xhvhs2 (g to d, hs2f to GH2) at the edge where hs1 closes.

The misses at 300 Ohm and 10 Ohm with width 127 all come from the low-side electrode rising above VHV at the start of the anodic phase, when the voltage left on Cdl exceeds I·Rs. There the drain-well junction of hs2 conducts into VHV. At 10 Ohm the load current reached 4.1 mA at the anodic edge, so the anodic charge came out 11.4 % over, the current missed its settling window at the hs1 edge and 153 mV stayed on Cdl, and vd5_v peaks on dis2, from E2 to VSS. At 10 Ohm and width 50 E2 peaks 0.41 V above VHV, which keeps vd5_v inside 10.5 V but is outside the VHV + 0.3 V bound. Design failures (section Bridge and channel, R13) gives the cause and the load region in which every electrode stays within VHV + 0.3 V and vd5_v within 10.5 V. At full scale with 150 nF that region is Rs·Cdl ≥ W - 38 us, so Rs ≥ 81 Ohm at width 50 and Rs ≥ 595 Ohm at width 127, and every run of the sweep falls on the side of the bound that it predicts.

### Model record

`make model-record` runs the model bench at tt, ss_cold and ff_hot with 2,000 pulses at 1 kHz without discharge in place of 200, three corners at a time (runs/extra.toml, bench model_record). Each row is one run on 2026-12-21 on commit c768a92, with the model fitted from the extracted core's block decks at its corner, before the model's low-side switches became the sink's cascode; the record was not run again with the present model, whose 200-pulse figures are 18.7, 34.7 and 29.1 mV (CI run of 3700270). The 200-pulse column is the model bench's own figure at the same commit (`signoff sim`, one corner at a time).

| Corner | After 200 pulses | After 2,000 pulses | One pulse's residual, model / transistors |
|---|---|---|---|
| tt | 19.3 mV | 26.2 mV | 0.176 / 0.170 mV |
| ss_cold | 36.0 mV | 48.7 mV | 0.326 / 0.330 mV |
| ff_hot | 31.0 mV | 41.9 mV | 0.280 / 0.280 mV |

The electrode settles where the 1 MOhm leak (150 ms with 150 nF) takes out each pulse's imbalance, about 150 times one pulse's residual. A first record read 4.7 V; that came from the deck's read-out time, which the failure log (section Model) explains.

### Held-out pulses

`make model-heldout` runs the model bench's fit at tt, ss_cold and ff_hot and then one full-scale pulse of another width and load on the model and on the whole channel (runs/extra.toml, bench model_heldout; the channel pulse's control lines from bench sources, as in the model bench), three runs at a time. Width 50 into 5.6 kOhm peaks at 9.345 V across the load, beyond the output compliance at tt and ss_cold; width 127 into the test load leaves 1.33 V on Cdl, past the pre-close bound. Each row is one run on 2026-12-21 at commit 3700270, extracted core; no parameter comes from these pulses.

| Pulse | Corner | Cathodic, model / transistors | Anodic, model / transistors | Worst phase | Residual, model / transistors | Anodic pre-close, model / transistors |
|---|---|---|---|---|---|---|
| width 50, 5.6 kOhm | tt | 77.760 / 77.918 nC | 78.678 / 78.680 nC | 0.20 % | 6.33 / 5.30 mV | 0.66 / 0.67 pC |
| width 50, 5.6 kOhm | ss_cold | 74.810 / 74.890 nC | 77.930 / 78.132 nC | 0.26 % | 21.0 / 21.8 mV | 0.19 / 0.19 pC |
| width 50, 5.6 kOhm | ff_hot | 78.674 / 78.701 nC | 78.735 / 78.729 nC | 0.034 % | 0.62 / 0.40 mV | 9.0 / 8.8 pC |
| width 127, 3 kOhm | tt | 199.887 / 199.866 nC | 200.081 / 200.053 nC | 0.014 % | 2.51 / 2.46 mV | 0.212 / 0.209 nC |
| width 127, 3 kOhm | ss_cold | 199.670 / 199.664 nC | 199.904 / 199.853 nC | 0.025 % | 2.77 / 2.48 mV | 0.196 / 0.194 nC |
| width 127, 3 kOhm | ff_hot | 199.977 / 199.977 nC | 200.218 / 200.217 nC | 0.0004 % | 2.82 / 2.81 mV | 0.244 / 0.241 nC |

Beyond its output compliance the cathodic phase falls short (1.06 % at tt and 4.9 % at ss_cold into 5.6 kOhm) and the residual grows to 5.3 and 21.8 mV; the model follows within 0.26 %. Before the model's low-side switch became the sink's cascode, the same pulse at tt came out 13.6 and 14.4 % short on the model. At width 127 the pre-close carries about 0.2 nC through ls1's drain-well diode in the channel and in the model alike; before the model carried the diode its residual was 1.14 mV against 2.46 mV at tt. The residual of the model at ss_cold and width 127 is 0.30 mV above the channel's, the largest gap of these runs; the model_residual row holds width 50 on the test load only.

### Voltage-mode pulse of width 127

`make cv-width-127` runs the voltage-mode pulse into the test load at ff_hot at widths 127 and 50 (commit 831308c, 2026-12-21, extracted core, during the first minutes of that commit's CI run on other cores). At width 127 the cathodic phase leaves more on Cdl, and the floating electrode in the anodic pre-close reached 7.83 V, 1.98 V below VHV; the amplitude was 0.53 % of full scale low 5 us into the anodic phase, the settling 0.036 %, the current peaked at 3.22 mA, and the drain stress was 10.277 V. The voltage on Cdl was 474 mV before the discharge and 456 mV 20 us into it. At width 50 the run repeated the CI figures at ff_hot (floating electrode 6.85 V, residual 83.1 mV).

## Tools and commands

The project needs `signoff`, the project's tested sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints. The project also needs ngspice 45 with d_cosim and OSDI, OpenVAF, xschem, Magic 8.3, Netgen, KLayout with its Python module, Icarus Verilog 13, OpenROAD-flow-scripts with the sky130hd platform and the sky130A kit under $PDK_ROOT, all of which the machine provides, and Python 3 with numpy, scipy, pytest and matplotlib, which `make` installs from PyPI when they are missing. On a fresh machine of this kind, `make pulse` and `make test` do all the set-up.

| Command | What it does |
|---|---|
| `make pulse` | builds the netlists and the sequencer image, runs the full-scale pulse at typical, prints its figures and writes doc/pulse_tt.png (electrode current and voltage) |
| `make layout` | draws dac_sink in batch Magic (build/layout/dac_sink.gds) and assembles its LVS schematic from the leaf netlists and the SPICE levels (build/lvs/dac_sink.spice) |
| `make layout-png` | redraws doc/dac_sink_layout.png from the GDS |
| `make model` | compiles model/wistim.va with OpenVAF into build/model/wistim.osdi |
| `make cv-pulse` | runs the voltage-mode pulse at typical and writes doc/cv_pulse_tt.png |
| `make plots` | runs the pulse, voltage-mode pulse, inl, codes, knee, compliance, booster_loop and model benches at tt and redraws the datasheet's curves in doc/ |
| `make test` | builds everything from source (the sequencer's flow included), runs pytest, runs `signoff run` on both configurations in signoff/ side by side and prints signoff/pending; with -j4 the build steps and pytest run beside the flow |
| `make reset-run` | whole channel with reset mid-cathodic and mid-anodic at ss_cold and ff_hot (outside CI) |
| `make crossings` | gain, compliance, booster_loop and pulse at five crossings of the ranges, and a pulse of width 90 at fs_cold_cross (outside CI) |
| `make mismatch` | gain at tt, ss_cold and ff_hot and inl at tt with 100 mismatch samples each, and the worst sample, mean and sigma of each (outside CI) |
| `make supply-orders` | power-up in all six supply orders at ss_cold, ff_hot, sf_cross and fs_cross, and with VDD held at 0 V for 200 us (outside CI) |
| `make width-127` | full-scale pulse of width 127 at ff_hot and fs_cross, and series resistance from 3 kOhm down to 10 Ohm at widths 50 and 127 at ff_hot (outside CI) |
| `make cv-width-127` | full-scale voltage-mode pulses of width 127 and 50 into the test load at ff_hot (outside CI) |
| `make model-record` | the model bench at tt, ss_cold and ff_hot with 2,000 pulses in place of 200 (outside CI) |
| `make model-heldout` | the model's fit at tt, ss_cold and ff_hot, then full-scale pulses of width 50 into 5.6 kOhm and width 127 into the test load on the model and the channel (outside CI) |
| `.ci/run` | checks the tools, runs the calibration deck alone on one thread, installs the Python packages, runs `make -j4 test` and prints the wall time, the CPU time (user plus system) and the CPU time in calibration units |

### CI time

CI's cost is held as a ratio measured in one run, because the same tree took 115 to 126 CPU-minutes on one 8-core machine of this kind and 57 on another (2026-12-21). Before anything else, .ci/run runs .ci/calibration.sp alone on one thread. The deck holds two rings of 21 kit inverters (1.8 V and 5 V devices) and simulates 0.6 us. .ci/run takes the deck's user plus system time from the operating system, because ngspice's own timer prints OpenMP wall time here. At the end it prints CI's wall time, its CPU time (user plus system of every process that it waited for, the calibration included) and that CPU time over the calibration's, in calibration units. The ratio is recorded here and decides nothing. The deck and its ngspice settings (.ci/calibration.spiceinit) are committed once and never edited (pytest cases hold their SHA-256), so no change to a bench or to .ci/run can move the unit.

Every recorded run keeps its calibration time, so the slowest machine seen is the one with the longest calibration time in the table. The two-core run's wall time, scaled by that slowest calibration time over its own, must stay within 5,400 s, which leaves a quarter of CI's 7,200 s for a machine slower than any seen. The budget in calibration units is the ratio of the last two-core run that held it.

| Run | Commit | Cores | Calibration | Wall time | CPU time | Ratio |
|---|---|---|---|---|---|---|
| .ci/run on a clean clone under `taskset -c 0,1`, empty HOME, nothing else running | 11623c7 | 2 | 74.7 s | 4433 s | 8582 s (143 CPU-minutes) | 114.9 |
| .ci/run on a clean clone under `taskset -c 0,1`, empty HOME, nothing else running | e4493af | 2 | 58.7 s | 2605 s | 5040 s (84 CPU-minutes) | 85.9 |
| .ci/run on a clean clone under `taskset -c 0,1`, empty HOME, the other six cores running `make cv-pulse` and `make cv-width-127` (pinned to them) for about the first 10 of its 66 minutes | 831308c | 2 | 51.7 s | 3935 s | 7673 s (128 CPU-minutes) | 148.4 |
| .ci/run on a clean clone under `taskset -c 0,1`, empty HOME, the other six cores running `make model-heldout` and `make plots` for the first 17 of its 43 minutes | 3700270 | 2 | 71.0 s | 2567 s | 4906 s (82 CPU-minutes) | 69.1 |
| .ci/run on a clean clone, nothing else running, empty HOME | 478ad4c | 8 | 48.7 s | 915 s | 4657 s (78 CPU-minutes) | 95.6 |
| .ci/run on a clean clone under `taskset -c 0,1`, nothing else running, empty HOME | 91584b5 | 2 | 60.4 s | 2186 s | 4125 s (69 CPU-minutes) | 68.3 |
| .ci/run on a clean clone, nothing else running | 13cc851 | 8 | not run | 1450 s | 120 CPU-minutes | none |
| .ci/run on a clean clone, nothing else running | 1c9a93a | 8 | not run | 1347 s | 115 CPU-minutes | none |
| .ci/run on a clean clone, nothing else running | 3afca6e | 8 | not run | 1516 s | 126 CPU-minutes | none |
| the same under `taskset -c 0,1`, the other six cores busy with runs outside CI | 2c71845 | 2 | not run | 3660 s | 115 CPU-minutes | none |
| the last run before the model was fitted from block decks | 8753bbb | 8 | not run | 1574 s | 115 CPU-minutes | none |

The run of 11623c7 (2026-12-22) took 1.7 times the wall and CPU time of the run of e4493af, for a tree that differs from it by one flop in the sequencer and gave the same figure for every row to the digits printed here. It passed 295 pytest cases and ended SIGNOFF PASS in both configurations with signoff/pending empty and all four planted faults caught. Its calibration, 74.7 s, is the longest in the table, so its scale is 1 and its scaled wall time 4433 s, within 5,400 s; by the rule above it sets the budget to 114.9 calibration units. The machine's speed moved within the session: after the run the calibration deck took 89.8 s alone on core 0, and 85.5 and 84.0 s as two copies at once on cores 0 and 1, against 74.7 s at the run's start. One calibration at the start does not scale a run through such a change, so the rise from 85.9 units measures the machine at least as much as the tree; we take the machine to be the cause and did not trace it further.

The runs of 831308c and e4493af, the first two of the voltage mode, differ by half. The run of 831308c, which added it, missed the bound: its wall time scaled by the slowest calibration seen (71.0 s, the run of 3700270) over its own (51.7 s) was 3935 s × 71.0 / 51.7 = 5,404 s, 4 s over 5,400 s, at 148.4 calibration units and 128 CPU-minutes. Two things slowed it. Its codes deck wrote every vector of the channel for codes 32 and 63 (about 95 MB a run), because reset had dropped the deck's save list, and ran each pulse to 122 us; and for its first 10 minutes `make cv-pulse` and `make cv-width-127` ran on the other six cores, which lengthened every bench: over the spec check the model bench took about 1,330 s of wall time, the pulse 770 s, cv_codes 1,180 s and cv_pulse 930 s (file times in the run's folders, two simulations at a time). The commit after it, e4493af, gives the codes deck its save list after each reset and cuts its anodic phase to the first 6 us, past the 5 us that the amplitude needs, and its CI run with nothing else on the machine took 2605 s and 84 CPU-minutes: 85.9 calibration units, and 2605 s × 71.0 / 58.7 = 3,151 s scaled, within 5,400 s. Over its spec check the model bench took 700 s, the pulse 765 s, cv_pulse 510 s, cv_codes 430 s and cv_loop 30 s. That run set the budget to 85.9 calibration units until the run of 11623c7. Its values of every row, at every corner and sample, equal those of the run of 831308c to the digits that signoff records. It passed 294 pytest cases and ended SIGNOFF PASS in both configurations with signoff/pending empty and all four planted faults caught. The plan's budget for CI with the voltage mode and every block drawn was 100 CPU-minutes; this tree takes 84 on two cores.

The runs before 91584b5 had no calibration deck, so they have no ratio, and their machines' calibration times are unknown. The two-core run of 3700270 has the longest calibration in the table (71.0 s), so its scale is 1 and its scaled wall time was 2567 s, within 5,400 s, and it set the budget to 69.1 calibration units until the run of e4493af. It added the output_compliance bench at three corners (about 93 s of CPU a run at tt) and the same ramp inside the model bench, and took 381 s of wall time and 781 s of CPU time more than the two-core run of 91584b5; its calibration was 10.6 s longer, so the ratio moved by only 0.8 units. For the first 17 minutes the machine's other six cores ran simulations outside CI, which may have slowed it; the table says so. The run of 91584b5 before it: its own calibration (60.4 s) was then the longest, so its scale was 1 and its scaled wall time 2186 s, and the budget was 68.3 calibration units. The run of 3700270 passed 260 pytest cases and ended SIGNOFF PASS in both configurations, with every planted fault caught. The runs of 91584b5 and 478ad4c both ended SIGNOFF PASS in both configurations (228 and 229 pytest cases passed, the second with the test of the calibration's settings), and every figure of the results table of that time came out the same to its printed digits in both. The commits between them changed documents, one test comment and the place of the calibration's ngspice settings, whose content is the same. The 8-core run's ratio of 95.6 is not comparable with the budget: with up to 16 simulations at once on 8 cores each process is charged more CPU time than on two cores, and its calibration came out shorter. On the same machine, alone, the calibration deck took 67.1 s and the pulse bench at tt 207 s of CPU time (`signoff sim signoff/wistim.toml pulse --corner tt`, 2026-12-21), against 305 s and 142 s on the two machines of the runs before. A machine on which the pulse takes 305 s would, if the calibration scaled with it, take about 99 s for the calibration, which would scale the run of 91584b5 to about 3,600 s and the run of 3700270 to about 3,600 s too (2567 s × 99 / 71.0), still within 5,400 s. That is an estimate, and the table holds only measured calibration times.

On this one machine the calibration took 67.1 s alone before any build, 60.4 s in the two-core run and 48.7 s in the 8-core run, so the unit moves by up to 30 % from run to run on the same machine, and a single ratio says little. The table keeps every run's calibration for that reason. The CPU time also depends on the load. The 8-core runs of 13cc851 and earlier were charged 115 to 126 CPU-minutes with both configurations and up to 16 simulations at once on 8 cores, and the two-core run of 91584b5 69 CPU-minutes on another machine. The shares below are single runs at tt with `signoff sim` at 13cc851 (2026-12-21, several at once on the machine of those runs) times the number of runs that CI makes. They add up to about 128 CPU-minutes, and those single runs shared the machine, so they give the order of the items rather than their exact size.

| Item | Runs in CI | CPU a run | Share |
|---|---|---|---|
| gain (three operating points a sample) | 60 | 22 s | 22 min |
| model bench (codes, compliance, knee, bridge and sink decks, channel pulse, model runs) | 3 | 415 s | 21 min |
| inl | 8 | 142 s | 19 min |
| pulse | 3 | 305 s | 15 min |
| sequencer flow in the build | 1 | 557 s | 9 min |
| idle | 1 | 535 s | 9 min |
| powerup | 3 | 179 s | 9 min |
| faults (layout rebuilds, compliance, model_fit, LVS, logic) | | | 6 min |
| booster_loop | 3 | 105 s | 5 min |
| core_stress | 3 | 73 s | 4 min |
| compliance in both configurations | 6 | 29 s | 3 min |
| pytest, xschem, layout, extraction, DRC, LVS, model_fit | | | 6 min |

Since those runs the output_compliance bench (three runs, 93 s of CPU each at tt with `signoff sim`, 2026-12-21) and the same transistor ramp inside the model bench add about 9 CPU-minutes, and the low-side deck a few seconds a corner. The next step is plain from the table. The extracted dac_sink needs gmin stepping at every operating point (about 7 s each), so the gain bench's 180 operating points and the model bench's 64-code sweep (3.3 minutes a corner) cost about 32 CPU-minutes between them. Finding why Newton does not converge directly there is the largest single lever. The inl bench's 8 samples and the pulse bench's three corners come next.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dac_unit, dac_bias, dac_vref, sink, booster, gate_rail, float_rail, supply_monitor, level_shift_low, level_shift_high, cv_driver (written by scripts/gen_cv_driver.py) |
| layout/ | the Magic script that draws dac_sink |
| model/ | the Verilog-A model of the channel |
| netlist/ | SPICE levels above the leaves: dac_array (written by scripts/gen_dac_array.py), dac_sink, hbridge, wistim_channel |
| rtl/ | wistim_sequencer and its d_cosim wrapper |
| bench/ | ngspice decks, one per bench; bench/blocks/ holds the leaf cells' own short decks |
| wistim/ | measurement package: raw reader, charge, residual, settling, overhead, INL, device stress, the voltage-mode pulse and loop, the model's fit and bench, the datasheet's curves |
| flow/, scripts/ | OpenROAD flow set-up, flow and logic bench scripts, cv_driver's schematic writer, save-list writer, mismatch statistics |
| signoff/ | configurations (wistim for the channel, dac_sink for the drawn core), locked limits and the pending list |
| runs/ | configuration of the runs outside CI (reset run, crossings, long pulse, supply orders, the model's decks one at a time, the model record, the held-out pulses, the leaf decks of cv_driver and of dac_sink's reference, the voltage-mode pulse of any width) |
| doc/ | datasheet, design review table, failure log, curves and layout picture |

The review table is doc/design_review.rst and the failure log is doc/failures.md.
