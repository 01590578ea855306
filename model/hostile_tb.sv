// The hostile bench: knotrow_macro (model/knotrow_macro.sv) as a careless chip would drive it. The inputs change
// 1 ns after a rising edge (a chip register's launch), the clock is 200 MHz unless a case says otherwise.
//   unknowns  X on each input in turn (pd, rst_n, clk, start, selftest, chal_bg, chal_mode, each bit of chal_len
//             and chal_rows) where the macro takes it in: an error each time and no definite answer (valid or the
//             response X); then a reset and a challenge answered as a clean instance answers it. X on the
//             challenge inputs while start is low is no error;
//   mode 1    challenges in mode 1 answer as the write rule (slot 2 on complemented) and the model's strengths give,
//             in every column whose fights are clear of the noise;
//   pulses    pd (5 ns) and rst_n (5 ns) pulses starting at every half cycle of a 2-row challenge: no error, valid
//             and the response 0 from 1 ns into the pulse to the ready after it (nothing is held through sleep or
//             reset), and the next challenge answers right; a 10 ps pd glitch and a 10 ps rst_n glitch are errors;
//   busy      start held high through a challenge and the one it starts again: both answers right, no error;
//   timing    a clock of 250 MHz and of 400 MHz, a challenge changed 1 ps after the accepting edge and 1 ns before
//             it: errors, no definite answer;
//   clock     the clock stopped for 1 us inside a write, a short and the read: an error while it is stopped and no
//             definite answer; one rising edge missed in a short, a 1 us stop while idle and a 100 MHz clock: no error,
//             the right answer;
//   sense     sa_out X from saen's rise until the sense delay has passed; an instance whose sense delay the bench
//             raises to 9 ns after the load (past the capture, 7.5 ns after saen): an error, no definite answer;
//   ramp      an instance whose vddv ramp (60 ns) outlasts the wake count: its count ends on time, its writes meet
//             a half-powered array, and it answers X (errors from the model), never a late correct answer;
//   supplies  vdd lost while awake: the array is lost (the response X); vddc lost: every output X; both back and a
//             reset: the right answer;
//   instances two instances on their default draws (seeds from their paths) answer one challenge differently, and
//             two instances given one seed answer it alike.
// Every wait is bounded by a count of clock cycles. Prints the checks, 'failures = N' and PASS or FAIL. The second
// module, hostile_params_tb, takes one parameter file a run (scripts/hostile_bench.sh): repeated, missing and
// slipped lines must stop the load, and +params over an instance's SEED or PARAMS must be warned of.
`timescale 1ps/1ps

module hostile_tb;
  int half_ps = 2500;
  logic clk_src = 1'b0, clk_x = 1'b0, clk_hold = 1'b0, clk_held = 1'b0;
  always #(half_ps) clk_src = ~clk_src;
  // clk_hold stops the instance's clock at the level clk_held (the others run on)
  wire clk = clk_x ? 1'bx : clk_hold ? clk_held : clk_src;

  logic        vdd = 1'b1, vddc = 1'b1, vss = 1'b0;
  logic        rst_n = 1'b0, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = 3'd0;
  logic [19:0] chal_rows = 20'd0;
  logic [15:0] response;
  logic        valid, ready;

  // the instance under attack, and one on the same seed whose inputs stay clean
  knotrow_macro #(.SEED(11)) dut (.*);
  logic        r_rst_n = 1'b0, r_pd = 1'b1, r_start = 1'b0, r_bg = 1'b0;
  logic [2:0]  r_len = 3'd0;
  logic [19:0] r_rows = 20'd0;
  logic [15:0] r_response;
  logic        r_valid, r_ready;
  knotrow_macro #(.SEED(11)) twin (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk(clk_src), .rst_n(r_rst_n), .pd(r_pd), .start(r_start), .chal_bg(r_bg), .chal_mode(1'b0),
    .chal_len(r_len), .chal_rows(r_rows), .selftest(1'b0), .response(r_response), .valid(r_valid), .ready(r_ready)
  );
  // two instances on their default draws, with the clean inputs
  logic [15:0] a_response, b_response;
  logic        a_valid, a_ready, b_valid, b_ready;
  knotrow_macro first_default (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk(clk_src), .rst_n(r_rst_n), .pd(r_pd), .start(r_start), .chal_bg(r_bg), .chal_mode(1'b0),
    .chal_len(r_len), .chal_rows(r_rows), .selftest(1'b0), .response(a_response), .valid(a_valid), .ready(a_ready)
  );
  knotrow_macro second_default (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk(clk_src), .rst_n(r_rst_n), .pd(r_pd), .start(r_start), .chal_bg(r_bg), .chal_mode(1'b0),
    .chal_len(r_len), .chal_rows(r_rows), .selftest(1'b0), .response(b_response), .valid(b_valid), .ready(b_ready)
  );
  // the typical corner's timing with the header's ramp at 60 ns, cells drawn from seed 11
  logic [15:0] s_response;
  logic        s_valid, s_ready;
  knotrow_macro #(.PARAMS("tests/cases/model_long_ramp.txt")) slow (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk(clk_src), .rst_n(r_rst_n), .pd(r_pd), .start(r_start), .chal_bg(r_bg), .chal_mode(1'b0),
    .chal_len(r_len), .chal_rows(r_rows), .selftest(1'b0), .response(s_response), .valid(s_valid), .ready(s_ready)
  );

  // one on seed 11 whose sense delay the bench raises past the read's capture edge after the load
  logic [15:0] l_response;
  logic        l_valid, l_ready;
  knotrow_macro #(.SEED(11)) late_sense (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk(clk_src), .rst_n(r_rst_n), .pd(r_pd), .start(r_start), .chal_bg(r_bg), .chal_mode(1'b0),
    .chal_len(r_len), .chal_rows(r_rows), .selftest(1'b0), .response(l_response), .valid(l_valid), .ready(l_ready)
  );

  int failures = 0, checks = 0;
  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("%0t ps  FAIL: %s", $time, what);
    end
  endtask

  function automatic bit definite(logic [15:0] word, logic v);
    return (^{word, v}) !== 1'bx && v === 1'b1;
  endfunction

  task automatic cycles(int n);
    repeat (n) @(posedge clk_src);
  endtask

  // ---- the clean twin: the reference answers
  logic [15:0] answer_a, answer_b;   // (bg 0, rows 3, 8) and (bg 1, rows 5, 10, 1)
  localparam logic [19:0] ROWS_A = 20'h00083, ROWS_B = 20'h001a5;

  task automatic twin_challenge(logic bg, int len, logic [19:0] rows, output logic [15:0] word);
    int n = 0;
    @(posedge clk_src); #1000;
    r_start = 1'b1; r_bg = bg; r_len = 3'(len); r_rows = rows;
    @(posedge clk_src); #1000;
    r_start = 1'b0;
    while (r_valid !== 1'b1 && n < 100) begin @(posedge clk_src); n++; end
    #1000;
    word = r_response;
    check(n < 100 && r_valid === 1'b1 && (^word) !== 1'bx, "the clean twin answered");
  endtask

  // ---- the instance under attack
  task automatic reset_dut();
    clk_x = 1'b0;
    @(negedge clk_src);
    rst_n = 1'b0; pd = 1'b1; start = 1'b0; selftest = 1'b0; chal_bg = 1'b0; chal_mode = 1'b0; chal_len = 3'd0;
    chal_rows = 20'd0;
    cycles(3);
    @(negedge clk_src);
    rst_n = 1'b1;
    cycles(3);
  endtask

  task automatic wake_dut();
    int n = 0;
    @(negedge clk_src);
    pd = 1'b0;
    while (ready !== 1'b1 && n < 20) begin @(posedge clk_src); n++; end
    #1000;
    check(ready === 1'b1, "ready after the wake-up");
  endtask

  // a challenge from a launch 1 ns after a rising edge; waits at most 100 cycles for valid
  task automatic challenge_in_mode(logic bg, logic mode, int len, logic [19:0] rows, output logic [15:0] word,
                                   output bit answered);
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = bg; chal_mode = mode; chal_len = 3'(len); chal_rows = rows; selftest = 1'b0;
    @(posedge clk_src); #1000;
    start = 1'b0;
    wait_valid(100, word, answered);
  endtask

  task automatic challenge(logic bg, int len, logic [19:0] rows, output logic [15:0] word, output bit answered);
    challenge_in_mode(bg, 1'b0, len, rows, word, answered);
  endtask

  // The write rule (slot k holds bg ^ r[0] ^ c[0], complemented in mode 1 from slot 2 on) and the shorts in order on
  // the instance's own strengths and its neighbour term, as the model's fight weighs them, each short's columns from
  // the cells before it. clear marks the columns whose every fight is at least CLEAR_MV from balance (13 sigma of the
  // typical noise, 0.155 mV) with both neighbours clear: only there is the answer definite.
  localparam real CLEAR_MV = 2.0;
  function automatic real neighbour(real n);   // N at n pulls, linear between whole pulls
    return (n <= 1.0) ? n * dut.u_model.neighbour_mv[1]
                      : dut.u_model.neighbour_mv[1] + (n - 1.0) * (dut.u_model.neighbour_mv[2] - dut.u_model.neighbour_mv[1]);
  endfunction
  function automatic real dummy_pulls(logic qa, logic qb, logic v);   // a dummy column's cells holding v
    return (qa === 1'bx ? 0.5 : real'(qa == v)) + (qb === 1'bx ? 0.5 : real'(qb == v));
  endfunction
  task automatic rule_response(logic bg, logic mode, int len, logic [19:0] rows, output logic [15:0] word,
                               output logic [15:0] clear);
    logic [15:0] data [5];
    logic [15:0] settled;
    logic [3:0] r, row_a, row_b;
    logic dummy [5][2];   // the dummy columns -1 and 16: written as those columns, unknown once a fight there ends
    int high, low;
    real margin, n_bl, n_blb;
    clear = 16'hffff;
    for (int k = 0; k < len; k++) begin
      r = rows[4 * k +: 4];
      for (int c = 0; c < 16; c++) data[k][c] = bg ^ r[0] ^ c[0] ^ (mode && k >= 2);
      dummy[k][0] = bg ^ r[0] ^ 1'b1 ^ (mode && k >= 2);
      dummy[k][1] = bg ^ r[0] ^ (mode && k >= 2);
    end
    for (int i = 1; i < len; i++) begin
      row_a = rows[4 * (i - 1) +: 4];
      row_b = rows[4 * i +: 4];
      for (int c = 0; c < 16; c++) begin
        settled[c] = data[i - 1][c];
        if (data[i - 1][c] != data[i][c]) begin
          high = data[i - 1][c] ? row_a : row_b;  // the cell holding 1
          low = data[i - 1][c] ? row_b : row_a;
          // column c - 1's cells holding 1 pull the blb beside c's bl; column c + 1's holding 0 the bl beside blb
          // (a dummy's unknown cell half a pull, N linear between whole pulls)
          n_bl = (c == 0) ? dummy_pulls(dummy[i - 1][0], dummy[i][0], 1'b1)
                          : int'(data[i - 1][c - 1] == 1'b1) + int'(data[i][c - 1] == 1'b1);
          n_blb = (c == 15) ? dummy_pulls(dummy[i - 1][1], dummy[i][1], 1'b0)
                            : int'(data[i - 1][c + 1] == 1'b0) + int'(data[i][c + 1] == 1'b0);
          margin = dut.u_model.s1[high][c] - dut.u_model.s0[low][c] + neighbour(n_blb) - neighbour(n_bl)
                   + dut.u_model.offset_mv;
          if ((margin < CLEAR_MV && margin > -CLEAR_MV) || (c > 0 && !clear[c - 1]) || (c < 15 && !clear[c + 1]))
            clear[c] = 1'b0;
          settled[c] = margin > 0;
        end
      end
      data[i - 1] = settled;
      data[i] = settled;
      for (int side = 0; side < 2; side++)
        if (dummy[i - 1][side] !== dummy[i][side]) begin
          dummy[i - 1][side] = 1'bx;
          dummy[i][side] = 1'bx;
        end
    end
    word = data[len - 1];
  endtask

  // valid's next rise within max cycles: the response and whether the answer was definite, 100 ps after it
  task automatic wait_valid(int max, output logic [15:0] word, output bit answered);
    bit rose = 0;
    fork : waiting
      begin wait (valid === 1'b1); rose = 1; end
      repeat (max) @(posedge clk_src);
    join_any
    disable waiting;
    #100;
    word = response;
    answered = rose && definite(response, valid);
  endtask

  task automatic recovers(string what);
    logic [15:0] word;
    bit ok;
    reset_dut();
    wake_dut();
    challenge(1'b0, 2, ROWS_A, word, ok);
    check(ok && word === answer_a, $sformatf("%s: after a reset the answer is %h, the clean twin's %h", what, word, answer_a));
  endtask

  // an error must have been counted since 'before', and the outputs must give no definite answer
  task automatic poisoned(int was, string what);
    check(dut.errors > was, {what, ": no error reported"});
    check(!definite(response, valid), $sformatf("%s: a definite answer (valid %b, response %h)", what, valid, response));
  endtask

  // X for 1 ns on pd (kind 0), rst_n (1) or clk (2, 0.5 ns in its high phase), or a 10 ps pd (3) or rst_n (4) glitch:
  // an error and no definite answer, then a reset and the clean twin's answer
  task automatic disturb(int kind);
    int was;
    string what;
    was = dut.errors;
    what = (kind == 0) ? "X on pd" : (kind == 1) ? "X on rst_n" : (kind == 2) ? "X on clk" :
           (kind == 3) ? "a 10 ps pd glitch" : "a 10 ps rst_n glitch";
    @(posedge clk_src);
    case (kind)
      0: begin #1300 pd = 1'bx; #1000 pd = 1'b0; end
      1: begin #1300 rst_n = 1'bx; #1000 rst_n = 1'b1; end
      2: begin #500 clk_x = 1'b1; #500 clk_x = 1'b0; end
      3: begin #1300 pd = 1'b1; #10 pd = 1'b0; end
      default: begin #1300 rst_n = 1'b0; #10 rst_n = 1'b1; end
    endcase
    cycles(kind < 3 ? 4 : 8);
    poisoned(was, what);
    recovers(what);
  endtask

  // a 5 ns pd (on_rst 0) or rst_n (1) pulse starting at half cycle h after a 2-row challenge's accepting edge: no
  // error, valid and the response 0 from 1 ns into the pulse (the pins' fall delay is under it) to the ready after
  // it, and the next challenge answers as the clean twin does
  task automatic pulse_in_challenge(int h, bit on_rst);
    int was, n;
    logic [15:0] word;
    bit ok, cleared;
    string what;
    what = on_rst ? "rst_n" : "pd";
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A;
    @(posedge clk_src);
    #(h * 2500 + 1000);
    start = 1'b0;
    if (on_rst) rst_n = 1'b0;
    else pd = 1'b1;
    #1000 cleared = valid === 1'b0 && response === 16'd0;
    #4000;
    if (on_rst) rst_n = 1'b1;
    else pd = 1'b0;
    n = 0;
    while (ready !== 1'b1 && n < 40) begin
      cleared &= valid === 1'b0 && response === 16'd0;
      @(posedge clk_src);
      n++;
    end
    #100 cleared &= valid === 1'b0 && response === 16'd0;
    check(cleared, $sformatf("%s pulse at half cycle %0d: valid or the response not 0 from the pulse to ready (valid %b response %h at ready)",
                             what, h, valid, response));
    challenge(1'b0, 2, ROWS_A, word, ok);
    check(dut.errors == was && ok && word === answer_a,
          $sformatf("%s pulse at half cycle %0d: errors %0d, answer %h, the twin's %h", what, h, dut.errors - was, word, answer_a));
  endtask

  // X on one challenge input (bit k of the 26: chal_bg, chal_mode, chal_len, chal_rows, selftest) at the accepting edge
  task automatic x_on_challenge(int k, string name);
    int was;
    logic [25:0] inputs;
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b0; chal_mode = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A; selftest = 1'b0;
    inputs = {selftest, chal_rows, chal_len, chal_mode, chal_bg};
    inputs[k] = 1'bx;
    {selftest, chal_rows, chal_len, chal_mode, chal_bg} = inputs;
    @(posedge clk_src); #1000;
    start = 1'b0;
    cycles(14);
    poisoned(was, {"X on ", name});
    recovers({"X on ", name});
  endtask

  // The clock stopped for 1 us (200 periods, held high) from 1 ns after rising edge k of a 2-row challenge, k from the
  // accepting edge E0: an error while it is stopped and no definite answer, then a reset and the clean twin's answer
  task automatic clock_stop_in_challenge(int k, string what);
    int was;
    logic [15:0] word;
    bit ok;
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b0; chal_mode = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A; selftest = 1'b0;
    @(posedge clk_src); #1000;  // E0
    start = 1'b0;
    repeat (k) @(posedge clk_src);
    #1000 clk_held = clk_src;
    clk_hold = 1'b1;
    cycles(100);
    poisoned(was, $sformatf("the clock stopped in %s (edge %0d after E0), 500 ns on", what, k));
    cycles(100);
    #1000 clk_hold = 1'b0;      // clk_src is high again: no edge at the release
    wait_valid(20, word, ok);
    check(!ok, $sformatf("the clock stopped in %s: a definite answer %h after it ran again", what, word));
    recovers({"the clock stopped in ", what});
  endtask

  initial begin
    logic [15:0] word, word2;
    bit ok, ok2;
    int was, n;

    // ---- the reference answers, and the instances' draws
    #(20 * 5000);
    late_sense.u_model.sense_ps = 9000;   // as a sense path slower than the capture window would make it
    @(negedge clk_src) r_rst_n = 1'b1;
    cycles(3);
    @(negedge clk_src) r_pd = 1'b0;
    cycles(6);
    twin_challenge(1'b0, 2, ROWS_A, answer_a);
    check(late_sense.errors > 0, "a read captured before its sense delay passed: no error reported");
    check(!definite(l_response, l_valid),
          $sformatf("a read captured before its sense delay passed: a definite answer (valid %b, response %h)", l_valid,
                    l_response));
    check(slow.u_model.count_short == 1, "the long ramp's count was not counted short");
    check(!definite(s_response, s_valid), $sformatf("the long ramp gave a definite answer (valid %b, response %h)",
                                                    s_valid, s_response));
    twin_challenge(1'b1, 3, ROWS_B, answer_b);
    check(a_valid === 1'b1 && b_valid === 1'b1 && (^{a_response, b_response}) !== 1'bx,
          "the default-draw instances answered");
    check(a_response !== b_response, $sformatf("two instances on their default draws answer alike (%h)", a_response));
    check(slow.u_model.unpowered_ops > 0, "the long ramp's writes did not meet a half-powered array");

    // ---- a clean start, and start held high through a challenge (the held start begins the next one)
    reset_dut();
    wake_dut();
    begin
      logic [15:0] sensing, sensed;
      fork
        challenge(1'b0, 2, ROWS_A, word, ok);
        begin
          @(posedge dut.u_model.saen);
          #100 sensing = dut.u_model.sa_out;
          #(dut.u_model.sense_ps) sensed = dut.u_model.sa_out;
        end
      join
      check(sensing === 16'bx, $sformatf("sa_out 100 ps after saen rose: %h, not X (the sense delay is %0d ps)", sensing,
                                         dut.u_model.sense_ps));
      check((^sensed) !== 1'bx, $sformatf("sa_out after the sense delay: %h", sensed));
    end
    check(ok && word === answer_a, $sformatf("a clean challenge: %h, the twin's %h", word, answer_a));
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b1; chal_len = 3'd3; chal_rows = ROWS_B;
    n = 0;
    while (valid !== 1'b0 && n < 5) begin @(posedge clk_src); n++; end
    wait_valid(100, word, ok);
    check(ok && word === answer_b, $sformatf("start held high: %h, the twin's %h", word, answer_b));
    n = 0;
    while (valid !== 1'b0 && n < 5) begin @(posedge clk_src); n++; end
    wait_valid(100, word, ok);
    start = 1'b0;
    check(ok && word === answer_b, $sformatf("start held high, again: %h, the twin's %h", word, answer_b));
    check(dut.errors == was, "start held high was reported as an error");
    cycles(20);

    // ---- mode 1 against the write rule on the instance's strengths; the rule's mode-0 answer must differ from its
    // mode-1 answer in some clear column, or the check could not tell the modes apart
    begin
      logic [15:0] want, want_0, clear, clear_0;
      int clear_bits, mode_bits;
      logic bgs [3];
      int lens [3];
      logic [19:0] rowss [3];
      bgs = '{1'b1, 1'b0, 1'b1};
      lens = '{3, 5, 4};
      rowss = '{ROWS_B, 20'h4a3f8, 20'hbf0e1};  // (5,10,1), (8,15,3,10,4), (1,14,0,15)
      clear_bits = 0;
      mode_bits = 0;
      was = dut.errors;
      for (int i = 0; i < 3; i++) begin
        rule_response(bgs[i], 1'b1, lens[i], rowss[i], want, clear);
        rule_response(bgs[i], 1'b0, lens[i], rowss[i], want_0, clear_0);
        challenge_in_mode(bgs[i], 1'b1, lens[i], rowss[i], word, ok);
        check(ok && ((word ^ want) & clear) == 16'd0,
              $sformatf("mode 1, %0d rows %h: answer %h, the rule's %h in the clear columns %h", lens[i], rowss[i], word,
                        want, clear));
        for (int c = 0; c < 16; c++) begin
          clear_bits += clear[c];
          mode_bits += clear[c] & clear_0[c] & (want[c] ^ want_0[c]);
        end
      end
      check(dut.errors == was, "mode-1 challenges reported as errors");
      check(clear_bits >= 24, $sformatf("mode 1: only %0d of 48 columns clear of the noise", clear_bits));
      check(mode_bits > 0, "mode 1: the rule answers alike in both modes in every clear column");
      $display("hostile_tb: mode 1, %0d of 48 columns clear of the noise, %0d of them differ from mode 0's rule",
               clear_bits, mode_bits);
    end

    // ---- X on a challenge input while start is low: no error, the next answer right
    was = dut.errors;
    @(posedge clk_src); #1000;
    chal_rows = 20'hxxxxx; chal_len = 3'bxxx; chal_bg = 1'bx; chal_mode = 1'bx; selftest = 1'bx;
    cycles(3);
    challenge(1'b0, 2, ROWS_A, word, ok);
    check(dut.errors == was && ok && word === answer_a, $sformatf("X on the challenge inputs with start low: errors %0d, answer %h (valid %b), the twin's %h",
                                                                  dut.errors - was, word, valid, answer_a));

    // ---- X on each input where the macro takes it in
    for (int kind = 0; kind < 3; kind++) disturb(kind);
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'bx; chal_bg = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A;
    @(posedge clk_src); #1000;
    start = 1'b0;
    cycles(14);
    poisoned(was, "X on start");
    recovers("X on start");
    x_on_challenge(0, "chal_bg");
    x_on_challenge(1, "chal_mode");
    for (int k = 0; k < 3; k++) x_on_challenge(2 + k, $sformatf("chal_len[%0d]", k));
    for (int k = 0; k < 20; k++) x_on_challenge(5 + k, $sformatf("chal_rows[%0d]", k));
    x_on_challenge(25, "selftest");

    // ---- pd and rst_n pulses (5 ns) at every half cycle of a 2-row challenge, then the next answer
    for (int h = 0; h < 24; h++) pulse_in_challenge(h, 1'b0);
    for (int h = 0; h < 24; h++) pulse_in_challenge(h, 1'b1);
    for (int kind = 3; kind < 5; kind++) disturb(kind);

    // ---- timing: fast clocks, hold and setup of the challenge
    for (int i = 0; i < 2; i++) begin
      was = dut.errors;
      half_ps = (i == 0) ? 2000 : 1250;
      challenge(1'b0, 2, ROWS_A, word, ok);
      half_ps = 2500;
      poisoned(was, $sformatf("a %0d MHz clock", 1000000 / (2 * ((i == 0) ? 2000 : 1250))));
      recovers("a fast clock");
    end
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A;
    @(posedge clk_src); #1;
    chal_rows = ROWS_B;
    #999 start = 1'b0;
    cycles(14);
    poisoned(was, "the challenge changed 1 ps after the accepting edge");
    recovers("a hold violation");
    was = dut.errors;
    @(posedge clk_src); #4000;
    start = 1'b1; chal_bg = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A;
    @(posedge clk_src); #1000;
    start = 1'b0;
    cycles(14);
    poisoned(was, "the challenge set 1 ns before the accepting edge");
    recovers("a setup violation");

    // ---- the clock stopped for 1 us inside a write (W0), a short (S1) and the read (R1); one edge missed in a short,
    // stopped 1 us while idle and run at 100 MHz it is no error
    clock_stop_in_challenge(1, "a write");
    clock_stop_in_challenge(6, "a short");
    clock_stop_in_challenge(9, "the read");
    // one rising edge missed in the short (the next one period late): no error, the right answer
    was = dut.errors;
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b0; chal_mode = 1'b0; chal_len = 3'd2; chal_rows = ROWS_A; selftest = 1'b0;
    @(posedge clk_src); #1000;
    start = 1'b0;
    repeat (6) @(posedge clk_src);
    #1000 clk_held = clk_src;
    clk_hold = 1'b1;
    @(posedge clk_src);
    #1000 clk_hold = 1'b0;
    wait_valid(20, word, ok);
    check(dut.errors == was && ok && word === answer_a,
          $sformatf("one rising edge missed in a short: errors %0d, answer %h, the twin's %h", dut.errors - was, word, answer_a));
    was = dut.errors;
    @(posedge clk_src); #1000 clk_held = clk_src;
    clk_hold = 1'b1;
    cycles(200);
    #1000 clk_hold = 1'b0;
    challenge(1'b0, 2, ROWS_A, word, ok);
    check(dut.errors == was && ok && word === answer_a,
          $sformatf("the clock stopped 1 us while idle: errors %0d, answer %h, the twin's %h", dut.errors - was, word, answer_a));
    half_ps = 5000;
    cycles(2);
    challenge(1'b0, 2, ROWS_A, word, ok);
    half_ps = 2500;
    cycles(2);
    check(dut.errors == was && ok && word === answer_a,
          $sformatf("a 100 MHz clock: errors %0d, answer %h, the twin's %h", dut.errors - was, word, answer_a));

    // ---- supplies
    @(posedge clk_src); #1000;
    start = 1'b1; chal_bg = 1'b1; chal_len = 3'd3; chal_rows = ROWS_B;
    @(posedge clk_src); #1000;
    start = 1'b0;
    cycles(4);
    vdd = 1'b0;
    cycles(2);
    vdd = 1'b1;
    n = 0;
    while (valid !== 1'b1 && n < 100) begin @(posedge clk_src); n++; end
    #1000;
    check(!definite(response, valid), $sformatf("vdd lost in a challenge: a definite answer %h", response));
    recovers("vdd lost");
    @(posedge clk_src); #1000 vddc = 1'b0;
    cycles(1);
    check((^{response, valid, ready}) === 1'bx, "vddc lost: an output stayed known");
    vddc = 1'b1;
    cycles(2);
    check((^{response, valid, ready}) === 1'bx, "vddc back without a reset: an output is known");
    recovers("vddc lost");

    $display("hostile_tb: %0d checks, %0d errors and %0d warnings reported by the instance under attack", checks,
             dut.errors, dut.warnings);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS hostile_tb"); else $display("FAIL hostile_tb");
    $finish;
  end
endmodule

// The parameter-file runs (scripts/hostile_bench.sh, one file a run through +params): two instances on their own
// seeds, one on its own file and one on neither, all taking the file of +params, a reset, a wake-up and one
// challenge; prints each instance's answer and errors. A file the model refuses ends the run at the load.
module hostile_params_tb;
  logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, start = 1'b0;
  logic [15:0] response_3, response_5, response_named, response_plain;
  logic        valid_3, valid_5, valid_named, valid_plain, ready_3, ready_5, ready_named, ready_plain;
  always #2500 clk = ~clk;

  knotrow_macro #(.SEED(3)) seed_3 (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk, .rst_n, .pd, .start, .chal_bg(1'b0), .chal_mode(1'b0), .chal_len(3'd2),
    .chal_rows(20'h00083), .selftest(1'b0), .response(response_3), .valid(valid_3), .ready(ready_3)
  );
  knotrow_macro #(.SEED(5)) seed_5 (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk, .rst_n, .pd, .start, .chal_bg(1'b0), .chal_mode(1'b0), .chal_len(3'd2),
    .chal_rows(20'h00083), .selftest(1'b0), .response(response_5), .valid(valid_5), .ready(ready_5)
  );
  knotrow_macro #(.PARAMS("tests/cases/model_long_ramp.txt")) named (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk, .rst_n, .pd, .start, .chal_bg(1'b0), .chal_mode(1'b0), .chal_len(3'd2),
    .chal_rows(20'h00083), .selftest(1'b0), .response(response_named), .valid(valid_named), .ready(ready_named)
  );
  knotrow_macro plain (
    .vdd(1'b1), .vddc(1'b1), .vss(1'b0), .clk, .rst_n, .pd, .start, .chal_bg(1'b0), .chal_mode(1'b0), .chal_len(3'd2),
    .chal_rows(20'h00083), .selftest(1'b0), .response(response_plain), .valid(valid_plain), .ready(ready_plain)
  );

  initial begin
    int n;
    n = 0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) pd = 1'b0;
    while (ready_3 !== 1'b1 && n < 20) begin @(posedge clk); n++; end
    #1000 start = 1'b1;   // challenge (3, 8), background 0
    @(posedge clk) #1000 start = 1'b0;
    repeat (20) @(posedge clk);
    $display("hostile_params_tb: seed_3 valid %b response %h errors %0d", valid_3, response_3, seed_3.errors);
    $display("hostile_params_tb: seed_5 valid %b response %h errors %0d", valid_5, response_5, seed_5.errors);
    $display("hostile_params_tb: named valid %b response %h errors %0d", valid_named, response_named, named.errors);
    $display("hostile_params_tb: plain valid %b response %h errors %0d", valid_plain, response_plain, plain.errors);
    $finish;
  end
endmodule
