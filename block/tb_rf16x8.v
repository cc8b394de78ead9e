// Functional check of the hand netlist (zero-delay models): write 16 words, read them back,
// then read bits 1:0 of every word through the 32-entry x 1-bit port rd32.
// The read port's 16:1 SSPD muxes evaluate while clk is low: raddr is presented after a
// rising edge (as a flip-flop on clk would) and rdata is read after the falling edge. The
// 32:1 mux of rd32 evaluates on the rising edge: raddr/rbit before it, rd32 after it.
`timescale 1ns/1ps
module tb;
  reg clk = 0, rst_n = 0, we = 0, rbit = 0;
  reg [3:0] waddr = 0, raddr = 0;
  reg [7:0] wdata = 0;
  wire [7:0] rdata;
  wire rd32;
  integer i, errors = 0;
  reg [7:0] mem [0:15];
  rf16x8 dut (.clk(clk), .rst_n(rst_n), .we(we), .waddr(waddr), .wdata(wdata),
              .raddr(raddr), .rdata(rdata), .rbit(rbit), .rd32(rd32));
  always #5 clk = ~clk;
  initial begin
    #12 rst_n = 1;
    for (i = 0; i < 16; i = i + 1) begin
      @(negedge clk); we = 1; waddr = i; wdata = (i * 37 + 11) & 8'hff; mem[i] = wdata;
    end
    @(negedge clk); we = 0; wdata = 8'hff;   // we low: nothing written
    for (i = 0; i < 16; i = i + 1) begin
      @(posedge clk); #1 raddr = i;
      @(negedge clk); #1;
      if (rdata !== mem[i]) begin errors = errors + 1;
        $display("FAIL raddr=%0d rdata=%h want %h", i, rdata, mem[i]); end
    end
    for (i = 0; i < 32; i = i + 1) begin
      @(negedge clk); raddr = i / 2; rbit = i % 2;
      @(posedge clk); #1;
      if (rd32 !== mem[i / 2][i % 2]) begin errors = errors + 1;
        $display("FAIL rd32 entry %0d: %b want %b", i, rd32, mem[i / 2][i % 2]); end
    end
    if (errors == 0) $display("PASS: 16 words written and read back, 32 entries read through rd32");
    else $display("FAILED: %0d errors", errors);
    $finish;
  end
endmodule
