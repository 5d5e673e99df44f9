// ----------------------------------------------------------------------------
// gondo_slip_detector.sv : cycle slip from the quadrature divided phase
// ----------------------------------------------------------------------------

module gondo_slip_detector (
  input  logic clk,
  input  logic rst_n,
  input  logic div_q,
  input  logic div_reset,
  input  logic enable,
  output logic slip
);

  logic       sampled;
  logic       previous;
  logic [2:0] running_cycles;

  gondo_synchroniser #(.WIDTH(1)) synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .in    (div_q),
    .out   (sampled)
  );

  // The first samples after a divider release see div_q leave its reset
  // level, so the detector waits seven cycles before it arms.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous       <= 1'b0;
      running_cycles <= '0;
    end else begin
      previous <= sampled;
      if (div_reset)
        running_cycles <= '0;
      else if (running_cycles != 3'd7)
        running_cycles <= running_cycles + 3'd1;
    end
  end

  assign slip = enable && running_cycles == 3'd7 && sampled != previous;

endmodule
