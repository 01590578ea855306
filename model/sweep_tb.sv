// Many challenges on the macro's timed model, one after the other from one wake-up: the bench behind the model's
// sweeps (scripts/model_sweeps.py). +params=FILE as the model takes it; +challenges=FILE holds one challenge a line,
// 'BACKGROUND LENGTH ROWS MODE' (ROWS in hex, row k in bits 4k+3:4k; BACKGROUND and MODE 0 or 1; any other line but
// a blank one is fatal). Prints 'response N HEX' for the N-th challenge (or 'response N invalid'), then 'sweep done'.
// Valid and the response must read 0 asleep, through the wake-up and from pd rising after the last challenge, or the
// run stops with $fatal.
`timescale 1ps/1ps

module sweep_tb;
  localparam int T = 5000;
  logic        clk = 1'b1, rst_n = 1'b0, pd = 1'b1, start = 1'b0, chal_bg = 1'b0, chal_mode = 1'b0, selftest = 1'b0;
  logic [2:0]  chal_len = '0;
  logic [19:0] chal_rows = '0;
  logic [15:0] response;
  logic        valid, ready;

  wire         vdd = 1'b1, vddc = 1'b1, vss = 1'b0;
  knotrow_macro dut (.*);

  always #(T / 2) clk = ~clk;

  initial begin
    string file, line, extra;
    int fd, n, bg, len, rows, mode, cycles, fields, line_number;
    if (!$value$plusargs("challenges=%s", file)) $fatal(1, "sweep_tb: no +challenges=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "sweep_tb: cannot open %s", file);
    #(12 * T + T / 2) rst_n = 1'b1;
    @(negedge clk) pd = 1'b0;
    cycles = 0;
    while (ready !== 1'b1 && cycles < 20) begin
      if (valid !== 1'b0 || response !== 16'd0) $fatal(1, "sweep_tb: valid %b response %h asleep or waking", valid, response);
      @(negedge clk);
      cycles++;
    end
    if (ready !== 1'b1 || valid !== 1'b0 || response !== 16'd0)
      $fatal(1, "sweep_tb: after the wake-up ready %b valid %b response %h, want 1 0 0", ready, valid, response);
    n = 0;
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", extra) != 1) continue;  // a blank line
      if (line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      fields = $sscanf(line, "%d %d %h %d %s", bg, len, rows, mode, extra);
      if (fields != 4 || (bg !== 0 && bg !== 1) || (mode !== 0 && mode !== 1) || (^{len, rows}) === 1'bx)
        $fatal(1, "sweep_tb: line %0d of %s is not 'BACKGROUND LENGTH ROWS MODE' with 0 or 1 for each bit: %s",
               line_number, file, line);
      @(negedge clk);
      start = 1'b1; chal_bg = bg[0]; chal_mode = mode[0]; chal_len = len[2:0]; chal_rows = rows[19:0];
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (ready !== 1'b1 && cycles < 100) begin
        @(negedge clk);
        cycles++;
      end
      @(negedge clk);
      if (cycles >= 100) $fatal(1, "sweep_tb: challenge %0d never finished", n);
      if (valid === 1'b1) $display("response %0d %h", n, response);
      else $display("response %0d invalid", n);
      n++;
    end
    @(negedge clk) pd = 1'b1;
    #1000;
    if (valid !== 1'b0 || response !== 16'd0) $fatal(1, "sweep_tb: valid %b response %h 1 ns after pd", valid, response);
    $display("sweep done");
    $finish;
  end
endmodule
