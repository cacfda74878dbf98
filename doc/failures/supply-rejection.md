# Supply rejection at f0

## What failed
The filter rejected VDD's ripple by only 17 dB at 5 MHz (39.7 / 17.0 / 22.4 dB at 1 / 5 / 10 MHz,
tt, code 8, extracted integ core), so ripple on a patch's supply reached VOUT almost unattenuated
at the filter's own centre. The specification's budget asks for 30 dB at every corner.

## Cause
`scripts/supply_split.py` (run by `runs/supply_split.toml`) drives each VDD terminal of the
filter apart and projects each path on the total. On the schematic at tt and 5 MHz (19.2 dB),
the paths were: the conveyors' top PMOS M9/M10 (P9 lagging VDD through its load, and M10's
Cgd and drain junction straight into G1) about 61%, the Z-side PMOS mirrors about 20%, the
isolbox rings on VDD about 20%, sfbuf's I_B mirror about 12%, with bmirror's path cancelling
part of the rest. All but sfbuf's path enter at BP and LP and are shaped by the band-pass.

## Attempts and fixes
1. P9 and D2 bypassed to VDD (20 pF and 5 pF): 30.7 dB, but D2 carries the signal, so its
   capacitor is a pole in the integrator: f0 fell to 3.76 MHz with Q near 18. Dropped; no node
   of the signal path may take a bypass.
2. On the schematic, per path: M9/M10 halved to 54 um (their drain junction and P9's load
   halve), P9 bypassed by an ideal 20 pF, the rings moved to a node filtered from VDD, and
   I_B bypassed: 36.4 dB at tt, but the wake-up row read 2.32 us at tt (2 us allowed), because
   I_SS must pull P9's bypass down by 0.87 V after power-down. The bypass became a PMOS gate
   capacitor of 18 fingers 10 um x 10 um (about 7 pF at its operating point): it is depleted
   while P9 sits at VDD in power-down, so it costs little of the wake-up (1.42 us at ff_cold on
   the schematic). With 5 and 10 pF the rejection read 30.6 and 33.7 dB at ff_cold; 7 pF keeps
   the wake-up further from its limit.
   Removing the PMOS of the power-down switches gave 0.3 dB and a longer I_B mirror channel
   nothing measurable, so both stay as they were. The rings sit on VQ from `ringq` (200 kOhm
   rhigh and 5 pF); sfbuf's I_B has a 10 pF gate capacitor (MCB) to VDD. Schematic: 32.2 to
   32.9 dB.
3. The drawn core read 28.3 dB at tt against 32.9 dB on the schematic. The extracted netlist
   has 7.7 to 8.5 fF from P9 to G1 and 3.6 fF from VDD to G1 in each conveyor (M10's drains
   beside P9's gates and strap), and P9's riser ran 1 um beside the Z riser to OUT (4.6 and
   5.7 fF). Removing the G1 capacitors from the extracted netlist gave 30.6 dB and removing
   those on OUT and IN 29.5 dB, while an ideal P9 bypass gave only 29.1 dB: the wiring into G1
   and OUT, not P9's lag, was what the drawing added. The Z riser moved 3 um from P9's (P9 to
   OUT 2.7 and 3.7 fF) and the G1 drain track to the top of M10's row. What is left is
   cancelled where it arrives: a MIM of 40 fF from VDD to D4 (CC4) injects VDD's ripple into
   the NMOS half of the Z mirror, which takes it out of Z with the opposite sign of what M10
   and the PMOS mirror put in. 20, 40 and 60 fF gave 31.7, 34.7 and 34.3 dB at tt; with 40 fF
   the five corners read 34.4 to 36.3 dB and Q at tt 1.99.
4. The rings on VQ made signoff's DRC fail NW.b1 (1.8 um of p-well between n-wells on
   different nets: VQ's rings and the loop PMOS wells on Y and X), so the loop PMOS rows rose
   by 0.3 um. CC4's TopMetal1 first came in from the side, 1.3 um from its own top plate
   (MIM.e, TM1.b); it now enters from below.

## A fast supply rise
VQ lags VDD by its RC of about 1 us. On a 4 us rise (`benches/ramp.sp` at rise=4u, tt) LP
swings up as the integrators start while VQ is still 0.9 V under VDD, and the ring of LP's
p-well is forward-biased by 0.75 V; at 10 us the most is 3.1 mV, and at 20 us 1.6 mV. The data
sheet asks for a rise of 10 us or slower, and the row `ramp_forward` checks it at five corners.
No PMOS well or source moved off VDD.

## The code map moved
The first `.ci/run` of these fixes (commit ed692b4) missed typ_f2_mc (2.669 MHz at tt, sample
16) and typ_f18_mc (7.948 MHz, same sample): the fixes raised every centre frequency by about
0.8% (f2 2.514 to 2.532 MHz, f18 7.711 to 7.773 MHz, f31 at ss_hot 7.796 to 7.853 MHz), about
two thirds of it from the halved M9/M10 (a copy with 108 um read f18 7.730 MHz) and the rest
from the other changes, while the new devices redraw CI's samples. The sigma did not change
(f2 57 kHz either way). Both MIMs went back from 62.8 to 63.1 um square (0.95% more C) and the
offset leg MLT from 0.3 to 0.25 unit (2.4 to 2.0 um), which lowers code 2 the most: at tt f2
2.480 MHz (20 samples 2.402 to 2.616), f18 7.692 MHz (7.572 to 7.865), and f31 at ss_hot
7.776 MHz, still over the 7.75 MHz that E5 asks for. The room left on f18 (7.865 against
7.875 MHz) is thin; centring the map is the code-map yield work that follows. The same run
found the model bench's block netlists still without the VQ port (its decks call the cells by
position); they now give VQ the VDD, which carries no AC there.

## A data-sheet bench that stalled
With these circuits `benches/start_vref.sp` (VREF, IREF and the code up 10 us before VDD) stopped
at tt with "Timestep too small" on CODE0 as VDD passed 2 V, and ran on for over 14 minutes at
ff_hot. A ceiling of 50 ns on the time step runs it at the five corners, and BP and LP sit
within 15 mV of VREF 40 us after VDD is up.

## A fault in the split itself
The first split of the extracted core read a flat 13 dB at code 3: the script renamed every
word with a dot, so Magic's capacitor values (1.39f) became 1__39f, read as 1 F. It now renames
only net names (a dot followed by a letter).

## Runs
`signoff sim signoff/abalune.toml psrr --corner tt` (and the other corners, `near5`, `off`,
`tune`, `ramp`), and `signoff sim runs/supply_split.toml split --corner tt --samples 0`, with
and without `--schematic`, on the work tree of the commit that brings this note, each variant
applied to the netlists in build/ before the run.
