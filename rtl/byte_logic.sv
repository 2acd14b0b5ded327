// Read logic of one byte (8 DQ, one DQS).
// Each burst's nibbles are assembled into 16-bit words and cross from the strobe to the word clock through
// the read FIFO. Reads come from the controller on rd_cmd or from the trainers on rd_req, and gate_en follows
// the command by 2 + latency word clocks. A start bit in the register block runs gate training, deskew
// training, Vref training and deskew training once more at the new Vref. The results sit in registers that can
// also be written as an override.
//
// Registers (reg_rdata follows reg_addr one word clock later):
//
//   addr    name           access  reset  bits
//   0x00    CONTROL        W              0 start training, 1 reset the logic, 2 clear the error counts
//                          R/W     0      3 PRBS7 checkers on
//   0x01    STATUS         R       0      0 done, 1 busy, 2 gate time-out, 3 deskew time-out, 4 gate found,
//                                         5 wait time-out, 6 Vref time-out, 15:8 DQ bit with no passing code
//   0x02    GATE           R/W     0      5:0 gate position (latency 5, cycle 4:2, phase 1:0)
//   0x03    FIRST_HIGH     R       0      5:0 first high position of the last gate training
//   0x04    GATE_CLOCKS    R       0      9:0 word clocks from the START write to the trained gate, saturating
//   0x05    DESKEW_CLOCKS  R       0      9:0 word clocks taken by the last deskew training, saturating
//   0x06    CLIPPED        R       0      7:0 DQ bit whose passing window touches code 0 or 127
//   0x08+i  CODE i         R/W     64     6:0 deskew code of DQ bit i
//   0x10+i  ERRORS i       R       0      PRBS7 errors of DQ bit i on controller reads, saturating
//   0x18    VREF           R/W     32     5:0 Vref code
//   0x19    VREF_WINDOW    R       0      5:0 first and 13:8 last code of the passing run, last Vref training
//   0x1A    VREF_CLOCKS    R       0      9:0 word clocks of Vref training and the deskew training after it,
//                                         saturating
//
// Vref training is skipped when gate or deskew training timed out or no DQ bit has a passing deskew code, and
// bits without one are left out of its judgement. On a Vref time-out VREF and the codes keep their values.
// Writes to GATE, CODE and VREF are ignored while training runs. rd_cmd is ignored from the START write until
// done and during the 16 word clocks that follow a reset (rst_n or CONTROL bit 1), so that a burst still in
// flight cannot leave a word behind. Training waits at most 48 word clocks for earlier reads to return their
// words, and a time-out of the wait or of any trainer forgets every read still outstanding.

module byte_logic (
  input  logic         wclk,
  input  logic         rst_n,

  // controller
  input  logic         rd_cmd,
  output logic         rd_req,
  output logic [127:0] rd_data,
  output logic         rd_valid,

  // demuxes and strobe (DQ bit i on nibble_e[4i+3:4i], deskew_code[7i+6:7i] and rd_data[16i+15:16i])
  input  logic [31:0]  nibble_e,
  input  logic [31:0]  nibble_o,
  input  logic         rdqs_div,
  input  logic         burst_done,
  input  logic         gate_sample,

  // gate and deskew
  output logic         gate_en,
  output logic         train,
  output logic         latency,
  output logic [2:0]   cycle,
  output logic [1:0]   phase,
  output logic [55:0]  deskew_code,
  output logic [5:0]   vref_code,

  // registers
  input  logic [5:0]   reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]  reg_wdata,       // no register is wider than 7 bits
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic         reg_we,
  output logic [15:0]  reg_rdata
);

  localparam logic [6:0] CODE_RESET   = 7'd64;
  localparam logic [4:0] HOLD_CLOCKS  = 5'd16;
  localparam logic [5:0] WAIT_LIMIT   = 6'd48;
  localparam logic [5:0] VREF_RESET   = 6'd32;

  typedef enum logic [2:0] {IDLE, WAIT, GATE, DESKEW, VREF, RECENTRE} state_t;

  state_t       state;
  logic         clear, start_request, prbs_on, clear_errors;
  logic [4:0]   hold;
  logic [5:0]   wait_clocks;
  logic         done, gate_timeout, deskew_timeout, gate_found, wait_timeout, vref_timeout;
  logic [7:0]   no_pass, clipped;
  logic [5:0]   position, first_high;
  logic [9:0]   gate_clocks, deskew_clocks, vref_clocks;
  logic [6:0]   code [8];
  logic [5:0]   vref;

  logic         command;
  logic [2:0]   command_pipe;
  logic [3:0]   outstanding;
  logic         abandon, strobe_run;
  logic         fifo_empty, pop, word_owned;
  logic [127:0] fifo_head;
  logic         training_word;
  logic         sample_sync;

  logic         gate_start, gate_issue, gate_active, gate_done, gate_found_now, gate_timeout_now;
  logic [5:0]   gate_position, gate_first_high, gate_trained;
  logic [9:0]   gate_clocks_now;
  logic         deskew_start, deskew_issue, deskew_active, deskew_done, deskew_timeout_now;
  logic [55:0]  deskew_codes;
  logic [7:0]   deskew_no_pass, deskew_clipped, word_pass;
  logic [9:0]   deskew_clocks_now;
  logic         vref_start, vref_issue, vref_done, vref_timeout_now;
  logic [5:0]   vref_scan, vref_first, vref_last, vref_trained;
  logic [15:0]  errors [8];
  logic         training, wait_timeout_now;

  assign training = state != IDLE && state != WAIT;

  function automatic logic [9:0] saturated(input logic [10:0] count);
    return count > 11'd1023 ? 10'd1023 : count[9:0];
  endfunction

  // register writes
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      clear         <= 1'b0;
      start_request <= 1'b0;
      clear_errors  <= 1'b0;
      prbs_on       <= 1'b0;
    end else begin
      clear         <= reg_we && reg_addr == 6'h00 && reg_wdata[1];
      start_request <= reg_we && reg_addr == 6'h00 && reg_wdata[0];
      clear_errors  <= reg_we && reg_addr == 6'h00 && reg_wdata[2];
      if (reg_we && reg_addr == 6'h00)
        prbs_on <= reg_wdata[3];
    end

  // training sequence
  assign gate_start       = state == WAIT && hold == '0 && outstanding == '0;
  assign wait_timeout_now = state == WAIT && !gate_start && wait_clocks == WAIT_LIMIT;
  assign vref_start       = state == DESKEW && deskew_done && !deskew_timeout_now && deskew_no_pass != '1;
  assign deskew_start     = (state == GATE && gate_done && gate_found_now && !gate_timeout_now)
                            || (state == VREF && vref_done && !vref_timeout_now);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      hold           <= HOLD_CLOCKS;
      wait_clocks    <= '0;
      done           <= 1'b0;
      gate_timeout   <= 1'b0;
      deskew_timeout <= 1'b0;
      gate_found     <= 1'b0;
      wait_timeout   <= 1'b0;
      vref_timeout   <= 1'b0;
      no_pass        <= '0;
      clipped        <= '0;
      position       <= '0;
      first_high     <= '0;
      gate_clocks    <= '0;
      deskew_clocks  <= '0;
      vref_clocks    <= '0;
      vref           <= VREF_RESET;
      for (int i = 0; i < 8; i++)
        code[i] <= CODE_RESET;
    end else if (clear) begin
      state          <= IDLE;
      hold           <= HOLD_CLOCKS;
      wait_clocks    <= '0;
      done           <= 1'b0;
      gate_timeout   <= 1'b0;
      deskew_timeout <= 1'b0;
      gate_found     <= 1'b0;
      wait_timeout   <= 1'b0;
      vref_timeout   <= 1'b0;
      no_pass        <= '0;
      clipped        <= '0;
      position       <= '0;
      first_high     <= '0;
      gate_clocks    <= '0;
      deskew_clocks  <= '0;
      vref_clocks    <= '0;
      vref           <= VREF_RESET;
      for (int i = 0; i < 8; i++)
        code[i] <= CODE_RESET;
    end else begin
      if (hold != '0)
        hold <= hold - 5'd1;
      if ((state == VREF || state == RECENTRE) && vref_clocks != '1)
        vref_clocks <= vref_clocks + 10'd1;

      case (state)
        IDLE:
          if (start_request) begin
            state          <= WAIT;
            wait_clocks    <= '0;
            done           <= 1'b0;
            gate_timeout   <= 1'b0;
            deskew_timeout <= 1'b0;
            gate_found     <= 1'b0;
            wait_timeout   <= 1'b0;
            vref_timeout   <= 1'b0;
            no_pass        <= '0;
            clipped        <= '0;
            vref_clocks    <= '0;
          end else if (reg_we && reg_addr == 6'h02)
            position <= reg_wdata[5:0];
          else if (reg_we && reg_addr == 6'h18)
            vref <= reg_wdata[5:0];
          else if (reg_we && reg_addr[5:3] == 3'b001)
            code[reg_addr[2:0]] <= reg_wdata[6:0];

        WAIT: begin
          wait_clocks <= wait_clocks + 6'd1;
          if (gate_start)
            state <= GATE;
          else if (wait_timeout_now) begin
            state        <= IDLE;
            done         <= 1'b1;
            wait_timeout <= 1'b1;
          end
        end

        GATE:
          if (gate_done) begin
            // the START write's clock and the clock that drops train are counted too
            gate_clocks  <= saturated(11'(wait_clocks) + 11'(gate_clocks_now) + 11'd2);
            first_high   <= gate_first_high;
            gate_found   <= gate_found_now;
            gate_timeout <= gate_timeout_now;
            if (deskew_start) begin
              position <= gate_trained;
              state    <= DESKEW;
            end else begin
              state <= IDLE;
              done  <= 1'b1;
            end
          end

        DESKEW, RECENTRE:
          if (deskew_done) begin
            deskew_clocks  <= deskew_clocks_now;
            deskew_timeout <= deskew_timeout_now;
            no_pass        <= deskew_no_pass;
            if (!deskew_timeout_now) begin
              clipped <= deskew_clipped;
              for (int i = 0; i < 8; i++)
                if (!deskew_no_pass[i])
                  code[i] <= deskew_codes[7*i +: 7];
            end
            if (vref_start)
              state <= VREF;
            else begin
              state <= IDLE;
              done  <= 1'b1;
            end
          end

        VREF:
          if (vref_done) begin
            vref_timeout <= vref_timeout_now;
            if (deskew_start) begin
              vref  <= vref_trained;
              state <= RECENTRE;
            end else begin
              state <= IDLE;
              done  <= 1'b1;
            end
          end

        default: state <= IDLE;
      endcase
    end

  // trainers
  sync2 sample_synchroniser (.clk(wclk), .rst_n, .d(gate_sample), .q(sample_sync));

  gate_trainer gate_training (
    .wclk, .rst_n, .clear,
    .start(gate_start),
    .sample(sample_sync),
    .idle(outstanding == '0),
    .issue(gate_issue),
    .active(gate_active),
    .position(gate_position),
    .done(gate_done),
    .found(gate_found_now),
    .timeout(gate_timeout_now),
    .first_high(gate_first_high),
    .trained(gate_trained),
    .clocks(gate_clocks_now)
  );

  deskew_trainer deskew_training (
    .wclk, .rst_n, .clear,
    .start(deskew_start),
    .word_valid(training_word),
    .word(rd_data),
    .word_pass,
    .issue(deskew_issue),
    .active(deskew_active),
    .codes(deskew_codes),
    .done(deskew_done),
    .timeout(deskew_timeout_now),
    .no_pass(deskew_no_pass),
    .clipped(deskew_clipped),
    .clocks(deskew_clocks_now)
  );

  vref_trainer vref_training (
    .wclk, .rst_n, .clear,
    .start(vref_start),
    .word_valid(training_word),
    .word_pass,
    .ignore(no_pass),
    .issue(vref_issue),
    .code(vref_scan),
    .done(vref_done),
    .timeout(vref_timeout_now),
    .first(vref_first),
    .last(vref_last),
    .trained(vref_trained)
  );

  // commands and gate_en
  assign command = rd_req || (rd_cmd && state == IDLE && hold == '0);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      rd_req       <= 1'b0;
      command_pipe <= '0;
      gate_en      <= 1'b0;
    end else if (clear) begin
      rd_req       <= 1'b0;
      command_pipe <= '0;
      gate_en      <= 1'b0;
    end else begin
      rd_req       <= gate_issue || deskew_issue || vref_issue;
      command_pipe <= {command_pipe[1:0], command};
      gate_en      <= latency ? command_pipe[2] : command_pipe[1];
    end

  // gate and codes, held in flops toward the slice
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      train       <= 1'b0;
      latency     <= 1'b0;
      cycle       <= '0;
      phase       <= '0;
      deskew_code <= {8{CODE_RESET}};
      vref_code   <= VREF_RESET;
    end else begin
      train                   <= gate_active;
      {latency, cycle, phase} <= gate_active ? gate_position : position;
      for (int i = 0; i < 8; i++)
        deskew_code[7*i +: 7] <= deskew_active ? deskew_codes[7*i +: 7] : code[i];
      vref_code               <= state == VREF ? vref_scan : vref;
    end

  // read FIFO and words
  // The FIFO's strobe side leaves reset one word clock after the hold that follows rst_n. No read is commanded
  // during the hold and every burst in flight has ended by then, so no strobe edge can meet the release. A
  // synchroniser clocked by the strobe could not do this, because the strobe clocks stop between reads.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      strobe_run <= 1'b0;
    else if (hold == '0)
      strobe_run <= 1'b1;

  burst_fifo fifo (
    .rst_n, .strobe_rst_n(strobe_run), .rdqs_div, .burst_done, .nibble_e, .nibble_o,
    .wclk, .pop, .empty(fifo_empty), .head(fifo_head)
  );

  // A word that arrives with no read outstanding is left over from a read cut off by reset or given up by a
  // time-out, and is dropped.
  assign pop        = !fifo_empty;
  assign word_owned = outstanding != '0;
  assign abandon    = clear || wait_timeout_now || (gate_done && gate_timeout_now)
                      || (deskew_done && deskew_timeout_now) || (vref_done && vref_timeout_now);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      outstanding   <= '0;
      rd_data       <= '0;
      rd_valid      <= 1'b0;
      training_word <= 1'b0;
    end else begin
      rd_valid      <= pop && word_owned && !training;
      training_word <= pop && word_owned && training;
      if (pop)
        rd_data <= fifo_head;

      if (abandon)
        outstanding <= '0;
      else if (command && !(pop && word_owned) && outstanding != '1)
        outstanding <= outstanding + 4'd1;
      else if (!command && pop && word_owned)
        outstanding <= outstanding - 4'd1;
    end

  // PRBS7 checkers
  for (genvar i = 0; i < 8; i++) begin : prbs_bit
    prbs7_check checker_bit (
      .wclk, .rst_n,
      .clear(clear || clear_errors),
      .enable(prbs_on),
      .valid(rd_valid),
      .bits(rd_data[16*i +: 16]),
      .errors(errors[i])
    );
  end

  // register reads
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else
      case (reg_addr[5:3])
        3'b000:
          case (reg_addr[2:0])
            3'd0:    reg_rdata <= {12'd0, prbs_on, 3'd0};
            3'd1:    reg_rdata <= {no_pass, 1'b0, vref_timeout, wait_timeout, gate_found, deskew_timeout,
                                   gate_timeout, state != IDLE, done};
            3'd2:    reg_rdata <= {10'd0, position};
            3'd3:    reg_rdata <= {10'd0, first_high};
            3'd4:    reg_rdata <= {6'd0, gate_clocks};
            3'd5:    reg_rdata <= {6'd0, deskew_clocks};
            3'd6:    reg_rdata <= {8'd0, clipped};
            default: reg_rdata <= '0;
          endcase
        3'b001:  reg_rdata <= {9'd0, code[reg_addr[2:0]]};
        3'b010:  reg_rdata <= errors[reg_addr[2:0]];
        3'b011:
          case (reg_addr[2:0])
            3'd0:    reg_rdata <= {10'd0, vref};
            3'd1:    reg_rdata <= {2'd0, vref_last, 2'd0, vref_first};
            3'd2:    reg_rdata <= {6'd0, vref_clocks};
            default: reg_rdata <= '0;
          endcase
        default: reg_rdata <= '0;
      endcase

endmodule
