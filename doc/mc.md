# Mismatch set

We ran `make mc` (30 fixed-seed samples, seed 1, `runs/mc.toml`) at commit 6798d00, with
every block on its schematic: the integrator core was not drawn yet. Each bench ran at
typical and at the corner where its rows were tightest in the whole run before it. The
sampled code-map and Z-node rows of `signoff/abalune.toml` ran with 30 samples too.

## Reading

- One miss: typ_f2 (the sampled row, since renamed typ_f2_mc) at 2.362 MHz in sample
  10029 against 2.375 MHz. That sample is the
  slowest of the set at every code (f8 4.824 MHz, typ_fc 4.833 MHz). The sigma of f2 at
  typical is 2.2%, so the 5% window holds about 2.3 sigma and a set of 30 can lose a
  sample. The cause is the conveyors' output mirrors and loops
  (`failures/code-map-mismatch.md`). CI's rows use 20 samples with signoff's own seed and
  all hold.
- Every other row holds over its samples. The integrator phase stays within 0.86 deg,
  G0 at least 35.5 dB, Q 1.88 to 2.25, HD3 at most -50.0 dBc and the Z-node ratio at
  least 1.32.
- DC levels at typical, code 8: BP sits 2 mV above VREF (sigma 3.5 mV), LP 9 mV above
  (sigma 4.7 mV) and VOUT 777 mV above (sigma 3.7 mV).

## Output

The rest of this page is the output of `scripts/mc.py --summary-only` on that run, pasted
as it was printed.

Mismatch set: 30 samples, seed 1

| Where | Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|---|
| tune ff_cold | f18_mhz | 9.4485 | 9.4313 | 0.103 | 9.1916 | 9.624 | 30 |
| tune ff_cold | f1_mhz | 2.1314 | 2.122 | 0.0611 | 1.979 | 2.2435 | 30 |
| tune ff_cold | f2_mhz | 3.1549 | 3.1438 | 0.0716 | 2.9772 | 3.278 | 30 |
| tune ff_cold | f31_mhz | 12.581 | 12.561 | 0.109 | 12.304 | 12.772 | 30 |
| tune ff_cold | f8_mhz | 6.1931 | 6.1787 | 0.0878 | 5.9719 | 6.3503 | 30 |
| tune ff_cold | q8 | 2.1384 | 2.1406 | 0.0443 | 2.0622 | 2.2439 | 30 |
| tune ss_hot | f18_mhz | 5.8979 | 5.8897 | 0.0531 | 5.7664 | 5.997 | 30 |
| tune ss_hot | f1_mhz | 1.2258 | 1.2211 | 0.0303 | 1.1504 | 1.2826 | 30 |
| tune ss_hot | f2_mhz | 1.8766 | 1.8709 | 0.0368 | 1.7854 | 1.9412 | 30 |
| tune ss_hot | f31_mhz | 7.7466 | 7.7391 | 0.0541 | 7.6142 | 7.8574 | 30 |
| tune ss_hot | f8_mhz | 3.8336 | 3.8262 | 0.0461 | 3.7178 | 3.9169 | 30 |
| tune ss_hot | q8 | 1.9374 | 1.9388 | 0.0298 | 1.8836 | 2.0042 | 30 |
| tune tt | f18_mhz | 7.6617 | 7.649 | 0.0783 | 7.4665 | 7.7989 | 30 |
| tune tt | f1_mhz | 1.6622 | 1.6551 | 0.0458 | 1.5483 | 1.7469 | 30 |
| tune tt | f2_mhz | 2.4973 | 2.4889 | 0.0544 | 2.3625 | 2.5916 | 30 |
| tune tt | f31_mhz | 10.196 | 10.182 | 0.0826 | 9.9879 | 10.346 | 30 |
| tune tt | f8_mhz | 4.9934 | 4.9823 | 0.0672 | 4.824 | 5.1145 | 30 |
| tune tt | q8 | 2.0232 | 2.025 | 0.0369 | 1.9582 | 2.1089 | 30 |
| integ ff_hot_code_18 | band_hi_mhz | 29.908 | 29.987 | 0.916 | 28.231 | 31.915 | 30 |
| integ ff_hot_code_18 | band_lo_mhz | 0.93341 | 0.9347 | 0.0127 | 0.90674 | 0.95767 | 30 |
| integ ff_hot_code_18 | fu_mhz | 7.6903 | 7.6989 | 0.0852 | 7.5346 | 7.9077 | 30 |
| integ ff_hot_code_18 | g0_db | 38.738 | 38.736 | 0.128 | 38.514 | 39.013 | 30 |
| integ ff_hot_code_18 | phase_deg | -90.793 | -90.792 | 0.0391 | -90.855 | -90.717 | 30 |
| integ ff_hot_code_18 | phase_err_deg | 0.793 | 0.79191 | 0.0391 | 0.71706 | 0.85469 | 30 |
| integ ff_hot_code_2 | band_hi_mhz | 10.768 | 10.862 | 0.526 | 9.7126 | 11.989 | 30 |
| integ ff_hot_code_2 | band_lo_mhz | 0.30897 | 0.30958 | 0.00609 | 0.29449 | 0.32108 | 30 |
| integ ff_hot_code_2 | fu_mhz | 2.4174 | 2.4231 | 0.0583 | 2.3049 | 2.5504 | 30 |
| integ ff_hot_code_2 | g0_db | 39.286 | 39.29 | 0.239 | 38.829 | 39.818 | 30 |
| integ ff_hot_code_2 | phase_deg | -90.574 | -90.568 | 0.0498 | -90.663 | -90.47 | 30 |
| integ ff_hot_code_2 | phase_err_deg | 0.57364 | 0.56837 | 0.0497 | 0.47034 | 0.66285 | 30 |
| integ ff_hot_code_8 | band_hi_mhz | 20.599 | 20.695 | 0.747 | 19.232 | 22.183 | 30 |
| integ ff_hot_code_8 | band_lo_mhz | 0.62091 | 0.6217 | 0.00957 | 0.60106 | 0.63883 | 30 |
| integ ff_hot_code_8 | fu_mhz | 4.9652 | 4.9726 | 0.0741 | 4.826 | 5.1496 | 30 |
| integ ff_hot_code_8 | g0_db | 39.145 | 39.148 | 0.167 | 38.836 | 39.486 | 30 |
| integ ff_hot_code_8 | phase_deg | -90.677 | -90.675 | 0.0421 | -90.749 | -90.593 | 30 |
| integ ff_hot_code_8 | phase_err_deg | 0.67746 | 0.67497 | 0.0421 | 0.59287 | 0.74881 | 30 |
| integ ss_cold_code_18 | band_hi_mhz | 89.383 | 89.646 | 2.84 | 83.696 | 95.328 | 30 |
| integ ss_cold_code_18 | band_lo_mhz | 1.2474 | 1.2487 | 0.014 | 1.2144 | 1.2743 | 30 |
| integ ss_cold_code_18 | fu_mhz | 6.8006 | 6.8089 | 0.0851 | 6.6431 | 7.0159 | 30 |
| integ ss_cold_code_18 | g0_db | 35.664 | 35.666 | 0.12 | 35.455 | 35.916 | 30 |
| integ ss_cold_code_18 | phase_deg | -89.306 | -89.303 | 0.0374 | -89.366 | -89.233 | 30 |
| integ ss_cold_code_18 | phase_err_deg | 0.69422 | 0.69657 | 0.0374 | 0.63414 | 0.76742 | 30 |
| integ ss_cold_code_2 | band_hi_mhz | 30.391 | 30.688 | 1.8 | 26.078 | 34.472 | 30 |
| integ ss_cold_code_2 | band_lo_mhz | 0.34535 | 0.34611 | 0.00702 | 0.32846 | 0.36041 | 30 |
| integ ss_cold_code_2 | fu_mhz | 2.1657 | 2.1715 | 0.0599 | 2.0502 | 2.301 | 30 |
| integ ss_cold_code_2 | g0_db | 37.619 | 37.626 | 0.258 | 37.155 | 38.223 | 30 |
| integ ss_cold_code_2 | phase_deg | -89.458 | -89.45 | 0.0487 | -89.544 | -89.357 | 30 |
| integ ss_cold_code_2 | phase_err_deg | 0.54197 | 0.55002 | 0.0487 | 0.45586 | 0.64273 | 30 |
| integ ss_cold_code_8 | band_hi_mhz | 59.793 | 60.076 | 2.32 | 54.729 | 64.517 | 30 |
| integ ss_cold_code_8 | band_lo_mhz | 0.75141 | 0.75232 | 0.0105 | 0.72768 | 0.77389 | 30 |
| integ ss_cold_code_8 | fu_mhz | 4.4026 | 4.4099 | 0.0748 | 4.2611 | 4.5868 | 30 |
| integ ss_cold_code_8 | g0_db | 36.766 | 36.771 | 0.166 | 36.467 | 37.141 | 30 |
| integ ss_cold_code_8 | phase_deg | -89.361 | -89.357 | 0.041 | -89.43 | -89.278 | 30 |
| integ ss_cold_code_8 | phase_err_deg | 0.63883 | 0.64317 | 0.041 | 0.57002 | 0.72148 | 30 |
| integ tt_code_18 | band_hi_mhz | 53.095 | 53.323 | 2.33 | 48.967 | 58.119 | 30 |
| integ tt_code_18 | band_lo_mhz | 1.109 | 1.1103 | 0.0136 | 1.0784 | 1.1345 | 30 |
| integ tt_code_18 | fu_mhz | 7.4457 | 7.4548 | 0.0907 | 7.2786 | 7.6749 | 30 |
| integ tt_code_18 | g0_db | 37.222 | 37.223 | 0.124 | 37.001 | 37.465 | 30 |
| integ tt_code_18 | phase_deg | -90.016 | -90.015 | 0.0384 | -90.078 | -89.947 | 30 |
| integ tt_code_18 | phase_err_deg | 0.016414 | 0.034404 | 0.0216 | 0.0024343 | 0.077557 | 30 |
| integ tt_code_2 | band_hi_mhz | 17.347 | 17.577 | 1.21 | 14.886 | 20.303 | 30 |
| integ tt_code_2 | band_lo_mhz | 0.33878 | 0.33947 | 0.00686 | 0.32229 | 0.35313 | 30 |
| integ tt_code_2 | fu_mhz | 2.3632 | 2.3693 | 0.0628 | 2.2422 | 2.5055 | 30 |
| integ tt_code_2 | g0_db | 38.408 | 38.414 | 0.254 | 37.937 | 38.991 | 30 |
| integ tt_code_2 | phase_deg | -90.026 | -90.019 | 0.0488 | -90.114 | -89.935 | 30 |
| integ tt_code_2 | phase_err_deg | 0.025835 | 0.042883 | 0.0293 | 0.004934 | 0.11387 | 30 |
| integ tt_code_8 | band_hi_mhz | 35.348 | 35.6 | 1.82 | 31.888 | 39.206 | 30 |
| integ tt_code_8 | band_lo_mhz | 0.70587 | 0.70674 | 0.0103 | 0.68321 | 0.72683 | 30 |
| integ tt_code_8 | fu_mhz | 4.8128 | 4.8206 | 0.079 | 4.664 | 5.0076 | 30 |
| integ tt_code_8 | g0_db | 37.914 | 37.918 | 0.168 | 37.604 | 38.279 | 30 |
| integ tt_code_8 | phase_deg | -89.997 | -89.993 | 0.0416 | -90.067 | -89.921 | 30 |
| integ tt_code_8 | phase_err_deg | 0.0032559 | 0.03351 | 0.0248 | 0.002577 | 0.078497 | 30 |
| znode ff_cold | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ff_cold | ratio_min | - | 1.5756 | 0.0257 | 1.5194 | 1.6321 | 30 |
| znode ff_cold | ratio_node | - | 0.033333 | 0.183 | 0 | 1 | 30 |
| znode ff_cold | reflect_pct | - | 0.69155 | 0.0205 | 0.6451 | 0.72137 | 30 |
| znode ff_hot | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ff_hot | ratio_min | - | 1.36 | 0.0187 | 1.3163 | 1.4015 | 30 |
| znode ff_hot | ratio_node | - | 0.26667 | 0.45 | 0 | 1 | 30 |
| znode ff_hot | reflect_pct | - | 0.70382 | 0.0168 | 0.66587 | 0.72857 | 30 |
| znode ss_cold | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ss_cold | ratio_min | - | 2.089 | 0.0276 | 2.0329 | 2.1466 | 30 |
| znode ss_cold | ratio_node | - | 0 | 0 | 0 | 0 | 30 |
| znode ss_cold | reflect_pct | - | 0.47749 | 0.017 | 0.43938 | 0.50289 | 30 |
| znode ss_hot | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ss_hot | ratio_min | - | 1.7987 | 0.0223 | 1.7521 | 1.8445 | 30 |
| znode ss_hot | ratio_node | - | 0 | 0 | 0 | 0 | 30 |
| znode ss_hot | reflect_pct | - | 0.51779 | 0.0139 | 0.48651 | 0.53888 | 30 |
| znode tt | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode tt | ratio_min | - | 1.7094 | 0.025 | 1.6562 | 1.761 | 30 |
| znode tt | ratio_node | - | 0 | 0 | 0 | 0 | 30 |
| znode tt | reflect_pct | - | 0.59731 | 0.0173 | 0.55832 | 0.62281 | 30 |
| near5 ff_hot | code | 7 | 7.3667 | 0.49 | 7 | 8 | 30 |
| near5 ff_hot | decay_db | 92.07 | 90.913 | 1.31 | 88.35 | 93.274 | 30 |
| near5 ff_hot | fc_err_pct | 2.4977 | 2.1704 | 0.835 | 0.38009 | 3.2189 | 30 |
| near5 ff_hot | gain_db | 6.1838 | 6.2182 | 0.18 | 5.7956 | 6.5245 | 30 |
| near5 ff_hot | q | 2.1526 | 2.1497 | 0.0401 | 2.0809 | 2.2477 | 30 |
| near5 ss_cold | code | 10 | 9.6667 | 0.479 | 9 | 10 | 30 |
| near5 ss_cold | decay_db | 89.618 | 90.391 | 0.847 | 88.709 | 92.329 | 30 |
| near5 ss_cold | fc_err_pct | 2.2928 | 1.5853 | 0.664 | 0.35472 | 2.6534 | 30 |
| near5 ss_cold | gain_db | 5.3936 | 5.4413 | 0.186 | 5.008 | 5.7835 | 30 |
| near5 ss_cold | q | 1.9401 | 1.9424 | 0.0329 | 1.8836 | 2.0189 | 30 |
| near5 tt | code | 8 | 8.0333 | 0.183 | 8 | 9 | 30 |
| near5 tt | decay_db | 90.597 | 90.62 | 0.852 | 88.987 | 92.447 | 30 |
| near5 tt | fc_err_pct | 0.068672 | 1.1072 | 0.748 | 0.021812 | 3.3394 | 30 |
| near5 tt | gain_db | 5.7592 | 5.7876 | 0.19 | 5.3486 | 6.1458 | 30 |
| near5 tt | q | 2.0263 | 2.0285 | 0.0372 | 1.9615 | 2.1136 | 30 |
| hd3 ff_cold | code | 5 | 5.0667 | 0.254 | 5 | 6 | 30 |
| hd3 ff_cold | hd3_dbc | -51.636 | -51.48 | 0.698 | -52.693 | -49.991 | 30 |
| hd3 ff_cold | vout_pp_mv | 196.97 | 196.75 | 1.24 | 193.39 | 198.52 | 30 |
| hd3 tt | code | 8 | 8.0333 | 0.183 | 8 | 9 | 30 |
| hd3 tt | hd3_dbc | -56.834 | -56.756 | 0.568 | -57.811 | -55.644 | 30 |
| hd3 tt | vout_pp_mv | 197.65 | 197.63 | 0.418 | 196.68 | 198.26 | 30 |
| typ tt | dc_bp_mv | 1.6234 | 2.1872 | 3.5 | -6.4026 | 9.6127 | 30 |
| typ tt | dc_lp_mv | 10.78 | 9.3196 | 4.74 | -4.2157 | 21.191 | 30 |
| typ tt | dc_vout_mv | 775.59 | 776.69 | 3.68 | 767.86 | 787.08 | 30 |
| typ tt | fc_mhz | 5.0034 | 4.9923 | 0.0672 | 4.8327 | 5.1235 | 30 |
| typ tt | gain_db | 5.7592 | 5.7861 | 0.191 | 5.3486 | 6.1458 | 30 |
| typ tt | power_mw | 1.2794 | 1.279 | 0.00668 | 1.2606 | 1.2937 | 30 |
| typ tt | vout_pp_mv | 115.29 | 115.7 | 2.52 | 109.96 | 120.57 | 30 |
| start ss_hot | bp_end | 1.5016 | 1.5022 | 0.00356 | 1.4934 | 1.5096 | 30 |
| start ss_hot | err_mv | 13.12 | 11.895 | 4.13 | 4.704 | 23.24 | 30 |
| start ss_hot | lp_end | 1.5128 | 1.5113 | 0.00469 | 1.4979 | 1.5229 | 30 |
| start ss_hot | ref_end | 1.4997 | 1.4996 | 8.32e-05 | 1.4995 | 1.4998 | 30 |
| start tt | bp_end | 1.6513 | 1.6519 | 0.00356 | 1.6431 | 1.6594 | 30 |
| start tt | err_mv | 10.781 | 9.755 | 3.92 | 3.854 | 21.191 | 30 |
| start tt | lp_end | 1.6605 | 1.659 | 0.00475 | 1.6455 | 1.6709 | 30 |
| start tt | ref_end | 1.6497 | 1.6497 | 9.75e-05 | 1.6495 | 1.6498 | 30 |

Rows over the samples, as signoff judged them:

- znode: met, 1.31627 (at least 1.2) at ff_hot sample 10005; 150 values from 1.3163 to 2.1466
- znode_reflect: met, 0.728568 % (at most 5) at ff_hot sample 10027; 150 values from 0.43938 to 0.72857
- typ_f2: missed, 2.36248 MHz (at least 2.375, at most 2.625) at tt sample 10029; 30 values from 2.3625 to 2.5916, 1 outside
- typ_f8: met, 4.82402 MHz (at least 4.75, at most 5.25) at tt sample 10029; 30 values from 4.824 to 5.1145
- typ_f18: met, 7.79886 MHz (at least 7.125, at most 7.875) at tt sample 10028; 30 values from 7.4665 to 7.7989
- tuning_low_mc: met, 2.24351 MHz (at most 2.5) at ff_cold sample 10024; 30 values from 1.979 to 2.2435
- tuning_high_mc: met, 7.61422 MHz (at least 7.5) at ss_hot sample 10029; 30 values from 7.6142 to 7.8574
- mc_integ_phase: met, 0.854695 (at most 2) at ff_hot code=18 sample 10030; 180 values from 0.0024343 to 0.85469
- mc_integ_g0: met, 35.4548 (at least 30) at ss_cold code=18 sample 10018; 180 values from 35.455 to 38.991
- mc_q: met, 2.24771 (at least 1.6, at most 2.4) at ff_hot sample 10027; 60 values from 1.9615 to 2.2477
- mc_main_fc: met, 3.33943 (at most 5) at tt sample 10029; 60 values from 0.021812 to 3.3394
- mc_main_gain: met, 5.00801 (at least 3, at most 9) at ss_cold sample 10015; 60 values from 5.008 to 6.1458
- mc_stable: met, 88.7086 (at least 40) at ss_cold sample 10013; 60 values from 88.709 to 92.447
- mc_hd3: met, -49.9913 (at most -40) at ff_cold sample 10022; 60 values from -57.811 to -49.991
- mc_power: met, 1.29368 (at most 5) at tt sample 10026; 30 values from 1.2606 to 1.2937
- mc_typ_fc: met, 4.83271 (at least 4.75, at most 5.25) at tt sample 10029; 30 values from 4.8327 to 5.1235
- mc_startup: met, 23.24 (at most 200) at ss_hot sample 10027; 60 values from 3.854 to 23.24
