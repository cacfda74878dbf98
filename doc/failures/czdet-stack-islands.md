# Operating points stalled by the first code-zero detect

## What failed
The first code-zero detect was a complementary five-input NOR (five PMOS in series, five
NMOS in parallel), an inverter and a slow-rise, fast-fall stage into a MOS capacitor. With it
in the filter, the `off` bench at tt ended with "Transient op failed, timestep too small" in
its code search, so signoff voided the run, and the hd3 bench, which ran clean before, went
through failed gmin stepping at several codes.

## Cause
At most codes the series PMOS stack leaves an island between two off devices. At code 7
(00111) the node between MP2 and MP1 sees MP2 and MP1 both off; at code 12 (01100) the node
between MP3 and MP2 does the same. In silicon leakage sets such a node and nothing depends
on it, but ngspice holds it by gmin alone, and gmin stepping of the whole filter then fails
at those codes. The bench falls back to a transient operating point, which is slow and, with
three copies of the filter in the off bench, once failed outright.

## Evidence
Runs of `signoff sim signoff/abalune.toml hd3 --corner tt`, counting "gmin stepping failed"
in the run log, on the working tree between commits a03b6aa and 6aa16fe:

| Circuit | gmin failures in the code search |
|---|---|
| filter with the complementary NOR | 8 (codes 6, 7, 12 and 15, two each) |
| the same with the detect removed, PD and PDB tied off | 0 |
| the same with the hold switches kept and the detect removed | 0 |
| the complementary NOR alone, operating point at codes 4, 7, 9 and 12 | 0, 2, 0 and 1 |

## Fix
The detect is now a ratioed NOR (commit 6aa16fe): five NMOS pull-downs against a weak load
of two 0.5 um x 10 um PMOS in series. No node of it can float, and the load current into 0.2 pF
while the code reads 00000 is also the slow rise that deglitches PD, so the delay stage went
away. The load draws 1.5 to 3.3 uA at codes 1 to 31 (ss_hot to ff_cold), under 2% of the
filter's supply current at code 1 (about 170 uA), and none at code 0. The hd3 bench at tt shows no
gmin failure with it. The off bench also keeps its two sleeping copies at the searched code
during the code search, so that the search runs no operating point in power-down.
