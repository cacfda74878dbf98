# Crossing runs

The five sign-off corners pair slow MOS with 3.0 V and wcs passives, and fast MOS with
3.6 V and bcs passives. The specification's ranges also allow the crossings below, so we
ran every bench once at each, outside CI, with `make crossings` (`runs/crossings.toml`) at
commit 733755a. Every block was on its schematic. That run also held the typ bench, which
the target has since left out because its rows are set at typical only.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | 0 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | 0 C | wcs |

## Results

| Figure | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| f1 (MHz) | at most 2.5 | 1.62 | 1.59 | 1.49 | 1.75 |
| f31 (MHz) | at least 7.5 | 9.65 | 10.19 | 9.40 | 10.36 |
| integ phase error, worst of codes 2, 8, 18 (deg) | at most 2 | 0.58 | 0.70 | 0.26 | 0.14 |
| integ G0, least of codes 2, 8, 18 (dB) | at least 30 | 37.3 | 37.3 | 36.8 | 37.5 |
| Z-node ratio, least over codes | at least 1.2 | 1.86 | 1.50 | 1.50 | 1.91 |
| Q near 5 MHz | 1.6 to 2.4 | 1.93 | 2.16 | 2.08 | 2.00 |
| fc error near 5 MHz (%) | at most 5 | 1.51 | 0.30 | 0.37 | 2.27 |
| Centre gain on the burst (dB) | 3 to 9 | 5.30 | 6.32 | 6.05 | 5.54 |
| Ring-down (dB) | at least 40 | 90.2 | 90.5 | 90.3 | 90.2 |
| HD3 at 200 mVpp (dBc) | at most -40 | -57.3 | -58.1 | -61.5 | -54.5 |
| Start-up error (mV) | at most 200 | 11.1 | 10.1 | 11.3 | 9.4 |
| Power at code 8 (mW) | information | 1.40 | 1.16 | 1.14 | 1.43 |

No block stopped working and no binding row was missed, so no crossing became a row of its
own. The closest figures are the Z-node ratio of 1.50 with slow MOS and bcs passives (the
R0 bank low against a high Rz) and the integrator's 0.70 deg of lag fast and hot at 3.0 V.
The code-map rows are set at typical, so code 8 at 4.66 MHz at ss_bcs is the expected
corner shift, not a miss.
