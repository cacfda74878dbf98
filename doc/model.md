# Conveyor model

The Verilog-A model in `model/cccii.va` describes the three conveyors of the filter by their
small-signal equations. `cccii_plus` serves P1, P3 and the negative-resistance conveyor (with
Y and Z on one node), and `cccii_minus` serves N with its two outputs. OpenVAF compiles it,
and ngspice loads it with `pre_osdi`.

## Equations

At a bias current I_SS, for each conveyor:

| Quantity | Law |
|---|---|
| X resistance | Rx = n_ut (1 + sqrt(1 + 4 I_SS / i_spec)) / (2 I_SS), the EKV transconductance of the X followers |
| X current | i_x = (v_y - v_x) / Rx |
| Output current | i_z = gain i_x / (1 + s / wp), out of Z for `cccii_plus`, into ZA and ZB for `cccii_minus` |
| Output current gain | gain = gain_ref (I_SS / 8 uA)^gain_exp, one for each output |
| Output-mirror pole | wp = 2 pi fp_ref (I_SS / 8 uA)^fp_exp, one for each output |
| Output resistance | Rz = rz_ref (I_SS / 8 uA)^rz_exp, to VREF |
| Output capacitance | Cz, fixed, to VREF |
| Y capacitance | Cy = cy_ref (I_SS / 8 uA)^cy_exp, to VREF |

Each output of N has its own gain, pole, Rz and Cz, because ZA and ZB sit behind cross
mirrors whose output devices see about 2.8 V against 0.9 V on their diodes. At typical, ZA's
gain runs from 1.21 at 1 uA to 1.03 at 34 uA, so a model with unit gains puts the centre
frequency several percent low (review finding C4).

## Parameters

The `model` bench (`scripts/model_bench.py`) takes every parameter from block runs at the
corner that it is judging, on the same netlists that signoff simulates:

- each conveyor (cccii_p, cccii_n, negres) at ten values of I_SS from 1 to 34 uA, fed into
  its ISS diode, with Y, X and Z held at VREF through 0 V sources; negres is run once with X
  on VREF and once with X open, which separates its 1/8 output from its node admittance;
- integ as drawn and extracted, with OUT held at VREF, so that only P1's Z current flows out
  of it: P1's gain and mirror pole with the wiring of the drawn core, on cccii_p's Rx;
- rzero_bp and rzero_lp on the ISS diode of a conveyor, for the triode resistance r_s;
- sfbuf's input capacitance;
- bmirror at codes 1 to 31, each I_SS copy into the ISS diode of its conveyor, for I_SS
  against code.

Rx, the gains, Rz and r_s are read at 1 kHz, the capacitances at 1 MHz, and each pole from
the phase of i_z/i_x at 5 MHz. The laws above are fitted over the ten currents, and the
bench writes every card, the worst error of each fit and the I_SS table to
`parameters.txt` in its run folder. At typical the Rx fit is within 0.3% and the gains within
1%. The poles and Rz fit within 5%; they move Q and G0 more than the centre frequency.

## Model filter

The model filter is the circuit with its conveyors replaced: P1, N, P3 and the two
negative-resistance conveyors as model instances at their own I_SS, the kit's MIM
(62.8 um square) over r_s at each node, the kit's R0 banks switched by the code, R_B, the
estimated wire loads of the top level and of integn, and sfbuf's input capacitance. The
bench runs it at codes 1 to 31 and reads each centre frequency at BP. It runs the transistor
filter, with the drawn core as extracted, at codes 2, 8 and 18 in the same run and prints:

| Figure | Meaning |
|---|---|
| `f0_err_pct` | worst centre-frequency error of the model at codes 2, 8 and 18 (row model_f0, at most 5%) |
| `f1_mhz`, `f31_mhz` | the model's ends of the tuning range |
| `step_min_pct` | least rise of the model's centre frequency from one code to the next (project row model_step, at least 0.5%) |
| `f2_mhz` ... `f18_tr_mhz` | the model and the transistors at codes 2, 8 and 18 |
| `q8`, `q8_tr` | Q at code 8, model and transistors |

`make model-check CORNER=ff_hot` prints the whole 31-code curve at one corner with the
transistor points beside their codes.

## Agreement

`make model-sweep` runs the transistor filter at all 31 codes beside the model, at typical
and at the two extreme corners of the tuning range. The record is `doc/data/model_sweep.csv`,
and this table comes from its run at commit afcf7e8.

| Corner | Codes 2, 8, 18 (model_f0) | Worst at any code | Q at code 8, model / transistors |
|---|---|---|---|
| tt | 0.37% | 0.57% (code 29) | 1.89 / 1.99 |
| ff_cold | 0.62% | 1.42% (code 31) | 1.99 / 2.11 |
| ss_hot | 0.34% | 2.04% (code 31) | 1.82 / 1.91 |

The model runs high at the top codes, most at ss_hot (3.0 V, 85 C), where the Rx fit also
misses by most, up to 2.7% over the ten currents. Its Q runs 4 to 6% below the transistors'
at every corner. The cause was not isolated. The single pole of each output, the estimated
wire loads on BP in place of the extracted wiring, and the Y ports modelled as pure
capacitance are the differences that remain.

The model is small-signal only. It carries no headroom, slew or distortion, so HD3 and
start-up come from the transistor benches.
