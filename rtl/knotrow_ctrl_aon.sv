// knotrow controller, always-on part (vddc): reset and pd synchronisers, the header driver's input, the wake
// count, the gated part's reset and isolation, the response register and valid. Everything else is in
// knotrow_ctrl_gated, on the logic switch's rail vddl, which is off while sleep is high.
module knotrow_ctrl_aon (
  input  logic        clk,
  input  logic        rst_n,          // asynchronous assert, synchronous release
  input  logic        pd,             // 1 = asleep
  // from the gated part: unpowered while asleep, so every one enters an isolation gate first
  input  logic        g_ready,        // the operation machine is idle
  input  logic        g_capture,      // this rising edge loads g_word into the response
  input  logic [15:0] g_word,         // the word to capture
  input  logic        g_done,         // the capture edge has passed (a flop of the gated part)
  input  logic        g_accept,       // this rising edge accepts a start
  input  logic        g_pre,          // the array's controls, isolated here on their way to the core
  input  logic        g_wl_en,
  input  logic        g_wen,
  input  logic        g_saen,
  output logic        gated_rst_n,    // asynchronous clear of every gated flop
  output logic        sleep,          // 1 = header and logic switch off
  output logic [15:0] response,
  output logic        valid,
  output logic        ready,
  output logic        preb,           // 0 = precharge on
  output logic        eqb,            // 0 = equaliser on
  output logic        wl_en,
  output logic        wen,
  output logic        saen,
  output logic        wl_keep         // 1 = the decoder's wordline keepers on: asleep, through the ramps and the wake count
);

  // Sleep falling to ready rising: the count ends 15 ns after sleep falls at 200 MHz, 7.6 ns after vddv and 3.9 ns
  // after vddl are at 95 % at ss_cold, 1.6 ns after vddl at ss 1.08 V 85 C (make rail-ramps; row
  // wake_count_covers_ramp); the first wordline 12.5 ns later (row wakeup_margin, design review T1).
  localparam int WAKE_CYCLES = 3;  // the 3-bit counter counts 2, then wake_done

  // ---- reset and pd synchronisers
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // clears the header's and the gated part's enables at once on pd, no clock needed
  (* keep *) wire awake_clr_n = rst_sync_n & ~pd;

  logic awake_meta, awake;  // awake = 0 while pd or its synchroniser is high
  always_ff @(posedge clk or negedge awake_clr_n)
    if (!awake_clr_n) {awake, awake_meta} <= 2'b00;
    else              {awake, awake_meta} <= {awake_meta, 1'b1};

  assign sleep = ~awake;

  // ---- wake count: wake_done rises at the WAKE_CYCLES-th rising edge after sleep falls (the edge after
  // awake rises is the first counted), while vddv and vddl ramp; it falls with pd at once
  logic [2:0] wake_count;
  logic       wake_done;
  always_ff @(posedge clk or negedge awake_clr_n)
    if (!awake_clr_n) begin
      wake_count <= 3'd0;
      wake_done  <= 1'b0;
    end else if (awake && !wake_done) begin
      if (wake_count == 3'(WAKE_CYCLES - 1)) wake_done <= 1'b1;
      else wake_count <= wake_count + 3'd1;
    end

  // The gated part's reset and the isolation enable are the same flop: 0 while asleep, through the ramps
  // and the wake count. Driven from vddc, so each gated flop is held cleared while its supply rises.
  assign gated_rst_n = wake_done;
  wire iso_n = wake_done;

  // ---- isolation: every net from the gated part is gated by iso_n before it reaches an always-on flop or pin
  wire        capture_iso = iso_n & g_capture;
  wire        done_iso    = iso_n & g_done;
  wire        accept_iso  = iso_n & g_accept;
  assign ready = iso_n & g_ready;

  // The array's controls: the last gate of each is here, on vddc, so it is driven to 0 V while vddl (and the
  // gated part's output stages) ramp at wake-up and decay at sleep entry; 0 is the safe level of every one
  // (precharge and equaliser on, wordlines, write and sense off). preb and eqb are one net of the gated part.
  assign preb  = iso_n & g_pre;
  assign eqb   = iso_n & g_pre;
  assign wl_en = iso_n & g_wl_en;
  assign wen   = iso_n & g_wen;
  assign saen  = iso_n & g_saen;
  // The keepers hold the wordlines low while vddv ramps; once the wake count ends they would only fight each
  // raised row's driver (24.7 uA a row at tt), so they turn off with iso_n and back on at once with pd.
  assign wl_keep = ~iso_n;

  // ---- response: loaded at the capture edge. Yosys folds the AND of each g_word bit with iso_n into the
  // hold mux, whose select is capture_iso (doc/controller_split.md, Isolation as synthesised).
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)      response <= 16'd0;
    else if (capture_iso) response <= g_word & {16{iso_n}};

  // ---- valid: cleared at the rising edge that accepts a start, set at the falling edge after the capture
  // edge from the gated part's done flop, and only if iso_n is still 1 then: a pd that cut the capture edge
  // has cleared iso_n well before that falling edge, so valid = 1 comes with a complete response.
  // A double-edge register: valid = v_rise ^ v_fall; only one of them moves at a time, so no glitch,
  // and the reset clear gates the XOR as the double-edge controls are gated.
  logic v_rise, v_fall;
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)     v_rise <= 1'b0;
    else if (accept_iso) v_rise <= v_fall;   // valid to 0
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)   v_fall <= 1'b0;
    else if (done_iso) v_fall <= ~v_rise;    // valid to 1
  assign valid = (v_rise ^ v_fall) & rst_sync_n;

endmodule
