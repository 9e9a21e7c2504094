// Level control and start-up calibration of the DAHPA power amplifier.
`timescale 1ns/1ps

module pa_ctrl #(
    // cycles of 20 ns
    parameter int N_START = 8,  // EN turn-on 76 ns at tt, bias recovery 140 ns at ss_hot
    parameter int K       = 1,  // strobe 120 ns after a code, envelope settled by 50 ns
    parameter int M       = 4   // detector at 0.5 mV by 37 ns at tt, 71 ns at ss_hot
) (
    input  logic       clk,         // 50 MHz
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic [1:0] cal_level,   // 0: -4, 1: -6, 2: -8 dBm
    input  logic       tx_en,
    input  logic [1:0] tx_level,    // as cal_level, 3: full power
    input  logic       shape_en,
    input  logic [4:0] shape_code,
    input  logic       cmp,         // high: power above target
    output logic [4:0] c2,          // 0: full power, 31: least power
    output logic [4:0] c1,
    output logic       pa_en,
    output logic       det_en,
    output logic       det_rst,
    output logic       cmp_clk,
    output logic       cal_busy,
    output logic       cal_done
);

`include "c1_table.svh"

  // SEARCH STATE
  typedef enum logic [2:0] {IDLE, START, SETTLE, RESET, ACQUIRE, STROBE} state_t;

  // stored codes: each holds from reset until its level is first searched
  localparam logic [4:0] CODE_M4_DEFAULT = 5'd1;
  localparam logic [4:0] CODE_M6_DEFAULT = 5'd6;
  localparam logic [4:0] CODE_M8_DEFAULT = 5'd11;

  localparam int CW = $clog2(N_START + K + M);  // holds every wait

  state_t        state;
  logic [CW-1:0] count;
  logic [4:0]    bit_mask;  // bit under trial
  logic [4:0]    result;    // bits kept
  logic [1:0]    level;     // level under calibration
  logic [4:0]    code_m4, code_m6, code_m8;
  logic [4:0]    c2_next;

  wire [4:0] trial = result | bit_mask;

  // power above target: keep the bit
  wire [4:0] decided = cmp ? trial : result;

  // CODE SELECT
  // The next trial code leaves with the strobe's read, so each code reaches c2 K + 1 + M
  // cycles before its own strobe.
  always_comb begin
    if (cal_busy)
      c2_next = (state == STROBE) ? decided | (bit_mask >> 1) : trial;
    else if (shape_en)
      c2_next = shape_code;
    else begin
      case (tx_level)
        2'd0:    c2_next = code_m4;
        2'd1:    c2_next = code_m6;
        2'd2:    c2_next = code_m8;
        default: c2_next = 5'd0;
      endcase
    end
  end

  // SEARCH
  // A binary search cannot undo a wrong MSB, so the start state holds pa_en and det_en
  // high with the MSB trial code for N_START cycles before the first decision.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      bit_mask <= 5'd0;
      result   <= 5'd0;
      level    <= 2'd0;
      code_m4  <= CODE_M4_DEFAULT;
      code_m6  <= CODE_M6_DEFAULT;
      code_m8  <= CODE_M8_DEFAULT;
      det_en   <= 1'b1;  // sinks on, so DETN never floats at a start
      det_rst  <= 1'b0;
      cmp_clk  <= 1'b0;
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)
        // cal_start is read here alone, so a request during a search is ignored
        IDLE: begin
          if (cal_start) begin
            state    <= START;
            count    <= CW'(N_START);
            bit_mask <= 5'b10000;
            result   <= 5'd0;
            level    <= cal_level;
            det_en   <= 1'b1;
            cal_busy <= 1'b1;
            cal_done <= 1'b0;
          end
        end

        // pa_en and the MSB code reach the outputs a cycle after START begins, so START
        // lasts N_START + 1 cycles.
        START: begin
          if (count == 0) begin
            state <= SETTLE;
            count <= CW'(K - 1);
          end else
            count <= count - 1'b1;
        end

        SETTLE: begin
          if (count == 0) begin
            state   <= RESET;
            det_rst <= 1'b1;
          end else
            count <= count - 1'b1;
        end

        RESET: begin
          det_rst <= 1'b0;
          state   <= ACQUIRE;
          count   <= CW'(M - 1);
        end

        ACQUIRE: begin
          if (count == 0) begin
            state   <= STROBE;
            cmp_clk <= 1'b1;
          end else
            count <= count - 1'b1;
        end

        // The comparator decided during the strobe cycle, and its latch holds the
        // decision as cmp_clk falls.
        STROBE: begin
          cmp_clk <= 1'b0;
          result  <= decided;
          if (bit_mask == 5'b00001) begin
            case (level)
              2'd0:    code_m4 <= decided;
              2'd1:    code_m6 <= decided;
              default: code_m8 <= decided;
            endcase
            bit_mask <= 5'd0;
            state    <= IDLE;
            det_en   <= 1'b0;
            cal_busy <= 1'b0;
            cal_done <= 1'b1;
          end else begin
            bit_mask <= bit_mask >> 1;
            state    <= SETTLE;
            count    <= CW'(K - 1);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // OUTPUT REGISTERS
  // Codes and enables leave through registers, so the analog side sees clean edges.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c2    <= 5'd0;
      c1    <= c1_of_c2(5'd0);
      pa_en <= 1'b0;
    end else begin
      c2    <= c2_next;
      c1    <= c1_of_c2(c2_next);
      pa_en <= cal_busy | tx_en;
    end
  end

endmodule
