// Reset test of pa_ctrl: every output bit known from reset on.
`timescale 1ns/1ps

module pa_ctrl_reset_tb;

  // DEVICE UNDER TEST
  logic       clk, rst_n, cal_start, tx_en, shape_en, cmp;
  logic [1:0] cal_level, tx_level;
  logic [4:0] shape_code;
  logic [4:0] c2, c1;
  logic       pa_en, det_en, det_rst, cmp_clk, cal_busy, cal_done;

  pa_ctrl dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cal_start (cal_start),
      .cal_level (cal_level),
      .tx_en     (tx_en),
      .tx_level  (tx_level),
      .shape_en  (shape_en),
      .shape_code(shape_code),
      .cmp       (cmp),
      .c2        (c2),
      .c1        (c1),
      .pa_en     (pa_en),
      .det_en    (det_en),
      .det_rst   (det_rst),
      .cmp_clk   (cmp_clk),
      .cal_busy  (cal_busy),
      .cal_done  (cal_done)
  );

  // OUTPUT WATCH
  localparam int N_OUT = 16;

  wire [N_OUT-1:0] outputs = {c2, c1, pa_en, det_en, det_rst, cmp_clk, cal_busy, cal_done};
  string names[N_OUT];
  bit [N_OUT-1:0] unknown = '0;
  bit watching = 0;
  int samples = 0;

  initial begin
    for (int b = 0; b < 5; b++) begin
      names[11 + b] = $sformatf("c2[%0d]", b);
      names[6 + b]  = $sformatf("c1[%0d]", b);
    end
    names[5] = "pa_en";
    names[4] = "det_en";
    names[3] = "det_rst";
    names[2] = "cmp_clk";
    names[1] = "cal_busy";
    names[0] = "cal_done";
  end

  // Sampled every 2 ns, clock or not, from 1 ns after rst_n falls.
  always begin
    #2;
    if (watching) begin
      samples++;
      for (int b = 0; b < N_OUT; b++)
        if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown[b] = 1'b1;
    end
  end

  task automatic cycle;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  endtask

  // SEQUENCE
  int n;

  initial begin
    clk        = 1'bx;
    rst_n      = 1'bx;
    cal_start  = 1'bx;
    cal_level  = 2'bx;
    tx_en      = 1'bx;
    tx_level   = 2'bx;
    shape_en   = 1'bx;
    shape_code = 5'bx;
    cmp        = 1'bx;
    #5 rst_n = 1'b0;
    #1 watching = 1;

    // reset held, inputs unknown, then defined one at a time
    #20 clk = 1'b0;
    #5 cal_start = 1'b0;
    #5 cal_level = 2'd2;
    #5 tx_en = 1'b0;
    #5 tx_level = 2'd1;
    #5 shape_en = 1'b0;
    #5 shape_code = 5'd9;
    #5 cmp = 1'b0;
    repeat (3) cycle();

    // release, idle
    rst_n = 1'b1;
    repeat (10) cycle();

    // one search, cmp high on every other strobe
    cal_start = 1'b1;
    cycle();
    cal_start = 1'b0;
    n = 0;
    while (cal_busy !== 1'b0 && n < 400) begin
      if (cmp_clk === 1'b1) cmp = ~cmp;
      cycle();
      n++;
    end

    // transmit at each level, then shaped
    tx_en = 1'b1;
    for (int level = 0; level < 4; level++) begin
      tx_level = 2'(level);
      repeat (3) cycle();
    end
    shape_en = 1'b1;
    for (int code = 0; code < 32; code += 7) begin
      shape_code = 5'(code);
      repeat (5) cycle();
    end
    shape_en = 1'b0;
    tx_en = 1'b0;
    repeat (5) cycle();

    for (int b = N_OUT - 1; b >= 0; b--)
      if (unknown[b]) $display("unknown after reset: %s", names[b]);
    if (samples == 0) $fatal(1, "the reset test did not run its sequence");
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
