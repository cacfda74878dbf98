# Integrator phase over the code

integ's phase error at its unity-gain frequency (phase + 90 deg, negative is lag) at every
code and the five corners, from `make phase-sweep` (`scripts/phase_sweep.py`) at commit
afcf7e8, with the core redrawn at fingers of at most 10 um and the MIM at 62.8 um square.
The first table is the drawn core as extracted, which the integ rows judge. The second
is the same circuit on its schematic, from `scripts/phase_sweep.py --schematic`.

The zero under the MIM (`rzero_bp`, MT 152 um) follows Rx, so the error is flat over the
code at each corner: the largest step from code 1 to 31 is 0.5 deg (ss_cold). What is left
is the spread between corners. The MIM's corner moves fu against the mirror pole and 1/G0
moves with the corner, and the triode follows neither. MT was set on the extracted netlist,
where wiring on P1's loop and mirror nodes adds about 0.5 deg of lag, so the drawn core is
centred at typical and the schematic leads by about 0.5 deg. With MT at 180 um, centred
before wiring, the schematic stayed within 0.98 deg at codes 1, 2, 4, 8, 16, 18 and 31 and
the five corners (`signoff sim signoff/abalune.toml integ --at code=...` on the circuit of
commit 1da8e33 before its R0 banks were resized).

## Drawn core, extracted

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | -0.20 | +0.44 | +0.75 | -1.09 | -0.79 |
| 2 | -0.09 | +0.58 | +0.74 | -0.92 | -0.74 |
| 3 | -0.08 | +0.61 | +0.69 | -0.90 | -0.78 |
| 4 | -0.03 | +0.67 | +0.70 | -0.82 | -0.75 |
| 5 | -0.04 | +0.68 | +0.66 | -0.83 | -0.79 |
| 6 | -0.01 | +0.71 | +0.66 | -0.78 | -0.78 |
| 7 | -0.03 | +0.70 | +0.63 | -0.81 | -0.82 |
| 8 | +0.02 | +0.75 | +0.65 | -0.74 | -0.77 |
| 9 | -0.00 | +0.74 | +0.62 | -0.77 | -0.82 |
| 10 | +0.01 | +0.76 | +0.63 | -0.74 | -0.81 |
| 11 | -0.02 | +0.75 | +0.60 | -0.78 | -0.86 |
| 12 | +0.03 | +0.79 | +0.63 | -0.71 | -0.81 |
| 13 | +0.00 | +0.78 | +0.60 | -0.75 | -0.86 |
| 14 | +0.02 | +0.80 | +0.62 | -0.72 | -0.84 |
| 15 | -0.01 | +0.78 | +0.59 | -0.77 | -0.89 |
| 16 | +0.05 | +0.83 | +0.63 | -0.69 | -0.83 |
| 17 | +0.02 | +0.82 | +0.61 | -0.73 | -0.87 |
| 18 | +0.03 | +0.83 | +0.62 | -0.71 | -0.86 |
| 19 | -0.00 | +0.82 | +0.60 | -0.75 | -0.91 |
| 20 | +0.03 | +0.85 | +0.63 | -0.71 | -0.87 |
| 21 | +0.00 | +0.83 | +0.60 | -0.75 | -0.92 |
| 22 | +0.02 | +0.86 | +0.62 | -0.73 | -0.90 |
| 23 | -0.01 | +0.84 | +0.60 | -0.77 | -0.94 |
| 24 | +0.05 | +0.89 | +0.65 | -0.69 | -0.88 |
| 25 | +0.02 | +0.88 | +0.64 | -0.73 | -0.92 |
| 26 | +0.03 | +0.90 | +0.65 | -0.72 | -0.91 |
| 27 | +0.00 | +0.88 | +0.64 | -0.76 | -0.95 |
| 28 | +0.05 | +0.93 | +0.68 | -0.71 | -0.90 |
| 29 | +0.02 | +0.91 | +0.67 | -0.75 | -0.95 |
| 30 | +0.04 | +0.94 | +0.70 | -0.72 | -0.92 |
| 31 | +0.00 | +0.92 | +0.68 | -0.77 | -0.97 |

Largest |phase + 90|: 1.09 deg at ff_cold, code 1

## Schematic

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | +0.31 | +0.88 | +1.24 | -0.53 | -0.19 |
| 2 | +0.40 | +1.00 | +1.20 | -0.39 | -0.17 |
| 3 | +0.40 | +1.03 | +1.15 | -0.38 | -0.22 |
| 4 | +0.45 | +1.08 | +1.15 | -0.31 | -0.19 |
| 5 | +0.44 | +1.08 | +1.11 | -0.31 | -0.23 |
| 6 | +0.46 | +1.11 | +1.11 | -0.28 | -0.23 |
| 7 | +0.44 | +1.11 | +1.08 | -0.30 | -0.27 |
| 8 | +0.48 | +1.15 | +1.09 | -0.24 | -0.23 |
| 9 | +0.46 | +1.14 | +1.07 | -0.26 | -0.27 |
| 10 | +0.48 | +1.16 | +1.07 | -0.24 | -0.27 |
| 11 | +0.45 | +1.15 | +1.05 | -0.27 | -0.31 |
| 12 | +0.49 | +1.19 | +1.06 | -0.22 | -0.28 |
| 13 | +0.46 | +1.17 | +1.04 | -0.25 | -0.32 |
| 14 | +0.48 | +1.19 | +1.05 | -0.23 | -0.31 |
| 15 | +0.45 | +1.18 | +1.03 | -0.27 | -0.35 |
| 16 | +0.50 | +1.22 | +1.06 | -0.21 | -0.30 |
| 17 | +0.47 | +1.21 | +1.04 | -0.24 | -0.34 |
| 18 | +0.49 | +1.23 | +1.05 | -0.22 | -0.33 |
| 19 | +0.46 | +1.22 | +1.03 | -0.25 | -0.37 |
| 20 | +0.49 | +1.25 | +1.06 | -0.21 | -0.34 |
| 21 | +0.47 | +1.23 | +1.04 | -0.25 | -0.38 |
| 22 | +0.48 | +1.25 | +1.06 | -0.23 | -0.36 |
| 23 | +0.46 | +1.24 | +1.04 | -0.27 | -0.41 |
| 24 | +0.50 | +1.28 | +1.08 | -0.21 | -0.36 |
| 25 | +0.47 | +1.27 | +1.06 | -0.25 | -0.39 |
| 26 | +0.49 | +1.29 | +1.08 | -0.23 | -0.38 |
| 27 | +0.46 | +1.28 | +1.06 | -0.27 | -0.42 |
| 28 | +0.49 | +1.31 | +1.10 | -0.22 | -0.39 |
| 29 | +0.47 | +1.30 | +1.09 | -0.26 | -0.42 |
| 30 | +0.48 | +1.32 | +1.11 | -0.24 | -0.41 |
| 31 | +0.46 | +1.31 | +1.10 | -0.28 | -0.45 |

Largest |phase + 90|: 1.32 deg at ss_cold, code 30
