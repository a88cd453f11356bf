// Successive-approximation search of the RC trim code, a verify step, and the integrator resets.
// After reset the code is 8 and both integrators are held in reset until a code is applied, either by
// a search (trim high) or by loading a stored code (load high with trim low). With trim and load both
// high at the release of rst_n the stored code is loaded and only verified, which screens a part again
// at another temperature. While converting after a load, done is low, so a rising trim (with or without
// load) starts a new search at once, without a reset, and replaces the loaded code.
// Each search step sets
// its trial bit, resets C1 for 4 cycles, releases it and reads at the 17th rising edge after release
// the top comparator's decision of the 16th, MSB first. The verify step then integrates once more at
// the final code with the half step in, and passes when the decisions of the 15th and 17th edges say
// that integrator 1 crossed 3 delta between them. That bounds the RC to about 6 % of the search's own
// target, which screens for a code at the end of its range and for gross faults, not for the trim error.
`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       load,
    input  logic [3:0] code_in,
    input  logic       comp_top,
    output logic [3:0] code,
    output logic       search,
    output logic       measure,
    output logic       rst_int1,
    output logic       rst_int2,
    output logic       dac_en,
    output logic       done,
    output logic       pass
);

  localparam logic [3:0] CODE_RESET = 4'd8;
  localparam int RESET_CYCLES = 4;
  localparam int READ_EDGE = RESET_CYCLES + 17;  // 21 edges per bit, 84 for the code
  localparam int EARLY_EDGE = RESET_CYCLES + 16;  // decision of the 15th edge after release
  localparam int LATE_EDGE = RESET_CYCLES + 18;  // decision of the 17th

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    VERIFY,
    HOLD,
    CONVERT
  } state_t;

  state_t state;
  logic [4:0] count;
  logic [1:0] bit_index;
  logic early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      code      <= CODE_RESET;
      count     <= '0;
      bit_index <= 2'd3;
      done      <= 1'b0;
      pass      <= 1'b0;
      early     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          count <= '0;
          if (trim && load) begin
            state <= VERIFY;
            code  <= code_in;
            done  <= 1'b0;
            pass  <= 1'b0;
          end else if (trim) begin
            state     <= SEARCH;
            bit_index <= 2'd3;
            code      <= 4'b1000;
            done      <= 1'b0;
            pass      <= 1'b0;
          end else if (load) begin
            state <= HOLD;
            code  <= code_in;
          end
        end

        SEARCH: begin
          if (count == 5'(READ_EDGE - 1)) begin
            count <= '0;
            // high means RC too small, so keep the bit
            if (!comp_top) code[bit_index] <= 1'b0;
            if (bit_index == 2'd0) begin
              state <= VERIFY;
            end else begin
              bit_index <= bit_index - 2'd1;
              code[bit_index-2'd1] <= 1'b1;
            end
          end else begin
            count <= count + 5'd1;
          end
        end

        VERIFY: begin
          if (count == 5'(EARLY_EDGE - 1)) early <= comp_top;
          if (count == 5'(LATE_EDGE - 1)) begin
            count <= '0;
            state <= HOLD;
            done  <= 1'b1;
            // below 3 delta at the 15th edge and above it at the 17th
            pass  <= !early && comp_top;
          end else begin
            count <= count + 5'd1;
          end
        end

        HOLD: begin
          if (count == 5'(RESET_CYCLES - 1)) begin
            count <= '0;
            state <= CONVERT;
          end else begin
            count <= count + 5'd1;
          end
        end

        CONVERT: begin
          count <= '0;
          if (trim && !done) begin
            state     <= SEARCH;
            bit_index <= 2'd3;
            code      <= 4'b1000;
            pass      <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // registered outputs would add a cycle; these decode state and count only
  always_comb begin
    search   = (state == SEARCH);
    measure  = (state == SEARCH) || (state == VERIFY);
    rst_int1 = (state == IDLE) || (state == HOLD) ||
               (((state == SEARCH) || (state == VERIFY)) && (count < 5'(RESET_CYCLES)));
    rst_int2 = (state != CONVERT);
    // The DACs stay off in HOLD: integrator 2 in reset is a resistive amplifier, and DAC2's current
    // through its reset resistor would leave C2 charged at the release.
    dac_en   = (state == CONVERT);
  end

endmodule
