// Reset test for knotrow_ctrl (RTL or netlist): rst_n and pd start unknown, as undriven pins would; each clear
// then comes between clock edges with the clock running: rst_n falling with pd rising at power-up, pd rising and
// later rst_n falling in a short's wordline pulse, then an rst_n pulse while awake. Fails on any output bit unknown
// from 0.5 ns after the first edge on, on an output not at its cleared level 0.5 ns after each edge (before the next
// clock edge; response and valid 0 for pd as for rst_n), on ready not coming back, on response or valid not 0 at
// the ready after a clear, and on rst_n's release not reaching sleep through the two-flop synchroniser as pd's does.
`timescale 1ns/10ps
module ctrl_reset_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'bx, pd = 1'bx, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = 3'd0;
  logic [19:0] chal_rows = 20'd0;
  logic [15:0] sa_out = 16'ha5c3, response;  // a challenge's read loads sa_out into the response
  logic        valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep, clamp;
  logic [3:0]  addr_a, addr_b;

  always #2.5 clk = ~clk;  // rising edges at 2.5 + 5k ns, falling at 5k ns

  knotrow_ctrl dut (.*);

  wire [36:0] outputs = {response, valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, addr_a, addr_b,
                         en_b, wl_keep, clamp};
  wire [16:0] gated = {ready, sleep, preb, eqb, wl_en, wen, wd, saen, addr_a, addr_b, en_b};
  localparam logic [16:0] GATED_CLEARED = 17'b0_1_000000_0000_0000_0;  // sleep high, all else low
  logic [36:0] unknown_seen = '0;
  bit sampling = 0;
  int failures = 0;

  // off from each edge on rst_n or pd until 0.5 ns after it; turning on samples at once
  always @(clk or outputs or sampling)
    if (sampling)
      for (int i = 0; i < 37; i++) if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

  function automatic int count_unknown(input logic [36:0] bits);
    int n = 0;
    for (int i = 0; i < 37; i++) if ($isunknown(bits[i])) n++;
    return n;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("%.2f ns  FAIL %s", $realtime, what);
    end
  endtask

  // 0.5 ns after an edge on rst_n or pd, with no clock edge since: the clear reached the outputs; logic_sleep is pd
  task automatic check_cleared(input string what);
    check(!$isunknown(outputs), $sformatf("%s: outputs %b unknown", what, outputs));
    check(gated === GATED_CLEARED, $sformatf("%s: ready, sleep, preb, eqb, wl_en, wen, wd, saen, addr_a, addr_b, en_b = %b", what, gated));
    check(response === 16'd0 && valid === 1'b0, $sformatf("%s: response %h valid %b, want 0 0", what, response, valid));
    check(clamp === 1'b1 && wl_keep === !pd && logic_sleep === pd,
          $sformatf("%s: clamp %b, wl_keep %b, logic_sleep %b with pd %b", what, clamp, wl_keep, logic_sleep, pd));
  endtask

  // rising edges (at most 10) until sleep falls (for_sleep) or ready rises, each looked at 0.1 ns after its edge
  task automatic count_edges(input bit for_sleep, output int edges);
    edges = 0;
    while ((for_sleep ? sleep !== 1'b0 : ready !== 1'b1) && edges < 10) begin
      @(posedge clk);
      #0.1;
      edges++;
    end
  endtask

  task automatic settle;
    #0.5 sampling = 1;
  endtask

  task automatic wait_ready(input string what);
    int n = 0;
    while (ready !== 1'b1 && n < 24) begin  // wake-up 10 cycles, a 2-row challenge 11
      @(posedge clk);
      #0.1;
      n++;
    end
    check(ready === 1'b1 && sleep === 1'b0, $sformatf("%s: ready %b, sleep %b", what, ready, sleep));
  endtask

  task automatic wake_ready(input string what);  // after a clear nothing is held: response and valid 0 at ready
    wait_ready(what);
    check(valid === 1'b0 && response === 16'd0, $sformatf("%s: valid %b response %h at ready, want 0 0", what, valid,
                                                          response));
  endtask

  task automatic start_challenge;  // rows 3 then 8, background 0: two writes, one short, a read
    @(negedge clk);
    start = 1'b1; chal_len = 3'd2; chal_rows = 20'h00083;
    @(negedge clk);
    start = 1'b0;
  endtask

  // from the accepting edge E0: check to E1, two writes E1 to E5, the short from E5 with the wordlines up from E6
  task automatic into_short_pulse(input string what);
    repeat (6) @(posedge clk);  // start_challenge returns after E0
    #1.0;
    check(wl_en === 1'b1 && en_b === 1'b1 && preb === 1'b1, $sformatf("%s: not in the short's wordline pulse", what));
    sampling = 0;
  endtask

  initial begin
    int reset_unknowns, edges;
    #1.3;
    $display("unknown outputs before reset = %0d", count_unknown(outputs));
    rst_n = 1'b0;  // asynchronous, between clock edges, with pd
    pd = 1'b1;
    settle;
    check_cleared("power-up reset");
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (6) @(posedge clk);  // synchronous release, pd still high
    @(negedge clk) pd = 1'b0;   // wake up to ready: still no unknown allowed
    wake_ready("wake-up after reset");

    start_challenge;
    wait_ready("challenge");
    @(negedge clk) #0.1;  // valid rises at the falling edge after the capture edge, where ready rose
    check(valid === 1'b1 && response === sa_out, $sformatf("challenge: valid %b response %h", valid, response));

    // pd cuts the next one 1 ns after a rising clock edge, 1.5 ns before the falling one: the gated outputs clear,
    // and the response of the last challenge with them (on screen up to pd: the new one has not captured)
    check(response === sa_out, $sformatf("before pd: response %h, the last challenge's %h", response, sa_out));
    start_challenge;
    into_short_pulse("pd");
    check(response === sa_out && valid === 1'b0, $sformatf("in the short: response %h valid %b", response, valid));
    pd = 1'b1;
    settle;
    check_cleared("pd in a challenge");
    repeat (2) @(posedge clk);
    @(negedge clk) pd = 1'b0;
    wake_ready("wake-up after pd");

    start_challenge;            // rst_n cuts the next one at the same point, pd low: everything clears
    into_short_pulse("rst_n");
    rst_n = 1'b0;
    settle;
    check_cleared("rst_n in a challenge");
    @(negedge clk) pd = 1'b1;   // pd high while reset releases
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk) pd = 1'b0;
    wake_ready("wake-up after the second reset");

    // rst_n low between edges while awake, then released after a falling edge with pd low: it enters pd's two-flop
    // synchroniser, so sleep falls at the 2nd rising edge after the release and ready 3 edges after that
    start_challenge;
    #1.3 rst_n = 1'b0;
    settle;
    check_cleared("rst_n while awake");
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    count_edges(1'b1, edges);
    check(edges == 2, $sformatf("rst_n released: sleep fell %0d rising edges later, want 2", edges));
    count_edges(1'b0, edges);
    check(edges == 3, $sformatf("rst_n released: ready rose %0d rising edges after sleep fell, want 3", edges));
    wake_ready("wake-up after rst_n while awake");

    #1;
    sampling = 0;
    reset_unknowns = $countones(unknown_seen);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (reset_unknowns == 0 && failures == 0) $display("PASS ctrl_reset_tb");
    else begin
      $display("FAIL ctrl_reset_tb: unknown bits %b, %0d failed checks", unknown_seen, failures);
      $fatal(1, "ctrl_reset_tb failed");
    end
    $finish;
  end
endmodule
