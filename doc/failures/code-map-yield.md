# Centring the code map

## What failed

With I_SS = (code + 0.75) x 1 uA, the typical map sits at 2.480, 5.002 and 7.692 MHz at codes
2, 8 and 18 (0.8% low, on centre and 2.6% high). Over 300 mismatch samples of seeds 2, 3 and
5 (`make yield` at commit 640b4a5, the record "Code-map yield"), code 2 missed its 5% window
in 15 parts (5.0%) and code 18 in one (0.33%). We set out to centre the map with the weights
of bmirror's legs alone. A weighting was found that centres code 2 and brings code 18 down
1%, and it meets every row at the five corners. It was first set aside because it failed
typ_f2_mc on CI's own seed, and then kept once the wake-up devices redrew CI's samples.

## Cause

Two limits meet at code 2:

- Its spread is not in the legs. Over the tt samples the logarithms of f1 to f31 correlate by
  0.94 to 1.00, and their sigma falls with I_SS (2.3% at code 2, 1.1% at code 18). The
  conveyors' output mirrors and loops carry it (the failure record "Code map under
  mismatch", section "Where the spread comes from"). Centred, 5% is 2.2 sigma on either side,
  so about 3% of parts miss code 2 whatever the legs do.
- CI's 20 samples of seed 0 hold a part 2.4 sigma fast at code 2 (sample 16, 2.616 MHz at
  today's centre, 0.3% under the limit). Raising code 2 by 1% to the middle of its window
  takes that sample to 2.642 MHz. CI's centre for code 2 must stay under about 2.49 MHz,
  while the yield's best centre is 2.505 MHz.

Code 18 is bound by code 31. With bit 4 weighing D4 more than the bits below it, and o the
offset that every code from 2 up gets,

    I18 = I31/2 + I2 + (D4 - o)/2

Code 31 at ss_hot has 7.776 MHz against the 7.75 MHz it needs for three sigma of room, so
I31 cannot fall. Centring f18 at 7.5 MHz needs 3.9% less current at code 18, which would cost
code 31 about 4.6% of its current (f31 at ss_hot near 7.55 MHz). A smaller D4 or a larger
offset with a smaller bit 1 is all that is left. D4 is bounded by model_step: the model's fc
rises about 0.6 times the step in I_SS, less a loss at each carry that grows with the bits
that switch (0.5% at 29 to 30, 0.7% at 27 to 28, 0.8% at 23 to 24, 0.9% at 15 to 16 at tt), so
D4 of 0.5 unit keeps the 15 to 16 step near 1%. A larger offset raises code 8 unless bit 3
shrinks, and bit 3 must stay over bits 0 to 2 for the 7 to 8 step. With code 8 held within
1%, code 18 can fall about 1.6% in I_SS and 1% in fc.

## Attempts

Each weighting is a change of widths in bmirror only, on top of commit 640b4a5, rebuilt with
`make netlist` and run with `signoff sim signoff/abalune.toml tune --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3` and the same for the model bench. Weights
are in units of the 8 um x 16 um finger (1.035 uA in simulation), MLH and MLT in um of width.
Frequencies in MHz, model_step is the least over the five corners (ff_cold in every case).

| Weighting | w0, w1, w2, w3, w4 | MLH, MLT | f2 tt | f8 tt | f18 tt | f1 ff_cold | f31 ss_hot | model_step |
|---|---|---|---|---|---|---|---|---|
| As built | 1, 2, 4, 8, 16 | 4, 2 | 2.480 | 5.002 | 7.692 | 2.142 | 7.776 | 1.39% |
| A, every bit | 1.206, 1.866, 4.172, 7.923, 15.656 | 2.4, 5.02 | 2.505 | 5.035 | 7.621 | 2.151 | 7.776 | 0.87% |
| B, MLT only | 1, 2, 4, 8, 16 | 4, 2.4 | 2.509 | 5.018 | 7.703 | 2.142 | 7.782 | 1.39% |
| C, bits 0 and 4 | 1.235, 2, 4, 8, 15.75 | 2.25, 4.1 | 2.506 | 5.016 | 7.644 | 2.161 | 7.780 | 0.95% |

1. A sets every carry at its least margin (D1 to D4 of 0.66, 1.1, 0.68 and 0.49 unit) and
   brings code 18 lowest. It resizes bits 1 to 3, where the planted fault of bit 2 applies its
   patch, so that fault could no longer run.
2. B raises only the offset. It centres code 2, and code 18 rises with it.
3. C keeps bits 1 to 3 and moves 0.25 unit from bit 4 to bit 0, so code 31 keeps its current
   and code 18 loses it. Over the five corners f1 is at most 2.161 MHz, f31 at least
   7.780 MHz, model_step 0.95% to 1.09% and model_f0 at most 0.59%. At commit f94a83d,
   which held C, `signoff sim signoff/abalune.toml typ --corner tt` read typ_fc 5.027 MHz,
   and znode and near5 at the five corners without mismatch read a Z-node ratio of at least
   1.379 (ff_hot) and Q 1.90 to 2.11.

`make yield JOBS=3` on C (commit f94a83d, whose record is `doc/data/yield.csv` at commit 96770b2):

| Row | Misses of 300, as built | Misses of 300, C | Mean, C (MHz) | Sigma, C | Room, C |
|---|---|---|---|---|---|
| typ_f2_mc | 15 (5.0%) | 9 (3.0%) | 2.499 | 2.26% | 2.19 sigma |
| typ_f8_mc | 0 | 0 | 5.008 | 1.45% | 3.35 sigma |
| typ_f18_mc | 1 (0.33%) | 1 (0.33%) | 7.633 | 1.08% | 2.92 sigma |
| tuning_low_mc | 0 | 0 | 2.153 | 3.00% | 5.36 sigma |
| tuning_high_mc | 0 | 0 | 7.772 | 0.74% | 4.72 sigma |

Code 2's misses split 6 low and 3 high. The one part out at code 18 is the same sample in
both runs (30033, 7.945 and then 7.896 MHz), a part fast over the whole map. The next highest
f18 fell from 7.874 to 7.826 MHz. A normal spread with C's means and sigmas predicts 2.7% at
code 2 and 0.17% at code 18.

Then `signoff sim signoff/abalune.toml tune -j 3` on C, the rows as CI runs them (20 samples
of seed 0), read typ_f2_mc at 2.642 MHz in sample 16, a miss. Every other row held.

## What stands

C is kept. The wake-up boost, timer and clamps added to bmirror redraw the mismatch samples
of every run, and the `.ci/run` of commit 56a1005, with the legs as built, missed typ_f2_mc
at sample 17 (2.360 MHz, low). A fixed seed passes or fails these rows by chance: with 3 to
5% of parts out at code 2, twenty samples all hold in only 36 to 54% of draws. The choice
between the weightings therefore rests on the yield over seeds 2, 3 and 5 alone, where C
took code 2's misses from 5.0% to 3.0% on the same parts. With the wake-up devices the
samples are drawn anew, and `make yield` at commit 3a8d8cd counts 4.3% at code 2 and 0.67%
at code 18 (`doc/yield.md`).

- Code 2 reaches three sigma only if its sigma falls from 2.3% to 1.7%, in the conveyors.
- Until then code 2 misses about 4% of parts, and CI's 20-sample rows pass only by chance.
