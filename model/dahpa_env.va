// Envelope model of the DAHPA power amplifier and its calibration detector at 2.44 GHz.
`include "constants.vams"
`include "disciplines.vams"

// one unit of a binary bank, switched by a code bit
`define UNIT(b, gu, bu) g = g + (b) * (gu); s = s + (b) * (bu);
`define BOW(n, gq, bq) g = g + (n) * (n) * (gq); s = s + (n) * (n) * (bq);

module dahpa_env(c2_4, c2_3, c2_2, c2_1, c2_0, c1_4, c1_3, c1_2, c1_1, c1_0,
                 en, vref, vcm, det_rst, out, cmp);
  input c2_4, c2_3, c2_2, c2_1, c2_0, c1_4, c1_3, c1_2, c1_1, c1_0, en, vref, vcm, det_rst;
  output out, cmp;
  electrical c2_4, c2_3, c2_2, c2_1, c2_0, c1_4, c1_3, c1_2, c1_1, c1_0;
  electrical en, vref, vcm, det_rst, out, cmp;
  electrical drive, envelope, held;

  // NETWORK
  parameter real vdd = 1.8;
  parameter real f0 = 2.44e9;
  parameter real l_coil = 6.4e-9;
  parameter real r_coil = 8.2;
  parameter real c_bp = 30.6e-12;
  parameter real r_load = 50.0;

  // BANKS: fixed part, unit admittances and a bow in the square of the code,
  // each as conductance g and susceptance b
  parameter real c2_fix_g = 0.0, c2_fix_b = 0.0;
  parameter real c2_u0_g = 0.0, c2_u0_b = 0.0, c2_u1_g = 0.0, c2_u1_b = 0.0;
  parameter real c2_u2_g = 0.0, c2_u2_b = 0.0, c2_u3_g = 0.0, c2_u3_b = 0.0;
  parameter real c2_u4_g = 0.0, c2_u4_b = 0.0, c2_sq_g = 0.0, c2_sq_b = 0.0;
  parameter real c1s_fix_g = 0.0, c1s_fix_b = 0.0;   // series arm, D to OUT
  parameter real c1s_u0_g = 0.0, c1s_u0_b = 0.0, c1s_u1_g = 0.0, c1s_u1_b = 0.0;
  parameter real c1s_u2_g = 0.0, c1s_u2_b = 0.0, c1s_u3_g = 0.0, c1s_u3_b = 0.0;
  parameter real c1s_u4_g = 0.0, c1s_u4_b = 0.0, c1s_sq_g = 0.0, c1s_sq_b = 0.0;
  parameter real c1d_fix_g = 0.0, c1d_fix_b = 0.0;   // shunt at D
  parameter real c1d_u0_g = 0.0, c1d_u0_b = 0.0, c1d_u1_g = 0.0, c1d_u1_b = 0.0;
  parameter real c1d_u2_g = 0.0, c1d_u2_b = 0.0, c1d_u3_g = 0.0, c1d_u3_b = 0.0;
  parameter real c1d_u4_g = 0.0, c1d_u4_b = 0.0, c1d_sq_g = 0.0, c1d_sq_b = 0.0;
  parameter real c1o_fix_g = 0.0, c1o_fix_b = 0.0;   // shunt at OUT
  parameter real c1o_u0_g = 0.0, c1o_u0_b = 0.0, c1o_u1_g = 0.0, c1o_u1_b = 0.0;
  parameter real c1o_u2_g = 0.0, c1o_u2_b = 0.0, c1o_u3_g = 0.0, c1o_u3_b = 0.0;
  parameter real c1o_u4_g = 0.0, c1o_u4_b = 0.0, c1o_sq_g = 0.0, c1o_sq_b = 0.0;
  parameter real det_g = 0.0, det_b = 0.0;           // detector input

  // STAGE: Norton source at D
  parameter real i_stage = 1e-3;
  parameter real stage_g = 1e-3;
  parameter real stage_b = 0.0;
  parameter real tau_en = 10e-9;

  // DETECTOR: VREF - VCM that balances a tone, at four amplitudes
  parameter real det_a0 = 0.0, det_a1 = 0.1259, det_a2 = 0.1585, det_a3 = 0.1995;
  parameter real det_u0 = 0.0, det_u1 = 0.05, det_u2 = 0.07, det_u3 = 0.09;
  parameter real tau_acq = 8e-9;
  parameter real tau_rst = 1e-9;
  parameter real offset = 0.0;
  parameter real v_cmp = 1e-3;      // comparator's tanh width

  real w, g, s, b, n2, n1;
  real y2g, y2b, y1sg, y1sb, y1dg, y1db, y1og, y1ob;
  real yog, yob, sumg, sumb, den, rg, rb, yng, ynb;
  real zr, zx, ylg, ylb, ydg, ydb;
  real a_ss, tau_tank, u, x, rst;

  analog begin
    w = `M_TWO_PI * f0;

    // codes, continuous through the bridges' edges
    n2 = min(max(V(c2_0) / vdd, 0.0), 1.0) + 2 * min(max(V(c2_1) / vdd, 0.0), 1.0)
       + 4 * min(max(V(c2_2) / vdd, 0.0), 1.0) + 8 * min(max(V(c2_3) / vdd, 0.0), 1.0)
       + 16 * min(max(V(c2_4) / vdd, 0.0), 1.0);
    n1 = min(max(V(c1_0) / vdd, 0.0), 1.0) + 2 * min(max(V(c1_1) / vdd, 0.0), 1.0)
       + 4 * min(max(V(c1_2) / vdd, 0.0), 1.0) + 8 * min(max(V(c1_3) / vdd, 0.0), 1.0)
       + 16 * min(max(V(c1_4) / vdd, 0.0), 1.0);

    // bank_c2 at OUT
    g = c2_fix_g; s = c2_fix_b;
    b = min(max(V(c2_0) / vdd, 0.0), 1.0); `UNIT(b, c2_u0_g, c2_u0_b)
    b = min(max(V(c2_1) / vdd, 0.0), 1.0); `UNIT(b, c2_u1_g, c2_u1_b)
    b = min(max(V(c2_2) / vdd, 0.0), 1.0); `UNIT(b, c2_u2_g, c2_u2_b)
    b = min(max(V(c2_3) / vdd, 0.0), 1.0); `UNIT(b, c2_u3_g, c2_u3_b)
    b = min(max(V(c2_4) / vdd, 0.0), 1.0); `UNIT(b, c2_u4_g, c2_u4_b)
    `BOW(n2, c2_sq_g, c2_sq_b)
    y2g = g; y2b = s;

    // bank_c1: series arm and its two shunts
    g = c1s_fix_g; s = c1s_fix_b;
    b = min(max(V(c1_0) / vdd, 0.0), 1.0); `UNIT(b, c1s_u0_g, c1s_u0_b)
    b = min(max(V(c1_1) / vdd, 0.0), 1.0); `UNIT(b, c1s_u1_g, c1s_u1_b)
    b = min(max(V(c1_2) / vdd, 0.0), 1.0); `UNIT(b, c1s_u2_g, c1s_u2_b)
    b = min(max(V(c1_3) / vdd, 0.0), 1.0); `UNIT(b, c1s_u3_g, c1s_u3_b)
    b = min(max(V(c1_4) / vdd, 0.0), 1.0); `UNIT(b, c1s_u4_g, c1s_u4_b)
    `BOW(n1, c1s_sq_g, c1s_sq_b)
    y1sg = g; y1sb = s;
    g = c1d_fix_g; s = c1d_fix_b;
    b = min(max(V(c1_0) / vdd, 0.0), 1.0); `UNIT(b, c1d_u0_g, c1d_u0_b)
    b = min(max(V(c1_1) / vdd, 0.0), 1.0); `UNIT(b, c1d_u1_g, c1d_u1_b)
    b = min(max(V(c1_2) / vdd, 0.0), 1.0); `UNIT(b, c1d_u2_g, c1d_u2_b)
    b = min(max(V(c1_3) / vdd, 0.0), 1.0); `UNIT(b, c1d_u3_g, c1d_u3_b)
    b = min(max(V(c1_4) / vdd, 0.0), 1.0); `UNIT(b, c1d_u4_g, c1d_u4_b)
    `BOW(n1, c1d_sq_g, c1d_sq_b)
    y1dg = g; y1db = s;
    g = c1o_fix_g; s = c1o_fix_b;
    b = min(max(V(c1_0) / vdd, 0.0), 1.0); `UNIT(b, c1o_u0_g, c1o_u0_b)
    b = min(max(V(c1_1) / vdd, 0.0), 1.0); `UNIT(b, c1o_u1_g, c1o_u1_b)
    b = min(max(V(c1_2) / vdd, 0.0), 1.0); `UNIT(b, c1o_u2_g, c1o_u2_b)
    b = min(max(V(c1_3) / vdd, 0.0), 1.0); `UNIT(b, c1o_u3_g, c1o_u3_b)
    b = min(max(V(c1_4) / vdd, 0.0), 1.0); `UNIT(b, c1o_u4_g, c1o_u4_b)
    `BOW(n1, c1o_sq_g, c1o_sq_b)
    y1og = g; y1ob = s;

    // load at OUT: 50 ohm, C2, C1's shunt and the detector
    yog = 1.0 / r_load + y2g + y1og + det_g;
    yob = y2b + y1ob + det_b;

    // V_OUT / V_D = Y1s / (Y1s + Y_OUT), and the network's admittance at D
    sumg = y1sg + yog;
    sumb = y1sb + yob;
    den = sumg * sumg + sumb * sumb;
    rg = (y1sg * sumg + y1sb * sumb) / den;
    rb = (y1sb * sumg - y1sg * sumb) / den;
    yng = y1dg + rg * yog - rb * yob;
    ynb = y1db + rg * yob + rb * yog;

    // coil to VM, and VM's bypass to VSS
    zr = r_coil;
    zx = w * l_coil - 1.0 / (w * c_bp);
    ylg = zr / (zr * zr + zx * zx);
    ylb = -zx / (zr * zr + zx * zx);

    // V_D = I / |Y_D|, V_OUT follows the divider
    ydg = stage_g + ylg + yng;
    ydb = stage_b + ylb + ynb;
    a_ss = i_stage / sqrt(ydg * ydg + ydb * ydb) * sqrt(rg * rg + rb * rb);
    tau_tank = 2.0 / (w * w * l_coil * ydg);

    // DRIVE: the gate bias settles after EN
    I(drive) <+ V(drive) - min(max(V(en) / vdd, 0.0), 1.0);
    I(drive) <+ tau_en * ddt(V(drive));

    // ENVELOPE: the tank follows with its loaded time constant
    I(envelope) <+ V(envelope) - V(drive) * a_ss;
    I(envelope) <+ tau_tank * ddt(V(envelope));
    V(out) <+ V(envelope);

    // DETECTOR: peak hold of the tone's balancing reference, reset by DET_RST
    x = V(envelope);
    if (x < det_a1)
      u = det_u0 + (det_u1 - det_u0) * (x - det_a0) / (det_a1 - det_a0);
    else if (x < det_a2)
      u = det_u1 + (det_u2 - det_u1) * (x - det_a1) / (det_a2 - det_a1);
    else
      u = det_u2 + (det_u3 - det_u2) * (x - det_a2) / (det_a3 - det_a2);
    rst = min(max(V(det_rst) / vdd, 0.0), 1.0);
    I(held) <+ tau_acq * ddt(V(held));
    I(held) <+ -0.5 * ((u - V(held)) + sqrt((u - V(held)) * (u - V(held)) + 1e-8));
    I(held) <+ (rst * tau_acq / tau_rst + 1e-6) * (V(held) - det_u0);

    // COMPARATOR: high when the held level, with the chain's offset, is above VREF - VCM
    V(cmp) <+ 0.5 * vdd * (1.0 + tanh((V(held) + offset - (V(vref) - V(vcm))) / v_cmp));
  end
endmodule
