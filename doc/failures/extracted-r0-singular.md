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
The project's extraction script (`scripts/integ_netlists.py`) joins strips in series, through
joints that reach nothing else, into one rppd a bit, as the schematic has them. The joints
carry 29 fF in all, a few hundredths of a femtofarad each, and each joint's capacitors go to
the nearer end of its string. The singular warnings are gone in 40 znode runs at ss_cold and
ff_cold, and znode_reflect stays between 0.45% and 0.73% there. The string of 126 rppd
instances also made every bench slower.

We first tried `rshunt=1e12` in the [spice] options, which gives every node 1 TOhm to
ground. It removed the warnings, but the hd3 transient at ss_cold then stopped at its
initial time point ("trouble with node vdd#branch") and every hd3 run took about 180 s
instead of 30 s, so it was dropped.

## Runs
`signoff sim signoff/abalune.toml znode --corner ss_cold --samples 0` with and without
`rshunt`, the whole `.ci/run` in a fresh clone of commit f8e85a8 that stopped on hd3, and
`signoff sim signoff/abalune.toml znode --corner ss_cold` and `--corner ff_cold` (20
samples each) and `hd3 --corner ss_cold` on the merged strings.
