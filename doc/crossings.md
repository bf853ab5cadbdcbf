# Corner crossings

Each block's shortest bench, run once at the crossings of the supply, temperature, process and
passive ranges that the three signoff corners leave out, and the whole IP (ir10k) at the skewed
processes at the lowest supply and 70 C; cores as signoff/bielet.toml gives them (extracted
where it names their layout), tail currents from the bank. Run: `make crossings` on 80ac49f,
2026-12-23; every run is one ngspice thread. A bench's table has a column for each crossing it
runs at; the others are not run for it.

| crossing | process | vdd | temp | passives | why |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | 0 | high | slow and cold at the lowest supply (a signoff corner) |
| x_ff_low | ff | 1.62 | 70 | low | fast and hot at the lowest supply |
| x_ss_rc_low | ss | 1.62 | 0 | low | slow and cold with the passives low |
| x_ff_rc_high | ff | 1.98 | 70 | high | fast and hot with the passives high |
| x_sf | sf | 1.8 | 27 | typical | slow NMOS, fast PMOS |
| x_fs | fs | 1.8 | 27 | typical | fast NMOS, slow PMOS |
| x_sf_hot | sf | 1.62 | 70 | typical | slow NMOS, fast PMOS at the lowest supply and 70 C |
| x_fs_hot | fs | 1.62 | 70 | typical | fast NMOS, slow PMOS at the lowest supply and 70 C |

## loop

| figure | ss_cold | x_ff_low | x_ss_rc_low | x_ff_rc_high | x_sf | x_fs |
|---|---|---|---|---|---|---|
| pm_deg | 77.8659, 71.896 | 79.3952, 71.5938 | 77.7511, 71.0214 | 79.9202, 72.3928 | 77.3953, 70.6781 | 79.8913, 72.0265 |
| fc_hz | 92555.3, 44865.8 | 90243.4, 47836.2 | 92545.6, 49662.9 | 93071.6, 43993.5 | 92916.2, 47022 | 96879.6, 48271.6 |
| settle_pct | 0.000257664, 0.00184874 | 8.53068E-05, 0.00237494 | 0.000171776, 0.00123464 | 0.000127958, 0.00280313 | 0.00334216, 0.000772981 | 0.00021418, 0.0017597 |

## pedestal

| figure | ss_cold | x_ff_low | x_ss_rc_low | x_ff_rc_high | x_sf | x_fs |
|---|---|---|---|---|---|---|
| level_m | -0.512381 | -0.508997 | -0.512534 | -0.509268 | -0.511367 | -0.511205 |
| level_z | -0.013051 | -0.00972031 | -0.0130949 | -0.0103111 | -0.0117976 | -0.0116064 |
| level_p | 0.479987 | 0.484799 | 0.479893 | 0.484373 | 0.482336 | 0.482404 |
| pct | 0.0313143, 0.011071, 0.0165 | 0.0212286, 0.011711, 0.00293333 | 0.0288286, 0.014054, 0.013 | 0.0360286, 0.0310313, 0.0145667 | 0.0267143, 0.014763, 0.00736667 | 0.0216286, 0.00718875, 0.00103333 |

## taps

| figure | ss_cold | x_ff_low | x_ss_rc_low | x_ff_rc_high | x_sf | x_fs |
|---|---|---|---|---|---|---|
| up1_pct | 0.01327 | 0.04973 | 0.01327 | 0.09936 | 0.04515 | 0.06691 |
| dn1_pct | 0.006577 | 0.08815 | 0.006577 | 0.1363 | 0.07469 | 0.1003 |
| y1_pct | 0.2388 | 0.25 | 0.2388 | 0.3071 | 0.3032 | 0.3386 |
| up2_pct | 0.05411 | 0.1239 | 0.05411 | 0.1687 | 0.1062 | 0.144 |
| dn2_pct | 0.088 | 0.1825 | 0.088 | 0.2285 | 0.158 | 0.1995 |
| y2_pct | 0.06046 | 0.1301 | 0.06046 | 0.1763 | 0.1146 | 0.1523 |
| up3_pct | 0.09 | 0.1185 | 0.09 | 0.1725 | 0.152 | 0.175 |
| dn3_pct | 0.01614 | 0.1126 | 0.01614 | 0.1666 | 0.1079 | 0.1306 |
| y3_pct | 0.0052 | 0.0298 | 0.0052 | 0.0316 | 0.0113 | 0.0281 |
| up4_pct | 0.2539 | 0.263 | 0.2539 | 0.3146 | 0.305 | 0.3522 |
| dn4_pct | 0.2714 | 0.2638 | 0.2714 | 0.3182 | 0.3231 | 0.3718 |
| y4_pct | 0.07236 | 0.02054 | 0.07236 | 0.07226 | 0.0064 | 0.01228 |
| up5_pct | 0.1674 | 0.177 | 0.1674 | 0.2321 | 0.2304 | 0.2706 |
| dn5_pct | 0.02048 | 0.1041 | 0.0209 | 0.1557 | 0.09776 | 0.1246 |
| worst_pct | 0.2714 | 0.2638 | 0.2714 | 0.3182 | 0.3231 | 0.3718 |

## bank_start

| figure | ss_cold | x_ff_low | x_ss_rc_low | x_ff_rc_high | x_sf | x_fs |
|---|---|---|---|---|---|---|
| vcm_v | 0.501973 | 0.388962 | 0.501996 | 0.391418 | 0.455245 | 0.474954 |
| vcn_v | 0.582436 | 0.494558 | 0.582436 | 0.49556 | 0.510299 | 0.573851 |
| vcm_drift_mv | 0.0226 | 0.0032 | 0.0035 | 0.0128 | 0.1814 | 0.0028 |
| settle_1mv_us | 365.629 | 275.735 | 310.296 | 305.375 | 491.542 | 279.814 |
| vcm_err_mv | 0.0921 | 0.0021 | 0.013 | 0.0105 | 0.9146 | 0.001 |
| vcn_err_mv | 0.0077 | 0.0172 | 0.007 | 0.0157 | 0.0091 | 0.0086 |
| tails_err_pct | 2.08699e-5 | 0 | 0 | 0 | 0 | 0.000271589 |

## cmp_dc

| figure | ss_cold | x_ff_low | x_ss_rc_low | x_ff_rc_high | x_sf | x_fs |
|---|---|---|---|---|---|---|
| supply_na | 103.607 | 109.803 | 103.607 | 113.236 | 104.337 | 106.107 |
| supply_iu | 2.59019 | 2.74507 | 2.59019 | 2.83091 | 2.60844 | 2.65269 |
| out_idle_v | 2.74826e-8 | 2.22926e-5 | 2.74826e-8 | 2.56757e-5 | 2.66689e-8 | 1.4072e-5 |
| trip_pos_na | 8.45165 | 8.53446 | 8.45165 | 8.70591 | 8.55926 | 8.60444 |
| trip_neg_na | -8.30689 | -8.30663 | -8.30689 | -8.3875 | -8.34025 | -8.35605 |
| hyst_pos_na | 0.570306 | 0.476956 | 0.570306 | 0.443167 | 0.519226 | 0.532175 |
| hyst_neg_na | 0.490619 | 0.413133 | 0.490619 | 0.395298 | 0.458417 | 0.452416 |
| out_edges | 4 | 4 | 4 | 4 | 4 | 4 |
| delay_us | 16.72 | 19.75 | 16.72 | 15.66 | 13.03 | 19.68 |

## ctrl_phases

| figure | ss_cold | x_ff_low | x_ss_rc_low | x_ff_rc_high | x_sf | x_fs | x_sf_hot | x_fs_hot |
|---|---|---|---|---|---|---|---|---|
| p1_high_us | 37.4999 | 37.5 | 37.4999 | 37.5 | 37.4999 | 37.5 | 37.4999 | 37.5 |
| p2_high_us | 37.4999 | 37.5 | 37.4999 | 37.4999 | 37.4999 | 37.5 | 37.4999 | 37.5 |
| dead_p1_p2_us | 12.5002 | 12.5001 | 12.5002 | 12.5001 | 12.5001 | 12.5001 | 12.5001 | 12.5 |
| dead_p2_p1_us | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 |
| p1_overlap_ns | 0.0671203 | 0.0326215 | 0.0671203 | 0.0385322 | 0.017095 | 0.0755223 | 0.0375738 | 0.085074 |
| p2_overlap_ns | -0.0535807 | 0.0268966 | -0.0535807 | 0.00161124 | 0.00707486 | -0.00912778 | -0.053715 | 0.0700927 |
| clk_to_p1_ns | 1.19911 | 0.758831 | 1.19911 | 0.575354 | 0.775596 | 0.742208 | 0.919788 | 0.918772 |
| clr_fall_us | 128.126 | 128.126 | 128.126 | 128.126 | 128.126 | 128.126 | 128.126 | 128.126 |
| start_edges | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| chout_to_p2_ns | -0.3 | -0.2 | -0.3 | -0.1 | -0.2 | -0.2 | -0.2 | -0.1 |
| chin_to_p2_ns | -0.2 | -0.1 | -0.2 | 0 | -0.1 | 0 | -0.2 | -0.1 |
| supply_na | 29.5767 | 33.7126 | 29.5767 | 44.3849 | 33.6218 | 32.9222 | 32.7776 | 32.6021 |
| ex1_to_chin_ns | -0.1 | 0 | -0.1 | 0 | 0 | 0 | -0.1 | -0.1 |
| ex2_to_chout_ns | 0.3 | 0.1 | 0.3 | 0.2 | 0.1 | 0.1 | 0.1 | 0.1 |
| phase_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| exch_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| start_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sync_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| enable_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## ir10k

| figure | x_sf_hot | x_fs_hot |
|---|---|---|
| err_pct | 2.952 | 2.405 |
| power_uw | 2.732 | 2.771 |
| cmp_peak | 5 | 0 |
| cmp_twin_high | 0 | 0 |
| idle_peak | 0.09513 | 0.09476 |
| idle_dc | 0.008819 | 0.004487 |
| idle_nyq | 7.224e-5 | 0.003107 |

## Rows missed at a crossing

- ir10k at x_fs_hot: row wake_on_pulse, missed on the schematic: 0 (at least 1) at x_fs_hot
