Design review
=============

The channel plan was reviewed before any circuit was designed, and again later by reading the plan and the specification. Each finding below was shown with a failing case. We keep the fix and the test or run that now covers it, with its state in this tree. Findings R1 to R12 come from the first review and S1 to S4 from the second. R13 and L1 to L7 come from the review of the drawn core, the model, the logic's idle current and the datasheet, before any of them was built. L8 comes from the reset test with every output checked. M1 to M5 come from runs of the landed tree (a clean-clone CI run, the model rerun with its per-phase gains at 1, and whole-channel runs at other loads, codes, widths and corners on the extracted core) and from a review of the model's plan. C1 and C3 come from a clean-clone CI run of the landed tree on another machine of the same kind, and C7 and C8 from a review of how CI's cost is measured. C2 comes from a new user's run of the model near the channel's output compliance, and C4, C5, C6 and C9 from a review of the plan for the output compliance and of whole-channel runs at width 127. V1 to V4 come from the review of the plan for the constant-voltage mode, by reading and hand calculation. "Schematic" means the run simulated the xschem leaf netlists with the SPICE levels above them. "Extracted" means dac_sink was simulated from the flat netlist that Magic extracts from its layout, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A 1.25 uA reference into an eight-unit diode gives code 63 only 197 uA. Raising IREF to 10 uA with the reference always on costs 11.5 uA in idle.
     - serious
     - IREF is 10 uA. sink_en opens the reference diode (MPASS), pulls VBP to VDD and holds IREF at VSS in idle.
     - gain bench at codes 0, 1 and 63; idle bench with the bench reference connected; pulse settle_pct at ss_cold
     - covered
   * - R2
     - Active-high lines on PMOS steering switches run the staircase backwards.
     - serious
     - Each dac_unit inverts its own line with 5 V devices on VDD.
     - gain bench (code 0 reads 0.002 uA, code 1 25.01 uA, code 63 1573.4 uA at tt, extracted); inl staircase monotonic in all 8 samples, INL 0.653 LSB (extracted)
     - covered
   * - R3
     - With VHV and VLS up before VDD, shifters settle by mismatch and can short VHV through hs2 and dis2.
     - serious
     - supply_monitor (21 nA at tt) forces every low-side shifter to its safe state while VDD is below about 1.1 V; every shifter has a safe default.
     - powerup bench at three corners with every latch preset unsafe; ``make supply-orders``: six orders at ss_cold, ff_hot, sf_cross and fs_cross and VDD held at 0 for 200 us (largest electrode current 353 nA, extracted)
     - covered
   * - R4
     - Reset mid-cathodic clears hs2 and sets dis in the same instant, so both conduct for 100 to 150 ns across 10 V.
     - serious
     - Reset clears hs, ls, dump and sink_en at once and sets dis on the second edge after assertion. The hbridge interlock senses the real high-side gates and holds dis off until both have been off for about 0.4 us, which also covers a stopped clock.
     - Icarus reset sweep over every cycle of three pulses (600 runs, least gap 1002 ns); whole-channel reset run at ss_cold and ff_hot (``make reset-run``)
     - covered; the whole-channel run gave 0 ns of overlap at ss_cold and ff_hot
   * - R5
     - hs1 closing before ls2 lifts the floating E2 above VHV.
     - serious
     - The incoming low-side switch closes one cycle first (pre-close) and a high-side switch opens one cycle before its low-side switch.
     - pulse bench prints lift_v (max of E1, E2 minus VHV): -0.10 V at the three corners (extracted); ``make width-127`` at ff_hot and fs_cross into 3 kOhm (-0.104 V, vd5_v 10.042 V, extracted)
     - covered for the specified load; low-impedance loads are R13
   * - R6
     - At ff_hot VLS and VDD equal the device ratings, so a device across a whole rail fails on any edge.
     - moderate
     - VLS-domain gates run from VGD. VDD-domain inverters use 5 V devices. 1.8 V steering gates swing between VL and VDD, unused current returns to VRET, idle nodes sit at VI.
     - stress figures of every pulse run with the device named; core_stress bench at every corner
     - covered; 1.8 V margin at ff_hot is 44 mV (1.936 V), largest 5 V gate-source 5.053 V at ff_hot in the pulse and 5.255 V at ff_hot in core_stress, source taken by potential (CI run of 3afca6e, extracted)
   * - R7
     - A loop checked at code 63 alone hides the margin at code 1, where M3's transconductance is 15 times lower.
     - moderate
     - Loop gain by Tian's method at codes 1 and 63 with the sink node at 1.0 and 4 V; the lowest margin is the figure.
     - booster_loop bench at three corners on the extracted core, loop broken between the BOUT and G3 ports (lowest 79.0 deg, ff_hot)
     - covered; the step at M2's drain is not compared yet
   * - R8
     - A free-running 1 MHz clock in idle costs 0.8 to 2.4 uA that the RTL never shows.
     - moderate
     - therm is decoded from the code register, and every register but the trigger synchroniser, reset_held, reset_fresh, reset_done and dis is behind a latch clock gate.
     - idle bench with the routed netlist on transistor models, clock running, trigger low
     - met; 1.485 uA at tt, of which 0.077 uA is the sequencer's, once the free-running branch lost its clock buffers (M2); it was 2.36 uA with 0.96 uA in the sequencer before (idle bench, routed sequencer with its wire capacitance, extracted core)
   * - R9
     - The overhead budget left out the dump.
     - moderate
     - The dump carries the sink around edges only (7 cycles a pulse).
     - pulse overhead_ua with dump_nc beside it
     - covered; the stretch row is missed (214.7 uA at tt, dump 10.1 nC)
   * - R10
     - The CPU plan put the whole channel in the inl bench and gave no 2-core time.
     - moderate
     - inl runs dac_sink with one switch pair and the electrode model. gain is an operating point.
     - CI wall time in the README
     - covered
   * - R11
     - Every switch off in the residual cycle collapses the sink node.
     - minor
     - The dump stays on through release and residual.
     - pulse sink_min_v (from the first pre-close)
     - covered; the figure reads 0 V from the planned interphase collapse
   * - R12
     - Gain and INL are schematic rows, but a drawn dac_sink would be simulated extracted.
     - minor
     - None: the extracted netlist is stricter. Each datasheet figure names its netlist.
     - datasheet column
     - covered; the datasheet names the source and the run of every figure, and keeps the last schematic figures of gain and INL beside the extracted ones
   * - S1
     - A phase counter that reads the width pin makes the anodic phase 100 us if width changes in the interphase.
     - serious
     - width, gap and discharge are registered when a trigger is accepted; only the copies are used.
     - self-checking Icarus bench changes every input in every step
     - fixed
   * - S2
     - The code after reset and after a limit moves is undefined; a stepping design starts at 0.
     - moderate
     - The reset code is 0. Each accepted trigger clamps the code into the present limits before warm-up.
     - Icarus code test (63 on the first pulse after reset; 10 at the next pulse after code_high drops to 10)
     - fixed
   * - S3
     - Reset or loss of VDD early in the anodic phase can open ls2 before hs1 and lift E2 to 10.5 V.
     - serious
     - The hbridge holds ls1 on while hs2's gate is sensed on, and ls2 while hs1's is, after the supply monitor and reset gating. Because reset also stops the sink, a floor of one diode-connected device on the sink node drains the held path while the sink is disabled.
     - whole-channel reset run at ss_cold and ff_hot with stress (``make reset-run``)
     - fixed; the run gave no electrode above VHV (-0.086 V at ss_cold, -0.104 V at ff_hot)
   * - S4
     - 1.8 V steering devices span the whole of VDD in some states.
     - serious
     - As R6. The check runs on dac_sink before layout.
     - core_stress bench at every corner (1.937 V at ff_hot, extracted)
     - fixed
   * - R13
     - A low-impedance electrode (1 Ohm, 150 nF, code 63, ff_hot) leaves the low-side electrode above VHV by the Cdl voltage less I·Rs for the whole anodic phase, 0.41 V at width 50; at width 127 the drain-well junction of hs2 conducts and 10.5 V is exceeded.
     - moderate
     - No cheap change in hbridge removes it: at 10 Ohm and width 127 the high side would need about 650 Ohm against its 200 Ohm budget. The channel is held to a load region instead, Rs·Cdl ≥ W − Cdl·(0.3 V / I + 62 Ohm), which at full scale with 150 nF is Rs ≥ 81 Ohm at width 50 and Rs ≥ 595 Ohm at width 127; the 3 kOhm load lies inside at every width and code.
     - ``make width-127``: load sweep at ff_hot (3 kOhm, 1 kOhm, 300 Ohm, 10 Ohm; widths 50 and 127) and width 127 at ff_hot and fs
     - load region stated in the datasheet and the failure log; the sweep misses at 300 Ohm and 10 Ohm with width 127 (vd5_v 10.710 and 11.032 V, extracted) lie outside it and stay recorded
   * - L1
     - Save lists written from the schematic hierarchy miss every net of the flat extraction, so the stress script stops and the pulse rows print nothing.
     - serious
     - The save lists are written from the netlist that signoff simulates: make runs ``signoff extract`` first and scripts/save_list.py reads build/extracted/dac_sink.spice.
     - pytest: the save lists of pulse and core_stress cover every inner device net of the extraction; pulse at three corners on the extracted core
     - fixed
   * - L2
     - booster_loop rebuilt the core from its leaf cells to place Tian's probe, which a flat extraction no longer allows.
     - serious
     - BOUT and G3 are ports of dac_sink, joined in every level above; booster_loop breaks the loop between them.
     - booster_loop at codes 1 and 63, sink node 1.0 and 4 V, three corners, extracted
     - fixed; lowest margin 79.0 deg at ff_hot (extracted)
   * - L3
     - A circuit fault patched into netlist/dac_sink.spice leaves the simulated extraction unchanged, so it catches nothing.
     - serious
     - The swapped-booster fault patches the layout script and the schematic source with the same slip, and its build remakes both (``make layout``).
     - faults check in CI (compliance)
     - fixed; caught by the compliance row on the extraction (2.18 % at tt, ``signoff sim`` with the patch applied; it was caught by gain_error at -100 % until CI time moved it to compliance), and the layout fault no_deep_nwell is caught by LVS
   * - L4
     - An INL term fitted from the staircase would carry the code-1 settling into the model.
     - serious
     - I_inl is fitted from operating points at all 64 codes; the model is compared with the transistors at codes 1, 2 and 4.
     - project row model_codes of the model bench at every corner
     - met; the model is within 0.074 % of the transistors at codes 1, 2 and 4 (ss_cold, model bench on the extracted core)
   * - L5
     - A model that divides by the current fails at code 0, and a knee of tanh form jumps or turns negative.
     - moderate
     - I_sink = I_code · s(V_sn) + (V_sn − V_ref)/R_out with s smooth and monotonic, fitted from a 0 to 1.2 V sweep.
     - model bench: model_code_zero, and model_knee at 0.2 and 0.6 V, every corner
     - met; 0.0035 uA at code 0, knee within 0.21 % of full scale (tt); the fit stops the bench when a sweep cannot identify the knee (pytest cases)
   * - L6
     - One gain and one tau for both phases give the model no imbalance, so 200 pulses read 23.3 mV against about 32 mV.
     - moderate
     - Cathodic and anodic charge are fitted apart, from block decks at the same corner (M1, M5).
     - project row model_residual at every corner, and the 200-pulse accumulation
     - met; see M5
   * - L7
     - Layout, extraction, the model bench and its fault push CI to about 29 minutes when the configurations run one after the other.
     - moderate
     - The two configurations run side by side in ``make test``; faults aim at short benches; the routed netlist is built once in make and judged by the flow bench; the model fault aims at model_fit.
     - CI wall time in the README
     - covered; a clean-clone .ci/run took 1698 s on 8 cores (f573a55) with the model bench, its fault and the routed sequencer in the idle bench, and 1430 s (3f44dff) and 1632 s (431715f) once pytest ran beside the build
   * - L8
     - A reset from power-up left dis unknown until the second edge; the reset test masked it.
     - minor
     - The fall of rst_n sets reset_fresh, which clears dis until the first edge.
     - reset test, every output checked
     - fixed
   * - M1
     - The model bench fitted kcath, kanod, tau and the switch resistances from the whole-channel pulse and compared the model with that same pulse, so model_agreement read 0.002 to 0.007 % whatever the model did.
     - serious
     - No parameter comes from the channel pulse, which runs only after the model's card is written and is only compared. The switches, the edge lag and the hand-over gains come from bench/bridge.sp (hbridge alone with the test load and a full-scale bench current on its sink node).
     - model bench at three corners; pytest case that the fit reads the block decks' raw files alone and that the channel pulse runs after the card is written
     - fixed; model_agreement 0.014, 0.022 and 0.0099 % at tt, ss_cold and ff_hot, a prediction from block decks (CI run of 3afca6e)
   * - M5
     - Without the pulse's own per-phase gains the model has no imbalance between the phases, and model_residual would miss its 0.05 mV.
     - serious
     - The per-phase gains come from block decks: the bridge deck's charge per phase against its bench current, times the sink deck's (bench/sink_pulse.sp, dac_sink alone through the pulse's timing) mean current per phase against its operating point, which carries the sink's start-up tail and its recovery from the interphase.
     - model_residual at three corners; attempts in the failure log (section Model)
     - met at the second attempt; the bridge alone gave 0.057 mV at tt, the bridge and sink decks give 0.0057, 0.0039 and 0.0006 mV at tt, ss_cold and ff_hot (CI run of 3afca6e)
   * - M2
     - Clock-tree synthesis built the free-running branch from nine clkbuf_16, three delay buffers and a load cell for six flops, 0.96 of the 2.36 uA idle current.
     - moderate
     - Clock-tree synthesis takes the gated clock alone (``CTS_ARGS`` in flow/config.mk). The free-running clock reaches the clock gate and its six flops as one routed net with no buffer, and hold is repaired on the paths into the gated flops.
     - idle bench with the routed netlist at tt; flow slack rows at both corners; Icarus cases that the gate stays closed in idle, that a trigger opens it and that reset still clears every output
     - fixed; the sequencer draws 0.077 uA of 1.485 uA (idle bench at tt, extracted core, routed sequencer on transistors, CI run of 3afca6e); slack 794.98 / 0.423 ns slow and 798.13 / 0.111 ns fast, 0 route violations
   * - M3
     - CI took 1,574 s on 8 cores and 115 CPU-minutes, near an hour on two cores before any further block is drawn, and the swapped-booster fault alone reran 60 gain samples.
     - moderate
     - The swapped-booster fault aims at compliance. .ci/run prints its CPU time (user plus system of every process it waited for) beside the wall time. The idle bench sees the smaller clock tree.
     - .ci/run output; the README's CI section with one run on 8 cores and one under ``taskset -c 0,1``
     - superseded by C3; the 70 CPU-minute budget held on one machine and not on another, so CI's cost is now a ratio to a calibration deck. The swapped-booster fault is caught by compliance (96.4 % at ss_cold, CI run of 3afca6e)
   * - M4
     - At fs, 0 C, VDD 1.62 V, VLS 5.5 V and VHV 9.5 V with width 90 the pulse bench printed vgs5_v = 5.76 V on the enable pull-down of G3, whose netlist source (G3) was kicked above VLS while its real gate-source voltage was 0 V.
     - moderate
     - wistim.stress takes each 5 V transistor's source at every sample as its lower diffusion terminal (NMOS) or higher (PMOS), and the drain figure checks each diffusion terminal against the other and against the body.
     - pytest cases with drain and source swapped, a real gate-source overstress and a netlist source 10.6 V above its body; make crossings with the fs corner at 0 C and width 90
     - fixed; the pytest cases pass, and at fs_cold_cross (``make crossings``, extracted, commit da737f6) vgs5_v reads 5.056 V at widths 50 and 90, on M3 from G3 to the sink node through the interphase, where the netlist's source read 5.76 V on MDIS3. The failure log gives why G3 rises above VLS and the two-device clamp that would hold it, not made
   * - C1
     - A clean-clone .ci/run of 374b208 on another 8-core machine failed: the knee fit reached its minimum at step 7 with a step of 8.4e-9 against its 1e-9 tolerance, every later trial was worse by about 2e-20 in the squared error, and the damping grew until it overflowed. The last digits of the sweep decide whether CI passes.
     - serious
     - wistim.fit.knee uses scipy's least_squares (Levenberg-Marquardt, MINPACK), which ends on relative tolerances of the error's reduction, the step and the gradient (1e-12) within 200 evaluations, whether or not the last trial lowered the error. The fit also fails where its shape reaches 99 % of full scale only above half the sweep, because then the sweep shows no knee. No other fit in wistim/ iterates.
     - pytest: the stalled knee sweep itself (tests/cases/knee_tie_tt.csv, from the knee deck at tt), it and an analytic sweep with noise in the last digits under six seeds (parameters within 1e-7), a resistor's sweep with no knee (fails), a garbled input (fails), evaluations run out (fails); model bench at tt; clean-clone CI
     - fixed; the stalled sweep converges to within 1e-6 of the minimum that the old loop reached, and the model bench at tt gives model_agreement 0.0143 % (``signoff sim``, extracted core, 2026-12-21); the two-core clean-clone CI run of 91584b5 passed 228 pytest cases and ended SIGNOFF PASS in both configurations
   * - C3
     - The same tree took 115 to 126 CPU-minutes on one machine and 57 on another, so the 70 CPU-minute budget was met on one and missed on the other.
     - moderate
     - CI's cost is the ratio of its CPU time to a calibration deck's, both measured in the same run and printed by .ci/run, never a verdict. The README's CI time table keeps every recorded run with its calibration time and ratio, and one run under two cores.
     - .ci/run output; README CI time table
     - covered; the two-core clean-clone run of 91584b5 took 2186 s of wall time and 4125 s of CPU time against a calibration of 60.4 s, 68.3 calibration units, and ended SIGNOFF PASS in both configurations; the 8-core clean-clone run of 478ad4c took 915 s and 4657 s against 48.7 s, 95.6 units, also SIGNOFF PASS. The 70 CPU-minute row left signoff/pending. The two-core run of 3700270, with the output-compliance bench added, took 2567 s and 4906 s against 71.0 s, 69.1 units, SIGNOFF PASS
   * - C7
     - ngspice's own timer prints OpenMP wall time here, so a ratio taken from a deck's own report would divide CPU time by wall time and move with the machine's load.
     - moderate
     - .ci/run runs .ci/calibration.sp alone, on one thread, before the build, and takes its user plus system time from the operating system (bash's ``time`` on the ngspice process). A calibration that fails or prints neither of its two measures stops CI.
     - .ci/run output
     - covered; .ci/run printed a calibration of 60.4 s user plus system and the ratio of 68.3 (two-core run of 91584b5), and 48.7 s and 95.6 in the 8-core run of 478ad4c; on one machine the calibration ranged from 48.7 to 67.1 s
   * - C8
     - With the pulse bench as the unit, a shorter pulse deck would raise the ratio and slower channel benches would slow the unit too, so the ratio would hide them.
     - moderate
     - The unit is .ci/calibration.sp, two rings of 21 kit inverters (1.8 V and 5 V devices) for 0.6 us, committed once with its ngspice settings (.ci/calibration.spiceinit) and never edited; pytest cases hold their SHA-256. The two-core run's wall time, scaled by the slowest calibration time in the table over its own, must stay within 5,400 s.
     - README CI time table; pytest cases on the hashes of the deck and its settings
     - met; the two-core clean-clone run of 11623c7 has the longest calibration in the table (74.7 s), so its scale is 1 and its scaled wall time 4433 s, within 5,400 s, at 114.9 calibration units; the README's table gives the earlier runs
   * - C2
     - With the model bench's own fit card at tt, one full-scale pulse of width 50 into 5.6 kOhm and 150 nF gave the model 67.29 and 67.37 nC against the transistors' 77.92 and 78.68 nC, 13.6 and 14.4 % short. The low-side "Ron" (1087 and 1411 Ohm) was the cascode's saturated drop at the test load (1.7 V), so the model ran out of voltage about 1.5 V before the channel. The datasheet gave no output compliance.
     - serious
     - Each low-side switch is the sink's cascode with a triode floor, its current the smaller of (E − V_sn)/Ron and ((V0 − V_sn)/a)^2, joined smoothly; the dump holds the sink node at its own cascode level; Ron, V0 and a come from operating points of hbridge alone (bench/low_side.sp). The output_compliance bench gives the channel's curve and the model bench the model's.
     - output_headroom and model_compliance at three corners; held-out pulses of width 50 into 5.6 kOhm at each corner (``make model-heldout``); pytest cases for the triode floor, the cascode and the dump
     - fixed; model_compliance 20.2, 28.0 and 6.0 mV at tt, ss_cold and ff_hot (CI run of 3700270). The held-out pulse of width 50 into 5.6 kOhm gave the model 77.760 and 78.678 nC against the transistors' 77.918 and 78.680 nC at tt (0.20 %, was 13.6 %), 0.26 % at ss_cold and 0.034 % at ff_hot (``make model-heldout``, commit 3700270)
   * - C4
     - An output compliance defined as the highest voltage at which the current is within 1 % of its value at 5.25 V, held at no less than 5.25 V, cannot fail: the reference point is the limit, and a channel 10 % low at 5.25 V passes.
     - serious
     - The reference is the current at 1 V, the compliance is the first electrode voltage above 1 V at which the current is 1 % lower, and the project row output_headroom holds VHV less the compliance at no more than 0.75 V, the plan's headroom budget.
     - output_headroom at three corners (output_compliance bench, whole channel, electrode ramped from 1 V to VHV in 200 us after the pulse's enable sequence); pytest cases for the crossing, a current that never falls, a current already low at the ramp's start and a run that ends before the ramp
     - met; 0.493, 0.433 and 0.603 V at tt, ss_cold and ff_hot, compliance 9.007, 8.567 and 9.397 V (CI run of 3700270)
   * - C5
     - A bare triode low-side resistance puts the model's sink node near E_low, about 9.4 V at code 1 into the test load against the circuit's 3.4 V, and the output-conductance term, fitted at full scale between 3.0 and 3.9 V, then extrapolates over those gaps and adds current at low codes and at code 0.
     - serious
     - The sink node is the smaller of the triode floor and V0 − a·√I, fitted at full scale and code 1; the output-conductance term scales with the code's current and flows only in a phase, like the sink current that it corrects, so code 0 sinks nothing.
     - model_codes, model_code_zero and model_compliance at three corners; pytest case that 1 uS at code 0 adds nothing
     - fixed; codes 1, 2 and 4 within 0.057 %, code 0 at 0.0035 uA at most, and the sink node at code 1 set at 2.740, 2.191 and 3.361 V (V0 − a·√25 uA) at tt, ss_cold and ff_hot (CI run of 3700270)
   * - C6
     - Judging the model's current within 2 % of full scale past the knee asks for the knee's position within 8 to 16 mV, because the current falls by 2 to 4 mA per volt there; offsets of a few ohms in the switch fits use that up without changing any charge.
     - moderate
     - model_compliance is judged in voltage: the model's electrode voltages at 1 % and 50 % below its current at 1 V against the transistors', both phases, worst, within 50 mV.
     - model_compliance at three corners
     - met; 20.2, 28.0 and 6.0 mV at tt, ss_cold and ff_hot, each at the 1 % point; the 50 % points lie within 3.4 mV (CI run of 3700270)
   * - C9
     - On the test load at full scale, width 127 and tt, 209 uA flowed through the electrode in the 1 us pre-close (ls2 closed, hs1 open): the 1.33 V that the cathodic phase left on Cdl pulls the floating E1 below the sink node until ls1's drain-well diode conducts. That is 0.21 nC outside the anodic phase, and the model's residual was 1.14 mV against the transistors' 2.46 mV.
     - moderate
     - The model carries each low-side switch's drain-well diode (Is, n kT/q and series resistance from hbridge alone with 1 uA to 1 mA drawn out of the electrode below the held sink node), the low-side switches follow their own ls lines and the dump holds the sink node, so the model's pre-close conducts as the channel's does. The bridge gains leave out the pre-close's charge, which the diode now carries. The datasheet's load region states the pre-close bound. The pre-close is not shortened: it is one cycle of the 1 MHz sequencer, and half a cycle would need the other clock edge in the sequencer and its flow, for a charge of 0.1 % of a phase at width 127.
     - held-out pulses of width 127 into the test load at each corner (``make model-heldout``); pytest cases for the pre-close charge and the bridge gain without it; model_residual at three corners
     - fixed in the model; at width 127 on the test load the anodic pre-close carried 0.212, 0.196 and 0.244 nC in the model against 0.209, 0.194 and 0.241 nC in the channel at tt, ss_cold and ff_hot, and the residual read 2.51, 2.77 and 2.82 mV against 2.46, 2.48 and 2.81 mV (``make model-heldout``, commit 3700270); the datasheet states the bound, from 0.51 V on Cdl at ff_hot to 0.69 V at ss_cold with the test load
   * - V1
     - Voltage mode copied the current mode's pre-close: closing ret2 before pass1 puts E2 at 0 V and drives the floating E1 one Cdl voltage below VSS (0.83 V after a full-scale cathodic phase of 50 us). The n+ drains on E1 clamp it near −0.56 V with about 90 uA into the substrate, and hs1 sees 10.56 V at ff_hot; at width 127, 0.45 mA and 10.61 V.
     - serious
     - The sequencer closes the pass device one cycle before its return switch and opens it one cycle before the return. Until the return closes, cv_driver's multiplexer holds the returning electrode's input at VSS, so the loop drives the active electrode against VSS and the other floats one Cdl voltage above it. The datasheet's section Voltage mode states the region in which that stays below VHV.
     - Icarus bench (voltage-mode sequence at every cycle, planted faults with the return before the pass in each phase); cv_pulse at three corners (cv_stress rows and the lift figure); ``make cv-width-127`` at ff_hot, widths 50 and 127
     - fixed; in the voltage-mode pulse the floating electrode reached 6.58, 5.76 and 6.85 V at tt, ss_cold and ff_hot at width 50, the highest electrode stayed 1.51, 1.00 and 2.00 V below VHV and the lowest 0.24 to 0.26 V below VSS, with cv_stress_drain_5v at 10.238 V at ff_hot (CI run of 831308c); at width 127 at ff_hot the floating electrode reached 7.83 V, 1.98 V below VHV (``make cv-width-127``, commit 831308c). The first cut overshot at ss_cold and touched VHV + 0.70 V until the Miller switch became a transmission gate (failure log, section Voltage buffer)
   * - V2
     - Sensing only the active electrode against VSS leaves the return switch's drop outside the loop: at 110 Ohm and 2.5 to 2.8 mA the voltage between the electrodes is 3.5 to 3.9 % low, against a 2 % row.
     - serious
     - Matched 16:1 dividers on both electrodes and a differential difference amplifier hold the difference of the two taps at VREF, so the return's drop (its switch and its VDD-gated foot) is inside the loop.
     - cv_amplitude at codes 8, 32 and 63, three corners (cv_codes)
     - met; 0.474, 0.705 and 0.524 % of full scale at tt, ss_cold and ff_hot, worst of codes 8, 32 and 63 and both phases (CI run of 831308c)
   * - V3
     - With sink_en low in voltage mode, dac_bias pulls VBP to VDD, IREF is held at VSS and D is tied to VI, so VREF is 0 V at every code.
     - serious
     - dac_bias enables the reference and the DAC on sink_en or cv_en; the mirror, M3 and the booster stay on sink_en alone (in voltage mode the booster's bias is shunted and VC1 held at VSS); D is held at VI only while both are low, and a 5 V PMOS switch takes the DAC's current into R_REF. Drawn in the core.
     - cv_amplitude at codes 8, 32 and 63; dac_sink_vref deck (VREF at codes 1, 8, 32 and 63, extracted core); signoff/dac_sink.toml (DRC, LVS, compliance)
     - fixed; VREF is code × 7.8125 mV within −0.07 to +0.03 % at tt with the ideal 10 uA (dac_sink_vref deck, extracted core, 2026-12-21), cv_amplitude as in V2, and signoff/dac_sink.toml ends SIGNOFF PASS with CVM and VREF drawn (CI run of 831308c)
   * - V4
     - The loop's DC operating point puts only about 16 uA through the pass device, because Cdl blocks DC, against 2.5 to 2.9 mA during a phase, so an AC margin taken there describes another loop.
     - moderate
     - The loop bench replaces Cdl by a source at its mid-phase voltage, V_cv × (1 − e^(−25 us/(Rs × 150 nF))), so the phase's current flows through the pass device, and the open electrode is its own case.
     - cv_stability at codes 1 and 63, test load, open and 300 Ohm, three corners (cv_loop)
     - met; 88.4, 88.7 and 87.8 deg at tt, ss_cold and ff_hot, worst case code 1 with an open electrode; at 300 Ohm and code 63 the loop is out of regulation with its gain 8.6 to 11.0 dB below unity (CI run of 831308c). Tian's probe does not see the Miller capacitors' own loop inside cv_driver; the transient benches show it settled (failure log, section Voltage buffer)
