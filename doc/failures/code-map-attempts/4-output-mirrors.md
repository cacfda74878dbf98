# Code map under mismatch, attempt 4: output mirrors at four times the gate area

Change, on a scratch copy: the NMOS output mirrors of every conveyor at four times their
gate area.

Figures on the scratch copy at typical, as recorded in `../code-map-mismatch.md`.

Result: sigma of f2 fell only to 1.95%, while G0 rose to 44 dB, the Z-node ratio fell to
0.94 and Q rose to 2.39 at typical. The trial was dropped. Halving the spread needs more
overdrive, which the headroom at ss_hot code 31 does not allow, or a slower mirror pole.
