# Code map under mismatch, attempt 1: bias mirrors at four times the gate area

Change: the conveyors' bias mirrors M9 to M13 at four times their first gate area, at the
same W/L (M11 to M13 38 um x 4 um in four fingers, M9 and M10 108 um x 4 um in eight),
landed in commit cd36ee4.

Figures from the `tune` bench at ff_cold over 20 fixed-seed samples on the schematic, as
recorded in `../code-map-mismatch.md`.

Result: sigma of f1 at ff_cold fell from 3.1% to 2.6%. Turning mismatch off one group at a
time then showed that these mirrors were a small part of the spread (0.5% of sigma of f2 at
typical), and the conveyors' output mirrors and loops the larger part
(`../code-map-mismatch.md`).
