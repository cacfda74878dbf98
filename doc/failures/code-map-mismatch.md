# Code map under mismatch

## What failed
With the first cut's 4 um x 2 um code legs and L = 2 um bias mirrors, the centre frequency
at code 1 had a sigma of 3.1% at ff_cold over 20 fixed-seed samples, and the typical code
map left its 5% windows in several samples (review finding C1).

## Where the spread comes from
We turned the kit's mismatch off (`mm_ok=0`) on one group of devices at a time in scratch
copies of the netlists and ran `signoff sim signoff/abalune.toml tune --corner tt --samples
20` on each. The netlists had the conveyors' bias mirrors at four times their first gate
area and 8 um x 4 um code legs, an intermediate state between commits e0a8310 and cd36ee4.
Sigma of f2 at typical (nominal 2.32 MHz):

| Mismatch on | Sigma of f2 |
|---|---|
| every device | 2.0% |
| bmirror only | 1.1% |
| the conveyors only | 1.8% |
| the conveyors' output mirrors only | 2.1% |
| the conveyors' translinear loops only | 1.4% |
| the conveyors' bias mirrors only | 0.5% |

The groups are not independent, so the squares do not add up exactly, but the order is
clear. P3 and N set f0, and their NMOS output mirrors (7 um x 1 um) and loops carry most of
the spread. The bias mirrors that the review named are a small part once they are four
times larger.

## Fixes
- The conveyors' bias mirrors M9 to M13 at four times the gate area, same W/L (commit cd36ee4).
- The code legs of bmirror as 8 um x 16 um unit fingers, at about twice the overdrive, and
  the PMOS sum diode and copies at L = 8 um. The bmirror part of the spread fell by about
  three.
- The longer bias sources carry less channel-length current, so every centre frequency fell
  by about 6%. C was reduced to 63.1 um square and the code map reshaped: a half unit for
  every code and 0.3 unit more from code 2 up. Code 1 keeps the smaller offset, so the
  bottom of the range stays under 2.5 MHz at ff_cold.
- We tried the NMOS output mirrors at four times the gate area. Sigma of f2 only fell to
  1.95%, while G0 rose to 44 dB, the Z-node ratio fell to 0.94 and Q rose to 2.39 at
  typical, so the trial was dropped. Halving that spread needs either more overdrive, which
  the headroom at ss_hot code 31 does not allow, or a slower mirror pole.

## The drawn core
Once integ was drawn and extracted, the sample set changed and the spread grew. With 40
samples at typical (`signoff sim signoff/abalune.toml tune --corner tt --samples 40` at
commit 112f1f1), sigma of f2 was 2.8% on the drawn core, 2.0% with the mismatch of the
drawn core's devices turned off in a copy of its extracted netlist, and 2.2% on the
schematic. On the schematic the two negres cells alone add about 1.1%; their 1/8 outputs
are single fingers of 0.875 um x 1 um (NMOS) and 2.5 um x 1 um (PMOS).

With 40 samples on the schematic at the same commit and the mismatch of one cell turned
off at a time in a copy of its netlist, the sigma of f2 at typical fell from 2.2% to 1.4% without cccii_n (N), to 1.7% without cccii_p
(P1 and P3) and to 1.9% without negres, and did not fall without bmirror.

## Attempts
1. The conveyors' bias mirrors at four times the gate area (commit cd36ee4): sigma of f1 at
   ff_cold from 3.1% to 2.6%.
2. Long code legs and L = 8 um sum diode and copies (commit cd36ee4): 2.4% at ff_cold, and
   sigma of f2 at typical 1.85% over that sample set.
3. Offset legs reshaped and C re-centred (commits cd36ee4 and 1da8e33): every code-map row
   held over 20 samples on the schematic, with about 1% of room at f2 and f18.
4. A trial of the NMOS output mirrors at four times the gate area in every conveyor, on a
   scratch copy: sigma of f2 1.95%, with Q at 2.39 and the Z-node ratio at 0.94, so it was
   dropped.
5. A trial of N's output and cross mirrors at four times the gate area, on a scratch copy:
   its two mirror poles in cascade slowed so far that Q at typical rose to 2.73 with rzero_lp
   halved, and the BP node's Z-node ratio fell to 1.22 at ff_hot with the LP bank raised by
   half. It was not carried further.

## Result
On the drawn core the nominal code map holds (typ_f2, typ_f18 and typ_fc), but over 20
samples f2 leaves its window in 3 samples and f8 in one (sample 14, f2 2.308 MHz and f8
4.719 MHz), in the `.ci/run` of commits 112f1f1 and c11eeb9. typ_f2_mc and typ_f8_mc stand in
`signoff/pending` with these figures. Halving the spread needs the conveyors' output mirrors
of P3 and N and the negres outputs at about four times their gate area, with the mirror
poles, the R0 banks and the layout of negres reworked around them.
