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
 iin ─► in-cell ─► [ z1 ⇄ z2 ⇄ z3 ⇄ z4 ⇄ z5 ]  five chopped SGC integrators, tridiagonal taps
        (chop)        │    │    │    │    │    taps c1..c5
                      └────┴─ sum ─┴────┘
                               │
                      out-cell (chop) ─► yo ═ yi ─► wake_cmp ─► bielet_ctrl ─► wake
 iref ─► sgc_bias: one current per core, tap tails, vcm, vcn
 clk (8 fs) ─► bielet_ctrl ─► p1, p2, clear, chop bits
```

## Results

Schematic figures (no layout is drawn yet), before trim at mid-scale code 4, bias from the bank
and logic from its kit-cell netlist in every full-IP bench. "CI run" is the signoff run of
2026-12-21 on a clean clone, stopped once its ir10k runs had outlasted the 45-minute bench limit
then in force (the limit is now 100 minutes) and finished by hand from the same run folders;
"sim" is `signoff sim signoff/bielet.toml BENCH --corner C` on the commit that follows it. The
full-IP benches of that run released reset 50 us after the supply ramp (ir10k) and at its end
(scale); the committed benches release it 400 us after the ramp, once the bank has settled, and
have not been run to their end that way.

![impulse response at tt](doc/ir10k_tt.png)

The plot is the CI run's ir10k at tt (transistors, schematic) against C (I+A)^(k-1) B.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| IR error at 10 kHz, NRMS, % | 4 at tt, 8 at every corner | 6.0 (unmet) | 12.7 (unmet) | 90 (unmet) | schematic, CI run (reset 50 us after the ramp) |
| power at 10 kHz, uW | 7 (stretch 3) | 2.97 | 2.64 | 3.32 | schematic, CI run |
| comparator high around the peak, read instants of 5 | at least 1 | 2 | 5 | 0 (unmet) | schematic, CI run |
| comparator high on the idle twin, read instants of 60 | 0 | 0 | 0 | 0 | schematic, CI run |
| peak-time ratio, 2 and 10 kHz | 4.75 to 5.25 | 4.94 at 70 C; 11.97 at 27 C with reset 0 us after the ramp (output saturated), not rerun with the later reset | | | schematic, CI run |
| pedestal, % of cell bias, at -0.5, 0, +0.5 | 1 | 0.03, 0.05, 0.02 | 0.003, 0.003, 0.009 | 0.18, 0.28, 0.23 | schematic, CI run |
| droop over 250 us at 2 kHz, 70 C, % | 2 | 0.10 | 0.07 | 0.10 | schematic, CI run |
| gain sigma over mean, 30 seeds | 0.02 | 0.0234 (unmet) | | | schematic, CI run |
| loop phase margin, S1 open and closed, deg | 60 | 83.0, 86.8 | 83.7, 86.8 | 87.3, 90.0 | schematic, sim with the reference at 40 nA at the operating point |
| power-up settling, us | 1000 | 1400 (unmet) | 100 | 600 | schematic, CI run, measured again after the settling fix |
| logic slot, start, wake, enable errors | 0 | 0 | 0 | 0 | kit cells at transistor level, CI run |

Only the last line of `signoff run` decides: **only SIGNOFF PASS is signed off**. Every row not
met, and every part not built yet, is listed in `signoff/pending` with its reason; CI prints that
list after each run.

## Running it

The project needs the `signoff` command (the project's sign-off; its checks are not part of this
repository), ngspice 45, Yosys with read_slang, tclsh 8.6 with tcllib 2.0, the SKY130 kit under
`$PDK_ROOT` (sky130A) and gnuplot for the plot.

```
make        # full-IP impulse response at the typical corner, plot in doc/ir10k_tt.png
make test   # tcltest, the logic netlist check, then signoff run on every configuration
```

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

## Blocks

| block | file | content |
|---|---|---|
| transconductor | ip/sgc_gm.spice | lvt PMOS pair in weak inversion with lvt cascodes on vcm, NMOS wide-swing cascode mirror |
| memory | ip/sgc_mem.spice | A transconductor, S1 and S2 (identical transmission gates), MIM hold caps, clear switch |
| integrator | ip/sgc_core.spice | mem1 (p1), B1, mem2 (p2), local loop quad, taps fb, up, dn, y |
| gain cell | ip/sgc_iocell.spice | continuous A to B cell with B's inputs crossed by `ch` |
| ladder | ip/sgc_ladder.spice | five cores, in-cell (2 I_u), out-cell, wired from A, B, C |
| bias bank | ip/sgc_bias.spice | I_u = 40 nA reference, one current per core, tap tails, trims, vcm, vcn, start-up |
| wake comparator | ip/wake_cmp.spice | summing-node input, two-sided threshold of 0.2 I_u, current-starved decision |
| control | rtl/bielet_ctrl.sv, ip/bielet_ctrl.spice | 8-slot sequencer, phases, chop bits, clear, sticky wake |
| top | ip/bielet.spice | ladder, bank, comparator and the control logic as kit standard cells |

### Ports of the top level

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | bias | I_u = 40 nA drawn out of the pin |
| iin | analog in | sensor current, into the pin |
| clk | in | 8 fs, 16 to 80 kHz |
| rst_n | in | asynchronous reset, active low: clears every hold pair |
| en | in | low clears every hold pair at once; must be low across any stop of `clk` and rise only after `clk` runs again |
| trim_in[2:0], trim_out[2:0] | in | input and output gain, 0.9 + 0.025 code (code 4 = 1.000) |
| wake_clr | in | level: the processor holds it high until `wake` falls; `wake` is cleared asynchronously |
| wake | out | sticky; set when the comparator fires at the end of slot 3 |
| yo, yi | analog | filter output current and comparator input, joined where the IP is placed |

### Timing

`clk` runs at 8 fs and `bielet_ctrl` cuts each sample period into eight slots: p1 in slots 0 to
2, p2 in slots 4 to 6, slots 3 and 7 dead. mem1 samples in p1 and mem2 in p2; y is valid in
slots 7 to 3 and is read at the end of slot 3. ch_in turns at the start of slot 7 and ch_out at
the start of slot 4. Slot 0 starts on the second rising `clk` edge after rst_n and en are high.

## Verification

Benches are plain ngspice decks in `benches/`; figures they cannot print directly come from the
Tcl measurement code in `meas/` (tested by `tests/`, run with `tclsh tests/all.tcl`). Every
full-IP bench starts from a 100 us supply ramp, feeds `iin` through 1 GOhm in parallel with 1 pF,
drives `clk` through 10 kOhm and loads the output with the wake comparator's input through a 0 V
probe. The impulse response is measured against a pulse-free twin of the same circuit in the same
run, sample by sample, with no fitted gain or delay.

The design review and its coverage are in [doc/design_review.rst](doc/design_review.rst); design
failures met on the way are in [doc/failures.md](doc/failures.md).
