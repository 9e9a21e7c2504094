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
    5'd0 : c1_of_c2 = 5'd27;  // R'    590 ohm, P_OUT  -2.99 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd22;  // R'    690 ohm, P_OUT  -3.77 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd17;  // R'    824 ohm, P_OUT  -4.67 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd17;  // R'    888 ohm, P_OUT  -5.11 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd17;  // R'    957 ohm, P_OUT  -5.57 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd14;  // R'   1139 ohm, P_OUT  -6.39 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd14;  // R'   1216 ohm, P_OUT  -6.79 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd14;  // R'   1293 ohm, P_OUT  -7.16 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd13;  // R'   1422 ohm, P_OUT  -7.71 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd12;  // R'   1528 ohm, P_OUT  -8.13 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd11;  // R'   1708 ohm, P_OUT  -8.72 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd10;  // R'   1828 ohm, P_OUT  -9.12 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd9 ;  // R'   2008 ohm, P_OUT  -9.63 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd8 ;  // R'   2163 ohm, P_OUT -10.05 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd8 ;  // R'   2264 ohm, P_OUT -10.36 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd8 ;  // R'   2365 ohm, P_OUT -10.66 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd8 ;  // R'   2486 ohm, P_OUT -11.01 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd8 ;  // R'   2585 ohm, P_OUT -11.28 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd7 ;  // R'   2950 ohm, P_OUT -11.85 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd7 ;  // R'   3057 ohm, P_OUT -12.10 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd7 ;  // R'   3170 ohm, P_OUT -12.37 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd7 ;  // R'   3276 ohm, P_OUT -12.61 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd7 ;  // R'   3381 ohm, P_OUT -12.85 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd7 ;  // R'   3484 ohm, P_OUT -13.08 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd7 ;  // R'   3595 ohm, P_OUT -13.32 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd7 ;  // R'   3697 ohm, P_OUT -13.54 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd6 ;  // R'   3943 ohm, P_OUT -13.90 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd6 ;  // R'   4048 ohm, P_OUT -14.11 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd6 ;  // R'   4154 ohm, P_OUT -14.32 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd6 ;  // R'   4257 ohm, P_OUT -14.52 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd5 ;  // R'   4619 ohm, P_OUT -14.91 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd5 ;  // R'   4727 ohm, P_OUT -15.10 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
