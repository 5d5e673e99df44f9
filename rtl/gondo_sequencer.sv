// ----------------------------------------------------------------------------
// gondo_sequencer.sv : start-up, preset hold and tracking
// ----------------------------------------------------------------------------

module gondo_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        track_enable,
  input  logic        keep_bypass,
  input  logic [15:0] bias_cycles,
  input  logic [15:0] hold_cycles,
  output logic [2:0]  state,
  output logic        dco_enable,
  output logic        bypass,
  output logic        preset_load,
  output logic        dither_enable,
  output logic        filter_enable
);

  typedef enum logic [2:0] {
    IDLE  = 3'd0,
    BIAS  = 3'd1,
    HOLD  = 3'd2,
    TRACK = 3'd3
  } state_t;

  state_t       current;
  logic [15:0]  count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current <= IDLE;
      count   <= '0;
    end else if (!run) begin
      current <= IDLE;
      count   <= '0;
    end else begin
      case (current)
        IDLE: begin
          current <= BIAS;
          count   <= '0;
        end
        BIAS: begin
          if (count >= bias_cycles) begin
            current <= HOLD;
            count   <= '0;
          end else begin
            count <= count + 16'd1;
          end
        end
        HOLD: begin
          if (count >= hold_cycles && track_enable) begin
            current <= TRACK;
            count   <= '0;
          end else if (count != 16'hffff) begin
            count <= count + 16'd1;
          end
        end
        TRACK:   current <= TRACK;
        default: current <= IDLE;
      endcase
    end
  end

  assign state         = current;
  assign dco_enable    = current != IDLE;
  assign bypass        = current == BIAS || (keep_bypass && current != IDLE);
  assign preset_load   = current == BIAS;
  assign dither_enable = current == HOLD || current == TRACK;
  assign filter_enable = current == TRACK;

endmodule
