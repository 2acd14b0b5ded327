// Gate trainer.
// After one read with train high, it reads once at each gate position from 0 to 63, one read every 7 word
// clocks. The companion's sample of a read is judged while the next read is already out, and the scan stops
// at the first high sample that follows at least 8 lows in a row. Once every read in flight has returned its
// word, the gate is set 5 positions (2.5 UI) below that position, or a time-out is flagged.

module gate_trainer (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       sample,       // gate_sample after its synchroniser
  input  logic       idle,         // no read outstanding
  output logic       issue,
  output logic       active,
  output logic [5:0] position,
  output logic       done,
  output logic       found,
  output logic       timeout,
  output logic [5:0] first_high,
  output logic [5:0] trained,
  output logic [9:0] clocks
);

  localparam logic [5:0] BACKOFF     = 6'd5;
  localparam logic [2:0] LAST_SLOT   = 3'd6;
  localparam logic [6:0] LAST_READ   = 7'd64;
  localparam logic [3:0] LOWS_NEEDED = 4'd8;
  localparam logic [4:0] DRAIN_LIMIT = 5'd24;

  typedef enum logic [1:0] {IDLE, SCAN, DRAIN} state_t;

  state_t     state;
  logic [2:0] slot;
  logic [6:0] round;
  logic [3:0] lows;
  logic [4:0] drain;

  // Round 0 is the read with train high and round r the read at position r - 1. A read's command edge ends
  // slot 1 of its round, and its sample is judged at the end of slot 3 of the next round. The synchroniser
  // then shows gate_sample as it was at the next command edge, well after this read's gate opened and
  // 20 ns before the next one can open.
  assign issue   = state == SCAN && slot == 3'd0 && round <= LAST_READ;
  assign active  = state != IDLE;
  assign trained = first_high - BACKOFF;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      slot       <= '0;
      round      <= '0;
      lows       <= '0;
      drain      <= '0;
      position   <= '0;
      done       <= 1'b0;
      found      <= 1'b0;
      timeout    <= 1'b0;
      first_high <= '0;
      clocks     <= '0;
    end else if (clear) begin
      state    <= IDLE;
      done     <= 1'b0;
      found    <= 1'b0;
      timeout  <= 1'b0;
      position <= '0;
      clocks   <= '0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            state    <= SCAN;
            slot     <= '0;
            round    <= '0;
            lows     <= '0;
            found    <= 1'b0;
            timeout  <= 1'b0;
            position <= '0;
            clocks   <= '0;
          end

        SCAN: begin
          if (clocks != '1)
            clocks <= clocks + 10'd1;

          if (slot == LAST_SLOT) begin
            slot  <= '0;
            round <= round + 7'd1;
          end else
            slot <= slot + 3'd1;

          // position of this round's read, on the pins from its command edge
          if (slot == 3'd0 && round >= 7'd1 && round <= LAST_READ)
            position <= 6'(round - 7'd1);

          // judge the previous round's read
          if (slot == 3'd3 && round >= 7'd2) begin
            if (sample && lows >= LOWS_NEEDED) begin
              found      <= 1'b1;
              first_high <= 6'(round - 7'd2);
              state      <= DRAIN;
              drain      <= '0;
            end else if (round == LAST_READ + 7'd1) begin
              timeout <= 1'b1;
              state   <= DRAIN;
              drain   <= '0;
            end

            if (sample)
              lows <= '0;
            else if (lows != LOWS_NEEDED)
              lows <= lows + 4'd1;
          end
        end

        DRAIN: begin
          if (clocks != '1)
            clocks <= clocks + 10'd1;
          drain  <= drain + 5'd1;

          if (idle) begin
            state <= IDLE;
            done  <= 1'b1;
          end else if (drain == DRAIN_LIMIT) begin
            state   <= IDLE;
            done    <= 1'b1;
            timeout <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
