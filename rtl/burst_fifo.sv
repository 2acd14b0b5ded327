// 8:16 stage and read FIFO of the byte.
// Every fall of rdqs_div takes the first nibbles of both demuxes, so the last fall before burst_done is the one
// that counts. The rise of burst_done takes the second nibbles, puts each DQ bit's 16 decisions in burst order
// and writes the byte's 128 bits into a four-entry FIFO, whose Gray write pointer crosses to the word clock
// through two flops. The strobe side has its own reset, which must only be released while the strobe is idle.

module burst_fifo (
  // strobe domain
  input  logic         strobe_rst_n,
  input  logic         rdqs_div,
  input  logic         burst_done,
  input  logic [31:0]  nibble_e,
  input  logic [31:0]  nibble_o,

  // word clock
  input  logic         wclk,
  input  logic         rst_n,
  input  logic         pop,
  output logic         empty,
  output logic [127:0] head
);

  logic [31:0]  first_e, first_o;
  logic [127:0] word;
  logic [127:0] entry [4];
  logic [2:0]   write_bin, write_gray, write_gray_sync;
  logic [2:0]   read_bin, read_gray;

  // first nibbles
  always_ff @(negedge rdqs_div or negedge strobe_rst_n)
    if (!strobe_rst_n) begin
      first_e <= '0;
      first_o <= '0;
    end else begin
      first_e <= nibble_e;
      first_o <= nibble_o;
    end

  // burst order: bit 2k from the even demux, bit 2k+1 from the odd one
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      for (int k = 0; k < 4; k++) begin
        word[16*bit_index + 2*k]         = first_e[4*bit_index + k];
        word[16*bit_index + 2*k + 1]     = first_o[4*bit_index + k];
        word[16*bit_index + 8 + 2*k]     = nibble_e[4*bit_index + k];
        word[16*bit_index + 8 + 2*k + 1] = nibble_o[4*bit_index + k];
      end

  // write side
  always_ff @(posedge burst_done)
    entry[write_bin[1:0]] <= word;

  always_ff @(posedge burst_done or negedge strobe_rst_n)
    if (!strobe_rst_n) begin
      write_bin  <= '0;
      write_gray <= '0;
    end else begin
      write_bin  <= write_bin + 3'd1;
      write_gray <= (write_bin + 3'd1) ^ ((write_bin + 3'd1) >> 1);
    end

  sync2 #(.WIDTH(3)) write_pointer_sync (
    .clk(wclk), .rst_n, .d(write_gray), .q(write_gray_sync)
  );

  // read side
  // There is no full flag. The word clock pops a word as soon as its pointer arrives, about three word clocks
  // after burst_done, and reads are at least two word clocks apart, so no more than two entries are ever used.
  assign read_gray = read_bin ^ (read_bin >> 1);
  assign empty     = read_gray == write_gray_sync;
  assign head      = entry[read_bin[1:0]];

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      read_bin <= '0;
    else if (pop && !empty)
      read_bin <= read_bin + 3'd1;

endmodule
