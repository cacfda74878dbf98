# Code map under mismatch, attempt 5: N's output and cross mirrors at four times the area

Change, on a scratch copy: N's output and cross mirrors at four times their gate area, with
rzero_lp halved and the LP bank raised by half to hold Q and the Z-node ratio.

Figures on the scratch copy, as recorded in `../code-map-mismatch.md`.

Result: N's two mirror poles in cascade slowed so far that Q at typical rose to 2.73, and
the BP node's Z-node ratio fell to 1.22 at ff_hot. It was not carried further. Holding the
code map under mismatch needs the output mirrors of P3 and N and the negres outputs at about
four times their gate area, with the mirror poles, the R0 banks and the layout of negres
reworked around them.
