# Abalune

Abalune is a tunable continuous-time band-pass filter IP for the receive channel of a
wearable ultrasound patch. It is a second-order section centred at 5 MHz with Q = 2 and
about +6 dB of centre gain, tuned from 2.5 to 7.5 MHz by a 5-bit code, on IHP SG13G2 with
sg13_hv MOS only, from one 3.0-3.6 V supply over 0 to 85 C.

Its integrator is the compensated translinear CCCII+ of "On the Frequency Compensation of
Some Electronic Functions Using Translinear Conveyors" (Fabre, Zouaou-Abouda), carried to a
single supply. A negative-resistance conveyor with a 1/8 Z output and a code-switched rppd
R0 bank cancels most of the Z-node conductance at every code. A PMOS in triode under the
MIM, biased from I_SS, puts a zero on the output-mirror pole that follows Rx over the code,
so the integrator's phase error stays flat from code 1 to 31. `doc/changes.rst` lists every
change from the original.

## Block diagram

```
            +------------------ bmirror ------------------+
 IREF ----->| 10 uA -> (code + 0.8) x 1 uA, five I_SS copies |--> I_B, DC sinks
 CODE4..0 ->|                                              |
            +----------------------------------------------+
                 | I_SS             | I_SS            | I_SS
 VIN --+--> Y [P1 cccii_p] Z --> BP <-- Z [P3 cccii_p] Y <-- LP
       |                         |  --> Y [N cccii_n] ZA --> LP
      R_B                        |  <-- ZB (half of ZA)
       |                         |
     VREF          BP, LP each: negres + R0 bank, C + rzero to VREF
                         BP --> [sfbuf] --> VOUT (2 pF)
```

V(BP)/V(VIN) = (s/(Rx C)) / (s^2 + s/(2 Rx C) + 1/(Rx C)^2), so f0 = 1/(2 pi Rx C), Q = 2
from the 1:2 ratio of ZB to ZA, and the centre gain is 2. Rx falls as I_SS rises.

## Pins

| Pin | Use |
|---|---|
| VDD, VSS | 3.0 to 3.6 V supply |
| VREF | conveyors' common level, VDD/2 from the host through a decoupled low impedance |
| IREF | 10 uA reference current into the pin |
| CODE4..CODE0 | static CMOS levels at VDD; code 0 turns the filter off, codes 1-31 tune it |
| VIN | from the transducer; biased to VREF inside through R_B (about 25 kOhm) |
| VOUT | source-follower output, about 0.8 V above VREF, for loads up to 2 pF |

## Results

From the whole `.ci/run` in a fresh clone of commit cf73cf8 ("Pending: znode's CPU time
after the extraction fix"), with an empty HOME, which ended SIGNOFF OPEN for both
configurations. integ, the drawn core, is simulated from its extracted netlist in every
bench, so the integ rows stand on the extracted core and the whole-filter rows on the
filter with the drawn core inside. The other cells are schematics with estimated wire
loads. signoff writes "met on the schematic" for every row of a configuration of kind
models; its notes list the cells that it simulated from their schematics, and integ is not
among them. The model rows compare the Verilog-A model with the transistor filter. The data
sheet, [`doc/datasheet.md`](doc/datasheet.md), gives every row as min, typ and max with its
curves.

| Row | Limit | Worst | Where |
|---|---|---|---|
| tuning_low, f at code 1 | at most 2.5 MHz | 2.119 MHz | ff_cold |
| tuning_high, f at code 31 | at least 7.5 MHz | 7.710 MHz | ss_hot |
| integ_phase, codes 2, 8, 18 (extracted core) | at most 2 deg | 0.890 deg | ss_cold, code 18 |
| integ_g0, codes 2, 8, 18 (extracted core) | at least 30 dB | 35.3 dB | ss_cold, code 18 |
| znode, 20 samples | at least 1.2 | 1.332 | ff_hot, sample 11 |
| q, code nearest 5 MHz | 1.6 to 2.4 | 2.115 | ff_hot |
| hd3, 200 mVpp out | at most -40 dBc | -51.7 dBc | ff_cold |
| power, code 8 | at most 5 mW | 1.280 mW | tt |
| typ_fc, code 8 | 4.75 to 5.25 MHz | 4.978 MHz | tt |
| main_fc | at most 5% | 3.05% | ff_hot |
| main_gain, burst | 3 to 9 dB | 5.31 dB | ss_cold |
| stable, ring-down | at least 40 dB | 89.8 dB | ss_cold |
| startup | at most 200 mV | 13.7 mV | ss_cold |
| model_f0, model against transistors at codes 2, 8, 18 | at most 5% | 0.58% | ss_cold |
| znode_reflect (project row), 20 samples | at most 5% | 0.73% | ff_hot, sample 15 |
| typ_f2 (project row) | 2.375 to 2.625 MHz | 2.484 MHz | tt |
| typ_f18 (project row) | 7.125 to 7.875 MHz | 7.623 MHz | tt |
| typ_f2_mc (project row), 20 samples | 2.375 to 2.625 MHz | 2.308 MHz, missed in 3 samples, out of reach | tt, sample 14 |
| typ_f8_mc (project row), 20 samples | 4.75 to 5.25 MHz | 4.719 MHz, missed in 1 sample, out of reach | tt, sample 14 |
| typ_f18_mc (project row), 20 samples | 7.125 to 7.875 MHz | 7.767 MHz | tt, sample 4 |
| tuning_low_mc (project row), 20 samples | at most 2.5 MHz | 2.241 MHz | ff_cold, sample 4 |
| tuning_high_mc (project row), 20 samples | at least 7.5 MHz | 7.514 MHz | ss_hot, sample 14 |
| model_step (project row), least rise from one code to the next | at least 0.5% | 1.39% | ff_cold |

The code map holds at nominal but not over mismatch at typical: the sigma of f2 is 2.2 to
2.8%, mostly from the output mirrors of P3 and N and the negres outputs. typ_f2_mc and
typ_f8_mc stand in `signoff/pending` as out of reach, with their five recorded attempts
(`doc/failures/code-map-mismatch.md` and `doc/failures/code-map-attempts/`). Stretch rows
from the same run: integ_band_lo 0.83 MHz at ff_cold (met), integ_band_hi 20.2 MHz at ff_hot
against 40 MHz (missed; a stretch row, printed by signoff and gating nothing), q_tight 2.12 at ff_hot (met).
`signoff/integ.toml` passes drc, pex and its row (G0 of the drawn core at code 8), and its
lvs item is pending under 'tool:'. Both planted circuit faults are caught: bmirror's copies
left short (typ_fc) and bmirror's bit 2 leg left at two units (model_step). The layout fault
is caught by the netgen match of `make lvs`. `doc/tune.png` and `doc/burst.png` show the
tuning curves and the burst of `make typ` from the run of commit c11eeb9, drawn by
`scripts/plot_curves.py`.

Records of the runs outside CI: `doc/phase_sweep.md` (integ's phase error at every code and
corner, within 1.02 deg on the extracted core), `doc/mc.md` (30-sample mismatch set),
`doc/crossings.md` (the crossings of supply, temperature and passives) and `doc/model.md`
(the model beside a 31-code transistor sweep, within 2.0% at every code).

## Drawn core

The integrating core integ (P1, negres, the BP R0 bank, rzero_bp and the MIM) is drawn by
`layout/integ.tcl` with the kit's Magic generators and straight wires, and is 426.6 um x
64.5 um (27,492 um2, the figure integ.area_um2 of `signoff run signoff/integ.toml`). From
the left are negres, the R0 bank, P1 with rzero_bp in its free corner, and the MIM as one
63.1 um block. Each conveyor stacks its NMOS bias row, the loop NMOS M1 and M2 beside the
NMOS output mirror, the loop PMOS M3 and M4 beside the PMOS output mirror, and its PMOS bias
row. M1 and M2 each sit in their own isolated p-well with its body on its source, and M3 and
M4 each in an n-well on their source. The bias mirrors and the 1:1 output mirrors are pair
units interleaved in common centroid, with a dummy at each end of a row. The negres 8:1
mirrors are unit fingers with the output unit alone in the middle. Each R0 bit is a series
string of one rppd strip (0.5 um x 39.86 um, 64 strips in bit 0), side by side with a dummy
strip at each end. Device sizes are variables at the top of the script. No drawn finger is
wider than 10 um and no channel longer than 10 um, the range of the kit's MOS models.

![integ layout](doc/integ_layout.png)

The layout passes the kit's KLayout DRC deck that signoff runs, latch-up and wide-metal rules
included. signoff's own LVS cannot read the kit's isolbox, so `make lvs` matches Magic's
extraction against the schematic with netgen on the kit's setup, and `make test` fails on
any mismatch. `make pex` writes the extracted netlist that the benches simulate
(`scripts/integ_netlists.py`): Magic's capacitance netlist with one isolbox for each drawn
well, parallel fingers joined into one device and the strips of each R0 bit into one
resistor, as the schematic has them.

The integ bench at typical on the extracted core, with the schematic's figures in
parentheses, from `signoff sim signoff/abalune.toml integ --corner tt` with and without
`--schematic` at commit 112f1f1:

| Code | G0 (dB) | fu (MHz) | Phase error (deg) | 5 deg band (MHz) |
|---|---|---|---|---|
| 2 | 38.2 (38.4) | 2.39 (2.36) | -0.02 (+0.42) | 0.35 to 17.5 (0.34 to 28.9) |
| 8 | 37.6 (37.9) | 4.84 (4.81) | +0.08 (+0.50) | 0.74 to 37.2 (0.72 to 57.5) |
| 18 | 36.9 (37.2) | 7.45 (7.45) | +0.09 (+0.51) | 1.16 to 56.5 (1.13 to 86.0) |

The drawn core adds about 0.5 deg of lag at every code, mostly from about 65 fF of wiring on
P1's G1, G3, D2 and D4. rzero_bp's triode (152 um) was set on the extracted netlist, so the
drawn core sits at -90 deg at typical and the schematic leads by 0.5 deg.

## Model

`model/cccii.va` is a small-signal Verilog-A model of the conveyors, compiled by OpenVAF:
Rx follows the EKV transconductance of the X followers against I_SS, and each output (Z, ZA,
ZB) has its own current gain, mirror pole, Rz and Cz. The `model` bench fits every parameter
to block runs at the corner that it judges, runs the model filter at all 31 codes and the
transistor filter at codes 2, 8 and 18, and prints the worst error of the model's centre
frequency (row model_f0) and its least step from one code to the next (project row
model_step). `doc/model.md` gives the equations, the fits and the comparison with a 31-code
transistor sweep. `make model-check CORNER=ss_hot` prints the whole tuning curve at one
corner.

## Use

Two commands do all the set-up and checking:

```
make typ     # code 8 at typical: transducer burst, AC and power; prints vout_pp_mv and fc_mhz
make test    # netlists, range check, netgen match, pytest, then signoff run of each configuration
```

The Python packages that the scripts and tests import are listed in `requirements.txt` (numpy,
scipy, matplotlib, Pillow and pytest). The first target that needs them builds a virtual
environment in `.venv` from the first `python3` on PATH and installs the list there, and it is
built again whenever the list changes. The Makefile puts `.venv/bin` first on PATH for every
recipe, so signoff's post scripts and command benches run in it as well. KLayout's scripts use
KLayout's own Python. `make clean` keeps `.venv`. Every design run depends on the leaf netlists
and on the drawn core's extraction, so a fresh clone builds both before it simulates.

`make device-range`, which `make test` runs before pytest, reads every leaf netlist and the
extracted netlists (`EXTRACTED` in the Makefile) and lists each sg13_hv MOS whose finger width
(w/ng) or channel length is over 10 um, the range that the kit's models cover. A netlist that is
missing or empty, holds no sg13_hv MOS or has a size that can't be read fails the check too.

`make layout` draws integ into `build/layout/integ.gds`, `make lvs` checks it against the
schematic, `make pex` extracts it and prints the integ bench at typical on the extracted
netlist, and `make picture` redraws `doc/integ_layout.png`. `make model-sweep` runs the model beside
a 31-code transistor sweep at tt, ff_cold and ss_hot, and `make model-curves` writes the
model's curve at the five corners for the data sheet. `make bode BLOCK=integ CORNER=ss
TEMP=0` prints G0, the unity-gain frequency, the phase there and the band within 5 deg of -90
for codes 2, 8 and 18. The longer runs outside CI are `make mc` (every bench over 30
fixed-seed samples, `SEED` and `SAMPLES` to change them), `make crossings` and `make
phase-sweep`; `scripts/plot_curves.py` draws the curves (run it with `.venv/bin/python3`). `make
datasheet-runs` runs the benches of `runs/datasheet.toml` and writes their records in
`doc/data`, and `make datasheet` draws `doc/datasheet.md` and its curves from those records
alone. `make netlist` builds the leaf netlists into `build/` from the schematics in
`cells/`, drawn in xschem with the reason for each size written beside its device. The kit's MOS
models compute junction areas and perimeters from w and ng when a netlist gives none, so
the schematics carry none.

The project needs the sign-off tool `signoff`, which is installed on the machine with the
IHP SG13G2 kit, xschem, ngspice, Magic, netgen and KLayout. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## CI

`.ci/run` installs make from Debian if the machine lacks it, and python3-venv if `python3 -m
venv` fails there. It checks that the machine's tools are there (OpenVAF among them), runs `make
test`, which builds `.venv` and everything else from source (netlists, the layout, its extraction
and netgen match), and prints `signoff/pending`. It runs with an empty HOME.
The run named under Results took 295 s of wall time on an 8-core machine and 30.8 min of CPU
time (29.0 min user, 1.8 min system), inside the plan's budget of 60 min of CPU. The run of
commit 027741c, in a fresh clone beside the shared lock (which signoff then compares), gave
the same table in 363 s and 37.8 min of CPU. Most of it
goes to the znode bench (100 runs of about 8 s each with the drawn core, against the plan's
2 s, listed in `signoff/pending`) and the code-map rows (100 tune runs). On 2 cores expect
about 15 to 20 min.
