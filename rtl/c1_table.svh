// c1_table.svh: C1 code as a function of the C2 code (DAHPA tapped-capacitor network).
// GENERATED FILE, do not edit: written by scripts/c1_table.py from the typical-corner bank figures
// of benches/banks.sp (extracted banks, tt, 1.8 V, 27 C) and the exact network at 2.44 GHz:
// coil 6.4 nH + 8.2 ohm
// to C_bp 30.6 pF, C_par at D 154.634 fF (benches/pa_stage_cd.sp on the extracted stage, tt), detector coupling 248 fF at OUT, 50 ohm load.
// Regenerate: python3 scripts/c1_table.py <banks run.log> --cpar 154.634 --cdet 248 --cbp 30.6
// Each entry: the C1 code whose admittance at D has the least imaginary part (resonance at 2.44 GHz).
// Included inside a module.
function automatic logic [4:0] c1_of_c2(input logic [4:0] c2);
  case (c2)
    5'd0 : c1_of_c2 = 5'd20;  // R'    735 ohm, P_OUT  -3.95 dBm at 0.8 V on D
    5'd1 : c1_of_c2 = 5'd16;  // R'    861 ohm, P_OUT  -4.73 dBm at 0.8 V on D
    5'd2 : c1_of_c2 = 5'd17;  // R'    931 ohm, P_OUT  -5.18 dBm at 0.8 V on D
    5'd3 : c1_of_c2 = 5'd17;  // R'   1002 ohm, P_OUT  -5.58 dBm at 0.8 V on D
    5'd4 : c1_of_c2 = 5'd17;  // R'   1079 ohm, P_OUT  -6.01 dBm at 0.8 V on D
    5'd5 : c1_of_c2 = 5'd14;  // R'   1286 ohm, P_OUT  -6.81 dBm at 0.8 V on D
    5'd6 : c1_of_c2 = 5'd14;  // R'   1372 ohm, P_OUT  -7.19 dBm at 0.8 V on D
    5'd7 : c1_of_c2 = 5'd14;  // R'   1458 ohm, P_OUT  -7.54 dBm at 0.8 V on D
    5'd8 : c1_of_c2 = 5'd12;  // R'   1629 ohm, P_OUT  -8.14 dBm at 0.8 V on D
    5'd9 : c1_of_c2 = 5'd12;  // R'   1723 ohm, P_OUT  -8.48 dBm at 0.8 V on D
    5'd10: c1_of_c2 = 5'd11;  // R'   1927 ohm, P_OUT  -9.04 dBm at 0.8 V on D
    5'd11: c1_of_c2 = 5'd11;  // R'   2026 ohm, P_OUT  -9.36 dBm at 0.8 V on D
    5'd12: c1_of_c2 = 5'd10;  // R'   2167 ohm, P_OUT  -9.75 dBm at 0.8 V on D
    5'd13: c1_of_c2 = 5'd9 ;  // R'   2376 ohm, P_OUT -10.23 dBm at 0.8 V on D
    5'd14: c1_of_c2 = 5'd8 ;  // R'   2558 ohm, P_OUT -10.64 dBm at 0.8 V on D
    5'd15: c1_of_c2 = 5'd8 ;  // R'   2672 ohm, P_OUT -10.93 dBm at 0.8 V on D
    5'd16: c1_of_c2 = 5'd8 ;  // R'   2807 ohm, P_OUT -11.26 dBm at 0.8 V on D
    5'd17: c1_of_c2 = 5'd8 ;  // R'   2919 ohm, P_OUT -11.53 dBm at 0.8 V on D
    5'd18: c1_of_c2 = 5'd8 ;  // R'   3032 ohm, P_OUT -11.79 dBm at 0.8 V on D
    5'd19: c1_of_c2 = 5'd7 ;  // R'   3466 ohm, P_OUT -12.32 dBm at 0.8 V on D
    5'd20: c1_of_c2 = 5'd7 ;  // R'   3595 ohm, P_OUT -12.59 dBm at 0.8 V on D
    5'd21: c1_of_c2 = 5'd7 ;  // R'   3716 ohm, P_OUT -12.82 dBm at 0.8 V on D
    5'd22: c1_of_c2 = 5'd7 ;  // R'   3836 ohm, P_OUT -13.05 dBm at 0.8 V on D
    5'd23: c1_of_c2 = 5'd7 ;  // R'   3953 ohm, P_OUT -13.27 dBm at 0.8 V on D
    5'd24: c1_of_c2 = 5'd7 ;  // R'   4079 ohm, P_OUT -13.51 dBm at 0.8 V on D
    5'd25: c1_of_c2 = 5'd7 ;  // R'   4195 ohm, P_OUT -13.72 dBm at 0.8 V on D
    5'd26: c1_of_c2 = 5'd7 ;  // R'   4310 ohm, P_OUT -13.93 dBm at 0.8 V on D
    5'd27: c1_of_c2 = 5'd7 ;  // R'   4422 ohm, P_OUT -14.13 dBm at 0.8 V on D
    5'd28: c1_of_c2 = 5'd6 ;  // R'   4717 ohm, P_OUT -14.48 dBm at 0.8 V on D
    5'd29: c1_of_c2 = 5'd6 ;  // R'   4834 ohm, P_OUT -14.68 dBm at 0.8 V on D
    5'd30: c1_of_c2 = 5'd6 ;  // R'   4948 ohm, P_OUT -14.87 dBm at 0.8 V on D
    5'd31: c1_of_c2 = 5'd6 ;  // R'   5062 ohm, P_OUT -15.05 dBm at 0.8 V on D
    default: c1_of_c2 = 5'd0;
  endcase
endfunction
