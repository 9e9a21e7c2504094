// Self-checking testbench of pa_ctrl around a behavioural PA, detector and comparator.
`timescale 1ns/1ps

module pa_ctrl_tb;

`include "c1_table.svh"

  localparam int SHAPE_CYCLES = 5;    // 10 MHz shape updates
  localparam int SEARCH_LIMIT = 400;  // cycles before a search counts as hung
  localparam real SETTLED_DB  = 0.1;  // P_OUT error allowed at a strobe

  // The detector's acquisition and start-up rows were judged against these waits, so the
  // bench holds them itself rather than reading the design's parameters.
  localparam int N_START = 8;
  localparam int K       = 1;
  localparam int M       = 4;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n, cal_start, tx_en, shape_en, cmp;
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

  always #10 clk = ~clk;  // 50 MHz

  // CHECK COUNTS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string reason);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, reason);
    end
  endtask

  // PA TABLE
  real pout_code[32];  // settled P_OUT at each C2 code, dBm
  real flip_dbm[3];    // P_OUT at which cmp flips, per level
  real en_tau_ns = 0.0;
  real tank_tau_ns = 0.0;

  task automatic read_table;
    string path, key, rest;
    int fd, code, level, got;
    real value;
    bit [31:0] code_seen;
    bit [2:0] flip_seen;
    bit en_seen, tank_seen;

    if (!$value$plusargs("pa_table=%s", path)) $fatal(1, "no PA table: give +pa_table=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the PA table %s", path);
    code_seen = '0;
    flip_seen = '0;
    en_seen   = 0;
    tank_seen = 0;

    while ($fscanf(fd, "%s", key) == 1) begin
      if (key.substr(0, 0) == "#") begin
        got = $fgets(rest, fd);
      end else if (key == "c2") begin
        got = $fscanf(fd, "%d %f", code, value);
        if (got != 2 || code < 0 || code > 31 || code_seen[code])
          $fatal(1, "PA table %s: bad or repeated c2 line", path);
        pout_code[code] = value;
        code_seen[code] = 1'b1;
      end else if (key == "flip") begin
        got = $fscanf(fd, "%d %f", level, value);
        if (got != 2 || level < 0 || level > 2 || flip_seen[level])
          $fatal(1, "PA table %s: bad or repeated flip line", path);
        flip_dbm[level]  = value;
        flip_seen[level] = 1'b1;
      end else if (key == "en_tau_ns" && !en_seen) begin
        got = $fscanf(fd, "%f", en_tau_ns);
        if (got != 1 || en_tau_ns <= 0.0) $fatal(1, "PA table %s: bad en_tau_ns", path);
        en_seen = 1;
      end else if (key == "tank_tau_ns" && !tank_seen) begin
        got = $fscanf(fd, "%f", tank_tau_ns);
        if (got != 1 || tank_tau_ns <= 0.0) $fatal(1, "PA table %s: bad tank_tau_ns", path);
        tank_seen = 1;
      end else begin
        $fatal(1, "PA table %s: unexpected entry %s", path, key);
      end
    end
    $fclose(fd);

    if (code_seen != '1 || flip_seen != '1 || !en_seen || !tank_seen)
      $fatal(1, "PA table %s: incomplete (32 c2 lines, 3 flip lines and both taus needed)", path);
    for (int c = 1; c < 32; c++)
      if (pout_code[c] >= pout_code[c-1])
        $display("note: P_OUT of the table does not fall from code %0d to %0d", c - 1, c);
  endtask

  // The search keeps a bit when power is above target, so it ends at the largest code
  // whose settled P_OUT is above the flip power.
  function automatic logic [4:0] expected_code(input int level);
    expected_code = 5'd0;
    for (int c = 0; c < 32; c++)
      if (pout_code[c] > flip_dbm[level]) expected_code = 5'(c);
  endfunction

  // BEHAVIOURAL PA
  // Output amplitude (square root of mW) is the product of two first-order lags: the
  // enable term rises from nothing with en_tau_ns and rings down with tank_tau_ns, and
  // the tank term moves to the code's level with tank_tau_ns.
  real en_from = 0.0, en_to = 0.0, en_t0 = 0.0, en_tau = 1.0;
  real tank_from = 0.0, tank_to = 0.0, tank_t0 = 0.0;
  bit  tank_valid = 0;

  function automatic real lag(input real from, input real to, input real t0, input real tau);
    lag = to + (from - to) * $exp((t0 - $realtime) / tau);
  endfunction

  always @(pa_en) begin
    en_from = lag(en_from, en_to, en_t0, en_tau);
    en_t0   = $realtime;
    en_to   = (pa_en === 1'b1) ? 1.0 : 0.0;
    en_tau  = (pa_en === 1'b1) ? en_tau_ns : tank_tau_ns;
  end

  always @(c2) begin
    if (!$isunknown(c2)) begin
      if (tank_valid) tank_from = lag(tank_from, tank_to, tank_t0, tank_tau_ns);
      else tank_from = $pow(10.0, pout_code[c2] / 20.0);
      tank_t0    = $realtime;
      tank_to    = $pow(10.0, pout_code[c2] / 20.0);
      tank_valid = 1;
    end
  end

  function automatic real pout_now_dbm;
    real amplitude;
    amplitude = lag(en_from, en_to, en_t0, en_tau) * lag(tank_from, tank_to, tank_t0, tank_tau_ns);
    pout_now_dbm = (amplitude > 1e-10) ? 20.0 * $log10(amplitude) : -200.0;
  endfunction

  // BEHAVIOURAL DETECTOR AND COMPARATOR
  // The bench applies the VREF of the level it asks for. With det_en low the detector's
  // sinks are off and its output reads below target.
  int  vref_level = 0;
  real strobe_dbm = -200.0;

  always @(posedge cmp_clk) begin
    strobe_dbm = pout_now_dbm();
    cmp <= (det_en === 1'b1) && (strobe_dbm > flip_dbm[vref_level]);
  end

  // MONITOR
  // Samples 1 ns after each falling clock edge: outputs from the last rising edge, and
  // inputs as the bench has just set them for the next one.
  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  bit         monitor_on = 0;
  bit         primed = 0;
  logic [4:0] stored[3];  // codes the stored levels must hold
  bit [31:0]  shape_seen = '0;

  logic [4:0] last_c2, last_shape_code;
  logic [1:0] last_tx_level, last_cal_level;
  logic       last_det_rst, last_cmp_clk, last_busy, last_done, last_both;
  logic       last_tx_en, last_shape_en, last_cal_start;

  bit         searching = 0;
  bit         first_bit;
  int         searches = 0;
  int         strobes = 0;
  int         search_level;
  int         start_at, c2_since, both_since, reset_at, strobe_at;
  logic [4:0] mask, kept;

  function automatic logic [4:0] tx_code(input logic [1:0] level);
    tx_code = (level == 2'd3) ? 5'd0 : stored[level];
  endfunction

  always @(negedge clk) begin
    #1;
    if (monitor_on && primed) begin
      check(c1 === c1_of_c2(c2), $sformatf("c1 is %0d at c2 %0d, the table gives %0d", c1, c2, c1_of_c2(c2)));
      check(pa_en === (last_busy | last_tx_en),
            $sformatf("pa_en is %b with tx_en %b and cal_busy %b a cycle before", pa_en, last_tx_en, last_busy));
      if (cal_done !== last_done)
        check((cal_done && last_busy && !cal_busy) || (!cal_done && !last_busy && cal_busy),
              "cal_done moved other than at the start or end of a search");

      if (c2 !== last_c2) c2_since = cycle;
      if ((pa_en && det_en) && !last_both) both_since = cycle;

      // idle path: stored code by tx_level, or shape_code
      if (!last_busy && !cal_busy) begin
        if (last_shape_en) begin
          check(c2 === last_shape_code,
                $sformatf("c2 is %0d, shape_code was %0d a cycle before", c2, last_shape_code));
          if (c2 === last_shape_code) shape_seen[c2] = 1'b1;
        end else begin
          check(c2 === tx_code(last_tx_level),
                $sformatf("c2 is %0d at tx_level %0d, expected %0d", c2, last_tx_level, tx_code(last_tx_level)));
        end
      end

      // search start
      if (cal_busy && !last_busy) begin
        check(last_cal_start === 1'b1, "cal_busy rose with no cal_start");
        check(cal_done === 1'b0, "cal_done still high as a search starts");
        searching    = 1;
        searches++;
        first_bit    = 1;
        strobes      = 0;
        start_at     = cycle;
        reset_at     = -1;
        strobe_at    = -1;
        mask         = 5'b10000;
        kept         = 5'd0;
        search_level = (last_cal_level > 2) ? 2 : last_cal_level;
      end

      if (searching && cal_busy) check(cal_done === 1'b0, "cal_done high during a search");

      // detector reset
      if (det_rst && !last_det_rst) begin
        check(searching, "det_rst outside a search");
        check(pa_en && det_en, "det_rst with pa_en or det_en low");
        check(c2 === (kept | mask), $sformatf("trial code is %0d, expected %0d", c2, kept | mask));
        if (first_bit) begin
          check(cycle - both_since >= N_START,
                $sformatf("pa_en and det_en high for %0d cycles before the first det_rst, fewer than N_START",
                          cycle - both_since));
          check(cycle - (start_at + 1) == N_START + K,
                $sformatf("first det_rst %0d cycles after the MSB trial code, expected N_START + K",
                          cycle - (start_at + 1)));
        end else begin
          check(cycle - c2_since == K,
                $sformatf("det_rst %0d cycles after its trial code, expected K", cycle - c2_since));
        end
        reset_at = cycle;
      end
      if (!det_rst && last_det_rst)
        check(cycle - reset_at == 1, $sformatf("det_rst %0d cycles wide", cycle - reset_at));

      // comparator strobe
      if (cmp_clk && !last_cmp_clk) begin
        check(searching, "cmp_clk strobe outside a search");
        check(reset_at >= 0, "cmp_clk strobe with no det_rst before it");
        check(pa_en && det_en, "cmp_clk strobe with pa_en or det_en low");
        check(c2 === (kept | mask), $sformatf("trial code at the strobe is %0d, expected %0d", c2, kept | mask));
        if (reset_at >= 0)
          check(cycle - reset_at == 1 + M,
                $sformatf("strobe %0d cycles after det_rst rose, expected 1 + M", cycle - reset_at));
        if (first_bit)
          check(cycle - (start_at + 1) == N_START + K + 1 + M,
                $sformatf("MSB strobe %0d cycles after its trial code, expected N_START + K + 1 + M",
                          cycle - (start_at + 1)));
        else
          check(cycle - c2_since == K + 1 + M,
                $sformatf("strobe %0d cycles after its trial code, expected K + 1 + M", cycle - c2_since));
        if (!$isunknown(c2)) begin
          check(strobe_dbm > pout_code[c2] - SETTLED_DB && strobe_dbm < pout_code[c2] + SETTLED_DB,
                $sformatf("P_OUT %0.2f dBm at the strobe, settled %0.2f dBm at code %0d: the PA had not settled",
                          strobe_dbm, pout_code[c2], c2));
          check(cmp === (pout_code[c2] > flip_dbm[search_level]),
                $sformatf("cmp %b at code %0d read P_OUT %0.2f dBm, settled %0.2f, flip %0.2f: a wrong decision",
                          cmp, c2, strobe_dbm, pout_code[c2], flip_dbm[search_level]));
        end
        if (cmp === 1'b1) kept = kept | mask;
        mask      = mask >> 1;
        first_bit = 0;
        strobes++;
        strobe_at = cycle;
        reset_at  = -1;
      end
      if (!cmp_clk && last_cmp_clk)
        check(cycle - strobe_at == 1, $sformatf("cmp_clk %0d cycles wide", cycle - strobe_at));

      // search end
      if (!cal_busy && last_busy) begin
        check(searching, "cal_busy fell outside a search");
        check(strobes == 5, $sformatf("search made %0d strobes, expected 5", strobes));
        check(cycle - strobe_at == 1,
              $sformatf("cal_busy fell %0d cycles after the last strobe, expected 1", cycle - strobe_at));
        check(cal_done === 1'b1, "cal_done low after a search");
        searching = 0;
        stored[search_level] = expected_code(search_level);
      end
    end

    if (monitor_on) primed = 1;
    last_c2         = c2;
    last_det_rst    = det_rst;
    last_cmp_clk    = cmp_clk;
    last_busy       = cal_busy;
    last_done       = cal_done;
    last_both       = pa_en && det_en;
    last_tx_en      = tx_en;
    last_tx_level   = tx_level;
    last_shape_en   = shape_en;
    last_shape_code = shape_code;
    last_cal_start  = cal_start;
    last_cal_level  = cal_level;
  end

  // SEQUENCE
  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic ask(input int level);
    vref_level = level;
    cal_level  = 2'(level);
    cal_start  = 1'b1;
    cycles(1);
    cal_start  = 1'b0;
  endtask

  task automatic finish_search(input int level);
    int n;
    n = 0;
    while (cal_busy && n < SEARCH_LIMIT) begin
      cycles(1);
      n++;
    end
    check(n < SEARCH_LIMIT, "search did not end");
  endtask

  task automatic read_back(input int level);
    shape_en = 1'b0;
    tx_level = 2'(level);
    cycles(2);
    check(c2 === expected_code(level),
          $sformatf("level %0d holds code %0d, the table gives %0d", level, c2, expected_code(level)));
  endtask

  task automatic calibrate(input int level);
    ask(level);
    check(cal_busy === 1'b1, "cal_busy low the cycle after cal_start");
    finish_search(level);
    check(cal_done === 1'b1, "cal_done low after the search");
    read_back(level);
  endtask

  int seen;

  initial begin
    read_table();
    stored[0] = dut.CODE_M4_DEFAULT;
    stored[1] = dut.CODE_M6_DEFAULT;
    stored[2] = dut.CODE_M8_DEFAULT;

    rst_n      = 1'b0;
    cal_start  = 1'b0;
    cal_level  = 2'd0;
    tx_en      = 1'b0;
    tx_level   = 2'd3;
    shape_en   = 1'b0;
    shape_code = 5'd0;
    cmp        = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(1);
    monitor_on = 1;

    // STORED CODES FROM RESET
    for (int level = 0; level < 4; level++) begin
      tx_level = 2'(level);
      cycles(3);
    end
    cycles(40);

    // SEARCHES FROM A COLD PA
    calibrate(2);
    cycles(40);
    calibrate(0);
    cycles(40);
    calibrate(1);
    cycles(40);

    // TX LEVEL AND ENABLE
    for (int level = 0; level < 4; level++) begin
      tx_level = 2'(level);
      tx_en    = 1'b1;
      cycles(4);
      tx_en    = 1'b0;
      cycles(2);
      tx_en    = 1'b1;
      cycles(1);
      tx_en    = 1'b0;
      cycles(3);
    end
    for (int level = 0; level < 3; level++) read_back(level);

    // SHAPE PATH
    tx_en    = 1'b1;
    shape_en = 1'b1;
    for (int i = 0; i < 40; i++) begin
      shape_code = 5'((7 + 13 * i) % 32);
      cycles(SHAPE_CYCLES);
    end
    for (int i = 0; i < 4; i++) begin
      shape_code = (i % 2) ? 5'd0 : 5'd31;
      cycles(SHAPE_CYCLES);
    end
    shape_en = 1'b0;
    tx_en    = 1'b0;
    for (int c = 0; c < 32; c++)
      check(shape_seen[c], $sformatf("shape code %0d never reached c2", c));
    cycles(40);

    // CAL_START DURING A SEARCH
    // Asked for -6 dBm, with further cal_start pulses for other levels at its start, in
    // its middle and with its last strobe; the -6 dBm reference stays applied.
    seen = searches;
    ask(1);
    cal_level = 2'd0;
    cal_start = 1'b1;
    cycles(1);
    cal_start = 1'b0;
    cycles(25);
    cal_level = 2'd2;
    cal_start = 1'b1;
    cycles(1);
    cal_start = 1'b0;
    while (!(cmp_clk && strobes == 4) && cal_busy) cycles(1);
    cal_level = 2'd0;
    cal_start = 1'b1;
    cycles(1);
    cal_start = 1'b0;
    finish_search(1);
    for (int i = 0; i < 20; i++) begin
      check(cal_busy === 1'b0, "a search restarted after cal_start pulses that came during a search");
      cycles(1);
    end
    check(searches == seen + 1, $sformatf("%0d searches ran, expected 1", searches - seen));
    for (int level = 0; level < 3; level++) read_back(level);

    // a new request then works, from a running PA
    tx_en    = 1'b1;
    tx_level = 2'd3;
    cycles(20);
    calibrate(0);
    tx_en = 1'b0;
    cycles(10);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL at %0.1f ns: the sequence did not finish", $realtime);
    $display("checks = %0d", checks + 1);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
