# Z-node ratio after the longer bias mirrors

## What failed
After the conveyors' bias mirrors went to L = 4 um, the znode bench read a least ratio of
0.96 at ff_hot (LP node, code 31) against the row's 1.2, and 1.26 at typical.

## Cause
The longer bias sources raise the Y-port and Z-port resistances of every conveyor, so each
integrating node's own Rz rose while R_neg = -8 (Rx + R0) stayed where it was.

## Fix
R_unit of the R0 banks raised to 1.31 MOhm on BP (from 1.14 MOhm) and 2.44 MOhm on LP (from
1.74 MOhm). The least ratio is now 1.33 at ff_hot over 20 samples, and integ_g0 keeps 35.7 dB
at ss_cold code 18.

## Runs
`signoff sim signoff/abalune.toml znode start --corner tt,ff_hot` before the change and
`signoff sim signoff/abalune.toml znode --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` after
it, both with the default 20 samples, on the netlists of commit 1da8e33 and the state just
before it.
