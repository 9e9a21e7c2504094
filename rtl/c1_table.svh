// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).
// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures
// of benches/banks.sp (extracted banks, tt, 1.8 V, 27 C) and the exact network at 2.44 GHz:
// coil 6.4 nH + 8.2 ohm
// to C_bp 30.6 pF, C_par at D 119.458 fF (benches/pa_stage_cd.sp on the extracted stage, tt), detector coupling 139 fF at OUT, 50 ohm load.
// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar 119.458 --cdet 139 --cbp 30.6
// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).
// Included inside a module.
function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);
  case (c2)
    5'd0 : c1_of_c2 = 5'd28;  // R'    522 ohm, P_OUT  -2.41 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd28;  // R'    565 ohm, P_OUT  -2.86 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd28;  // R'    610 ohm, P_OUT  -3.31 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd27;  // R'    679 ohm, P_OUT  -3.90 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd22;  // R'    788 ohm, P_OUT  -4.66 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd18;  // R'    902 ohm, P_OUT  -5.36 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd17;  // R'    987 ohm, P_OUT  -5.87 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd17;  // R'   1047 ohm, P_OUT  -6.24 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd17;  // R'   1115 ohm, P_OUT  -6.64 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd14;  // R'   1308 ohm, P_OUT  -7.38 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd15;  // R'   1366 ohm, P_OUT  -7.69 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd15;  // R'   1434 ohm, P_OUT  -8.01 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd13;  // R'   1569 ohm, P_OUT  -8.51 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd12;  // R'   1671 ohm, P_OUT  -8.88 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd12;  // R'   1746 ohm, P_OUT  -9.18 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd11;  // R'   1921 ohm, P_OUT  -9.68 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd10;  // R'   2054 ohm, P_OUT -10.09 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd10;  // R'   2134 ohm, P_OUT -10.36 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd9 ;  // R'   2314 ohm, P_OUT -10.80 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd8 ;  // R'   2468 ohm, P_OUT -11.16 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd8 ;  // R'   2561 ohm, P_OUT -11.43 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd8 ;  // R'   2648 ohm, P_OUT -11.68 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd8 ;  // R'   2734 ohm, P_OUT -11.91 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd8 ;  // R'   2819 ohm, P_OUT -12.14 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd8 ;  // R'   2911 ohm, P_OUT -12.39 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd7 ;  // R'   3280 ohm, P_OUT -12.86 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd7 ;  // R'   3374 ohm, P_OUT -13.08 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd7 ;  // R'   3464 ohm, P_OUT -13.29 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd7 ;  // R'   3556 ohm, P_OUT -13.49 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd7 ;  // R'   3645 ohm, P_OUT -13.69 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd7 ;  // R'   3733 ohm, P_OUT -13.88 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd7 ;  // R'   3820 ohm, P_OUT -14.07 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
