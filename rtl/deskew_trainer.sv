// Per-bit deskew trainer.
// With train low and the gate at its trained position, every bit's code steps from 0 to 120 by 8 and each bit
// keeps its longest run of passing codes. Both edges of that run are then moved out one code at a time, seven
// reads for each edge, and every bit is set to the centre of its window. A read passes for a bit when the
// bit's 16-bit word equals the training pattern exactly. A bit that never passes is flagged, and so is a bit
// whose window still passes at code 0 or 127, because its centre is then placed early or late.

module deskew_trainer (
  input  logic         wclk,
  input  logic         rst_n,
  input  logic         clear,
  input  logic         start,
  input  logic         word_valid,
  input  logic [127:0] word,
  output logic [7:0]   word_pass,
  output logic         issue,
  output logic         active,
  output logic [55:0]  codes,
  output logic         done,
  output logic         timeout,
  output logic [7:0]   no_pass,
  output logic [7:0]   clipped,
  output logic [9:0]   clocks
);

  // Training pattern. In every training read DQ bit i sends bits 16i to 16i + 15 of PRBS7 (x^7 + x^6 + 1)
  // started from the all-ones state, the earliest bit in bit 0 of the bit's word.
  localparam logic [127:0] TRAINING_PATTERN = {
    16'hAA67, 16'h74B1, 16'hBDAD, 16'h9238, 16'h5F2B, 16'h9A27, 16'h8A18, 16'h207F
  };

  localparam logic [3:0] LAST_COARSE = 4'd15;
  localparam logic [3:0] LAST_FINE   = 4'd6;
  localparam logic [4:0] WORD_LIMIT  = 5'd24;

  typedef enum logic [2:0] {IDLE, PREPARE, ISSUE, WAIT, EDGES, FINISH} state_t;
  typedef enum logic [1:0] {COARSE, LOWER, UPPER} sweep_t;

  state_t     state;
  sweep_t     sweep;
  logic [3:0] step;
  logic [4:0] wait_count;
  logic [7:0] pass;

  logic [3:0] run_start   [8];
  logic [4:0] run_length  [8];
  logic [3:0] best_start  [8];
  logic [4:0] best_length [8];
  logic [6:0] lower       [8];
  logic [6:0] upper       [8];
  logic [7:0] lower_stop, upper_stop;

  assign issue  = state == ISSUE;
  assign active = state != IDLE;

  always_comb
    for (int i = 0; i < 8; i++)
      pass[i] = word[16*i +: 16] == TRAINING_PATTERN[16*i +: 16];

  assign word_pass = pass;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      sweep      <= COARSE;
      step       <= '0;
      wait_count <= '0;
      codes      <= '0;
      done       <= 1'b0;
      timeout    <= 1'b0;
      no_pass    <= '0;
      clipped    <= '0;
      clocks     <= '0;
      lower_stop <= '0;
      upper_stop <= '0;
      for (int i = 0; i < 8; i++) begin
        run_start[i]   <= '0;
        run_length[i]  <= '0;
        best_start[i]  <= '0;
        best_length[i] <= '0;
        lower[i]       <= '0;
        upper[i]       <= '0;
      end
    end else if (clear) begin
      state   <= IDLE;
      done    <= 1'b0;
      timeout <= 1'b0;
      no_pass <= '0;
      clipped <= '0;
      clocks  <= '0;
    end else begin
      done <= 1'b0;
      if (state != IDLE && clocks != '1)
        clocks <= clocks + 10'd1;

      case (state)
        IDLE:
          if (start) begin
            state   <= PREPARE;
            sweep   <= COARSE;
            step    <= '0;
            timeout <= 1'b0;
            no_pass <= '0;
            clipped <= '0;
            clocks  <= '0;
            for (int i = 0; i < 8; i++) begin
              run_length[i]  <= '0;
              best_length[i] <= '0;
            end
          end

        // codes of the next read
        PREPARE: begin
          for (int i = 0; i < 8; i++)
            case (sweep)
              COARSE:  codes[7*i +: 7] <= {step, 3'b000};
              LOWER:   codes[7*i +: 7] <= lower_stop[i] ? lower[i] : lower[i] - 7'd1;
              default: codes[7*i +: 7] <= upper_stop[i] ? upper[i] : upper[i] + 7'd1;
            endcase
          state <= ISSUE;
        end

        ISSUE: begin
          state      <= WAIT;
          wait_count <= '0;
        end

        WAIT:
          if (word_valid) begin
            state <= PREPARE;

            case (sweep)
              COARSE: begin
                for (int i = 0; i < 8; i++)
                  if (pass[i]) begin
                    if (run_length[i] == 5'd0)
                      run_start[i] <= step;
                    run_length[i] <= run_length[i] + 5'd1;
                    if (run_length[i] + 5'd1 > best_length[i]) begin
                      best_length[i] <= run_length[i] + 5'd1;
                      best_start[i]  <= run_length[i] == 5'd0 ? step : run_start[i];
                    end
                  end else
                    run_length[i] <= '0;
                if (step == LAST_COARSE)
                  state <= EDGES;
                step <= step + 4'd1;
              end

              LOWER: begin
                for (int i = 0; i < 8; i++)
                  if (!lower_stop[i]) begin
                    if (pass[i]) begin
                      lower[i] <= lower[i] - 7'd1;
                      if (lower[i] == 7'd1)
                        lower_stop[i] <= 1'b1;
                    end else
                      lower_stop[i] <= 1'b1;
                  end
                if (step == LAST_FINE) begin
                  sweep <= UPPER;
                  step  <= '0;
                end else
                  step <= step + 4'd1;
              end

              default: begin
                for (int i = 0; i < 8; i++)
                  if (!upper_stop[i]) begin
                    if (pass[i]) begin
                      upper[i] <= upper[i] + 7'd1;
                      if (upper[i] == 7'd126)
                        upper_stop[i] <= 1'b1;
                    end else
                      upper_stop[i] <= 1'b1;
                  end
                if (step == LAST_FINE)
                  state <= FINISH;
                step <= step + 4'd1;
              end
            endcase
          end else begin
            wait_count <= wait_count + 5'd1;
            if (wait_count == WORD_LIMIT) begin
              state   <= IDLE;
              done    <= 1'b1;
              timeout <= 1'b1;
            end
          end

        // window of each bit from its longest coarse run
        EDGES: begin
          for (int i = 0; i < 8; i++) begin
            no_pass[i]    <= best_length[i] == 5'd0;
            lower[i]      <= {best_start[i], 3'b000};
            upper[i]      <= {best_start[i] + 4'(best_length[i] - 5'd1), 3'b000};
            lower_stop[i] <= best_length[i] == 5'd0 || best_start[i] == 4'd0;
            upper_stop[i] <= best_length[i] == 5'd0;
          end
          sweep <= LOWER;
          step  <= '0;
          state <= PREPARE;
        end

        FINISH: begin
          for (int i = 0; i < 8; i++) begin
            codes[7*i +: 7] <= 7'(({1'b0, lower[i]} + {1'b0, upper[i]}) >> 1);
            clipped[i]      <= !no_pass[i] && (lower[i] == '0 || upper[i] == '1);
          end
          state <= IDLE;
          done  <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
