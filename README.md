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
to under 1 uA, and it wakes within 2 us under a tone of 50 mV peak from 1 kOhm (see
Power-down). `doc/changes.rst` lists every change from the original.

## Block diagram

```
            +------------------ bmirror ------------------+
 IREF ----->| 10 uA -> I_SS 1.5 to 31.8 uA, five copies    |--> I_B, DC sinks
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

From the whole `.ci/run` in a fresh clone of commit d8d2f0b beside the shared lock, with an
empty HOME and a bare Python first on PATH. `signoff/abalune.toml` ended SIGNOFF PASS and
`signoff/integ.toml` SIGNOFF OPEN, with only its lvs item (pending under 'tool:') open. integ,
the drawn core, is simulated from its extracted netlist in every bench, so the integ rows stand
on the extracted core and the whole-filter rows on the filter with the drawn core inside. The
other cells are schematics with estimated wire loads. signoff writes "met on the schematic" for
every row of a configuration of kind models; its notes list the cells that it simulated from
their schematics, and integ is not among them. The model rows compare the Verilog-A model
with the transistor filter. The data sheet, [`doc/datasheet.md`](doc/datasheet.md), gives
every row as min, typ and max with its curves.

| Row | Limit | Worst | Where |
|---|---|---|---|
| tuning_low, f at code 1 | at most 2.5 MHz | 2.161 MHz | ff_cold |
| tuning_high, f at code 31 | at least 7.5 MHz | 7.780 MHz | ss_hot |
| integ_phase, codes 2, 8, 18 (extracted core) | at most 2 deg | 1.016 deg | ff_cold, code 2 |
| integ_g0, codes 2, 8, 18 (extracted core) | at least 30 dB | 35.4 dB | ss_cold, code 18 |
| znode, 20 samples | at least 1.2 | 1.321 | ff_hot, sample 4 |
| q, code nearest 5 MHz | 1.6 to 2.4 | 2.115 | ff_hot |
| hd3, 200 mVpp out | at most -40 dBc | -50.9 dBc | ff_cold |
| power, code 8 | at most 5 mW | 1.288 mW | tt |
| typ_fc, code 8 | 4.75 to 5.25 MHz | 5.027 MHz | tt |
| main_fc | at most 5% | 1.41% | ss_hot |
| main_gain, burst | 3 to 9 dB | 5.31 dB | ss_cold |
| stable, ring-down | at least 40 dB | 89.7 dB | ss_hot |
| startup | at most 200 mV | 14.4 mV | ss_hot |
| model_f0, model against transistors at codes 2, 8, 18 | at most 5% | 0.59% | ff_cold |
| znode_reflect (project row), 20 samples | at most 5% | 0.81% | ff_hot, sample 3 |
| typ_f2 (project row) | 2.375 to 2.625 MHz | 2.506 MHz | tt |
| typ_f18 (project row) | 7.125 to 7.875 MHz | 7.644 MHz | tt |
| typ_f2_mc (project row), 20 samples | 2.375 to 2.625 MHz | 2.384 MHz | tt, sample 17 |
| typ_f8_mc (project row), 20 samples | 4.75 to 5.25 MHz | 4.842 MHz | tt, sample 17 |
| typ_f18_mc (project row), 20 samples | 7.125 to 7.875 MHz | 7.757 MHz | tt, sample 4 |
| tuning_low_mc (project row), 20 samples | at most 2.5 MHz | 2.276 MHz | ff_cold, sample 4 |
| tuning_high_mc (project row), 20 samples | at least 7.5 MHz | 7.629 MHz | ss_hot, sample 17 |
| model_step (project row), least rise from one code to the next | at least 0.5% | 0.95% | ff_cold |
| off_current (project row), VDD current 5 to 6 us after the step to code 0 | at most 1 uA | 0.599 uA | ff_hot |
| wakeup_low (project row), code 0 to the code nearest 2.5 MHz | at most 2 us | 1.64 us | tt |
| wakeup (project row), code 0 to the code nearest 5 MHz | at most 2 us | 1.12 us | ff_cold |
| wakeup_top (project row), code 0 to code 31 | at most 2 us | 0.83 us | ff_cold |
| psrr_f0 (project row), VDD to VOUT at 5 MHz (drawn core) | at least 30 dB | 35.8 dB | tt |
| ramp_forward (project row), ring junctions on a 10 us VDD rise | at most 300 mV | 3.9 mV | ss_cold |
| skew_step (project row), code step skewed through 00000 | at most 0.5 dB | -0.12 dB | ff_cold |
| vin_offset_fc (project row), fc shift with VIN's DC level 50 mV off VREF | at most 5% | 1.97% | ff_cold |
| vin_offset_q (project row), Q with VIN's DC level 50 mV off VREF | 1.6 to 2.4 | 2.133 | ff_hot |

Every row is met. The code map is centred for yield: bit 0 weighs 1.235 units, bit 4 15.75
and the offset legs 0.28 and 0.5 unit, which put code 2 at 2.506 MHz and code 18 at 7.644 MHz
at typical with code 31 at 7.780 MHz at the slow hot corner. Over 300 samples of seeds 2, 3 and
5 (`make yield` at commit 3a8d8cd) it misses code 2's 5% window in 4.3% of parts and code
18's in 0.67%, and no part misses codes 8, 1 (fast cold) or 31 (slow hot) (`doc/yield.md`, `doc/failures/code-map-yield.md`).
The spread at code 2 (2.3% sigma) is the conveyors' own, so CI's twenty samples all hold
only by chance, in about two draws of five, and no row judges the yield itself.
Stretch rows from the same run: integ_band_lo 0.84 MHz at ff_cold (met), integ_band_hi
17.4 MHz at ff_hot against 40 MHz (missed; a stretch row, printed by signoff and gating
nothing), q_tight 2.11 at ff_hot (met). `signoff/integ.toml` passes drc, pex and its rows (G0
of the drawn core at code 8), and its lvs item is pending under 'tool:'. The four planted
circuit faults are caught: bmirror's copies left short (typ_fc), bmirror's bit 2 leg left at
two units (model_step), the I_B switch left on in power-down (off_current) and the wake-up
boost left off (wakeup_low). Of the two layout faults, a loop diode drawn onto M2 is caught by
the netgen match of `make lvs`, and P1's isolbox rings drawn onto the VDD rail (which netgen
passes) by the well-net check of `make drawn`. Every sg13_hv finger is at most 10 um wide and
every channel at most 10 um long, in the leaf netlists and the extracted core alike, checked
by `make test`. `doc/tune.png` and `doc/burst.png` show the tuning curves and the burst of
that run, drawn from its raw files by `scripts/plot_curves.py`. The data sheet's rows are
from the same run and its curves from `make datasheet-runs` at the commit it names.

Records of the runs outside CI, each naming its commit: `doc/yield.md` and `doc/nearest.md`
of this release; `doc/phase_sweep.md` (integ's phase error at every code and corner, within
1.09 deg on the extracted core), `doc/mc.md` (30-sample mismatch set), `doc/crossings.md`
(the crossings of supply, temperature and passives), `doc/model.md` (the model beside a
31-code transistor sweep, within 2.1% at every code) and `doc/f31_room.md` (code 31 at ss_hot
over 40 samples of another seed), all from before the supply-rejection fixes and not run again
since. `doc/supply_split.md` records the split of the supply's paths before the fixes; the
split after them is a record of `make datasheet-runs` at commit 3a8d8cd.

## Supply rejection

Rejection of VDD's ripple at VOUT, at the code nearest 5 MHz with VIN AC-grounded through its
1 kOhm and VREF, IREF and the code held still:

| Figure | 1 MHz | 5 MHz | 10 MHz |
|---|---|---|---|
| Least over five corners | 42.9 dB | 35.8 dB (tt) | 36.0 dB |
| With VREF from VDD/2 through 100 Ohm and 10 nF | 22.6 dB | 31.5 dB | 34.5 dB |

The 5 MHz figure is row psrr_f0 of the run named under Results; the rest are from `make
datasheet-runs` at commit 3a8d8cd. Each conveyor's bias PMOS M9/M10 are 54 um, P9 follows VDD
through a 7 pF gate capacitor (MC9), the isolated wells' rings sit on VQ (VDD through 200 kOhm
and 5 pF, `ringq`), sfbuf's I_B has a 10 pF bypass (MCB), and a 40 fF MIM from VDD to D4
(CC4) cancels most of what M10 and the Z-side mirror still inject. The split of paths in the
data sheet shows that the figure rests on cancellation: bmirror's path stands at -185% to
-240% of the total over the five corners, against the conveyors' paths. VOUT follows the VREF pin
at about 0 dB, so the host's VREF must carry VDD's ripple at 5 MHz at least 56 dB down, and
VDD must rise from 0 V in 10 us or more, because VQ lags a faster rise (a 4 us rise
forward-biases a ring junction by 0.75 V; row ramp_forward holds the 10 us case under 4 mV).
`doc/failures/supply-rejection.md` gives the attempts, and `doc/supply_split.md` the split
before the fixes.

## Power-down

Code 0 powers the filter down. The code-zero detect `czdet` is a ratioed NOR whose weak load
charges a 0.2 pF MOS capacitor, so PD rises 76 to 129 ns after the code reads 00000 and
falls within a few ns of any bit rising; a code step whose bits pass through 00000 for a few
ns does not fire it. PD opens bmirror's I_B reference, clamps sfbuf's bias off and parks
VOUT at VSS. In bmirror, MCS holds SUM at VDD and MZ1 to MZ5 and MZD hold the copies' diodes
and the sink diode at VSS, so the bias chain stops at once rather than decaying as 1/t. Two
transmission gates (`pdswitch`) hold BP and LP at VREF. The reference diode keeps carrying
the 10 uA that the host forces into IREF.

On waking, a timer in bmirror (a 0.3 pF MOS capacitor that one unit leg discharges after PDB
rises) gives a boost of tens of uA (MBA, 12 um x 1 um off the IREF gate) into SUM for about 0.3 us, so SUM, each conveyor's ISS
diode and P9 with its 7 pF bypass slew together, and keeps the hold on BP and LP (HOLD) for
about 0.6 us, so the integrators start from VREF once their bias is close to the code's.
`doc/failures/wake-up.md` gives the attempts.

| Figure | Min | Max | Limit |
|---|---|---|---|
| VDD current 5 to 6 us after the step to code 0, IREF apart | 0.393 uA | 0.599 uA | at most 1 uA |
| Wake-up to within 1 dB, code nearest 2.5 MHz, 2.5 MHz tone | 1.08 us | 1.64 us | at most 2 us |
| Wake-up to within 1 dB, code nearest 5 MHz, 5 MHz tone | 0.82 us | 1.12 us | at most 2 us |
| Wake-up to within 1 dB, code 31, 7.5 MHz tone | 0.61 us | 0.83 us | at most 2 us |
| Delay from code 00000 to PD | 76 ns | 129 ns | |

The first four rows are the `off` bench in the run named under Results, the delay is from
`make datasheet-runs` at commit 158c477. Each wake-up runs under a tone of 50 mV peak from a
1 kOhm source, starts at the code, powers down for 3 us and wakes with BP and LP held at VREF.
The off bench runs this one tone level only, and a weaker tone, 20 mV peak from 1 kOhm, fails
the 2 us wake-up at ff_cold at code 1, the code nearest 2.5 MHz there. A start with BP and
LP at a rail is not simulated, because with the clamps the operating point in power-down
does not converge at ss_cold; it stands in `signoff/pending`. The detect's load draws 1.5 to
3.3 uA while the code is not 0 (an operating point of czdet alone at ss_hot, tt and ff_cold,
commit afcf7e8).

## Drawn core

The integrating core integ (P1, negres, the BP R0 bank, rzero_bp and the MIM) is drawn by
`layout/integ.tcl` with the kit's Magic generators and straight wires, and is 426.6 um x
75.5 um (32,184 um2, the figure integ.area_um2 of `signoff run signoff/integ.toml` in the
run named under Results). From
the left are negres, the R0 bank, P1 with rzero_bp in its free corner, and the MIM as one
63.1 um block. Each conveyor stacks its NMOS bias row, the loop NMOS M1 and M2 beside the
NMOS output mirror, the loop PMOS M3 and M4 beside the PMOS output mirror, and its PMOS bias
row. M1 and M2 each sit in their own isolated p-well with its body on its source, and M3 and
M4 each in an n-well on their source. The n-well rings of the isolated p-wells sit on VQ, a
labelled port that `ringq` filters from VDD, reached by one riser to a Metal5 track. Above
each conveyor's PMOS bias row (M9 and M10, 54 um each) lie two rows of nine fingers of MC9,
P9's 7 pF gate capacitor to VDD, and over the bias row the 40 fF MIM CC4 from VDD to D4,
its TopMetal1 entering from below. The bias mirrors and the 1:1 output mirrors are pair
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
`--schematic` at commit c4855d9:

| Code | G0 (dB) | fu (MHz) | Phase error (deg) | 5 deg band (MHz) |
|---|---|---|---|---|
| 2 | 38.2 (38.5) | 2.39 (2.36) | -0.18 (+0.24) | 0.35 to 13.5 (0.34 to 21.6) |
| 8 | 37.6 (37.9) | 4.87 (4.85) | -0.06 (+0.34) | 0.74 to 29.3 (0.71 to 45.2) |
| 18 | 36.9 (37.2) | 7.53 (7.52) | -0.04 (+0.37) | 1.17 to 45.0 (1.13 to 69.3) |

The drawn core adds about 0.4 deg of lag at every code, mostly from the wiring on P1's G1,
G3, D2 and D4. rzero_bp's triode (152 um) was set on the extracted netlist, so the drawn core
sits within 0.2 deg of -90 at typical and the schematic leads by about 0.3 deg. The upper
edge of the 5 deg band at code 8 fell from 35.2 MHz at commit afcf7e8 to 29.3 MHz here, with
the supply-rejection fixes in the core between them; which of them moved it was not traced,
and the edge is judged only by a stretch row.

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

Both commands were run in fresh clones of commit d8d2f0b with an empty HOME and a Python that
holds no package of the list first on PATH (the second beside the shared lock):

```
v=$(mktemp -d)/bare; python3 -m venv $v
PATH=$v/bin:$PATH HOME=$(mktemp -d) make typ            # 45 s: fc_mhz 5.027, power_mw 1.288
PATH=$v/bin:$PATH HOME=$(mktemp -d) CI=true bash .ci/run  # 1136 s on 8 cores, green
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
fixed-seed samples, `SEED` and `SAMPLES` to change them), `make crossings`, `make
phase-sweep`, `make yield` (the code map over 300 samples of three seeds, `doc/yield.md`)
and `make nearest` (the bracketed code search against the full one, `doc/nearest.md`); `scripts/plot_curves.py` draws the curves (run it with `.venv/bin/python3`). `make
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
compares), took 1136 s of wall time on an 8-core machine and 86.1 min of CPU time (84.1 min
user, 2.0 min system). That is over the plan's budget of 60 min of CPU, which is not met. The spec step took 533 s of wall time and the faults 551 s. The `off`
bench grew to about 190 CPU-s a corner (three wake-up transients of 7 to 9 us, each with a
step of at most 1 ns) and runs three times, for its rows and for the faults bias_switch_on
and wake_boost_off. The znode bench (100 runs with the drawn core) and the code-map rows
(100 tune runs) follow. CPU seconds a bench are not measured yet.
