# Block benches at the crossings of the ranges (make crossings)

Written by scripts/crossings from build/crossings/ (schematic; ngspice, one run a bench and crossing,
each from the nodeset of a ramped settling run at that crossing). 'failed' marks a run that
stopped, erred or took its operating point from the transient fallback; its figures are listed.

## sisfeed_bias_tb

| crossing | run | ibout_ua | vcm_v | ib_supply_pct_per_v | t_start_us | ibout_end_ua |
|---|---|---|---|---|---|---|
| x_ss_cold_bcs | failed | 1.6e-08 | 0.06069 | 5.828e+10 | -1e+06 | 5.58 |
| x_ss_cold_3v6 | ok | 2.618 | 1.601 | 0.5693 | 11.2 | 2.618 |
| x_ff_hot_3v0_wcs | ok | 5.196 | 1.3 | 0.4048 | 8.637 | 5.196 |
| x_ff_cold_3v6_bcs | ok | 5.344 | 1.565 | 0.4858 | 5.77 | 5.344 |
| x_sf_hot_3v0 | ok | 7.462 | 1.419 | 0.3523 | 6.541 | 7.462 |
| x_fs_cold_3v6 | failed | 3.522 | 1.554 | 166.7 | 8.265 | 3.522 |

## sisfeed_in_tb

| crossing | run | idd_ua | vocm | knee_v | knee_neg_v | pm_cmfb_deg_high | overlap_min_ns | nonoverlap_min_ns |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_bcs | ok | 365.5 | 1.68 | 0.7627 | -0.7627 | 66.49 | 1.635 | 0.38 |
| x_ss_cold_3v6 | ok | 175.1 | 1.611 | 0.7226 | -0.7226 | 71.71 | 2.651 | 0.328 |
| x_ff_hot_3v0_wcs | ok | 333.1 | 1.306 | 0.6261 | -0.6261 | 67.96 | 2.269 | 0.376 |
| x_ff_cold_3v6_bcs | ok | 350.1 | 1.577 | 0.7117 | -0.7117 | 65.54 | 1.439 | 0.249 |
| x_sf_hot_3v0 | ok | 477 | 1.425 | 0.6842 | -0.6842 | 65.53 | 1.918 | 0.415 |
| x_fs_cold_3v6 | ok | 233.2 | 1.565 | 0.7025 | -0.7025 | 68.92 | 1.926 | 0.288 |

## sisfeed_int_tb

| crossing | run | a0_i2_db | fu_i2_hz | gt_over_gb_sum2 | clamp_i2_pos_v | outcm_chain_i3_v |
|---|---|---|---|---|---|---|
| x_ss_cold_bcs | failed | 93.62 | 7.596e+05 | 136.6 | 0.1816 | 1.517 |
| x_ss_cold_3v6 | ok | 95.14 | 5.177e+05 | 167.8 | 0.2029 | 1.51 |
| x_ff_hot_3v0_wcs | ok | 76.13 | 3.85e+05 | 109.5 | 0.1949 | 1.513 |
| x_ff_cold_3v6_bcs | ok | 94.7 | 9.93e+05 | 166.5 | 0.2122 | 1.51 |
| x_sf_hot_3v0 | ok | 85.06 | 4.855e+05 | 106.1 | 0.2034 | 1.517 |
| x_fs_cold_3v6 | ok | 94.85 | 6.982e+05 | 168.3 | 0.2058 | 1.509 |

## sisfeed_out_tb

| crossing | run | iq_ua | pm_diff_deg | pm_cmfb_deg | isource_p_ma | isink_p_ma |
|---|---|---|---|---|---|---|
| x_ss_cold_bcs | ok | 410.8 | 77.22 | 85.85 | 3.33 | 5.734 |
| x_ss_cold_3v6 | ok | 77.76 | 93.59 | 81.72 | 4.017 | 6.28 |
| x_ff_hot_3v0_wcs | ok | 195.2 | 90.84 | 84.83 | 3.374 | 5.172 |
| x_ff_cold_3v6_bcs | ok | 156.4 | 91.71 | 80.03 | 4.661 | 7.02 |
| x_sf_hot_3v0 | ok | 329.4 | 86.85 | 85.05 | 3.337 | 5.29 |
| x_fs_cold_3v6 | ok | 99.39 | 93.37 | 80.15 | 4.304 | 6.629 |

