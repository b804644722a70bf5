`timescale 1ns / 1ps

module seq_tb;

  localparam int HOLD = 128;
  localparam int CODES = 64;
  localparam real PERIOD = 1000.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_mode = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       test_en;
  logic       strobe;
  logic       done;

  int failures = 0;
  int checks = 0;

  nikgam_seq dut (
    .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .code_in(code_in),
    .code(code), .test_en(test_en), .strobe(strobe), .done(done)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // reference model
  // edges counts rising clock edges seen with rst_n and test_mode both high since the last
  // clear; known stays low until the first clear, while the registers may still be X
  int  scan_order[CODES];
  int  edges = 0;
  bit  known = 1'b0;

  initial
    for (int k = 0; k < CODES / 2; k++) begin
      scan_order[2 * k] = k;
      scan_order[2 * k + 1] = CODES - 1 - k;
    end

  always @(negedge rst_n or negedge test_mode) begin
    edges = 0;
    known = 1'b1;
  end

  always @(posedge clk)
    if (!rst_n || !test_mode) begin
      edges = 0;
      known = 1'b1;
    end else if (known && edges < 1000000) begin
      edges = edges + 1;
    end

  function automatic bit model_running();
    return test_mode && known && edges >= 2;
  endfunction

  function automatic int model_position();
    return edges - 2;
  endfunction

  task automatic expect_outputs(input string label);
    logic [5:0] want_code;
    logic       want_test_en, want_strobe, want_done;
    int         position;
    bit         check_registers;

    check_registers = known;
    if (model_running()) begin
      position = model_position();
      if (position < CODES * HOLD) begin
        want_code = scan_order[position / HOLD];
        want_strobe = (position % HOLD) == 0;
        want_done = 1'b0;
      end else begin
        want_code = scan_order[CODES - 1];
        want_strobe = 1'b0;
        want_done = 1'b1;
      end
      want_test_en = 1'b1;
    end else if (!test_mode || known) begin
      want_code = code_in;
      want_test_en = 1'b0;
      want_strobe = 1'b0;
      want_done = 1'b0;
    end else begin
      // test mode before the first reset: nothing is defined
      return;
    end

    checks++;
    if (code !== want_code || test_en !== want_test_en
        || (check_registers && (strobe !== want_strobe || done !== want_done))) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0t: code %0d (%0d) test_en %b (%b) strobe %b (%b) done %b (%b)",
                 label, $time, code, want_code, test_en, want_test_en,
                 strobe, want_strobe, done, want_done);
    end
  endtask

  // sampled a quarter period after every rising edge
  bit sampling = 1'b1;
  always @(posedge clk) begin
    #(PERIOD / 4);
    if (sampling) expect_outputs("clocked");
  end

  task automatic run_clocks(input int count);
    clock_on = 1'b1;
    repeat (count) @(posedge clk);
    #(PERIOD / 4 + 1);
  endtask

  task automatic stop_clock();
    // the clock stops low, after its falling edge
    if (clock_on) begin
      @(negedge clk);
      clock_on = 1'b0;
    end
    #(PERIOD);
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    #(PERIOD / 3);
    expect_outputs("in reset");
    rst_n = 1'b1;
    #(PERIOD / 3);
  endtask

  // explicit scan record, judged against the code order from the architecture
  int strobe_codes[$];
  int hold_lengths[$];
  int done_at_clock;

  task automatic record_scan(input int clocks);
    int held;
    strobe_codes.delete();
    hold_lengths.delete();
    done_at_clock = -1;
    held = 0;
    clock_on = 1'b1;
    for (int n = 0; n < clocks; n++) begin
      @(posedge clk);
      #(PERIOD / 4 + 1);
      if (strobe === 1'b1) begin
        if (strobe_codes.size() > 0) hold_lengths.push_back(held);
        strobe_codes.push_back(code);
        held = 0;
      end
      if (done === 1'b1 && done_at_clock < 0) begin
        hold_lengths.push_back(held);
        done_at_clock = n;
      end
      held++;
    end
  endtask

  task automatic judge_scan(input string label);
    int expected;
    if (strobe_codes.size() != CODES) begin
      failures++;
      $display("mismatch %s: %0d strobes, %0d expected", label, strobe_codes.size(), CODES);
    end
    foreach (strobe_codes[n]) begin
      expected = (n % 2 == 0) ? n / 2 : CODES - 1 - (n - 1) / 2;
      if (n < CODES && strobe_codes[n] != expected) begin
        failures++;
        $display("mismatch %s: strobe %0d on code %0d, %0d expected", label, n, strobe_codes[n], expected);
      end
    end
    foreach (hold_lengths[n])
      if (hold_lengths[n] != HOLD) begin
        failures++;
        $display("mismatch %s: step %0d held %0d clocks", label, n, hold_lengths[n]);
      end
    if (done_at_clock < 0) begin
      failures++;
      $display("mismatch %s: done never rose", label);
    end
  endtask

  // first strobed code after a retest, and how many clocks after test_mode rose
  task automatic expect_restart(input string label);
    int n;
    clock_on = 1'b1;
    for (n = 0; n < 8; n++) begin
      @(posedge clk);
      #(PERIOD / 4 + 1);
      if (strobe === 1'b1) break;
    end
    if (n == 8 || code !== 6'd0 || done !== 1'b0 || test_en !== 1'b1) begin
      failures++;
      $display("mismatch %s: no strobe on code 0 within 8 clocks (code %0d done %b)", label, code, done);
    end
  endtask

  // a hung bench must not pass
  initial begin
    #(PERIOD * 100000);
    $display("bench timed out");
    $fatal(1);
  end

  initial begin
    // normal mode before any reset, clock stopped
    for (int value = 0; value < CODES; value++) begin
      code_in = value;
      #10;
      expect_outputs("before reset");
    end

    // normal mode after reset, clock stopped, then running
    reset_pulse();
    for (int value = CODES - 1; value >= 0; value--) begin
      code_in = value;
      #10;
      expect_outputs("clock stopped");
    end
    code_in = 6'd45;
    run_clocks(20);
    for (int value = 0; value < CODES; value += 7) begin
      code_in = value;
      run_clocks(1);
    end

    // whole scan
    code_in = 6'd9;
    test_mode = 1'b1;
    record_scan(2 + CODES * HOLD + 40);
    judge_scan("whole scan");
    test_mode = 1'b0;
    #10;
    expect_outputs("after scan");
    run_clocks(5);

    // retest after done, clock stopped 0, 1 or 2 edges after test_mode falls
    for (int stop = 0; stop <= 2; stop++) begin
      test_mode = 1'b1;
      run_clocks(2 + CODES * HOLD + 3);
      if (done !== 1'b1) begin
        failures++;
        $display("mismatch done before retest %0d", stop);
      end
      stop_clock();
      #(PERIOD / 3) test_mode = 1'b0;
      #10 expect_outputs("test_mode low, clock stopped");
      if (stop > 0) run_clocks(stop);
      stop_clock();
      code_in = 6'd50;
      #10 expect_outputs("stopped after done");
      test_mode = 1'b1;
      #(PERIOD * 3);
      expect_outputs("test_mode high, clock stopped");
      expect_restart($sformatf("retest after done, %0d edges", stop));
      test_mode = 1'b0;
      run_clocks(3);
    end

    // retest from mid-scan at index 20
    for (int stop = 0; stop <= 2; stop++) begin
      test_mode = 1'b1;
      run_clocks(2 + 20 * HOLD + HOLD / 2);
      stop_clock();
      test_mode = 1'b0;
      if (stop > 0) run_clocks(stop);
      stop_clock();
      #10 expect_outputs("stopped mid-scan");
      test_mode = 1'b1;
      expect_restart($sformatf("retest from index 20, %0d edges", stop));
      test_mode = 1'b0;
      run_clocks(3);
    end

    // test_mode dip shorter than a clock, clock running
    test_mode = 1'b1;
    run_clocks(2 + 20 * HOLD + 5);
    @(negedge clk);
    #(PERIOD / 8) test_mode = 1'b0;
    #(PERIOD / 4) test_mode = 1'b1;
    expect_restart("sub-clock dip mid-scan");
    run_clocks(HOLD * 3);

    // dip after done, then a whole scan again
    run_clocks(CODES * HOLD);
    @(posedge clk);
    #(PERIOD / 8) test_mode = 1'b0;
    #(PERIOD / 4) test_mode = 1'b1;
    record_scan(2 + CODES * HOLD + 10);
    judge_scan("whole scan after a dip");

    // reset in the middle of a scan
    run_clocks(10);
    test_mode = 1'b0;
    run_clocks(2);
    test_mode = 1'b1;
    run_clocks(2 + 7 * HOLD);
    reset_pulse();
    expect_restart("reset mid-scan");

    // test_mode held while reset is asserted
    rst_n = 1'b0;
    run_clocks(6);
    rst_n = 1'b1;
    expect_restart("release of reset in test mode");
    test_mode = 1'b0;
    run_clocks(4);

    sampling = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
