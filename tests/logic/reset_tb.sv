`timescale 1ns / 1ps

module reset_tb;

  localparam int HOLD = 128;
  localparam int CASES = 6;
  localparam real PERIOD = 1000.0;
  localparam int SCAN_CLOCKS = 2 + 64 * HOLD + 20;

  // every input is X until its case drives it, as at power-up
  logic [CASES-1:0] clk;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] test_mode;
  logic [5:0]       code_in [CASES];
  logic [5:0]       code [CASES];
  logic [CASES-1:0] test_en;
  logic [CASES-1:0] strobe;
  logic [CASES-1:0] done;

  // case 5 starts in reset and normal mode with no event at time zero
  logic quiet_rst_n = 1'b0;
  logic quiet_test_mode = 1'b0;
  logic quiet_clk = 1'b0;
  logic [5:0] quiet_code_in = 6'd17;

  int unknown_outputs = 0;
  int samples = 0;

  for (genvar index = 0; index < CASES - 1; index++) begin : duts
    nikgam_seq dut (
      .clk(clk[index]), .rst_n(rst_n[index]), .test_mode(test_mode[index]),
      .code_in(code_in[index]), .code(code[index]), .test_en(test_en[index]),
      .strobe(strobe[index]), .done(done[index])
    );
  end

  nikgam_seq quiet_dut (
    .clk(quiet_clk), .rst_n(quiet_rst_n), .test_mode(quiet_test_mode),
    .code_in(quiet_code_in), .code(code[CASES-1]), .test_en(test_en[CASES-1]),
    .strobe(strobe[CASES-1]), .done(done[CASES-1])
  );

  task automatic sample(input int index, input string label);
    samples++;
    if ($isunknown(code[index])) note(index, label, "code");
    if ($isunknown(test_en[index])) note(index, label, "test_en");
    if ($isunknown(strobe[index])) note(index, label, "strobe");
    if ($isunknown(done[index])) note(index, label, "done");
  endtask

  task automatic note(input int index, input string label, input string output_name);
    unknown_outputs++;
    if (unknown_outputs <= 20)
      $display("unknown %s in case %0d, %s, at %0t", output_name, index, label, $time);
  endtask

  // clocks of a case, sampling a quarter period after every rising edge
  task automatic clock(input int index, input int count, input string label);
    repeat (count) begin
      #(PERIOD / 2) clk[index] = 1'b1;
      #(PERIOD / 4) sample(index, label);
      #(PERIOD / 4) clk[index] = 1'b0;
    end
  endtask

  task automatic settle(input int index, input string label);
    #(PERIOD / 3) sample(index, label);
  endtask

  // reset in normal mode, clock stopped
  initial begin
    #100;
    clk[0] = 1'b0;
    code_in[0] = 6'd42;
    test_mode[0] = 1'b0;
    rst_n[0] = 1'b0;
    settle(0, "in reset");
    rst_n[0] = 1'b1;
    settle(0, "after reset");
    for (int value = 0; value < 64; value++) begin
      code_in[0] = value;
      settle(0, "code_in swept");
    end
  end

  // reset in normal mode, clock running
  initial begin
    #100;
    clk[1] = 1'b0;
    code_in[1] = 6'd5;
    test_mode[1] = 1'b0;
    rst_n[1] = 1'b0;
    clock(1, 3, "in reset");
    rst_n[1] = 1'b1;
    clock(1, 20, "after reset");
  end

  // reset in test mode, clock stopped
  initial begin
    #100;
    clk[2] = 1'b0;
    code_in[2] = 6'd60;
    test_mode[2] = 1'b1;
    rst_n[2] = 1'b0;
    settle(2, "in reset");
    rst_n[2] = 1'b1;
    settle(2, "after reset");
    test_mode[2] = 1'b0;
    settle(2, "test_mode lowered");
  end

  // reset in test mode, clock running through a whole scan
  initial begin
    #100;
    clk[3] = 1'b0;
    code_in[3] = 6'd33;
    test_mode[3] = 1'b1;
    rst_n[3] = 1'b0;
    clock(3, 3, "in reset");
    rst_n[3] = 1'b1;
    clock(3, SCAN_CLOCKS, "scan after reset");
    test_mode[3] = 1'b0;
    settle(3, "test_mode lowered");
  end

  // reset in normal mode, test_mode raised with the clock stopped, then clocked
  initial begin
    #100;
    clk[4] = 1'b0;
    code_in[4] = 6'd0;
    test_mode[4] = 1'b0;
    rst_n[4] = 1'b0;
    settle(4, "in reset");
    test_mode[4] = 1'b1;
    settle(4, "test_mode raised in reset");
    rst_n[4] = 1'b1;
    settle(4, "after reset");
    clock(4, 2 * HOLD, "scan after reset");
  end

  // reset already asserted at time zero, released in normal mode, then test mode
  initial begin
    #100;
    settle(5, "in reset");
    quiet_rst_n = 1'b1;
    settle(5, "after reset");
    quiet_test_mode = 1'b1;
    settle(5, "test_mode raised");
    repeat (2 * HOLD) begin
      #(PERIOD / 2) quiet_clk = 1'b1;
      #(PERIOD / 4) sample(5, "scan after reset");
      #(PERIOD / 4) quiet_clk = 1'b0;
    end
  end

  initial begin
    #(PERIOD * (SCAN_CLOCKS + 100));
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
