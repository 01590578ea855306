# knotrow datasheet

Power-gated 16 x 16 6T SRAM challenge-response PUF macro, IHP SG13G2 (sg13_lv devices). It answers one challenge
with one 16-bit response, 107.6 ns from leaving sleep at 200 MHz (wakeup bench, CI run of commit 5638b52,
extracted column; the specification's limit is 200 ns).

Every figure here comes from one run, the **CI run of commit 5638b52** (README.md, Results), unless a line says
otherwise:
- `signoff run signoff/knotrow.toml` (the macro): SIGNOFF OPEN. 26 of its 34 rows passed; the 8 others stand on
  signoff/pending (below: What was not run). The planted circuit fault was caught.
- `signoff run signoff/knotrow_column.toml` (the drawn column alone): SIGNOFF PASS.

Views. "extracted column" marks a transistor bench that simulates the drawn column's extraction (Magic, capacitance
only) for every column it holds, with the schematic blocks the bench holds around it: decoder, header, and the
controller synthesised onto kit cells (the full-macro benches run its netlist in Icarus through d_cosim, the sleep
bench runs all of its transistors; the statistics benches run the core alone, driven through the controller's
output pin cells). "schematic" marks a bench with no drawn block in it. No figure here comes from a model: the timed
SystemVerilog model is not built. The specification holds the statistics (hd, flips) on the schematic; this run
simulated them on the extracted column, as every bench that holds the column (the configuration gives each cell
one netlist). The run's own table.md and values.csv read "on the schematic" and "schematic" for every transistor
row whatever the netlist (the kind models of the sign-off tool); the views below come from the cells.spice of each
bench's run folders.

## Features

- 256 6T cells in 16 columns of 16 rows; the drawn column is 3.00 x 68.5 um (220.5 um2), with a dummy row at each
  end, precharge and equaliser, write driver and StrongARM sense amplifier.
- Sequence-dependent row shorting: two rows of complementary data are opened together onto floating bitlines and
  each column resolves by the mismatch of its twelve transistors; each later row is shorted against the last
  resolved one. Challenge: 2 to 5 distinct rows in order and a background bit. Response: the final row.
- Power gating: one PMOS header (24/0.3 um) with a slewed gate and 4 pF of MIM decap on the gated supply vddv.
  Asleep, only the header and the always-on controller leak.
- Single supply 1.08 to 1.32 V, -20 to 85 C, 200 MHz clock, nothing trimmed.
- Built-in memory test of all 256 cells (selftest), both backgrounds.
- Views: SPICE subcircuits (cells/), synthesisable SystemVerilog controller (rtl/knotrow_ctrl.sv), the drawn column
  (layout/knotrow_column.tcl). No Liberty view (the specification judges the macro by its transistor benches and
  its timed model); no LEF.

## Block diagram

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

Always on (vddc): controller, synchronisers, isolation of sa_out, response register. Gated (vddv): array, column
periphery, decoder and their drivers. Asleep, every controller output into the gated domain sits at 0 V
(precharge and equaliser on, wordlines and write drivers off) and only the header leaks on the gated side.

## Pins

Ports of cells/knotrow_macro.spice (bus bit i is name_i there); the logic ports are those of rtl/knotrow_ctrl.sv.

| pin | direction | domain | description |
|---|---|---|---|
| vdd | supply | - | header source: feeds the gated supply vddv through the header, 1.08 to 1.32 V |
| vddc | supply | - | always-on supply of the controller, isolation and response register; the same rail as vdd on chip, apart in the macro so that the benches measure the two currents |
| vss | ground | - | ground of both domains |
| clk | in | vddc | 200 MHz. Needed from pd falling to the end of an operation; may stop while pd is high (the sleep bench stops it) |
| rst_n | in | vddc | 0 = reset: asserts asynchronously, releases on the second rising clk edge (two-flop synchroniser). Clears response and valid |
| pd | in | vddc | 1 = power down. Falling: wake-up through a two-flop synchroniser. Rising: ends any operation at once with no clock; the header turns off and every control into vddv goes to 0 |
| start | in | vddc | sampled at each rising edge while ready is 1; 1 takes the challenge (or selftest) at that edge |
| chal_bg | in | vddc | background: 0 = checkerboard, cell (r, c) written with (r + c) mod 2; 1 = its complement |
| chal_len[2:0] | in | vddc | number of rows in the challenge, 2 to 5 |
| chal_rows[19:0] | in | vddc | the rows in shorting order, row k in bits 4k+3:4k; slots past chal_len are ignored |
| selftest | in | vddc | sampled with start: 1 = run the memory test instead of a challenge |
| response[15:0] | out | vddc | the final row as read, bit c from column c (1 = the cell holds q = 1); after selftest, the failing columns. Loaded at the valid edge, held through sleep until the next capture or reset |
| valid | out | vddc | 1 = response answers the last accepted start. Falls at the accepting edge, rises with response; stays 0 after an invalid challenge; held through sleep, cleared by reset |
| ready | out | vddc | 1 = awake and idle: a start is taken at the next rising edge. 0 while asleep, waking and busy |

Input set-up and hold against clk are not characterised (no Liberty; the controller's timing flow is not built:
What was not run). The controller registers chal_bg, chal_len, chal_rows and selftest at the accepting edge only.

Internal nets (not pins): sleep (1 = header off), vddv, preb and eqb (0 = precharge and equalise), wl_en, wen, wd,
saen, addr_a[3:0], addr_b[3:0], en_b, sa_out[15:0] (doc/interfaces.md gives their polarities).

## Challenge format

A challenge is valid when all three hold; the controller checks them in the cycle after the accepting edge:
- 2 <= chal_len <= 5;
- the chal_len rows are distinct;
- rows 0 and 1 (bits 3:0 and 7:4) are of opposite parity, so they start with complementary data.

Rows 2 to 4 may have either parity. An invalid challenge returns ready after 1 cycle with valid low and response
unchanged. A valid one writes every challenged row with its background (row r gets chal_bg xor r[0], column c
xor c[0]: the checkerboard), in ascending row order, then shorts (row 0, row 1), then (row 1, row 2) and so on,
each step on the pair just resolved and the next row, then reads the final row. The answer depends on the
rows, their order, the background and the mismatch, not on what the array held before (row powerup_independent,
below).

Example: rows (3, 8), length 2: chal_len = 3'd2, chal_rows = 20'h00083.

## Timing

Cycle counts from the accepting edge E0 (the rising edge at which ready and start are both 1), from
rtl/knotrow_ctrl.sv:

| operation | phases after E0 | valid and ready at | at 200 MHz |
|---|---|---|---|
| L-row challenge, L = 2 to 5 | check 1, writes 2L, shorts 3(L - 1), read 3 | E(5L + 1) | 55 ns (L = 2) to 130 ns (L = 5) |
| invalid challenge | check 1 | ready at E1, valid stays 0 | 5 ns |
| selftest | start 1, 8 double-row writes 16, 16 reads 48 | E65 | 325 ns |
| wake-up | sleep falls at the 2nd edge after pd falls; ready 8 cycles later | - | 40 ns + synchroniser |

A write takes 2 cycles with its wordline up for half a cycle; a short takes 3 cycles with both wordlines up for
1.5 cycles (7.5 ns); a read takes 3 cycles, wordline up 1 cycle, sense amplifier enabled from the middle of the
second cycle to the middle of the third. The next start is taken at E(5L + 2) at the earliest: a 2-row challenge
every 12 cycles (60 ns). With start held high the macro takes a new challenge at every such edge and valid stays
high for one cycle only.

A 2-row challenge, rows (3, 8), from E0. High is `=`, low `_`; `X` marks a bus change.

```
                E0    E1    E2    E3    E4    E5    E6    E7    E8    E9    E10   E11
clk       /==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__/==\__
start     ======\_______________________________________________________________________
chal_*    XstableX-----------------------------------------------------------------------
ready     ======\_________________________________________________________________/=====
valid     ======\_________________________________________________________________/=====
response  X                                previous                               X new
phase     IDLE  CHK   W0    W1    W0    W1    S0    S1    S2    R0    R1    R2    IDLE
addr_a    X-----------X     3     X     8     X        3        X        8        X-----
en_b      ____________________________________/=================\_______________________   addr_b = 8
preb      ____________/========\__/========\_____/==============\__/===========\________
wl_en     _______________/==\________/==\___________/========\________/=====\___________
wen       ____________/========\__/========\____________________________________________
saen      _______________________________________________________________/=====\________
```

preb = 1 is precharge and equaliser off; addr_a and addr_b select the wordlines that wl_en raises. Wake-up, with
pd falling half a cycle before an edge and start high from then at least until E0 (the wakeup bench holds it high
for a repeat challenge); A marks the rising edges after pd falls:

```
               A1    A2    A3        A9    A10   E0    E1        E10   E11
clk      /==\__/==\__/==\__/==\__ ~~ /==\__/==\__/==\__/==\__ ~~ /==\__/==\__
pd       ===\____________________ ~~ ________________________ ~~ ____________
sleep    ============\___________ ~~ ________________________ ~~ ____________
ready    ________________________ ~~ ______/=====\___________ ~~ ______/=====
start    ___/==================== ~~ ============\___________ ~~ ____________
valid    ======================== ~~ ============\___________ ~~ ______/=====
state    SLEEP             WAKE            IDLE  CHECK W0
```

sleep (internal) falls at A2 and the header ramps vddv to 95 % in 6.1 to 11.0 ns; the 8 wake cycles leave 41.8 to
46.5 ns from vddv and every bitline at 95 % to the first wordline (wakeup bench, CI run of commit 5638b52,
extracted column; below). valid before E0 is what
it held before sleep. From pd falling, the first valid of an L-row challenge comes after t(pd to A1) + (5L + 11)
cycles plus the clock-to-output delay: 105 to 110 ns at 200 MHz for L = 2 (107.6 ns simulated, with pd falling
2.5 ns before A1); L = 3 to 5 were not simulated from a wake-up. A pd rising in any cycle ends the operation: the
array's controls go low with no clock, response keeps its value and valid stays low if the challenge had not
finished; the next wake-up starts from idle.

## Selftest

start with selftest = 1 writes the checkerboard of chal_bg into all 256 cells (pairs of same-parity rows, (0, 2),
(1, 3), (4, 6) ... (13, 15), two rows a write), then reads the 16 rows one by one and compares each bit with the
checkerboard. response bit c is 1 when column c read wrong in any row; all 0 is a pass. valid rises at E65. The
array is left holding the checkerboard; a later challenge writes its own rows first, so selftest does not change
its answer. The memtest bench runs selftest with both backgrounds at the five corners (row write_read, 0 wrong
bits at every corner; sense outputs within 32 mV of their rails), CI run of commit 5638b52, extracted column.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd = vddc | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock (the cycle counts above assume it) | - | 200 | 200 | MHz |

The five sign-off corners (signoff/knotrow.limits.toml); rows with samples run 2 mismatch samples a corner unless
the table says otherwise:

| corner | process | vdd, V | temperature, C | what it bounds |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical: energy, the statistics |
| ss_cold | ss | 1.08 | -20 | headroom: highest thresholds, lowest supply |
| ff_hot | ff | 1.32 | 85 | leakage, sleep current, fastest edges and races |
| sf_hot | sf | 1.08 | 85 | memory skew: slow NMOS hot at the lowest supply |
| fs_hot | fs | 1.08 | 85 | memory skew: slow PMOS (header, precharge) hot at the lowest supply |

## Figures per corner

Every row of signoff/knotrow.toml, with the specification's limit, the figure at each corner (the two samples'
range where a row has samples), the bench and view, and the sign-off status ("stretch": a stretch row; "none
(printed)": reported, not bound). Rows with no figure were not measured (What was not run).

<!-- generated by scripts/plots.py --table from build/signoff/knotrow of the CI run of commit 5638b52; do not edit -->
| row | limit | unit | tt | ss_cold | ff_hot | sf_hot | fs_hot | bench, view | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| rows_equal_typical | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| powerup_independent | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| order_independent | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| function_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, extracted column | met |
| rows_equal_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, extracted column | met |
| wakeup_latency | at most 200 | ns | 107.58 to 107.60 | 107.59 to 107.60 | 107.602 to 107.603 | 107.60 to 107.61 | 107.596 to 107.599 | wakeup, extracted column | met |
| sleep_current | at most 50 | nA |  |  | 11.66 |  |  | sleep, extracted column | met |
| controller_leakage | none (printed) | nA |  |  | 4090 |  |  | sleep, extracted column | measured (stretch) |
| energy_per_bit | at most 1.1 | pJ | 1.067 to 1.069 |  |  |  |  | wakeup, extracted column | met |
| write_read | at most 0 |  | 0 | 0 | 0 | 0 | 0 | memtest, extracted column | met |
| inter_instance_hd | 42 to 58 | % | 50.54 (mean of 16) |  |  |  |  | hd, extracted column | met |
| rows_equal_mismatch | at most 0 |  | 0 |  |  |  |  | hd, extracted column | met |
| flips_low_cold | at most 15 | % | 4.102 (mean of 16) |  |  |  |  | ber, extracted column | met |
| flips_high_hot | at most 15 | % | 4.297 (mean of 16) |  |  |  |  | ber, extracted column | met |
| flips_low_cold_stretch | at most 8 (stretch) | % | 4.102 (mean of 16) |  |  |  |  | ber, extracted column | met (stretch) |
| flips_high_hot_stretch | at most 8 (stretch) | % | 4.297 (mean of 16) |  |  |  |  | ber, extracted column | met (stretch) |
| reversed_sequence_hd | at least 20 (stretch) | % | 0 (mean of 16) |  |  |  |  | sequence, extracted column | missed (stretch) |
| model_agreement | at most 10 | % |  |  |  |  |  | wakeup, - | not measured |
| logic_bench | at most 0 |  |  |  |  |  |  | logic, - | not measured |
| logic_reset | at most 0 |  | 0 |  |  |  |  | logic, logic simulation, no transistors | met |
| flow_setup_slow | at least 0 | ns |  |  |  |  |  | flow, - | not measured |
| flow_hold_slow | at least 0 | ns |  |  |  |  |  | flow, - | not measured |
| flow_setup_fast | at least 0 | ns |  |  |  |  |  | flow, - | not measured |
| flow_hold_fast | at least 0 | ns |  |  |  |  |  | flow, - | not measured |
| flow_violations | at most 0 |  |  |  |  |  |  | flow, - | not measured |
| pair_resolves | at most 0 |  | 0 | 0 | 0 | 0 | 0 | pair, extracted column | met |
| pair_resolve_margin | at least 0.5 | ns | 6.444 to 6.447 | 5.828 to 5.829 | 6.648 to 6.662 | 5.989 to 5.992 | 6.033 to 6.123 | pair, extracted column | met |
| pair_balanced_resolves | at most 0 |  | 0 | 0 | 0 | 0 | 0 | pair_balanced, extracted column | met |
| pair_balanced_decided | at most 0 |  | 0 | 1 | 0 | 1 | 0 | pair_balanced, extracted column | missed |
| pair_balanced_margin | at least 0.5 | ns | 3.901 | 2.741 | 4.907 | 3.595 | 1.075 | pair_balanced, extracted column | met |
| written_typical | at most 0 |  | 0 |  |  |  |  | challenge, extracted column | met |
| written_corners | at most 0 |  | 0 | 0 | 0 | 0 | 0 | wakeup, extracted column | met |
| wakeup_margin | at least 10 | ns | 45.07 to 45.24 | 41.84 to 42.25 | 46.45 to 46.55 | 42.69 to 42.99 | 42.38 to 42.61 | wakeup, extracted column | met |
| first_risen_share | 45 to 55 | % | 52.32 (mean of 16) |  |  |  |  | hd, extracted column | met |
| ber_draw_kept | at most 0 |  | 0 |  |  |  |  | ber, extracted column | met |
| ber_rows_equal | at most 0 |  | 0 |  |  |  |  | ber, extracted column | met |
| sequence_rows_equal | at most 0 |  | 0 |  |  |  |  | sequence, extracted column | met |
| wordline_sensitivity | none (printed) | mV/ps | -2.563 | -1.113 | -4.219 | -1.289 | -2.212 | wordline_skew, extracted column | measured (stretch) |
| wordline_skew_flips | none (printed) | % | 25 | 0 to 25 | 25 | 0 to 25 | 25 | wordline_skew_flips, extracted column | measured (stretch) |
| decoder_pair_skew_sigma | none (printed) | ps | 1.385 to 1.482 | 1.951 to 2.160 | 1.137 to 1.172 | 1.858 to 1.882 | 1.778 to 1.898 | decoder_skew, transistors, schematic | measured (stretch) |

The rows' full wording is in signoff/knotrow.limits.toml and signoff/knotrow.toml; README.md (Results) gives the
rest of what each bench printed.

## Wake-up, sleep and energy

![wake-up latency, vddv ramp, wake-up margin and energy per bit per corner](knotrow_wakeup.png)

wakeup bench, CI run of commit 5638b52, extracted column; 2-row challenge (3, 8) and its repeat, 2 samples a
corner. The latency is set by the cycle counts (Timing) and moves by 0.03 ns over the corners; the analog part
that the wake count must cover is the vddv ramp (6.1 ns at ff_hot to 11.0 ns at ss_cold) and the bitlines'
precharge, which leave at least 41.8 ns (ss_cold) before the first wordline against the 10 ns the row
wakeup_margin asks.

| budget | figure | corner | bench, view |
|---|---|---|---|
| sleep current of the gated side (sleep_na): header and all it feeds, full supply across the header, clock stopped | 11.66 nA (limit 50) | ff_hot | sleep, extracted column |
| always-on controller asleep (controller_na), 611 kit cells, clock stopped | 4.09 uA (reported, no limit) | ff_hot | sleep, extracted column |
| energy per bit (pj_per_bit): header supply from pd falling to valid, over 16 bits, controller apart | 1.067 and 1.069 pJ (limit 1.1); 17.1 pJ a response | tt | wakeup, extracted column |
| the same at the other corners (printed; the specification holds energy at tt) | 0.872 to 1.300 pJ (1.300 at ff_hot, 1.32 V) | all | wakeup, extracted column |
| vddv droop at the short and at sense | 5.5 to 7.3 % | all | wakeup, extracted column |

Asleep at ff_hot the controller's 4.09 uA is 350 times the gated side's 11.66 nA: the macro's sleep current is the
controller's. Moving all but the synchronisers, wake counter, header driver, isolation, response register and
valid behind the header is planned (doc/controller_split.md) and not built. Sleep currents at the other corners
were not simulated (the specification holds sleep current at ff_hot).

## Statistics

![inter-instance Hamming distance over 16 seeds](knotrow_hd.png)

hd bench, CI run of commit 5638b52, extracted column: two cores a seed, each its own mismatch draw, shorting the
eight pairs (0,1), (2,3) ... (14,15), 128 bits an instance, at tt. Mean 50.5 % over the 16 seeds (41.4 to 59.4 %
a seed; the specification's limit, 42 to 58 %, is on the mean). Ones 48.9 %, first-risen share 52.3 % (row
first_risen_share), neighbouring columns agreeing 48.8 and 49.9 % (the two instances); every resolved cell split by
the full supply.

![flips against supply and temperature](knotrow_flips.png)

ber bench, CI run of commit 5638b52, extracted column: one core a seed shorts (3, 8) and (12, 5), 32 bits, at the
golden 1.2 V and 27 C and at the two other conditions, on the same draw. Flips 4.1 % at 1.08 V and -20 C (0 to
9.4 % a seed) and 4.3 % at 1.32 V and 85 C (0 to 15.6 %), against 15 % (the specification's, on the mean) and the
stretch 8 %. The third column is the solver's floor: the golden condition at half the step limit, 0.8 % (0 to
3.1 %), which the flips carry. The golden condition run again after the other two moved no bit in any seed (row
ber_draw_kept). Thermal noise is not in the figure: ngspice's devices are silent in transient.

The sequence bench (CI run of commit 5638b52, extracted column, 16 seeds at tt, one core, the same draw and
background for each pair of orders):

| challenges compared | distance, mean of 16 seeds | range a seed |
|---|---|---|
| (0,1,2) against (2,1,0): row reversed_sequence_hd, stretch at least 20 % | 0 % (missed) | 0 to 0 % |
| (13,14,15) against (14,13,15) | 15.2 % | 0 to 31.3 % |
| (9,10,12,11) against its reversal | 30.5 % | 12.5 to 50.0 % |
| (3,4,6,8,5) against its reversal | 39.1 % | 12.5 to 62.5 % |

A reversed length-3 challenge gives the same fights with the same data, so the same answer, by the scheme's
logic (README.md, Statistics, which also gives a proposed change); order dependence shows where a later fight
puts a cell against data it did not start with, as in the other three lines.

### Sequence-length sweep (timed model): not yet run

This section is reserved for the sweep of Hamming distance and flips against challenge length that the timed
SystemVerilog model will give (build/model/sequence_sweep.csv, columns length, hd_pct, flips_pct; `make plots`
draws doc/knotrow_sequence_sweep.png from it when it exists). The model is not built (signoff/pending,
knotrow_model), so there is no sweep and no plot; no figure stands here.

## Wordline-order sensitivity

![wordline-order sensitivity, decoder skew and skew flips per corner](knotrow_wordline_order.png)

CI run of commit 5638b52; printed rows, no limit. wordline_skew (extracted column, nominal devices): column 0's
rows 3 and 8 shorted through copies of the decoder's row driver with row 8's wordline set -10 to +10 ps against
row 3's; the balance point on row 3's access threshold moves -2.56 mV/ps at tt, -1.11 (ss_cold) to -4.22 (ff_hot).
decoder_skew (schematic decoder, the drawn column's wordline loads, mismatch): the standard deviation of the skew
within the short pairs is 1.14 (ff_hot) to 2.16 ps (ss_cold). wordline_skew_flips (extracted column, mismatch, 4
columns a sample): 10 ps of skew moved 1 of the 4 columns (25 %) in 8 of the 10 samples, none in the other two.

The share of bits that the order sets follows as (2/pi) atan(|S| sigma_skew / sigma_column): 1.3 to 3.4 % over the
corners, 2.3 % at tt (README.md, Wordline order). sigma_column (100 mV at tt) comes from column_sigma, run outside
the sign-off run on the schematic column and not on the drawn one, so that estimate is not a figure of this run.

## Layout

![the drawn column](knotrow_column_layout.png) ![its periphery and first cells](knotrow_column_periphery.png)

The column as drawn by layout/knotrow_column.tcl (`make layout`; pictures by `make layout-png` from the GDS of
that commit): from the top a dummy row, rows 15 to 0, a dummy row, precharge and equaliser, write driver and
StrongARM; 3.00 um pitch, abutted sixteen times in the array. bl and blb on Metal2, mirror images about the
centre line; wordlines and controls on Metal3 across the pitch.

From `signoff run signoff/knotrow_column.toml`, CI run of commit 5638b52 (build/signoff/knotrow_column/report.json):

| check | result |
|---|---|
| DRC (the kit's KLayout deck) | pass: no violation. Density rules not run (the column is not marked for them); antenna rules not run |
| LVS (Magic extraction, netgen) | pass: 142 devices and 24 ports match |
| area | 220.5 um2 |
| extraction | 109.6 fF of wiring, capacitance only (resistance not extracted) |
| bitline_cap_match | 0.088 % (limit 1 %): bl 22.03 fF, blb 22.05 fF |
| column_function, column_write_read | 0 at all five corners, 2 samples each, extracted column |
| wordline_order_ratio (printed) | the drawn column's sensitivity 51.7 to 53.0 % of the schematic's |
| planted layout fault (a wordline via) | caught by LVS |
| knotrow_header | not laid out, so not checked |

The decoder, header, controller and the macro's supply grid are not drawn; they stay schematic.

## What was not run

The rows of signoff/pending, with their reasons there:

| item | state | reason |
|---|---|---|
| model_agreement | not measured | the timed SystemVerilog model of the macro is not built |
| logic_bench | not measured | the self-checking bench around the macro's model comes with the model; tests/ctrl_tb.sv runs around the RTL in `make test`, not in this table |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | not measured | the OpenROAD flow of the controller is not built; input set-up and hold are therefore not characterised |
| knotrow_model | not built | the timed SystemVerilog model; with it the sequence-length sweep above |
| fault_circuit_model | not built | the planted fault that moves a model figure comes with the model |
| fault_logic | not built | planted logic fault |
| reversed_sequence_hd (stretch) | missed, 0 % | at the numerical floor by the scheme's logic (Statistics); a change that would give reversals order dependence is proposed in README.md, not built |
| pair_balanced_decided | missed at ss_cold and sf_hot | the runs 35 nV either side of the found balance point gave equal rows; the test sits at the solver's resolution on the drawn 22 fF bitlines (notes/pair-balanced-precision.md); pair_balanced_resolves and pair_balanced_margin hold at every corner |
| controller_split | not built | asleep at ff_hot the always-on controller leaks 4.1 uA (doc/controller_split.md) |
| neighbour_coupling | in no bench | each column is extracted alone; 0.425 fF from one column's blb to the next column's bl, estimated at 0.015 sigma of balance point |
| sense_pair_dummies | not drawn | the StrongARM input pair has no dummies: at the 3.00 um pitch they need a redrawn sense amplifier |
| ci_time | over the aims | 89 minutes wall and 696 core-minutes on 8 cores against 30 minutes and 200 |

Also not run, or not in this run:
- statistics on the schematic: the specification holds hd and the flips on the schematic; this run simulated them
  on the extracted column only;
- thermal noise: not simulated (ngspice transient), so the flips hold the mismatch and the solver's floor only;
- sleep current at corners other than ff_hot, and challenges of length 3 to 5 from a wake-up;
- the wake-up at ss, 1.08 V, 85 C is not a CI corner: `make wakeup-ss-hot` gave 107.6 ns and 41.3 ns of margin on
  the schematic column before it was drawn (notes/wakeup-ss-hot.md), not rerun on the drawn one;
- column_sigma (the column's mismatch referred to one access threshold), the header, precharge, write driver and
  sense-offset block benches: run outside CI on the schematic blocks (README.md, Results);
- wire resistance: not extracted; the decoder, header and controller: not drawn, so not extracted.

## Files

| path | what |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/knotrow_macro.spice is the macro |
| rtl/knotrow_ctrl.sv | the controller |
| layout/knotrow_column.tcl | the drawn column |
| signoff/ | the configurations, locked limits and the pending list |
| doc/knotrow_*.png | the plots above, generated by `make plots` (scripts/plots.py) from a sign-off run's own outputs; each names its run and view |
| doc/interfaces.md | block interfaces and polarities |

Technique after "A sequence dependent challenge-response PUF using 28nm SRAM 6T bit cell" (section Proposed PUF
design).
