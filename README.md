# knotrow

knotrow is a power-gated 16 x 16 6T SRAM challenge-response PUF macro on IHP SG13G2 (sg13_lv devices),
for a sensor node that sleeps almost always: it answers one challenge with a 16-bit response within
200 ns of leaving sleep. Its technique is sequence-dependent row shorting: two rows holding
complementary data are opened together onto floating bitlines, each column resolves by the mismatch of
its twelve transistors, and both rows are left equal; a chain of such steps, each new row shorted
against the last resolved one, makes the response (the final row) depend on the order of the rows.
Technique after "A sequence dependent challenge-response PUF using 28nm SRAM 6T bit cell" (section
Proposed PUF design).

```
 vdd ───────────────┬──────────────────────────────────────────────┐
                    │ knotrow_header: PMOS 24/0.3 um, slewed gate    │
 pd, rst_n ─▶ ctrl ─┼─ sleep ─▶┤hdr├──┬── vddv (gated) ── decap 4 pF (cap_cmim)
                    │                  │
 clk, start ─▶ ┌────┴─────┐ addr_a, addr_b, en_b, wl_en  ┌──────────────┐ wl[15:0] ┌──────────────────┐
 chal_* ─────▶ │knotrow_  │─────────────────────────────▶│knotrow_      │─────────▶│ knotrow_array    │
 selftest ───▶ │ctrl      │ preb, eqb, wen, wd, saen     │decoder       │          │ 16 x knotrow_    │
               │(vddc,    │──────────────────────────────┼── drivers ───┼─────────▶│ column: 16 cells,│
               │ sg13g2   │◀── isolation ◀── sa_out[15:0] ◀──────────────┼──────────│ precharge/eq,    │
               │ stdcell) │                                               │          │ write driver,    │
               └────┬─────┘                                               │          │ StrongARM        │
   response[15:0], valid, ready                                                      └──────────────────┘
```

Always on (vddc): controller, synchronisers, isolation of sa_out, response register. Gated (vddv):
array, column periphery, decoder and their drivers. Asleep, every controller output into the gated
domain sits at 0 V and only the header leaks.

## Results

Each figure names the run that made it; all are schematic (no block is drawn yet) unless marked.
Runs in CI: `signoff run signoff/knotrow.toml`, on the benches below.

RESULTS_TABLE

## Use

    make ctrl test          # synthesise the controller, build its netlists, run the project's tests
    signoff run signoff/knotrow.toml

`make test` is the test command. Sign-off needs the installed command `signoff` (see `signoff help`);
only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure left stands on the
list signoff/pending, which CI prints.

Tools used where they are installed: ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys,
Python 3 (standard library only), the IHP SG13G2 kit under PDK_ROOT.

## Files

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block; sizes explained beside the devices |
| rtl/knotrow_ctrl.sv | the controller; rtl/knotrow_ctrl_cosim.sv wraps its netlist for d_cosim |
| scripts/ | controller synthesis (Yosys) and its netlist to SPICE on kit cells |
| benches/ | ngspice decks; make_decks.py writes challenge, wakeup and memtest from knotrow_plan.py; knotrow_measure.py turns their levels into figures |
| tests/ | unit tests of the scripts, controller benches in Icarus, the bench plan against the RTL |
| signoff/ | the sign-off configuration, the locked limits (copied), the pending list |
| doc/ | block interfaces, design review table |
| notes/ | design failures met, each with its cause and fix |
