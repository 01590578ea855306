// knotrow_macro_model: the macro's timed behaviour, inside knotrow_macro (model/knotrow_macro.sv), which adds the
// macro's pins with its supplies, the checks on unknown inputs and the timing checks.
//
// The controller is the RTL itself (rtl/), so every event keeps its cycle. Around it, behavioural in its equations:
//   header    vddv is up (95 % of the supply) vddv_ramp_ps after sleep falls, and gone when sleep rises or vdd is
//             down;
//   wake-up   the controller's count ends when it ends (clamp falls with wake_done), whether vddv is up or not: a
//             count shorter than the ramp is an error with its margin, and the writes that follow meet a half-powered
//             array (their cells become X), as on silicon; count_short counts such wake-ups;
//   write     a wordline pulse with wen high writes wd ^ c[0] into column c of each selected row;
//   short     a pulse on two rows without wen: in each column where the two cells differ, both keep the value that
//             the pair's balance gives (function fight below): each cell's drawn devices weighed by the pair's
//             sensitivities at the corner (benches/model_pair.sp), the pull on the neighbouring columns' bitlines
//             beside its own, a common offset and, when given, noise; every column from the cells before the pulse;
//   read      saen rising on a one-row pulse gives sa_out = the row's cells sense_ps later (the core's sense
//             timer, the sense amplifiers, their latches), and X until then: a capture edge (the second rising edge
//             after saen rose) that comes first takes X and counts in late_reads, an error in knotrow_macro.
//             sense_ps is the wakeup bench's, whose co-simulated controller launches its controls together; the
//             routed controller's launch (up to 0.57 ns at slow, benches/controller_launch.inc) is not in it;
//   outputs   response, valid and ready follow the controller's registers out_rise_ps or out_fall_ps later.
// A cell written, shorted or read while vddv is not up becomes X (an error), as does the whole array when sleep
// rises, when an address or control into the array is unknown at a pulse, and when poison rises (knotrow_macro:
// an unknown input or supply was taken in). busy tells knotrow_macro that an operation runs (its clock check).
// Parameters: the file named by the module parameter PARAMS, or by the plusarg +params=FILE, which overrides it
// for every instance (the benches' route) with a warning for each instance whose SEED or PARAMS it overrides.
// Lines 'vddv_ramp_ps N', 'sense_ps N', 'out_rise_ps N', 'out_fall_ps N', 'vdd_mv N'; 24 lines 'weight DEVICE MOVE
// VALUE', 2 lines 'neighbour PULLS MV' (PULLS 1 and 2) and 1,536 lines 'device ROW COLUMN DEVICE VT_MV LN_FACTUO LN_W
// LN_L' (or 'draw SEED': the devices drawn as below, with the typical weights and neighbour term unless weight and
// neighbour lines are given; or neither, for timing alone: the shorts' fighting columns are then X); optional
// 'offset_mv V', 'noise_mv SIGMA' and 'noise_seed N'; and 'end'. Each device (row, column, device), each weight
// (device, move) and each neighbour line (pulls) is given once: a repeat, a device missing from device lines, a
// weight or neighbour line missing from device lines or from any weight or neighbour lines (a draw's among them)
// stops the load with $fatal naming the file and the key; a draw with neither takes the typical ones. sense_ps must end
// before the read's capture edge at the shortest clock knotrow_macro's checks allow (T_CAPTURE_PS, 7.4 ns: a low
// phase of 2.4 ns and a period of 5.0 ns), or the load stops; this is the model's window, and the routed
// controller's own path from sa_out to its flops is timed by the flow with the sense outputs due 2.75 ns after saen
// (flow/knotrow_ctrl.sdc). benches/model_bench.py writes the files from the block runs at a corner and mismatch
// sample. With neither file nor plusarg, the model takes the typical corner's timing and weights and draws every
// cell device from SEED (0: a seed from the instance's path, so two instances differ) with the kit's spreads, and
// adds the typical white noise to each fight (0.155 mV, an estimate from .noise: make pair-noise).
`timescale 1ps/1ps

module knotrow_macro_model #(
  parameter        PARAMS = "",  // the parameter file ('' and no +params: typical timing and a seeded draw)
  parameter int    SEED = 0,     // the default draw's seed; 0: from the instance's path
  parameter int    T_CAPTURE_PS = 7400  // saen's rise to the read's capture edge at the shortest clock allowed
) (
  input  logic        vdd_ok,    // the array's supply (vdd, before the header) is up
  input  logic        poison,    // rising: an unknown was taken in, every cell becomes X
  output logic        accepting, // the controller is idle and awake: a rising edge now samples start (and chal_*)
  output logic        busy,      // an operation runs: the controller is awake, past its wake count and not idle
  output int          late_reads,  // reads captured before their sense delay had passed
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic        chal_bg,
  input  logic        chal_mode,
  input  logic [2:0]  chal_len,
  input  logic [19:0] chal_rows,
  input  logic        selftest,
  output logic [15:0] response,
  output logic        valid,
  output logic        ready
);

  // ---- parameters of one corner and sample
  int vddv_ramp_ps = -1, sense_ps = -1, out_rise_ps = -1, out_fall_ps = -1;
  int vdd_mv = -1;
  // The fight (benches/model_pair.sp): a shorted pair's balance, in mV of the high cell's bl-side access threshold,
  //   margin = S1[y] - S0[x] + N[n_blb] - N[n_bl] + offset_mv + noise,   q ends 1 (the high cell y wins) when > 0,
  // S1 a cell's strength holding 1, S0 holding 0: the sum over its six devices d and four drawn quantities m of
  // weight[d][m] x[d][m], with x read from the cell's high side (as drawn for S1, mirrored for S0: the column is
  // symmetric, so the low cell's weights are the high cell's mirrored and negated). Quantities m: threshold shift
  // (mV), ln factuo, ln of w and of l against the drawn size; devices d: pg_q, pd_q, pu_q, pg_qb, pd_qb, pu_qb.
  // The neighbours (layout/knotrow_array.tcl, columns at x = 3c, none mirrored): column c's bl couples to column
  // c - 1's blb, its blb to column c + 1's bl. n_bl is the number of column c - 1's two shorted cells holding 1 (they
  // pull its blb), n_blb of column c + 1's holding 0 (they pull its bl). Beyond columns 0 and 15 the dummy columns
  // (-1 and 16) hold cells written as those columns would be; a dummy's own fight ends unknown to the model, which
  // draws no dummy device, and such a cell counts half a pull. N[0] = 0; N[1] and N[2], positive, the shift when the
  // line beside blb is pulled by one or two cells (a lower blb favours q = 1), the same against q = 1 beside bl, and
  // linear between them for a half pull.
  localparam int NDEV = 6, NMOVE = 4;
  real weight [NDEV][NMOVE];        // mV per mV of threshold, or per unit of ln
  real neighbour_mv [3];            // N[pulls], mV
  real x [16][16][NDEV][NMOVE];     // each cell device's drawn quantities
  real s1 [16][16], s0 [16][16];    // mV
  real offset_mv = 0.0, noise_mv = 0.0;
  int noise_seed = 1;
  bit strengths_given;   // without device lines or a draw (a timing-only file) every fighting column of a short is X
  int count_short = 0;   // wake-ups whose count ended before vddv was up
  int unpowered_ops = 0; // writes, shorts and reads that met vddv down

  function automatic int device_index(string name);   // (an if chain: Icarus 13 misreads a case on strings)
    if (name == "pg_q") return 0;
    if (name == "pd_q") return 1;
    if (name == "pu_q") return 2;
    if (name == "pg_qb") return 3;
    if (name == "pd_qb") return 4;
    if (name == "pu_qb") return 5;
    return -1;
  endfunction
  function automatic int move_index(string name);
    if (name == "vt") return 0;
    if (name == "factuo") return 1;
    if (name == "w") return 2;
    if (name == "l") return 3;
    return -1;
  endfunction
  function automatic string device_name(int d);
    return (d == 0) ? "pg_q" : (d == 1) ? "pd_q" : (d == 2) ? "pu_q" : (d == 3) ? "pg_qb" : (d == 4) ? "pd_qb" : "pu_qb";
  endfunction
  function automatic string move_name(int m);
    return (m == 0) ? "vt" : (m == 1) ? "factuo" : (m == 2) ? "w" : "l";
  endfunction

  // The typical corner, for a model with no parameter file: the timing of the wakeup bench at tt (sample 1, CI run of
  // 6c93875); the weights of benches/model_pair.sp at tt on that run's netlist (read at 0.6 ns); the kit's mismatch
  // spreads of each device kind as the hd bench of that run drew them (threshold in mV, then ln factuo, ln w, ln l);
  localparam int TT_VDDV_RAMP_PS = 5144, TT_SENSE_PS = 1088, TT_OUT_PS = 244, TT_VDD_MV = 1200;
  // the white noise of a fight at 1.2 V 27 C: an estimate from .noise at the pair's balance (make pair-noise)
  localparam real TT_NOISE_MV = 0.155;
  localparam real TT_NEIGHBOUR_1_MV = 27.91, TT_NEIGHBOUR_2_MV = 40.85;
  task automatic typical_weights();   // pg_q, pd_q, pu_q, pg_qb, pd_qb, pu_qb; vt, factuo, w, l
    real w [24];
    w = '{1.0, -126.88, 275.52, 23.11,     0.010, 35.42, 27.15, -1.364,    -0.430, 189.61, 62.71, -120.82,
          -1.751, 624.25, -396.66, -418.03, -1.243, 593.76, 524.33, 6.82,    0.045, 14.01, 25.76, 19.60};
    for (int d = 0; d < NDEV; d++) for (int m = 0; m < NMOVE; m++) weight[d][m] = w[NMOVE * d + m];
  endtask
  // the neighbour term of benches/model_pair.sp at tt (read at 0.6 ns, with the weights above)
  task automatic typical_neighbours();
    neighbour_mv = '{0.0, TT_NEIGHBOUR_1_MV, TT_NEIGHBOUR_2_MV};
  endtask
  function automatic real sigma(int kind, int m);  // kind 0 pg, 1 pd, 2 pu
    real t [12];
    t = '{27.9, 0.0359, 0.0267, 0.0155,   19.8, 0.0255, 0.0133, 0.0155,   11.1, 0.0165, 0.0267, 0.0075};
    return t[NMOVE * kind + m];
  endfunction

  function automatic int path_seed(string path);  // a 31-bit hash of the instance's path
    int h = 17;
    for (int i = 0; i < path.len(); i++) h = (h * 31 + path[i]) & 32'h7fffffff;
    return (h == 0) ? 1 : h;
  endfunction

  task automatic draw_cells(int seed);  // every cell device's drawn quantities, with the kit's spreads
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) for (int d = 0; d < NDEV; d++) for (int m = 0; m < NMOVE; m++)
      x[r][c][d][m] = sigma(d % 3, m) * $dist_normal(seed, 0, 1000000) / 1000000.0;
  endtask

  task automatic cell_strengths();
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) begin
      s1[r][c] = 0.0;
      s0[r][c] = 0.0;
      for (int d = 0; d < NDEV; d++) for (int m = 0; m < NMOVE; m++) begin
        s1[r][c] += weight[d][m] * x[r][c][d][m];
        s0[r][c] += weight[d][m] * x[r][c][(d + 3) % NDEV][m];
      end
    end
  endtask

  bit device_given [16][16][NDEV], weight_given [NDEV][NMOVE], neighbour_given [3];
  initial begin : load
    string file, named, key, dev, mv;
    int fd, r, c, n, d, m, devices, weights, neighbours, seed;
    real a, b, f, g, v;
    bit done;
    devices = 0;
    weights = 0;
    neighbours = 0;
    done = 0;
    seed = 0;
    named = PARAMS;
    file = named;
    // +params wins over the instance's own parameters: said, so that instances meant to differ are seen not to
    if ($value$plusargs("params=%s", file)) begin
      if (SEED != 0) $warning("knotrow_macro_model %m: +params=%s overrides the instance's SEED %0d", file, SEED);
      if (named != "" && named != file)
        $warning("knotrow_macro_model %m: +params=%s overrides the instance's PARAMS %s", file, named);
    end
    if (file == "") begin
      seed = (SEED != 0) ? SEED : path_seed($sformatf("%m"));
      vddv_ramp_ps = TT_VDDV_RAMP_PS;
      sense_ps = TT_SENSE_PS;
      out_rise_ps = TT_OUT_PS;
      out_fall_ps = TT_OUT_PS;
      vdd_mv = TT_VDD_MV;
      typical_weights();
      typical_neighbours();
      draw_cells(seed);
      noise_mv = TT_NOISE_MV;
      noise_seed = seed;
      strengths_given = 1;
      $display("knotrow_macro %m: no parameter file; typical timing, weights and noise, cells drawn from seed %0d", seed);
    end else begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "knotrow_macro_model: cannot open %s", file);
      for (d = 0; d < NDEV; d++) for (m = 0; m < NMOVE; m++) weight[d][m] = 0.0;
      neighbour_mv = '{0.0, 0.0, 0.0};
      while (!done && $fscanf(fd, "%s", key) == 1) begin
        if (key == "#") begin
          void'($fgets(key, fd));  // a comment to the end of its line
        end else if (key == "end") done = 1;
        else if (key == "device") begin
          if ($fscanf(fd, "%d %d %s %f %f %f %f", r, c, dev, a, b, f, g) != 7 || r < 0 || r > 15 || c < 0 || c > 15
              || device_index(dev) < 0)
            $fatal(1, "knotrow_macro_model: bad device line in %s", file);
          d = device_index(dev);
          if (device_given[r][c][d])
            $fatal(1, "knotrow_macro_model: device %0d %0d %s given twice in %s (each device once)", r, c, dev, file);
          device_given[r][c][d] = 1;
          x[r][c][d][0] = a;
          x[r][c][d][1] = b;
          x[r][c][d][2] = f;
          x[r][c][d][3] = g;
          devices++;
        end else if (key == "weight") begin
          if ($fscanf(fd, "%s %s %f", dev, mv, v) != 3 || device_index(dev) < 0 || move_index(mv) < 0)
            $fatal(1, "knotrow_macro_model: bad weight line in %s", file);
          if (weight_given[device_index(dev)][move_index(mv)])
            $fatal(1, "knotrow_macro_model: weight %s %s given twice in %s (each weight once)", dev, mv, file);
          weight_given[device_index(dev)][move_index(mv)] = 1;
          weight[device_index(dev)][move_index(mv)] = v;
          weights++;
        end else if (key == "neighbour") begin
          if ($fscanf(fd, "%d %f", n, v) != 2 || n < 1 || n > 2)
            $fatal(1, "knotrow_macro_model: bad neighbour line in %s (neighbour 1 or 2, then mV)", file);
          if (neighbour_given[n])
            $fatal(1, "knotrow_macro_model: neighbour %0d given twice in %s (each neighbour line once)", n, file);
          neighbour_given[n] = 1;
          neighbour_mv[n] = v;
          neighbours++;
        end else if (key == "offset_mv" || key == "noise_mv") begin
          if ($fscanf(fd, "%f", v) != 1 || (key == "noise_mv" && v < 0))
            $fatal(1, "knotrow_macro_model: bad value of %s in %s", key, file);
          if (key == "offset_mv") offset_mv = v; else noise_mv = v;
        end else begin
          if ($fscanf(fd, "%d", n) != 1 || n <= 0) $fatal(1, "knotrow_macro_model: bad value of %s in %s", key, file);
          if (key == "vddv_ramp_ps") vddv_ramp_ps = n;
          else if (key == "sense_ps") sense_ps = n;
          else if (key == "out_rise_ps") out_rise_ps = n;
          else if (key == "out_fall_ps") out_fall_ps = n;
          else if (key == "vdd_mv") vdd_mv = n;
          else if (key == "draw") seed = n;         // the cells drawn from this seed, as with no file
          else if (key == "noise_seed") noise_seed = n;
          else $fatal(1, "knotrow_macro_model: unknown parameter %s in %s", key, file);
        end
      end
      $fclose(fd);
      if (!done) $fatal(1, "knotrow_macro_model: %s ends before its 'end' line", file);
      if (vddv_ramp_ps < 0 || sense_ps < 0 || out_rise_ps < 0 || out_fall_ps < 0 || vdd_mv < 0)
        $fatal(1, "knotrow_macro_model: a timing parameter is missing from %s", file);
      if (seed != 0 && devices > 0) $fatal(1, "knotrow_macro_model: %s has both device lines and a draw", file);
      // with device lines every device and every weight once (repeats are refused above); a draw takes the typical
      // weights unless weight lines are given, and then all 24
      if (devices > 0)
        for (r = 0; r < 16; r++) for (c = 0; c < 16; c++) for (d = 0; d < NDEV; d++)
          if (!device_given[r][c][d])
            $fatal(1, "knotrow_macro_model: no line device %0d %0d %s in %s (every device once)", r, c, device_name(d),
                   file);
      if (devices > 0 || weights > 0 || neighbours > 0) begin
        for (d = 0; d < NDEV; d++) for (m = 0; m < NMOVE; m++)
          if (!weight_given[d][m])
            $fatal(1, {"knotrow_macro_model: no line weight %s %s in %s (each of the 24 weights once, with device ",
                       "lines or any weight or neighbour line)"}, device_name(d), move_name(m), file);
        for (n = 1; n <= 2; n++)
          if (!neighbour_given[n])
            $fatal(1, {"knotrow_macro_model: no line neighbour %0d in %s (neighbour 1 and 2 once each, with device ",
                       "lines or any weight or neighbour line)"}, n, file);
      end
      if (seed != 0 && weights == 0) begin
        typical_weights();
        typical_neighbours();
      end
      // the read's word is out sense_ps after the model looks at the row (1 ps after saen rises); it must be out
      // before the capture edge at the shortest clock the checks allow (T_CAPTURE_PS after saen rises)
      if (sense_ps + 1 >= T_CAPTURE_PS)
        $fatal(1, "knotrow_macro_model: sense_ps %0d in %s: the word would come after the read's capture, %0d ps after saen",
               sense_ps, file, T_CAPTURE_PS);
      if (seed != 0) draw_cells(seed);
      strengths_given = devices > 0 || seed != 0;
    end
    if (strengths_given) cell_strengths();
  end

  // ---- the controller, on the macro's clock: nothing holds it (the silicon's count ends on time)
  logic        sleep, logic_sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep, clamp;
  logic [3:0]  addr_a, addr_b;
  logic [15:0] sa_out, response_c;
  logic        valid_c, ready_c, vddv_up = 0;
  realtime     sleep_fell = 0;

  knotrow_ctrl u_ctrl (
    .clk, .rst_n, .pd, .start, .chal_bg, .chal_mode, .chal_len, .chal_rows, .selftest, .sa_out,
    .response(response_c), .valid(valid_c), .ready(ready_c), .sleep, .logic_sleep, .preb, .eqb, .wl_en, .wen, .wd, .saen,
    .addr_a, .addr_b, .en_b, .wl_keep, .clamp
  );
  assign accepting = ready_c;
  assign busy = (ready_c === 1'b0) && (clamp === 1'b0);   // clamp is high asleep, in the ramps and the count

  // The wake count ends at the rising edge where wake_done rises: clamp falls then (a controller port, high from
  // pd rising to the end of the count). Its margin: from vddv up to that edge; a count that ends first is short, and an error.
  realtime vddv_up_at = 0, count_end_at = 0;
  always @(negedge clamp) if (clamp === 1'b0 && sleep === 1'b0) begin
    count_end_at = $realtime;
    if (!vddv_up) begin
      count_short++;
      $error("knotrow_macro %m: the wake count ended before vddv was up (%0d ps after sleep fell, the ramp takes %0d ps): the array is written half-powered",
             $rtoi(count_end_at - sleep_fell), vddv_ramp_ps);
    end
  end
  always @(posedge vddv_up) vddv_up_at = $realtime;

  // ---- header: each fall of sleep (with vdd up) starts a ramp, which ends vddv_ramp_ps later with vddv up; a
  // rise of sleep or a loss of vdd ends it at once (each ramp carries its number; a later one supersedes it)
  int ramp_id = 0, ramp_done = 0;
  always @(sleep or vdd_ok) begin : header
    if (sleep !== 1'b0 || vdd_ok !== 1'b1) begin
      vddv_up = 0;
      ramp_id++;
    end else if (!vddv_up) begin
      ramp_id++;
      sleep_fell = $realtime;
      ramp_done <= #(vddv_ramp_ps) ramp_id;
    end
  end
  always @(ramp_done) if (ramp_done == ramp_id && sleep === 1'b0 && vdd_ok === 1'b1) vddv_up = 1;

  // ---- array
  logic mem [16][16];
  logic dummy [16][2];   // the dummy columns' cells: [row][0] column -1, [row][1] column 16
  initial for (int r = 0; r < 16; r++) begin
    for (int c = 0; c < 16; c++) mem[r][c] = 1'bx;
    for (int side = 0; side < 2; side++) dummy[r][side] = 1'bx;
  end
  task automatic lose_array();
    for (int r = 0; r < 16; r++) begin
      for (int c = 0; c < 16; c++) mem[r][c] = 1'bx;
      for (int side = 0; side < 2; side++) dummy[r][side] = 1'bx;
    end
  endtask
  always @(posedge sleep) lose_array();
  always @(negedge vdd_ok) lose_array();
  always @(posedge poison) lose_array();

  // the cells of rows a and b in column c holding v (they pull its bl for 0, its blb for 1); a dummy column's unknown
  // cell half a pull; -1 if a cell of the array is unknown
  function automatic real pulls(int a, int b, int c, logic v);
    logic ca, cb;
    if (c < 0 || c > 15) begin
      ca = dummy[a][c > 15];
      cb = dummy[b][c > 15];
      return (ca === 1'bx ? 0.5 : real'(ca == v)) + (cb === 1'bx ? 0.5 : real'(cb == v));
    end
    if (mem[a][c] === 1'bx || mem[b][c] === 1'bx) return -1;
    return int'(mem[a][c] == v) + int'(mem[b][c] == v);
  endfunction

  // N at n pulls, linear between whole pulls
  function automatic real term(real n);
    int k = (n >= 1.0) ? 1 : 0;
    return neighbour_mv[k] + (n - k) * (neighbour_mv[k + 1] - neighbour_mv[k]);
  endfunction

  // short: the value both cells of column c keep, from the balance of the pair (above): the cell holding 1 is y,
  // the one holding 0 is x; each fight draws its own noise (noise_mv, from the pair's .noise: an estimate). An
  // unknown neighbour cell leaves the coupling unknown, and the fight X.
  real last_margin_mv;
  function automatic logic fight(int a, int b, int c);
    int xr, yr;
    real margin, n_bl, n_blb;
    logic qa = mem[a][c], qb = mem[b][c];
    if (qa === 1'bx || qb === 1'bx) return 1'bx;
    if (qa == qb) return qa;
    if (!strengths_given) return 1'bx;
    n_bl = pulls(a, b, c - 1, 1'b1);    // column c - 1's blb, beside bl
    n_blb = pulls(a, b, c + 1, 1'b0);   // column c + 1's bl, beside blb
    if (n_bl < 0 || n_blb < 0) return 1'bx;
    yr = qa ? a : b;
    xr = qa ? b : a;
    margin = s1[yr][c] - s0[xr][c] + term(n_blb) - term(n_bl) + offset_mv;
    if (noise_mv > 0) margin += noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1000000.0;
    last_margin_mv = margin;
    if (margin == 0.0) return 1'bx;
    return (margin > 0) ? 1'b1 : 1'b0;
  endfunction

  // an X or Z bit anywhere in v (Icarus 13's $isunknown misreads a concatenation)
  function automatic bit unknown(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  int row_a, row_b;
  bit two_rows, writing, pulse_open = 0, pulse_known;  // X to 0 at reset is no pulse
  always @(posedge wl_en) if (wl_en === 1'b1) begin
    pulse_open = 1;
    // an unknown address, port-B enable or write enable: no telling which rows the pulse reaches
    pulse_known = !unknown({addr_a, addr_b, en_b, wen});
    row_a = addr_a;
    row_b = addr_b;
    two_rows = en_b && addr_b != addr_a;
    writing = wen;
  end

  always @(negedge wl_en) if (pulse_open) begin : pulse
    logic v;
    logic [15:0] settled;   // each column's fight from the cells before the pulse (its neighbours' among them)
    pulse_open = 0;
    if (!pulse_known) begin
      $error("knotrow_macro %m: a wordline pulse with an unknown address or enable (a %b b %b en_b %b wen %b): every cell becomes X", addr_a, addr_b, en_b, wen);
      lose_array();
      disable pulse;
    end
    if (!vddv_up) begin
      unpowered_ops++;
      $error("knotrow_macro %m: a wordline pulse while vddv is not up: its cells become X");
    end
    if (!writing && two_rows)
      for (int c = 0; c < 16; c++) settled[c] = vddv_up ? fight(row_a, row_b, c) : 1'bx;
    for (int c = 0; c < 16; c++) begin
      if (writing) begin
        v = vddv_up ? (wd ^ c[0]) : 1'bx;
        mem[row_a][c] = v;
        if (two_rows) mem[row_b][c] = v;
      end else if (two_rows) begin
        mem[row_a][c] = settled[c];
        mem[row_b][c] = settled[c];
      end
    end
    // the dummy columns -1 (on wdb) and 16 (on wd): written as those columns; a fight there ends unknown
    for (int side = 0; side < 2; side++) begin
      if (writing) begin
        v = vddv_up ? (wd ^ (side == 0)) : 1'bx;
        dummy[row_a][side] = v;
        if (two_rows) dummy[row_b][side] = v;
      end else if (two_rows && (!vddv_up || dummy[row_a][side] !== dummy[row_b][side])) begin
        dummy[row_a][side] = 1'bx;
        dummy[row_b][side] = 1'bx;
      end
    end
  end

  // read: the row on the wordline when saen rises (at the edge where the read's wordline rises, so looked at 1 ps
  // later), sense_ps later: the core's sense timer, the sense amplifiers and their latches. sa_out is X from then
  // until the word is out (the latches resolve), so a capture before it takes X. Each read carries its number, so
  // only the latest read's word reaches sa_out.
  logic [15:0] word;
  int read_id = 0, sensed_id = 0, rises_in_read = -1;   // -1: no read waits for its capture edge
  realtime sensed_at = 0, late_by_ps = 0;
  initial begin
    sa_out = '0;
    late_reads = 0;
  end
  always @(posedge saen) if (saen === 1'b1) #1 begin
    if (!vddv_up) begin
      unpowered_ops++;
      $error("knotrow_macro %m: a read while vddv is not up: its word is X");
    end
    for (int c = 0; c < 16; c++) word[c] = (vddv_up && wl_en && !two_rows) ? mem[row_a][c] : 1'bx;
    read_id++;
    sa_out = 'x;
    sensed_at = $realtime + sense_ps;
    rises_in_read = 0;
    sensed_id <= #(sense_ps) read_id;
  end
  always @(sensed_id) if (sensed_id == read_id) sa_out = word;
  // The capture is the second rising edge after saen rose (R0's falling edge; the edge after R1); the controller
  // samples sa_out there before an update due at that same time lands, so the word must be out before it.
  always @(posedge clk) if (clk === 1'b1 && rises_in_read >= 0) begin
    rises_in_read++;
    if (rises_in_read == 2) begin
      rises_in_read = -1;
      if ($realtime <= sensed_at) begin
        late_by_ps = sensed_at - $realtime;
        late_reads++;
      end
    end
  end
  always @(posedge sleep) rises_in_read = -1;   // pd or rst_n ended the read: no capture

  // ---- output pins. The controller's outputs can be 0 from time 0 (pd high holds iso_n low), which is no event to
  // the processes below, so the pins take the controller's levels once at 1 ps as well.
  initial #1 begin
    valid = valid_c;
    ready = ready_c;
    response = response_c;
  end
  always @(valid_c) valid <= #(valid_c ? out_rise_ps : out_fall_ps) valid_c;
  always @(ready_c) ready <= #(ready_c ? out_rise_ps : out_fall_ps) ready_c;
  for (genvar i = 0; i < 16; i++) begin : pins
    always @(response_c[i]) response[i] <= #(response_c[i] ? out_rise_ps : out_fall_ps) response_c[i];
  end

endmodule
