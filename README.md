# Bielet

Bielet is an always-on wake-up front end for a low-power microcontroller on SKY130. A sensor
current drives a sampled-data, current-mode filter whose impulse response is the gauss1 wavelet
(the first derivative of a Gaussian, delayed by 1.7 scale units); a two-sided comparator on the
filter's output wakes the core on sensor transients of either sign. The filter is built from
switched gain cells: subthreshold tanh transconductors whose gains are ratios of bias currents,
each input held on a MIM capacitor by a switch S1 whose error an identical switch S2 on the
opposite input cancels (Sawigun, Grashuis, Peeters and Serdijn, "Nanopower sampled data wavelet
filter design using switched gain cell technique", sections II and III). The scale follows the
clock: the sample rate fs is 2 to 10 kHz and `clk` runs at 8 fs. It runs from 1.62 to 1.98 V and
0 to 70 C.

```
 iin ─► in-cell ─► [ z1 ⇄ z2 ⇄ z3 ⇄ z4 ⇄ z5 ]  five chopped, exchanged SGC integrators
        (chop)        │    │    │    │    │    taps c1..c5
                      └────┴─ sum ─┴────┘
                               │
                      out-cell (chop) ─► yo ═ yi ─► wake_cmp ─► bielet_ctrl ─► wake
 iref ─► sgc_bias: one current per core, counted tap tails, vcm, vcn
 clk (8 fs) ─► bielet_ctrl ─► p1, p2, exchange bits, clear, chop bits
```

## Results

Figures before trim at mid-scale code 4, with the bias from the bank and the logic from its
kit-cell netlist in every full-IP bench. The five integrator cores are drawn (layout/sgc_core.tcl,
below): signoff/bielet.toml gives each its layout, so every bench that takes a core simulates its
C-only extraction, and `signoff run signoff/core.toml` checks the drawn cores alone (DRC, LVS,
core_pedestal). The datasheet, with the control interface's timing and the error budget, is
[doc/datasheet.md](doc/datasheet.md).

The table's figures name their runs (letters below the table). The full-IP decks run the twin as
a second transient of the same circuit with the pulse off, and every deck that holds a state runs
at gmin 1e-15 (doc/failures.md, "The 2 kHz response 6.7% from h"). Rows marked unmet stand in
`signoff/pending` with their reasons. The crossings of the ranges are in doc/crossings.md (`make
crossings` on 80ac49f: every block meets its rows at the six crossings; the whole IP keeps every
slot at sf and fs at 1.62 V and 70 C with IR errors of 2.95% and 2.41%, but at fs its comparator
stayed low around the peak; with the comparator mended since, ir10k there reads 2.41% and 4 of 5
read instants high, doc/failures.md), and IR error over eight mismatch draws in doc/mismatch.md
(5.1 to 12.2% at tt on 48164f7's circuits, unmet: `ir_mismatch` in signoff/pending), beside the
model's yield in doc/model_yield.md.

![impulse response at tt](doc/ir10k_tt.png)

The plot is ir10k at tt from run C (IR error 1.55%) against C (I+A)^(k-1) B, made by
meas/plot_ir.tcl and doc/ir_plot.gp (the steps of `make`).

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| IR error at 10 kHz, NRMS, % | 4 at tt, 8 at every corner | 1.55 | 2.63 | 1.23 | C |
| power at 10 kHz, uW | 7 at tt (stretch 3) | 2.91 | 2.69 | 3.59 | C |
| comparator high around the peak, read instants of 5 | at least 1 | 4 | 4 | 5 | C |
| comparator high on the idle twin, read instants of 60 | 0 | 0 | 0 | 0 | C |
| idle twin: largest, DC, fs/2, I_u (own rows) | 0.1, 0.05, 0.05 | 0.104 (unmet), 0.008, 0.001 | 0.118 (unmet), 0.009, 0.001 | 0.092, 0.011, 0.0003 | C |
| peak-time ratio, 2 and 10 kHz | 4.75 to 5.25 at tt | 4.987 at 27 C, 4.986 at 70 C | | | C |
| IR error of the 2 kHz run over k = 1 to 18, % (own rows 4 at 27 C, 8 at 70 C) | | 1.55 at 27 C, 1.54 at 70 C | | | C |
| pedestal, % of cell bias, at -0.5, 0, +0.5 | 1 | 0.021, 0.015, 0.005 | 0.012, 0.001, 0.011 | 0.042, 0.043, 0.015 | C |
| droop over 250 us at 2 kHz, 70 C, % | 2 | 0.113 | 0.119 | 0.075 | S |
| memory-cell gain sigma over mean, 30 seeds, % | 2 | 1.06 | | | S |
| loop gain per period (own rows 0.999 to 1.001 at tt, 0.998 to 1.002 elsewhere) | | 0.99936 | 1.00038 | 0.99870 | C |
| loop gain sigma over mean, 30 seeds, % (own row 0.1) | | 0.078 | | | C |
| worst tap gain against its count, % (own row 0.5) | | 0.36 | 0.27 | not rerun | T, X |
| memory-cell output error 37.5 us after a 0.5 I_u step, % (own row 0.05) | | 0.010 | 0.020 | 0.008 | Y |
| memory cells' A-loop phase margin, worst of cores 1 to 3 and three DC inputs, S1 open and closed, deg | 60 | **49.8 (unmet)**, 63.0 | **49.7 (unmet)**, 64.3 | **50.2 (unmet)**, 62.2 | Y |
| vcm, vcn after forced starts against the ramp, mV (own rows 20) | | 0.004, 0.009 | 0.092, 0.008 | not rerun | T, X |
| power-up settling, rst_n low 400 us after the ramp, us | 1000 | 400 | 400 | 200 | C |
| model against transistors, impulse peak, % | 5 | 0.99 | 0.27 | 1.29 | S, M, A |
| dynamic range on the model, dB (stretch 40; noise an estimate from .noise) | | 23.9 | | | S |
| logic slot, exchange, start, wake, synchroniser, enable errors; mask, read, clear errors | 0 | 0 | 0 | 0 | A |
| logic bench around the model (Icarus): failed checks of 13; outputs unknown after reset of 117 | 0 | 0; 0 | | | A |
| control logic, stock OpenROAD flow (sky130hd, 5% derate): route violations; setup and hold slack at slow, at fast, ns | 0, at least 0 | 0; 9.14, 0.85; 9.73, 0.23 | | | A |
| drawn cores alone (`signoff run signoff/core.toml`, SIGNOFF PASS): DRC errors, LVS, core_pedestal % | 0, match, 1 | 0, 5 of 5 match, 0.042 worst over the three corners | | | K |

Runs (2026-12-23, one ngspice thread a run):
- C: `.ci/run` on a clean clone of 0432fea, from 14:13 UTC. Its `signoff run signoff/bielet.toml`
  failed: the loop deck, then at gmin 1e-15, found no crossover at tt (the loop deck has run at the
  default gmin since), and idle_peak (pending) was missed; the run was stopped before its faults and
  signoff/core.toml. Figures read from its run folders (ir10k, scale, powerup, loop4, and the
  pedestal levels through `make datasheet-plots`).
- S: `signoff sim` of droop, gain and model at the named corners on 0432fea's decks.
- Y: `signoff sim` of loop at the three corners on ae6d555 (the circuits of 3507f6e), 2026-12-24.
- T: `signoff sim` of taps and bank_start at tt on 5ef5ce8.
- X: `make crossings` on 80ac49f (its ss_cold column, a signoff corner; doc/crossings.md).
- M: `signoff sim` of model at ss_cold on 76a7934 (the decks of 75c8ed4, before the gmin change).
- A: `.ci/run` on a clean clone of a9bde42 (the logic and its flow are unchanged since; model at
  ff_hot on the schematic cores).
- K: `signoff run signoff/core.toml` in the work tree of f55c9a3 (the cores as drawn since
  ac63480), SIGNOFF PASS with the layout fault caught by LVS.

The final `.ci/run` of this work, on a clean clone of 5ef5ce8, was still running when these
figures were written; the closing note of issue 6 gives its outcome as far as it was known.

Only the last line of `signoff run` decides: **only SIGNOFF PASS is signed off**. Every row not
met, and every part not built yet, is listed in `signoff/pending` with its reason; CI prints that
list after each run.

## Running it

The project needs the `signoff` command (the project's sign-off; its checks are not part of this
repository), ngspice 45, Yosys with read_slang, Magic 8.3 (the drawn cores), OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME` (the control logic's flow), Icarus Verilog 13 (the model
and the logic's benches), tclsh 8.6 with tcllib 2.0, the SKY130 kit under `$PDK_ROOT` (sky130A)
and gnuplot for the plots.

```
make              # full-IP impulse response at the typical corner, plot in doc/ir10k_tt.png
make layout       # the five drawn cores (Magic), build/layout/sgc_core1..5.gds
make test         # tcltest, the logic netlist check, the layouts, then signoff run on every configuration
make ctrl-flow    # the control logic through the stock OpenROAD flow, build/ctrl_flow
make crossings    # each block's shortest bench at the crossings, ir10k at sf and fs at 1.62 V, 70 C, doc/crossings.md
make ir-mismatch  # ir10k over 8 fixed mismatch seeds at tt, doc/mismatch.md
make model-yield  # the model's IR-error yield over 1000 draws a pulse phase at tt, doc/model_yield.md
```

The last three are records, not part of CI. `make` runs ir10k at tt, the twin and then the pulse
run, each a 70-period transient of the whole IP on one ngspice thread, after Magic has drawn the
cores: `make` on a fresh clone of f55c9a3 took 65 minutes wall and 64 CPU-minutes on this
machine (2026-12-23, beside other runs). `signoff sim` exits 1 when a row is missed as well as
when a run fails, so `make` draws the plot whenever the run printed its IR error (that run
missed idle_peak and drew it), and stops otherwise.

`make test` is what CI runs (`.ci/run` installs the Debian packages it uses first). A single bench
at one corner runs with `signoff sim signoff/bielet.toml BENCH --corner tt`.

## The filter

The target system, in integrator form with K = 10 samples per scale unit, is

    x[k+1] = (I + A) x[k] + B u[k],   y[k] = C x[k],   D = 0

`design/abc.tcl` derives it from the sampled wavelet (Hankel matrix, SVD truncated to rank 5,
shift invariance, a transform that makes the controllability Gramian of A the identity, and a
Lanczos reduction from B to Schwarz form). It reproduces the published A to four digits:

    A = [ -0.5229  -0.3571   0        0        0
           0.3571   0       -0.1998   0        0
           0        0.1998   0       -0.1478   0
           0        0        0.1478   0       -0.0974
           0        0        0        0.0974   0      ]
    B = [ 1 0 0 0 0 ]'
    C = [ 0.1692  0.5227  0.6024  2.7403  -0.5830 ]

|eig(I + A)| is 0.911 to 0.919; the impulse response h[k] = C (I+A)^(k-1) B peaks at k = 11
(0.8737) and has its trough at k = 25 (-0.8452). `tclsh design/abc.tcl` prints h[1..60].

The circuit runs the chopped form z[k] = (-1)^k x[k]:

    z[k+1] = -(I + A) z[k] + (-1)^(k+1) B u[k],   y[k] = (-1)^k C z[k]

so that offsets of the cells see (2I + A)^-1 and leave only a ripple at fs/2 at the output,
instead of accumulating through A^-1. Each tap's sign is a strap (which hold node feeds which
input of the tap's transconductor); the in-cell and out-cell cross their B inputs on alternate
periods.

A tap's gain is its tail current over the tail of the transconductor that set the held voltage,
so every coefficient is a ratio of bank units (I_0 = I_u/8 = 5 nA), and every pair is the unit
pair scaled in W by its tail (W = 0.22 + 10.5 n um for n units, inside the kit's 7 to 100 um
bin), so that all run at one current density. The state scaling is free: each tap pair keeps the
product beta_i^2 m_i m_(i+1) and splits it between its up and dn taps. `design/abc.tcl` chooses
the counts for cores of m = 7, 8, 6, 8, 7 units and an output gain of 19/11:

| tap | counts (n/k: n units on a line of I_0/k) |
|---|---|
| a11 (core 1 to itself) | 11/3 |
| up (state i+1 to i) | 11/4, 6/5, 3/4, 4/5 |
| dn (state i to i+1) | 13/5, 8/5, 7/5, 2/3 |
| y (c1 to c5) | 2/3, 7/3, 2, 31/4, 5/3 |

The counted set lies 0.180% NRMS from h over k = 1 to 60. Each memory cell's two transconductors
exchange roles every second period, so their mismatch cancels over four periods in the steady
state; after a pulse it leaves a first-order error that depends on the pulse's phase.

## Blocks

| block | file | content |
|---|---|---|
| transconductor | ip/sgc_gm.spice | regular-Vt PMOS pair in weak inversion on its own well (body on the tail), W by its tail count, lvt L = 1.2 cascodes on vcm, NMOS cascode mirror of series 0.6/20 units |
| memory | ip/sgc_mem.spice | two identical transconductors that exchange the A and B roles on `ex`, S1 and S2 (identical transmission gates), MIM hold caps, clear switch |
| integrator | ip/sgc_core.spice | local quad (one diode, held at the tails' voltage, and four identical tails), mem1 (p1, ex1), mem2 (p2, ex2, its B is the loop tap), taps up, dn, y |
| ladder cores | ip/sgc_cores.spice, layout/sgc_core.tcl | sgc_core1 to sgc_core5: the integrator at the ladder's five sizes, each drawn in Magic from the kit's generators; extracted in signoff/core.toml and in every bench of bielet.toml that takes them |
| gain cell | ip/sgc_iocell.spice | continuous A to B cell with B's inputs crossed by `ch`, each role two transconductors in parallel |
| ladder | ip/sgc_ladder.spice | five cores, in-cell (16 units, gain 1), out-cell (gain 19/11), wired from the counted A, B, C |
| bias bank | ip/sgc_bias.spice | I_u = 40 nA reference, counted unit arrays on lines of I_u/8, I_u/24, I_u/32 and I_u/40, cascoded outputs, trims, vcm (moderate-inversion replica, ~0.45 V) and vcn replicas, start-up |
| wake comparator | ip/wake_cmp.spice | summing-node input, two-sided threshold of 0.2 I_u, current-starved decision, keepers that snap its switch nodes to vdd (no through-current in the output gate) |
| control | rtl/bielet_ctrl.sv, ip/bielet_ctrl.spice | 8-slot sequencer, phases, exchange and chop bits, clear, two-flop cmp synchroniser, 128-period wake mask, sticky wake, a buf_4 on every output |
| top | ip/bielet.spice | ladder, bank, comparator and the control logic as kit standard cells |

### Ports of the top level

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | bias | I_u = 40 nA drawn out of the pin |
| iin | analog in | sensor current, into the pin |
| clk | in | 8 fs, 16 to 80 kHz |
| rst_n | in | asynchronous reset, active low: clears every hold pair and resets the exchange bits; must stay low for at least 400 us after vdd reaches 1.62 V, while the bias bank settles |
| en | in | low clears every hold pair at once and reloads the wake mask; must be low across any stop of `clk` and rise only after `clk` runs again |
| trim_in[2:0], trim_out[2:0] | in | input and output gain, 0.9 + 0.025 code (code 4 = 1.000) |
| wake_clr | in | level: the processor holds it high until `wake` falls; `wake` is cleared asynchronously |
| wake | out | sticky; set on the edge that ends slot 5 when the comparator was high at the end of slot 3; never in the 128 periods after reset or en |
| yo, yi | analog | filter output current and comparator input, joined where the IP is placed |

### Timing

`clk` runs at 8 fs and `bielet_ctrl` cuts each sample period into eight slots: p1 in slots 0 to
2, p2 in slots 4 to 6, slots 3 and 7 dead. mem1 samples in p1 and mem2 in p2; y is valid in
slots 7 to 3 and is read at the end of slot 3. ch_in turns at the start of slot 7 and ch_out at
the start of slot 4. ex1 turns with ch_in and ex2 with ch_out, in odd periods only (period 0 is
the first after reset), so each cell keeps its roles for two periods and mem2 exchanges one
sample before mem1. Slot 0 starts on the second rising `clk` edge after rst_n and en are high.

`cmp` comes from the continuous wake comparator and passes two flops clocked by `clk`: the value
it had at the end of slot 3 (the read) reaches the decision on the edge that ends slot 5, where a
high sets `wake`. For 128 periods after rst_n or en rises the decision is masked, so the filter's
settling after a clear cannot wake the core; en low reloads the mask. Every output line (phases,
their complements, exchange, chop, clear, wake) is driven by its own buf_4, so the state flops
carry only the logic's own load, and a clkbuf_4 drives the flops' clocks.

## Verification

Benches are plain ngspice decks in `benches/`; figures they cannot print directly come from the
Tcl measurement code in `meas/` (tested by `tests/`, run with `tclsh tests/all.tcl`). Every
full-IP bench uses `benches/fixture_ip.inc`: a 100 us supply ramp, `iin` loaded by 1 GOhm in
parallel with 1 pF, `clk` and `rst_n` through 10 kOhm, the reference rising with the supply and
the trims at code 4; the output joins the wake comparator's input through a 0 V probe. The decks
write their read instants to a timing file from their own parameters, and the measurements read
them from there. The impulse response is measured against a pulse-free twin of the same circuit
in the same run, sample by sample, with no fitted gain or delay. The loop bench cuts each memory
cell's A loop inside the cell, so it carries copies of sgc_mem (A's gate switch moved to the cut)
and of the core's quad; `tests/benchcopy.test` holds them to `ip/`, device for device.

The design review and its coverage are in [doc/design_review.rst](doc/design_review.rst); design
failures met on the way are in [doc/failures.md](doc/failures.md).
