# Singular operating points in the drawn R0 bank

## What failed
In the first whole run on the drawn core, 27 of the 100 znode runs reported a singular
matrix at the joints of the R0 bank's series strips (ff_cold and ss_cold samples), and
ngspice fell back to gmin stepping. In ss_cold sample 12 the result at code 5 was wrong:
the negres admittance read 4.7% of w0 C on both nodes against about 0.1% in every other
run, which put znode_reflect at 4.75% against its 5% row.

## Cause
Each bit of the drawn bank is a string of up to 64 rppd strips in series, so its inner
joints reach the rest of the circuit only through megohms of poly and a few femtofarads.
At cold corners the rppd model's own leakage paths are small enough for the matrix to lose
rank at those joints.

## Fix
`rshunt=1e12` in the [spice] options of both configurations gives every node a 1 TOhm path
to ground, far above any impedance in the filter. The singular warnings are gone, and
ss_cold gives the same ratio_min and reflect_pct to four digits as before at the samples
that had converged.

## Runs
`signoff sim signoff/abalune.toml znode --corner ss_cold --samples 0` on the netlists of
commit 7ada8de, with and without the option, and the whole `make test` run of the layout
work before it.
