# Real-number model

model/bielet_model.sv models the ladder as built: the chopped recurrence of the five states, each
memory cell with its exchanged transconductors, its pedestal and its droop, every tap a count over
its core's units with its own error, the in-cell and out-cell gains in each chop state, and the
two-sided wake comparator. Currents are in nA. It is a simulation model for Icarus (`iverilog
-g2012`), not for synthesis.

## Equations

Each sample period the summing node of state i is read at the end of p1 and held by mem1, whose
output mem2 holds at the end of p2:

    s_i   = -z_i + (up_(i+1)/m_(i+1)) z_(i+1) - (dn_(i-1)/m_(i-1)) z_(i-1)
            (+ (a11/m_1) z_1 + chop_in g_in (u + i_off), state 1)
    h_i   = P_i(G(e1_i, ex1) k_i s_i)
    z_i'  = P_i(G(e2_i, ex2) k_i h_i) + ex2 sign d_i b_i
    y     = chop_out g_out (19/11) sum_i (y_i/m_i) sign_i z_i,   cmp = |y| > 0.2 I_u

G(e, ex) is 1 + e with one assignment of a cell's roles and 1/(1 + e) with the other.
P_i(x) = ((1 + p_1) x + p_0 b_i)(1 + r T/2) is the hold: pedestal level p_0 and slope p_1 in
fractions of the cell bias b_i = m_i I_u/8, and droop r per second over a hold of half a period.
k_i^2 is the state's own loop gain over a period apart from the pedestal slope and droop. Every
tap count (a11, up, dn, y), the core units m_i, the signs and the output gain come from
design/abc.tcl's counted set through model/bielet_counts.svh, which model/abc_params.tcl writes.
With every error at zero the model is the counted set, 0.180% NRMS from h.

## Structure

| module | file | drive |
|---|---|---|
| bielet_filter | model/bielet_model.sv | sample level: one rising `step` a period with that period's ex1, ex2, ch_in and u; ch_out, clr |
| bielet_model | model/bielet_model.sv | bielet_ctrl's phases: mem1's inputs are taken as p1 falls, the step runs as p2 falls |
| bielet_ir_tb | model/ir_tb.sv | sample level, exchange and chop bits as bielet_ctrl sets them from reset, the pulse in period 8 + PHASE |

bielet_filter's `load` task reads a block of `name index value` lines ending in `end` (index 0 for
a scalar). Any name or index it does not know stops the run.

## Parameters

model/run_model.tcl (model::parameters) derives one block from the block benches' logs at the run's
corner.

| parameter | source |
|---|---|
| pedestal_level, pedestal_slope | pedestal: least-squares line of the held value's change when S1 opens against the held value, at -0.5, 0 and +0.5 of cell bias (signs from the meas lines, magnitudes from pct) |
| droop | droop: change of the held current over its 250 us hold, relative, per second |
| mem1_error, mem2_error | gain (one period, roles fixed) over loop4 (four periods, roles exchanged), split evenly between the two cells |
| loop_gain | loop4's gain over a period with the pedestal slope and droop of both cells taken out |
| up_error, dn_error, y_error | taps: each tap's ratio to the fb tap against its count |
| input_offset | pedestal: the zero-input core's held current, what the 1 GOhm source draws at vcm |
| in_error, out_error | none yet: nominal (no bench measures the gain cells) |
| offset | zero at a corner; drawn in the yield run |

## Benches

The model bench (model/model_bench.tcl, a signoff command) runs pedestal, droop, gain, loop4, taps,
cell_noise and benches/model_ip.sp (the full IP to k = 15 with its twin) through the run's header
and netlist, then the model at ir10k's pulse phase. It prints the parameters, the model's IR error
against h over k = 1 to 60 (ir_err_pct), its peak over k = 1 to 15 (peak, peak_k), the idle
output, the transistors' peak (ip_peak) and peak_err_pct, the peak's error against the
transistors'. dr_db is an estimate: each memory cell's held noise is the hold pair's differential
noise from .noise with S1 closed (benches/cell_noise.sp), referred to the cell's input by its
transimpedance, ten independent cells propagated through the counted ladder to the output, against
the peak output of a pulse that takes the largest state to half its cell bias.

The model_blocks bench (model/model_blocks.tcl, a signoff command) runs only the block benches the
parameters come from (pedestal, droop, gain, loop4, taps) through the run's header and netlist,
then the model at ir10k's pulse phase, and prints its IR error against h over k = 1 to 60 with no
fitted gain (ir_pct; row model_ir, 8% at every corner). It has no full-IP run, so it is the
short bench for a planted fault in a block: tests/faults/tdn3_tail_count.patch draws core 3's dn
tail with eight units instead of seven.

| corner | ir_pct | ir_pct, tdn3_tail_count planted | taps.worst_pct, planted (dn3) |
|---|---|---|---|
| tt | 3.013 | 15.19 | 12.87 |
| ss_cold | 1.115 | 15.49 | 12.53 |
| ff_hot | 4.091 | 15.30 | 13.35 |

`signoff sim signoff/bielet.toml model_blocks --corner tt,ss_cold,ff_hot -j 2` on the extracted
cores (1087 CPU-s user for the three corners with the extraction, about 6 minutes of wall time a
corner, of which taps about 4), and the same in a copy with the patch applied (1238 CPU-s). The
planted tap column is `signoff sim signoff/bielet.toml taps --corner tt,ss_cold,ff_hot -j 2` in
that copy (row tap_gains missed at every corner; 791 CPU-s). dn3 reads 12.5 to 13.4% high, under
the 14.3% of 8/7; its pair is drawn for seven units and runs denser (not split further). In
model_blocks' own block logs the patch leaves droop, gain and loop4 unchanged and moves pedestal
by at most 0.022% of cell bias. At ss_cold the
model reads 1.1% where ir10k reads 6.88% (README): no block bench sees the ss_cold loss (iocell in
signoff/pending), so model_ir does not stand in for ir_error. The model bench, on the same
runner of block benches, gives the same 3.013% at tt (`signoff sim signoff/bielet.toml model
--corner tt`, extracted cores, 1457 CPU-s), with peak_err_pct 1.082.

ctrl_tb (benches/ctrl_tb.sv, run by benches/ctrl_tb.tcl) runs rtl/bielet_ctrl.sv around
bielet_model at fs = 10 kHz in Icarus and prints one line a check and the failures.

| check | case |
|---|---|
| reset_cmp_high, reset_quiet, reset_wakes_after | a held input of 1 I_u keeps cmp high from reset on: wake stays low through the 128-period mask and rises within three periods after it |
| clear_held, clear_release | wake_clr rises between clk edges and clears wake at once, holds it low for five periods with cmp high, and falls between clk edges with cmp still high: wake rises again within three periods |
| idle_quiet | 300 periods of an idle input (the 1 GOhm leak only): cmp never high, wake never set |
| rise_wakes, fall_wakes | steps of +0.05 I_u and back to zero: wake rises at or after the first read with cmp high, within 40 periods |
| enable_clears, enable_cmp_high, enable_quiet, enable_wakes_after | en low clears the states; en rising between clk edges reloads the mask, checked as after reset |
| wake_known | wake is never unknown after the first reset |

## Results at tt

![model and transistors at tt](model_ir_tt.png)

| figure | model | transistors | limit |
|---|---|---|---|
| peak over k = 1 to 15 (at k = 11), y/u | 0.8605 | 0.8615 | |
| peak_err_pct, model against transistors, % | 0.12 | | 5 |
| IR error against h, k = 1 to 60, % | 2.99 | 1.44 (ir10k) | |
| idle output's largest value, I_u | 0.106 | 0.123 (ir10k) | |
| dr_db, estimate | 23.9 | | 40 (stretch) |

The first seven rows come from one run of the model bench, `signoff sim signoff/bielet.toml model
--corner tt` (834 CPU-s on one thread, of which the block benches about 125 s and the full IP with
its twin the rest), with the cores schematic. dr_db and the plot's data come from
`tclsh model/run_model.tcl` on that run's logs with benches/cell_noise.sp run through the same
header and netlist (a held noise of 0.178% of the cell bias a hold, 0.98 nA at the output against
a 15.3 nA peak); the plot is made by doc/model_plot.gp from the response.txt that run_model.tcl
writes. The ir10k figures are the README's.

The model's nominal IR error is twice the transistors' although its peak agrees to 0.12%. With
every state's loop gain raised to 1 a period (the same parameter block otherwise) the model gives
1.48%, so most of the difference is loop4's 0.99863 a period, which the model puts in every state.
Either the ladder's own loops run nearer 1 than loop4's single core, or other errors of the full
IP offset them; neither bench tells which.

Over mismatch (doc/model_yield.md, make model-yield) the model gives 9.5 to 9.7% mean IR error over
the four pulse phases and 2.5 to 3.0% of draws under 4%, against 8.5% mean over the eight
transistor draws of doc/mismatch.md. Its idle output's DC part (0.004 I_u mean) is a fifth of the
transistors' (0.017 I_u): the model has no offset of the out-cell, which is not chopped, nor of the
y taps.

Not modelled: the tanh compression of the cells, settling within a phase, the out-cell's and the
y taps' offsets, and any noise in the time runs.
