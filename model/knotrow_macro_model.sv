// knotrow_macro_model: the macro's timed behaviour, inside knotrow_macro (model/knotrow_macro.sv), which adds the
// macro's pins with its supplies, the checks on unknown inputs and the timing checks.
//
// The controller is the RTL itself (rtl/), so every event keeps its cycle. Around it, behavioural in its equations:
//   header    vddv is up (95 % of the supply) vddv_ramp_ps after sleep falls, and gone when sleep rises or vdd is
//             down;
//   wake-up   the controller's count ends when it ends (wl_keep falls with wake_done), whether vddv is up or not: a
//             count shorter than the ramp is an error with its margin, and the writes that follow meet a half-powered
//             array (their cells become X), as on silicon; count_short counts such wake-ups;
//   write     a wordline pulse with wen high writes wd ^ c[0] into column c of each selected row;
//   short     a pulse on two rows without wen: in each column where the two cells differ, each cell's low side
//             draws its bitline down and drags the other cell's high node; the cell whose high node reaches its
//             flip level first loses, and both keep the winner's value (function fight below);
//   read      saen rising on a one-row pulse gives sa_out = the row's cells sense_ps later (the core's sense
//             timer, the sense amplifiers, their latches);
//   outputs   response, valid and ready follow the controller's registers out_rise_ps or out_fall_ps later.
// A cell written, shorted or read while vddv is not up becomes X (an error), as does the whole array when sleep
// rises, when an address or control into the array is unknown at a pulse, and when poison rises (knotrow_macro:
// an unknown input or supply was taken in).
// Parameters: the file named by the module parameter PARAMS, or by the plusarg +params=FILE, which overrides it
// for every instance (the benches' route). Lines 'vddv_ramp_ps N', 'sense_ps N', 'out_rise_ps N',
// 'out_fall_ps N', 'vdd_mv N', 256 lines 'cell ROW COLUMN IQ_NA IQB_NA FQ_MV FQB_MV' (or 'draw SEED', the cells
// drawn as below, or neither, for timing alone: the shorts' fighting columns are then X), and 'end'; benches/model_bench.py writes them from the block runs at a
// corner and mismatch sample. With neither, the model takes the typical corner's timing (the CI run of 6c93875,
// wakeup bench at tt) and draws every cell's strengths from SEED (0: a seed from the instance's path, so two
// instances differ) with the spread of the typical corner's cells.
`timescale 1ps/1ps

module knotrow_macro_model #(
  parameter        PARAMS = "",  // the parameter file ('' and no +params: typical timing and a seeded draw)
  parameter int    SEED = 0      // the default draw's seed; 0: from the instance's path
) (
  input  logic        vdd_ok,    // the array's supply (vdd, before the header) is up
  input  logic        poison,    // rising: an unknown was taken in, every cell becomes X
  output logic        accepting, // the controller is idle and awake: a rising edge now samples start (and chal_*)
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic        chal_bg,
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
  real iq [16][16];   // nA: read current of side q (q = 0, drawn from bl) and side qb (q = 1, from blb)
  real iqb [16][16];
  real fq [16][16];   // mV: the bl level at which the cell flips with q = 1, and the blb level with q = 0
  real fqb [16][16];
  bit strengths_given;   // without cell lines (a timing-only file) every fighting column of a short is X
  int count_short = 0;   // wake-ups whose count ended before vddv was up
  int unpowered_ops = 0; // writes, shorts and reads that met vddv down

  // the typical corner (wakeup bench at tt, sample 1, CI run of 6c93875): timing, and the cells' means and spreads
  localparam int TT_VDDV_RAMP_PS = 5144, TT_SENSE_PS = 1088, TT_OUT_PS = 244, TT_VDD_MV = 1200;
  localparam real TT_IQ_NA = 52500.0, TT_IQ_LN_SIGMA = 0.055, TT_F_MV = 480.0, TT_F_SIGMA_MV = 22.0;

  function automatic int path_seed(string path);  // a 31-bit hash of the instance's path
    int h = 17;
    for (int i = 0; i < path.len(); i++) h = (h * 31 + path[i]) & 32'h7fffffff;
    return (h == 0) ? 1 : h;
  endfunction

  // every cell's strengths drawn from seed with the typical corner's means and spreads
  task automatic draw_cells(int seed);
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) begin
      iq[r][c] = TT_IQ_NA * $exp(TT_IQ_LN_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0);
      iqb[r][c] = TT_IQ_NA * $exp(TT_IQ_LN_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0);
      fq[r][c] = TT_F_MV + TT_F_SIGMA_MV * $dist_normal(seed, 0, 1000) / 1000.0;
      fqb[r][c] = TT_F_MV + TT_F_SIGMA_MV * $dist_normal(seed, 0, 1000) / 1000.0;
    end
  endtask

  initial begin : load
    string file, key;
    int fd, r, c, n, cells, seed;
    real a, b, f, g;
    bit done;
    cells = 0;
    done = 0;
    seed = 0;
    for (r = 0; r < 16; r++) for (c = 0; c < 16; c++) begin iq[r][c] = -1; iqb[r][c] = -1; fq[r][c] = -1; fqb[r][c] = -1; end
    file = PARAMS;
    void'($value$plusargs("params=%s", file));
    if (file == "") begin
      seed = (SEED != 0) ? SEED : path_seed($sformatf("%m"));
      vddv_ramp_ps = TT_VDDV_RAMP_PS;
      sense_ps = TT_SENSE_PS;
      out_rise_ps = TT_OUT_PS;
      out_fall_ps = TT_OUT_PS;
      vdd_mv = TT_VDD_MV;
      draw_cells(seed);
      strengths_given = 1;
      $display("knotrow_macro %m: no parameter file; typical timing and cells drawn from seed %0d", seed);
    end else begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "knotrow_macro_model: cannot open %s", file);
      while (!done && $fscanf(fd, "%s", key) == 1) begin
        if (key == "#") begin
          void'($fgets(key, fd));  // a comment to the end of its line
        end else if (key == "end") done = 1;
        else if (key == "cell") begin
          if ($fscanf(fd, "%d %d %f %f %f %f", r, c, a, b, f, g) != 6 || r < 0 || r > 15 || c < 0 || c > 15
              || a <= 0 || b <= 0 || f <= 0 || g <= 0)
            $fatal(1, "knotrow_macro_model: bad cell line in %s", file);
          iq[r][c] = a;
          iqb[r][c] = b;
          fq[r][c] = f;
          fqb[r][c] = g;
          cells++;
        end else begin
          if ($fscanf(fd, "%d", n) != 1 || n <= 0) $fatal(1, "knotrow_macro_model: bad value of %s in %s", key, file);
          if (key == "vddv_ramp_ps") vddv_ramp_ps = n;
          else if (key == "sense_ps") sense_ps = n;
          else if (key == "out_rise_ps") out_rise_ps = n;
          else if (key == "out_fall_ps") out_fall_ps = n;
          else if (key == "vdd_mv") vdd_mv = n;
          else if (key == "draw") seed = n;   // the cells drawn from this seed, as with no file
          else $fatal(1, "knotrow_macro_model: unknown parameter %s in %s", key, file);
        end
      end
      $fclose(fd);
      if (!done) $fatal(1, "knotrow_macro_model: %s ends before its 'end' line", file);
      if (vddv_ramp_ps < 0 || sense_ps < 0 || out_rise_ps < 0 || out_fall_ps < 0 || vdd_mv < 0)
        $fatal(1, "knotrow_macro_model: a timing parameter is missing from %s", file);
      if (seed != 0 && cells > 0) $fatal(1, "knotrow_macro_model: %s has both cell lines and a draw", file);
      if (seed != 0) draw_cells(seed);
      strengths_given = cells > 0 || seed != 0;
      if (cells > 0)
        for (r = 0; r < 16; r++) for (c = 0; c < 16; c++)
          if (iq[r][c] < 0) $fatal(1, "knotrow_macro_model: no strength for cell (%0d, %0d) in %s", r, c, file);
    end
  end

  // ---- the controller, on the macro's clock: nothing holds it (the silicon's count ends on time)
  logic        sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep;
  logic [3:0]  addr_a, addr_b;
  logic [15:0] sa_out, response_c;
  logic        valid_c, ready_c, vddv_up = 0;
  realtime     sleep_fell = 0;

  knotrow_ctrl u_ctrl (
    .clk, .rst_n, .pd, .start, .chal_bg, .chal_len, .chal_rows, .selftest, .sa_out,
    .response(response_c), .valid(valid_c), .ready(ready_c), .sleep, .preb, .eqb, .wl_en, .wen, .wd, .saen,
    .addr_a, .addr_b, .en_b, .wl_keep
  );
  assign accepting = ready_c;

  // The wake count ends at the rising edge where wake_done rises: wl_keep falls then (its inverse, a controller
  // port). Its margin: from vddv up to that edge; a count that ends first is short, and an error.
  realtime vddv_up_at = 0, count_end_at = 0;
  always @(negedge wl_keep) if (wl_keep === 1'b0 && sleep === 1'b0) begin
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
  initial for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) mem[r][c] = 1'bx;
  task automatic lose_array();
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) mem[r][c] = 1'bx;
  endtask
  always @(posedge sleep) lose_array();
  always @(negedge vdd_ok) lose_array();
  always @(posedge poison) lose_array();

  // short: the value both cells of column c keep. Cell x holds q = 0 and y q = 1: x's side q draws bl down and
  // drags y's high node q, which flips when bl reaches fq[y]; y's side qb draws blb down and drags x's high node qb,
  // which flips when blb reaches fqb[x]. The first to flip loses: q ends 0 when y flips first,
  //   (vdd - fq[y]) / iq[x]  <  (vdd - fqb[x]) / iqb[y].
  function automatic logic fight(int a, int b, int c);
    int x, y;
    real t_y, t_x;
    logic qa = mem[a][c], qb = mem[b][c];
    if (qa === 1'bx || qb === 1'bx) return 1'bx;
    if (qa == qb) return qa;
    if (!strengths_given) return 1'bx;
    x = qa ? b : a;
    y = qa ? a : b;
    t_y = (vdd_mv - fq[y][c]) / iq[x][c];
    t_x = (vdd_mv - fqb[x][c]) / iqb[y][c];
    if (t_y == t_x) return 1'bx;
    return (t_y < t_x) ? 1'b0 : 1'b1;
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
    for (int c = 0; c < 16; c++) begin
      if (writing) begin
        v = vddv_up ? (wd ^ c[0]) : 1'bx;
        mem[row_a][c] = v;
        if (two_rows) mem[row_b][c] = v;
      end else if (two_rows) begin
        v = vddv_up ? fight(row_a, row_b, c) : 1'bx;
        mem[row_a][c] = v;
        mem[row_b][c] = v;
      end
    end
  end

  // read: the row on the wordline when saen rises (at the edge where the read's wordline rises, so looked at 1 ps
  // later), sense_ps later: the core's sense timer, the sense amplifiers and their latches
  logic [15:0] word;
  initial sa_out = '0;
  always @(posedge saen) if (saen === 1'b1) #1 begin
    if (!vddv_up) begin
      unpowered_ops++;
      $error("knotrow_macro %m: a read while vddv is not up: its word is X");
    end
    for (int c = 0; c < 16; c++) word[c] = (vddv_up && wl_en && !two_rows) ? mem[row_a][c] : 1'bx;
    sa_out <= #(sense_ps) word;
  end

  // ---- output pins
  always @(valid_c) valid <= #(valid_c ? out_rise_ps : out_fall_ps) valid_c;
  always @(ready_c) ready <= #(ready_c ? out_rise_ps : out_fall_ps) ready_c;
  for (genvar i = 0; i < 16; i++) begin : pins
    always @(response_c[i]) response[i] <= #(response_c[i] ? out_rise_ps : out_fall_ps) response_c[i];
  end

endmodule
