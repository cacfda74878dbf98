# Mismatch set

We ran `make mc` (30 fixed-seed samples, seed 1, `runs/mc.toml`) at commit 9fbde4e, with
integ simulated from its extracted netlist as in CI and the other cells on their
schematics. That circuit has every finger within 10 um, bmirror's long channels as series
pairs, the power-down circuits and the MIM at 62.8 um square. Each bench ran at typical and
at the corner where its rows were tightest in an earlier whole run. The sampled code-map and
Z-node rows of `signoff/abalune.toml` ran with 30 samples too. The run took 12 min 47 s of
wall time and 97.8 min of user CPU time on 8 cores. Earlier sets are in the history of this
page. The power-down benches (`off`, `skew`) are not in the set.

## Reading

- Every row holds over its samples. The closest is typ_f2_mc at 2.389 MHz in sample 10003
  against 2.375 MHz. The sigma of f2 at typical is 2.1%, so the 5% window holds about
  2.4 sigma, and a larger set can still lose a sample.
- f31 at ss_hot reads 7.692 to 7.857 MHz (sigma 0.55%), and f1 at ff_cold at most
  2.229 MHz.
- The integrator phase stays within 0.95 deg, G0 at least 35.2 dB, Q near 5 MHz 1.85 to
  2.20 over its three corners, HD3 at ff_cold at most -50.0 dBc and the Z-node ratio at
  least 1.34.
- DC levels at typical, code 8, against VREF: BP 2.0 mV (sigma 4.1 mV), LP 12.6 mV (sigma
  4.1 mV) and VOUT 775 mV (sigma 4.1 mV).

## Output

The rest of this page is the summary that `make mc` printed for that run, pasted as it was
printed.

Mismatch set: 30 samples, seed 1

| Where | Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|---|
| tune ff_cold | f18_mhz | 9.5074 | 9.4931 | 0.089 | 9.2937 | 9.6199 | 30 |
| tune ff_cold | f1_mhz | 2.1441 | 2.1356 | 0.0583 | 2.0067 | 2.2285 | 30 |
| tune ff_cold | f2_mhz | 3.1752 | 3.1657 | 0.0685 | 3.0098 | 3.266 | 30 |
| tune ff_cold | f31_mhz | 12.657 | 12.641 | 0.0932 | 12.442 | 12.782 | 30 |
| tune ff_cold | f8_mhz | 6.2317 | 6.2192 | 0.082 | 6.0391 | 6.3303 | 30 |
| tune ff_cold | q8 | 2.1054 | 2.1167 | 0.0426 | 2.0299 | 2.2064 | 30 |
| tune ss_hot | f18_mhz | 5.9355 | 5.9277 | 0.0446 | 5.8259 | 5.9935 | 30 |
| tune ss_hot | f1_mhz | 1.2327 | 1.2287 | 0.0288 | 1.1655 | 1.2745 | 30 |
| tune ss_hot | f2_mhz | 1.8883 | 1.8835 | 0.035 | 1.8041 | 1.9345 | 30 |
| tune ss_hot | f31_mhz | 7.7957 | 7.7863 | 0.0429 | 7.6924 | 7.8572 | 30 |
| tune ss_hot | f8_mhz | 3.8577 | 3.851 | 0.0424 | 3.7568 | 3.9095 | 30 |
| tune ss_hot | q8 | 1.9084 | 1.9166 | 0.0287 | 1.8568 | 1.978 | 30 |
| tune tt | f18_mhz | 7.7111 | 7.7001 | 0.0673 | 7.5485 | 7.797 | 30 |
| tune tt | f1_mhz | 1.6723 | 1.6661 | 0.0436 | 1.5701 | 1.7356 | 30 |
| tune tt | f2_mhz | 2.5136 | 2.5066 | 0.052 | 2.3887 | 2.5825 | 30 |
| tune tt | f31_mhz | 10.26 | 10.247 | 0.0691 | 10.098 | 10.354 | 30 |
| tune tt | f8_mhz | 5.0252 | 5.0157 | 0.0625 | 4.8782 | 5.1013 | 30 |
| tune tt | q8 | 1.9921 | 2.002 | 0.0356 | 1.9284 | 2.0776 | 30 |
| integ ff_hot_code_18 | band_hi_mhz | 28.572 | 28.779 | 1.03 | 27.012 | 31.358 | 30 |
| integ ff_hot_code_18 | band_lo_mhz | 0.97308 | 0.97293 | 0.016 | 0.9361 | 1.008 | 30 |
| integ ff_hot_code_18 | fu_mhz | 7.7363 | 7.7381 | 0.0946 | 7.5187 | 7.9193 | 30 |
| integ ff_hot_code_18 | g0_db | 38.403 | 38.408 | 0.121 | 38.24 | 38.611 | 30 |
| integ ff_hot_code_18 | phase_deg | -90.859 | -90.851 | 0.0469 | -90.94 | -90.743 | 30 |
| integ ff_hot_code_18 | phase_err_deg | 0.85912 | 0.8507 | 0.0469 | 0.74266 | 0.94042 | 30 |
| integ ff_hot_code_2 | band_hi_mhz | 9.6827 | 9.7759 | 0.539 | 8.8612 | 11.146 | 30 |
| integ ff_hot_code_2 | band_lo_mhz | 0.31892 | 0.31909 | 0.00786 | 0.3037 | 0.33843 | 30 |
| integ ff_hot_code_2 | fu_mhz | 2.4519 | 2.4578 | 0.0625 | 2.3166 | 2.5817 | 30 |
| integ ff_hot_code_2 | g0_db | 39.079 | 39.097 | 0.177 | 38.785 | 39.512 | 30 |
| integ ff_hot_code_2 | phase_deg | -90.743 | -90.737 | 0.0622 | -90.861 | -90.594 | 30 |
| integ ff_hot_code_2 | phase_err_deg | 0.74247 | 0.73723 | 0.0622 | 0.59442 | 0.8605 | 30 |
| integ ff_hot_code_8 | band_hi_mhz | 19.369 | 19.523 | 0.833 | 18.129 | 21.643 | 30 |
| integ ff_hot_code_8 | band_lo_mhz | 0.64538 | 0.64533 | 0.0119 | 0.62151 | 0.67185 | 30 |
| integ ff_hot_code_8 | fu_mhz | 5.0127 | 5.0169 | 0.0823 | 4.833 | 5.1884 | 30 |
| integ ff_hot_code_8 | g0_db | 38.846 | 38.855 | 0.136 | 38.666 | 39.115 | 30 |
| integ ff_hot_code_8 | phase_deg | -90.773 | -90.766 | 0.0518 | -90.865 | -90.644 | 30 |
| integ ff_hot_code_8 | phase_err_deg | 0.77323 | 0.76612 | 0.0518 | 0.64402 | 0.8651 | 30 |
| integ ss_cold_code_18 | band_hi_mhz | 87.529 | 87.902 | 2.6 | 83.02 | 93.516 | 30 |
| integ ss_cold_code_18 | band_lo_mhz | 1.3171 | 1.3182 | 0.0177 | 1.2798 | 1.3598 | 30 |
| integ ss_cold_code_18 | fu_mhz | 6.9057 | 6.9088 | 0.0972 | 6.6883 | 7.094 | 30 |
| integ ss_cold_code_18 | g0_db | 35.343 | 35.343 | 0.0993 | 35.181 | 35.528 | 30 |
| integ ss_cold_code_18 | phase_deg | -89.166 | -89.159 | 0.0472 | -89.247 | -89.044 | 30 |
| integ ss_cold_code_18 | phase_err_deg | 0.83384 | 0.84077 | 0.0472 | 0.75283 | 0.95641 | 30 |
| integ ss_cold_code_2 | band_hi_mhz | 28.936 | 29.126 | 1.71 | 25.777 | 32.694 | 30 |
| integ ss_cold_code_2 | band_lo_mhz | 0.36357 | 0.36419 | 0.00943 | 0.34633 | 0.38781 | 30 |
| integ ss_cold_code_2 | fu_mhz | 2.2187 | 2.2256 | 0.0669 | 2.0777 | 2.3563 | 30 |
| integ ss_cold_code_2 | g0_db | 37.37 | 37.385 | 0.188 | 37.034 | 37.88 | 30 |
| integ ss_cold_code_2 | phase_deg | -89.418 | -89.413 | 0.0656 | -89.514 | -89.25 | 30 |
| integ ss_cold_code_2 | phase_err_deg | 0.58234 | 0.58728 | 0.0656 | 0.48613 | 0.75001 | 30 |
| integ ss_cold_code_8 | band_hi_mhz | 58.221 | 58.511 | 2.18 | 54.395 | 63.228 | 30 |
| integ ss_cold_code_8 | band_lo_mhz | 0.79463 | 0.79534 | 0.0135 | 0.7699 | 0.82691 | 30 |
| integ ss_cold_code_8 | fu_mhz | 4.4876 | 4.4929 | 0.0859 | 4.3046 | 4.6699 | 30 |
| integ ss_cold_code_8 | g0_db | 36.444 | 36.45 | 0.124 | 36.257 | 36.716 | 30 |
| integ ss_cold_code_8 | phase_deg | -89.249 | -89.243 | 0.0538 | -89.334 | -89.109 | 30 |
| integ ss_cold_code_8 | phase_err_deg | 0.75117 | 0.75701 | 0.0538 | 0.66593 | 0.89111 | 30 |
| integ tt_code_18 | band_hi_mhz | 53.705 | 54.151 | 2.55 | 49.741 | 60.292 | 30 |
| integ tt_code_18 | band_lo_mhz | 1.1659 | 1.1662 | 0.0174 | 1.1279 | 1.2058 | 30 |
| integ tt_code_18 | fu_mhz | 7.5354 | 7.5381 | 0.102 | 7.3045 | 7.7339 | 30 |
| integ tt_code_18 | g0_db | 36.883 | 36.885 | 0.108 | 36.724 | 37.072 | 30 |
| integ tt_code_18 | phase_deg | -89.969 | -89.962 | 0.0474 | -90.049 | -89.848 | 30 |
| integ tt_code_18 | phase_err_deg | 0.030937 | 0.048119 | 0.0372 | 0.0010802 | 0.1524 | 30 |
| integ tt_code_2 | band_hi_mhz | 16.471 | 16.675 | 1.3 | 14.464 | 19.854 | 30 |
| integ tt_code_2 | band_lo_mhz | 0.35384 | 0.3542 | 0.00908 | 0.33673 | 0.37684 | 30 |
| integ tt_code_2 | fu_mhz | 2.4136 | 2.4205 | 0.0691 | 2.2665 | 2.5563 | 30 |
| integ tt_code_2 | g0_db | 38.176 | 38.193 | 0.185 | 37.853 | 38.663 | 30 |
| integ tt_code_2 | phase_deg | -90.086 | -90.081 | 0.0632 | -90.196 | -89.928 | 30 |
| integ tt_code_2 | phase_err_deg | 0.086138 | 0.087957 | 0.0528 | 0.0011891 | 0.19556 | 30 |
| integ tt_code_8 | band_hi_mhz | 35.232 | 35.554 | 2.01 | 32.114 | 40.436 | 30 |
| integ tt_code_8 | band_lo_mhz | 0.74157 | 0.7418 | 0.0132 | 0.71667 | 0.77227 | 30 |
| integ tt_code_8 | fu_mhz | 4.89 | 4.8951 | 0.0893 | 4.6978 | 5.0805 | 30 |
| integ tt_code_8 | g0_db | 37.595 | 37.603 | 0.128 | 37.418 | 37.855 | 30 |
| integ tt_code_8 | phase_deg | -89.98 | -89.973 | 0.0529 | -90.066 | -89.844 | 30 |
| integ tt_code_8 | phase_err_deg | 0.020139 | 0.045848 | 0.0369 | 0.0026573 | 0.15653 | 30 |
| znode ff_cold | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ff_cold | ratio_min | - | 1.6211 | 0.0284 | 1.5633 | 1.693 | 30 |
| znode ff_cold | ratio_node | - | 0.6 | 0.498 | 0 | 1 | 30 |
| znode ff_cold | reflect_pct | - | 0.69377 | 0.0264 | 0.648 | 0.74148 | 30 |
| znode ff_hot | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ff_hot | ratio_min | - | 1.3778 | 0.0232 | 1.3391 | 1.4301 | 30 |
| znode ff_hot | ratio_node | - | 0.83333 | 0.379 | 0 | 1 | 30 |
| znode ff_hot | reflect_pct | - | 0.70484 | 0.0217 | 0.66759 | 0.7456 | 30 |
| znode ss_cold | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ss_cold | ratio_min | - | 2.1789 | 0.036 | 2.0908 | 2.2488 | 30 |
| znode ss_cold | ratio_node | - | 0 | 0 | 0 | 0 | 30 |
| znode ss_cold | reflect_pct | - | 0.47856 | 0.0218 | 0.4399 | 0.5167 | 30 |
| znode ss_hot | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ss_hot | ratio_min | - | 1.8562 | 0.0284 | 1.7857 | 1.9101 | 30 |
| znode ss_hot | ratio_node | - | 0 | 0 | 0 | 0 | 30 |
| znode ss_hot | reflect_pct | - | 0.5178 | 0.018 | 0.48631 | 0.55044 | 30 |
| znode tt | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode tt | ratio_min | - | 1.7698 | 0.0271 | 1.6976 | 1.8403 | 30 |
| znode tt | ratio_node | - | 0.33333 | 0.479 | 0 | 1 | 30 |
| znode tt | reflect_pct | - | 0.59848 | 0.0223 | 0.55974 | 0.63873 | 30 |
| near5 ff_hot | code | 7 | 7.2333 | 0.43 | 7 | 8 | 30 |
| near5 ff_hot | decay_db | 91.686 | 91.046 | 1.29 | 88.406 | 93.296 | 30 |
| near5 ff_hot | fc_err_pct | 1.9846 | 1.9922 | 0.938 | 0.42727 | 3.2835 | 30 |
| near5 ff_hot | gain_db | 6.0896 | 6.1293 | 0.242 | 5.599 | 6.501 | 30 |
| near5 ff_hot | q | 2.1214 | 2.129 | 0.038 | 2.0493 | 2.2016 | 30 |
| near5 ss_cold | code | 9 | 9.4333 | 0.504 | 9 | 10 | 30 |
| near5 ss_cold | decay_db | 91.339 | 90.523 | 0.892 | 88.948 | 92.183 | 30 |
| near5 ss_cold | fc_err_pct | 2.4385 | 1.6535 | 0.547 | 0.20948 | 2.6153 | 30 |
| near5 ss_cold | gain_db | 5.302 | 5.3725 | 0.251 | 4.7938 | 5.7775 | 30 |
| near5 ss_cold | q | 1.91 | 1.9184 | 0.0313 | 1.853 | 1.9832 | 30 |
| near5 tt | code | 8 | 8 | 0 | 8 | 8 | 30 |
| near5 tt | decay_db | 90.284 | 90.381 | 0.746 | 89.116 | 92.154 | 30 |
| near5 tt | fc_err_pct | 0.70025 | 1.1608 | 0.682 | 0.04451 | 2.2128 | 30 |
| near5 tt | gain_db | 5.6683 | 5.7152 | 0.262 | 5.102 | 6.1397 | 30 |
| near5 tt | q | 1.9949 | 2.0048 | 0.0353 | 1.9322 | 2.0802 | 30 |
| hd3 ff_cold | code | 5 | 5.0333 | 0.183 | 5 | 6 | 30 |
| hd3 ff_cold | hd3_dbc | -51.221 | -51.19 | 0.766 | -52.832 | -49.974 | 30 |
| hd3 ff_cold | vout_pp_mv | 196.33 | 196.3 | 1.07 | 193.15 | 197.69 | 30 |
| hd3 tt | code | 8 | 8 | 0 | 8 | 8 | 30 |
| hd3 tt | hd3_dbc | -56.428 | -56.455 | 0.671 | -57.91 | -55.324 | 30 |
| hd3 tt | vout_pp_mv | 197.32 | 197.36 | 0.356 | 196.62 | 198.09 | 30 |
| typ tt | dc_bp_mv | 1.6153 | 1.9916 | 4.1 | -6.2446 | 10.755 | 30 |
| typ tt | dc_lp_mv | 11.587 | 12.611 | 4.1 | 5.6779 | 22.873 | 30 |
| typ tt | dc_vout_mv | 775.13 | 775.42 | 4.12 | 767.42 | 784.47 | 30 |
| typ tt | fc_mhz | 5.035 | 5.0259 | 0.0629 | 4.8895 | 5.1106 | 30 |
| typ tt | gain_db | 5.6683 | 5.7152 | 0.262 | 5.102 | 6.1397 | 30 |
| typ tt | power_mw | 1.2893 | 1.2907 | 0.00826 | 1.2693 | 1.3058 | 30 |
| typ tt | vout_pp_mv | 114.08 | 114.75 | 3.4 | 107 | 120.38 | 30 |
| start ss_hot | bp_end | 1.5016 | 1.502 | 0.00416 | 1.4936 | 1.511 | 30 |
| start ss_hot | err_mv | 13.712 | 14.735 | 4.03 | 7.669 | 24.697 | 30 |
| start ss_hot | lp_end | 1.5134 | 1.5144 | 0.00405 | 1.5072 | 1.5243 | 30 |
| start ss_hot | ref_end | 1.4997 | 1.4997 | 6.18e-05 | 1.4995 | 1.4998 | 30 |
| start tt | bp_end | 1.6513 | 1.6517 | 0.00414 | 1.6434 | 1.6606 | 30 |
| start tt | err_mv | 11.588 | 12.611 | 4.1 | 5.678 | 22.873 | 30 |
| start tt | lp_end | 1.6613 | 1.6623 | 0.00412 | 1.6553 | 1.6726 | 30 |
| start tt | ref_end | 1.6497 | 1.6497 | 7.18e-05 | 1.6496 | 1.6499 | 30 |

Rows over the samples, as signoff judged them:

- znode: met, 1.3391 (at least 1.2) at ff_hot sample 10003; 150 values from 1.3391 to 2.2488
- znode_reflect: met, 0.745598 % (at most 5) at ff_hot sample 10025; 150 values from 0.4399 to 0.7456
- typ_f2_mc: met, 2.38874 MHz (at least 2.375, at most 2.625) at tt sample 10003; 30 values from 2.3887 to 2.5825
- typ_f8_mc: met, 4.87817 MHz (at least 4.75, at most 5.25) at tt sample 10003; 30 values from 4.8782 to 5.1013
- typ_f18_mc: met, 7.79699 MHz (at least 7.125, at most 7.875) at tt sample 10005; 30 values from 7.5485 to 7.797
- tuning_low_mc: met, 2.22852 MHz (at most 2.5) at ff_cold sample 10014; 30 values from 2.0067 to 2.2285
- tuning_high_mc: met, 7.69235 MHz (at least 7.5) at ss_hot sample 10003; 30 values from 7.6924 to 7.8572
- mc_integ_phase: met, 0.940424 (at most 2) at ff_hot code=18 sample 10025; 180 values from 0.0010802 to 0.94042
- mc_integ_g0: met, 35.1808 (at least 30) at ss_cold code=18 sample 10019; 180 values from 35.181 to 38.663
- mc_q: met, 2.20155 (at least 1.6, at most 2.4) at ff_hot sample 10005; 60 values from 1.9322 to 2.2016
- mc_main_fc: met, 3.28354 (at most 5) at ff_hot sample 10007; 60 values from 0.04451 to 3.2835
- mc_main_gain: met, 4.79375 (at least 3, at most 9) at ss_cold sample 10008; 60 values from 4.7938 to 6.1397
- mc_stable: met, 88.9483 (at least 40) at ss_cold sample 10027; 60 values from 88.948 to 92.183
- mc_hd3: met, -49.9743 (at most -40) at ff_cold sample 10015; 60 values from -57.91 to -49.974
- mc_power: met, 1.30581 (at most 5) at tt sample 10002; 30 values from 1.2693 to 1.3058
- mc_typ_fc: met, 5.11064 (at least 4.75, at most 5.25) at tt sample 10005; 30 values from 4.8895 to 5.1106
- mc_startup: met, 24.697 (at most 200) at ss_hot sample 10013; 60 values from 5.678 to 24.697
