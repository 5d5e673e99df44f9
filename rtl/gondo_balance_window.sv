// ----------------------------------------------------------------------------
// gondo_balance_window.sv : decision balance for gear exit and lock
// ----------------------------------------------------------------------------

module gondo_balance_window (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic decision_valid,
  input  logic early,
  input  logic slip,
  input  logic long_window,      // 256 decisions for lock, else 32 for a gear
  output logic pass
);

  logic [7:0]        position;
  logic signed [8:0] half_sum;
  logic signed [8:0] sum_next;
  logic signed [8:0] limit;
  logic              first_balanced;
  logic              slip_in_window;
  logic              last_of_half;
  logic              second_half;
  logic              balanced;

  // Window geometry
  assign last_of_half = long_window ? position[6:0] == 7'd127 : position[3:0] == 4'd15;
  assign second_half  = long_window ? position[7] : position[4];
  assign limit        = long_window ? 9'sd8 : 9'sd4;

  // Each half is judged on its own, because a single zero crossing leaves a
  // whole window balanced while the integral is still far off.
  assign sum_next = half_sum + (early ? 9'sd1 : -9'sd1);
  assign balanced = sum_next <= limit && sum_next >= -limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position       <= '0;
      half_sum       <= '0;
      first_balanced <= 1'b0;
      slip_in_window <= 1'b0;
    end else if (clear) begin
      position       <= '0;
      half_sum       <= '0;
      first_balanced <= 1'b0;
      slip_in_window <= 1'b0;
    end else if (decision_valid) begin
      if (last_of_half && second_half) begin
        position       <= '0;
        slip_in_window <= 1'b0;
      end else begin
        position       <= position + 8'd1;
        slip_in_window <= slip_in_window || slip;
      end

      if (last_of_half) begin
        half_sum <= '0;
        if (!second_half)
          first_balanced <= balanced;
      end else begin
        half_sum <= sum_next;
      end
    end
  end

  assign pass = decision_valid && last_of_half && second_half && first_balanced
              && balanced && !slip_in_window && !slip;

endmodule
