// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).
// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures
// of benches/banks.sp (extracted banks, tt, 1.8 V, 27 C) and the exact network at 2.44 GHz:
// coil 6.4 nH + 8.2 ohm
// to C_bp 30.6 pF, C_par at D 130 fF, detector coupling 230 fF at OUT, 50 ohm load.
// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar 130 --cdet 230 --cbp 30.6
// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).
// Included inside a module.
function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);
  case (c2)
    5'd0 : c1_of_c2 = 5'd28;  // R'    603 ohm, P_OUT  -3.07 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd28;  // R'    652 ohm, P_OUT  -3.48 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd25;  // R'    744 ohm, P_OUT  -4.17 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd22;  // R'    850 ohm, P_OUT  -4.82 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd21;  // R'    933 ohm, P_OUT  -5.34 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd18;  // R'   1049 ohm, P_OUT  -5.94 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd17;  // R'   1149 ohm, P_OUT  -6.44 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd17;  // R'   1220 ohm, P_OUT  -6.79 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd17;  // R'   1298 ohm, P_OUT  -7.17 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd15;  // R'   1515 ohm, P_OUT  -7.86 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd15;  // R'   1597 ohm, P_OUT  -8.19 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd15;  // R'   1678 ohm, P_OUT  -8.50 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd14;  // R'   1782 ohm, P_OUT  -8.87 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd12;  // R'   1963 ohm, P_OUT  -9.38 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd12;  // R'   2051 ohm, P_OUT  -9.67 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd12;  // R'   2139 ohm, P_OUT  -9.95 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd11;  // R'   2373 ohm, P_OUT -10.48 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd11;  // R'   2464 ohm, P_OUT -10.74 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd10;  // R'   2612 ohm, P_OUT -11.09 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd9 ;  // R'   2833 ohm, P_OUT -11.51 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd9 ;  // R'   2936 ohm, P_OUT -11.77 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd8 ;  // R'   3136 ohm, P_OUT -12.13 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd8 ;  // R'   3239 ohm, P_OUT -12.36 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd8 ;  // R'   3339 ohm, P_OUT -12.59 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd8 ;  // R'   3446 ohm, P_OUT -12.83 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd8 ;  // R'   3545 ohm, P_OUT -13.04 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd8 ;  // R'   3644 ohm, P_OUT -13.26 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd8 ;  // R'   3740 ohm, P_OUT -13.46 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd8 ;  // R'   3836 ohm, P_OUT -13.66 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd7 ;  // R'   4343 ohm, P_OUT -14.11 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd7 ;  // R'   4447 ohm, P_OUT -14.30 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd7 ;  // R'   4549 ohm, P_OUT -14.48 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
