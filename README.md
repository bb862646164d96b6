# wistim

Wistim is one biphasic constant-current stimulator channel for an implantable neurostimulator on SKY130, built at transistor level. A 6-bit thermometer DAC of 63 PMOS units sets code × 1.25 uA, a 1:20 mirror with a gain-boosted cascode sinks code × 25 uA (1.575 mA at code 63), and an H-bridge of drain-extended switches steers that current through the electrode in either direction. It runs from VHV (9.0 to 10.0 V), VLS (4.5 to 5.5 V) and VDD (1.62 to 1.98 V) and draws 1.4 uA between pulses (idle bench, transistors without the sequencer). The test load is 3 kOhm in series with 150 nF parallel 1 MOhm.

The gain-boosted sink sets the channel apart. A PMOS-input folded-cascode booster on VLS holds the drain of the 20-unit mirror output M2 at the drain of the reference M1, so the output resistance is g_m3 r_o2 r_o3 (1 + A_V) and the full-scale current moves by 0.002 % at most while the sink node swings from 1.0 to 4 V (compliance bench, schematic). M3 and the low-side switches sit in isolated p-wells tied to their sources, so the impact-ionisation current of the drain-extended devices returns into the mirror's current instead of adding to the electrode current.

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
```

During the cathodic phase hs2 and ls1 are on and the sink pulls the current from VHV through E2, the load and E1. The anodic phase uses hs1 and ls2. Around each phase edge the dump switch carries the sink current from VLS, so the booster is in regulation when an electrode takes over. After the anodic phase the discharge switches short both electrodes to VSS and stay on while idle.

## Results

Every figure below is from the schematic: the xschem leaf netlists with the SPICE levels above them, junction areas on every device and estimated wire loads in dac_sink and hbridge. No layout or model exists yet.

The table is from one `signoff run signoff/wistim.toml` on this tree on 2026-12-20 (schematic, all three corners, mismatch where the row asks for it). The worst corner and sample is named. The sequencer rows come from Icarus and the OpenROAD flow, where no analog corner applies.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| Charge per phase, typical (charge_typical) | ≤ 2 % | 0.073 % | tt | met |
| Charge per phase, every corner (charge) | ≤ 4 % | 0.163 % | ss_cold | met |
| Residual before discharge (residual) | ≤ 15 mV | 0.291 mV | ff_hot | met (stretch 5 mV met too) |
| Settling 2 us after each phase edge (settling) | ≤ 1 % | 0.028 % | tt | met |
| 5 V gate-source stress (stress_gate_5v) | ≤ 5.5 V | 5.036 V | ff_hot | met |
| 5 V drain stress (stress_drain_5v) | ≤ 10.5 V | 10.042 V | ff_hot | met |
| 1.8 V stress (stress_1v8) | ≤ 1.98 V | 1.931 V | ff_hot | met |
| Idle current, three supplies (idle_current) | ≤ 4 uA | 1.41 uA | tt | met, without the sequencer's own current |
| Active overhead (overhead, stretch) | ≤ 200 uA | 214.7 uA | tt | missed |
| Full-scale gain error, 20 samples a corner (gain_error) | ±4 % | -2.14 to +2.16 % | ss_cold | met |
| INL, 8 samples (inl) | ≤ 0.75 LSB | 0.533 LSB | tt | met |
| Compliance, sink node 1.0 to 4 V (compliance) | ≤ 1 % | 0.0018 % | ss_cold | met |
| Booster phase margin, codes 1 and 63, sink node 1.0 and 4 V (booster_stability) | ≥ 60 deg | 82.5 deg | ff_hot | met |
| Floating rail settled after the ramps (startup_rail) | ≤ 100 us | 52.4 us | ss_cold | met |
| Electrode current during power-up (startup_quiet) | ≤ 10 uA | 0.38 uA | ss_cold | met |
| Model against transistors (model_agreement) | ≤ 2 % |  |  | not built, pending |
| Sequencer bench failures (logic_bench) | 0 | 0 | Icarus | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | met |
| Setup and hold slack, slow corner | ≥ 0 ns | 795.16 / 0.437 ns | ss_100C_1v60 | met |
| Setup and hold slack, fast corner | ≥ 0 ns | 798.21 / 0.109 ns | ff_n40C_1v95 | met |
| Route violations | 0 | 0 | flow | met |
| 1.8 V stress in dac_sink through enable, code and disable edges (project row) | ≤ 1.98 V | 1.931 V | ff_hot | met |
| 5 V gate-source stress in the same bench (project row) | ≤ 5.5 V | 4.75 V | all | met |

The stretch row for the active overhead is missed: 214.7 uA at tt, and 207 to 222 uA at the other corners and crossings (pulse bench). Over the 115 us window the dump carries 10.1 nC (88 uA), the DAC units and the reference draw 10.3 nC from VDD (90 uA), and the booster, rails and interlock sense make up the other 37 uA. The plan's own budget was 215 uA; a one-cycle warm-up or a leaner booster is what the row needs.

## Runs outside CI

These runs are make targets. Their results are recorded here, from runs on 2026-12-20 on this tree (schematic, nominal devices, no mismatch).

`make crossings` runs gain, compliance, booster_loop and pulse at four crossings of the ranges: ss at 0 C with VDD 1.98, VLS 5.5, VHV 10.0 and low passives (ss_cold_high); ff at 85 C with VDD 1.62, VLS 4.5, VHV 9.0 and high passives (ff_hot_low); sf and fs at 27 C with VDD and VLS at opposite ends.

| Crossing | Gain error | Compliance | Phase margin | Charge error | Residual | 5 V gate / drain | 1.8 V |
|---|---|---|---|---|---|---|---|
| ss_cold_high | +0.016 % | 0.0006 % | 81.1 deg | 0.043 % | 0.18 mV | 5.039 / 10.056 V | 1.805 V |
| ff_hot_low | -0.300 % | 0.0024 % | 83.9 deg | 0.280 % | 0.43 mV | 4.524 / 9.047 V | 1.579 V |
| sf_cross | -0.108 % | 0.0007 % | 83.3 deg | 0.084 % | 0.17 mV | 4.785 / 9.551 V | 1.537 V |
| fs_cross | -0.090 % | 0.0019 % | 82.9 deg | 0.067 % | 0.24 mV | 4.779 / 9.537 V | 1.759 V |

Every crossing meets the limits that hold at the CI corners. The leaf cells' own decks in bench/blocks/ were run at the same four crossings while the cells were designed; the largest stress there was 5.03 V gate-source and 10.05 V drain, in level_shift_high.

`make reset-run` runs the whole channel with rst_n asserted for 2.5 us in the middle of a cathodic phase and, in the next pulse, in the middle of an anodic phase.

| Corner | High-side and discharge on together | Highest electrode above VHV | 5 V gate / drain | 1.8 V |
|---|---|---|---|---|
| ss_cold | 0 ns | -0.086 V | 4.526 / 9.045 V | 1.506 V |
| ff_hot | 0 ns | -0.104 V | 5.036 / 10.150 V | 1.931 V |

Not run yet: the six supply orders at power-up at ss, ff, sf and fs, a pulse of width 127, and 100 mismatch samples. They are on the pending list.

## Tools and commands

The project needs `signoff`, the project's tested sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints. The project also needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, OpenROAD-flow-scripts with the sky130hd platform and the sky130A kit under $PDK_ROOT, all of which the machine provides, and Python 3 with numpy, pytest and matplotlib, which `make` installs from PyPI when they are missing. On a fresh machine of this kind, `make pulse` and `make test` do all the set-up.

| Command | What it does |
|---|---|
| `make pulse` | builds the netlists and the sequencer image, runs the full-scale pulse at typical, prints its figures and writes doc/pulse_tt.png (electrode current and voltage) |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make reset-run` | whole channel with reset mid-cathodic and mid-anodic at ss_cold and ff_hot (outside CI) |
| `make crossings` | gain, compliance, booster_loop and pulse at four crossings of the ranges (outside CI) |
| `.ci/run` | checks the tools, installs the Python packages, runs `make test` and prints the wall time |

Two whole .ci/run passes on clean clones took 542 s and 517 s of wall time on 8 cores on 2026-12-20, of which `signoff run` took about 7.5 minutes and pytest 52 s (107 tests). The results table above is the same as both runs gave.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dac_unit, dac_bias, sink, booster, gate_rail, float_rail, supply_monitor, level_shift_low, level_shift_high |
| netlist/ | SPICE levels above the leaves: dac_array (written by scripts/gen_dac_array.py), dac_sink, hbridge, wistim_channel |
| rtl/ | wistim_sequencer and its d_cosim wrapper |
| bench/ | ngspice decks, one per bench; bench/blocks/ holds the leaf cells' own short decks |
| wistim/ | measurement package: raw reader, charge, residual, settling, overhead, INL, device stress |
| flow/, scripts/ | OpenROAD flow set-up, flow and logic bench scripts, save-list writer |
| signoff/ | configuration, locked limits and the pending list |
| runs/ | configuration of the runs outside CI (reset run, crossings) |
| doc/ | design review table, failure log, pulse plot |

The review table is doc/design_review.rst and the failure log is doc/failures.md.
