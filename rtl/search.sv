// ============================================================================
// search.sv  successive-approximation search of the dropper and raise codes
// ============================================================================

module search (
  input  logic       clk,
  input  logic       resetn,
  input  logic       searchstart,
  input  logic       flag_low,
  input  logic       flag_high,
  input  logic [3:0] fuse,
  input  logic [3:0] fuse_raise,
  output logic       select,
  output logic       own,
  output logic [3:0] code,
  output logic [3:0] raise_code,
  output logic       done
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    ARM     = 3'd1,
    HOP     = 3'd2,
    RAISE   = 3'd3,
    LOWER   = 3'd4,
    RELEASE = 3'd5
  } state_t;

  logic [1:0] reset_sync;
  logic       resetn_synced;
  logic [1:0] start_sync;
  logic       start_low;
  logic       start_rise;
  state_t     state;
  logic [3:0] kept;
  logic [3:0] probe;
  logic [3:0] raise_kept;
  logic [3:0] raise_probe;
  logic       hop;
  logic       searched;
  logic       raising;
  logic       drop_passed;
  logic       raise_passed;
  logic       drop_verified;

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
  // select edge of this block and settle about 950 ns before the edge that
  // captures them, so they are constrained as timed inputs.
  //
  // A verification repeats the last trial its phase kept, so it ignores the
  // flag that kept the trial and checks only the other one. A landing a
  // fraction of a millivolt from the keeping flag then cannot fail a code
  // the phase has just accepted. With no trial kept, the verification is the
  // first hop at its code and must clear both flags.
  always_ff @(posedge clk or negedge resetn_synced) begin
    if (!resetn_synced) begin
      start_low     <= 1'b0;
      state         <= IDLE;
      kept          <= 4'b0000;
      probe         <= 4'b0000;
      raise_kept    <= 4'b0000;
      raise_probe   <= 4'b0000;
      hop           <= 1'b0;
      own           <= 1'b0;
      done          <= 1'b0;
      searched      <= 1'b0;
      raising       <= 1'b0;
      drop_passed   <= 1'b0;
      raise_passed  <= 1'b0;
      drop_verified <= 1'b0;
    end else begin
      start_low <= (state == IDLE) & start_sync[1];

      case (state)
        IDLE:
          if (start_rise) begin
            own           <= 1'b1;
            done          <= 1'b0;
            searched      <= 1'b1;
            raising       <= 1'b0;
            kept          <= 4'b1111;
            probe         <= 4'b1000;
            raise_kept    <= 4'b0000;
            raise_probe   <= 4'b1000;
            drop_passed   <= 1'b0;
            raise_passed  <= 1'b0;
            drop_verified <= 1'b0;
            state         <= ARM;
          end

        // dropper phase
        ARM: begin
          hop   <= 1'b1;
          state <= HOP;
        end

        HOP:
          if (probe != 4'b0000) begin
            if (!flag_low) begin
              kept        <= kept & ~probe;
              drop_passed <= 1'b1;
            end
            probe <= probe >> 1;
            hop   <= 1'b0;
            state <= ARM;
          end else begin
            drop_verified <= ~flag_high & (drop_passed | ~flag_low);
            raising       <= 1'b1;
            hop           <= 1'b0;
            state         <= RAISE;
          end

        // raise phase, from the 0.9 V level the dropper verification left
        RAISE:
          if (raise_probe != 4'b0000) begin
            if (!flag_high) begin
              raise_kept   <= raise_kept | raise_probe;
              raise_passed <= 1'b1;
            end
            raise_probe <= raise_probe >> 1;
            hop         <= 1'b1;
            state       <= LOWER;
          end else begin
            done  <= drop_verified & ~flag_low & (raise_passed | ~flag_high);
            own   <= 1'b0;
            state <= RELEASE;
          end

        LOWER: begin
          hop   <= 1'b0;
          state <= RAISE;
        end

        // The select holds its level through the edge that drops own, so own
        // and select never change together and the multiplexer cannot glitch.
        RELEASE: begin
          hop   <= 1'b0;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign select     = ~hop;
  assign code       = searched ? (kept & ~probe) : fuse;
  assign raise_code = raising ? (raise_kept | raise_probe) : fuse_raise;

endmodule
