// ============================================================================
// search.sv  successive-approximation search of the dropper code
// ============================================================================

module search (
  input  logic       clk,
  input  logic       resetn,
  input  logic       searchstart,
  input  logic       flag_low,
  input  logic       flag_high,
  input  logic [3:0] fuse,
  output logic       select,
  output logic       own,
  output logic [3:0] code,
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE    = 2'd0,
    ARM     = 2'd1,
    HOP     = 2'd2,
    RELEASE = 2'd3
  } state_t;

  logic [1:0] reset_sync;
  logic       resetn_synced;
  logic [1:0] start_sync;
  logic       start_low;
  logic       start_rise;
  state_t     state;
  logic [3:0] kept;
  logic [3:0] probe;
  logic       hop;
  logic       searched;

  // ==========================================================================
  // Reset release
  // ==========================================================================

  // Keep every reset value at zero. The Verilator model starts from zeros and
  // sees no reset edge when ResetN is already low at time zero.

  always_ff @(posedge clk or negedge resetn) begin
    if (!resetn)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign resetn_synced = reset_sync[1];

  // ==========================================================================
  // Search sequence
  // ==========================================================================

  // The SearchStart synchroniser holds the pin inverted, so its zero reset
  // value reads as high. It is cleared by ResetN itself rather than by the
  // synchronised reset, so a rise made after ResetN is released is caught even
  // while the rest of the logic is still held. A rise counts only after
  // SearchStart has been seen low at an idle clock, so a level held through
  // reset, or a rise while a search runs, starts nothing.
  always_ff @(posedge clk or negedge resetn) begin
    if (!resetn)
      start_sync <= 2'b00;
    else
      start_sync <= {start_sync[0], ~searchstart};
  end

  assign start_rise = ~start_sync[1] & start_low;

  // flag_low and flag_high are not synchronised. They are launched by the
  // falling select of this block and settle about 950 ns before the edge
  // that captures them, so they are constrained as timed inputs.
  always_ff @(posedge clk or negedge resetn_synced) begin
    if (!resetn_synced) begin
      start_low  <= 1'b0;
      state      <= IDLE;
      kept       <= 4'b0000;
      probe      <= 4'b0000;
      hop        <= 1'b0;
      own        <= 1'b0;
      done       <= 1'b0;
      searched   <= 1'b0;
    end else begin
      start_low  <= (state == IDLE) & start_sync[1];

      case (state)
        IDLE:
          if (start_rise) begin
            own      <= 1'b1;
            done     <= 1'b0;
            searched <= 1'b1;
            kept     <= 4'b1111;
            probe    <= 4'b1000;
            state    <= ARM;
          end

        ARM: begin
          hop   <= 1'b1;
          state <= HOP;
        end

        HOP:
          if (probe != 4'b0000) begin
            if (!flag_low)
              kept <= kept & ~probe;
            probe <= probe >> 1;
            hop   <= 1'b0;
            state <= ARM;
          end else begin
            done  <= ~flag_low & ~flag_high;
            own   <= 1'b0;
            state <= RELEASE;
          end

        // The select stays low through the edge that drops own, so own and
        // select never change together and the select multiplexer cannot glitch.
        RELEASE: begin
          hop   <= 1'b0;
          state <= IDLE;
        end
      endcase
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign select = ~hop;
  assign code   = searched ? (kept & ~probe) : fuse;

endmodule
