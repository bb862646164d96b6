# Test cases of the measurement scripts

The waveform cases are written at test time by make_cases.py into each test's temporary folder, because waveforms are never committed. Running `python3 tests/cases/make_cases.py build/cases` writes the main ones for a look (pulse.raw, pulse_ascii.raw, stress_first.raw, stress_second.raw, inl_bow.raw). The netlists and decks below are written by hand.

| File | Content |
|---|---|
| make_cases.py | generator of the analytic pulse, stress and staircase waveforms, with the answers that the tests expect |
| rc_hier.sp | R-C ladder in two levels of subcircuit; ngspice writes its binary, ASCII and AC raw files |
| pulse_ngspice.sp | full-scale pulse sequence into the electrode model, with ideal sources in place of the channel |
| stress_cells.spice | channel, H-bridge and DAC units with 5 V and 1.8 V kit devices, a nested subcircuit and mixed case |
| stress_deck.sp | deck that includes stress_cells.spice and instantiates the channel, for reading only |
| stress_ngspice.sp | the same tree with stand-in devices, simulated to compare ngspice's flat names |
| stress_standins.spice | resistor stand-ins for the kit devices of the stress case |
| stress_undefined.sp, stress_ports.sp, stress_include.sp, stress_unclosed.sp | broken decks that must fail |
| sample_values.csv | a small spec/values.csv of two rows at two corners, with its worst, mean and sigma in the test |
| sample_values_cut.csv | the same kind of file cut off in the middle of a line, which must fail |
| routed_tiny.v, routed_tiny.spef.txt | a routed netlist of four kit cells and its parasitics, with the instances and capacitors that the converter must write (the SPEF keeps a .txt name because parasitics files are ignored by git) |
| routed_cells.spice | stand-ins for the kit cells that routed_tiny.v uses, with the kit's port order and resistors for bodies |
| routed_unknown_cell.v | the same netlist with a cell that the library lacks, which must fail |
| routed_cut.v | the same netlist cut off in the middle, which must fail |
| knee_tie_tt.csv | the knee deck's sweep at tt on which the earlier knee fit stalled at a tie in its last digits, written by knee_sweep.py from that run's raw file |
| knee_sweep.py | writer of a knee deck's sweep as a test case, with every digit |
