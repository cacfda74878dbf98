# Operating point of the extracted core failing on resistor bodies

## What failed
The first extracted netlist of integ gave G0 of 32.0, 33.7 and 32.1 dB at codes 2, 8 and 18
at typical, 5 to 6 dB under the schematic. ngspice reported a singular matrix at a node of
the R0 bank, gmin and source stepping failed, and the operating point came from a transient.

## Cause
Magic gives the body of every extracted rppd a node of its own, which only capacitors reach
(ext2spice marks it FLOATING). The 126 strips of the R0 bank left 126 such nodes, 486 fF
of the 1238 fF that Magic extracted, and no DC path to any of them.

## Fix
scripts/integ_netlists.py drops every capacitor on a node that Magic marks floating. The
rppd model already holds the capacitance of the body to the substrate. The operating point
then converges at once, and G0 is 38.4, 37.9 and 37.2 dB, within 0.4 dB of the schematic.

## Runs
`signoff sim signoff/abalune.toml integ --corner tt` on the extracted netlist of the layout
script at commit d3deaad, before and after the change.
