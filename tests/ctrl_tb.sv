// Self-checking bench for knotrow_ctrl (RTL or the synthesised netlist) around a behavioural
// 16 x 16 array that turns wordline, write, short and read events into sa_out.
`timescale 1ns/10ps

// Array model: acts on each wordline pulse, checks the phase rules of the controller's outputs.
module array_model (
  input  logic        pd,
  input  logic        preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep,
  input  logic [3:0]  addr_a, addr_b,
  output logic [15:0] sa_out
);
  logic [15:0] mem [16];
  int          fault_row = -1, fault_col = 0;  // a write into this cell stores the inverse
  int          violations = 0;
  string       events = "";                    // W<r>, S<a>,<b>, R<r>, in order
  int          rises = 0;                      // rising edges of preb, wl_en, wen and saen

  int  row_a, row_b;
  bit  pulse_write, pulse_two, wl_high = 0, preb_high = 0;  // X to 0 at reset is no falling edge
  realtime wl_fall_at = -100.0, preb_fall_at = -200.0;
  logic [15:0] at_first_short [16];  // every row as the first short of a challenge meets it
  bit  first_short_seen = 0;         // cleared by the bench before each challenge
  bit  write_open = 0;               // from a write's wordline rising to its wen falling

  // pd forces every output low at once: phase rules do not apply to an abort
  function automatic void violation(string what);
    if (pd) return;
    violations++;
    $display("%.2f ns  array: %s", $realtime, what);
  endfunction

  // Winner of a fighting column in a short: fixed pseudo-random, symmetric in the two rows.
  function automatic logic short_bit(int a, int b, int c);
    int h = (a + b) * 37 + a * b * 11 + c * 29 + 5;
    h = h * 40503;
    return h[9];
  endfunction

  always @(posedge wl_en) begin
    wl_high = 1;
    row_a = addr_a;
    row_b = addr_b;
    pulse_two = en_b && addr_b != addr_a;
    pulse_write = wen;
    if (pulse_two && !wen && !first_short_seen) begin
      first_short_seen = 1;
      for (int r = 0; r < 16; r++) at_first_short[r] = mem[r];
    end
    if (wen) write_open = 1;
  end
  // the written data holds from the wordline's rise to wen's fall, whichever edge the cells take it at
  always @(negedge wen) write_open = 0;
  always @(wd) if (write_open) violation("wd moved between wl_en rising and wen falling");
  // a read releases the precharge at the edge where its wordline rises: the precharge must be off by 0.2 ns after
  always @(posedge wl_en) #0.2 if (wl_en && (!preb || !eqb)) violation("wordline with precharge on");
  always @(posedge wl_en) if (wl_keep !== 1'b0) violation("wordline with its keepers on");

  always @(negedge wl_en) if (wl_high) begin
    wl_high = 0;
    wl_fall_at = $realtime;
    if (preb_fall_at == $realtime) violation("wl_en and preb fall on one edge");
    if (pulse_write) begin
      if (!wen) violation("wen fell before wl_en");
      for (int c = 0; c < 16; c++) begin
        mem[row_a][c] = wd ^ c[0] ^ (row_a == fault_row && c == fault_col);
        if (en_b) mem[row_b][c] = wd ^ c[0] ^ (row_b == fault_row && c == fault_col);
      end
      events = {events, $sformatf("W%0d ", row_a)};
      if (en_b) events = {events, $sformatf("W%0d ", row_b)};
    end else if (pulse_two) begin
      for (int c = 0; c < 16; c++)
        if (mem[row_a][c] !== mem[row_b][c]) begin
          mem[row_a][c] = short_bit(row_a, row_b, c);
          mem[row_b][c] = mem[row_a][c];
        end
      events = {events, $sformatf("S%0d,%0d ", row_a, row_b)};
    end else
      events = {events, $sformatf("R%0d ", row_a)};
  end

  // saen rises with the read's wordline, at its falling edge (the core's sense timer delays the sense amplifiers), and
  // falls with it
  always @(posedge saen) #0.01 begin
    if (!wl_en || wen || (en_b && addr_b != addr_a)) violation("saen outside a one-row read");
    sa_out <= mem[addr_a];
  end
  always @(negedge wl_en) #0.01 if (saen) violation("saen high after the wordline fell");

  always @(posedge preb or posedge wl_en or posedge wen or posedge saen) rises++;

  always @(posedge preb) preb_high = 1;
  always @(negedge preb) if (preb_high) begin
    preb_high = 0;
    preb_fall_at = $realtime;
    if (wl_fall_at == $realtime) violation("preb and wl_en fall on one edge");
  end
  always @(preb or eqb) #0.01 if (preb !== eqb) violation("preb and eqb differ");
  always @(posedge wen) if (wl_en) violation("wen rises inside a wordline pulse");
  always @(negedge wen) if (wl_en) violation("wen falls inside a wordline pulse");

  // addresses move only after wl_en has been low for half a cycle, port B enabled or not
  always @(addr_a or en_b)
    if (wl_en || $realtime - wl_fall_at < 2.5) violation("port A address or en_b moved near a wordline pulse");
  always @(addr_b)
    if (wl_en || $realtime - wl_fall_at < 2.5) violation("port B address moved near a wordline pulse");
endmodule


module ctrl_tb;
  logic        clk = 1'b0, clk_run = 1'b1;
  logic        rst_n = 1'b1, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = 3'd0;
  logic [19:0] chal_rows = 20'd0;
  logic [15:0] sa_out, response;
  logic        valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep, clamp;
  logic [3:0]  addr_a, addr_b;

  always #2.5 if (clk_run) clk = ~clk;  // 200 MHz

  knotrow_ctrl dut (.*);
  array_model array (.pd, .preb, .eqb, .wl_en, .wen, .wd, .saen, .en_b, .wl_keep, .addr_a, .addr_b, .sa_out);

  int failures = 0;

  // the output clamps are on whenever the switches are off; the wordline keepers are on as the core's supply ramps
  // (from sleep falling), and off asleep (pd high)
  always @(sleep or clamp) #0.01 if (sleep === 1'b1 && clamp !== 1'b1) begin
    failures++;
    $display("%.2f ns  clamp %b while asleep", $realtime, clamp);
  end
  always @(negedge sleep) #0.01 if (wl_keep !== 1'b1) begin
    failures++;
    $display("%.2f ns  wl_keep %b as vddv ramps", $realtime, wl_keep);
  end
  always @(pd or wl_keep) #0.01 if (pd === 1'b1 && wl_keep !== 1'b0) begin
    failures++;
    $display("%.2f ns  wl_keep %b while pd is high", $realtime, wl_keep);
  end
  // the logic switch follows pd (buffered), with no clock
  always @(pd or logic_sleep) #0.01 if (logic_sleep !== pd) begin
    failures++;
    $display("%.2f ns  logic_sleep %b with pd %b", $realtime, logic_sleep, pd);
  end
  // Nothing is held through sleep: from pd rising to the first ready after it falls, response and valid read 0.
  // resting is set at pd's edge and the check runs 0.01 ns after each change, so both must fall with pd itself.
  bit rest_watch = 0, resting = 1;
  int rest_errors = 0;
  always @(posedge pd) resting = 1;
  always @(posedge ready) if (pd === 1'b0) resting = 0;
  always @(resting or valid or response) #0.01 if (rest_watch && resting && {valid, response} !== '0) begin
    failures++;
    rest_errors++;
    if (rest_errors <= 10) $display("%.2f ns  valid %b response %h from pd rising to ready", $realtime, valid, response);
  end
  int invalid_cycles_max = 0;  // slowest return of ready for an invalid challenge
  localparam int WAKE_CYCLES = 3;
  localparam int INVALID_CYCLES = 1;    // accepting edge E0 to ready
  localparam int SELFTEST_CYCLES = 49;  // E0 to valid and ready: 1 + 8 pair writes x 2 + 16 reads x 2

  // E0 to valid and ready for an L-row challenge: check, L writes (2 cycles), L-1 shorts (3), read (2)
  function automatic int challenge_cycles(input int len);
    return 1 + 2 * len + 3 * (len - 1) + 2;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("%.2f ns  FAIL: %s", $realtime, what);
    end
  endtask

  function automatic logic [3:0] row_of(input logic [19:0] rows, input int k);
    return rows[4*k +: 4];
  endfunction

  // The write rule: the row in slot k holds its checkerboard value bg ^ r[0] ^ c[0], complemented in mode 1 from
  // slot 2 on.
  function automatic logic [15:0] written_value(input logic bg, input logic mode, input int k, input logic [3:0] row);
    logic [15:0] data;
    for (int c = 0; c < 16; c++) data[c] = bg ^ row[0] ^ c[0] ^ (mode && k >= 2);
    return data;
  endfunction

  // Expected response: rows written by the rule, shorted in order, final row read.
  function automatic logic [15:0] expected_response(input logic bg, input logic mode, input int len,
                                                    input logic [19:0] rows);
    logic [15:0] row_data [5];
    for (int k = 0; k < len; k++) row_data[k] = written_value(bg, mode, k, row_of(rows, k));
    for (int i = 1; i < len; i++)
      for (int c = 0; c < 16; c++)
        if (row_data[i-1][c] !== row_data[i][c]) begin
          row_data[i-1][c] = array.short_bit(row_of(rows, i-1), row_of(rows, i), c);
          row_data[i][c]   = row_data[i-1][c];
        end
    return row_data[len-1];
  endfunction

  function automatic string expected_events(input int len, input logic [19:0] rows);
    string s = "";
    for (int r = 0; r < 16; r++)
      for (int k = 0; k < len; k++)
        if (row_of(rows, k) == r) begin
          s = {s, $sformatf("W%0d ", r)};
          break;
        end
    for (int i = 1; i < len; i++) s = {s, $sformatf("S%0d,%0d ", row_of(rows, i-1), row_of(rows, i))};
    return {s, $sformatf("R%0d ", row_of(rows, len-1))};
  endfunction

  // gated-domain outputs all low (pd high)
  function automatic bit gated_outputs_low();
    return {preb, eqb, wl_en, wen, wd, saen, en_b, addr_a, addr_b} === '0;
  endfunction

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // pd falls after a falling edge; sleep must fall 2 edges later and ready WAKE_CYCLES after that
  task automatic wake_up(output realtime pd_fall_at);
    int edges;
    @(negedge clk);
    pd = 1'b0;
    pd_fall_at = $realtime;
    edges = 0;
    while (sleep === 1'b1 && edges < 10) begin
      @(posedge clk);
      edges++;
      #0.1;
    end
    check(edges == 2, $sformatf("sleep fell %0d rising edges after pd (expected 2)", edges));
    check(gated_outputs_low(), "gated outputs not low at wake-up");
    edges = 0;
    while (ready !== 1'b1 && edges < 20) begin
      @(posedge clk);
      edges++;
      #0.1;
      if (ready !== 1'b1) check(!preb && !eqb && !wl_en, "precharge off or wordline on during wake-up");
    end
    check(edges == WAKE_CYCLES, $sformatf("ready rose %0d cycles after sleep fell (expected %0d)", edges, WAKE_CYCLES));
    check(valid === 1'b0 && response === 16'd0, $sformatf("valid %b response %h at ready: held through sleep", valid, response));
  endtask

  // every duplicate pair (j, k) of a challenge, j < k, k within the length, is refused; (0, 1) is the parity check
  task automatic run_duplicates(input logic mode);
    logic [3:0] distinct [5] = '{4'd5, 4'd10, 4'd3, 4'd12, 4'd7};
    logic [19:0] rows;
    for (int k = 2; k < 5; k++)
      for (int j = 0; j < k; j++) begin
        for (int i = 0; i < 5; i++) rows[4*i +: 4] = (i == k) ? distinct[j] : distinct[i];
        run_invalid(1'b0, mode, k + 1, rows, $sformatf("mode %0d, duplicate slots %0d,%0d, length %0d", mode, j, k, k + 1));
        if (k < 4) run_invalid(1'b0, mode, 5, rows, $sformatf("mode %0d, duplicate slots %0d,%0d, length 5", mode, j, k));
      end
  endtask

  // valid challenges from a fixed seed: lengths 2 to 5, both backgrounds, anything in the unused slots
  task automatic run_random(input logic mode, input int count);
    int seed = 2024, len, cycles;
    logic [19:0] rows;
    logic [3:0] row;
    bit taken;
    for (int n = 0; n < count; n++) begin
      len = 2 + $unsigned($random(seed)) % 4;
      rows = $random(seed);
      for (int k = 1; k < len; k++)
        do begin
          row = $random(seed);
          if (k == 1) row[0] = ~rows[0];  // rows 0 and 1 of opposite parity
          taken = 0;
          for (int j = 0; j < k; j++) taken |= rows[4*j +: 4] == row;
          rows[4*k +: 4] = row;
        end while (taken);
      run_challenge(1'($random(seed)), mode, len, rows, $sformatf("mode %0d, random %0d, %0d rows %h", mode, n, len, rows),
                    cycles);
    end
  endtask

  // pd rising at each half cycle of a 5-row challenge in the mode given: up to pd the response is the word before the
  // challenge (held) and valid 0; with pd the gated outputs drop at once with no pulse, and response and valid fall
  // to 0 and stay there asleep and through the wake-up; after a mode-1 abort a mode-0 challenge must answer as mode 0
  // does (nothing of the mode or the write flag survives the sleep). held leaves as the word the next step starts on.
  task automatic run_abort_sweep(input logic mode, inout logic [15:0] held);
    realtime pd_fall_at;
    int rises_before, cycles;
    for (int half = 0; half < 2 * challenge_cycles(5); half++) begin
      @(negedge clk);
      check(ready === 1'b1, "abort sweep: not ready");
      start = 1'b1; chal_bg = half[0]; chal_mode = mode; chal_len = 3'd5; chal_rows = 20'h6d2b1;
      @(posedge clk);  // E0
      fork #2.5 start = 1'b0; join_none
      #(2.5 * half + 1.2);
      check(valid === 1'b0 && response === held,
            $sformatf("abort %0d half cycles after E0: before pd, valid %b response %h, want 0 %h", half, valid, response, held));
      rises_before = array.rises;
      pd = 1'b1;
      #1;
      check(array.rises == rises_before, $sformatf("abort %0d half cycles after E0: a gated output pulsed", half));
      check(sleep === 1'b1 && ready === 1'b0 && gated_outputs_low(),
            $sformatf("abort %0d half cycles after E0: outputs not asleep", half));
      check(valid === 1'b0 && response === 16'd0,
            $sformatf("abort %0d half cycles after E0: valid %b response %h 1 ns after pd", half, valid, response));
      wait_cycles(3);
      check(array.rises == rises_before, $sformatf("abort %0d half cycles after E0: a gated output rose asleep", half));
      check(valid === 1'b0 && response === 16'd0,
            $sformatf("abort %0d half cycles after E0: valid %b response %h asleep", half, valid, response));
      wake_up(pd_fall_at);
      held = response;
      if (mode) begin
        run_challenge(~half[0], 1'b0, 3, 20'h00e27, $sformatf("mode 0 after a mode-1 abort at %0d half cycles", half), cycles);
        held = response;
      end
    end
  endtask

  // pd rising at 50 ps steps from 0.5 ns before the capture edge of a 2-row challenge to 0.5 ns after the
  // falling edge that follows it (where valid rises). From the accepting edge on, 0.02 ns after every change: valid 1
  // only with the complete new word, the response the word before (0, the wake-up before each step cleared it) or the
  // new word, never a mix, never an unknown; both 0 from pd rising. pd before the capture edge gives no valid, pd
  // after valid rose finds it read 1.
  bit          capture_watch = 0, capture_valid;
  logic [15:0] capture_want, capture_held;
  int          capture_errors = 0;
  task automatic capture_sample();
    string what = "";
    if ((^{valid, response}) === 1'bx) what = "unknown";
    else if (valid === 1'b1 && response !== capture_want) what = "valid with a word not the new one";
    else if (response !== capture_held && response !== capture_want && response !== 16'd0) what = "a mixed word";
    else if (pd === 1'b1 && {valid, response} !== '0) what = "not 0 after pd";
    if (valid === 1'b1) capture_valid = 1;
    if (what != "") begin
      failures++;
      capture_errors++;
      if (capture_errors <= 10)
        $display("%.2f ns  FAIL: capture sweep: %s (valid %b response %h, new %h, before %h)", $realtime, what, valid,
                 response, capture_want, capture_held);
    end
  endtask
  always @(valid or response or pd) if (capture_watch) fork #0.02 capture_sample(); join_none

  task automatic run_capture_sweep();
    realtime pd_fall_at, offset;
    logic [19:0] rows;
    logic bg;
    int steps = 0, valid_high = 0;
    for (int k = 0; k <= 70; k++) begin
      offset = -0.5 + 0.05 * k;  // from the capture edge; its falling edge is at +2.5
      bg = steps[0];  // alternate the background so the words of one step and the next differ
      rows = bg ? 20'h000c9 : 20'h00043;
      capture_want = expected_response(bg, 1'b0, 2, rows);
      capture_held = response;
      capture_valid = 0;
      @(negedge clk);
      check(ready === 1'b1, "capture sweep: not ready");
      start = 1'b1; chal_bg = bg; chal_mode = 1'b0; chal_len = 3'd2; chal_rows = rows; selftest = 1'b0;
      @(posedge clk);  // E0: valid falls here
      #0.1 capture_watch = 1;
      capture_sample();
      #2.4 start = 1'b0;
      repeat (challenge_cycles(2) - 1) @(posedge clk);
      #(5.0 + offset) pd = 1'b1;  // the next rising edge captures
      #0.2;
      check(valid === 1'b0 && response === 16'd0,
            $sformatf("capture sweep %.2f ns: valid %b response %h 0.2 ns after pd", offset, valid, response));
      wait_cycles(3);
      if (offset > 2.6) check(capture_valid, $sformatf("capture sweep %.2f ns: pd after valid rose, valid never read 1", offset));
      if (offset < 0.0) check(!capture_valid, $sformatf("capture sweep %.2f ns: pd before the capture edge gave valid", offset));
      wake_up(pd_fall_at);
      #0.1 capture_watch = 0;
      if (capture_valid) valid_high++;
      steps++;
    end
    $display("capture sweep: %0d pd times, valid read 1 before pd in %0d", steps, valid_high);
  endtask

`ifndef GATE_LEVEL
  // Every flop of the wake part (vdda) and of the gated part (vddl) set to X while asleep (both supplies are off, so
  // each powers up in any state); the wake-up and a challenge after it must show no X on any output or flop: the wake
  // part is cleared by wake_clr_n, the gated part by gated_rst_n.
  task automatic deposit_gated_x();
    force dut.u_std.u_wake.awake_meta = 'x; force dut.u_std.u_wake.awake = 'x;
    force dut.u_std.u_wake.wake_1 = 'x;     force dut.u_std.u_wake.wake_2 = 'x;
    force dut.u_std.u_wake.wake_done = 'x;
    force dut.u_std.u_gated.state[0] = 1'bx; force dut.u_std.u_gated.state[1] = 1'bx;  // enums: bit by bit
    force dut.u_std.u_gated.op[0] = 1'bx;    force dut.u_std.u_gated.op[1] = 1'bx;
    force dut.u_std.u_gated.op[2] = 1'bx;    force dut.u_std.u_gated.op[3] = 1'bx;
    force dut.u_std.u_gated.addr_a = 'x;     force dut.u_std.u_gated.addr_b = 'x;
    force dut.u_std.u_gated.en_b = 'x;       force dut.u_std.u_gated.wd = 'x;
    force dut.u_std.u_gated.bg = 'x;         force dut.u_std.u_gated.last = 'x;
    force dut.u_std.u_gated.mode = 'x;       force dut.u_std.u_gated.invert = 'x;
    force dut.u_std.u_gated.rows = 'x;       force dut.u_std.u_gated.written = 'x;
    force dut.u_std.u_gated.g_done = 'x;     force dut.u_std.u_gated.saen_q = 'x;
    force dut.u_std.u_gated.edge_rise = 'x;  force dut.u_std.u_gated.edge_fall = 'x;
    force dut.u_std.u_gated.response_q = 'x; force dut.u_std.u_gated.v_rise = 'x;
    force dut.u_std.u_gated.v_fall = 'x;
    #0.01;
    release dut.u_std.u_wake.awake_meta; release dut.u_std.u_wake.awake;
    release dut.u_std.u_wake.wake_1;     release dut.u_std.u_wake.wake_2;
    release dut.u_std.u_wake.wake_done;
    release dut.u_std.u_gated.state[0];  release dut.u_std.u_gated.state[1];
    release dut.u_std.u_gated.op[0];     release dut.u_std.u_gated.op[1];
    release dut.u_std.u_gated.op[2];     release dut.u_std.u_gated.op[3];
    release dut.u_std.u_gated.addr_a;    release dut.u_std.u_gated.addr_b;
    release dut.u_std.u_gated.en_b;      release dut.u_std.u_gated.wd;
    release dut.u_std.u_gated.bg;        release dut.u_std.u_gated.last;
    release dut.u_std.u_gated.mode;      release dut.u_std.u_gated.invert;
    release dut.u_std.u_gated.rows;      release dut.u_std.u_gated.written;
    release dut.u_std.u_gated.g_done;    release dut.u_std.u_gated.saen_q;
    release dut.u_std.u_gated.edge_rise; release dut.u_std.u_gated.edge_fall;
    release dut.u_std.u_gated.response_q; release dut.u_std.u_gated.v_rise;
    release dut.u_std.u_gated.v_fall;
  endtask

  function automatic bit gated_flops_known();
    return (^{dut.u_std.u_wake.awake_meta, dut.u_std.u_wake.awake, dut.u_std.u_wake.wake_1, dut.u_std.u_wake.wake_2,
              dut.u_std.u_wake.wake_done,
              dut.u_std.u_gated.state, dut.u_std.u_gated.op, dut.u_std.u_gated.addr_a, dut.u_std.u_gated.addr_b,
              dut.u_std.u_gated.en_b, dut.u_std.u_gated.wd, dut.u_std.u_gated.bg, dut.u_std.u_gated.mode,
              dut.u_std.u_gated.invert, dut.u_std.u_gated.last, dut.u_std.u_gated.rows, dut.u_std.u_gated.written,
              dut.u_std.u_gated.g_done, dut.u_std.u_gated.saen_q, dut.u_std.u_gated.edge_rise,
              dut.u_std.u_gated.edge_fall, dut.u_std.u_gated.response_q, dut.u_std.u_gated.v_rise,
              dut.u_std.u_gated.v_fall}) !== 1'bx;
  endfunction
`endif

  wire [36:0] all_outputs = {response, valid, ready, sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, addr_a, addr_b, en_b,
                             wl_keep, clamp};
  bit  x_watch = 0;
  int  x_seen = 0;
  always @(clk or all_outputs) if (x_watch && (^all_outputs) === 1'bx) x_seen++;  // ^ of any X or Z bit is X

`ifndef GATE_LEVEL
  // After a refused check: no gated flop unknown, and no output unknown through the challenge that follows
  task automatic after_refusal(input string name);
    int cycles;
    check(gated_flops_known(), {name, ": a gated flop is unknown after the refusal"});
    x_seen = 0;
    x_watch = 1;
    run_challenge(1'b0, 1'b0, 2, 20'h00043, {name, ": the 2-row (3,4) after the refusal"}, cycles);
    x_watch = 0;
    check(x_seen == 0, $sformatf("%s: an output unknown at %0d samples from the refusal through the next challenge", name,
                                 x_seen));
    x_seen = 0;
  endtask
`endif

  // One start strobe. Returns the rising edges from the accepting edge E0 to the edge at which ready
  // comes back (the capture edge), and that count again if valid rose at the falling edge after it (0 if it
  // stayed low). Returns 0.1 ns after that falling edge.
  task automatic apply_challenge(input logic bg, input logic mode, input int len, input logic [19:0] rows,
                                 input logic st, output int cycles, output int valid_cycles);
    @(negedge clk);
    check(ready === 1'b1, "apply_challenge: not ready");
    start = 1'b1; chal_bg = bg; chal_mode = mode; chal_len = 3'(len); chal_rows = rows; selftest = st;
    @(negedge clk);
    // latched, not followed
    start = 1'b0; chal_bg = ~bg; chal_mode = ~mode; chal_len = 3'd7; chal_rows = ~rows; selftest = 1'b0;
    check(ready === 1'b0 && valid === 1'b0, "ready or valid still high after the accepting edge");
    cycles = 0;
    valid_cycles = 0;
    while (ready !== 1'b1 && cycles < 300) begin
      @(posedge clk);
      cycles++;
      #0.1;
      if (valid === 1'b1 && valid_cycles == 0) valid_cycles = cycles;
    end
    check(ready === 1'b1, "ready did not return");
    // valid rises at the falling edge after the capture edge (where ready rose), never with it
    check(valid_cycles == 0, $sformatf("valid rose at rising edge %0d after E0, with or before ready", valid_cycles));
    @(negedge clk);
    #0.1;
    if (valid === 1'b1 && valid_cycles == 0) valid_cycles = cycles;
  endtask

  task automatic run_challenge(input logic bg, input logic mode, input int len, input logic [19:0] rows,
                               input string name, output int cycles);
    logic [15:0] expected;
    logic [3:0] row;
    string want;
    int valid_cycles;
    array.events = "";
    array.first_short_seen = 0;
    apply_challenge(bg, mode, len, rows, 1'b0, cycles, valid_cycles);
    check(valid_cycles == cycles, $sformatf("%s: valid rose %0d cycles after E0, ready %0d", name, valid_cycles, cycles));
    check(cycles == challenge_cycles(len), $sformatf("%s: %0d cycles E0 to valid, expected %0d",
                                                      name, cycles, challenge_cycles(len)));
    expected = expected_response(bg, mode, len, rows);
    want = expected_events(len, rows);
    check(array.first_short_seen, {name, ": no short"});
    for (int k = 0; k < len; k++) begin
      row = row_of(rows, k);
      check(array.at_first_short[row] === written_value(bg, mode, k, row),
            $sformatf("%s: row %0d (slot %0d) holds %h at the first short, expected %h", name, row, k,
                      array.at_first_short[row], written_value(bg, mode, k, row)));
    end
    check(valid === 1'b1, {name, ": valid low"});
    check(response === expected, $sformatf("%s: response %h, expected %h", name, response, expected));
    check(array.events == want, $sformatf("%s: events '%s', expected '%s'", name, array.events, want));
  endtask

  task automatic run_invalid(input logic bg, input logic mode, input int len, input logic [19:0] rows,
                             input string name);
    logic [15:0] response_before;
    int cycles, valid_cycles, rises_before;
    response_before = response;
    rises_before = array.rises;
    apply_challenge(bg, mode, len, rows, 1'b0, cycles, valid_cycles);
    check(valid === 1'b0 && valid_cycles == 0, {name, ": valid high"});
    check(response === response_before, {name, ": response changed"});
    check(array.rises == rises_before, {name, ": array accessed"});
    check(cycles == INVALID_CYCLES, $sformatf("%s: ready back %0d cycles after E0, expected %0d",
                                              name, cycles, INVALID_CYCLES));
    if (cycles > invalid_cycles_max) invalid_cycles_max = cycles;
  endtask

  task automatic run_selftest(input logic bg, input logic mode, input logic [15:0] want_mask, input string name);
    int cycles, valid_cycles;
    string want = "";
    array.events = "";
    apply_challenge(bg, mode, 3, 20'h5a3c9, 1'b1, cycles, valid_cycles);  // rows, length and mode are ignored
    for (int p = 0; p < 16; p++)
      if (p[1] == 0) want = {want, $sformatf("W%0d W%0d ", p, p + 2)};
    for (int r = 0; r < 16; r++) want = {want, $sformatf("R%0d ", r)};
    check(valid === 1'b1, {name, ": valid low"});
    check(response === want_mask, $sformatf("%s: mask %h, expected %h", name, response, want_mask));
    check(array.events == want, $sformatf("%s: events '%s'", name, array.events));
    check(cycles == SELFTEST_CYCLES && valid_cycles == cycles,
          $sformatf("%s: valid %0d and ready %0d cycles after E0, expected %0d", name, valid_cycles, cycles, SELFTEST_CYCLES));
    $display("%s: %0d cycles, mask %h", name, cycles, response);
  endtask

  // the fixed challenge set in one mode: lengths 2 to 5, both backgrounds, rows written in ascending row order
  // (not slot order), repeats past the length; cycles_of_len[L] takes the cycles of an L-row challenge
  int cycles_of_len [6];
  task automatic run_fixed(input logic mode);
    int cycles;
    string m;
    m = mode ? "mode 1, " : "";
    run_challenge(1'b1, mode, 2, 20'h000c9, {m, "2-row (9,12) bg 1"}, cycles_of_len[2]);
    run_challenge(1'b0, mode, 3, 20'h00e27, {m, "3-row (7,2,14)"}, cycles_of_len[3]);
    run_challenge(1'b1, mode, 3, 20'h00e27, {m, "3-row (7,2,14) bg 1"}, cycles);
    run_challenge(1'b1, mode, 5, 20'h4a3f8, {m, "5-row (8,15,3,10,4)"}, cycles);
    run_challenge(1'b0, mode, 5, 20'h01234, {m, "5-row (4,3,2,1,0)"}, cycles_of_len[5]);
    run_challenge(1'b0, mode, 5, 20'h43210, {m, "5-row (0,1,2,3,4)"}, cycles);
    run_challenge(1'b1, mode, 4, 20'hbf0e1, {m, "4-row (1,14,0,15)"}, cycles_of_len[4]);
    run_challenge(1'b0, mode, 4, 20'h0e1f0, {m, "4-row (0,15,1,14)"}, cycles);
    // slots past the length are not part of the challenge: repeats there are no duplicates
    run_challenge(1'b0, mode, 2, 20'h33343, {m, "2-row (3,4), slots 2-4 repeat row 3"}, cycles);
    run_challenge(1'b1, mode, 3, 20'hb9b29, {m, "3-row (9,2,11), slots 3-4 repeat rows 0 and 2"}, cycles);
    run_challenge(1'b0, mode, 4, 20'h1f6a1, {m, "4-row (1,10,6,15), slot 4 repeats row 1"}, cycles);
  endtask

  task automatic run_invalid_set(input logic mode);
    string m;
    m = mode ? "mode 1, " : "";
    run_invalid(1'b0, mode, 1, 20'h00001, {m, "length 1"});
    run_invalid(1'b0, mode, 0, 20'h00021, {m, "length 0"});
    run_invalid(1'b1, mode, 6, 20'h54321, {m, "length 6"});
    run_invalid(1'b0, mode, 7, 20'h54321, {m, "length 7"});
    run_invalid(1'b0, mode, 2, 20'h00042, {m, "equal parity (2,4)"});
    run_invalid(1'b1, mode, 4, 20'h0b731, {m, "equal parity (1,3,7,11)"});
    run_invalid(1'b0, mode, 3, 20'h00121, {m, "duplicate (1,2,1)"});
    run_invalid(1'b0, mode, 5, 20'h69630, {m, "duplicate (0,3,6,9,6)"});
    run_invalid(1'b1, mode, 5, 20'h3ba23, {m, "duplicate (3,2,10,11,3)"});
    run_duplicates(mode);
  endtask

  initial begin
    realtime pd_fall_at, valid_at;
    int cycles, cycles_ab, cycles_ba;
    int cycles_of_len_0 [6];
    logic [15:0] response_ab, response_ba, held;

    // reset with pd high
    #1 rst_n = 1'b0;
    wait_cycles(3);
    @(negedge clk) rst_n = 1'b1;
    wait_cycles(4);
    check(sleep === 1'b1 && ready === 1'b0 && valid === 1'b0 && response === 16'd0 && gated_outputs_low(),
          "state after reset");
    rest_watch = 1;

    // wake-up, then a 2-row challenge as soon as ready: pd falling to valid
    wake_up(pd_fall_at);
    $display("pd falling to ready %.1f ns", $realtime - 0.1 - pd_fall_at);  // wake_up returns 0.1 ns after the edge
    run_challenge(1'b0, 1'b0, 2, 20'h00043, "2-row (3,4)", cycles_ab);
    valid_at = $realtime - 0.1;
    response_ab = response;
    $display("2-row challenge: %0d cycles E0 to valid, pd falling to valid %.1f ns",
             cycles_ab, valid_at - pd_fall_at);

    // order: (4,3) against (3,4), same writes in address order
    run_challenge(1'b0, 1'b0, 2, 20'h00034, "2-row (4,3)", cycles_ba);
    response_ba = response;
    check(response_ab === response_ba, "(a,b) and (b,a) differ in this symmetric array model");
    check(cycles_ab == cycles_ba, "(a,b) and (b,a) take different times");
    // a length-2 challenge in mode 1 is the mode-0 challenge: no slot 2
    run_challenge(1'b0, 1'b1, 2, 20'h00043, "mode 1, 2-row (3,4)", cycles);
    check(response === response_ab, "mode 1, 2-row (3,4): differs from mode 0");

    // both modes over the fixed set and 200 random challenges a mode; the same cycle counts in both
    run_fixed(1'b0);
    for (int len = 2; len <= 5; len++) cycles_of_len_0[len] = cycles_of_len[len];
    run_fixed(1'b1);
    for (int len = 2; len <= 5; len++)
      check(cycles_of_len[len] == cycles_of_len_0[len], $sformatf("length %0d: %0d cycles in mode 1, %0d in mode 0", len,
                                                                 cycles_of_len[len], cycles_of_len_0[len]));
    run_random(1'b0, 200);
    run_random(1'b1, 200);
    $display("challenge cycles E0 to valid and ready: L=2 %0d, L=3 %0d, L=4 %0d, L=5 %0d",
             cycles_of_len[2], cycles_of_len[3], cycles_of_len[4], cycles_of_len[5]);

    // invalid challenges, in both modes
    run_invalid_set(1'b0);
    run_invalid_set(1'b1);
`ifndef GATE_LEVEL
    // an unknown background or mode at the check refuses, as an unknown check does (the RTL's simulation view), and
    // leaves no register unknown
    run_invalid(1'bx, 1'b0, 2, 20'h00043, "chal_bg unknown");
    after_refusal("chal_bg unknown");
    run_invalid(1'b0, 1'bx, 3, 20'h00e27, "chal_mode unknown");
    after_refusal("chal_mode unknown");
    run_invalid(1'b1, 1'bx, 2, 20'h00043, "chal_mode unknown, length 2");
    after_refusal("chal_mode unknown, length 2");
    // X on a used row bit that leaves the check definite: (7, 12 or 14, 4) with X on bit 5 (slot 1) and (7, 12, 4
    // or 6) with X on bit 9 (slot 2), every pair distinct and rows 0 and 1 of opposite parity either way
    begin
      logic [19:0] rows;
      rows = 20'hf44c7;
      rows[5] = 1'bx;
      run_invalid(1'b0, 1'b0, 3, rows, "chal_rows[5] unknown in slot 1, (7, 12 or 14, 4)");
      after_refusal("chal_rows[5] unknown");
      rows = 20'hf44c7;
      rows[9] = 1'bx;
      run_invalid(1'b1, 1'b1, 3, rows, "mode 1, chal_rows[9] unknown in slot 2, (7, 12, 4 or 6)");
      after_refusal("chal_rows[9] unknown");
      // X in a slot past the length is no part of the challenge: (7, 12) answers as with slot 2 known
      rows = 20'hf44c7;
      rows[9] = 1'bx;
      run_challenge(1'b0, 1'b0, 2, rows, "2-row (7, 12), chal_rows[9] unknown past the length", cycles);
    end
`endif
    $display("invalid challenges: ready back at most %0d cycles after E0", invalid_cycles_max);
    // start while busy is ignored
    begin
      string want;
      want = expected_events(3, 20'h00a50);
      array.events = "";
      @(negedge clk);
      start = 1'b1; chal_bg = 1'b0; chal_mode = 1'b1; chal_len = 3'd3; chal_rows = 20'h00a50; selftest = 1'b0;
      @(negedge clk);
      start = 1'b0;
      repeat (4) @(negedge clk);
      start = 1'b1; chal_mode = 1'b0; chal_len = 3'd2; chal_rows = 20'h00076; selftest = 1'b1;  // busy: ignored
      @(negedge clk);
      start = 1'b0; selftest = 1'b0;
      cycles = 0;
      while (ready !== 1'b1 && cycles < 300) begin
        @(negedge clk);
        cycles++;
      end
      #0.1;  // valid rises at this falling edge
      check(valid === 1'b1 && response === expected_response(1'b0, 1'b1, 3, 20'h00a50),
            "start while busy changed the result");
      check(array.events == want, $sformatf("start while busy: events '%s'", array.events));
    end

    // response and valid fall with pd, with no clock edge (the clock stops with pd), and read 0 asleep and through
    // the wake-up: nothing is held through sleep
    check(valid === 1'b1 && response !== 16'd0, $sformatf("before pd: valid %b response %h, no answer to clear", valid,
                                                          response));
    @(negedge clk);
    pd = 1'b1;
    clk_run = 1'b0;
    #1;
    check(sleep === 1'b1 && ready === 1'b0 && gated_outputs_low(), "pd: outputs not asleep");
    check(valid === 1'b0 && response === 16'd0,
          $sformatf("pd, clock stopped: valid %b response %h 1 ns after pd", valid, response));
    #20;
    check(valid === 1'b0 && response === 16'd0, "pd, clock stopped: valid or response back 21 ns after pd");
    clk_run = 1'b1;
    wait_cycles(5);
    check(valid === 1'b0 && response === 16'd0, "valid or response not 0 asleep");
    wake_up(pd_fall_at);
    held = response;

    // pd abort mid-challenge, clock stopped with pd: no clock needed to clear the gated outputs
    @(negedge clk);
    start = 1'b1; chal_bg = 1'b1; chal_mode = 1'b0; chal_len = 3'd5; chal_rows = 20'h9e5c1;
    @(negedge clk);
    start = 1'b0;
    repeat (13) @(negedge clk);
    #1.2;
    pd = 1'b1;
    clk_run = 1'b0;
    #1;
    check(sleep === 1'b1 && ready === 1'b0 && gated_outputs_low(), "pd abort: outputs not asleep without clock");
    check(valid === 1'b0 && response === 16'd0, "pd abort: valid or response not 0 without clock");
    #20;
    clk_run = 1'b1;
    wait_cycles(6);
    check(valid === 1'b0 && response === 16'd0, "pd abort: valid or response not 0 in sleep");
    wake_up(pd_fall_at);
    held = response;
    run_abort_sweep(1'b0, held);
    run_challenge(1'b1, 1'b0, 5, 20'h9e5c1, "5-row after abort", cycles);
    // pd at every half cycle of a mode-1 challenge (its writes among them), a mode-0 challenge after each wake-up
    held = response;
    run_abort_sweep(1'b1, held);
    run_capture_sweep();

`ifndef GATE_LEVEL
    // unknown wake and gated flops through sleep: cleared by wake_clr_n and gated_rst_n before the wake-up lets them run
    @(negedge clk) pd = 1'b1;
    wait_cycles(2);
    check(sleep === 1'b1, "X deposit: not asleep");
    deposit_gated_x();
    check(!gated_flops_known(), "X deposit: the deposit did not take");
    wait_cycles(3);  // in RTL a held asynchronous clear acts at a clock edge; on silicon at once
    x_watch = 1;     // from here on, through the wake-up and a challenge, no output may be unknown
    wake_up(pd_fall_at);
    check(gated_flops_known(), "X deposit: a gated flop still unknown at ready");
    run_challenge(1'b0, 1'b1, 3, 20'h00e27, "mode 1, 3-row after an X deposit", cycles);
    check(gated_flops_known(), "X deposit: a gated flop unknown after a challenge");
    x_watch = 0;
    check(x_seen == 0, $sformatf("X deposit: an output was unknown at %0d samples", x_seen));
`endif

    // selftest, both backgrounds, then with one bad cell; with chal_mode high, and right after a mode-1 challenge
    // (the write flag of its last row must not reach the selftest's writes)
    run_selftest(1'b0, 1'b0, 16'h0000, "selftest bg 0");
    run_selftest(1'b1, 1'b0, 16'h0000, "selftest bg 1");
    run_challenge(1'b1, 1'b1, 5, 20'h4a3f8, "mode 1, 5-row (8,15,3,10,4) before a selftest", cycles);
    run_selftest(1'b0, 1'b1, 16'h0000, "selftest bg 0, chal_mode 1");
    run_challenge(1'b0, 1'b1, 3, 20'h00e27, "mode 1, 3-row (7,2,14) before a selftest", cycles);
    run_selftest(1'b1, 1'b1, 16'h0000, "selftest bg 1, chal_mode 1");
    array.fault_row = 6;
    array.fault_col = 9;
    run_selftest(1'b0, 1'b0, 16'h0200, "selftest bg 0, cell (6,9) bad");
    run_selftest(1'b1, 1'b1, 16'h0200, "selftest bg 1, chal_mode 1, cell (6,9) bad");
    array.fault_row = -1;

    check(array.violations == 0, $sformatf("%0d phase-rule violations", array.violations));
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS ctrl_tb");
    else begin
      $display("FAIL ctrl_tb");
      $fatal(1, "ctrl_tb: %0d failures", failures);
    end
    $finish;
  end

  initial begin
    #200000;
    $display("failures = timeout");
    $fatal(1, "ctrl_tb: time-out");
  end
endmodule
