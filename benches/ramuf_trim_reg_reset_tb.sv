// ============================================================================
// ramuf_trim_reg_reset_tb.sv    Trim register outputs known after reset
// ============================================================================
`timescale 1ns / 1ps

module ramuf_trim_reg_reset_tb;

  localparam real PERIOD_NS     = 20.0;
  localparam int  RESET_CYCLES  = 4;
  localparam int  SETTLE_CYCLES = 4;

  // Inputs start unknown
  // Only the clock runs from time zero. The non-volatile memory and its
  // controller are still in reset, so the code and lock lines float and the
  // write strobe is unknown until the controller drives it low.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       wr;
  logic [4:0] code_in;
  logic       lock;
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

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < 5; i++)
      if ($isunknown(trim[i])) count++;
    if ($isunknown(locked)) count++;
    return count;
  endfunction

  int unknown_at_start;
  int unknown_in_reset;
  int unknown_outputs;

  initial begin
    code_in = 5'bz;
    lock    = 1'bz;

    // Probe check
    // The outputs hold no value before the first reset, so a probe that
    // cannot see X would show up here.
    #1;
    unknown_at_start = unknown_bits();
    if (unknown_at_start == 0)
      $fatal(1, "the outputs are known before any reset, so the X probe proves nothing");

    // Reset with the inputs unknown
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #2;
    unknown_in_reset = unknown_bits();

    // Release, strobe low, code and lock still floating
    @(negedge clk);
    wr    = 1'b0;
    rst_n = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    #2;
    unknown_outputs = unknown_bits();

    $display("unknown_at_start = %0d", unknown_at_start);
    $display("unknown_in_reset = %0d", unknown_in_reset);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
