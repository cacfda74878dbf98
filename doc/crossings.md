# Crossing runs

The five sign-off corners pair slow MOS with 3.0 V and wcs passives, and fast MOS with
3.6 V and bcs passives. The specification's ranges also allow the crossings below, so we
ran every bench once at each, outside CI, with `make crossings` (`runs/crossings.toml`) at
commit 2a69224, with integ simulated from its extracted netlist as in CI. A first set at
commit 733755a, on the schematic before the core was drawn, gave the same picture.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | 0 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | 0 C | wcs |

## Results

| Figure | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| f1 (MHz) | at most 2.5 | 1.62 | 1.58 | 1.48 | 1.75 |
| f31 (MHz) | at least 7.5 | 9.60 | 10.13 | 9.34 | 10.32 |
| integ phase error, worst of codes 2, 8, 18 (deg) | at most 2 | 0.78 | 0.69 | 0.21 | 0.28 |
| integ G0, least of codes 2, 8, 18 (dB) | at least 30 | 36.9 | 37.0 | 36.5 | 37.1 |
| Z-node ratio, least over codes | at least 1.2 | 1.94 | 1.55 | 1.55 | 1.98 |
| Q near 5 MHz | 1.6 to 2.4 | 1.89 | 2.12 | 2.05 | 1.96 |
| fc error near 5 MHz (%) | at most 5 | 1.05 | 0.87 | 0.96 | 1.84 |
| Centre gain on the burst (dB) | 3 to 9 | 5.22 | 6.17 | 5.88 | 5.50 |
| Ring-down (dB) | at least 40 | 90.4 | 90.8 | 90.5 | 90.4 |
| HD3 at 200 mVpp (dBc) | at most -40 | -57.4 | -58.2 | -61.6 | -54.5 |
| Start-up error (mV) | at most 200 | 12.1 | 10.7 | 11.8 | 10.4 |

No block stopped working and no binding row was missed, so no crossing became a row of its
own. The closest figures are the Z-node ratio of 1.55 with slow MOS and bcs passives (the
R0 bank low against a high Rz), and fast and hot at 3.0 V, where the integrator also lags
most (0.69 deg). The code-map rows typ_f2 and typ_f18 are set at typical only, so the
target reports them as missed at ss_bcs (f2 2.26 MHz, f18 7.11 MHz) and exits with an
error. That is the expected shift of the code map with the corner, not a miss.
