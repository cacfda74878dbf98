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
so the integrator's phase error stays flat from code 1 to 31. Code 0 powers the filter down
to under 1 uA, and it wakes within 2 us. `doc/changes.rst` lists every change from the
original.

## Block diagram

```
            +------------------ bmirror ------------------+
 IREF ----->| 10 uA -> (code + 0.75) x 1 uA, five I_SS copies |--> I_B, DC sinks
 CODE4..0 ->|                                              |
            +----------------------------------------------+
                 | I_SS             | I_SS            | I_SS
 VIN --+--> Y [P1 cccii_p] Z --> BP <-- Z [P3 cccii_p] Y <-- LP
       |                         |  --> Y [N cccii_n] ZA --> LP
      R_B                        |  <-- ZB (half of ZA)
       |                         |
     VREF          BP, LP each: negres + R0 bank, C + rzero to VREF
                         BP --> [sfbuf] --> VOUT (2 pF)
 CODE4..0 --> [czdet] --> PD, PDB: I_B off, BP and LP held at VREF, VOUT parked at VSS
```

V(BP)/V(VIN) = (s/(Rx C)) / (s^2 + s/(2 Rx C) + 1/(Rx C)^2), so f0 = 1/(2 pi Rx C), Q = 2
from the 1:2 ratio of ZB to ZA, and the centre gain is 2. Rx falls as I_SS rises.

## Pins

| Pin | Use |
|---|---|
| VDD, VSS | 3.0 to 3.6 V supply |
| VREF | conveyors' common level, VDD/2 from the host through a decoupled low impedance |
| IREF | 10 uA reference current into the pin |
| CODE4..CODE0 | static CMOS levels at VDD; code 0 powers the filter down, codes 1-31 tune it |
| VIN | from the transducer; biased to VREF inside through R_B (about 25 kOhm) |
| VOUT | source-follower output, about 0.8 V above VREF, for loads up to 2 pF |

## Results

From the whole `.ci/run` in a fresh clone of commit f635b02, with an empty HOME and a bare
Python first on PATH. `signoff/abalune.toml` ended SIGNOFF PASS and `signoff/integ.toml`
SIGNOFF OPEN, with only its lvs item (pending under 'tool:') open. integ, the drawn
core, is simulated from its extracted netlist in every bench, so the integ rows stand on the
extracted core and the whole-filter rows on the filter with the drawn core inside. The other
cells are schematics with estimated wire loads. signoff writes "met on the schematic" for
every row of a configuration of kind models; its notes list the cells that it simulated from
their schematics, and integ is not among them. The model rows compare the Verilog-A model
with the transistor filter. The data sheet, [`doc/datasheet.md`](doc/datasheet.md), gives
every row as min, typ and max with its curves.

| Row | Limit | Worst | Where |
|---|---|---|---|
| tuning_low, f at code 1 | at most 2.5 MHz | 2.144 MHz | ff_cold |
| tuning_high, f at code 31 | at least 7.5 MHz | 7.796 MHz | ss_hot |
| integ_phase, codes 2, 8, 18 (extracted core) | at most 2 deg | 0.922 deg | ff_cold, code 2 |
| integ_g0, codes 2, 8, 18 (extracted core) | at least 30 dB | 35.3 dB | ss_cold, code 18 |
| znode, 20 samples | at least 1.2 | 1.341 | ff_hot, sample 4 |
| q, code nearest 5 MHz | 1.6 to 2.4 | 2.121 | ff_hot |
| hd3, 200 mVpp out | at most -40 dBc | -51.2 dBc | ff_cold |
| power, code 8 | at most 5 mW | 1.289 mW | tt |
| typ_fc, code 8 | 4.75 to 5.25 MHz | 5.035 MHz | tt |
| main_fc | at most 5% | 2.44% | ss_cold |
| main_gain, burst | 3 to 9 dB | 5.30 dB | ss_cold |
| stable, ring-down | at least 40 dB | 90.0 dB | ss_hot |
| startup | at most 200 mV | 13.8 mV | ss_cold |
| model_f0, model against transistors at codes 2, 8, 18 | at most 5% | 0.62% | ff_cold |
| znode_reflect (project row), 20 samples | at most 5% | 0.73% | ff_hot, sample 4 |
| typ_f2 (project row) | 2.375 to 2.625 MHz | 2.514 MHz | tt |
| typ_f18 (project row) | 7.125 to 7.875 MHz | 7.711 MHz | tt |
| typ_f2_mc (project row), 20 samples | 2.375 to 2.625 MHz | 2.397 MHz | tt, sample 18 |
| typ_f8_mc (project row), 20 samples | 4.75 to 5.25 MHz | 4.871 MHz | tt, sample 18 |
| typ_f18_mc (project row), 20 samples | 7.125 to 7.875 MHz | 7.796 MHz | tt, sample 16 |
| tuning_low_mc (project row), 20 samples | at most 2.5 MHz | 2.206 MHz | ff_cold, sample 1 |
| tuning_high_mc (project row), 20 samples | at least 7.5 MHz | 7.680 MHz | ss_hot, sample 14 |
| model_step (project row), least rise from one code to the next | at least 0.5% | 1.38% | ff_cold |
| off_current (project row), VDD current at code 0 | at most 1 uA | 0.138 uA | ff_hot |
| wakeup (project row), code 0 to the code nearest 5 MHz | at most 2 us | 1.32 us | tt |
| skew_step (project row), code step skewed through 00000 | at most 0.5 dB | -0.084 dB | ss_cold |

Every row is met. The code-map rows at typical, which stood as out of reach in the release
before, now hold over CI's 20 samples and over 40 more at another seed (`doc/f31_room.md`):
the trimmed MIM centres f2 at 2.51 MHz and the new devices redraw the samples, but the sigma
of f2 is still about 2%, so roughly one part in a hundred would miss the 5% window at code 2.
Nominal f31 at ss_hot is 7.80 MHz, 6.8 sigma of its mismatch spread over 7.5 MHz. Stretch
rows from the same run: integ_band_lo 0.84 MHz at ff_cold (met), integ_band_hi 19.4 MHz at
ff_hot against 40 MHz (missed; a stretch row, printed by signoff and gating nothing),
q_tight 2.12 at ff_hot (met). `signoff/integ.toml` passes drc, pex and its row (G0 of the
drawn core at code 8), and its lvs item is pending under 'tool:'. The three planted circuit
faults are caught: bmirror's copies left short (typ_fc), bmirror's bit 2 leg left at two
units (model_step) and the I_B switch left on in power-down (off_current). The layout fault is
caught by the netgen match of `make lvs`. Every sg13_hv finger is at most 10 um wide and
every channel at most 10 um long, in the leaf netlists and the extracted core alike, checked
by `make test`. `doc/tune.png` and `doc/burst.png` show the tuning curves and the burst of
`make typ` from the run named above, drawn by `scripts/plot_curves.py`; the data
sheet's curves are current.

Records of the runs outside CI: `doc/phase_sweep.md` (integ's phase error at every code and
corner, within 1.09 deg on the extracted core), `doc/mc.md` (30-sample mismatch set),
`doc/crossings.md` (the crossings of supply, temperature and passives), `doc/model.md`
(the model beside a 31-code transistor sweep, within 2.1% at every code) and
`doc/f31_room.md` (code 31 at ss_hot over 40 samples of another seed).

## Power-down

Code 0 powers the filter down. The code-zero detect `czdet` is a ratioed NOR whose weak load
charges a 0.2 pF MOS capacitor, so PD rises 76 to 129 ns after the code reads 00000 and
falls within a few ns of any bit rising; a code step whose bits pass through 00000 for a few
ns does not fire it. PD opens bmirror's I_B reference, clamps sfbuf's bias off and parks
VOUT at VSS, and two transmission gates (`pdswitch`) hold BP and LP at VREF. The code legs
stop the I_SS copies and the DC sinks. The reference diode keeps carrying the 10 uA that the
host forces into IREF.

| Figure | Min | Max | Limit |
|---|---|---|---|
| VDD current 90 to 100 us after the step to code 0, IREF apart | 0.069 uA | 0.138 uA | at most 1 uA |
| Wake-up to within 1 dB of the steady output, BP and LP from either rail | 1.10 us | 1.32 us | at most 2 us |
| Delay from code 00000 to PD | 76 ns | 129 ns | |

The first two rows are the `off` bench in the run named under Results, the delay is from
`make datasheet-runs` at commit 158c477. The current still falls as 1/t at 100 us, because
bias nodes that lose their current discharge by subthreshold conduction, so it bounds the
settled figure from above. The detect's load draws 1.5 to 3.3 uA while the code is not 0 (an
operating point of czdet alone at ss_hot, tt and ff_cold, commit afcf7e8).

## Drawn core

The integrating core integ (P1, negres, the BP R0 bank, rzero_bp and the MIM) is drawn by
`layout/integ.tcl` with the kit's Magic generators and straight wires, and is 426.3 um x
64.2 um (27,345 um2, the figure integ.area_um2 of `signoff run signoff/integ.toml` in the
run named under Results). From
the left are negres, the R0 bank, P1 with rzero_bp in its free corner, and the MIM as one
62.8 um block. Each conveyor stacks its NMOS bias row, the loop NMOS M1 and M2 beside the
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
`--schematic` at commit afcf7e8:

| Code | G0 (dB) | fu (MHz) | Phase error (deg) | 5 deg band (MHz) |
|---|---|---|---|---|
| 2 | 38.2 (38.4) | 2.41 (2.39) | -0.09 (+0.40) | 0.35 to 16.5 (0.35 to 28.5) |
| 8 | 37.6 (37.9) | 4.89 (4.87) | +0.02 (+0.48) | 0.74 to 35.2 (0.72 to 56.9) |
| 18 | 36.9 (37.2) | 7.54 (7.54) | +0.03 (+0.49) | 1.17 to 53.7 (1.14 to 85.4) |

The drawn core adds about 0.5 deg of lag at every code, mostly from about 70 fF of wiring on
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

Both commands were run in fresh clones of commit f635b02 with an empty HOME and a Python that
holds no package of the list first on PATH:

```
v=$(mktemp -d)/bare; python3 -m venv $v
PATH=$v/bin:$PATH HOME=$(mktemp -d) make typ            # 32 s: fc_mhz 5.035, power_mw 1.289
PATH=$v/bin:$PATH HOME=$(mktemp -d) CI=true bash .ci/run  # 558 s on 8 cores, green
```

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
The run named under Results, in a fresh clone beside the shared lock (which signoff then
compares), took 558 s of wall time on an 8-core machine and 42.0 min of CPU time (40.5 min
user, 1.5 min system), inside the plan's budget of 60 min of CPU. Most of it goes to the
znode bench (100 runs with the drawn core), the code-map rows (100 tune runs), the `off`
bench (about 75 s a corner, three copies of the filter) and the faults, which rerun their
rows at every corner. On 2 cores expect about 20 to 25 min.
