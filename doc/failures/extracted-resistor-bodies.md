# Operating point of the extracted core failing on resistor bodies

## What failed
Magic's capacitance netlist of integ, with only the isolated-well boxes added, gave G0 of
25.9, 26.0 and 33.8 dB at codes 2, 8 and 18 at typical, against 38.4, 37.9 and 37.2 dB on
the schematic. ngspice reported a singular matrix at nodes of the R0 bank, gmin and source
stepping failed, and the operating point came from a transient.

## Cause
Magic gives the body of every extracted rppd a node of its own, which only capacitors reach
(ext2spice marks it FLOATING). The 126 strips of the R0 bank leave 126 such nodes, 559 fF
of the 1305 fF that Magic extracts, and no DC path to any of them.

## Fix
scripts/integ_netlists.py drops every capacitor on a node that Magic marks floating. The
rppd model already holds the capacitance of the body to the substrate. The operating point
then converges, and G0 is 38.2, 37.6 and 36.9 dB, within 0.4 dB of the schematic.

## Runs
`make pex` at commit b9fab61, and the same bench on that extraction with the capacitors kept.
