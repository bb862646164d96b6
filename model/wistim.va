`include "constants.vams"
`include "disciplines.vams"

module wistim_model(vhv, e1, e2, sn, vss, cath, anod, dis);
  inout vhv, e1, e2, sn, vss, cath, anod, dis;
  electrical vhv, e1, e2, sn, vss, cath, anod, dis;
  electrical xcath, xanod;  // settled phase states, 0 to 1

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

  // SWITCHES
  parameter real rhs1 = 70.0 from (0:inf);
  parameter real rhs2 = 70.0 from (0:inf);
  parameter real rls1 = 1e3 from (0:inf);
  parameter real rls2 = 1e3 from (0:inf);
  parameter real rdis = 1e3 from (0:inf);
  parameter real roff = 1e12 from (0:inf);

  real iinl, icode, pcath, panod, pdis, vsn, vpos, shape;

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

    // PHASE INPUTS
    pcath = 0.5 * (1.0 + tanh((V(cath, vss) - vth) / vswing));
    panod = 0.5 * (1.0 + tanh((V(anod, vss) - vth) / vswing));
    pdis = 0.5 * (1.0 + tanh((V(dis, vss) - vth) / vswing));

    // FIRST-ORDER LAG AT EACH PHASE EDGE
    I(xcath) <+ V(xcath) - pcath;
    I(xcath) <+ tau * ddt(V(xcath));
    I(xanod) <+ V(xanod) - panod;
    I(xanod) <+ tau * ddt(V(xanod));

    // SINK: I_code * s(V_sn) + (V_sn - V_ref) / R_out
    vsn = V(sn, vss);
    vpos = 0.5 * (vsn + sqrt(vsn * vsn + vfloor * vfloor));
    shape = pow(tanh(pow(vpos / vknee, nknee)), 1.0 / nknee);
    I(sn, vss) <+ icode * (kcath * V(xcath) + kanod * V(xanod)) * shape + (vsn - vref) * gout;

    // H-BRIDGE: HS2 AND LS1 CATHODIC, HS1 AND LS2 ANODIC
    I(vhv, e2) <+ V(vhv, e2) * (pcath / rhs2 + 1.0 / roff);
    I(e1, sn) <+ V(e1, sn) * (pcath / rls1 + 1.0 / roff);
    I(vhv, e1) <+ V(vhv, e1) * (panod / rhs1 + 1.0 / roff);
    I(e2, sn) <+ V(e2, sn) * (panod / rls2 + 1.0 / roff);

    // DISCHARGE
    I(e1, vss) <+ V(e1, vss) * (pdis / rdis + 1.0 / roff);
    I(e2, vss) <+ V(e2, vss) * (pdis / rdis + 1.0 / roff);
  end
endmodule
