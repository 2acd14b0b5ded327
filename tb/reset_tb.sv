// Reset test: every output bit of byte_logic must be known from reset on
`timescale 1ps / 1ps

module reset_tb;

  logic         wclk = 1'b0;
  logic         rst_n;
  logic         rd_cmd = 1'b0;
  logic [31:0]  nibble_e = '0, nibble_o = '0;
  logic         rdqs_div = 1'b0, burst_done = 1'b0, gate_sample = 1'b0;
  logic [5:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;

  logic         rd_req, rd_valid, gate_en, train, latency;
  logic [127:0] rd_data;
  logic [2:0]   cycle;
  logic [1:0]   phase;
  logic [55:0]  deskew_code;
  logic [5:0]   vref_code;
  logic [15:0]  reg_rdata;

  byte_logic dut (.*);

  always #5000 wclk = !wclk;

  // every output bit in one vector, and the bits ever seen unknown
  localparam int WIDTH = 1 + 128 + 1 + 1 + 1 + 1 + 3 + 2 + 56 + 6 + 16;
  logic [WIDTH-1:0] outputs, seen;
  int               checks = 0;

  assign outputs = {rd_req, rd_data, rd_valid, gate_en, train, latency, cycle, phase, deskew_code, vref_code,
                    reg_rdata};

  task automatic check();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        seen[i] = 1'b1;
    checks++;
  endtask

  int unknown;

  initial begin
    seen = '0;

    // during reset, before and after the first clock edges
    #100 rst_n = 1'b0;
    #1000 check();
    repeat (3) @(negedge wclk) check();

    // after release, and every register read once
    rst_n = 1'b1;
    repeat (20) @(negedge wclk) check();
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      repeat (2) @(negedge wclk) check();
    end

    unknown = $countones(seen);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0)
      $fatal(1, "%0d output bits were unknown after reset", unknown);
    $finish;
  end

endmodule
