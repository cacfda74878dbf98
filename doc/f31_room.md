# Room for code 31 at the slow hot corner

Code 31 at ss_hot sets the top of the tuning range. Both MIMs were trimmed from 63.1 to
62.8 um square (0.95% less C), which raises every centre frequency by about 0.9% and takes
no headroom from the stacks. The nominal f31 at ss_hot on the drawn core is 7.7957 MHz,
against 7.7258 MHz before the trim (`signoff sim signoff/abalune.toml tune --corner
tt,ss_hot,ff_cold --samples 0` at commits 3b337b4 and 85862d2).

We ran 40 mismatch samples at ss_hot with a seed that CI does not use:

```
signoff sim signoff/abalune.toml tune --corner ss_hot --samples 40 --seed 7 -j 8
```

at commit 3b337b4 (samples 70001 to 70040):

| Figure | Value |
|---|---|
| f31, least of 40 | 7.6871 MHz (sample 70037) |
| f31, greatest of 40 | 7.8785 MHz |
| f31, mean | 7.7872 MHz |
| f31, sigma | 43.4 kHz (0.56%) |
| Nominal f31 over 7.5 MHz | 6.8 sigma |

The same tree at tt, `signoff sim signoff/abalune.toml tune --corner tt --samples 40 --seed 7
-j 8` at commit 18b0988, put f2 at 2.4152 to 2.6006 MHz (sigma 1.95%), f8 at 4.9006 to
5.1250 MHz (1.17%) and f18 at 7.5692 to 7.8234 MHz (0.84%), so the code-map rows at typical
hold over these 40 samples as well as over CI's 20. With a sigma of about 2%, f2 still falls
outside 2.375 to 2.625 MHz in about 1% of parts by a normal estimate.
