// The self-checking logic bench around the macro's timed model (model/knotrow_macro_model.sv, the controller's RTL
// inside). Every check reads the array's side, the model's cells, never the controller's wd:
//   - every challenged row holds (r + c) mod 2 xor background just before the first short, complemented from slot 2
//     on in mode 1 (chal_mode);
//   - the shorts are the challenge's pairs (row i-1, row i), in order, and the response is the final row after them,
//     each short decided by the model's strengths (the bench works the same rule on its own copy of the rows);
//   - valid rises a fixed number of cycles after the accepting edge, ready returns, the wake count is exact;
//   - invalid challenges (length, parity, duplicates) leave the array, valid and the response untouched;
//   - pd aborts at every half cycle of a 5-row challenge (mode 1 in every other pair of half cycles) drop every
//     array control at once and clear the response and valid, which read 0 asleep and through the wake-up (nothing
//     is held through sleep), and the next wake-up answers a mode-0 challenge correctly;
//   - selftest gives a zero mask on a good array and the stuck columns' bits with stuck sense outputs (forced from
//     this bench on the model's sa_out).
// The model's parameters come from +params=FILE (scripts/logic_figures.sh writes a file of pseudo-random strengths
// from a fixed seed: the logic, not the corner, is under test). Prints 'failures = N' and PASS or FAIL.
`timescale 1ps/1ps

module logic_tb;
  localparam int T = 5000;               // 200 MHz
  localparam int WAKE_CYCLES = 3;        // sleep falling to ready rising
  localparam int INVALID_CYCLES = 1;     // accepting edge to ready back
  // accepting edge E0 to the capture edge: check, L writes (2 cycles), L-1 shorts (3), read (2); valid rises at the
  // falling edge after it
  function automatic int challenge_cycles(int len);
    return 1 + 2 * len + 3 * (len - 1) + 2;
  endfunction
  localparam int SELFTEST_CYCLES = 1 + 8 * 2 + 16 * 2;

  logic        clk = 1'b1, rst_n = 1'b0, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = '0;
  logic [19:0] chal_rows = '0;
  logic [15:0] response;
  logic        valid, ready;

  wire         vdd = 1'b1, vddc = 1'b1, vss = 1'b0;
  knotrow_macro dut (.*);

  always #(T / 2) clk = ~clk;

  int failures = 0, checks = 0;
  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("%0t ps  FAIL: %s", $time, what);
    end
  endtask

  // ---- what the array sees: shorts in order, the rows at the first short, array controls during aborts
  string shorts = "";
  bit first_short_seen = 0, watch_first = 0;
  logic [15:0] at_first_short [16];
  int pulses = 0;
  always @(posedge dut.u_model.wl_en) if (dut.u_model.wl_en === 1'b1) begin
    pulses++;
    if (dut.u_model.en_b && dut.u_model.addr_b != dut.u_model.addr_a && !dut.u_model.wen) begin
      shorts = {shorts, $sformatf("%0d,%0d ", dut.u_model.addr_a, dut.u_model.addr_b)};
      if (watch_first && !first_short_seen) begin
        first_short_seen = 1;
        for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) at_first_short[r][c] = dut.u_model.mem[r][c];
      end
    end
  end

  function automatic logic [3:0] row_of(logic [19:0] rows, int k);
    return rows[4 * k +: 4];
  endfunction

  // the model's rule, on the bench's own copy: y holds q = 1, x q = 0; q ends 1 when the balance favours y; n_bl
  // and n_blb the neighbouring columns' cells that pull the lines beside bl and blb
  function automatic real neighbour(real n);   // N at n pulls, linear between whole pulls
    return (n <= 1.0) ? n * dut.u_model.neighbour_mv[1]
                      : dut.u_model.neighbour_mv[1] + (n - 1.0) * (dut.u_model.neighbour_mv[2] - dut.u_model.neighbour_mv[1]);
  endfunction

  // a dummy column's two cells holding v, an unknown one (left by a fight there) half a pull
  function automatic real dummy_pulls(logic qa, logic qb, logic v);
    return (qa === 1'bx ? 0.5 : real'(qa == v)) + (qb === 1'bx ? 0.5 : real'(qb == v));
  endfunction

  function automatic logic fight(logic qa, logic qb, int a, int b, int c, real n_bl, real n_blb);
    int xr, yr;
    real margin;
    if (qa == qb) return qa;
    yr = qa ? a : b;
    xr = qa ? b : a;
    margin = dut.u_model.offset_mv + neighbour(n_blb) - neighbour(n_bl);
    for (int d = 0; d < 6; d++) for (int m = 0; m < 4; m++)
      margin += dut.u_model.weight[d][m] * (dut.u_model.x[yr][c][d][m] - dut.u_model.x[xr][c][(d + 3) % 6][m]);
    return (margin > 0) ? 1'b1 : 1'b0;
  endfunction

  // the write rule: slot k's row r holds bg ^ r[0] ^ c[0] in column c, complemented in mode 1 from slot 2 on
  function automatic logic written(logic bg, logic mode, int k, logic [3:0] r, int c);
    return bg ^ r[0] ^ c[0] ^ (mode && k >= 2);
  endfunction

  // each short's columns from the cells before it: column c - 1's cells holding 1 pull the blb beside c's bl, column
  // c + 1's holding 0 the bl beside its blb; beyond the array the dummy columns -1 and 16, written as those columns,
  // their cells unknown (half a pull) once a fight there has ended
  function automatic logic [15:0] expected_response(logic bg, logic mode, int len, logic [19:0] rows);
    logic [15:0] data [5];
    logic dummy [5][2];
    logic [15:0] settled;
    real n_bl, n_blb;
    for (int k = 0; k < len; k++) begin
      for (int c = 0; c < 16; c++) data[k][c] = written(bg, mode, k, row_of(rows, k), c);
      dummy[k][0] = written(bg, mode, k, row_of(rows, k), -1);
      dummy[k][1] = written(bg, mode, k, row_of(rows, k), 16);
    end
    for (int i = 1; i < len; i++) begin
      for (int c = 0; c < 16; c++) begin
        n_bl = (c == 0) ? dummy_pulls(dummy[i - 1][0], dummy[i][0], 1'b1)
                        : int'(data[i - 1][c - 1] == 1'b1) + int'(data[i][c - 1] == 1'b1);
        n_blb = (c == 15) ? dummy_pulls(dummy[i - 1][1], dummy[i][1], 1'b0)
                          : int'(data[i - 1][c + 1] == 1'b0) + int'(data[i][c + 1] == 1'b0);
        settled[c] = fight(data[i - 1][c], data[i][c], row_of(rows, i - 1), row_of(rows, i), c, n_bl, n_blb);
      end
      data[i - 1] = settled;
      data[i] = settled;
      for (int side = 0; side < 2; side++)
        if (dummy[i - 1][side] !== dummy[i][side]) begin
          dummy[i - 1][side] = 1'bx;
          dummy[i][side] = 1'bx;
        end
    end
    return data[len - 1];
  endfunction

  function automatic string expected_shorts(int len, logic [19:0] rows);
    string s = "";
    for (int i = 1; i < len; i++) s = {s, $sformatf("%0d,%0d ", row_of(rows, i - 1), row_of(rows, i))};
    return s;
  endfunction

  function automatic bit array_controls_low();
    return {dut.u_model.wl_en, dut.u_model.wen, dut.u_model.saen, dut.u_model.preb, dut.u_model.eqb} === 5'b0;
  endfunction

  // ---- wake-up: pd falls after a falling edge; ready rises WAKE_CYCLES rising edges after sleep falls
  task automatic wake_up();
    int edges;
    @(negedge clk);
    pd = 1'b0;
    wait (dut.u_model.sleep === 1'b0);
    edges = 0;
    while (ready !== 1'b1 && edges < 40) begin
      @(posedge clk);
      edges++;
      #(T / 4);
      if (ready !== 1'b1) check(array_controls_low(), "an array control high during the wake-up");
      check(valid === 1'b0 && response === 16'd0, $sformatf("valid %b response %h during the wake-up", valid, response));
    end
    // ready leaves the model out_rise_ps after the edge; sleep fell just after the edge before the first counted
    check(edges == WAKE_CYCLES, $sformatf("ready %0d cycles after sleep fell, expected %0d", edges, WAKE_CYCLES));
  endtask

  // one start strobe on the edge after the inputs settle; returns the rising edges from the accepting edge E0 to
  // valid's rise (counted at each falling edge: valid rises at the falling edge after the capture edge)
  task automatic apply(logic bg, logic mode, int len, logic [19:0] rows, logic st, output int cycles,
                       output bit valid_rose);
    @(negedge clk);
    check(ready === 1'b1, "not ready for a start");
    start = 1'b1; chal_bg = bg; chal_mode = mode; chal_len = 3'(len); chal_rows = rows; selftest = st;
    @(posedge clk);  // E0
    @(negedge clk);
    // latched, not followed
    start = 1'b0; chal_bg = ~bg; chal_mode = ~mode; chal_len = 3'd7; chal_rows = ~rows; selftest = 1'b0;
    cycles = 0;
    valid_rose = 0;
    while (!valid_rose && ready !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      #(T / 4);
      valid_rose = valid === 1'b1;
    end
    if (!valid_rose) begin  // an invalid challenge: ready back, valid low
      #(T / 4);
    end
  endtask

  task automatic run_challenge(logic bg, logic mode, int len, logic [19:0] rows, string name);
    int cycles;
    bit rose;
    logic [15:0] want;
    logic [3:0] r;
    shorts = "";
    first_short_seen = 0;
    watch_first = 1;
    want = expected_response(bg, mode, len, rows);
    apply(bg, mode, len, rows, 1'b0, cycles, rose);
    watch_first = 0;
    check(rose, {name, ": valid did not rise"});
    check(cycles == challenge_cycles(len), $sformatf("%s: valid %0d cycles after the accepting edge, expected %0d",
                                                      name, cycles, challenge_cycles(len)));
    check(first_short_seen, {name, ": no short"});
    for (int k = 0; k < len; k++) begin
      r = row_of(rows, k);
      for (int c = 0; c < 16; c++)
        check(at_first_short[r][c] === written(bg, mode, k, r, c),
              $sformatf("%s: cell (%0d, %0d) holds %b before the first short, expected %b", name, r, c,
                        at_first_short[r][c], written(bg, mode, k, r, c)));
    end
    check(shorts == expected_shorts(len, rows), $sformatf("%s: shorts '%s', expected '%s'", name, shorts,
                                                           expected_shorts(len, rows)));
    check(response === want, $sformatf("%s: response %h, expected %h", name, response, want));
    wait (ready === 1'b1);
  endtask

  task automatic run_invalid(logic mode, int len, logic [19:0] rows, string name);
    int cycles, pulses_before;
    bit rose;
    logic [15:0] held;
    held = response;
    pulses_before = pulses;
    apply(1'b0, mode, len, rows, 1'b0, cycles, rose);
    check(!rose && valid === 1'b0, {name, ": valid rose"});
    check(cycles == INVALID_CYCLES, $sformatf("%s: ready back %0d cycles after the accepting edge, expected %0d",
                                              name, cycles, INVALID_CYCLES));
    check(pulses == pulses_before, {name, ": the array was accessed"});
    check(response === held, {name, ": the response changed"});
  endtask

  task automatic run_selftest(logic bg, logic mode, logic [15:0] want, string name);
    int cycles;
    bit rose;
    apply(bg, mode, 3, 20'h5a3c9, 1'b1, cycles, rose);  // rows, length and mode on the pins are ignored
    check(rose, {name, ": valid did not rise"});
    check(cycles == SELFTEST_CYCLES, $sformatf("%s: valid %0d cycles after the accepting edge, expected %0d", name,
                                               cycles, SELFTEST_CYCLES));
    check(response === want, $sformatf("%s: mask %h, expected %h", name, response, want));
    wait (ready === 1'b1);
  endtask

  // pd rising at each half cycle of a 5-row challenge: up to pd the response is the last challenge's and valid 0;
  // then the array's controls drop at once, and the response and valid fall to 0 (the pins' fall delay later) and
  // stay 0 asleep and through the wake-up; the next wake-up answers a challenge correctly
  task automatic run_aborts();
    logic [19:0] rows;
    logic [15:0] held;
    rows = 20'h6d2b1;  // rows 1, 11, 2, 13, 6
    for (int half = 0; half < 2 * challenge_cycles(5); half++) begin
      held = response;
      @(negedge clk);
      check(ready === 1'b1, "abort sweep: not ready");
      start = 1'b1; chal_bg = half[0]; chal_mode = half[1]; chal_len = 3'd5; chal_rows = rows;
      @(posedge clk);  // E0
      fork #(T / 2) start = 1'b0; join_none
      #(half * T / 2 + T / 4);
      check(valid === 1'b0 && response === held,
            $sformatf("abort at half cycle %0d: before pd, valid %b response %h, want 0 %h", half, valid, response, held));
      pd = 1'b1;
      #(T / 5);
      check(array_controls_low() && ready === 1'b0, $sformatf("abort at half cycle %0d: array controls or ready high", half));
      check(valid === 1'b0 && response === 16'd0,
            $sformatf("abort at half cycle %0d: valid %b response %h 1 ns after pd", half, valid, response));
      repeat (3) @(posedge clk);
      check(array_controls_low(), $sformatf("abort at half cycle %0d: an array control rose asleep", half));
      check(valid === 1'b0 && response === 16'd0,
            $sformatf("abort at half cycle %0d: valid %b response %h asleep", half, valid, response));
      wake_up();
      run_challenge(half[0], 1'b0, 3, 20'h00e74, $sformatf("after the abort at half cycle %0d", half));
    end
  endtask

  initial begin
    int seed;
    int len;
    logic [19:0] rows;
    logic [3:0] row;
    bit taken;
    logic [3:0] distinct [5];
    distinct = '{4'd5, 4'd10, 4'd3, 4'd12, 4'd7};
    seed = 11;
    #(12 * T + T / 2) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check(dut.u_model.sleep === 1'b1 && ready === 1'b0 && valid === 1'b0 && response === 16'd0, "state after reset");
    wake_up();
    check(dut.u_model.count_short == 0, "the wake count ended before vddv was up");

    // valid challenges from a fixed seed: lengths 2 to 5, both backgrounds, both modes, anything in the unused slots
    for (int n = 0; n < 80; n++) begin
      len = 2 + $unsigned($random(seed)) % 4;
      rows = $random(seed);
      for (int k = 1; k < len; k++)
        do begin
          row = $random(seed);
          if (k == 1) row[0] = ~rows[0];  // rows 0 and 1 of opposite parity
          taken = 0;
          for (int j = 0; j < k; j++) taken |= row_of(rows, j) == row;
          rows[4 * k +: 4] = row;
        end while (taken);
      run_challenge(1'($random(seed)), n[0], len, rows, $sformatf("challenge %0d (mode %0d, %0d rows %h)", n, n[0], len,
                                                                   rows));
    end
    // a row and its order: (3,8) against (8,3), and a length-3 challenge and its reversal
    run_challenge(1'b0, 1'b0, 2, 20'h00083, "(3,8)");
    run_challenge(1'b0, 1'b0, 2, 20'h00038, "(8,3)");
    run_challenge(1'b1, 1'b0, 3, 20'h001a5, "(5,10,1)");
    run_challenge(1'b1, 1'b0, 3, 20'h005a1, "(1,10,5)");
    run_challenge(1'b1, 1'b1, 3, 20'h001a5, "(5,10,1) in mode 1");
    run_challenge(1'b1, 1'b1, 3, 20'h005a1, "(1,10,5) in mode 1");

    // invalid: lengths 0, 1, 6, 7; rows 0 and 1 of one parity; each duplicate slot pair
    for (int mode = 0; mode < 2; mode++) begin
      run_invalid(mode[0], 0, 20'h00083, $sformatf("mode %0d, length 0", mode));
      run_invalid(mode[0], 1, 20'h00083, $sformatf("mode %0d, length 1", mode));
      run_invalid(mode[0], 6, 20'h6d2b1, $sformatf("mode %0d, length 6", mode));
      run_invalid(mode[0], 7, 20'h6d2b1, $sformatf("mode %0d, length 7", mode));
      run_invalid(mode[0], 2, 20'h00042, $sformatf("mode %0d, rows 2 and 4 (one parity)", mode));
      for (int k = 2; k < 5; k++)
        for (int j = 0; j < k; j++) begin
          for (int i = 0; i < 5; i++) rows[4 * i +: 4] = (i == k) ? distinct[j] : distinct[i];
          run_invalid(mode[0], k + 1, rows, $sformatf("mode %0d, duplicate slots %0d and %0d", mode, j, k));
        end
    end

    // selftest: a good array, then stuck sense outputs
    run_selftest(1'b0, 1'b0, 16'h0000, "selftest, background 0");
    run_selftest(1'b1, 1'b0, 16'h0000, "selftest, background 1");
    // chal_mode high, after a mode-1 challenge whose last row written (14) is in slot 2: the mode is ignored
    run_challenge(1'b0, 1'b1, 3, 20'h00e27, "(7,2,14) in mode 1");
    run_selftest(1'b0, 1'b1, 16'h0000, "selftest, background 0, chal_mode 1");
    force dut.u_model.sa_out[5] = 1'b1;
    run_selftest(1'b0, 1'b0, 16'h0020, "selftest, column 5 stuck at 1");
    force dut.u_model.sa_out[12] = 1'b0;
    run_selftest(1'b1, 1'b1, 16'h1020, "selftest, columns 5 and 12 stuck, chal_mode 1");
    release dut.u_model.sa_out[5];
    release dut.u_model.sa_out[12];
    run_selftest(1'b0, 1'b0, 16'h0000, "selftest after release");

    run_aborts();

    $display("logic_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS logic_tb"); else $display("FAIL logic_tb");
    $finish;
  end

  initial begin
    #(50_000_000);
    $display("logic_tb: FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
