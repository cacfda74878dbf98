# Code nearest 5 MHz: bracketed search

The near5, hd3, hd3_level, noise, off and psrr benches run at the code whose centre frequency
lies nearest 5 MHz at their corner and sample. `benches/nearest.inc` finds that code. It used to
run an AC analysis at every code from 3 to 16, 14 runs in each bench at each corner. It now
brackets the code in 2 to 4 runs from the tuning law, and the full search is kept as
`benches/nearest_full.inc` for the check below.

## Tuning law

bmirror sets I_SS = (code + 0.75) x 1 uA, and the X resistance of each conveyor falls roughly
as 1/sqrt(I_SS), so f0 rises roughly as sqrt(code + 0.75). From a measured peak f at
code n, the law puts 5 MHz at

    code = (n + 0.75) (5 MHz / f)^2 - 0.75

The X followers sit between weak and strong inversion, so the true f0 rises a little faster than
the law. In the transistor rows of the model sweep record (`doc/data/model_sweep.csv`) f0 goes
as (code + 0.75) to the power 0.56 from code 8 to 16 at tt, and from code 8 at ss_hot
(3.86 MHz) the law gives 13.9 where f0 crosses 5 MHz at 12.9. Over a few codes the law is off
by a small fraction of a code, so each run after the first is placed from the measured peak
nearest 5 MHz.

## Bracket

Each AC run places its peak as before: a parabola through the three highest points in dB over
log frequency, on a 100-point-per-decade sweep from 1.5 to 15 MHz. The search then runs as
follows.

- The first run is at code 8, the code that maps to 5 MHz at typical.
- Each further run goes to the law's code from the measured peak nearest 5 MHz, rounded, and
  kept strictly between the nearest measured codes below and above 5 MHz. No code is run twice
  and the open interval shrinks every run.
- The search stops when two neighbouring codes have been measured with their peaks either side
  of 5 MHz (at or below, and above). Because f0 rises with the code, every other code lies
  further from 5 MHz than one of these two. Code 1 measured above 5 MHz, or code 31 below it,
  also stops the search, because nothing lies beyond them.
- Of the measured codes, the one whose peak lies nearest 5 MHz in log frequency wins. A tie goes
  to the lower code, as in the full search.
- If the bracket is still open after four runs, `nearest_code` stays 0 and the bench prints
  "Error: no code found near 5 MHz", which voids its run rather than simulating a guessed code.
  No run below came to this.

The search takes two runs where code 8 and its neighbour straddle 5 MHz (tt and ff_hot), three
at most other corners, and four when the second and third runs land on the same side of 5 MHz,
as in the ss_hot samples that push code 13 just above it. The bracket can reach codes 1 to 31,
while the full search looks only at 3 to 16. Every corner and sample here has its code between
5 and 14, so the two ranges give the same answer.

The bracket relies on f0 rising with the code. Near 5 MHz one code step moves f0 by 4 to 10% at
the five corners. The full search assumes nothing about the order of the codes, and it agreed
with the bracket at every corner and sample below.

The law places the second run from code 8, and later runs from the peak nearest 5 MHz. A tuning
curve much steeper than the square root (f0 rising as the 0.7 power of I_SS, say) can leave the
bracket open after four runs when the code lies well above 8. The bench then prints the Error
line and its run is void, so the search fails loudly rather than picking a wrong code.

## Check against the full search

`runs/nearest.toml` adds the bench `benches/nearest_check.sp`, which runs the full search and
then the bracketed search on the same circuit in one deck, with VIN driven from 1 kOhm, and
prints both codes, the AC runs each took, the two bracketing codes and the margin to a tie. The
margin is the shift of every peak, in percent, that would move 5 MHz past the geometric mean of
the two bracketing peaks and so change the code. The run gates nothing. `make nearest JOBS=2`
at commit cb7323d ran

    signoff sim runs/nearest.toml nearest --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2
    signoff sim runs/nearest.toml nearest --samples 20 --seed 5 -j 2

At the five corners (drawn integ core extracted, the other cells schematics):

| Corner | Full search, code | Full search, AC runs | Bracketed, code | Bracketed, AC runs | Bracketing peaks | Margin to a tie |
|---|---|---|---|---|---|---|
| tt | 8 | 14 | 8 | 2 | 7 at 4.688, 8 at 5.002 MHz | 3.26% |
| ss_cold | 10 | 14 | 10 | 3 | 9 at 4.843, 10 at 5.114 MHz | 0.48% |
| ss_hot | 13 | 14 | 13 | 3 | 13 at 4.997, 14 at 5.189 MHz | 1.84% |
| ff_cold | 5 | 14 | 5 | 3 | 5 at 4.900, 6 at 5.366 MHz | 2.55% |
| ff_hot | 7 | 14 | 7 | 2 | 7 at 4.872, 8 at 5.197 MHz | 0.64% |

ss_cold and ff_hot lie nearest a tie. The mismatch set ran 20 samples at each of tt, those two
corners and ss_hot, where code 13 peaks within 0.1% of 5 MHz and the bracket has to take its
fourth run whenever a sample pushes that peak above 5 MHz:

| Corner | Samples | Codes chosen (both searches) | Bracketed AC runs | Least margin to a tie |
|---|---|---|---|---|
| tt | 20 | 8 in all 20 | 2 in all 20 | 0.064% |
| ss_cold | 20 | 10 in 15, 9 in 5 | 3 in all 20 | 0.026% |
| ss_hot | 20 | 13 in 19, 14 in 1 | 3 in 10, 4 in 10 | 0.27% |
| ff_hot | 20 | 7 in 12, 8 in 8 | 2 in all 20 | 0.008% |

The two searches chose the same code in all 80 samples, including the samples within 0.1% of a
tie, and the bracket never needed more than four runs. The four crossing corners of
`runs/crossings.toml` (ss_cold_3v6, ff_hot_3v0, ss_bcs, ff_wcs) also agreed, at codes 9, 8, 9
and 8 in 2 to 3 runs. That run used a configuration of its own, not kept, which includes
`runs/crossings.toml` and adds this bench, at commit cb7323d.

## CPU time

Each bench was run at tt with `-j 1` under `/usr/bin/time`, alternating the search of commit
b13ead1 with that of commit cb7323d in the same tree:

    signoff sim signoff/abalune.toml near5 --corner tt -j 1
    signoff sim signoff/abalune.toml psrr --corner tt -j 1

CPU seconds (user and system) of the whole signoff command:

| Bench | Round | Full search | Bracketed search | Saved |
|---|---|---|---|---|
| near5 | 1 | 26.0 | 18.7 | 7.3 |
| near5 | 2 | 26.3 | 19.5 | 6.8 |
| near5 | 3 | 21.2 | 16.0 | 5.3 |
| near5 | 4 | 27.1 | 19.8 | 7.3 |
| near5 | 5 | 22.9 | 15.3 | 7.6 |
| psrr | 1 | 12.2 | 5.3 | 6.9 |
| psrr | 2 | 12.0 | 5.2 | 6.8 |
| psrr | 3 | 9.3 | 5.1 | 4.2 |
| psrr | 4 | 12.0 | 5.4 | 6.6 |
| psrr | 5 | 10.2 | 4.8 | 5.3 |

Both benches found code 8 in two runs in place of 14, and the median saving is 7.3 CPU-s in
near5 and 6.6 CPU-s in psrr, whose cost falls to less than half. The machine was shared, with a
load average of 4 to 12 on 8 cores, and the same command varied by about 30% in CPU seconds
between rounds (the full search's near5 took 15.6 CPU-s on a quieter machine before the
series). The saving is therefore given as a range: 4.2 to 7.6 CPU-s per search at tt, or 0.35 to
0.63 CPU-s per AC run left out.

In a whole sign-off run the search runs in near5, hd3, off and psrr at the five corners, 20
searches. At the five corners the bracket takes 13 runs per bench where the full search took 70,
so a whole run makes 228 fewer AC runs, about 80 to 145 CPU-s by the figures above. This is an
estimate from the tt runs, not a measured whole run.

## Benches at tt

`signoff sim signoff/abalune.toml near5 hd3 psrr --corner tt -j 2` was run with the search of
commit b13ead1 and again at commit cb7323d, into separate output folders. Every bench chose code 8, and every
printed figure and every row value was identical in both runs:

| Bench | Some of the figures at tt |
|---|---|
| near5 | fc_err_pct 0.2366, q 1.9873, gain_db 5.6555, decay_db 90.481 |
| hd3 | hd3_dbc -56.694, vout_pp_mv 197.44 |
| psrr | psrr_1mhz_db 43.85, psrr_5mhz_db 34.808, psrr_10mhz_db 38.598, psrr_vref_5mhz_db 32.075 |
