// pa_ctrl with one input vector and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

// d_cosim maps ports by position (Icarus, simulation = "ivlng"), and Verilator's vlnggen
// reorders them, so the wrapper keeps to one vector each way.
module dahpa_cosim (
    input  logic [14:0] din,
    output logic [15:0] dout
);
  pa_ctrl u_ctrl (
      // from din
      .clk       (din[0]),
      .rst_n     (din[1]),
      .cal_start (din[2]),
      .cal_level (din[4:3]),
      .tx_en     (din[5]),
      .tx_level  (din[7:6]),
      .shape_en  (din[8]),
      .shape_code(din[13:9]),
      .cmp       (din[14]),
      // to dout
      .c2        (dout[4:0]),
      .c1        (dout[9:5]),
      .pa_en     (dout[10]),
      .det_en    (dout[11]),
      .det_rst   (dout[12]),
      .cmp_clk   (dout[13]),
      .cal_busy  (dout[14]),
      .cal_done  (dout[15])
  );
endmodule
