// knotrow_macro_model: the macro's timed model, for the chip's simulations.
//
// The controller is the RTL itself (rtl/), so every event keeps its cycle. Around it, behavioural in its equations:
//   header    vddv is up (95 % of the supply) vddv_ramp_ps after sleep falls, and gone when sleep rises;
//   wake-up   the controller's clock is held at the end of its wake count until vddv is up, so valid waits for both;
//             count_short counts the wake-ups where the count alone would have been too short (the count must
//             cover the ramp, or the first write meets a half-powered array);
//   write     a wordline pulse with wen high writes wd ^ c[0] into column c of each selected row;
//   short     a pulse on two rows without wen: in each column where the two cells differ, each cell's low side
//             draws its bitline down and drags the other cell's high node; the cell whose high node reaches its
//             flip level first loses, and both keep the winner's value (function fight below);
//   read      saen rising on a one-row pulse gives sa_out = the row's cells sense_ps later (the core's sense
//             timer, the sense amplifiers, their latches);
//   outputs   response, valid and ready follow the controller's registers out_rise_ps or out_fall_ps later.
// A cell written, shorted or read while vddv is not up becomes X, as does the whole array when sleep rises.
// Every number comes from the block runs at one corner and mismatch sample (benches/model_bench.py), read from the
// file given as +params=FILE: lines 'vddv_ramp_ps N', 'sense_ps N', 'out_rise_ps N', 'out_fall_ps N', 'vdd_mv N',
// 256 lines 'cell ROW COLUMN IQ_NA IQB_NA FQ_MV FQB_MV' (or none, for timing alone: the shorts' fighting columns
// are then X), and 'end'.
`timescale 1ps/1ps

module knotrow_macro_model (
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

  initial begin : load
    string file, key;
    int fd, r, c, n, cells;
    real a, b, f, g;
    bit done;
    cells = 0;
    done = 0;
    for (r = 0; r < 16; r++) for (c = 0; c < 16; c++) begin iq[r][c] = -1; iqb[r][c] = -1; fq[r][c] = -1; fqb[r][c] = -1; end
    if (!$value$plusargs("params=%s", file)) $fatal(1, "knotrow_macro_model: no +params=FILE");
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
        else $fatal(1, "knotrow_macro_model: unknown parameter %s in %s", key, file);
      end
    end
    $fclose(fd);
    if (!done) $fatal(1, "knotrow_macro_model: %s ends before its 'end' line", file);
    if (vddv_ramp_ps < 0 || sense_ps < 0 || out_rise_ps < 0 || out_fall_ps < 0 || vdd_mv < 0)
      $fatal(1, "knotrow_macro_model: a timing parameter is missing from %s", file);
    strengths_given = cells > 0;
    if (strengths_given)
      for (r = 0; r < 16; r++) for (c = 0; c < 16; c++)
        if (iq[r][c] < 0) $fatal(1, "knotrow_macro_model: no strength for cell (%0d, %0d) in %s", r, c, file);
  end

  // ---- the controller, its clock held while its wake count waits for vddv
  logic        sleep, preb, eqb, wl_en, wen, wd, saen, en_b, wl_keep;
  logic [3:0]  addr_a, addr_b;
  logic [15:0] sa_out, response_c;
  logic        valid_c, ready_c, hold = 0, hold_l = 0, vddv_up = 0;
  wire         clk_ctrl = clk & ~hold_l;

  knotrow_ctrl u_ctrl (
    .clk(clk_ctrl), .rst_n, .pd, .start, .chal_bg, .chal_len, .chal_rows, .selftest, .sa_out,
    .response(response_c), .valid(valid_c), .ready(ready_c), .sleep, .preb, .eqb, .wl_en, .wen, .wd, .saen,
    .addr_a, .addr_b, .en_b, .wl_keep
  );

  // the cycle before the wake count ends: the next rising edge would make the controller ready
  wire wake_last = u_ctrl.u_aon.awake && !u_ctrl.u_aon.wake_done && (u_ctrl.u_aon.wake_count == 3'(u_ctrl.u_aon.WAKE_CYCLES - 1));
  always_comb hold = wake_last && !vddv_up && !pd;
  always @(clk or hold) if (!clk) hold_l = hold;  // a clock gate: hold changes only while clk is low
  always @(posedge hold_l) count_short++;
  // the last wake-up's margin: from vddv up to the rising edge that ends the count (negative: the count was short)
  realtime vddv_up_at = 0, count_end_at = 0;
  always @(posedge clk) if (wake_last && !pd) count_end_at = $realtime;
  always @(posedge vddv_up) vddv_up_at = $realtime;

  // ---- header
  realtime sleep_fell;
  always @(sleep) begin : header
    realtime fell;
    if (sleep !== 1'b0) vddv_up = 0;
    else begin
      fell = $realtime;
      sleep_fell = fell;
      #(vddv_ramp_ps);
      if (sleep === 1'b0 && sleep_fell == fell) vddv_up = 1;
    end
  end

  // ---- array
  logic mem [16][16];
  initial for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) mem[r][c] = 1'bx;
  always @(posedge sleep) for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) mem[r][c] = 1'bx;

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

  int row_a, row_b;
  bit two_rows, writing, pulse_open = 0;  // X to 0 at reset is no pulse
  always @(posedge wl_en) if (wl_en === 1'b1) begin
    pulse_open = 1;
    row_a = addr_a;
    row_b = addr_b;
    two_rows = en_b && addr_b != addr_a;
    writing = wen;
  end

  always @(negedge wl_en) if (pulse_open) begin : pulse
    logic v;
    pulse_open = 0;
    if (!vddv_up) unpowered_ops++;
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
    if (!vddv_up) unpowered_ops++;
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
