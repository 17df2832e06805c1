# Block benches at the crossings

Written by tools/crossings.py (`make crossings`). Schematic simulations of each block bench in
benches/blocks/ at the crossings of the specification's ranges, outside CI. Process, supply,
temperature and passives of each crossing:

| Crossing | Transistors | AVDD | Temperature | Passives | DVDD | IBIAS |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V | 18 uA |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs | 1.32 V | 22 uA |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V | 22 uA |

## bias

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cmc_vcmb_mv | -0.1835 | 0.8634 | -0.3978 |
| gm1_ms | 1.928 | 1.858 | 1.88 |
| i_bias_ma | 0.1107 | 0.1387 | 0.1392 |
| i_cascode_ua | 227.8 | 295.7 | 294.5 |
| i_fold_ua | 389.9 | 498 | 499.2 |
| i_ota_ma | 0.7797 | 0.9959 | 0.9984 |
| i_tail_ua | 351.6 | 438.1 | 443 |
| i_total_ma | 0.9338 | 1.184 | 1.186 |
| i_trim_ma | 0.02758 | 0.03362 | 0.03367 |
| i_vcm_ma | 0.01583 | 0.01552 | 0.01525 |
| vcm_err_mv | -0.003541 | -0.003544 | -0.005107 |
| vds_sink_mv | 340.4 | 527.6 | 536.3 |
| vds_tail_mv | 514.5 | 619 | 871.6 |
| vsd_fold_mv | 385.2 | 529.1 | 530.8 |

## clkgen

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| Stack | 0 | 0 | 0 |
| avdd_current | 7.428e-05 | 9.343e-05 | 0.0001323 |
| cal_p1_max | 0.0001834 | 0.0003469 | 0.0003075 |
| cal_p1b_min | 3 | 3 | 3.6 |
| cal_p1e_min | 2.907 | 2.925 | 3.518 |
| cal_p2_max | 1.614e-05 | 9.588e-05 | 6.456e-05 |
| cal_p2b_min | 3 | 2.999 | 3.599 |
| cal_pr_after | 0.0002364 | 0.0003394 | 0.0003828 |
| cal_pr_before | 3.317e-10 | 7.655e-08 | 9.398e-08 |
| cal_pr_during | 3 | 3 | 3.6 |
| cal_prb_during | 8.011e-06 | 9.216e-06 | 9.802e-06 |
| delay_p1e | 1.132e-09 | 7.037e-10 | 6.854e-10 |
| delay_p2 | 2.674e-09 | 2.677e-09 | 2.381e-09 |
| delay_pre_pr | 1.331e-09 | 8.793e-10 | 8.195e-10 |
| fall_cm2b | 3.844e-10 | 4.87e-10 | 4.627e-10 |
| fall_p1 | 2.101e-10 | 2.377e-10 | 2.445e-10 |
| fall_p1e | 1.926e-10 | 2.296e-10 | 2.328e-10 |
| fall_p2 | 1.162e-10 | 1.241e-10 | 1.298e-10 |
| fall_p2b | 2.374e-10 | 2.626e-10 | 2.572e-10 |
| fall_pr | 2.189e-10 | 2.497e-10 | 2.457e-10 |
| gap_cm12 | 6.383e-10 | 7.758e-10 | 6.438e-10 |
| gap_cm12_cal | 6.258e-10 | 7.798e-10 | 6.447e-10 |
| gap_cm21 | 1.037e-09 | 1.325e-09 | 1.152e-09 |
| gap_cm21_cal | 9.776e-10 | 1.257e-09 | 1.087e-09 |
| gap_fall_p1_p2 | 8.653e-10 | 1.074e-09 | 9.095e-10 |
| gap_fall_p1_p2_edge | 6.995e-10 | 8.956e-10 | 7.263e-10 |
| gap_fall_p1_p2b | 8.31e-10 | 1.037e-09 | 8.839e-10 |
| gap_fall_p1e_p2 | 1.543e-09 | 1.974e-09 | 1.696e-09 |
| gap_fall_pr_p2 | 7.72e-10 | 1.005e-09 | 8.63e-10 |
| gap_rise_p2_p1 | 1.274e-09 | 1.526e-09 | 1.31e-09 |
| gap_rise_p2_p1e | 8.187e-10 | 1.097e-09 | 9.396e-10 |
| gap_rise_p2_p1e_edge | 6.78e-10 | 9.563e-10 | 7.97e-10 |
| gap_rise_p2b_p1e | 8.45e-10 | 1.128e-09 | 9.648e-10 |
| p1e_to_p1 | 6.773e-10 | 8.995e-10 | 7.864e-10 |
| rise_cm2 | 1.802e-10 | 1.787e-10 | 1.755e-10 |
| rise_p1 | 2.732e-10 | 2.411e-10 | 2.412e-10 |
| rise_p1b | 2.092e-10 | 1.798e-10 | 1.816e-10 |
| rise_p1e | 2.133e-10 | 1.841e-10 | 1.81e-10 |
| rise_p2 | 1.679e-10 | 1.51e-10 | 1.504e-10 |
| skew_fall_p1b | 2.951e-11 | 2.341e-11 | 1.279e-11 |
| skew_fall_p2b | -3.432e-11 | -3.717e-11 | -2.554e-11 |
| skew_fall_prb | 2.6e-11 | 2.088e-11 | 1.221e-11 |

## cmfb

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cm_err10_mv | 2.536 | 3.661 | 3.751 |
| cm_err10_neg_mv | -0.7317 | 0.4581 | -0.9295 |
| cm_err10_pos_mv | 2.536 | 3.661 | 3.751 |
| cm_err20_neg_mv | 0.9468 | 2.076 | 1.451 |
| cm_err20_pos_mv | 0.9594 | 2.088 | 1.499 |
| cm_start_neg_mv | -700.6 | -689.6 | -702.8 |
| cm_start_pos_mv | 697 | 707.2 | 695.7 |
| err10_neg | -0.0007317 | 0.0004581 | -0.0009295 |
| err10_pos | 0.002536 | 0.003661 | 0.003751 |
| err20_neg | 0.0009468 | 0.002076 | 0.001451 |
| err20_pos | 0.0009594 | 0.002088 | 0.001499 |
| start_neg | -0.7006 | -0.6896 | -0.7028 |
| start_pos | 0.697 | 0.7072 | 0.6957 |

## latch

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cmp_minus_1mv | 2.457e-09 | 1.596e-07 | 1.526e-07 |
| cmp_plus_1mv | 1.08 | 1.32 | 1.32 |
| delay_clk_cmp_rise | 9.527e-10 | 8.577e-10 | 8.044e-10 |
| delay_clk_qp_fall | 5.974e-10 | 6.731e-10 | 6.171e-10 |
| delay_clk_qp_rise | 5.304e-10 | 5.987e-10 | 5.525e-10 |
| kick_eval_diff | 5.98e-18 | 6.56e-18 | 4.9e-18 |
| kick_eval_n | 1.02e-14 | 1.215e-14 | 1.283e-14 |
| kick_eval_p | 1.021e-14 | 1.215e-14 | 1.284e-14 |
| kick_reset_diff | -6.42e-18 | -3.84e-18 | -6.8e-19 |
| kick_reset_n | -1.013e-14 | -1.206e-14 | -1.272e-14 |
| kick_reset_p | -1.014e-14 | -1.206e-14 | -1.272e-14 |
| offset_mv | 0.002441 | 0.002441 | 0.002441 |
| qp_at_minus_40mv | 7.818e-12 | 2.146e-06 | 1.941e-07 |
| qp_at_plus_40mv | 3 | 3 | 3.6 |
| qp_end | 3 | 3 | 3.6 |
| qp_minus_1mv | 3.931e-07 | 9.691e-07 | 8.944e-07 |
| qp_plus_1mv | 3 | 3 | 3.6 |
| qp_plus_1mv_again | 3 | 3 | 3.6 |

## levelshift

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| Stack | 0 | 0 | 0 |
| avdd_current_high | 1.769e-14 | 5.236e-10 | 6.978e-10 |
| avdd_current_low | 1.79e-14 | 5.078e-10 | 6.777e-10 |
| down_buf_rise_delay | 6.195e-10 | 3.525e-10 | 3.477e-10 |
| down_fall_delay | 1.863e-10 | 1.864e-10 | 1.555e-10 |
| down_high | 1.08 | 1.32 | 1.32 |
| down_low | 2.457e-09 | 1.596e-07 | 1.526e-07 |
| down_rise_delay | 4.6e-10 | 3.039e-10 | 2.99e-10 |
| up_fall_delay | 5.42e-10 | 2.633e-10 | 2.696e-10 |
| up_high | 3 | 3 | 3.6 |
| up_low | 8.59e-13 | 6.247e-09 | 8.17e-09 |
| up_rise_delay | 9.799e-10 | 4.922e-10 | 4.713e-10 |
| upb_fall_delay | 6.188e-10 | 2.383e-10 | 2.536e-10 |
| upb_high | 3 | 3 | 3.6 |
| upb_low | 8.674e-13 | 6.247e-09 | 8.17e-09 |
| upb_rise_delay | 8.584e-10 | 4.964e-10 | 4.685e-10 |

## ota

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| a0_mid_db | 76.03 | 76.59 | 78.07 |
| a0_min_db | 74.8 | 71.73 | 76.6 |
| a0_neg_db | 74.8 | 71.73 | 76.6 |
| a0_pos_db | 74.8 | 71.73 | 76.6 |
| iavdd_ma | 0.9338 | 1.184 | 1.186 |
| ivdd_mid | -0.0009338 | -0.001184 | -0.001186 |
| ocm_err_mv | -0.183 | 0.864 | -0.398 |
| ocm_mid | 1.5 | 1.501 | 1.8 |
| vcm_mid | 1.5 | 1.5 | 1.8 |
| vin_coarse | 0.0003404 | 0.0004246 | 0.0004202 |
| vin_mid_hi | 0.0003444 | 0.0004283 | 0.0004234 |
| vin_mid_lo | 0.0003365 | 0.0004209 | 0.0004171 |
| vin_neg_hi | 0.0001804 | 0.0002581 | 0.0002928 |
| vin_neg_lo | 0.0001713 | 0.0002451 | 0.0002854 |
| vin_off_mv | 0.3404 | 0.4246 | 0.4202 |
| vin_pos_hi | 0.0005095 | 0.0006041 | 0.0005551 |
| vin_pos_lo | 0.0005004 | 0.0005912 | 0.0005477 |

## sampler_ron

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| ron_1v15 | 74.42 | 104.3 | 88.43 |
| ron_1v65 | 77.99 | 108.8 | 91.21 |
| ron_2v15 | 81.71 | 113.3 | 93.93 |
| ron_max_ohm | 81.71 | 113.3 | 93.93 |
| vgs_1v15 | 2.596 | 2.555 | 3.142 |
| vgs_2v15 | 2.577 | 2.536 | 3.124 |

## stability

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| a0_db | 72.8 | 72.61 | 74.77 |
| cm_a0_db | 51.49 | 51.9 | 54.42 |
| cm_ph_ugf | -91.18 | -90.99 | -91.45 |
| cm_pm_deg | 88.82 | 89.01 | 88.55 |
| cm_ugf | 3.396e+07 | 3.302e+07 | 3.235e+07 |
| cm_ugf_mhz | 33.96 | 33.02 | 32.35 |
| cmc_end | 0.9492 | 0.8319 | 0.8292 |
| hold_noise_v2 | 1.801e-08 | 2.767e-08 | 2.164e-08 |
| noise_1pf_v2 | 2.366e-08 | 3.633e-08 | 2.857e-08 |
| ocm_hold_mv | 15.16 | 11.48 | 7.869 |
| op_err_mv | 0.06725 | 0.3779 | 0.1325 |
| outn_end | 1.515 | 1.512 | 1.808 |
| outp_end | 1.515 | 1.511 | 1.808 |
| ph_ugf | -106.8 | -106.7 | -105 |
| pm_deg | 73.23 | 73.32 | 75 |
| ugf | 1.495e+08 | 1.419e+08 | 1.294e+08 |
| ugf_mhz | 149.5 | 141.9 | 129.4 |
| xn_end | 1.369 | 1.362 | 1.926 |
| xp_end | 1.369 | 1.361 | 1.926 |

## switches

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| diff_end | 9.168e-13 | -1.293e-11 | -1.027e-11 |
| diff_start | 1.06 | 1.074 | 1.068 |
| reset_time_1mv | 2.822e-09 | 2.762e-09 | 2.482e-09 |
| ron_flip_max | 221.4 | 164.4 | 114.7 |
| ron_flip_min | 82.24 | 111.8 | 84.62 |
| ron_p1e_vcm | 249 | 278.7 | 205.1 |
| ron_reset_max | 1291 | 964.9 | 670.4 |

## trim

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cal_half_step_mv | 0.2319 | 0.2808 | 0.2779 |
| cal_half_step_ratio | 0.5151 | 0.4929 | 0.4928 |
| trim_span_neg_mv | -14.3 | -18.09 | -17.9 |
| trim_span_pos_mv | 14.07 | 17.81 | 17.62 |
| trim_step_max | 1.002 | 1.002 | 1.002 |
| trim_step_min | 0.9974 | 0.9978 | 0.9981 |
| trim_step_mv | 0.4502 | 0.5698 | 0.5639 |
