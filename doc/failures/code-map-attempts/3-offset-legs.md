# Code map under mismatch, attempt 3: offset legs reshaped and C re-centred

Change: a half-unit offset leg for every code and 0.3 unit more from code 2 up, and the MIM
at 63.1 um square, landed in commits cd36ee4 and 1da8e33.

Figures from the code-map rows typ_f2_mc, typ_f8_mc and typ_f18_mc over 20 samples at tt,
on the schematic and then on the drawn core.

Result: on the schematic every code-map row held over its 20 samples, with about 1% of room
at f2 and f18. Once integ was drawn and extracted, sigma of f2 rose to 2.8%, and in the
`.ci/run` of commits 112f1f1 and c11eeb9 f2 left its window in 3 of 20 samples and f8 in 1
(sample 14: 2.308 MHz and 4.719 MHz).
