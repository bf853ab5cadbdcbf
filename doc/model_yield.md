# IR error over mismatch, model

The real-number model (model/bielet_model.sv) at the nominal parameters of the block benches at tt, over 1000 fixed-seed draws, each run at the four phases of the pulse against the exchange (the pulse in period 8 to 11 after reset). Every draw takes each memory cell's gain at 1% sigma, each state's loop gain at 0.063%, each of the 14 taps at 3%, the in-cell and out-cell gains at 1% and each state's offset at 1.6% of its cell bias, all sigmas. The pedestal, droop and input offset stay nominal.

| pulse phase | nominal, % | mean, % | sigma, % | greatest, % | under 4% | under 8% | wake on pulse | idle quiet |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.99 | 9.67 | 3.24 | 23.52 | 2.6% | 33.6% | 96.7% | 96.7% |
| 1 | 2.82 | 9.59 | 3.20 | 22.68 | 2.5% | 34.4% | 96.2% | 96.7% |
| 2 | 2.82 | 9.52 | 3.24 | 22.40 | 2.5% | 35.2% | 98.9% | 96.7% |
| 3 | 2.99 | 9.60 | 3.27 | 23.23 | 3.0% | 34.2% | 99.5% | 96.7% |

Wake on pulse: the comparator high at one read or more of k = 9 to 13 of the pulse run; idle quiet: at no read of k = 1 to 60 of the twin (|y| against 0.2 I_u).

The idle output (the twin at the read instants, phase 0), in I_u:

| figure | mean | sigma | greatest | transistors, mean of 8 draws |
|---|---|---|---|---|
| idle_peak | 0.1346 | 0.03041 | 0.2638 | 0.2345 |
| idle_dc | 0.003669 | 0.002861 | 0.02045 | 0.01732 |
| idle_nyq | 0.0005707 | 0.0001572 | 0.001099 | n/a |

IR error at phase 0 (ir10k's): model mean 9.67%, transistors mean 8.53% over 8 draws (doc/mismatch.md).

Run: make model-yield (1000 draws, seed 1) on 342951c, 2026-12-23
