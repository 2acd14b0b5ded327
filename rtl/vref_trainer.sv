// Vref trainer.
// With train low and every bit at its trained deskew code, it reads once at each Vref code from 0 to 63, one
// read every 7 word clocks, and judges each word as it returns while the next read is out. A code passes when
// every bit that has a deskew window reads the training pattern exactly. The trained code is the centre of
// the longest run of passing codes, and a byte with no passing code or a word that fails to return times out.

module vref_trainer (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       word_valid,
  input  logic [7:0] word_pass,    // each bit's word equals the training pattern
  input  logic [7:0] ignore,       // bits without a deskew window
  output logic       issue,
  output logic [5:0] code,
  output logic       done,
  output logic       timeout,
  output logic [5:0] first,
  output logic [5:0] last,
  output logic [5:0] trained
);

  localparam logic [2:0] LAST_SLOT   = 3'd6;
  localparam logic [5:0] LAST_ROUND  = 6'd63;
  localparam logic [6:0] READS       = 7'd64;
  localparam logic [4:0] DRAIN_LIMIT = 5'd24;

  typedef enum logic [1:0] {IDLE, SCAN, DRAIN, FINISH} state_t;

  state_t     state;
  logic [2:0] slot;
  logic [5:0] round;
  logic [6:0] judged;
  logic [4:0] drain;
  logic       pass, missing;
  logic [5:0] run_start, best_start;
  logic [6:0] run_length, best_length;

  // Round r reads at code r. Its word returns about 10 word clocks after the issue, in round r + 1, so at the
  // start of round r every word up to round r - 2 must be in. A missing word is caught there, before a later
  // word could be judged at its code, and the read of that round is not issued.
  assign missing = slot == 3'd0 && round >= 6'd2 && judged < 7'(round) - 7'd1;
  assign issue   = state == SCAN && slot == 3'd0 && !missing;
  assign code    = round;
  assign pass    = &(word_pass | ignore);
  assign trained = 6'(({1'b0, first} + {1'b0, last}) >> 1);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      slot        <= '0;
      round       <= '0;
      judged      <= '0;
      drain       <= '0;
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
      done        <= 1'b0;
      timeout     <= 1'b0;
      first       <= '0;
      last        <= '0;
    end else if (clear) begin
      state   <= IDLE;
      done    <= 1'b0;
      timeout <= 1'b0;
      first   <= '0;
      last    <= '0;
    end else begin
      done <= 1'b0;

      // running and longest run of passing codes
      if (state != IDLE && word_valid) begin
        judged <= judged + 7'd1;
        if (pass) begin
          if (run_length == '0)
            run_start <= judged[5:0];
          run_length <= run_length + 7'd1;
          if (run_length + 7'd1 > best_length) begin
            best_length <= run_length + 7'd1;
            best_start  <= run_length == '0 ? judged[5:0] : run_start;
          end
        end else
          run_length <= '0;
      end

      case (state)
        IDLE:
          if (start) begin
            state       <= SCAN;
            slot        <= '0;
            round       <= '0;
            judged      <= '0;
            run_length  <= '0;
            best_length <= '0;
            timeout     <= 1'b0;
            first       <= '0;
            last        <= '0;
          end

        SCAN: begin
          // the code stays at 63 until the last word is in
          slot <= slot == LAST_SLOT ? 3'd0 : slot + 3'd1;
          if (slot == LAST_SLOT && round != LAST_ROUND)
            round <= round + 6'd1;

          if (missing) begin
            state   <= IDLE;
            done    <= 1'b1;
            timeout <= 1'b1;
          end else if (slot == LAST_SLOT && round == LAST_ROUND) begin
            state <= DRAIN;
            drain <= '0;
          end
        end

        DRAIN: begin
          drain <= drain + 5'd1;
          if (judged == READS)
            state <= FINISH;
          else if (drain == DRAIN_LIMIT) begin
            state   <= IDLE;
            done    <= 1'b1;
            timeout <= 1'b1;
          end
        end

        // window of the longest run
        FINISH: begin
          if (best_length != '0) begin
            first <= best_start;
            last  <= 6'(7'(best_start) + best_length - 7'd1);
          end
          timeout <= best_length == '0;
          state   <= IDLE;
          done    <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
