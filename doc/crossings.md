# Crossing runs

The five sign-off corners pair slow MOS with 3.0 V and wcs passives, and fast MOS with
3.6 V and bcs passives. The specification's ranges also allow the crossings below, so we
ran every bench once at each, outside CI, with `make crossings` (`runs/crossings.toml`) at
commit f91921c, with integ simulated from its extracted netlist as in CI. The set includes
the power-down benches `off` and `skew`. Earlier sets, before the power-down and the device
split, are in the history of this page.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | 0 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | 0 C | wcs |

## Results

| Figure | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| f1 (MHz) | at most 2.5 | 1.63 | 1.60 | 1.50 | 1.77 |
| f31 (MHz) | at least 7.5 | 9.72 | 10.24 | 9.44 | 10.44 |
| integ phase error, worst of codes 2, 8, 18 (deg) | at most 2 | 0.72 | 0.76 | 0.28 | 0.23 |
| integ G0, least of codes 2, 8, 18 (dB) | at least 30 | 37.0 | 37.0 | 36.5 | 37.1 |
| Z-node ratio, least over codes | at least 1.2 | 1.94 | 1.55 | 1.54 | 1.98 |
| Q near 5 MHz | 1.6 to 2.4 | 1.90 | 2.13 | 2.05 | 1.96 |
| fc error near 5 MHz (%) | at most 5 | 2.25 | 0.20 | 0.09 | 3.07 |
| Centre gain on the burst (dB) | 3 to 9 | 5.21 | 6.19 | 5.91 | 5.47 |
| Ring-down (dB) | at least 40 | 89.9 | 90.2 | 90.0 | 89.9 |
| HD3 at 200 mVpp (dBc) | at most -40 | -56.9 | -57.8 | -61.1 | -54.0 |
| Start-up error (mV) | at most 200 | 12.1 | 10.7 | 11.8 | 10.4 |
| Off current (uA) | at most 1 | 0.073 | 0.121 | 0.100 | 0.077 |
| Wake-up (us) | at most 2 | 1.14 | 1.12 | 1.24 | 1.10 |
| Skewed code step over a clean one (dB) | at most 0.5 | -0.078 | -0.124 | -0.120 | -0.086 |

No block stopped working and no binding row was missed, so no crossing became a row of its
own. The closest figures are the Z-node ratio of 1.54 with slow MOS and bcs passives (the
R0 bank low against a high Rz), and fast and hot at 3.0 V, where the integrator also lags
most (0.76 deg). The code-map rows typ_f2 and typ_f18 are set at typical only, so the
target reports typ_f2 as missed at ss_bcs (2.29 MHz) and exits with an error. That is the expected shift of the code map with the corner, not a miss.
