# IR error over mismatch

| sample | err_pct | cmp_peak | cmp_twin_high | idle_peak | idle_dc | power_uw |
|---|---|---|---|---|---|---|
| 1 | 5.536 | 5 | 0 | 0.09374 | 0.022 | 3.022 |
| 2 | 5.109 | 5 | 0 | 0.1041 | 0.007238 | 2.934 |
| 3 | 7.179 | 5 | 0 | 0.1004 | 0.0108 | 3.022 |
| 4 | 5.752 | 1 | 0 | 0.157 | 0.0003508 | 2.944 |
| 5 | 11.57 | 0 | 16 | 0.4763 | 0.02909 | 3.021 |
| 6 | 9.585 | 2 | 19 | 0.5863 | 0.02843 | 3.072 |
| 7 | 12.16 | 5 | 0 | 0.09499 | 0.006684 | 2.933 |
| 8 | 11.34 | 0 | 7 | 0.2633 | 0.03395 | 2.858 |

err_pct: mean 8.529, sigma 2.967 (n - 1), least 5.109, greatest 12.16 over 8 draws.
cmp_peak: mean 2.875, sigma 2.357 (n - 1), least 0, greatest 5 over 8 draws.
cmp_twin_high: mean 5.25, sigma 7.978 (n - 1), least 0, greatest 19 over 8 draws.
idle_peak: mean 0.2345, sigma 0.194 (n - 1), least 0.09374, greatest 0.5863 over 8 draws.
idle_dc: mean 0.01732, sigma 0.01257 (n - 1), least 0.0003508, greatest 0.03395 over 8 draws.
power_uw: mean 2.976, sigma 0.06973 (n - 1), least 2.858, greatest 3.072 over 8 draws.

Run: make ir-mismatch (signoff sim signoff/bielet.toml ir10k --corner tt --samples 8 -j 4, pulse run and its twin on the same draw) on 48164f7, 2026-12-22; a missed row stopped make before its table step, which was then run by hand on the same folder with the figures that the Makefile now lists (it now goes on past a missed row)
