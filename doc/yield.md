# Code-map yield

bmirror sets the code map. Its legs sum into I_SS, and the sampled rows of the sign-off
configuration hold the map under mismatch: codes 2, 8 and 18 at typical within 5% of 2.5, 5
and 7.5 MHz (typ_f2_mc, typ_f8_mc, typ_f18_mc), code 1 at the fast cold corner at most
2.5 MHz (tuning_low_mc) and code 31 at the slow hot corner at least 7.5 MHz (tuning_high_mc).
CI judges them over 20 samples of signoff's default seed (0). This note gives the miss rate
of each row over 300 samples of three other seeds.

## Method

`make yield` runs the tune bench through `runs/yield.toml` for seeds 2, 3 and 5 with 100
samples each:

```
signoff sim runs/yield.toml tune --samples 100 --seed S -j 3 --out build/yield/seed_S
```

Each sample is one tune run of the whole filter (integ from its extracted netlist, the other
cells from their schematics), with AC sweeps at codes 1, 2, 8, 18 and 31. The samples run at
tt, ff_cold and ss_hot, the corners of the five rows, and each seed also runs the five corners
once without mismatch. `runs/yield.toml` adds a row for each figure with statistic "3sigma",
so signoff also judges the mean and three sigma of each seed against the same limits.
`scripts/code_yield.py` reads every sample's figures from the run folders, counts the samples
outside each row's limits (a sample that printed no figure counts as a miss) and writes them
all to `doc/data/yield.csv`. One tune run takes about 3 s of CPU, and the 915 runs of `make
yield JOBS=3` took 19 min of wall time and 45 min of CPU time.

Every sample is drawn afresh for each seed, so a count below is a count of parts. With 300
samples, a row with no miss has a rate under 1% at 95% confidence.

## Miss rates

`make yield JOBS=4` at commit 3a8d8cd, the released circuit (the legs centred as weighting C
of the failure record "Centring the code map", with the wake-up devices in bmirror), whose
record is `doc/data/yield.csv`:

| Row | Corner | Misses | Rate | Nominal (MHz) | Mean (MHz) | Sigma | Least | Greatest | Room |
|---|---|---|---|---|---|---|---|---|---|
| typ_f2_mc | tt | 13 of 300 | 4.3% | 2.506 | 2.506 | 2.32% | 2.363 | 2.673 | 2.04 sigma |
| typ_f8_mc | tt | 0 of 300 | 0% | 5.016 | 5.018 | 1.47% | 4.826 | 5.225 | 3.15 sigma |
| typ_f18_mc | tt | 2 of 300 | 0.67% | 7.644 | 7.645 | 1.08% | 7.429 | 7.878 | 2.77 sigma |
| tuning_low_mc | ff_cold | 0 of 300 | 0% | 2.161 | 2.161 | 3.03% | 1.981 | 2.353 | 5.16 sigma |
| tuning_high_mc | ss_hot | 0 of 300 | 0% | 7.780 | 7.781 | 0.73% | 7.631 | 7.944 | 4.95 sigma |

The devices added to bmirror redraw every sample, so these 300 parts are not those of the
runs below. On the same parts, weighting C took code 2 from 15 misses to 9; on these, 13.
The difference between the two draws is within the count's own spread (about 3 parts), and
a normal spread with these means and sigmas predicts 3.3% at code 2 and 0.3% at code 18.

## Before centring

`make yield JOBS=3` at commit 640b4a5, with the legs as first built (I_SS = (code + 0.75) x
1 uA):

| Row | Corner | Misses | Rate | Nominal (MHz) | Mean (MHz) | Sigma | Least | Greatest | Room |
|---|---|---|---|---|---|---|---|---|---|
| typ_f2_mc | tt | 15 of 300 | 5.0% | 2.480 | 2.473 | 2.27% | 2.302 | 2.640 | 1.75 sigma |
| typ_f8_mc | tt | 0 of 300 | 0% | 5.002 | 4.993 | 1.45% | 4.786 | 5.218 | 3.36 sigma |
| typ_f18_mc | tt | 1 of 300 | 0.33% | 7.692 | 7.681 | 1.08% | 7.439 | 7.945 | 2.34 sigma |
| tuning_low_mc | ff_cold | 0 of 300 | 0% | 2.142 | 2.134 | 3.01% | 1.944 | 2.318 | 5.69 sigma |
| tuning_high_mc | ss_hot | 0 of 300 | 0% | 7.776 | 7.769 | 0.74% | 7.610 | 7.963 | 4.66 sigma |

Room is the distance from the mean to the nearer limit. Of the 15 parts that missed code 2,
14 were low. Seed 3 lost 9 of them and one at code 18, seeds 2 and 5 three each at code 2.

The spread is common to the whole map. Over the tt samples, the logarithms of f1, f2, f8, f18
and f31 correlate by 0.94 to 1.00, and their sigma falls with I_SS (2.9% at code 1, 2.3% at
code 2, 1.45% at code 8, 1.1% at code 18, 0.9% at code 31). Mismatch between the legs would
give codes 2, 8 and 18 independent errors, because each code uses other legs, and the legs'
own mismatch is near 0.5% at code 1. The spread is the conveyors' own (their output mirrors and loops,
the failure record "Code map under mismatch"), and it grows as their current falls. The legs can move the centre of each code
but not this spread, so code 2 keeps a floor of about 2.8% misses even when centred exactly
(5% is 2.2 sigma on either side).

## Three-sigma picture

Mean and three sigma over the 300 samples of each row at commit 640b4a5, against its limits:

| Row | Limit (MHz) | Mean - 3 sigma | Mean + 3 sigma | Within |
|---|---|---|---|---|
| typ_f2_mc | 2.375 to 2.625 | 2.305 | 2.642 | no, on both sides |
| typ_f8_mc | 4.75 to 5.25 | 4.776 | 5.210 | yes |
| typ_f18_mc | 7.125 to 7.875 | 7.432 | 7.930 | no, high side |
| tuning_low_mc | at most 2.5 | | 2.327 | yes |
| tuning_high_mc | at least 7.5 | 7.596 | | yes |

Signoff's own "3sigma" rows of `runs/yield.toml`, judged on each seed alone, agree: yield_f2
and yield_f18 miss at all three seeds, yield_f8 misses at seed 3 only (4.741 MHz against
4.75 MHz), and yield_low and yield_high hold at all three.

A normal spread with these means and sigmas predicts 4.4% of parts out at code 2 and 1.0% at
code 18, against the 5.0% and 0.33% counted. Codes 8, 1 (fast cold) and 31 (slow hot) hold
at least 3.3 sigma of room. The map's miss rate is set by code 2, and by code 18 to a lesser
degree.

## Centring

Code 2 sat 0.8% under its centre and code 18 2.6% over it. We tried three weightings of
bmirror's legs to centre them (the failure record "Centring the code map"). Code 18 can come
down about 1% without taking current from code 31, and code 2 can be centred. Centred, code 2
still misses about 3% of parts, because its 2.3% sigma comes from the conveyors, which the
legs do not touch. The centred weighting is the released one.
