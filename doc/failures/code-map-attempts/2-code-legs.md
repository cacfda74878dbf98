# Code map under mismatch, attempt 2: long code legs in bmirror

Change: bmirror's code legs as 8 um x 16 um unit fingers at about twice the overdrive, and
the PMOS sum diode and its copies at L = 8 um, landed in commit cd36ee4.

Figures from the `tune` bench over fixed-seed samples on the schematic, as recorded in
`../code-map-mismatch.md`.

Result: sigma of f1 at ff_cold 2.4%, sigma of f2 at typical 1.85% over that sample set. The
bmirror part of the spread fell by about three. The longer bias sources carry less
channel-length current, so every centre frequency fell by about 6% and the code map had to
be reshaped (attempt 3).
