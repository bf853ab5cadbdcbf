# Bielet datasheet

Bielet is an always-on wake-up front end for a low-power microcontroller on SKY130. A sensor
current into `iin` drives a sampled-data, current-mode filter whose impulse response is the gauss1
wavelet, the first derivative of a Gaussian delayed by 1.7 scale units. A two-sided comparator on
the filter's output raises `wake` when the response leaves a band of ±0.2 I_u, so the core is woken
on sensor transients of either sign. The filter's scale follows its clock: with `clk` at 8 fs and
fs between 2 and 10 kHz, one scale unit is 10 sample periods (1 ms at 10 kHz, 5 ms at 2 kHz). The
IP runs from an unregulated 1.62 to 1.98 V supply between 0 and 70 C and draws about 3 uW.

The filter is a fifth-order state-space system in Schwarz tridiagonal form, built from switched
gain cells: subthreshold tanh transconductors whose gains are ratios of bias currents, each input
held on a MIM capacitor by a switch S1 whose error an identical switch S2 on the opposite input
cancels (Sawigun, Grashuis, Peeters and Serdijn, "Nanopower sampled data wavelet filter design
using switched gain cell technique", sections II and III). Every coefficient is a ratio of counted
units of one bias current, I_0 = I_u/8 = 5 nA. The ladder runs in a chopped form, so offsets of
the cells leave a ripple at fs/2 instead of accumulating, and each memory cell's two
transconductors exchange roles every second period, so their mismatch cancels in the steady state.

## Block diagram

```
                 trim_in[2:0]                              trim_out[2:0]
                     │                                         │
 iin ─► in-cell (gain 1, ch_in) ─► [ z1 ⇄ z2 ⇄ z3 ⇄ z4 ⇄ z5 ]  five chopped, exchanged
                                     │    │    │    │    │     SGC integrators, taps c1..c5
                                     └────┴─ sum ─┴────┘
                                              │
                                   out-cell (gain 19/11, ch_out) ─► yo ═ yi ─► wake_cmp ─► cmp
                                                                                            │
 iref ─► sgc_bias: one current a core, counted tap tails, in/out/comparator tails, vcm, vcn │
                                                                                            ▼
 clk (8 fs), rst_n, en, wake_clr ─► bielet_ctrl ─► p1, p2, ex1, ex2, clr, ch_in, ch_out, wake
```

| block | file | function |
|---|---|---|
| transconductor | ip/sgc_gm.spice | regular-Vt PMOS pair in weak inversion on its own well, W by its tail count, lvt cascodes on vcm, NMOS cascode mirror load |
| memory cell | ip/sgc_mem.spice | two identical transconductors that exchange roles on `ex`, S1 and S2 transmission gates, MIM hold capacitors, clear switch |
| integrator core | ip/sgc_core.spice, ip/sgc_cores.spice | local quad, mem1 (p1, ex1), mem2 (p2, ex2), taps up, dn, y; five sizes sgc_core1 to sgc_core5, drawn in Magic (layout/sgc_core.tcl) |
| gain cell | ip/sgc_iocell.spice | continuous in-cell and out-cell, B inputs crossed by the chop bit |
| ladder | ip/sgc_ladder.spice | five cores, in-cell and out-cell wired from the counted A, B and C |
| bias bank | ip/sgc_bias.spice | I_u reference, counted unit arrays, trims, vcm and vcn replicas, start-up |
| wake comparator | ip/wake_cmp.spice | summing-node input held near vcm, thresholds at +0.2 I_u and -0.2 I_u, decisions ORed |
| control | rtl/bielet_ctrl.sv, ip/bielet_ctrl.spice | 8-slot sequencer, phases, exchange and chop bits, clear, sticky wake; kit standard cells |
| top | ip/bielet.spice | ladder, bank, comparator and control |

The target system, in integrator form with K = 10 samples per scale unit, is
x[k+1] = (I + A) x[k] + B u[k], y[k] = C x[k], with A, B and C as the README gives them
(`tclsh design/abc.tcl` prints them with h[1..60]). The impulse response h[k] = C (I+A)^(k-1) B
peaks at k = 11 (0.8737) and has its trough at k = 25 (-0.8452). The counted coefficient set that
the circuit realises lies 0.180% NRMS from h over k = 1 to 60.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, unregulated |
| iref | bias | reference current I_u = 40 nA, drawn out of the pin |
| iin | analog in | sensor current into the pin; the node sits near vcm (about 0.45 V) |
| clk | in | sample clock at 8 fs, 16 to 80 kHz |
| rst_n | in | asynchronous reset, active low: clears every hold pair, resets the slot counter, the chop bits and the exchange bits, clears `wake` |
| en | in | enable, active high: low clears every hold pair and stops the phases at once; must be low across any stop of `clk` and rise only after `clk` runs again |
| trim_in[2:0] | in | input gain, 0.9 + 0.025 code (code 4 = 1.000) |
| trim_out[2:0] | in | output gain, 0.9 + 0.025 code (code 4 = 1.000) |
| wake_clr | in | level, active high: clears `wake` asynchronously; held high by the processor until `wake` falls |
| wake | out | sticky; set on the edge that ends slot 5 when the comparator was high at the end of slot 3; never in the 128 periods after reset or en |
| yo | analog out | filter output current, sourced out of the pin |
| yi | analog in | wake comparator input; yo and yi are joined where the IP is placed |

## Operating conditions

Every figure in this datasheet was taken within these conditions. The benches apply them through
benches/fixture_ip.inc.

| parameter | condition | verified with |
|---|---|---|
| supply | 1.62 to 1.98 V, 1.8 V typical | corners tt (1.8 V), ss_cold (1.62 V), ff_hot (1.98 V); a 100 us ramp from 0 V |
| temperature | 0 to 70 C, 27 C typical | tt at 27 C (and 70 C for scale and droop), ss_cold at 0 C, ff_hot at 70 C |
| sample rate fs | 2 to 10 kHz | 10 kHz in every full-IP bench, 2 kHz in scale |
| clk | 8 fs (16 to 80 kHz), 50% duty cycle | 0.1 ns edges through 10 kOhm |
| reference | I_u = 40 nA out of iref | a source rising with the supply, 1 GOhm in parallel |
| sensor source impedance | at least 1 GOhm, at most 1 pF | 1 GOhm in parallel with 1 pF on iin; the in-cell's input resistance is about 0.9 MOhm at 2 I_u, so the source divides the input by less than 0.1%. A source resistance to ground draws vcm/R from the input (0.39 to 0.50 nA at 1 GOhm), which the filter answers as a step from the clear on; idle_peak carries it |
| input | a one-period pulse of 0.4 I_u (16 nA) | ir10k and scale; larger inputs are not characterised |
| trims | code 4 (mid-scale) on trim_in and trim_out | every figure is before trim |
| control inputs | full-swing CMOS at vdd | rst_n, en, wake_clr through 10 kOhm |
| output load | yo joined to yi (the wake comparator's input) | a 0 V probe between them |

## Electrical characteristics

Each figure names its view and the run that made it (the runs are listed under "Runs" below).
"Extracted" means the five integrator cores simulated from their C-only extraction with the bank,
gain cells, comparator and logic from their schematics or kit-cell netlists; "schematic" means
every block from its schematic; "model" means the real-number model. Rows of the specification
come first, then the project's own rows. Every row not met is marked **not met**, and every row
that cannot be judged yet says why.

| row | figure | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| ir_error_typ | impulse-response NRMS error at 10 kHz, k = 1 to 60, % | 4 at tt | 1.55 | | | extracted | V |
| ir_error | the same at every corner, % | 8 | 1.55 | 2.63 | 1.23 | extracted | V |
| peak_ratio | peak time at 2 kHz over peak time at 10 kHz, at 27 C and 70 C | 4.75 to 5.25 at tt | 4.987 at 27 C, 4.986 at 70 C | | | extracted | V |
| ir_2k, ir_2k_hot (own) | IR error of the 2 kHz run over k = 1 to 18, at 27 C and 70 C, % | 4 at 27 C, 8 at 70 C | 1.55, 1.54 | | | extracted | V |
| pedestal | held-current change when S1 opens, holds at -0.5, 0, +0.5 of cell bias, magnitude, % of cell bias | 1 | 0.021, 0.015, 0.005 | 0.012, 0.001, 0.011 | 0.042, 0.043, 0.015 | extracted | V |
| droop | change of the held current over a 250 us hold at 2 kHz and 70 C, % of cell bias | 2 | 0.113 | 0.119 | 0.075 | extracted | S |
| gain_sigma | memory-cell gain, sigma over mean, 30 fixed seeds at tt, % | 2 | 1.06 | | | schematic | S |
| power | supply power at 10 kHz, idle average over 50 whole periods, uW | 7 at tt | 2.91 | 2.69 | 3.59 | extracted | V |
| power_stretch | the same, stretch row (gates nothing), uW | 3 at tt | 2.91 | | | extracted | V |
| loop_stability | phase margin of the memory cells' A transconductors in their own loops, worst of cores 1 to 3 (one of each size, mem1 and mem2) at DC inputs of -0.5, 0 and +0.5 of the core's bias, S1 open and closed, deg | at least 60 | **49.8, not met**, 63.0 | **49.7, not met**, 64.3 | **50.2, not met**, 62.2 | schematic | Y |
| powerup | from the end of a 100 us supply ramp until each period's supply charge stays within 2% of its final value, us | 1000 | 400 | 400 | 200 | extracted, rst_n low 400 us after the ramp | V |
| model_agreement | impulse peak of the real-number model against the transistors, magnitude, % | 5 | 0.99 | 0.27 (run R, default gmin) | 0.64 (run I) | model against extracted cores | S |
| model_dynamic_range | dynamic range on the model, noise estimated from .noise, stretch row, dB | 40 at tt | **23.9, not met** (estimate; 25.0 and 23.2 at the others) | | | model | I |
| ctrl_bench | failed checks of the logic's self-checking bench around the model, Icarus | 0 | 0 of 13 | | | RTL and model | N |
| ctrl_reset | unknown outputs after reset, Icarus | 0 | 0 of 117 | | | RTL | N |
| ctrl_route | violations after detailed routing, stock OpenROAD flow, sky130hd | 0 | 0 | | | kit cells | F |
| ctrl_setup_slow, ctrl_hold_slow | worst setup and hold slack at the slow corner (ss_100C_1v60), 5% derate, ns | at least 0 | 9.14, 0.85 | | | kit cells | F |
| ctrl_setup_fast, ctrl_hold_fast | worst setup and hold slack at the fast corner (ff_n40C_1v95), 5% derate, ns | at least 0 | 9.73, 0.23 | | | kit cells | F |
| tap_gains (own) | largest error of a tap's gain against its tail count, five cores, bank tails, % | 0.5 | 0.359 (run T) | 0.271 (run X) | 0.309 (run C, 990ce01) | extracted | T |
| iocell_gain (own) | largest error of the in-cell's and the out-cell's gain against its count (1 and 19/11), either chop state, mid-scale code, bank tails, DC, % | 0.5 | 0.370 | 0.371 | 0.382 | schematic | P |
| iocell_chop (own) | largest difference of a gain cell's gain between its two chop states, % of gain | 0.2 | 0.009 | 0.011 | 0.010 | schematic | P |
| iocell_trim_step (own) | worst error of a gain step between adjacent trim codes against 0.025 of the mid-scale gain, both cells and chop states, % of gain | 0.25 | 0.145 | 0.187 | 0.133 | schematic | P |
| loop_gain_typ, loop_gain (own) | per-period gain of one core in its own loop, exchange running | 0.999 to 1.001 at tt, 0.998 to 1.002 elsewhere | 0.99936 | 1.00038 | 0.99870 | extracted core 2 | V |
| loop_gain_spread (own) | the same under mismatch, sigma over mean, 30 seeds at tt, % | 0.1 | 0.078 | | | extracted core 2 | V |
| loop_settling (own) | error of a memory cell's output 37.5 us after a step of 0.5 I_u into its summing node, S1 closed, % | 0.05 | 0.010 | 0.020 | 0.008 | schematic | Y |
| bank_start_vcm, bank_start_vcn (own) | vcm and vcn after starts from 0 V and from vdd against the ramp, mV | 20 | 0.005, 0.009 | 0.091, 0.008 | 0.002, 0.017 | schematic | G |
| idle_peak (own) | idle twin's largest output at k = 1 to 60 after the clear, I_u | 0.1 | **0.104, not met** | **0.118, not met** | 0.092 | extracted | V |
| idle_dc, idle_ripple (own) | idle twin's DC and fs/2 parts at k = 41 to 60, I_u | 0.05 | 0.0078, 0.0012 | 0.0092, 0.0014 | 0.0107, 0.0003 | extracted | V |
| wake_on_pulse (own) | read instants of k = 9 to 13 with the comparator high | at least 1 | 4 of 5 | 4 of 5 | 5 of 5 | extracted | V |
| quiet_when_idle (own) | read instants of the idle twin's 60 with the comparator high | 0 | 0 | 0 | 0 | extracted | V |
| ctrl_slots, ctrl_exchange, ctrl_start, ctrl_wake, ctrl_enable (own) | mismatches against the slot table, 47 slots, and errors in start, wake and enable, each switch line loaded as in the ladder | 0 | 0 | 0 | 0 | kit cells at transistor level | E |
| core_pedestal (core.toml) | pedestal of the drawn core alone, % of cell bias | 1 | 0.0022 to 0.042 over the corners (0.042 at ff_hot) | | | extracted | W |
| DRC, LVS (core.toml) | the five drawn cores | 0 errors, match | 0, 5 of 5 match | | | layout | W |

Wake comparator thresholds, measured without a limit (cmp_dc, schematic, run K): +8.57, +8.45 and
+8.72 nA and -8.35, -8.32 and -8.39 nA at tt, ss_cold and ff_hot against a nominal ±8 nA
(0.2 I_u). For an input step from 0 to 16 nA the output rises after 18.8, 19.3 and 18.4 us (the
deck's 10 us largest time step). A step that only just passes the threshold takes longer.

Own rows of signoff/pending that are not built yet, with the figures known so far:

| item | planned row | figure so far |
|---|---|---|
| taps_spread | each tap's gain spread under mismatch, RMS of the 14 taps' errors, mean over 8 seeds at tt, at most 0.5% | 3.0% RMS (taps over 8 seeds at tt, design review R20); **not met** |
| gain_sigma_cell | memory-cell gain sigma over mean at most 0.8% | 1.06% (run S); **not met** |

Mismatch is no row of the specification, but a typical die must meet its rows. Over 8 fixed
mismatch draws of the whole IP at tt (make ir-mismatch, schematic, run J) the IR error was 5.1 to
12.2% (mean 8.5%); the comparator stayed low around the peak in two draws and rose on the idle twin
in three. **A typical die does not meet ir_error_typ** (signoff/pending, ir_mismatch).

Not met on these runs, with their figures: idle_peak at tt and ss_cold (0.104 and 0.118 I_u
against 0.1), the stretch row model_dynamic_range (23.9 dB against 40 dB, an estimate), the own
rows gain_sigma_cell and taps_spread, and IR error under mismatch. Against the runs of 990ce01
(A to D), three changes moved the figures: the memory cell drawn for its hold nodes (design
review F6; IR error on the extracted cores from 4.37 / 10.14 / 4.74% to 1.70 / 7.51 / 2.33%), the
bank's trim legs (iocell; ss_cold to 2.12%), and the decks at gmin 1e-15 (F8; 1.55 / 2.63 /
1.23%, loop_gain_typ met, the 2 kHz run's IR error from 6.66% to 1.55%). With rst_n released by
the supply ramp, powerup on the extracted cores read 1400 / 700 / 100 us (run D); the IP requires
rst_n low for 400 us after the ramp.

## Typical curves

![impulse response at the three corners](datasheet_ir.png)

Impulse response at 10 kHz, y[k]/u with the idle twin subtracted sample by sample, against
h[k] = C (I+A)^(k-1) B, and its error y[k]/u - h[k] below (run V, cores extracted). Its flat gain
against h is 1.008 / 1.014 / 1.002 and the shape after it 1.32 / 2.20 / 1.20%.

![response at 2 and 10 kHz against time in scale units](datasheet_scale.png)

Response to the same one-period pulse at 10 kHz and at 2 kHz, y - twin in nA at each read
instant, against the time since the pulse was sampled in scale units of 10 sample periods, at
27 C and 70 C (run V, cores extracted). The key gives each first lobe's peak
(a parabola through the three largest samples) and the peak-time ratio of 2 kHz to 10 kHz. The
two temperatures lie within 0.1% of each other, and the 2 kHz run lies 1.55% from h over its
read window (0.40% at 10 kHz), since the decks no longer drain the hold nodes through the
simulator's gmin (design review F8).

![pedestal against held level](datasheet_pedestal.png)

Change of the held current when S1 opens against the held level, for holds at about -0.5, 0 and
+0.5 of cell bias, one core a level, at the three corners (run V, cores extracted). The
specification's limit is 1% in magnitude.

![gain against trim code](datasheet_trim.png)

Gain of the in-cell and of the out-cell at each trim code against its count times 0.9 + 0.025
code, the two chop states averaged, at the three corners (run P), with the ss_cold curves of the
bank before its trim legs were mended in grey. The in-cell's legs carry 9/8 of their count, since
at a fixed pair width its gain follows the B tail as about the 0.89th power; the out-cell's
quarter-unit legs are 5% over their count, so its steps come out 2.3 to 2.5% of gain.

![drawn integrator core](sgc_core.png)

The integrator core as drawn (layout/sgc_core.tcl, core-2 size; `make layout-png`): ABBA pairs,
the exchanged transconductors of each cell side by side, the local quad and the loads in common
centroid, S1 and S2 mirrored about the hold pair, hold nodes shielded by grounded metal.

The curves are made by `make datasheet-plots` (meas/datasheet.tcl and doc/datasheet_*.gp) from
a run folder in the `signoff run` layout, build/signoff/bielet/spec/BENCH/POINT, where POINT is a
corner (tt) or a corner with its temperature (tt_temp_27). The plots above were made from the
run folder of run V (`make datasheet-plots DATASHEET_RUN=<clone>/build/signoff/bielet`), which
also printed the flat gains and peaks quoted here.

## Control interface

### Slots and phases

`bielet_ctrl` cuts each sample period T = 1/fs into eight slots of one `clk` period each. Slot 0
starts on the second rising `clk` edge after rst_n and en are both high; the first period after
reset is period 0.

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| p1 (mem1 samples) | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| p2 (mem2 samples) | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 |
| y valid | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 1 |
| events at the slot's start | | | | | ch_out turns; ex2 turns in odd periods | | | ch_in turns; ex1 turns in odd periods |

Slots 3 and 7 are dead (non-overlap of T/8, 12.5 us at 10 kHz), and each sampling phase lasts
3T/8 (37.5 us at 10 kHz). The output y is valid from slot 7 to slot 3 and is read at the end of
slot 3, on the `clk` edge that starts slot 4; the full-IP benches sample it 1 us before that edge.
Each memory cell holds for T/2 (250 us at 2 kHz). The sensor current is taken by the in-cell
continuously and sampled with state 1 at the end of p1; the benches move `iin` in slot 7.

| timing (ctrl_phases, kit cells at transistor level, 10 kHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1 and p2 high, us | 37.5 | 37.5 | 37.5 |
| dead time between p1 and p2, us | 12.5 | 12.5 | 12.5 |
| clk edge to p1, ns | 0.83 | 1.28 | 0.64 |
| p1b falling after p1 rises, p2b after p2, at vdd/2, ns | 0.05, 0.04 | 0.16, 0.04 | 0.04, 0.01 |
| slot-table, exchange, start, wake and enable errors | 0 | 0 | 0 |
| logic supply current, nA | 24.4 | 20.5 | 33.0 |

### Chop and exchange

ch_in turns at the start of slot 7 and ch_out at the start of slot 4, every period, so the in-cell
and the out-cell cross their B inputs on alternate periods and the ladder runs the chopped form
z[k] = (-1)^k x[k]. After reset ch_in is high and ch_out low. The exchange bits start at 0; ex2
turns with ch_out and ex1 with ch_in, in odd periods only, so each cell keeps its roles for two
periods and mem2 exchanges one sample before mem1. A cell never changes roles between setting its
hold pair and the last read of it (mem1's until p2, mem2's until the end of slot 3).

### Reset, enable and start

rst_n low or en low raises `clr` at once, which closes a clear switch across the hold pair of
every memory cell, forces p1 and p2 low, and resets the slot counter, the chop bits and the
exchange bits; rst_n low also clears `wake`, which en leaves as it is. `clr` falls on the first
rising `clk` edge after both are high, and p1 rises on the second. The interface requires en low across any stop of `clk`: the hold nodes leak while the
clock is stopped, and en low clears them, so a clock start is always a rise of en.

### Wake

The comparator's output `cmp` is read at the end of slot 3 and passes two flops clocked by `clk`,
so the read reaches the decision on the edge that ends slot 5, where a high sets `wake`. `wake`
stays high until `wake_clr` is raised. For 128 periods after rst_n or en rises the decision is
masked, so the filter's settling after a clear cannot wake the core, and en low reloads the mask.
`wake_clr` is a level: the processor holds it high until `wake` falls, and it clears `wake`
asynchronously. If `cmp` is still high when `wake_clr` falls, `wake` is set again on the next
edge that ends slot 5.

## Error budget

The tables below were made on the runs they name, before the memory cell was drawn for its hold
nodes and before the decks ran at gmin 1e-15; on run V the measured totals are 1.55 / 2.63 /
1.23%, the flat gain 1.008 / 1.014 / 1.002 and the shape after it 1.32 / 2.20 / 1.20%, and
loop4 reads 0.99936 / 1.00038 / 0.99870 a period. The terms have not been mapped again.

The impulse-response error is the NRMS of y[k]/u - h[k] over k = 1 to 60, with no fitted gain or
delay. The table maps each source onto it twice: from its own bench's figure through the
sensitivities of the architecture's section 2 (state-space arithmetic on the counted ladder),
and, in the last rows, against the measured totals. The sensitivities used are: a loop gain low
by 0.1% in all five states gives 2.0% (so about 20% of IR error per 1% of loop-gain deficit a
period); random coefficient errors of 1% give 3.1% mean; an input or output gain error g gives g;
one memory cell's gain sigma of 1% gives about 2% mean after a pulse (the exchange's residual);
a random 0.1% per state in the loop gains gives 1.3%.

### Nominal die, 10 kHz

| source | bench figure (run) | section 2 arithmetic | IR error, tt / ss_cold / ff_hot, % |
|---|---|---|---|
| coefficient rounding | counted set 0.180% NRMS from h (design/abc.tcl) | enters as it is | 0.18 / 0.18 / 0.18 |
| gain ratio: taps against their counts | RMS of the 14 taps' errors 0.20 / 0.13 / 0.20% (worst 0.36 / 0.27 / 0.31%), run C | 3.1 per 1% | 0.62 / 0.42 / 0.60 |
| gain ratio: loop gain of each state | 0.99863 / 0.99968 / 0.99801 a period (loop4), run G | 20 per 1% of deficit | 2.7 / 0.6 / 4.0 |
| injection (pedestal), signal-dependent part | slope of the held current's change against the held level: +0.044 / -0.300 / -0.170% per unit a hold, so +0.09 / -0.60 / -0.34% a period over two holds, run C | 20 per 1% | 1.8 / 12 / 6.8, already inside loop4's loop gain |
| injection (pedestal), offset part | 0.22 / -0.21 / 0.02% of cell bias at zero level, run C | chopped to a ripple at fs/2 and subtracted by the twin | 0 |
| leakage (droop) | the held current moved 0.32 / -0.15 / -0.74% over 250 us at 70 C, run C; at 10 kHz a hold is 50 us, so 0.13 / -0.06 / -0.30% a period if proportional to the held level | as an offset: chopped, 0; as a gain: 20 per 1% | 0 as an offset; at most 2.5 / 1.2 / 5.9 as a gain |
| input and output gain | in-cell -0.16 / -0.17 / -0.16% and out-cell -0.37 / -0.37 / -0.38% against their counts (iocell, run P); before the trim legs were mended, -2.65% and -3.97% at ss_cold. The measured response's flat gain in run A is 0.962 / 0.901 / 0.958 of h | g gives g | 0.5 / 0.5 / 0.5 (run A's bank: 0.5 / 6.5 / 0.5) |
| **measured: shape after the flat gain is taken out** | least-squares y = g h, run A | | **2.1 / 2.5 / 2.3** |
| **measured total** (ir10k, cores extracted) | run A | | **4.37 / 10.14 / 4.74** |
| model, block-bench parameters, input and output gains nominal | run I | | 3.01 / 1.12 / 4.09 |

The largest term on every corner is a flat gain loss of 4 to 10%. At ss_cold the in-cell and
out-cell account for 6.5% of it on the bank of run A: an off trim leg's cascode drained the tail
of each cell's B role (doc/failures.md), which the bank no longer does (run P). On the mended
bank, ir10k at ss_cold with schematic cores reads 1.565% (run Q, against 6.82% on the README's
run), but its idle twin peaks at 0.116 I_u, over idle_peak's 0.1. The rest of the loss on the
extracted cores, and all of it at tt and ff_hot, no block bench accounts for yet. The same benches on schematic cores gave 1.44 / 6.88 / 1.71% in total (run G, an earlier
tree), so most of the loss came with the extracted cores or with the changes since 97765a7; no
run separates the two. The transistors' peak at ss_cold is 8.5% below the model's (row
model_agreement), whose input and output gains are nominal, which the iocell bench traces to the
trim legs. What remains after the flat gain (2.1 to 2.5%) is near the
arithmetic of the coefficient terms at tt (rounding, taps and loop gain RSS 2.8%), under it at
ff_hot (4.0%) and over it at ss_cold (0.8%).

Read as gains, the pedestal's slope and the droop would give 12% and 5.9% at ss_cold and ff_hot,
far more than the measured totals, so neither acts mainly as a gain: the pedestal bench's three
levels come from three different cores, whose offsets differ, and the droop bench holds one level,
so neither separates gain from offset. Loop4, which measures the loop with S1's charge in it, puts
the loop's deficit at 0.03 to 0.2% a period. The plan counts both as offsets (architecture,
section 5, Hold), which the chopping turns into a ripple at fs/2 and the twin subtracts; the idle
rows carry them (idle DC and fs/2 parts at most 0.006 I_u, run A).

### Mismatch, tt

| source | bench figure (run) | section 2 and 5 arithmetic | mean IR error, % |
|---|---|---|---|
| memory-cell gain (exchange residual after a pulse) | 1.00% sigma over mean, 30 seeds, run G | about 2 per 1% | 2.0 |
| loop gain spread | 0.063% sigma over mean, 30 seeds, run G | 1.3 per 0.1% random | 0.8 |
| tap gains | 3.0% RMS a tap, 8 seeds (design review R20) | 3.1 per 1% random | 9.3 |
| RSS with the nominal error | 1.44% (schematic cores, run G) | | 9.7 |
| **measured**, 8 draws of the whole IP | make ir-mismatch, schematic, run J | | **5.1 to 12.2, mean 8.5** |
| model, 1000 draws at each of 4 pulse phases | make model-yield, run J | | 9.5 to 9.7 (2.5 to 3.0% of draws under 4%) |

The tap spread carries the mismatch budget: the arithmetic, the model and the transistors agree
within about 1% on a mean near 9%, more than twice the specification's 4% at tt. The plan's
budget of 0.5% a tap and 0.8% a cell (architecture, section 5) needs the local tap tails that are
not built yet (taps_spread).

## Runs

Runs Y and K are of 2026-12-24 on the circuits of 3507f6e (Y on the deck of ae6d555); runs V, W, S, T, X and R are of the previous landing's tree (2026-12-23); runs A to Q are of 990ce01
and the trees after it, for the rows and budget terms that still name them. Every run is one
ngspice thread a point. signoff prints the netlist of the full-IP runs as "schematic", because
the bank, the gain cells, the comparator and the logic have no layout; the five integrator cores
in them are extracted (capacitance only), which this datasheet calls "extracted".

| run | command | tree | view | figures |
|---|---|---|---|---|
| V | `.ci/run` on a clean clone, from 14:13 UTC 2026-12-23; its signoff run failed on the loop deck at tt (the loop deck has run at the default gmin since) and was stopped before its faults and core.toml | 0432fea | extracted cores, gmin 1e-15 | ir10k, scale, powerup, loop4 and pedestal rows; the plots (`make datasheet-plots`) |
| S | `signoff sim` of droop and gain (every corner) and model (tt), 13:48 to 14:40 UTC | 0432fea's decks | extracted cores, gmin 1e-15 | droop, gain_sigma, model_agreement at tt, model_dynamic_range |
| Y | `signoff sim signoff/bielet.toml loop --corner tt,ss_cold,ff_hot -j 3`, 08:41 to 08:52 UTC 2026-12-24 (27.7 CPU-minutes) | ae6d555 (the circuits of 3507f6e) | schematic, default gmin | loop_stability (not met), loop_settling |
| T | `signoff sim` of taps and bank_start at tt, 15:40 UTC | 5ef5ce8 | extracted cores | tap_gains, bank_start at tt |
| X | `make crossings`, 12:30 to 13:30 UTC (doc/crossings.md) | 80ac49f | extracted cores, default gmin | tap_gains and bank_start at ss_cold |
| R | `signoff sim signoff/bielet.toml model --corner ss_cold`, from 12:07 UTC | 76a7934 (the circuits and decks of 75c8ed4) | extracted cores, default gmin | model_agreement at ss_cold |
| W | `signoff run signoff/core.toml`, 12:38 UTC, SIGNOFF PASS, the layout fault caught by LVS | work tree of f55c9a3 (cores as drawn since ac63480) | extracted core alone | DRC, LVS, core_pedestal |
| A | `signoff sim signoff/bielet.toml ir10k --corner tt,ss_cold,ff_hot -j 3`, 02:58 to 04:33 UTC 2026-12-23 | 990ce01 | extracted cores | IR error, power, idle, comparator rows; impulse-response plot; flat gain and shape (meas/datasheet.tcl) |
| B | `signoff sim signoff/bielet.toml scale --corner tt -j 2`, 03:07 to 04:28 UTC | 990ce01 | extracted cores | peak_ratio; scale plot |
| C | signoff sim of pedestal, droop and taps at tt, ss_cold and ff_hot on a scratch copy of bielet.toml (build/scratch/blocks_x), 03:01 to 03:17 UTC | 990ce01 | extracted cores; bank and the benches' load transconductors schematic | pedestal, droop, tap_gains; pedestal plot; the budget's tap, pedestal and droop terms |
| D | `signoff sim signoff/bielet.toml powerup`, 03:01 to 03:16 UTC | 990ce01 | extracted cores | powerup |
| E | signoff sim ctrl_phases at tt (02:53 UTC), at ss_cold and ff_hot (02:59 UTC), and at fs and sf at 1.62 V and 70 C (03:00 UTC), scratch configurations | 990ce01 | kit cells at transistor level | ctrl_slots to ctrl_enable; the timing table |
| F | signoff sim ctrl_flow (`tclsh flow/ctrl_flow.tcl`), 03:01 UTC | 990ce01 | kit cells, routed | ctrl_route and the four slack rows |
| G | `signoff run signoff/bielet.toml`, started 20:19 UTC 2026-12-22 (the README's table) | 97765a7 | schematic cores | gain_sigma, loop_stability, loop4, loop_settling, bank_start rows; schematic IR errors quoted in the budget |
| P | `signoff sim signoff/bielet.toml iocell --corner tt`, then ss_cold and ff_hot, 09:14 to 09:18 UTC 2026-12-23; the bank before its legs were mended: the same deck with that bank, 08:59 to 09:06 UTC (scratch) | 6783263 | schematic | iocell rows, the trim plot (`tclsh meas/iocell.tcl -file RUN/iocell.txt -table 1` a corner, then doc/datasheet_trim.gp in gnuplot) |
| Q | `signoff sim signoff/bielet.toml ir10k --corner ss_cold`, 09:11 to 09:48 UTC 2026-12-23 (36.8 CPU-minutes) | 6783263 | schematic cores | ir10k at ss_cold on the mended bank |
| H | `signoff run signoff/core.toml`, 16:14 UTC 2026-12-22, SIGNOFF PASS | 1fd25a0 (cores, layout and core.toml unchanged since) | extracted core alone | DRC, LVS, core_pedestal |
| I | `signoff sim signoff/bielet.toml model --corner tt,ss_cold,ff_hot -j 3`, 03:16 to 04:16 UTC | 990ce01 | model against the full IP to k = 15 on extracted cores | model_agreement, model_dynamic_range (an estimate from .noise), the model's IR error |
| J | make ir-mismatch (doc/mismatch.md) and make model-yield (doc/model_yield.md) | 48164f7 and 342951c | schematic; model | IR error over mismatch |
| K | `signoff sim` of cmp_dc at tt, ss_cold and ff_hot on a scratch copy of bielet.toml with the cmp_dc deck added as a bench, 02:05 UTC 2026-12-24 | 3507f6e | schematic | comparator thresholds and step delay |
| M | signoff sim of the powerup deck with rst_n released 400 us after the ramp, tt, ss_cold, ff_hot, scratch configuration, 04:00 to 04:19 UTC | 990ce01 | extracted cores | powerup |
| N | `signoff sim signoff/bielet.toml ctrl_reset ctrl_tb --corner tt`, 05:00 UTC | 05f6dc1 | RTL and model in Icarus | ctrl_bench, ctrl_reset |

Not run for this datasheet: nothing was simulated here but the pedestal bench once, to learn the
`signoff run` folder layout (its figures are not quoted). The full signoff run of 990ce01, the
crossings and the mismatch draws on the extracted cores have not been run.
