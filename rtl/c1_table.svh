// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).
// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures
// of benches/banks.sp (extracted banks, tt, 1.8 V, 27 C) and the exact network at 2.44 GHz:
// coil 6.4 nH + 8.2 ohm
// to C_bp 30.6 pF, C_par at D 155.573 fF (benches/pa_stage_cd.sp on the extracted stage, tt), detector coupling 139 fF at OUT, 50 ohm load.
// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar 155.573 --cdet 139 --cbp 30.6
// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).
// Included inside a module.
function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);
  case (c2)
    5'd0 : c1_of_c2 = 5'd27;  // R'    589 ohm, P_OUT  -2.98 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd22;  // R'    689 ohm, P_OUT  -3.76 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd17;  // R'    823 ohm, P_OUT  -4.67 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd17;  // R'    887 ohm, P_OUT  -5.10 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd17;  // R'    956 ohm, P_OUT  -5.56 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd14;  // R'   1138 ohm, P_OUT  -6.38 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd14;  // R'   1215 ohm, P_OUT  -6.78 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd14;  // R'   1291 ohm, P_OUT  -7.16 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd13;  // R'   1421 ohm, P_OUT  -7.71 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd12;  // R'   1527 ohm, P_OUT  -8.13 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd11;  // R'   1707 ohm, P_OUT  -8.71 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd10;  // R'   1827 ohm, P_OUT  -9.12 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd9 ;  // R'   2006 ohm, P_OUT  -9.63 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd8 ;  // R'   2161 ohm, P_OUT -10.05 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd8 ;  // R'   2263 ohm, P_OUT -10.36 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd8 ;  // R'   2363 ohm, P_OUT -10.66 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd8 ;  // R'   2485 ohm, P_OUT -11.01 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd8 ;  // R'   2583 ohm, P_OUT -11.28 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd7 ;  // R'   2948 ohm, P_OUT -11.84 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd7 ;  // R'   3055 ohm, P_OUT -12.10 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd7 ;  // R'   3168 ohm, P_OUT -12.37 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd7 ;  // R'   3273 ohm, P_OUT -12.61 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd7 ;  // R'   3379 ohm, P_OUT -12.85 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd7 ;  // R'   3481 ohm, P_OUT -13.07 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd7 ;  // R'   3593 ohm, P_OUT -13.32 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd7 ;  // R'   3694 ohm, P_OUT -13.54 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd6 ;  // R'   3940 ohm, P_OUT -13.90 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd6 ;  // R'   4045 ohm, P_OUT -14.11 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd6 ;  // R'   4151 ohm, P_OUT -14.32 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd6 ;  // R'   4254 ohm, P_OUT -14.52 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd5 ;  // R'   4616 ohm, P_OUT -14.91 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd5 ;  // R'   4724 ohm, P_OUT -15.10 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
