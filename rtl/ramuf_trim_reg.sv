// ============================================================================
// ramuf_trim_reg.sv    Trim code register for the TRIM pins
// ============================================================================

module ramuf_trim_reg (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [4:0] code_in,
  input  logic       lock,
  output logic [4:0] trim,
  output logic       locked
);

  localparam logic [4:0] RESET_CODE = 5'd16;

  // Reset synchroniser
  logic [1:0] reset_stages;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_stages <= 2'b00;
    else        reset_stages <= {reset_stages[0], 1'b1};
  end

  assign reset_sync_n = reset_stages[1];

  // Code and lock
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      trim   <= RESET_CODE;
      locked <= 1'b0;
    end else if (wr && !locked) begin
      trim   <= code_in;
      locked <= lock;
    end
  end

endmodule
