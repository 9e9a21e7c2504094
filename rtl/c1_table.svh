// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).
// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures
// of benches/banks.sp (extracted banks, tt, 1.8 V, 27 C) and the exact network at 2.44 GHz:
// coil 6.4 nH + 8.2 ohm
// to C_bp 30.6 pF, C_par at D 119.963 fF (benches/pa_stage_cd.sp on the extracted stage, tt), detector coupling 248 fF at OUT, 50 ohm load.
// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar 119.963 --cdet 248 --cbp 30.6
// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).
// Included inside a module.
function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);
  case (c2)
    5'd0 : c1_of_c2 = 5'd28;  // R'    590 ohm, P_OUT  -2.96 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd28;  // R'    637 ohm, P_OUT  -3.37 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd27;  // R'    714 ohm, P_OUT  -3.97 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd22;  // R'    827 ohm, P_OUT  -4.69 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd21;  // R'    907 ohm, P_OUT  -5.20 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd16;  // R'   1049 ohm, P_OUT  -5.91 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd17;  // R'   1113 ohm, P_OUT  -6.27 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd17;  // R'   1181 ohm, P_OUT  -6.62 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd14;  // R'   1397 ohm, P_OUT  -7.39 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd15;  // R'   1462 ohm, P_OUT  -7.68 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd15;  // R'   1542 ohm, P_OUT  -8.01 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd14;  // R'   1638 ohm, P_OUT  -8.37 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd12;  // R'   1803 ohm, P_OUT  -8.88 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd12;  // R'   1889 ohm, P_OUT  -9.17 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd11;  // R'   2085 ohm, P_OUT  -9.67 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd11;  // R'   2175 ohm, P_OUT  -9.94 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd10;  // R'   2325 ohm, P_OUT -10.34 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd9 ;  // R'   2524 ohm, P_OUT -10.77 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd8 ;  // R'   2699 ohm, P_OUT -11.14 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd8 ;  // R'   2799 ohm, P_OUT -11.39 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd8 ;  // R'   2905 ohm, P_OUT -11.65 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd8 ;  // R'   3005 ohm, P_OUT -11.89 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd8 ;  // R'   3103 ohm, P_OUT -12.12 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd8 ;  // R'   3200 ohm, P_OUT -12.34 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd7 ;  // R'   3633 ohm, P_OUT -12.83 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd7 ;  // R'   3741 ohm, P_OUT -13.04 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd7 ;  // R'   3848 ohm, P_OUT -13.25 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd7 ;  // R'   3953 ohm, P_OUT -13.45 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd7 ;  // R'   4058 ohm, P_OUT -13.66 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd7 ;  // R'   4161 ohm, P_OUT -13.85 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd7 ;  // R'   4261 ohm, P_OUT -14.03 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd7 ;  // R'   4361 ohm, P_OUT -14.22 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
