// Reset test for knotrow_ctrl (RTL or netlist): every flop starts unknown; rst_n falls with pd rising,
// rst_n is released, then pd. Fails on any output bit unknown from 0.5 ns after the reset onwards.
`timescale 1ns/10ps
module ctrl_reset_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1, pd = 1'b0, start = 1'b0, chal_bg = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = 3'd0;
  logic [19:0] chal_rows = 20'd0;
  logic [15:0] sa_out = 16'd0, response;
  logic        valid, ready, sleep, preb, eqb, wl_en, wen, wd, saen, en_b;
  logic [3:0]  addr_a, addr_b;

  always #2.5 clk = ~clk;

  knotrow_ctrl dut (.*);

  wire [33:0] outputs = {response, valid, ready, sleep, preb, eqb, wl_en, wen, wd, saen, addr_a, addr_b, en_b};
  logic [33:0] unknown_seen = '0;
  bit sampling = 0;

  always @(clk or outputs)
    if (sampling)
      for (int i = 0; i < 34; i++) if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

  function automatic int count_unknown(input logic [33:0] bits);
    int n = 0;
    for (int i = 0; i < 34; i++) if ($isunknown(bits[i])) n++;
    return n;
  endfunction

  initial begin
    int reset_unknowns;
    #1.3;
    $display("unknown outputs before reset = %0d", count_unknown(outputs));
    rst_n = 1'b0;  // asynchronous, between clock edges, with pd
    pd = 1'b1;
    #0.5 sampling = 1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (6) @(posedge clk);  // synchronous release, pd still high
    @(negedge clk) pd = 1'b0;   // wake up to ready: still no unknown allowed
    repeat (14) @(posedge clk);
    #1;
    sampling = 0;
    reset_unknowns = $countones(unknown_seen);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (reset_unknowns == 0 && ready === 1'b1 && sleep === 1'b0) $display("PASS ctrl_reset_tb");
    else begin
      $display("FAIL ctrl_reset_tb: unknown bits %b, ready %b, sleep %b", unknown_seen, ready, sleep);
      $fatal(1, "ctrl_reset_tb failed");
    end
    $finish;
  end
endmodule
