`timescale 1ns / 1ps

module nikgam_seq #(
  parameter int HOLD = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic [5:0] code_in,
  output logic [5:0] code,
  output logic       test_en,
  output logic       strobe,
  output logic       done
);

  localparam int COUNT_WIDTH = (HOLD > 1) ? $clog2(HOLD) : 1;

  logic [1:0]             sync;
  logic [5:0]             index;
  logic [COUNT_WIDTH-1:0] count;
  logic                   running;
  logic [5:0]             scan_code;
  logic [5:0]             next_index;

  // test_mode low clears every register at once and release waits for the clock,
  // so a stopped clock or a dip shorter than a clock still restarts the scan at code 0.
  // always_comb, not a continuous assignment, gives a clear that is already asserted at
  // time zero an edge in simulation, which an asynchronous clear needs to take effect
  logic clear_n;
  always_comb clear_n = rst_n & test_mode;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sync   <= 2'b00;
      index  <= 6'd0;
      scan_code <= 6'd0;
      count  <= '0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};

      if (!sync[1]) begin
        strobe <= sync[0];
      end else if (!done) begin
        if (count == COUNT_WIDTH'(HOLD - 1)) begin
          count <= '0;
          if (index == 6'd63) begin
            done   <= 1'b1;
            strobe <= 1'b0;
          end else begin
            index  <= next_index;
            scan_code <= scan_order(next_index);
            strobe <= 1'b1;
          end
        end else begin
          count  <= count + 1'b1;
          strobe <= 1'b0;
        end
      end else begin
        strobe <= 1'b0;
      end
    end
  end

  // even steps count up from 0, odd steps count down from 63
  function automatic logic [5:0] scan_order(input logic [5:0] step);
    return {step[0], step[5:1] ^ {5{step[0]}}};
  endfunction

  // the code is loaded into its own flops with the index, so no scan step passes
  // the adder's and the xor's transient codes on to the level shifters
  assign next_index = index + 6'd1;

  // output path is gates only, so test_mode low passes code_in before reset and with no clock
  assign running = test_mode & sync[1];
  assign test_en = running;
  assign code    = running ? scan_code : code_in;

endmodule
