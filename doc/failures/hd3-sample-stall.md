# Stalled hd3 transient of one mismatch sample

## What failed
In `make mc` at seed 1 the hd3 transient of sample 10005 at typical was still running when
signoff stopped it after 30 minutes, so mc_hd3 was not measured. The other 29 samples read
-57.6 to -55.0 dBc. `signoff sim runs/mc.toml hd3 --corner tt --samples 5 --seed 1 -j 3` at
commit 0e11901 is the smallest run that reaches that sample, and it gives the same result.
The nominal run and samples 10001 to 10004 finish in 25 to 30 s each, and 10005 times out.

## Evidence
- The operating point of sample 10005 is an ordinary one. Its initial transient solution
  lies within 10 mV of the nominal run at every node (BP 5.1 mV, LP 7.9 mV and VOUT 2.0 mV
  lower). Every hd3 run, the nominal one included, goes through dynamic gmin stepping at
  each operating point, and none falls back to a transient one.
- The transient crawls from its first step. With the progress print of ngspice turned on,
  sample 10005 had reached 9.6 ps after about 200 s, at steps near 13 fs. A healthy sample
  takes 8010 steps of 0.5 ns over the 4 us. The log holds no "timestep too small", but a
  trial that paused the same transient at 5 ps ended with "Timestep too small ... trouble
  with node vdd#branch".
- Two lines of the extracted netlist are wrong by twelve orders of magnitude: XM15
  (sg13_hv_pmos, every terminal on VDD) with as=2.6076e+11p and XM42 (sg13_hv_nmos, every
  terminal on VSS) with as=2.9514e+11p. Magic puts the lumped diffusion of each rail on one
  device and writes it as as=0.26076n and as=0.29514n. The finger merge in
  `scripts/integ_netlists.py` knew only the letters p, u and m, so it read the n as 1 and
  wrote 0.26 and 0.30 m2. With the bottom junction capacitance of the kit (0.81 and
  0.86 fF/um2) that is 0.21 and 0.25 mF on the internal source node of each dummy.
- A copy of the deck of sample 10005 with only these two areas corrected finished in 30 s.

We read the stall as follows. The dummies carry no signal, and the AC benches do not see
them. In a transient, roundoff moves the internal source node of XM15 by 0.1 to 2 pV from
VDD in our short trials. Through 0.2 mF at femtosecond steps that is a few microamperes in
the supply branch, far above its Newton tolerance of about 40 nA (reltol=1e-4 of 0.39 mA).
A shorter step only raises C/dt, so a sample that falls into this early rarely gets out.

Most samples got out. In the 30-sample run at commit 0e11901, 27 samples took 22 to 46 s,
sample 10025 took 179 s and sample 10017 took 633 s. Rerun alone with `rusage`:

| Sample | Netlist | Accepted steps | Rejected steps | Newton iterations | Transient (s) |
|---|---|---|---|---|---|
| 10004 | 0e11901 | 8013 | 1 | 23936 | 20.8 |
| 10004 | 903b8a8 | 8010 | 0 | 23829 | 18.1 |
| 10017 | 0e11901 | 31068 | 7688 | 867232 | 607 |
| 10017 | 903b8a8 | 8010 | 0 | 23826 | 16.9 |
| 10025 | 0e11901 | 13844 | 1945 | 236556 | 153 |
| 10025 | 903b8a8 | 8010 | 0 | 23806 | 19.4 |
| 10005 | 0e11901 | not finished | | | over 1800 |
| 10005 | 903b8a8 | 8010 | 0 | 24111 | 19.9 |

## Fix
`scripts/integ_netlists.py` reads the scale letters f, p, n, u and m and stops on any other
letter (commit 903b8a8), and `tests/test_integ_netlists.py` covers both cases. The bench and
the circuit are unchanged. The two dummies now carry 260.76 and 295.14 um2 of source area,
and the extracted netlist differs from the one before in these two lines only.

## Runs
Before at commit 0e11901 and after at commit 903b8a8, with `make netlist drawn` and then
`signoff sim signoff/abalune.toml hd3 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` and
`signoff sim runs/mc.toml hd3 --corner tt --samples 30 --seed 1 -j 3`:

| Run | Before | After |
|---|---|---|
| tt | -56.904 dBc | -56.904 dBc |
| ss_cold | -58.880 dBc | -58.880 dBc |
| ss_hot | -68.295 dBc | -68.295 dBc |
| ff_cold | -51.682 dBc | -51.682 dBc |
| ff_hot | -56.395 dBc | -56.395 dBc |
| tt, the 29 samples other than 10005 | -57.556 to -54.956 dBc | the same values to 0.0001 dB |
| tt, sample 10005 | timed out after 30 min | -56.524 dBc at 197.0 mVpp |
| Five corners, wall and user CPU time | 59.8 s, 149 s | 49.9 s, 122 s |
| Nominal and 30 samples, wall and user CPU time | 30 min 41 s, 58.0 min | 4 min 31 s, 12.7 min |

mc_hd3 is met on the 30 samples, worst -54.956 dBc at sample 10023. The integ bench at
typical gives the same figures with either netlist. The other benches were not rerun.
