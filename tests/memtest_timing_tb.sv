// The controller's core controls for memtest's timing test (tests/test_memtest_timing.py): awake from pd falling, a
// selftest on background 0 started at the first ready edge, one on background 1 at the edge after its ready rises.
// Prints each accepting edge and every output into the core in the middle of each half cycle.
`timescale 1ns/10ps
module memtest_timing_tb;
  logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b1;
  logic [2:0]  chal_len = 3'd0;
  logic [19:0] chal_rows = 20'd0;
  logic [15:0] sa_out = 16'd0, response;
  logic        valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep, clamp;
  logic [3:0]  addr_a, addr_b;
  knotrow_ctrl dut (.*);

  initial forever begin #2.5 clk = 1'b1; #2.5 clk = 1'b0; end  // rising edges at 2.5 + 5k ns
  initial forever begin
    #1.25;
    $display("%0.2f %b %b %b %b %b %b %0d %0d %b", $realtime, preb, eqb, wen, wl_en, saen, wd, addr_a, addr_b, en_b);
    #1.25;
  end
  always @(posedge clk) if (start && ready) $display("accept %0.2f", $realtime);

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    pd = 1'b0;
    start = 1'b1;                  // taken at the first ready edge
    do @(posedge clk); while (!ready);   // the accepting edge
    @(negedge clk) start = 1'b0;
    @(posedge ready);              // the capture edge
    @(negedge clk) begin chal_bg = 1'b1; start = 1'b1; end   // taken at the edge after it
    @(posedge clk);
    @(negedge clk) start = 1'b0;
    @(posedge ready);
    repeat (3) @(posedge clk);
    $finish;
  end
endmodule
