# Design failures

Each note gives what failed, the cause and the fix. Figures are from schematic runs of this tree unless a note says otherwise.

## Core (dac_sink)

- **Steering pair off at ss_cold.** With the steering gates driven down to VL (about 0.45 V) instead of VSS, a pfet_01v8 steering device sees only 0.75 V of gate drive against a threshold near 1.05 V at ss and 0 C, so it never conducts. Fix: the steering pair is pfet_01v8_lvt (threshold 0.58 V at ss_cold), used as a triode switch. This differs from the plan, which named pfet_01v8 for the pair.
- **1.8 V steering devices across the whole of VDD.** Driven by an inverter from VDD to VSS, a steering gate sat at 0 V under a well at VDD, and the unused current and the idle diode node went to VSS under gates at VDD. At ff_hot that is 1.98 V, the limit. Fix: the unit inverters run between VDD and VL, the unused current returns to VRET (a diode-connected nfet_g5v0d10v5, 0.5 to 1.1 V), and in idle the diode node and VRET are held at VI, one nfet_g5v0d10v5 threshold above VL. VL itself is an nfet_01v8 diode fed by a keep-alive of about 0.1 uA at tt, so one 1.8 V device outside the units spans VL alone.
- **Unit source node below VSS at the enable edge.** The first whole-channel pulse at ff_hot gave stress_1v8 of 2.17 V: a unit's source node (SU) floats in idle, and when the reference releases VBP by 1.3 V and the gate inverters switch, it was pulled to -0.19 V through the gate capacitances. Fix: a 4 x 4 um MIM capacitor from SU to VSS in every unit (above the devices, so it costs no area) and the idle level VI, which leaves SU near 0.9 V before the edge. stress_1v8 at ff_hot went to 1.931 V (pulse, schematic).
- **Bias unit drain at VSS under a gate at VDD.** The unit that feeds the booster's bias diode was switched by sink_en like the reference units, so in idle its diode-side device had 1.98 V from gate to drain at ff_hot (2.008 V with the edge). Fix: the bias unit is steered to IB permanently. VBP at VDD turns it off in idle. Its diode-side drain to well is now the worst 1.8 V case, 1.931 V at ff_hot (core_stress, schematic), 49 mV inside the limit.
- **M3 gate at VLS in the interphase.** With no path for the sink current in the middle of the interphase, the sink node falls to VSS and the booster drives M3's gate to its rail, 5.04 V gate-source at ff_hot. Fix: three diode-connected nfet_g5v0d10v5 from the booster output to VSS clamp the gate near 2.3 V. They carry nanoamps at the normal 1.35 to 1.45 V.
- **INL of 3.4 LSB.** The inl bench read a bow of 3.4 LSB with a DNL of 1.5 LSB, the same in all 8 samples, while an operating-point sweep of the same dac_sink was linear to 0.1 %. At low codes E1 sits near VHV, so the low-side switch holds 6.4 V from drain to source, and the kit's model of nfet_g5v0d10v5 sends a substrate current of 0.45 to 0.79 of the drain current from E1 to the body at that voltage (a DC probe at 50 uA gave 0.79 at L = 0.5 um and 0.33 at L = 4 um; at 3 V the ratio is 5e-4). With the body at VSS that current added to the electrode current without passing the sink. A cascode that splits the drop needs a gate above VLS that stays within 5.5 V of an electrode that idles at VSS, which we judged too costly. Fix: the low-side switches sit in isolated p-wells tied to the sink node, and M3 in one tied to its source (X2), so each device's impact-ionisation current returns into the current that the mirror sets. INL went to 0.533 LSB over 8 samples (about 0.47 LSB of it at code 1, which is the diode node charging from code 0 within its 2 us step), and the compliance figure went from 0.62 % to 0.002 %, both schematic, from `signoff run` on 2026-12-20. The wells need deep n-well in the layout.
- **G3 above VLS at the pre-close edge after the interphase.** In the interphase neither low-side switch is closed, so M3 carries no current, the sink node and X2 fall to VSS, and the booster drives G3 up until its output clamp takes the output stage's current. The three clamp devices each have their body at VSS, and at that current they hold G3 at 4.56 V at tt and at 4.12 to 5.06 V at the crossings (pulse bench at tt and in `make crossings`, extracted, commit da737f6, 2026-12-21), far above the 2.3 V of the note above. At the pre-close edge the dump switch and ls2 reconnect the sink node, which rises from VSS to between 1.9 and 2.8 V within about 1 ns. M3 is fully on, so its gate capacitance (W = 400 um) couples 0.24 to 0.28 of that step onto G3, whose other load is mainly the 30 x 30 um compensation capacitor, and G3 jumps by 0.49 to 0.73 V. The clamp and the booster's output stage carry microamps, so G3 comes back at a few volts per microsecond. It peaked 0.16 V above VLS at tt for 41 ns, 0.26 V above at fs_cold_cross (5.76 V, the same at widths 50 and 90) and 0.37 V above at fs_cross for 96 ns, and stayed below VLS only at sf_cross. The excursion lies between gate and drain of MDIS3, inside the drain rating, and forward-biases the drain junction of the booster's output PMOS by at most 0.37 V. The gate-source stress of this episode is on M3 through the interphase, equal to the clamp level, and at fs_cold_cross its 5.056 V is the largest vgs5_v of the crossings. A cheap change would hold G3 within VLS: a clamp of two devices instead of three (X788 removed, MCL2's source at VSS). In copies of the pulse deck at tt and fs_cold_cross it held G3 at 2.83 and 3.13 V through the interphase, with peaks of 3.42 and 3.82 V after the kick (1.68 V inside VLS at fs_cold_cross), and left the charge and the residual within 0.005 % and 0.02 mV. It was not made. It was tried only in those two deck copies, not at ss_cold or ff_hot, not in compliance or booster_loop and not in the layout, and a change of the drawn core would have left the long records of the same day on a core that no longer exists. The drawn core is unchanged, and the change stays open for the next change of the core.
- **Sink node floated up with the wells on it.** With the switch wells tied to the sink node and the sink disabled, junction and impact currents from an electrode at VHV lifted the sink node to 5.9 V, which put 5.93 V from gate to source on the idle low-side switch (core_stress at ss_cold). Fix: the sink-node floor in hbridge (below) holds the sink node near one threshold while the sink is disabled.

## Drawn core (layout of dac_sink)

- **IB pulled below VSS at the enable edge.** The first extracted core gave 2.062 V on the bias unit's steering device at ff_hot (pulse and core_stress, extracted), against 1.931 V on the schematic. In idle IB floats near VSS, and its metal1 trunk ran 135 um beside the VBP trunk, so VBP's fall of about 1.1 V at the enable edge pulled IB to -0.083 V under a well at 1.98 V. Fix: the array's right-hand trunks are ordered VBP, VRET, D, IB, and the IB track in the routing channel lies between D and X1, which hold still or rise at that edge. IB now stays above +0.03 V (core_stress at ff_hot, extracted).
- **GOFF above VDD when GON rises.** With IB mended, core_stress at ff_hot gave 2.021 V on a MOFF device (extracted). Each unit's GON and GOFF ran side by side on metal2 at 0.14 um spacing for up to 100 um from the driver strip, and when a unit turned off its rising GON lifted its own GOFF 0.44 V above VDD before the second 5 V inverter pulled it down. With code 63 VRET carries no current and sits at 0.14 V, so that MOFF saw 2.0 V from gate to drain. A wider track pitch alone (0.54 um) left 2.015 V in the full pulse at ff_hot, at the disable edge. Fix: the GON tracks of a row lie together in the lower half of the channel and the GOFF tracks in the upper half, at a pitch of 0.64 um (row pitch 19.9 um), so a rising GON only ever runs beside other GON tracks. core_stress at ff_hot now gives 1.937 V (extracted).
- **Terminal order in the extraction.** Magic names the source and drain of a symmetric device by position, so MDIS3 (gate ENHB) has G3 as its source in the extraction. The stress script took the netlist's source, so G3's excursion above VLS at the pre-close edge (Core, above) read as gate to source on MDIS3, 5.161 V at tt in CI and 5.76 V at fs_cold_cross, although ENHB and MDIS3's drain were both at VSS. Fix: the stress script takes the source of each 5 V device at every sample as its lower diffusion terminal for an NMOS and its higher for a PMOS, and checks each diffusion terminal against the other and against the body for the drain figure, so a device written backwards reads as its schematic does. The pulse at tt now gives 4.795 V for vgs5_v, on a high-side shifter device at the enable edge (`signoff sim signoff/wistim.toml pulse --corner tt`, extracted, commit da737f6, 2026-12-21).

## Bridge and channel

- **Interlock sense one threshold below VGD.** The cascode that keeps the high-side sense node inside the VGD domain stops it at VGD minus a body-affected threshold, about 1 V short of the rail, which left the PMOS devices of the following gates half on. Fix: a ratioed stage (long-channel PMOS load, NMOS input) restores full swing before the NOR gates.
- **Electrode lifted above VHV on a reset mid-anodic.** The interlock held ls2 on until hs1's gate was seen off, but reset also stops the sink at once, so the held switch carried no current. With 0.57 V on Cdl, E2 rose to E1 plus that voltage, 0.60 V above VHV at ss_cold (reset run, first cut with a 5 uA pull-down on the sink node). A strong pull-down to VSS instead left E2 at VSS and pulled E1 0.56 V below VSS (10.56 V on hs1 at ff_hot). A floor of two diodes sat above the normal sink node at ss_cold and never conducted (0.44 V lift). Fix: while the sink is disabled, the sink node is pulled to one diode-connected nfet_g5v0d10v5 (W = 40 um) through a switch at VSS, so the held switch drains the path while the high-side switch opens. The reset run now gives no lift (-0.09 V at ss_cold, -0.10 V at ff_hot) and no overlap of a high-side switch with the discharge switches.
- **Low-side electrode above VHV with a low-impedance electrode (R13).** In the anodic phase hs1 holds E1 about 0.1 V below VHV, and E2 sits below E1 by I·Rs less the voltage that the cathodic phase left on Cdl, I·W/Cdl. Where the Cdl voltage is the larger, E2 starts the anodic phase above VHV and falls at I/Cdl (10.5 mV/us at full scale) as Cdl discharges. In the load sweep of `make width-127` at ff_hot (full scale, 150 nF, schematic), E2 peaked 0.41 V above VHV at 10 Ohm and width 50. At width 127 it reached 0.71 V at 300 Ohm and 1.03 V at 10 Ohm, and the drain-well junction of hs2 conducted into VHV. At 10 Ohm that took the load current to 4.1 mA at the anodic edge, the anodic charge 11.4 % over, the residual to 153 mV and vd5_v to 11.03 V on dis2 (E2 to VSS). At 300 Ohm the same figures were 1.1 %, 16.3 mV and 10.71 V. No cheap change in hbridge removes it. The excess has to be dropped between VHV and E1, and at 10 Ohm and width 127 that takes about 650 Ohm in the high-side switch, against its budget of 200 Ohm, or else a regulated high side. A switched n-well under hs1 and hs2 would stop the junction current but leave the lift and the drain stress. The channel is held to a load region instead. With I = code × 25 uA and the high-side drop of 62 Ohm at ff_hot (0.097 V at full scale, from the 10 Ohm run at width 50), every electrode stays within VHV + 0.3 V where Rs·Cdl ≥ W - Cdl·(0.3 V / I + 62 Ohm), and vd5_v then stays within 10.5 V at VHV = 10 V. At full scale with 150 nF that is Rs·Cdl ≥ W - 38 us, or Rs ≥ 81 Ohm at width 50 and Rs ≥ 595 Ohm at width 127. Two further runs of the same deck outside the target, just inside the bound, 100 Ohm at width 50 and 600 Ohm at width 127 (ff_hot, schematic), gave 0.270 V and 0.273 V above VHV with vd5_v at 10.27 V, and every run of the sweep falls on the side of the bound that it predicts. Lower codes widen the region, because 0.3 V / I grows (at code 32 the bound at width 127 is Rs·Cdl ≥ 61 us, Rs ≥ 410 Ohm), which follows from the expression and was not simulated. The 3 kOhm test load (450 us) lies inside at every width and code.
- **Floating rail window.** The plan keeps VHV minus VFL between 4.5 and 5.0 V. A rail at VHV/2 sits exactly on both edges (4.4997 V at ss_cold, 4.9998 V at ff_hot in the float_rail block bench), and a 1 pF gate edge lowers the swing to 4.36 V at ss_cold for about 20 us. No sizing holds the window, so the low edge is taken as transient. The high-side switch then has 4.36 V of gate drive, which is inside the on-resistance budget.
- **Level shifter crowbar at power-up.** The high-side shifter's output driver took its input from a latch node that sagged slowly while VGD ramped under a preset unsafe latch, sat mid-rail and pushed about 48 pC into VFL (0.95 V at tt). Fix: the driver takes its input from a small pre-driver, which switches only once the latch flips.
- **High-side shifter unsafe without VGD.** With VHV ramping and VGD absent, the latch came up with the switch on at all three corners. Fix: 72 fF MIM capacitors from VHV to one latch node and from the other to VFL tip it to the safe state.
- **Low-side shifter outputs overlapped.** While POK rose with IN high, OUT and OUTB were both high for about 20 ns. Fix: the set path is enabled by a second, skewed POK inverter.
- **Supply monitor over budget.** The pull-up drew 62 nA at tt against 50 nA. Fix: W = 0.5, L = 4 um, 21 nA at tt. Its output stage went to L = 12 um to cut the VGD charge drawn during slow VDD ramps.
- **Floating rail current spread.** A string of ten elements in weak inversion drew 15 uA at ff_hot. Fix: eight elements in moderate inversion, 0.55 uA at tt and 1.4 uA at ff_hot, with slower recovery.
- **High-side shifter leakage.** The drain-extended pull-downs at L = 0.5 um leaked about 9 nA per um at 10 V at ff_hot. Fix: L = 1 um.

## Logic

- **Reset left dis low.** The first sequencer held dis low for as long as reset was held, which leaves the electrodes floating during a long reset. Fix: dis rises on the second clock edge after rst_n is asserted, reset still held, and never within 1 us of a high-side opening (1002 ns at the least in the reset sweep).
- **Registers without reset went unseen.** Removing the reset of step, count or the registered width still passed the reset test, because the case default and the clock gate hide an unknown state. Fix: the reset test checks every internal register bit by name, and planted copies in pytest prove that it fails them.
- **dis unknown at power-up.** With rst_n low from power-up, dis is unknown until the second clock edge, because the flop that counts edges during reset starts unknown. The cosim wrapper passes an unknown dis to ngspice as low, so the output bridge never sits at its threshold.
- **dis unknown right after a reset from power-up.** With rst_n driven from unknown to low and no clock edge yet, every output of the sequencer was known in Icarus except dis, which stayed unknown until the second edge of that reset, with reset_held and reset_done (1 unknown output and 2 unknown registers against the locked logic_reset limit of 0). Cause: reset_held starts unknown and rst_n clears it only while high, so the clear of dis and reset_done, rst_n | reset_held, was unknown and never fired. The reset test had passed because it judged dis and its two flops only from the second edge of that reset; with that mask removed, the logic bench printed unknown_outputs = 1 on the unmended sequencer. Fix: the reset test checks every output right after every reset, and a planted copy of the old clear in pytest must fail it with dis unknown. A new flop, reset_fresh, is clocked by the fall of rst_n and cleared by reset_held, and takes reset_held's place in that clear. A fall follows rst_n high, which holds reset_held at 0, so every fall sets it; Icarus sets it at the step from unknown with reset_held still unknown, because an if with an unknown condition takes its else branch. reset_held stays unknown until the first edge of such a reset, the one register that the reset test judges from that edge. Where rst_n is low from the first instant and never falls, as at power-up in silicon, no flop sees a fall, and dis still starts at random until the second edge; every pulse switch is held off by reset meanwhile.

## Measurement

- **Settling read half an edge.** The final-value span ended at the 50 % crossing of hs, so an ideal current read 0.125 % settling error. Fix: the span ends where hs falls through 90 % of VDD.
- **Residual read after the discharge switch.** Read at the 50 % crossing of dis, the residual was already shorted. Fix: it is read where dis leaves 10 % of VDD.
- **Sink-node minimum read the warm-up.** Over the whole time sink_en is high, the figure always read the idle pull-down. Fix: the window starts at the cathodic pre-close. The figure still reads about 0 V, because the sink node has no path in the middle of the interphase, as planned.

## Tools

- **Raw file of 1 GB.** The first pulse run saved every vector (3750, of which 3072 are internal nodes of the kit's device models) at a 5 ns step. Fix: each bench that measures stress includes a save list of every transistor net, written from its netlist by scripts/save_list.py, and the step is 50 ns (33 MB, 2 minutes at tt).
- **Icarus under d_cosim moves 32 bits a port.** A wrapper with one 35-bit input and one 77-bit output vector gave no output, and a 33-bit port hung ngspice. Fix: the wrapper has five ports of at most 32 bits, declared in the order of the single vectors, so the node lists in the decks are unchanged.
- **Trapezoidal ringing.** ngspice's trapezoidal integration rang on latch edges in the block benches. Fix: the block benches use gear.
- **Save list lost after reset.** The voltage-mode codes deck gives its save list once and runs codes 8, 32 and 63 with alterparam and reset between them; the runs after the first reset wrote every vector of the channel, about 95 MB a run, and the deck took about 1,180 s of wall time over three corners in the CI run of 831308c. Fix: the deck gives its save list again after each reset, and its anodic phase ends 6 us in, past the 5 us that the amplitude needs; the CI run of e4493af took about 430 s for it, with the same figures.

## Model

- **Accumulation of 4.7 V after 2,000 pulses.** The first model record read 4,745 mV at tt after 2,000 pulses, against 20.7 mV after 200. The deck took its read-out time from a parameter through ngspice's `$&` substitution, which prints six significant digits, so 1999.1225 ms became 1999.12 ms, inside the last anodic phase, where the electrodes carry the full IR drop. Fix: a read-out mark rises 2 us after every anodic phase, where dis would, and the measures take the electrodes at its last edge. The record now reads 28.0 mV at tt, and the 200-pulse figure was unchanged (20.7 mV, model bench at tt).

- **Model residual from the bridge deck alone.** Once the model was fitted from block decks only, with the per-phase gains taken from the bridge deck's charge against its ideal bench current (attempt 1), the model's residual after one pulse read 0.228 mV at tt against the transistors' 0.170 mV, 0.057 mV apart against the 0.05 mV of model_residual (model bench at tt, `signoff sim`, 2026-12-21, extracted core). model_agreement read 0.045 %. The bridge's gains were 1.000033 and 1.000050, so the model had almost no imbalance between the phases, while the channel's cathodic charge exceeded its anodic by 6 pC. The cause is the sink itself, which an ideal bench current does not have. The cathodic phase starts 3 us after sink_en, while the sink's bias is still settling, and its current falls from 0.75 uA above the operating point to 0.15 uA above it through the phase. The anodic phase starts with the booster's recovery from the interphase, where the sink has no path (1605 uA, then 1555 uA, within 0.5 us of the edge). Fix (attempt 2): a second block deck, bench/sink_pulse.sp, runs dac_sink alone through the pulse's enable and code timing with its sink node held while a path would exist and open in the interphase, and each phase's gain becomes the bridge's times the sink's (1.000307 and 1.000208 at tt). The model's residual now reads 0.176 mV at tt against 0.170 mV, and model_agreement 0.014 %. At ss_cold and ff_hot the residual error is 0.0039 and 0.0006 mV (model bench at each corner, `signoff sim`, 2026-12-21).

- **Knee fit stalled at a tie.** A clean-clone CI run of 374b208 on another 8-core machine of this kind failed at tt with "the knee fit did not settle in 100 steps", and the knee deck at tt on a later machine gave the same stall (`signoff sim runs/extra.toml knee --corner tt`, extracted core, 2026-12-21). The damped Gauss-Newton loop accepted a step only if it lowered the squared error and stopped only on an accepted step under 1e-9 in the logarithms. It reached the minimum at its seventh step with a step of 8.4e-9, and no later trial lowered the squared error (each was up to 3e-17 worse, or equal), so no step was accepted again and the damping grew until it overflowed. Whether the last accepted step falls under the tolerance depends on the last digits of the sweep, which differ between machines. Fix: the knee is fitted by scipy's least_squares (Levenberg-Marquardt, MINPACK), which ends on relative tolerances of the error's reduction and of the step whether or not the last trial lowered the error, with a limit of 200 evaluations. The stalled sweep is kept as a test case (tests/cases/knee_tie_tt.csv), beside the same sweep and an analytic one with noise in their last digits under six seeds. The model bench at tt gives vknee 148.37 mV and nknee 1.0423, within 1e-6 of the minimum that the old loop reached, and model_agreement 0.0143 % (`signoff sim signoff/wistim.toml model --corner tt`, 2026-12-21, extracted core).

- **Model short near its output compliance.** With its own fit card at tt, one full-scale pulse of width 50 into 5.6 kOhm and 150 nF gave the model 67.29 and 67.37 nC against the transistors' 77.92 and 78.68 nC (13.6 and 14.4 % short). The low-side switch was a resistor fitted as the drop from the electrode to the sink node at mid-phase on the test load (1087 and 1411 Ohm at tt), which is the cascode's saturated drop of about 1.7 V, so the model ran out of voltage about 1.5 V before the channel. A bare triode resistor would instead put the model's sink node near the electrode, 6 V above the circuit's at code 1. Fix: the low-side switch is the sink's cascode with a triode floor, its current the smaller of (E − V_sn)/Ron and ((V0 − V_sn)/a)^2, joined smoothly, with Ron, V0 and a from operating points of hbridge alone (bench/low_side.sp). The output-conductance term scales with the code's current.

- **Model stopped at the first discharge edge.** With the drain-well diodes added, the model pulse stopped at 1.5 us with "timestep too small" at E1. The output-conductance term, (V_sn − V_ref) · gout, was not gated by a phase, so while idle it held the floating sink node at V_ref = 3 V; when dis pulled the electrodes to VSS the diodes saw 3 to 4.75 V forward, and exp(V / 30 mV) overflowed. Fix: the output-conductance term scales with the code's current and flows only in a phase, like the sink current it corrects, and each diode continues along its tangent above 10 mA, so no drop gives an infinite current.

- **Model stopped at the first phase edge.** Next it stopped at 10.5 us, where hs2 closes: the electrode nodes had no capacitance, so E1, E2 and the Cdl node had to jump by about 7 V within the 20 ps in which the phase input crosses its threshold, and Newton did not converge. A copy of the deck with 200 fF on each electrode ran. Fix: each electrode node of the model carries 200 fF to VSS (parameter cel), the channel's estimated wire load on E1 and E2. Without it the model did not run at all, so there is no figure to compare; with it the model bench at tt gave 78.697 and 78.691 nC against the transistors' 78.705 and 78.699 nC (`signoff sim`, 2026-12-21, extracted core).

- **Drain-well diode off one exponential at ff_hot.** The first low-side deck drew each diode at 0.5, 0.6 and 0.7 V and fitted a straight line through log I. At tt and ss_cold that held, but at ff_hot the diode carried 18 uA, 286 uA and 1.62 mA, bent by its series resistance, and the fit stopped the bench with "40.3 % off one exponential" (model bench at ff_hot, `signoff sim`, 2026-12-21). Fix: the deck draws 1 uA, 10 uA, 100 uA and 1 mA out of the electrode and the fit takes V = n kT/q ln(I / Is) + I Rs by linear least squares, so the series resistance (about 31 Ohm at every corner) is a parameter and not an error.

- **Pre-close counted twice at ff_hot.** Once the model carried the drain-well diodes, model_residual read 0.087 mV at ff_hot against its 0.05 mV (model 0.367 mV, transistors 0.280 mV), while tt and ss_cold held (model bench at each corner, `signoff sim`, 2026-12-21, extracted core). At ff_hot the diode of ls1 passes 10 uA at 0.48 V, so even at width 50 (0.525 V on Cdl) the anodic pre-close carries 12.5 pC in the channel and 12.7 pC in the model. The bridge deck holds its sink node while the dump conducts, so it carries the same pre-close, and kanod, taken from the bridge's whole anodic charge, already held it; the model counted it in the diode and again in kanod. Fix: each phase's hand-over gain is taken from the bridge's charge less the charge of its own pre-close (pytest case with 7.9 pC in the anodic pre-close). model_residual now reads 0.0064 mV at ff_hot (model 0.286 mV, transistors 0.280 mV).

## Routed sequencer

- **reset_held started wherever the operating point fell.** With rst_n low through the operating point, every flop of the routed sequencer starts from its reset except reset_held, which rst_n clears only when high. The operating point left it at 1 in a deck of the sequencer alone and at 0 in the idle bench, and at 1 it leaves reset_done and dis uncleared until the first clock edges. Fix: the idle bench holds the slave latch node of that flop for the operating point, so reset_held starts at 0 in every deck. The idle figures did not move (2.364 uA at tt, of which 0.956 uA is the sequencer's), because the window opens 30 us after reset is released. The flop reset_fresh, which the fall of rst_n sets, came later and starts wherever the operating point falls for the same reason, so its slave latch is held too, to start it at 1; a 2.2 us run of the idle deck at tt then kept dis at 0 V until the first edge and raised it on the second.
- **Clock tree on the free-running clock.** The flow's clock-tree synthesis gave the clock gate and the six flops that stay on the free clock (trigger synchroniser, reset_held, reset_done, dis) a tree of their own and matched its latency to the gated branch with three delay buffers. That made nine clkbuf_16 and a clkbuf_1 load cell, all switching at 1 MHz between pulses, and the sequencer drew 0.956 of the 2.364 uA idle current (CI run of f573a55). Fix: clock-tree synthesis builds the gated branch alone (`-clk_nets clock_gate.gated_clk`), so the free clock reaches the clock gate and the six flops as one routed net from the port, with no buffer or load cell. The gated branch keeps its five clkbuf_16. With the branches unbalanced, hold repair puts two of its five hold buffers on paths from the free flops into the gated ones, and the flow still routes with no violation and positive slack at both corners. The clock pin's load went from 24.8 to 26.8 fF (wire and pins), so the clock source is charged about as before. The idle current fell to 1.491 uA, of which 0.083 uA is the sequencer's (idle bench at tt on 2026-12-21, commit eca15a5, extracted core with the routed sequencer on the kit's transistors). The placer's timing and routability loops were then turned off to shorten the flow, which moved the cells but not the tree, and the idle current is 1.485 uA, of which 0.077 uA is the sequencer's (idle bench at tt on 2026-12-21, commit dffcb5d).
- **reset_fresh unclocked in the timer.** The first route with reset_fresh stopped at the final timing: check_setup found its clock pin (CLK_N of a sky130_fd_sc_hd__dfrtn_1, driven by rst_n) on no clock. Fix: the constraints put a clock rst_fall on that pin alone and declare it asynchronous to clk. Its rise only asserts the clear of dis and reset_done, and its fall comes through its clear from reset_held, a path from clk to clk through that flop that stays timed, as do rst_n's own paths to every other clear. The flow then routed with 0 violations and slack 794.907 / 0.456 ns slow and 798.077 / 0.119 ns fast, against 794.917 / 0.438 and 798.111 / 0.108 ns before (`make routed` on 2026-12-22, 717 cells against 711), and the idle bench at tt read 1.806 uA, of which 0.077 uA is the sequencer's (`signoff sim`, extracted core); the CI run of 11623c7 gave the same figures.

## Voltage reference in the core (dac_sink, voltage mode)

Runs: `signoff sim` of the core's own decks at the corner named, extracted core unless said, 2026-12-21.

- **D at VSS in voltage mode.** With an NMOS switch from D to VREF, D sat at VREF plus a small drop, about 0 V at low codes, and the off units' 1.8 V steering switches saw 1.913 V from gate to D at tt (core_stress, tt), which reaches 1.98 V at ff_hot; a 1.8 V NMOS switch would itself see VDD from CVM to VREF. Fix: a 5 V PMOS switch with its well on D and its gate at CVMB, so D stops one threshold above VSS at low codes and sits at 1.06 V (tt) to 1.17 V (ss_cold) at code 63, near its current-mode level.
- **Booster bias shunted to VSS.** Holding IB at VSS while ENHB is high put 2.003 V across the bias unit's 1.8 V device at ff_hot in idle and in voltage mode (core_stress, ff_hot). Fix: in voltage mode only, CVM connects a wide diode (MIBD) beside the booster's bias diode, which takes about 96 % of the bias unit's current, and MVCOFF pulls VC1 to VSS; the booster is then off while IB stays near 0.5 to 0.7 V. This relies on sink_en and cv_en never being high together, which the sequencer's bench checks.
- **Diode switch on the VSS side.** With MIBD's switch between the diode and VSS, the diode stayed on IB in idle and lowered IB's idle level, 1.973 V on the bias unit at ff_hot. Fix: the switch sits on the IB side, with L = 1 um to cut its off leakage: 1.963 V (core_stress, ff_hot, with a voltage-mode edge added to the deck). The figure was 1.937 V before the change; the row's limit is 1.98 V.
- **R_REF length.** The kit symbol's length formula gave L = 26.06 um, 6,280 Ohm in the kit model that signoff loads (+0.5 % at tt). Fix: L = 25.93 um, 6,249.75 Ohm at 0.49 V at tt (ngspice operating point of the resistor alone).
- **DRC and LVS of the new tracks.** The ENBD and VI stubs were 0.255 um apart on metal3; MIBD's gate and its source-drain net sat in different routing channels. Fix: the ENBD riser moved 1.4 um right of MDISD, and a metal3 spine joins MIBD's nets. `signoff run signoff/dac_sink.toml` then ended SIGNOFF PASS.

## Voltage buffer (cv_driver)

Runs: block deck bench/blocks/cv_driver.sp (`signoff sim runs/extra.toml cv_driver_block`) and the channel's decks at the corner named, schematic of cv_driver, 2026-12-21.

- **Input pairs steered flat out.** Weak-inversion PMOS input pairs (W = 10, L = 1, 5 uA a side) were fully steered by the 0.3 to 0.49 V between their inputs, so the amplifier's output carried no information and E regulated at 4.74 V instead of 7.875 V (block deck, tt). Fix: pairs of W/L = 1 in strong inversion with 80 uA tails, linear over 0.5 V of difference.
- **Mirror offset.** The simple PMOS mirror of the folded cascode had its drains at 3.3 and 2.3 V, a systematic offset of about 4 mV, about 0.8 % of full scale after the 16:1 divider. Fix: a wide-swing cascode mirror.
- **Miller capacitors on the amplifier's side.** With the capacitors from each electrode to AOUT, Tian's probe between AOUT and GIN left a local loop (electrode, divider, amplifier, AOUT, capacitor, electrode) unbroken, and the return ratio showed plateaus of +20 to +35 dB and margins of −13 to −38 deg that describe no loop of the circuit. Fix: the capacitors go to GIN's side through their switches.
- **Capacitor switch starved.** With the transconductor's bias at 2.2 to 2.5 V, GIN sat at 2.8 V at code 1 and the capacitor's DE-NMOS switch had about 1 V of drive, which cut the capacitor off at high frequency: a 12 dB plateau and −16 to −63 deg at code 1 with 300 Ohm. Fix: bias 1.5 V, transconductor pair 100 um wide, switch W = 20.
- **Gate load starved at code 1.** With a 20 uA bleed on the driven electrode the gate load ran at 0.8 uA with an open electrode at code 1 and the margin was −19 deg, then 69 deg with the capacitors on GIN's side. Fix: 80 uA bleed.
- **Second approach to unity.** With 1 pF capacitors and the faster amplifier, the loop at code 1 with an open electrode came back to 0 dB near 1.4 MHz at about −200 deg. Fix: 1.8 pF.
- **Input pair overstressed in current mode.** At ff_hot one input device saw 5.504 V gate-source (INR at VSS, its source at VLS). Fix: the pairs' sources are held at VSS while CVH is low.
- **Pass device's drain pulled its share away at code 1.** With L = 0.5 um the pass device, at 8.9 V across it, carried 145 times the diode's current instead of 25 times, so the gate load ran at 50 to 90 nA at code 1 with an open electrode, its pole near 1 MHz, and a step at ss_cold kept ringing at 20 mV peak to peak (block deck; the channel's loop deck gave 3.4 dB of gain margin at tt). Fix: L = 1 um for the pass device and its diode (W doubled), which also cut the off leakage from VHV into an electrode at 0 V from 205 to 157 nA at tt. The longer device raised a resonance near 100 MHz to +2.8 dB at ss_cold; halving the transconductor's pair brought it to −3.9 dB (block deck).
- **Miller switch driven from VLS.** To keep the Miller capacitor connected while the electrode moves fast, its switch was driven from a VLS-level shifter; at ff_hot (VLS 5.5 V) the shifter's PMOS saw 5.92 V from gate to drain when GIN jumped at a return's closing (block deck, ff_hot). Fix: the switch is driven from VGD again, with a PMOS in parallel (below).
- **Overshoot at the pass select, ss_cold.** With the Miller capacitor's switch an NMOS gated from VGD (2.68 V at ss_cold), the switch stopped conducting about 0.2 V above GIN's level, the Miller feedback vanished while the electrode rose, and the driven electrode overshot in the pre-close: the floating electrode reached VHV + 0.70 V and a drain 10.35 V (cv_pulse, ss_cold, channel). Precharging the capacitor's plate while its side is deselected did not remove it (block deck). Fix: a PMOS in parallel with the NMOS, its gate at VSS while selected and its well at VGD, so the switch conducts over the plate's whole range: the highest electrode is then 1.02 V below VHV at ss_cold (cv_pulse, ss_cold).
- **Plate floating in current mode.** With the Miller switch a transmission gate, the capacitor's plate followed the electrode up past VGD in current mode, opened the PMOS and kicked GIN to 5.58 V, which put 5.58 V from gate to source on the NMOS switch: the locked row stress_gate_5v read 5.578 V at ff_hot (pulse bench, current mode). Fix: an NMOS holds each plate at VSS while CVHB is high, and the pull-up of each pass gate is W = 8 um instead of 2 um, because the pass gate was also kicked 0.38 V above VHV when its electrode stepped to VHV. The pulse bench then read 5.252 V and 10.290 V at ff_hot.
- **Oscillation at 402 MHz at code 32.** In the channel's codes deck at code 32 on the test load, the first cut of cv_driver oscillated at 402 MHz with 1 V peak to peak on the electrode once the return closed, and the run crawled at 0.5 ns steps (cv_codes, tt, channel). The Miller loop (GIN, transconductor, gate load, pass device, electrode, capacitor, GIN) closes inside cv_driver, away from the AOUT-GIN break, so Tian's probe there does not see it, and the electrode's extra capacitance in the channel was absent from the block deck. A series resistor of 3 or 10 kOhm with the capacitor made it worse, and 5 pF on GIN removed it (copies of the channel deck). Fix: the cut that followed (pass device L = 1 um, transconductor pair halved, Miller switch a transmission gate) shows no oscillation at code 32, only 2 to 3 mV of ripple around mid-phase at the deck's 50 ns steps (cv_codes, tt); which of those changes removed it was not isolated. The post script now prints that ripple for every code and phase.
- **Returns on at power-up.** The power-up bench presets every shifter latch in its unsafe state. While VGD was below about 1 V the returns' VGD logic held both returns on, and when the high-side shifters flipped during the VLS ramp both high-side switches conducted into them: 14 mA through each side for about 3 ns, and a 2 % mismatch in the returns' turn-off put 25.1 uA through the load against the 10 uA of the locked row startup_quiet (powerup, ff_hot). Fix: each return has a foot device of W = 800 um gated by VDD, about 15 Ohm at 1.62 V, so there is no return path while VDD is absent; startup_quiet then read 0.637 uA at ff_hot (powerup, ff_hot).
- **Sequencer one clock short in the channel.** With trapezoidal integration the voltage-mode pulse bench gave a cathodic phase of 49 us (pass 2 fell at 59.5 us instead of 60.5 us), while the same sequencer in a deck of its own gave 50 us. d_cosim cannot step back in time; why the channel's run lost the clock edge was not traced further. With Gear integration the run keeps the sequencer's timing (cv_pulse, tt), and the codes deck, which has no sequencer, took 1 minute instead of 4 min 40 s at code 8. Fix: the voltage-mode decks use Gear, and the post script fails a run whose phase width is not the width asked for.
