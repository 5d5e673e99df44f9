// ----------------------------------------------------------------------------
// gondo_band_counter.sv : Gray-coded divided-clock counter
// ----------------------------------------------------------------------------

module gondo_band_counter #(
  parameter int WIDTH = 11
) (
  input  logic             div_clk,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count        // ref_clk domain, free running
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_synchronised;

  // Divided-clock domain
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Only one bit of gray changes an edge, so each synchronised word is a
  // count that really occurred, one edge either way.
  gondo_synchroniser #(.WIDTH(WIDTH)) synchroniser (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .in    (gray),
    .out   (gray_synchronised)
  );

  // Gray to binary
  always_comb begin
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      count[bit_index] = ^(gray_synchronised >> bit_index);
  end

endmodule
