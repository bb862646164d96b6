`include "constants.vams"
`include "disciplines.vams"

module wistim_model(vhv, e1, e2, sn, vss, cath, anod, ls1, ls2, dump, dis);
  inout vhv, e1, e2, sn, vss, cath, anod, ls1, ls2, dump, dis;
  electrical vhv, e1, e2, sn, vss, cath, anod, ls1, ls2, dump, dis;
  electrical xcath, xanod;  // settled phase states, 0 to 1
  electrical j1, j2;        // drain-well junctions, inside their series resistance

  // CURRENT AGAINST CODE
  (* type="instance" *) parameter integer code = 63 from [0:63];
  parameter real iunit = 25e-6;
  parameter real gain = 0.0;                // full-scale gain error, fraction
  // I_inl(code), A: the current at each code less iunit * code * (1 + gain)
  parameter real inl0 = 0.0, inl1 = 0.0, inl2 = 0.0, inl3 = 0.0, inl4 = 0.0, inl5 = 0.0, inl6 = 0.0, inl7 = 0.0;
  parameter real inl8 = 0.0, inl9 = 0.0, inl10 = 0.0, inl11 = 0.0, inl12 = 0.0, inl13 = 0.0, inl14 = 0.0, inl15 = 0.0;
  parameter real inl16 = 0.0, inl17 = 0.0, inl18 = 0.0, inl19 = 0.0, inl20 = 0.0, inl21 = 0.0, inl22 = 0.0, inl23 = 0.0;
  parameter real inl24 = 0.0, inl25 = 0.0, inl26 = 0.0, inl27 = 0.0, inl28 = 0.0, inl29 = 0.0, inl30 = 0.0, inl31 = 0.0;
  parameter real inl32 = 0.0, inl33 = 0.0, inl34 = 0.0, inl35 = 0.0, inl36 = 0.0, inl37 = 0.0, inl38 = 0.0, inl39 = 0.0;
  parameter real inl40 = 0.0, inl41 = 0.0, inl42 = 0.0, inl43 = 0.0, inl44 = 0.0, inl45 = 0.0, inl46 = 0.0, inl47 = 0.0;
  parameter real inl48 = 0.0, inl49 = 0.0, inl50 = 0.0, inl51 = 0.0, inl52 = 0.0, inl53 = 0.0, inl54 = 0.0, inl55 = 0.0;
  parameter real inl56 = 0.0, inl57 = 0.0, inl58 = 0.0, inl59 = 0.0, inl60 = 0.0, inl61 = 0.0, inl62 = 0.0, inl63 = 0.0;

  // PHASES AND EDGE SETTLING
  parameter real kcath = 1.0 from (0:inf);  // cathodic gain, fitted from the phase charge
  parameter real kanod = 1.0 from (0:inf);  // anodic gain
  parameter real tau = 50e-9 from (0:inf);
  parameter real vth = 0.9;                 // logic threshold of the phase inputs
  parameter real vswing = 0.02 from (0:inf);

  // SINK
  parameter real vref = 3.0;                // sink-node voltage of the code table
  parameter real gout = 0.0;                // 1 / R_out
  parameter real vknee = 0.15 from (0:inf);
  parameter real nknee = 1.0 from (0:inf);
  parameter real vfloor = 1e-3 from (0:inf);  // rounding of the sink node at 0 V

  // HIGH-SIDE AND DISCHARGE SWITCHES
  parameter real rhs1 = 70.0 from (0:inf);
  parameter real rhs2 = 70.0 from (0:inf);
  parameter real rdis = 1e3 from (0:inf);
  parameter real roff = 1e12 from (0:inf);
  parameter real cel = 200e-15 from [0:inf);  // electrode node to VSS, the channel's estimated wire load

  // LOW-SIDE SWITCHES: THE SINK'S CASCODE WITH A TRIODE FLOOR
  // sink node = min(E_low - I * rls, vcasc - acasc * sqrt(I))
  parameter real rls1 = 20.0 from (0:inf);    // triode
  parameter real rls2 = 20.0 from (0:inf);
  parameter real vcasc1 = 2.8;                // cascode level at zero current
  parameter real vcasc2 = 2.8;
  parameter real acasc1 = 10.0 from (0:inf);  // V per sqrt(A)
  parameter real acasc2 = 10.0 from (0:inf);
  parameter real njoin = 4.0 from [1:inf);    // sharpness of the join
  parameter real vround = 1e-3 from (0:inf);  // rounding of the cascode at its cut-off

  // DUMP: HOLDS THE SINK NODE AT ITS OWN CASCODE LEVEL WHILE IT CARRIES THE SINK CURRENT
  parameter real vcascd = 2.6;
  parameter real acascd = 10.0 from (0:inf);

  // DRAIN-WELL DIODES, SINK NODE TO EACH ELECTRODE
  parameter real isd1 = 1e-15 from (0:inf);
  parameter real isd2 = 1e-15 from (0:inf);
  parameter real vtd1 = 0.03 from (0:inf);    // n * kT/q
  parameter real vtd2 = 0.03 from (0:inf);
  parameter real rsd1 = 10.0 from (0:inf);     // series resistance
  parameter real rsd2 = 10.0 from (0:inf);
  parameter real idlin = 10e-3 from (0:inf);  // straight above this current, so a large drop stays finite

  real iinl, icode, ifull, pcath, panod, pls1, pls2, pdump, pdis, vsn, vpos, shape;
  real vov1, vov2, vovd, isat1, isat2, isatd, itri1, itri2, ils1, ils2;
  real vd1, vd2, vlin1, vlin2, id1, id2;

  analog begin
    // CODE TABLE
    case (code)
      0: iinl = inl0; 1: iinl = inl1; 2: iinl = inl2; 3: iinl = inl3;
      4: iinl = inl4; 5: iinl = inl5; 6: iinl = inl6; 7: iinl = inl7;
      8: iinl = inl8; 9: iinl = inl9; 10: iinl = inl10; 11: iinl = inl11;
      12: iinl = inl12; 13: iinl = inl13; 14: iinl = inl14; 15: iinl = inl15;
      16: iinl = inl16; 17: iinl = inl17; 18: iinl = inl18; 19: iinl = inl19;
      20: iinl = inl20; 21: iinl = inl21; 22: iinl = inl22; 23: iinl = inl23;
      24: iinl = inl24; 25: iinl = inl25; 26: iinl = inl26; 27: iinl = inl27;
      28: iinl = inl28; 29: iinl = inl29; 30: iinl = inl30; 31: iinl = inl31;
      32: iinl = inl32; 33: iinl = inl33; 34: iinl = inl34; 35: iinl = inl35;
      36: iinl = inl36; 37: iinl = inl37; 38: iinl = inl38; 39: iinl = inl39;
      40: iinl = inl40; 41: iinl = inl41; 42: iinl = inl42; 43: iinl = inl43;
      44: iinl = inl44; 45: iinl = inl45; 46: iinl = inl46; 47: iinl = inl47;
      48: iinl = inl48; 49: iinl = inl49; 50: iinl = inl50; 51: iinl = inl51;
      52: iinl = inl52; 53: iinl = inl53; 54: iinl = inl54; 55: iinl = inl55;
      56: iinl = inl56; 57: iinl = inl57; 58: iinl = inl58; 59: iinl = inl59;
      60: iinl = inl60; 61: iinl = inl61; 62: iinl = inl62; 63: iinl = inl63;
      default: iinl = 0.0;
    endcase
    icode = iunit * code * (1.0 + gain) + iinl;
    ifull = iunit * 63 * (1.0 + gain) + inl63;

    // PHASE INPUTS
    pcath = 0.5 * (1.0 + tanh((V(cath, vss) - vth) / vswing));
    panod = 0.5 * (1.0 + tanh((V(anod, vss) - vth) / vswing));
    pls1 = 0.5 * (1.0 + tanh((V(ls1, vss) - vth) / vswing));
    pls2 = 0.5 * (1.0 + tanh((V(ls2, vss) - vth) / vswing));
    pdump = 0.5 * (1.0 + tanh((V(dump, vss) - vth) / vswing));
    pdis = 0.5 * (1.0 + tanh((V(dis, vss) - vth) / vswing));

    // FIRST-ORDER LAG AT EACH PHASE EDGE
    I(xcath) <+ V(xcath) - pcath;
    I(xcath) <+ tau * ddt(V(xcath));
    I(xanod) <+ V(xanod) - panod;
    I(xanod) <+ tau * ddt(V(xanod));

    // SINK, IN EACH PHASE: I_code * s(V_sn) + (V_sn - V_ref) * gout * I_code / I_full
    vsn = V(sn, vss);
    vpos = 0.5 * (vsn + sqrt(vsn * vsn + vfloor * vfloor));
    shape = pow(tanh(pow(vpos / vknee, nknee)), 1.0 / nknee);
    I(sn, vss) <+ icode * (kcath * V(xcath) + kanod * V(xanod)) * (shape + (vsn - vref) * gout / ifull);

    // DUMP: the sink current, less what the dump carries at this sink-node voltage
    vovd = vcascd - vsn;
    isatd = pow(0.5 * (vovd + sqrt(vovd * vovd + vround * vround)) / acascd, 2);
    I(sn, vss) <+ pdump * (icode - isatd);

    // HIGH-SIDE SWITCHES: HS2 CATHODIC, HS1 ANODIC
    I(vhv, e2) <+ V(vhv, e2) * (pcath / rhs2 + 1.0 / roff);
    I(vhv, e1) <+ V(vhv, e1) * (panod / rhs1 + 1.0 / roff);

    // LOW-SIDE SWITCHES: LS1 CATHODIC, LS2 ANODIC
    // Saturation: I_sat = ((vcasc - V_sn) / acasc)^2. Triode: I_tri = (E_low - V_sn) / rls.
    // The switch carries the smaller of the two, joined smoothly.
    vov1 = vcasc1 - vsn;
    vov2 = vcasc2 - vsn;
    isat1 = pow(0.5 * (vov1 + sqrt(vov1 * vov1 + vround * vround)) / acasc1, 2);
    isat2 = pow(0.5 * (vov2 + sqrt(vov2 * vov2 + vround * vround)) / acasc2, 2);
    itri1 = V(e1, sn) / rls1;
    itri2 = V(e2, sn) / rls2;
    ils1 = itri1 * isat1 / pow(pow(isat1, njoin) + pow(abs(itri1), njoin), 1.0 / njoin);
    ils2 = itri2 * isat2 / pow(pow(isat2, njoin) + pow(abs(itri2), njoin), 1.0 / njoin);
    I(e1, sn) <+ pls1 * ils1 + V(e1, sn) / roff;
    I(e2, sn) <+ pls2 * ils2 + V(e2, sn) / roff;

    // DRAIN-WELL DIODES: P-WELL ON THE SINK NODE, N+ DRAIN ON THE ELECTRODE
    // I = isd (exp(V / vtd) - 1) across the junction, continued along its tangent above idlin, then rsd.
    vd1 = V(sn, j1);
    vd2 = V(sn, j2);
    vlin1 = vtd1 * ln(idlin / isd1 + 1.0);
    vlin2 = vtd2 * ln(idlin / isd2 + 1.0);
    if (vd1 < vlin1)
      id1 = isd1 * (exp(vd1 / vtd1) - 1.0);
    else
      id1 = (idlin + isd1) * (1.0 + (vd1 - vlin1) / vtd1) - isd1;
    if (vd2 < vlin2)
      id2 = isd2 * (exp(vd2 / vtd2) - 1.0);
    else
      id2 = (idlin + isd2) * (1.0 + (vd2 - vlin2) / vtd2) - isd2;
    I(sn, j1) <+ id1;
    I(sn, j2) <+ id2;
    I(j1, e1) <+ V(j1, e1) / rsd1;
    I(j2, e2) <+ V(j2, e2) / rsd2;

    // ELECTRODE NODES
    I(e1, vss) <+ ddt(cel * V(e1, vss));
    I(e2, vss) <+ ddt(cel * V(e2, vss));

    // DISCHARGE
    I(e1, vss) <+ V(e1, vss) * (pdis / rdis + 1.0 / roff);
    I(e2, vss) <+ V(e2, vss) * (pdis / rdis + 1.0 / roff);
  end
endmodule
