// knotrow controller, gated part (vddl, the logic switch's rail, off while asleep): the operation state machine,
// the op sequencer, the challenge registers, the array's controls, the response, valid and ready. Every flop is
// cleared asynchronously by gated_rst_n, the wake part's wake_done buffered on vddl by the hand-drawn domain drivers
// (vdda is up within about 1 ns of pd falling, vddl ramps for 7 to 14 ns, so the clear is driven low as the flops
// power up), and every output but wd,
// addr_a, addr_b and en_b leaves through an AND with iso_n, which the always-on edge drives from vddc three gates after
// pd and ahead of every clear, so no double-edge register's pair clearing apart, nor a runt clock edge at pd, reaches
// a pin (doc/controller_split.md). In simulation only, the check refuses a challenge with an unknown input it depends
// on and a refusal leaves no register unknown; synthesis sees the check alone (the netlist is the same with or
// without the simulation branches).
module knotrow_ctrl_gated (
  input  logic        clk,
  input  logic        gated_rst_n,  // 0 clears every flop
  input  logic        iso_n,      // 0: every isolated output at 0 (asleep, waking, and from pd rising on)
  input  logic        start,
  input  logic        chal_bg,
  input  logic        chal_mode,  // 1: rows in slot 2 and later written with their checkerboard value's complement
  input  logic [2:0]  chal_len,
  input  logic [19:0] chal_rows,  // row k in bits 4k+3:4k, shorted in that order
  input  logic        selftest,
  input  logic [15:0] sa_out,
  output logic [15:0] response,
  output logic        valid,
  output logic        ready,
  output logic        preb,       // precharge off
  output logic        eqb,        // equaliser off
  output logic        wl_en,
  output logic        wen,
  output logic        wd,
  output logic        saen,
  output logic [3:0]  addr_a,
  output logic [3:0]  addr_b,
  output logic        en_b
);

  // Cycles from the accepting edge E0: challenge 1 (check) + 2L (writes) + 3(L-1) (shorts) + 2 (read)
  // = 5L to the capture edge, where ready rises; valid rises at the falling edge after it.
  // Invalid 1; selftest 1 + 16 + 32 = 49 (doc/controller_timing.md). The wake-up is counted in the wake part; this part leaves
  // reset in IDLE at the edge where ready rises.
  typedef enum logic [1:0] {
    IDLE      = 2'd0,  // gated_rst_n clears to this code
    CHECK     = 2'd1,  // challenge latched: validity and first row decided combinationally
    CHALLENGE = 2'd2,  // writes, shorts, read; op says which
    SELFTEST  = 2'd3
  } state_t;

  // Array operation phases; a write and a read take 2 cycles, a short 3. The short's wordlines stay up
  // 1.5 cycles (7.5 ns): a pair near balance (1e-6 miss rate) takes up to 6.5 ns (fs_hot, pair_balanced bench).
  // An address changes only at a rising edge at least half a cycle after wl_en fell, and wl_en rises only half a
  // cycle after it: the decoder's select path is no slower than wl_en's, so a change at a wl_en edge could pulse a
  // row (design review T2, T3).
  typedef enum logic [3:0] {
    OP_NONE = 4'd0,
    OP_W0 = 4'd1, OP_W1 = 4'd2,
    OP_S0 = 4'd3, OP_S1 = 4'd4, OP_S2 = 4'd5,
    OP_R0 = 4'd6, OP_R1 = 4'd7
  } op_t;

  // ---- registers
  state_t      state, state_d;
  op_t         op, op_d;
  logic [3:0]  addr_a_d, addr_b_d;
  logic        en_b_d;
  logic        bg;
  logic        mode;       // chal_mode, latched with the challenge
  logic        invert;     // held for the whole write: this row is written with its value's complement
  logic [2:0]  last;       // chal_len - 1: final row index while writing, then shorts still to start
  logic [19:0] rows;       // challenge rows, shifted down one row per short; bits 15:0 take selftest reads
  logic [4:0]  written;    // challenge slots written so far
  logic [2:0]  last_d;
  logic        load_chal, write_next, shift_rows, read_done, capture;
  logic        g_done;     // high for the cycle after the capture edge

  wire [4:0][3:0] row = rows;  // row[k]: challenge slot k
  wire [3:0] short_a = row[0], short_b = row[1];  // next step's pair once the writes are done

  // ---- challenge check, all pairs at once. Rows 0 and 1 of opposite parity differ, so 9 compares.
  wire       use_2 = last[2] | last[1];              // slot in the challenge (last >= k), for last 1..4
  wire       use_3 = last[2] | (last[1] & last[0]);
  wire       use_4 = last[2];
  wire       len_ok = (last >= 3'd1) && (last <= 3'd4);
  wire       parity_ok = rows[0] != rows[4];
  wire       duplicate = use_2 & ((row[2] == row[0]) | (row[2] == row[1]))
                       | use_3 & ((row[3] == row[0]) | (row[3] == row[1]) | (row[3] == row[2]))
                       | use_4 & ((row[4] == row[0]) | (row[4] == row[1]) | (row[4] == row[2]) | (row[4] == row[3]));
  wire       chal_ok = len_ok & parity_ok & ~duplicate;
  // The decision taken on the check: in simulation an unknown check (X on a challenge input) refuses, as a definite
  // answer must never come from unknown inputs; synthesis sees the check itself, so the netlist is unchanged by it.
  // An unknown background or mode refuses too: the check does not read them, but they set every written row; so does
  // an unknown bit of a slot within the length, though the compares may come out definite (rows 7, 1x00, 4 differ
  // whatever x is), since it picks the row written. Slots past the length are no part of the challenge.
`ifdef SYNTHESIS
  wire       chal_accept = chal_ok;
`else
  wire [19:0] used_bits   = {{4{use_4}}, {4{use_3}}, {4{use_2}}, 8'hff};
  wire        chal_accept = (chal_ok === 1'b1) && ((bg ^ mode) !== 1'bx) && ((^(rows & used_bits)) !== 1'bx);
  wire        refused     = (state == CHECK) && !chal_accept;
  // the challenge's registers, unknown after a refusal: set to their reset values (simulation only, see below)
  function automatic bit unknown(input logic [19:0] v);
    return (^v) === 1'bx;
  endfunction
`endif

  // ---- write order: the smallest challenged row not yet written (for distinct rows, the smallest
  // above the last one written), from a min tree of four compares; entries are {found, slot, row}.
  function automatic logic [9:0] lower(input logic [9:0] x, input logic [9:0] y);
    lower = (x[9] & (~y[9] | (x[3:0] < y[3:0]))) ? x : y;
  endfunction

  wire [4:0] unwritten = ~written & {use_4, use_3, use_2, 2'b11};
  wire [9:0] lower_01  = lower({unwritten[0], 5'b00001, row[0]}, {unwritten[1], 5'b00010, row[1]});
  wire [9:0] lower_23  = lower({unwritten[2], 5'b00100, row[2]}, {unwritten[3], 5'b01000, row[3]});
  wire [9:0] lower_all = lower(lower(lower_01, lower_23), {unwritten[4], 5'b10000, row[4]});
  wire       next_found = lower_all[9];
  wire [4:0] next_slot  = lower_all[8:4];  // one-hot
  wire [3:0] next_row   = lower_all[3:0];

  // The write flag is loaded only at a write's first edge: written, and so next_slot, move at that edge, and at the
  // next one (W1's, where wl_en falls with wen still high) next_slot already names the following row. Cleared with
  // the challenge's load, so selftest writes with 0.
  wire       invert_d = load_chal  ? 1'b0
                      : write_next ? mode & (next_slot[4:2] != 3'd0)
                      : invert;

  // selftest: pairs (0,2) (1,3) (4,6) ... (13,15) step addr_a with bit 1 skipped, reads step by 1
  wire        pair_mode = (op != OP_R1);  // the write steps: op is OP_NONE (first) or OP_W1
  wire [3:0]  st_inc    = {addr_a[3:2], addr_a[1] | pair_mode, addr_a[0]} + 4'd1;
  wire [3:0]  st_next   = {st_inc[3:2], st_inc[1] & ~pair_mode, st_inc[0]};
  wire        pair_last = addr_a[3] & addr_a[2] & addr_a[0];  // (13,15) written; st_next is row 0

  always_comb begin
    state_d    = state;
    addr_a_d   = addr_a;
    addr_b_d   = addr_b;
    en_b_d     = en_b;
    last_d     = last;
    load_chal  = 1'b0;
    write_next = 1'b0;
    shift_rows = 1'b0;
    read_done  = 1'b0;
    capture    = 1'b0;

    // operation sequencer; a new operation below overrides
    case (op)
      OP_W0:   op_d = OP_W1;
      OP_S0:   op_d = OP_S1;
      OP_S1:   op_d = OP_S2;
      OP_R0:   op_d = OP_R1;
      default: op_d = OP_NONE;
    endcase

    case (state)
      IDLE:
        if (start) begin
          load_chal = 1'b1;
          if (selftest) begin
            state_d  = SELFTEST;
            addr_a_d = 4'hf;  // st_next wraps to pair (0,2)
          end else state_d = CHECK;
        end

      CHECK:
        if (!chal_accept) state_d = IDLE;
        else begin
          state_d    = CHALLENGE;
          op_d       = OP_W0;
          addr_a_d   = next_row;
          en_b_d     = 1'b0;
          write_next = 1'b1;
        end

      CHALLENGE:
        case (op)
          OP_W1, OP_S2:
            if (op == OP_W1 && next_found) begin
              op_d       = OP_W0;
              addr_a_d   = next_row;
              write_next = 1'b1;
            end else if (op == OP_S2 && last == 3'd0) begin
              op_d     = OP_R0;  // read the final row, left in slot 0 by the last shift
              addr_a_d = short_a;
              en_b_d   = 1'b0;
            end else begin
              op_d       = OP_S0;  // step i: row i-1 on port A, row i on port B
              addr_a_d   = short_a;
              addr_b_d   = short_b;
              en_b_d     = 1'b1;
              shift_rows = 1'b1;
              last_d     = last - 3'd1;
            end
          OP_R1: begin
            capture = 1'b1;
            state_d = IDLE;
          end
          OP_NONE: state_d = IDLE;  // unreachable: no operation in progress
          default: ;
        endcase

      SELFTEST:
        case (op)
          OP_NONE, OP_W1: begin
            addr_a_d = st_next;
            if (op == OP_W1 && pair_last) begin
              op_d   = OP_R0;
              en_b_d = 1'b0;
            end else begin
              op_d     = OP_W0;
              addr_b_d = st_next | 4'b0010;
              en_b_d   = 1'b1;
            end
          end
          OP_R1: begin
            read_done = 1'b1;
            if (addr_a == 4'hf) begin
              capture = 1'b1;
              state_d = IDLE;
            end else begin
              op_d     = OP_R0;
              addr_a_d = st_next;
            end
          end
          default: ;
        endcase

      default: state_d = IDLE;
    endcase
  end

  // ---- the word to capture. A selftest read lands in rows[15:0] (the rows are not needed then): the OR of its
  // error columns with those of the rows before it. A challenge read is sa_out itself (the same rail's core reads it).
  wire        selftest_read = (state == SELFTEST);
  wire        exp_even = selftest_read & (bg ^ addr_a[0]);  // cell (r, c) holds bg ^ r[0] ^ c[0]
  wire [15:0] expected = {8{selftest_read & ~exp_even, exp_even}};
  wire        keep_mask = selftest_read & (addr_a != 4'd0);
  wire [15:0] read_word = (sa_out ^ expected) | (rows[15:0] & {16{keep_mask}});

  // ---- registers, all cleared by gated_rst_n
  always_ff @(posedge clk or negedge gated_rst_n)
    if (!gated_rst_n) begin
      state   <= IDLE;
      op      <= OP_NONE;
      addr_a  <= 4'd0;
      addr_b  <= 4'd0;
      en_b    <= 1'b0;
      wd      <= 1'b0;
      bg      <= 1'b0;
      mode    <= 1'b0;
      invert  <= 1'b0;
      last    <= 3'd0;
      rows    <= 20'd0;
      written <= 5'd0;
      g_done  <= 1'b0;
    end else begin
      state  <= state_d;
      op     <= op_d;
      addr_a <= addr_a_d;
      addr_b <= addr_b_d;
      en_b   <= en_b_d;
      invert <= invert_d;
      wd     <= bg ^ addr_a_d[0] ^ invert_d;  // data for row addr_a, used only while wen is high
      g_done <= capture;           // high for the cycle after the capture edge: valid rises in its middle
      last   <= last_d;
      if (load_chal) written <= 5'd0;
      else if (write_next) written <= written | next_slot;
      if (load_chal) begin
        bg   <= chal_bg;
        mode <= chal_mode;
        last <= chal_len - 3'd1;
        rows <= chal_rows;
      end else if (shift_rows) rows <= {4'd0, rows[19:4]};
      else if (read_done) rows[15:0] <= read_word;
`ifndef SYNTHESIS
      // A refused check leaves no register unknown: the accepting edge loaded bg, mode, last and rows from the
      // inputs, and an unknown among them (X in simulation only; on silicon some 0 or 1) would carry X into wd and
      // the next operation. Nothing reads them before the next accepting edge loads all four again, and wd, which
      // follows bg every cycle, matters only while wen is high: the first write raises it at the rising edge after a
      // passed check, where wd already takes the new bg. So the netlist, which keeps what it loaded, is safe
      // without this.
      if (refused) begin
        if (unknown(bg)) begin
          bg <= 1'b0;
          wd <= addr_a_d[0] ^ invert_d;
        end
        if (unknown(mode)) mode <= 1'b0;
        if (unknown(last)) last <= 3'd0;
        if (unknown(rows)) rows <= 20'd0;
      end
`endif
    end

  // preb/eqb, wl_en and wen switch on both clock edges. Each is the XOR of a posedge and a negedge
  // flop (a double-edge register): clocked, only one input of the XOR moves at a time, so no glitch.
  // Bits: {preb, wl_en, wen}. The read: R0's first half restores the precharge while the address settles; at its
  // falling edge precharge and equaliser release and wl_en and saen rise, and the core's sense timer fires the
  // sense amplifiers once the bitlines are split (knotrow_sense_timer); R1 holds the wordline until its falling
  // edge, half a cycle before the precharge returns, as a short's; sa_out, held by the sense amplifiers' latches, is
  // captured at the rising edge after R1.
  function automatic logic [2:0] high_half(input op_t phase);  // levels from the rising edge
    case (phase)
      OP_W0, OP_W1: high_half = 3'b101;
      OP_S1, OP_S2, OP_R1: high_half = 3'b110;
      default:      high_half = 3'b000;
    endcase
  endfunction

  function automatic logic [3:0] low_half(input op_t phase);  // {preb, wl_en, wen, saen} from the falling edge
    case (phase)
      OP_W0:        low_half = 4'b1110;
      OP_S0, OP_S2, OP_R1: low_half = 4'b1000;
      OP_S1:        low_half = 4'b1100;
      OP_R0:        low_half = 4'b1101;
      default:      low_half = 4'b0000;
    endcase
  endfunction

  logic [2:0] edge_rise, edge_fall;
  logic       saen_q;
  logic [3:0] low_now;
  assign low_now = low_half(op);

  always_ff @(posedge clk or negedge gated_rst_n)
    if (!gated_rst_n) edge_rise <= 3'b000;
    else              edge_rise <= high_half(op_d) ^ edge_fall;

  always_ff @(negedge clk or negedge gated_rst_n)
    if (!gated_rst_n) begin
      edge_fall <= 3'b000;
      saen_q    <= 1'b0;
    end else begin
      edge_fall <= low_now[3:1] ^ edge_rise;
      saen_q    <= low_now[0];
    end

  (* keep *) wire [2:0] double_edge = edge_rise ^ edge_fall;

  // ---- response: loaded at the capture edge, cleared by gated_rst_n (pd, reset)
  logic [15:0] response_q;
  always_ff @(posedge clk or negedge gated_rst_n)
    if (!gated_rst_n)  response_q <= 16'd0;
    else if (capture)  response_q <= read_word;

  // ---- valid: cleared at the rising edge that accepts a start, set at the falling edge after the capture edge from
  // g_done, so it rises half a cycle after the response is complete. A double-edge register: valid = v_rise ^ v_fall;
  // only one of them moves at a time, so no glitch.
  logic v_rise, v_fall;
  always_ff @(posedge clk or negedge gated_rst_n)
    if (!gated_rst_n)   v_rise <= 1'b0;
    else if (load_chal) v_rise <= v_fall;   // valid to 0
  always_ff @(negedge clk or negedge gated_rst_n)
    if (!gated_rst_n)   v_fall <= 1'b0;
    else if (g_done)    v_fall <= ~v_rise;  // valid to 1

  // ---- isolation: the two flops of a double-edge pair clear at slightly different times, so their XOR alone could
  // pulse on pd; iso_n falls first (three gates after pd on vddc) and holds each output at 0 then. Kept as kit and2
  // cells in this domain: while vddl is off or ramping, the macro's clamps on vddc hold these nets at 0 V. The kept
  // nets stop synthesis folding an AND into the logic before it, so each output's last gate is its isolation.
  (* keep *) wire valid_q = v_rise ^ v_fall;
  (* keep *) wire idle    = (state == IDLE);
  assign response = response_q & {16{iso_n}};
  assign valid    = valid_q & iso_n;
  assign ready    = idle & iso_n;
  assign preb     = double_edge[2] & iso_n;
  assign eqb      = double_edge[2] & iso_n;
  assign wl_en    = double_edge[1] & iso_n;
  assign wen      = double_edge[0] & iso_n;
  assign saen     = saen_q & iso_n;

endmodule
