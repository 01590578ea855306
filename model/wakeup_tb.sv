// The wake-up bench's stimulus on the macro's timed model: reset, pd falling, one challenge held on the inputs with
// start high, so that the first ready edge accepts it (benches/wakeup.sp does the same to the transistors).
// Times and the challenge come from benches/knotrow_plan.py through plusargs (benches/model_bench.py):
//   +clock_ps +first_rise_ps +reset_ps +pd_fall_ps +end_ps +chal_bg +chal_mode +chal_len +chal_rows (decimal).
// Prints model_wake_ns (pd falling to valid rising), model_response (bit 15 first, at valid + 1 ns),
// model_x_bits, model_count_short, model_wake_margin_ns (vddv up to the edge that ends the wake count) and
// model_unpowered_ops.
`timescale 1ps/1ps

module wakeup_tb;
  logic        clk = 1'b1, rst_n, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = '0;
  logic [19:0] chal_rows = '0;
  logic [15:0] response;
  logic        valid, ready;
  int clock_ps, first_rise_ps, reset_ps, pd_fall_ps, end_ps, bg, mode, len, rows;
  realtime valid_at = -1;

  wire         vdd = 1'b1, vddc = 1'b1, vss = 1'b0;
  knotrow_macro dut (.*);

  function automatic int arg(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "wakeup_tb: no +%s", name);
    return value;
  endfunction

  initial begin
    clock_ps = arg("clock_ps");
    first_rise_ps = arg("first_rise_ps");
    reset_ps = arg("reset_ps");
    pd_fall_ps = arg("pd_fall_ps");
    end_ps = arg("end_ps");
    bg = arg("chal_bg");
    mode = arg("chal_mode");
    len = arg("chal_len");
    rows = arg("chal_rows");
    if (first_rise_ps != clock_ps) $fatal(1, "wakeup_tb: the clock is high for its first half cycle only");
    if ((bg != 0 && bg != 1) || (mode != 0 && mode != 1)) $fatal(1, "wakeup_tb: +chal_bg and +chal_mode take 0 or 1");
    fork
      begin  // high for the first half cycle, rising at first_rise_ps and every clock_ps after
        #(clock_ps / 2) clk = 1'b0;
        forever #(clock_ps / 2) clk = ~clk;
      end
      begin  // the clear asserted from time 0, from unknown as at power-on, then released
        #0 rst_n = 1'b0;
        #(reset_ps) rst_n = 1'b1;
      end
      begin
        #(pd_fall_ps);
        pd = 1'b0;
        start = 1'b1;
        chal_bg = bg[0];
        chal_mode = mode[0];
        chal_len = len[2:0];
        chal_rows = rows[19:0];
      end
      begin
        #(end_ps);
        if (valid_at < 0) $display("model: FATAL no valid edge by %0d ps", end_ps);
        $display("model_count_short = %0d", dut.u_model.count_short);
        $display("model_wake_margin_ns = %.3f", (dut.u_model.count_end_at - dut.u_model.vddv_up_at) / 1000.0);
        $display("model_unpowered_ops = %0d", dut.u_model.unpowered_ops);
        $finish;
      end
    join
  end

  always @(posedge valid) if (valid_at < 0) begin
    valid_at = $realtime;
    #1000;
    $display("model_wake_ns = %.3f", (valid_at - pd_fall_ps) / 1000.0);
    $display("model_response = %b", response);
    $display("model_x_bits = %0d", count_x(response));
  end

  function automatic int count_x(logic [15:0] v);
    int n = 0;
    for (int i = 0; i < 16; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

endmodule
