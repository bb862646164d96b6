* ELECTRODE SOURCES AND CONTROL LINES OF THE OUTPUT-COMPLIANCE SWEEP
* Cathodic state on e1c, e2c and the lines ending in c; anodic state on e1a, e2a and those ending in a.

* ELECTRODE SOURCES
* Each phase drives its current through its source from the + node to the - node, so both branch
* currents are positive. 1 V from the start, held through the enable sequence, then ramped to VHV
* in 200 us: 45 nV/ns into the electrode nodes' 0.2 pF is 9 nA of displacement current. The corner
* at 12 us is a breakpoint, where ngspice restarts with a first-order step, so the current held
* from there to the ramp is free of the trapezoidal rule's ringing after the phase edge.
velc e2c e1c pwl(0 1 12u 1 14u 1 214u {vhv})
vela e1a e2a pwl(0 1 12u 1 14u 1 214u {vhv})

* CONTROL LINES
* The pulse's own enable sequence up to its first phase edge: discharge, warm-up on the dump, pre-close
* of the low-side switch, then the high-side switch. Each line through 2 kOhm like a cell output.
vdis dis_b 0 pwl(0 0 1.5u 0 1.501u {vdd} 7.5u {vdd} 7.501u 0)
rdisc dis_b disc 2k
rdisa dis_b disa 2k
vsink_en sink_en_b 0 pwl(0 0 7.5u 0 7.501u {vdd})
rsink_enc sink_en_b sink_enc 2k
rsink_ena sink_en_b sink_ena 2k
vdump dump_b 0 pwl(0 0 7.5u 0 7.501u {vdd} 10.5u {vdd} 10.501u 0)
rdumpc dump_b dumpc 2k
rdumpa dump_b dumpa 2k
vlow low_b 0 pwl(0 0 9.5u 0 9.501u {vdd})
rls1c low_b ls1c 2k
rls2a low_b ls2a 2k
vhigh high_b 0 pwl(0 0 10.5u 0 10.501u {vdd})
rhs2c high_b hs2c 2k
rhs1a high_b hs1a 2k
voff off_b 0 0
rls2c off_b ls2c 2k
rhs1c off_b hs1c 2k
rls1a off_b ls1a 2k
rhs2a off_b hs2a 2k
