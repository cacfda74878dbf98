# Mismatch set

We ran `make mc` (30 fixed-seed samples, seed 1, `runs/mc.toml`) at commit 2a69224, with
integ simulated from its extracted netlist as in CI and the other cells on their
schematics. Each bench ran at typical and at the corner where its rows were tightest in the
whole run before it. The sampled code-map and Z-node rows of `signoff/abalune.toml` ran
with 30 samples too. A first set at commit 6798d00, before the core was drawn, is in the
history of this page.

## Reading

- One miss: typ_f2_mc at 2.356 MHz in sample 10030 against 2.375 MHz. That sample is the
  slowest of the set at codes 2 and 8 (f8 4.789 MHz, typ_fc 4.801 MHz). The sigma of f2 at
  typical is about 2.2%, so the 5% window holds about 2.3 sigma and a set of 30 can lose a
  sample (`failures/code-map-mismatch.md`). In CI's 20 samples with signoff's own seed
  typ_f2_mc and typ_f8_mc miss, and both stand in `signoff/pending`.
- One run did not finish: the hd3 transient of sample 10005 at typical was still running
  after signoff's 30 minutes, so mc_hd3 is "not measured" and that sample is left out of
  the hd3 statistics. The other 29 samples at typical read -57.6 to -55.0 dBc. The cause
  was a unit letter that the extracted netlist dropped from two dummies, which left about
  0.2 mF of junction on each, and commit 903b8a8 fixes it (`failures/hd3-sample-stall.md`).
  In `signoff sim runs/mc.toml hd3 --corner tt --samples 30 --seed 1 -j 3` at that commit,
  the hd3 set at typical reads -57.6 to -55.0 dBc over all 30 samples (sample 10005
  -56.5 dBc, the others unchanged) and takes 4.5 min on 3 cores. The hd3 runs of CI hold no
  mismatch samples.
- Every other row holds over its samples. The integrator phase stays within 0.85 deg,
  G0 at least 35.0 dB, Q near 5 MHz 1.81 to 2.22 over its three corners, HD3 at ff_cold at most -49.5 dBc and the
  Z-node ratio at least 1.34.
- DC levels at typical, code 8, against VREF: BP 1.6 mV (sigma 4.2 mV), LP 11.2 mV (sigma
  5.2 mV) and VOUT 776 mV (sigma 4.6 mV).

## Output

The rest of this page is the output of `scripts/mc.py --summary-only` on that run, pasted
as it was printed.

Mismatch set: 30 samples, seed 1

| Where | Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|---|
| tune ff_cold | f18_mhz | 9.3947 | 9.4277 | 0.109 | 9.1052 | 9.5862 | 30 |
| tune ff_cold | f1_mhz | 2.1193 | 2.1365 | 0.0641 | 1.9827 | 2.2539 | 30 |
| tune ff_cold | f2_mhz | 3.1368 | 3.1574 | 0.0744 | 2.9668 | 3.2782 | 30 |
| tune ff_cold | f31_mhz | 12.508 | 12.544 | 0.119 | 12.181 | 12.707 | 30 |
| tune ff_cold | f8_mhz | 6.1582 | 6.1855 | 0.0937 | 5.9243 | 6.3373 | 30 |
| tune ff_cold | q8 | 2.1003 | 2.0996 | 0.0583 | 1.9803 | 2.217 | 30 |
| tune ss_hot | f18_mhz | 5.8708 | 5.8879 | 0.0556 | 5.7222 | 5.9671 | 30 |
| tune ss_hot | f1_mhz | 1.2198 | 1.2284 | 0.0317 | 1.1527 | 1.2881 | 30 |
| tune ss_hot | f2_mhz | 1.8677 | 1.8783 | 0.038 | 1.7808 | 1.9404 | 30 |
| tune ss_hot | f31_mhz | 7.7099 | 7.7276 | 0.0558 | 7.5574 | 7.8071 | 30 |
| tune ss_hot | f8_mhz | 3.8158 | 3.8304 | 0.0488 | 3.6935 | 3.9112 | 30 |
| tune ss_hot | q8 | 1.9046 | 1.9028 | 0.0393 | 1.82 | 1.9793 | 30 |
| tune tt | f18_mhz | 7.6226 | 7.6478 | 0.0828 | 7.4025 | 7.7674 | 30 |
| tune tt | f1_mhz | 1.6537 | 1.6666 | 0.0479 | 1.5518 | 1.7554 | 30 |
| tune tt | f2_mhz | 2.4844 | 2.5 | 0.0563 | 2.3558 | 2.5915 | 30 |
| tune tt | f31_mhz | 10.142 | 10.17 | 0.0888 | 9.8974 | 10.291 | 30 |
| tune tt | f8_mhz | 4.968 | 4.9889 | 0.0715 | 4.7895 | 5.106 | 30 |
| tune tt | q8 | 1.9881 | 1.9866 | 0.0487 | 1.8853 | 2.0831 | 30 |
| integ ff_hot_code_18 | band_hi_mhz | 29.719 | 29.526 | 0.749 | 28.057 | 31.651 | 30 |
| integ ff_hot_code_18 | band_lo_mhz | 0.96686 | 0.9721 | 0.0116 | 0.94822 | 0.99051 | 30 |
| integ ff_hot_code_18 | fu_mhz | 7.6555 | 7.6329 | 0.0886 | 7.4956 | 7.8146 | 30 |
| integ ff_hot_code_18 | g0_db | 38.389 | 38.315 | 0.106 | 38.093 | 38.534 | 30 |
| integ ff_hot_code_18 | phase_deg | -90.786 | -90.786 | 0.0333 | -90.854 | -90.731 | 30 |
| integ ff_hot_code_18 | phase_err_deg | 0.78587 | 0.78588 | 0.0333 | 0.73101 | 0.8544 | 30 |
| integ ff_hot_code_2 | band_hi_mhz | 10.138 | 10.044 | 0.466 | 9.3307 | 11.608 | 30 |
| integ ff_hot_code_2 | band_lo_mhz | 0.31646 | 0.31796 | 0.00613 | 0.30675 | 0.32844 | 30 |
| integ ff_hot_code_2 | fu_mhz | 2.4262 | 2.4093 | 0.0612 | 2.2993 | 2.541 | 30 |
| integ ff_hot_code_2 | g0_db | 39.073 | 38.961 | 0.222 | 38.461 | 39.32 | 30 |
| integ ff_hot_code_2 | phase_deg | -90.666 | -90.662 | 0.0478 | -90.77 | -90.564 | 30 |
| integ ff_hot_code_2 | phase_err_deg | 0.66574 | 0.66217 | 0.0478 | 0.56398 | 0.76961 | 30 |
| integ ff_hot_code_8 | band_hi_mhz | 20.209 | 20.053 | 0.643 | 18.959 | 22.083 | 30 |
| integ ff_hot_code_8 | band_lo_mhz | 0.64108 | 0.64439 | 0.0088 | 0.62771 | 0.65817 | 30 |
| integ ff_hot_code_8 | fu_mhz | 4.9608 | 4.9397 | 0.0805 | 4.8026 | 5.1104 | 30 |
| integ ff_hot_code_8 | g0_db | 38.834 | 38.745 | 0.138 | 38.434 | 38.983 | 30 |
| integ ff_hot_code_8 | phase_deg | -90.699 | -90.698 | 0.0373 | -90.778 | -90.627 | 30 |
| integ ff_hot_code_8 | phase_err_deg | 0.69929 | 0.69843 | 0.0373 | 0.62667 | 0.77792 | 30 |
| integ ss_cold_code_18 | band_hi_mhz | 90.565 | 90.024 | 1.96 | 86.938 | 96.067 | 30 |
| integ ss_cold_code_18 | band_lo_mhz | 1.3098 | 1.3146 | 0.0137 | 1.2846 | 1.3368 | 30 |
| integ ss_cold_code_18 | fu_mhz | 6.8281 | 6.8057 | 0.09 | 6.6621 | 6.9897 | 30 |
| integ ss_cold_code_18 | g0_db | 35.318 | 35.255 | 0.102 | 35.048 | 35.441 | 30 |
| integ ss_cold_code_18 | phase_deg | -89.11 | -89.111 | 0.0333 | -89.16 | -89.031 | 30 |
| integ ss_cold_code_18 | phase_err_deg | 0.88979 | 0.88862 | 0.0333 | 0.83996 | 0.96913 | 30 |
| integ ss_cold_code_2 | band_hi_mhz | 30.392 | 30.055 | 1.54 | 27.521 | 34.912 | 30 |
| integ ss_cold_code_2 | band_lo_mhz | 0.36078 | 0.36201 | 0.0076 | 0.34833 | 0.3773 | 30 |
| integ ss_cold_code_2 | fu_mhz | 2.1933 | 2.1759 | 0.0647 | 2.0602 | 2.3166 | 30 |
| integ ss_cold_code_2 | g0_db | 37.358 | 37.249 | 0.245 | 36.642 | 37.649 | 30 |
| integ ss_cold_code_2 | phase_deg | -89.356 | -89.356 | 0.052 | -89.443 | -89.204 | 30 |
| integ ss_cold_code_2 | phase_err_deg | 0.6435 | 0.64431 | 0.052 | 0.55692 | 0.79654 | 30 |
| integ ss_cold_code_8 | band_hi_mhz | 60.522 | 60.064 | 1.78 | 57.16 | 65.739 | 30 |
| integ ss_cold_code_8 | band_lo_mhz | 0.78964 | 0.79253 | 0.0105 | 0.77226 | 0.81286 | 30 |
| integ ss_cold_code_8 | fu_mhz | 4.4374 | 4.4162 | 0.0831 | 4.273 | 4.5909 | 30 |
| integ ss_cold_code_8 | g0_db | 36.424 | 36.345 | 0.143 | 36.04 | 36.574 | 30 |
| integ ss_cold_code_8 | phase_deg | -89.191 | -89.192 | 0.0392 | -89.246 | -89.085 | 30 |
| integ ss_cold_code_8 | phase_err_deg | 0.80863 | 0.80753 | 0.0392 | 0.75385 | 0.91531 | 30 |
| integ tt_code_18 | band_hi_mhz | 56.453 | 55.959 | 1.86 | 52.552 | 61.451 | 30 |
| integ tt_code_18 | band_lo_mhz | 1.1586 | 1.1637 | 0.013 | 1.1365 | 1.1845 | 30 |
| integ tt_code_18 | fu_mhz | 7.4525 | 7.4285 | 0.0952 | 7.2772 | 7.6241 | 30 |
| integ tt_code_18 | g0_db | 36.863 | 36.795 | 0.105 | 36.575 | 36.995 | 30 |
| integ tt_code_18 | phase_deg | -89.906 | -89.907 | 0.0332 | -89.966 | -89.838 | 30 |
| integ tt_code_18 | phase_err_deg | 0.093953 | 0.093049 | 0.0332 | 0.034388 | 0.16239 | 30 |
| integ tt_code_2 | band_hi_mhz | 17.512 | 17.288 | 1.16 | 15.537 | 21.145 | 30 |
| integ tt_code_2 | band_lo_mhz | 0.35104 | 0.35237 | 0.00723 | 0.33943 | 0.366 | 30 |
| integ tt_code_2 | fu_mhz | 2.3866 | 2.3685 | 0.0671 | 2.248 | 2.5136 | 30 |
| integ tt_code_2 | g0_db | 38.167 | 38.056 | 0.239 | 37.481 | 38.445 | 30 |
| integ tt_code_2 | phase_deg | -90.019 | -90.016 | 0.0489 | -90.104 | -89.892 | 30 |
| integ tt_code_2 | phase_err_deg | 0.018692 | 0.042004 | 0.0291 | 0.0034647 | 0.10808 | 30 |
| integ tt_code_8 | band_hi_mhz | 37.19 | 36.809 | 1.59 | 34.317 | 41.858 | 30 |
| integ tt_code_8 | band_lo_mhz | 0.73661 | 0.7397 | 0.0101 | 0.72059 | 0.75668 | 30 |
| integ tt_code_8 | fu_mhz | 4.8365 | 4.8141 | 0.0869 | 4.6644 | 4.9976 | 30 |
| integ tt_code_8 | g0_db | 37.579 | 37.495 | 0.143 | 37.181 | 37.721 | 30 |
| integ tt_code_8 | phase_deg | -89.916 | -89.916 | 0.0379 | -89.981 | -89.824 | 30 |
| integ tt_code_8 | phase_err_deg | 0.084441 | 0.084162 | 0.0379 | 0.018741 | 0.17577 | 30 |
| znode ff_cold | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ff_cold | ratio_min | - | 1.6285 | 0.028 | 1.5737 | 1.6856 | 30 |
| znode ff_cold | ratio_node | - | 0.8 | 0.407 | 0 | 1 | 30 |
| znode ff_cold | reflect_pct | - | 0.70033 | 0.0242 | 0.64348 | 0.7416 | 30 |
| znode ff_hot | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ff_hot | ratio_min | - | 1.3808 | 0.0229 | 1.3389 | 1.4303 | 30 |
| znode ff_hot | ratio_node | - | 0.96667 | 0.183 | 0 | 1 | 30 |
| znode ff_hot | reflect_pct | - | 0.71071 | 0.02 | 0.6638 | 0.74388 | 30 |
| znode ss_cold | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ss_cold | ratio_min | - | 2.1905 | 0.0295 | 2.1051 | 2.2396 | 30 |
| znode ss_cold | ratio_node | - | 0 | 0 | 0 | 0 | 30 |
| znode ss_cold | reflect_pct | - | 0.48505 | 0.0199 | 0.43936 | 0.51807 | 30 |
| znode ss_hot | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode ss_hot | ratio_min | - | 1.8659 | 0.0225 | 1.7999 | 1.9053 | 30 |
| znode ss_hot | ratio_node | - | 0.033333 | 0.183 | 0 | 1 | 30 |
| znode ss_hot | reflect_pct | - | 0.52378 | 0.0165 | 0.48581 | 0.55069 | 30 |
| znode tt | ratio_code | - | 31 | 0 | 31 | 31 | 30 |
| znode tt | ratio_min | - | 1.781 | 0.0245 | 1.7156 | 1.8236 | 30 |
| znode tt | ratio_node | - | 0.36667 | 0.49 | 0 | 1 | 30 |
| znode tt | reflect_pct | - | 0.60471 | 0.0204 | 0.55709 | 0.63893 | 30 |
| near5 ff_hot | code | 7 | 7.3 | 0.466 | 7 | 8 | 30 |
| near5 ff_hot | decay_db | 92.304 | 90.973 | 1.26 | 88.88 | 92.831 | 30 |
| near5 ff_hot | fc_err_pct | 3.0533 | 2.0835 | 0.901 | 0.0079082 | 3.2243 | 30 |
| near5 ff_hot | gain_db | 6.0311 | 5.9754 | 0.223 | 5.4951 | 6.5428 | 30 |
| near5 ff_hot | q | 2.1154 | 2.1113 | 0.0533 | 2.0045 | 2.223 | 30 |
| near5 ss_cold | code | 10 | 9.6333 | 0.49 | 9 | 10 | 30 |
| near5 ss_cold | decay_db | 89.791 | 90.297 | 1.13 | 88.685 | 92.545 | 30 |
| near5 ss_cold | fc_err_pct | 1.8413 | 1.6924 | 0.663 | 0.093135 | 2.694 | 30 |
| near5 ss_cold | gain_db | 5.3056 | 5.2215 | 0.224 | 4.7831 | 5.7802 | 30 |
| near5 ss_cold | q | 1.9055 | 1.9046 | 0.0431 | 1.8119 | 1.9906 | 30 |
| near5 tt | code | 8 | 8.0333 | 0.183 | 8 | 9 | 30 |
| near5 tt | decay_db | 90.786 | 90.428 | 0.912 | 88.1 | 92.59 | 30 |
| near5 tt | fc_err_pct | 0.43637 | 1.0637 | 0.762 | 0.075063 | 2.6798 | 30 |
| near5 tt | gain_db | 5.657 | 5.5638 | 0.229 | 5.1065 | 6.1304 | 30 |
| near5 tt | q | 1.991 | 1.99 | 0.0491 | 1.8872 | 2.0862 | 30 |
| hd3 ff_cold | code | 5 | 5.1 | 0.305 | 5 | 6 | 30 |
| hd3 ff_cold | hd3_dbc | -51.682 | -51.371 | 0.747 | -52.301 | -49.498 | 30 |
| hd3 ff_cold | vout_pp_mv | 197.2 | 196.44 | 1.25 | 193.35 | 198.14 | 30 |
| hd3 tt | code | 8 | 8.0333 | 0.183 | 8 | 9 | 30 |
| hd3 tt | hd3_dbc | -56.904 | -56.742 | 0.64 | -57.556 | -54.956 | 29 |
| hd3 tt | vout_pp_mv | 197.75 | 197.63 | 0.388 | 196.78 | 198.39 | 29 |
| typ tt | dc_bp_mv | 1.6183 | 1.5907 | 4.15 | -5.6085 | 12.381 | 30 |
| typ tt | dc_lp_mv | 11.555 | 11.224 | 5.19 | 0.050602 | 20.89 | 30 |
| typ tt | dc_vout_mv | 775.58 | 775.58 | 4.63 | 766.8 | 789.43 | 30 |
| typ tt | fc_mhz | 4.9782 | 4.9996 | 0.0715 | 4.8013 | 5.117 | 30 |
| typ tt | gain_db | 5.657 | 5.561 | 0.222 | 5.1065 | 6.0458 | 30 |
| typ tt | power_mw | 1.2799 | 1.2806 | 0.00848 | 1.2648 | 1.2958 | 30 |
| typ tt | vout_pp_mv | 113.9 | 112.69 | 2.88 | 106.94 | 119.14 | 30 |
| start ss_hot | bp_end | 1.5016 | 1.5016 | 0.00423 | 1.4943 | 1.5127 | 30 |
| start ss_hot | err_mv | 13.69 | 13.502 | 4.97 | 3.261 | 22.872 | 30 |
| start ss_hot | lp_end | 1.5134 | 1.513 | 0.00515 | 1.5018 | 1.5226 | 30 |
| start ss_hot | ref_end | 1.4997 | 1.4997 | 9.36e-05 | 1.4995 | 1.4998 | 30 |
| start tt | bp_end | 1.6513 | 1.6513 | 0.00422 | 1.644 | 1.6623 | 30 |
| start tt | err_mv | 11.555 | 11.597 | 4.8 | 2.923 | 20.891 | 30 |
| start tt | lp_end | 1.6613 | 1.6609 | 0.00524 | 1.6496 | 1.6707 | 30 |
| start tt | ref_end | 1.6497 | 1.6497 | 0.000109 | 1.6495 | 1.6499 | 30 |

Samples that printed no value, left out of the statistics above:

- hd3 tt hd3_dbc: no value in tt_sample_10005
- hd3 tt vout_pp_mv: no value in tt_sample_10005

Rows over the samples, as signoff judged them:

- znode: met, 1.33894 (at least 1.2) at ff_hot sample 10002; 150 values from 1.3389 to 2.2396
- znode_reflect: met, 0.74388 % (at most 5) at ff_hot sample 10009; 150 values from 0.43936 to 0.74388
- typ_f2_mc: missed, 2.35581 MHz (at least 2.375, at most 2.625) at tt sample 10030; 30 values from 2.3558 to 2.5915, 1 outside
- typ_f8_mc: met, 4.78948 MHz (at least 4.75, at most 5.25) at tt sample 10030; 30 values from 4.7895 to 5.106
- typ_f18_mc: met, 7.76742 MHz (at least 7.125, at most 7.875) at tt sample 10020; 30 values from 7.4025 to 7.7674
- tuning_low_mc: met, 2.25394 MHz (at most 2.5) at ff_cold sample 10020; 30 values from 1.9827 to 2.2539
- tuning_high_mc: met, 7.5574 MHz (at least 7.5) at ss_hot sample 10030; 30 values from 7.5574 to 7.8071
- mc_integ_phase: met, 0.854403 (at most 2) at ff_hot code=18 sample 10017; 180 values from 0.0034647 to 0.8544
- mc_integ_g0: met, 35.048 (at least 30) at ss_cold code=18 sample 10022; 180 values from 35.048 to 38.445
- mc_q: met, 2.22296 (at least 1.6, at most 2.4) at ff_hot sample 10018; 60 values from 1.8872 to 2.223
- mc_main_fc: met, 3.22425 (at most 5) at ff_hot sample 10009; 60 values from 0.0079082 to 3.2243
- mc_main_gain: met, 4.78306 (at least 3, at most 9) at ss_cold sample 10028; 60 values from 4.7831 to 6.1304
- mc_stable: met, 88.1003 (at least 40) at tt sample 10030; 60 values from 88.1 to 92.59
- mc_hd3: not measured, 1 of 60 runs gave no value: at tt sample 10005, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mc/spec/hd3/tt_sample_10005/run.log
- mc_power: met, 1.29582 (at most 5) at tt sample 10028; 30 values from 1.2648 to 1.2958
- mc_typ_fc: met, 4.80133 (at least 4.75, at most 5.25) at tt sample 10030; 30 values from 4.8013 to 5.117
- mc_startup: met, 22.872 (at most 200) at ss_hot sample 10025; 60 values from 2.923 to 22.872
