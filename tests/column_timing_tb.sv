// The controller's column controls for the column benches' timing test (tests/test_column_timing.py): awake from
// pd falling with start held, the challenge (3, 8) on background 0, a selftest on background 0, then the challenge
// (9, 8) on background 1. Prints every output into the gated domain in the middle of each half cycle.
`timescale 1ns/10ps
module column_timing_tb;
  logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = 3'd2;
  logic [19:0] chal_rows = 20'h00083;  // row 3 then row 8
  logic [15:0] sa_out = 16'd0, response;
  logic        valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep, clamp;
  logic [3:0]  addr_a, addr_b;
  knotrow_ctrl dut (.*);

  initial forever begin #2.5 clk = 1'b1; #2.5 clk = 1'b0; end  // rising edges at 2.5 + 5k ns
  initial forever begin
    #1.25;
    $display("%0.2f %b %b %b %b %b %b %b %0d %0d %b %b", $realtime, sleep, preb, eqb, wen, wl_en, saen, wd, addr_a,
             addr_b, en_b, ready);
    #1.25;
  end

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    pd = 1'b0;
    start = 1'b1;  // taken at the first ready edge
    @(posedge valid) start = 1'b0;  // valid rises at the falling edge after the capture edge
    repeat (4) @(negedge clk);
    selftest = 1'b1;
    start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;
    @(posedge valid);  // at a falling edge: three more take the place of the four after the capture edge
    repeat (3) @(negedge clk);
    selftest = 1'b0;
    chal_bg = 1'b1;
    chal_rows = 20'h00089;  // row 9 then row 8: written in ascending order, 8 read
    start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;
    @(posedge valid);  // half a cycle after the capture edge: four rising edges end where they ended before
    repeat (4) @(posedge clk);
    $finish;
  end
endmodule
