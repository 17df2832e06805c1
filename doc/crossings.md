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
| cmc_vcmb_mv | -0.1836 | 0.8633 | -0.3978 |
| gm1_ms | 1.928 | 1.858 | 1.88 |
| i_bias_ma | 0.1107 | 0.1387 | 0.1392 |
| i_cascode_ua | 227.8 | 295.7 | 294.5 |
| i_fold_ua | 389.9 | 498 | 499.2 |
| i_ota_ma | 0.7797 | 0.9959 | 0.9984 |
| i_tail_ua | 351.6 | 438.1 | 443 |
| i_total_ma | 0.9226 | 1.174 | 1.18 |
| i_trim_ma | 0.02758 | 0.03362 | 0.03367 |
| i_vcm_ma | 0.004591 | 0.005399 | 0.009155 |
| vcm_err_mv | -2.052e-08 | 1.589e-07 | 5.842e-08 |
| vds_sink_mv | 340.4 | 527.6 | 536.3 |
| vds_tail_mv | 514.5 | 619 | 871.6 |
| vsd_fold_mv | 385.2 | 529.1 | 530.8 |

## boot_drv_drive

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| drive_first_v | 2.514 | 2.466 | 3.047 |
| drive_last_v | 2.477 | 2.426 | 3.006 |
| drive_min_v | 2.477 | 2.426 | 3.006 |

## boot_drv_dummy_drive

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| drive_first_v | 2.423 | 2.369 | 2.943 |
| drive_last_v | 2.38 | 2.323 | 2.897 |
| drive_min_v | 2.38 | 2.323 | 2.897 |

## clkgen

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| Stack | 0 | 0 | 0 |
| avdd_current | 6.75e-05 | 7.743e-05 | 0.0001082 |
| cal_end_margin | 2.896e-09 | 3.757e-09 | 3.038e-09 |
| cal_end_p1e_min | 2.879 | 2.899 | 3.489 |
| cal_p1_max | 5.724e-05 | 0.0001555 | 0.0001321 |
| cal_p1b_min | 3 | 3 | 3.6 |
| cal_p1e_min | 2.879 | 2.899 | 3.489 |
| cal_p2_max | 1.427e-05 | 9.996e-05 | 6.971e-05 |
| cal_p2b_min | 3 | 2.999 | 3.599 |
| cal_pr_after | 5.134e-05 | 7.3e-05 | 8.272e-05 |
| cal_pr_before | 3.864e-10 | 7.674e-08 | 9.412e-08 |
| cal_pr_during | 3 | 3 | 3.6 |
| cal_prb_during | 1.558e-06 | 2.442e-06 | 2.226e-06 |
| delay_p1e | 1.09e-09 | 6.576e-10 | 6.432e-10 |
| delay_p2 | 2.747e-09 | 2.549e-09 | 2.307e-09 |
| delay_pre_pr | 1.361e-09 | 8.893e-10 | 8.332e-10 |
| fall_cm2b | 3.844e-10 | 4.871e-10 | 4.629e-10 |
| fall_p1 | 5.843e-10 | 6.131e-10 | 6.659e-10 |
| fall_p1e | 1.057e-10 | 1.236e-10 | 1.266e-10 |
| fall_p2 | 1.154e-10 | 1.229e-10 | 1.288e-10 |
| fall_p2b | 2.237e-10 | 2.294e-10 | 2.239e-10 |
| fall_pr | 2.216e-10 | 2.469e-10 | 2.452e-10 |
| gap_cm12 | 6.302e-10 | 7.82e-10 | 6.487e-10 |
| gap_cm12_cal | 6.246e-10 | 7.903e-10 | 6.54e-10 |
| gap_cm21 | 1.034e-09 | 1.321e-09 | 1.149e-09 |
| gap_cm21_cal | 9.634e-10 | 1.242e-09 | 1.073e-09 |
| gap_fall_p1_p2 | 6.265e-10 | 7.922e-10 | 6.287e-10 |
| gap_fall_p1_p2_edge | 2.413e-10 | 3.736e-10 | 1.8e-10 |
| gap_fall_p1_p2b | 5.919e-10 | 7.546e-10 | 6.025e-10 |
| gap_fall_p1e_p2 | 1.657e-09 | 1.891e-09 | 1.664e-09 |
| gap_fall_pr_p2 | 7.113e-10 | 8.875e-10 | 7.74e-10 |
| gap_rise_p2_p1 | 1.535e-09 | 1.733e-09 | 1.522e-09 |
| gap_rise_p2_p1e | 8.024e-10 | 1.077e-09 | 9.219e-10 |
| gap_rise_p2_p1e_edge | 6.715e-10 | 9.45e-10 | 7.871e-10 |
| gap_rise_p2b_p1e | 8.307e-10 | 1.11e-09 | 9.487e-10 |
| p1e_to_p1 | 1.03e-09 | 1.099e-09 | 1.035e-09 |
| rise_cm2 | 1.805e-10 | 1.784e-10 | 1.754e-10 |
| rise_p1 | 8.729e-10 | 7.242e-10 | 7.426e-10 |
| rise_p1b | 7.069e-10 | 5.859e-10 | 6.006e-10 |
| rise_p1e | 1.864e-10 | 1.615e-10 | 1.615e-10 |
| rise_p2 | 1.672e-10 | 1.48e-10 | 1.476e-10 |
| skew_fall_p1b | 1.107e-11 | -2.486e-11 | -4.761e-11 |
| skew_fall_p2b | -3.462e-11 | -3.756e-11 | -2.615e-11 |
| skew_fall_prb | 2.625e-11 | 2.139e-11 | 1.245e-11 |

## cmfb

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cm_err10_mv | 2.364 | 3.558 | 2.846 |
| cm_err10_neg_mv | -0.4795 | 0.519 | 0.03642 |
| cm_err10_pos_mv | 2.364 | 3.558 | 2.846 |
| cm_err20_neg_mv | 0.985 | 2.077 | 1.475 |
| cm_err20_pos_mv | 0.9933 | 2.088 | 1.484 |
| cm_start_neg_mv | -700.6 | -689.6 | -702.8 |
| cm_start_pos_mv | 697 | 707.2 | 695.7 |
| err10_neg | -0.0004795 | 0.000519 | 3.642e-05 |
| err10_pos | 0.002364 | 0.003558 | 0.002846 |
| err20_neg | 0.000985 | 0.002077 | 0.001475 |
| err20_pos | 0.0009933 | 0.002088 | 0.001484 |
| start_neg | -0.7006 | -0.6896 | -0.7028 |
| start_pos | 0.697 | 0.7072 | 0.6957 |

## latch

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cmp_minus_1mv | 2.457e-09 | 1.596e-07 | 1.526e-07 |
| cmp_plus_1mv | 1.08 | 1.32 | 1.32 |
| delay_clk_cmp_rise | 9.526e-10 | 8.576e-10 | 8.045e-10 |
| delay_clk_qp_fall | 5.973e-10 | 6.731e-10 | 6.172e-10 |
| delay_clk_qp_rise | 5.304e-10 | 5.987e-10 | 5.526e-10 |
| kick_eval_diff | 6.33e-18 | 6.81e-18 | 4.46e-18 |
| kick_eval_n | 1.02e-14 | 1.215e-14 | 1.284e-14 |
| kick_eval_p | 1.021e-14 | 1.215e-14 | 1.284e-14 |
| kick_reset_diff | -6.22e-18 | -4.49e-18 | 5.4e-19 |
| kick_reset_n | -1.013e-14 | -1.206e-14 | -1.273e-14 |
| kick_reset_p | -1.014e-14 | -1.206e-14 | -1.273e-14 |
| offset_mv | 0.002441 | 0.002441 | 0.002441 |
| qp_at_minus_40mv | 7.818e-12 | 2.147e-06 | 1.941e-07 |
| qp_at_plus_40mv | 3 | 3 | 3.6 |
| qp_end | 3 | 3 | 3.6 |
| qp_minus_1mv | 3.932e-07 | 9.693e-07 | 8.946e-07 |
| qp_plus_1mv | 3 | 3 | 3.6 |
| qp_plus_1mv_again | 3 | 3 | 3.6 |

## levelshift

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| Stack | 0 | 0 | 0 |
| avdd_current_high | 1.769e-14 | 5.236e-10 | 6.978e-10 |
| avdd_current_low | 2.401e-14 | 5.078e-10 | 6.777e-10 |
| down_buf_rise_delay | 6.195e-10 | 3.525e-10 | 3.477e-10 |
| down_fall_delay | 1.863e-10 | 1.863e-10 | 1.557e-10 |
| down_high | 1.08 | 1.32 | 1.32 |
| down_low | 2.457e-09 | 1.596e-07 | 1.526e-07 |
| down_rise_delay | 4.6e-10 | 3.039e-10 | 2.99e-10 |
| up_fall_delay | 5.654e-10 | 2.745e-10 | 2.825e-10 |
| up_high | 3 | 3 | 3.6 |
| up_low | 1.053e-12 | 6.247e-09 | 8.17e-09 |
| up_max | 3.13 | 3.122 | 3.71 |
| up_min | -0.3229 | -0.2924 | -0.2937 |
| up_rise_delay | 1.009e-09 | 5.014e-10 | 4.842e-10 |
| upb_fall_delay | 6.373e-10 | 2.426e-10 | 2.609e-10 |
| upb_high | 3 | 3 | 3.6 |
| upb_low | 8.674e-13 | 6.247e-09 | 8.17e-09 |
| upb_max | 3.073 | 3.081 | 3.671 |
| upb_min | -0.1476 | -0.07591 | -0.07193 |
| upb_rise_delay | 8.949e-10 | 5.252e-10 | 5.044e-10 |

## ota

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| a0_mid_db | 76.03 | 76.59 | 78.07 |
| a0_min_db | 74.8 | 71.73 | 76.6 |
| a0_neg_db | 74.8 | 71.73 | 76.6 |
| a0_pos_db | 74.8 | 71.73 | 76.6 |
| iavdd_ma | 0.9226 | 1.174 | 1.18 |
| ivdd_mid | -0.0009226 | -0.001174 | -0.00118 |
| ocm_err_mv | -0.184 | 0.863 | -0.398 |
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

## ota_cap

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| a0_db | 75.93 | 76.56 | 78.07 |
| c_vin_ff | 57.97 | 60.91 | 56.22 |
| c_vip_ff | 57.97 | 60.91 | 56.22 |
| dc_input_ff | 0.0008149 | 0.001235 | 0.001079 |
| ocm_err_mv | 0.7823 | 1.71 | -0.8979 |
| vod_mv | -0.3423 | -0.4269 | -0.4189 |
| x_common_v | 1.361 | 1.364 | 1.93 |

## sampler_ron

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| ron_1v15 | 73.86 | 103.5 | 87.98 |
| ron_1v65 | 77.23 | 107.6 | 90.63 |
| ron_2v15 | 80.7 | 111.8 | 93.2 |
| ron_max_ohm | 80.7 | 111.8 | 93.2 |
| t_high | 4.607e-06 | 4.607e-06 | 4.607e-06 |
| t_low | 1.036e-06 | 1.036e-06 | 1.036e-06 |
| vgs_1v15 | 2.62 | 2.579 | 3.165 |
| vgs_2v15 | 2.611 | 2.568 | 3.156 |

## stability

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| a0_db | 72.8 | 72.61 | 74.77 |
| cm_a0_db | 51.49 | 51.9 | 54.42 |
| cm_ph_ugf | -91.18 | -90.99 | -91.45 |
| cm_pm_deg | 88.82 | 89.01 | 88.55 |
| cm_ugf | 3.397e+07 | 3.302e+07 | 3.234e+07 |
| cm_ugf_mhz | 33.97 | 33.02 | 32.34 |
| cmc_end | 0.9492 | 0.8319 | 0.8292 |
| hold_noise_v2 | 1.801e-08 | 2.767e-08 | 2.164e-08 |
| noise_1pf_v2 | 2.366e-08 | 3.633e-08 | 2.857e-08 |
| ocm_hold_mv | 14.15 | 11.4 | 9.121 |
| op_err_mv | 0.0685 | 0.3776 | 0.1386 |
| outn_end | 1.514 | 1.512 | 1.809 |
| outp_end | 1.514 | 1.511 | 1.809 |
| ph_ugf | -106.8 | -106.7 | -105 |
| pm_deg | 73.23 | 73.32 | 74.99 |
| ugf | 1.495e+08 | 1.419e+08 | 1.294e+08 |
| ugf_mhz | 149.5 | 141.9 | 129.4 |
| xn_end | 1.367 | 1.362 | 1.928 |
| xp_end | 1.367 | 1.361 | 1.927 |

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

## trim_cap

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| cap_foldn_ff | 43.1 | 43.37 | 44.4 |
| cap_foldp_ff | 51.23 | 51.61 | 53.86 |
| cap_max_ff | 51.23 | 51.61 | 53.86 |

## trim_step

| Figure | ss_cold_bcs | ff_hot_3v0 | ff_hot_wcs |
|---|---|---|---|
| run | ran | ran | ran |
| lsb_na | 457.5 | 544.9 | 545 |
| step_err_lsb | 0.001376 | 0.00167 | 0.001341 |
