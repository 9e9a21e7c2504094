// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).
// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures
// of benches/banks.sp (tt, 1.8 V, 27 C) and the exact network at 2.44 GHz: coil 6.4 nH + 8.2 ohm
// to C_bp 30.6 pF, C_par at D 130 fF, detector coupling 230 fF at OUT, 50 ohm load.
// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar 130 --cdet 230 --cbp 30.6
// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).
// Included inside a module.
function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);
  case (c2)
    5'd0 : c1_of_c2 = 5'd31;  // R'    389 ohm, P_OUT  -1.00 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd28;  // R'    435 ohm, P_OUT  -1.53 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd25;  // R'    490 ohm, P_OUT  -2.09 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd23;  // R'    547 ohm, P_OUT  -2.59 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd22;  // R'    597 ohm, P_OUT  -3.03 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd20;  // R'    658 ohm, P_OUT  -3.50 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd18;  // R'    728 ohm, P_OUT  -3.99 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd16;  // R'    801 ohm, P_OUT  -4.45 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd15;  // R'    888 ohm, P_OUT  -4.90 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd15;  // R'    949 ohm, P_OUT  -5.23 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd13;  // R'   1039 ohm, P_OUT  -5.68 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd12;  // R'   1118 ohm, P_OUT  -6.05 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd11;  // R'   1216 ohm, P_OUT  -6.45 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd10;  // R'   1304 ohm, P_OUT  -6.81 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd9 ;  // R'   1403 ohm, P_OUT  -7.17 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd9 ;  // R'   1481 ohm, P_OUT  -7.46 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd8 ;  // R'   1585 ohm, P_OUT  -7.81 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd7 ;  // R'   1731 ohm, P_OUT  -8.17 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd7 ;  // R'   1820 ohm, P_OUT  -8.43 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd6 ;  // R'   1934 ohm, P_OUT  -8.75 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd6 ;  // R'   2027 ohm, P_OUT  -9.01 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd5 ;  // R'   2162 ohm, P_OUT  -9.33 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd5 ;  // R'   2260 ohm, P_OUT  -9.57 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd4 ;  // R'   2388 ohm, P_OUT  -9.87 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd4 ;  // R'   2490 ohm, P_OUT -10.10 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd4 ;  // R'   2592 ohm, P_OUT -10.32 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd3 ;  // R'   2789 ohm, P_OUT -10.63 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd3 ;  // R'   2898 ohm, P_OUT -10.84 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd3 ;  // R'   3008 ohm, P_OUT -11.05 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd2 ;  // R'   3159 ohm, P_OUT -11.33 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd2 ;  // R'   3272 ohm, P_OUT -11.53 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd2 ;  // R'   3385 ohm, P_OUT -11.72 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
