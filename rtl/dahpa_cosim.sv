// dahpa_cosim: pa_ctrl with one input vector and one output vector, for ngspice's
// d_cosim (Icarus, simulation = "ivlng"), which maps ports by position.
//   din  [0] clk        [1] rst_n      [2] cal_start  [4:3] cal_level
//        [5] tx_en      [7:6] tx_level [8] shape_en   [13:9] shape_code  [14] cmp
//   dout [4:0] c2  [9:5] c1  [10] pa_en  [11] det_en  [12] det_rst  [13] cmp_clk
//        [14] cal_busy  [15] cal_done
`timescale 1ns/1ps

module dahpa_cosim (
    input  logic [14:0] din,
    output logic [15:0] dout
);
  pa_ctrl u_ctrl (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .cal_start (din[2]),
      .cal_level (din[4:3]),
      .tx_en     (din[5]),
      .tx_level  (din[7:6]),
      .shape_en  (din[8]),
      .shape_code(din[13:9]),
      .cmp       (din[14]),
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
