# knotrow block interfaces

Every block is one SPICE subcircuit in cells/NAME.spice (NAME = knotrow_*), sg13_lv devices
instantiated with an X prefix, W/L/ng and junction areas given (ad = as = W x 0.34 um for one
finger, pd = ps = 2 (W + 0.34 um)). Net names are lower case; bit i of bus x is x_i.
Supplies: vdd (always on, header source), vddc (always-on logic: controller, isolation, response
register), vddv (gated domain), vss. Logic 1 is the rail of the driving domain.

| block | ports (in this order) | domain |
|---|---|---|
| knotrow_bitcell | bl blb wl vddv vss | vddv |
| knotrow_precharge | bl blb preb eqb vddv | vddv |
| knotrow_writedrv | bl blb wen d vddv vss | vddv |
| knotrow_sense | bl blb saen out vddv vss | vddv |
| knotrow_sense_timer | saen_in saen_out vddv vss | vddv |
| knotrow_column | wl_0..wl_15 preb eqb wen d saen out vddv vss | vddv |
| knotrow_array | wl_0..wl_15 preb eqb wen wd wdb saen sa_out_0..sa_out_15 vddv vss | vddv |
| knotrow_decoder | addr_a_0..3 addr_b_0..3 en_b wl_en wl_keep wl_0..wl_15 vddv vss | vddv |
| knotrow_core | preb eqb wen wd saen wl_en addr_a_0..3 addr_b_0..3 en_b wl_keep sa_out_0..15 vddv vss | vddv |
| knotrow_header | sleep vdd vddv vss | vdd |
| knotrow_ctrl | clk rst_n pd start chal_bg chal_mode chal_len_0..2 chal_rows_0..19 selftest sa_out_0..15 response_0..15 valid ready sleep preb eqb wl_en wen wd saen addr_a_0..3 addr_b_0..3 en_b wl_keep vdd vddl vss | vddc (its vdd port), vddl |
| knotrow_macro | vdd vddc vss rst_n pd clk start chal_bg chal_mode chal_len_0..2 chal_rows_0..19 selftest response_0..15 valid ready | all |

Polarities:
- preb, eqb: 0 = precharge / equalise on (on through sleep and wake-up).
- wen: 1 = write drivers on; d (column data) 1 writes q = 1 (bl high, blb low).
  Column c takes d = wd for even c and d = wdb for odd c, so cell (r, c) gets wd ^ c[0].
- saen: 1 = StrongARM evaluates; out = 1 when bl > blb (the cell holds q = 1). out holds its
  value while saen is low (output latch). In the core, knotrow_sense_timer delays saen's rise
  (0.34 to 0.62 ns over the corners) and passes its fall at once, so the controller raises saen
  with the read's wordline.
- wl_en: 1 = the selected rows' wordlines rise. sel_r = (addr_a == r) | (en_b & addr_b == r).
- wl_keep: 1 = the decoder's wordline keepers on (weak NMOS from each wordline to vss). The
  controller's wake switch drives it from vddc, NOR2(pd, wake_done): 1 from pd falling, through
  the vddv ramp and the wake count, 0 from wake_done on (the keepers would fight each raised row's
  driver) and while asleep (their gates at the supply would draw 0.7 nA each at ff_hot).
- sleep: 1 = header off. The controller holds every output into the gated domain at 0 while
  pd is high, without a clock: preb, eqb, wl_en, wen and saen leave its gated part through an AND
  with iso_n, which falls three gates after pd, and an NMOS clamp on each (gate clamp, from vddc)
  holds them at 0 V while the gated rail vddl is off or ramps.
- Checkerboard background (chal_bg = 0): cell (r, c) holds (r + c) mod 2; chal_bg = 1 the complement.
  The controller writes row r with wd = chal_bg ^ r[0]; with chal_mode = 1, a row in challenge slot 2 or later
  with wd = chal_bg ^ r[0] ^ 1 (doc/sequence_mode.md).
