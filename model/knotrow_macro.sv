// knotrow_macro: the macro's timed model as a chip's simulation takes it in, with the macro's pins, supplies
// included (cells/knotrow_macro.spice), around knotrow_macro_model (model/knotrow_macro_model.sv).
//
// What it adds to the model:
//   supplies   vdd (the array's, through the header), vddc (the always-on controller's) and vss are levels: with
//              vddc or vss not up every output is X, with vdd not up the array loses its cells and vddv cannot rise;
//   unknowns   X or Z on rst_n, or on pd or clk while rst_n is not low, or on start, selftest or a chal_* input at a
//              rising edge that samples it, is an error; then every output is X, and every cell, until rst_n is
//              low again with the supplies up (the controller's flops are cleared only by it);
//   timing     setup and hold of start (at the edges that sample it: the macro ready) and of chal_* and selftest
//              (at the edge that accepts a start), the clock's period and its high and low phases, the shortest
//              pulses of pd (high) and rst_n (low): a violation is an error, and poisons the outputs as an unknown
//              does; a release of rst_n or pd inside the recovery and removal window of a rising edge is a warning
//              (both enter the two-flop synchroniser: the controller leaves reset or sleep at that edge or the next);
//   clock      while an operation runs (the model's busy), a rising edge more than two periods late (no edge within
//              three of the last period seen) is an error at that time, so a clock stopped in a write, short or read
//              poisons; a stop asleep, in the wake count or idle is not flagged (the count only ends later);
//   sense      a read captured before its sense delay had passed (the model's late_reads) is an error.
// The timing checks are written twice: in the specify block for simulators that run timing checks, and as
// processes, which every simulator runs (Icarus ignores timing checks); set CHECKS = 0 where the specify block runs,
// so that each violation is reported once. The clock and sense checks have no specify form and run always.
// Figures (module parameters): the routed controller's own at the slow corner (make liberty: the Liberty view's setup,
// hold, recovery and removal, doc/datasheet.md's timing table) with the SDC's clock uncertainty added (0.10 ns to
// setup and recovery, 0.05 ns to hold and removal), at the macro's clk pin: setup 1.662 ns (start), hold 0.266 ns
// (selftest), recovery 0.388 ns (pd), removal 0.237 ns (rst_n) on commit 5911202, rounded up. The shortest pd and rst_n pulses are the
// datasheet's 1 ns (the flops' own 0.64 and 0.26 ns at slow); the clock 200 MHz, the speed every bench runs the
// macro at, with its 0.1 ns of uncertainty taken from each half.
// Parameters of a corner and sample: PARAMS names a file (benches/model_bench.py writes them), +params=FILE
// overrides it for every instance (a warning for each whose SEED or PARAMS it overrides), and with neither the model
// takes the typical corner and a draw from SEED (0: a seed from the instance's path, so two instances differ).
`timescale 1ps/1ps

module knotrow_macro #(
  parameter        PARAMS        = "",
  parameter int    SEED          = 0,
  parameter bit    CHECKS        = 1,     // the checks as processes (see above)
  parameter int    T_PERIOD_PS   = 5000,  // shortest clock period: 200 MHz
  parameter int    T_HIGH_PS     = 2400,  // shortest high phase, and low phase: the array acts at both edges
  parameter int    T_LOW_PS      = 2400,
  parameter int    T_SETUP_PS    = 1900,
  parameter int    T_HOLD_PS     = 350,
  parameter int    T_PD_PS       = 1000,  // shortest pd pulse (high): a sleep and a wake-up follow
  parameter int    T_RST_PS      = 1000,  // shortest rst_n pulse (low)
  parameter int    T_RECOVERY_PS = 600,   // rst_n or pd released at least this long before a rising edge ...
  parameter int    T_REMOVAL_PS  = 300    // ... or this long after it, for a known edge of release
) (
  input  wire         vdd,
  input  wire         vddc,
  input  wire         vss,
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

  wire vdd_ok  = (vdd === 1'b1) && (vss === 1'b0);
  wire vddc_ok = (vddc === 1'b1) && (vss === 1'b0);

  logic [15:0] m_response;
  logic        m_valid, m_ready, accepting, busy;
  int          late_reads;
  logic        poisoned = 1'b0;   // an unknown or a violation was taken in: outputs X until rst_n
  int          errors = 0, warnings = 0;

  // the read's capture window at the shortest clock the checks allow: saen rises at R0's falling edge, the capture is
  // the rising edge after R1, a low phase and a period later
  knotrow_macro_model #(.PARAMS(PARAMS), .SEED(SEED), .T_CAPTURE_PS(T_LOW_PS + T_PERIOD_PS)) u_model (
    .vdd_ok, .poison(poisoned), .accepting, .busy, .late_reads,
    .clk, .rst_n, .pd, .start, .chal_bg, .chal_mode, .chal_len, .chal_rows, .selftest,
    .response(m_response), .valid(m_valid), .ready(m_ready)
  );

  assign response = (poisoned || !vddc_ok) ? 16'bx : m_response;
  assign valid    = (poisoned || !vddc_ok) ? 1'bx : m_valid;
  assign ready    = (poisoned || !vddc_ok) ? 1'bx : m_ready;

  // an X or Z bit anywhere in v (Icarus 13's $isunknown misreads a concatenation)
  function automatic bit unknown(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic fault(string what);  // an error that poisons the outputs; once printed until the next reset
    errors++;
    if (!poisoned) $error("knotrow_macro %m at %0t ps: %s; every output is X until rst_n is low", $time, what);
    poisoned = 1'b1;
  endtask

  task automatic caution(string what);
    warnings++;
    $warning("knotrow_macro %m at %0t ps: %s", $time, what);
  endtask

  // ---- supplies: the controller's flops power up unknown, so a reset must follow vddc
  always @(vddc_ok) if (!vddc_ok) poisoned = 1'b1;
  always @(rst_n or vddc_ok) if (rst_n === 1'b0 && vddc_ok) poisoned = 1'b0;

  // ---- unknown inputs
  always @(rst_n) if (unknown(rst_n) && vddc_ok) fault("rst_n is unknown");
  always @(pd or rst_n) if (unknown(pd) && rst_n !== 1'b0 && vddc_ok) fault("pd is unknown");
  always @(clk or rst_n) if (unknown(clk) && rst_n !== 1'b0 && vddc_ok) fault("clk is unknown");

  // the edge samples start when the macro is ready, and the challenge with it when start is high
  bit sampled_start = 0, sampled_chal = 0;
  realtime last_rise = -1.0e9, last_fall = -1.0e9, start_at = -1.0e9, chal_at = -1.0e9;
  realtime rst_fell = -1.0e9, rst_rose = -1.0e9, pd_rose = -1.0e9, pd_fell = -1.0e9;

  always @(posedge clk) if (clk === 1'b1 && vddc_ok && rst_n === 1'b1) begin
    sampled_start = accepting === 1'b1;
    sampled_chal  = sampled_start && start === 1'b1;
    if (sampled_start && unknown(start)) fault("start is unknown at a rising edge of a ready macro");
    if (sampled_chal && unknown({chal_bg, chal_mode, chal_len, chal_rows, selftest}))
      fault($sformatf({"a challenge input is unknown at the accepting edge (chal_bg %b chal_mode %b chal_len %b ",
                       "chal_rows %h selftest %b)"}, chal_bg, chal_mode, chal_len, chal_rows, selftest));
    if (CHECKS) begin
      if ($realtime - last_rise < T_PERIOD_PS)
        fault($sformatf("clock period %0.0f ps, under %0d ps", $realtime - last_rise, T_PERIOD_PS));
      if ($realtime - last_fall < T_LOW_PS)
        fault($sformatf("clock low for %0.0f ps, under %0d ps", $realtime - last_fall, T_LOW_PS));
      if (sampled_start && $realtime - start_at < T_SETUP_PS)
        fault($sformatf("setup of start %0.0f ps, under %0d ps", $realtime - start_at, T_SETUP_PS));
      if (sampled_chal && $realtime - chal_at < T_SETUP_PS)
        fault($sformatf("setup of the challenge %0.0f ps, under %0d ps", $realtime - chal_at, T_SETUP_PS));
      if ($realtime - rst_rose < T_RECOVERY_PS)
        caution($sformatf("rst_n released %0.0f ps before a rising edge (recovery %0d ps)", $realtime - rst_rose, T_RECOVERY_PS));
      if ($realtime - pd_fell < T_RECOVERY_PS)
        caution($sformatf("pd released %0.0f ps before a rising edge (recovery %0d ps)", $realtime - pd_fell, T_RECOVERY_PS));
    end
    last_rise = $realtime;
  end
  always @(posedge clk) if (clk === 1'b1 && !(vddc_ok && rst_n === 1'b1)) begin
    sampled_start = 0;
    sampled_chal = 0;
    last_rise = $realtime;
  end

  // ---- the clock stopped inside an operation: while busy, a rising edge more than two periods late (none within
  // three periods of the last one, the period being the interval between the two latest rising edges) is an error
  // when it is due, no edge needed: the array's pulses, precharge and sense wait on the clock, which must run until
  // the operation ends. A stop asleep, in the wake count or idle is not flagged (the count only ends later). Runs
  // whatever CHECKS is: no specify check bounds a period from above.
  realtime rise_before = -1.0e9, period_seen = 0;
  int rise_count = 0, rise_due = 0;
  always @(posedge clk) if (clk === 1'b1) begin
    if (rise_before > -1.0e8) period_seen = $realtime - rise_before;
    rise_before = $realtime;
    rise_count++;
    if (period_seen > 0) rise_due <= #(3 * period_seen) rise_count;
  end
  always @(rise_due) if (rise_due == rise_count && busy === 1'b1 && vddc_ok && rst_n === 1'b1)
    fault($sformatf("no rising edge for %0.0f ps, three periods of %0.0f ps, while an operation runs",
                    $realtime - rise_before, period_seen));

  // a read whose word was captured before the sense delay had passed (the model's sa_out is X then)
  always @(late_reads) if (late_reads > 0)
    fault($sformatf("a read captured %0.0f ps before its sense delay of %0d ps had passed", u_model.late_by_ps,
                    u_model.sense_ps));

  always @(negedge clk) if (clk === 1'b0) begin
    if (CHECKS && vddc_ok && rst_n === 1'b1 && $realtime - last_rise < T_HIGH_PS)
      fault($sformatf("clock high for %0.0f ps, under %0d ps", $realtime - last_rise, T_HIGH_PS));
    last_fall = $realtime;
  end

  always @(start) begin
    if (CHECKS && sampled_start && $realtime - last_rise < T_HOLD_PS)
      fault($sformatf("hold of start %0.0f ps, under %0d ps", $realtime - last_rise, T_HOLD_PS));
    start_at = $realtime;
  end
  always @(chal_bg or chal_mode or chal_len or chal_rows or selftest) begin
    if (CHECKS && sampled_chal && $realtime - last_rise < T_HOLD_PS)
      fault($sformatf("hold of the challenge %0.0f ps, under %0d ps", $realtime - last_rise, T_HOLD_PS));
    chal_at = $realtime;
  end

  always @(negedge rst_n) rst_fell = $realtime;
  always @(posedge rst_n) if (rst_n === 1'b1) begin
    if (CHECKS && vddc_ok && $realtime - rst_fell < T_RST_PS)
      fault($sformatf("rst_n low for %0.0f ps, under %0d ps", $realtime - rst_fell, T_RST_PS));
    if (CHECKS && vddc_ok && $realtime - last_rise < T_REMOVAL_PS)
      caution($sformatf("rst_n released %0.0f ps after a rising edge (removal %0d ps)", $realtime - last_rise, T_REMOVAL_PS));
    rst_rose = $realtime;
  end

  always @(posedge pd) pd_rose = $realtime;
  always @(negedge pd) if (pd === 1'b0) begin
    if (CHECKS && vddc_ok && rst_n === 1'b1 && $realtime - pd_rose < T_PD_PS)
      fault($sformatf("pd high for %0.0f ps, under %0d ps", $realtime - pd_rose, T_PD_PS));
    if (CHECKS && vddc_ok && rst_n === 1'b1 && $realtime - last_rise < T_REMOVAL_PS)
      caution($sformatf("pd released %0.0f ps after a rising edge (removal %0d ps)", $realtime - last_rise, T_REMOVAL_PS));
    pd_fell = $realtime;
  end

  // ---- the same checks for simulators that run timing checks; a violation toggles notifier, which poisons
  reg notifier = 1'b0;
  always @(notifier) if (!CHECKS) fault("a timing check of the specify block failed");
  specify
    specparam tPERIOD = T_PERIOD_PS, tHIGH = T_HIGH_PS, tLOW = T_LOW_PS, tSETUP = T_SETUP_PS, tHOLD = T_HOLD_PS,
              tPD = T_PD_PS, tRST = T_RST_PS, tRECOVERY = T_RECOVERY_PS, tREMOVAL = T_REMOVAL_PS;
    $period(posedge clk, tPERIOD, notifier);
    $width(posedge clk, tHIGH, 0, notifier);
    $width(negedge clk, tLOW, 0, notifier);
    $setup(start, posedge clk &&& accepting, tSETUP, notifier);
    $hold(posedge clk &&& accepting, start, tHOLD, notifier);
    $setup(chal_bg, posedge clk &&& accepting, tSETUP, notifier);
    $hold(posedge clk &&& accepting, chal_bg, tHOLD, notifier);
    $setup(chal_mode, posedge clk &&& accepting, tSETUP, notifier);
    $hold(posedge clk &&& accepting, chal_mode, tHOLD, notifier);
    $setup(chal_len, posedge clk &&& accepting, tSETUP, notifier);
    $hold(posedge clk &&& accepting, chal_len, tHOLD, notifier);
    $setup(chal_rows, posedge clk &&& accepting, tSETUP, notifier);
    $hold(posedge clk &&& accepting, chal_rows, tHOLD, notifier);
    $setup(selftest, posedge clk &&& accepting, tSETUP, notifier);
    $hold(posedge clk &&& accepting, selftest, tHOLD, notifier);
    $width(posedge pd, tPD, 0, notifier);
    $width(negedge rst_n, tRST, 0, notifier);
    $recovery(posedge rst_n, posedge clk, tRECOVERY);
    $removal(posedge rst_n, posedge clk, tREMOVAL);
    $recovery(negedge pd, posedge clk, tRECOVERY);
    $removal(negedge pd, posedge clk, tREMOVAL);
  endspecify

endmodule
