// PRBS7 checker of one DQ bit

// Self-synchronising on x^7 + x^6 + 1: each bit is checked against the two bits 7 and 6 places before it
// in the stream of words, so a single wrong bit counts three times. The first word after a clear only seeds
// the history and checks its own last nine bits.
module prbs7_check (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        enable,
  input  logic        valid,
  input  logic [15:0] bits,
  output logic [15:0] errors
);

  logic [6:0]  history;
  logic        primed;
  logic [22:0] stream;
  logic [4:0]  count, count_held;
  logic        counted;
  logic [16:0] total;

  assign stream = {bits, history};

  always_comb begin
    count = '0;
    for (int k = 0; k < 16; k++)
      if ((primed || k >= 7) && (stream[k + 7] != (stream[k] ^ stream[k + 1])))
        count = count + 5'd1;
  end

  // A word's count is added one word clock later, because the count and the sum in one clock miss the word
  // clock at the slow corner.
  assign total = {1'b0, errors} + {12'd0, count_held};

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      history    <= '0;
      primed     <= 1'b0;
      count_held <= '0;
      counted    <= 1'b0;
      errors     <= '0;
    end else if (clear) begin
      history    <= '0;
      primed     <= 1'b0;
      count_held <= '0;
      counted    <= 1'b0;
      errors     <= '0;
    end else begin
      counted    <= enable && valid;
      count_held <= count;
      if (enable && valid) begin
        history <= bits[15:9];
        primed  <= 1'b1;
      end
      if (counted)
        errors <= total[16] ? 16'hFFFF : total[15:0];
    end

endmodule
