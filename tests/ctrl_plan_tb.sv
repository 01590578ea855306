// Plays the full-macro benches' challenge schedule (a plan file that tests/test_plan.py writes) into the
// controller RTL and reports, per start, whether it was accepted and when valid rose (the capture edge before it), in
// clock cycles.
`timescale 1ns/10ps
module ctrl_plan_tb;
  logic        clk = 1'b1, rst_n, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = 3'd0;
  logic [19:0] chal_rows = 20'd0;
  logic [15:0] sa_out = 16'd0, response;
  logic        valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep, clamp;
  logic [3:0]  addr_a, addr_b;
  knotrow_ctrl dut (.*);

  // the decks' clock and times: high for the first half cycle, rising at 5 ns and every 5 ns after; edge k of the
  // plan is the (k+1)-th rising edge, and after it cycle == k + 1
  initial forever begin #2.5 clk = 1'b0; #2.5 clk = 1'b1; end
  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;
  logic ready_before;

  int  file, pd_cycle, start_cycle, held, bg, len, rows, st, code, last_valid = 0;
  real reset_ns;
  string path;
  always @(posedge clk) begin
    if (valid && !last_valid) $display("valid_rise %0d", cycle - 1);  // the capture edge: valid rose half a cycle after it
    last_valid <= valid;
  end

  initial begin
    if (!$value$plusargs("plan=%s", path)) $fatal(1, "ctrl_plan_tb: no +plan=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ctrl_plan_tb: cannot open %s", path);
    if ($fscanf(file, "reset %f pd %d held %d\n", reset_ns, pd_cycle, held) != 3)
      $fatal(1, "ctrl_plan_tb: no reset and pd line in %s", path);
    #0 rst_n = 1'b0;  // the clear asserted from time 0, as at power-on, then released at the plan's time
    #(reset_ns) rst_n = 1'b1;
    while (cycle < pd_cycle) @(negedge clk);
    pd = 1'b0;
    if (held) start = 1'b1;
    while ($fscanf(file, "start %d %d %d %d %d\n", start_cycle, bg, len, rows, st) == 5) begin
      // inputs half a cycle ahead of the accepting edge; a held start has them from pd falling, as in the
      // wake-up deck, so the first ready edge accepts it
      if (!held) while (cycle < start_cycle) @(negedge clk);
      {chal_bg, chal_len, chal_rows, selftest} = {bg[0], len[2:0], rows[19:0], st[0]};
      if (!held) start = 1'b1;
      ready_before = ready;
      @(posedge clk) #0.1 $display("start %0d accepted %0d", start_cycle, ready_before && !ready);
      if (!held) @(negedge clk) start = 1'b0;
    end
    repeat (200) @(posedge clk);
    $display("end %0d", cycle);
    $finish;
  end
endmodule
