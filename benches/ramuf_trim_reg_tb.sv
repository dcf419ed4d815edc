// ============================================================================
// ramuf_trim_reg_tb.sv    Trim register against a reference model
// ============================================================================
`timescale 1ns / 1ps

module ramuf_trim_reg_tb;

  localparam real PERIOD_NS       = 20.0;
  localparam int  CYCLES_PER_SEED = 4000;
  localparam int  SHOWN_FAILURES  = 10;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b1;
  logic       wr      = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       lock    = 1'b0;
  logic [4:0] trim;
  logic       locked;

  ramuf_trim_reg dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .wr      (wr),
    .code_in (code_in),
    .lock    (lock),
    .trim    (trim),
    .locked  (locked)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Reference model
  // The model leaves reset on the third rising edge after rst_n rises, as the
  // two synchroniser stages must fill before the register sees the release.
  logic [4:0] model_trim;
  logic       model_locked;
  int         edges_since_release;
  int         resets         = 0;
  int         loads          = 0;
  int         locks          = 0;
  int         ignored_writes = 0;

  function automatic void model_reset();
    model_trim          = 5'd16;
    model_locked        = 1'b0;
    edges_since_release = 0;
    resets++;
  endfunction

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (edges_since_release < 2)
        edges_since_release++;
      else if (wr && model_locked)
        ignored_writes++;
      else if (wr) begin
        model_trim = code_in;
        loads++;
        if (lock) begin
          model_locked = 1'b1;
          locks++;
        end
      end
    end
  end

  // Comparison
  int  failures     = 0;
  int  cycles       = 0;
  bit  cycle_failed = 1'b0;

  function automatic void compare(string where);
    if (trim !== model_trim || locked !== model_locked) begin
      if (!cycle_failed && failures < SHOWN_FAILURES)
        $display("mismatch at %0d ns (%s): trim %b locked %b, model %b %b",
                 $time, where, trim, locked, model_trim, model_locked);
      cycle_failed = 1'b1;
    end
  endfunction

  function automatic void expect_state(string where, logic [4:0] code, logic is_locked);
    if (model_trim !== code || model_locked !== is_locked)
      $fatal(1, "directed case %s: model gives %0d %b, expected %0d %b",
             where, model_trim, model_locked, code, is_locked);
    compare(where);
  endfunction

  function automatic void close_cycle();
    cycles++;
    if (cycle_failed) failures++;
    cycle_failed = 1'b0;
  endfunction

  // One clock cycle with its inputs set up at the falling edge
  // A reset is asserted between the falling and the rising edge, so the
  // outputs must fall without a clock; a release lands on the falling edge.
  task cycle(input logic       next_wr,
             input logic [4:0] next_code,
             input logic       next_lock,
             input int         assert_after_ns,
             input bit         release_first);
    @(negedge clk);
    wr      = next_wr;
    code_in = next_code;
    lock    = next_lock;
    if (release_first) rst_n = 1'b1;

    if (assert_after_ns > 0) begin
      #(assert_after_ns);
      rst_n = 1'b0;
      model_reset();
      #1;
      compare("reset assertion");
    end

    @(posedge clk);
    #2;
    compare("after edge");
    close_cycle();
  endtask

  task step(input logic next_wr, input logic [4:0] next_code, input logic next_lock);
    cycle(next_wr, next_code, next_lock, 0, 1'b0);
  endtask

  task step_asserting_reset(input int after_ns,
                            input logic next_wr, input logic [4:0] next_code, input logic next_lock);
    cycle(next_wr, next_code, next_lock, after_ns, 1'b0);
  endtask

  task step_releasing_reset(input logic next_wr, input logic [4:0] next_code, input logic next_lock);
    cycle(next_wr, next_code, next_lock, 0, 1'b1);
  endtask

  // Directed case
  task directed_case();
    step_asserting_reset(3, 1'b1, 5'd9, 1'b1);
    expect_state("first reset", 5'd16, 1'b0);
    step_releasing_reset(1'b1, 5'd7, 1'b1);
    step(1'b1, 5'd7, 1'b1);
    expect_state("writes while the release settles", 5'd16, 1'b0);
    step(1'b1, 5'd12, 1'b0);
    expect_state("write", 5'd12, 1'b0);
    step(1'b1, 5'd5, 1'b1);
    expect_state("write and lock", 5'd5, 1'b1);
    step(1'b1, 5'd27, 1'b0);
    expect_state("write once locked", 5'd5, 1'b1);
    step(1'b1, 5'd30, 1'b1);
    expect_state("write and lock once locked", 5'd5, 1'b1);
    step_asserting_reset(6, 1'b0, 5'd0, 1'b0);
    step(1'b1, 5'd21, 1'b0);
    expect_state("second reset", 5'd16, 1'b0);
    step_releasing_reset(1'b0, 5'd0, 1'b0);
    step(1'b0, 5'd0, 1'b0);
    step(1'b1, 5'd12, 1'b1);
    expect_state("reload and lock", 5'd12, 1'b1);
    step(1'b1, 5'd3, 1'b0);
    expect_state("write after reload", 5'd12, 1'b1);
  endtask

  // Random sequence
  // Resets are rare and locks sparse, so that long unlocked and locked
  // stretches both occur between resets.
  task random_sequence(input int seed);
    int state;
    int held;

    state = seed;
    step_asserting_reset(4, 1'b0, 5'd0, 1'b0);
    step_releasing_reset(1'b0, 5'd0, 1'b0);

    for (int i = 0; i < CYCLES_PER_SEED; i++) begin
      if ($unsigned($random(state)) % 1000 < 6) begin
        step_asserting_reset(1 + $unsigned($random(state)) % 8,
                             $random(state), $random(state), $random(state));
        held = $unsigned($random(state)) % 4;
        repeat (held) step($random(state), $random(state), $random(state));
        step_releasing_reset($random(state), $random(state), $random(state));
      end else begin
        step(($unsigned($random(state)) % 100) < 35,
             $random(state),
             ($unsigned($random(state)) % 100) < 8);
      end
    end
  endtask

  // Run
  initial begin
    directed_case();
    random_sequence(32'd20513);
    random_sequence(32'd7741);
    random_sequence(32'd196_233);

    $display("cycles = %0d", cycles);
    $display("resets = %0d", resets);
    $display("loads = %0d", loads);
    $display("locks = %0d", locks);
    $display("ignored_writes = %0d", ignored_writes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
