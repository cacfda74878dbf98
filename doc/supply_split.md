# Where the supply gets in: split-supply record

`runs/supply_split.toml` runs `scripts/supply_split.py` through signoff. The script rewrites the
filter so that every VDD terminal of every device (source, well, or a capacitor's plate) reaches
the top as a net of its own group, drives each group's net apart with 1 V of AC while the others
hold VDD, and projects each group's VDD-to-VOUT phasor on the total's, so that the shares add up to
100%. A device's source and well stay in one group, because driving them apart would add a body
effect that the filter never sees. At the code nearest 5 MHz, VIN AC-grounded through its 1 kOhm:

    signoff sim runs/supply_split.toml split --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0

(add `--schematic` for the schematic of the drawn core). In the drawn core's extracted netlist
the devices of P1 and negres are flat; the script reads their role from the labelled nets they
touch (`xp1_P9`, `xneg_D2` and so on): top is M9, M10 and MC9 with anything on P9 or G1, mirror
the Z-side PMOS mirror and anything on D2, cancel CC4 on D4; wiring capacitors from VDD to other
nets are one group. The split gates nothing.

## Before: commit 5b8147d

Shares (%) of VDD-to-VOUT at 5 MHz on the schematic, paths summed over the five conveyors:

| Path | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| M9/M10 of the five conveyors | 57 | 58 | 58 | 59 | 58 |
| Z-side PMOS mirrors | 24 | 27 | 29 | 23 | 23 |
| isolbox rings on VDD | 20 | 19 | 20 | 22 | 22 |
| bmirror | -17 | -20 | -24 | -17 | -18 |
| sfbuf's I_B mirror | 8 | 9 | 10 | 7 | 8 |
| czdet and the power-down switches | 7 | 7 | 8 | 6 | 6 |
| rejection (dB) | 19.15 | 19.54 | 19.41 | 18.76 | 18.57 |

With the drawn core extracted the rejection was 16.72, 17.18, 17.10, 16.16 and 16.03 dB. These
are runs of the command above with this script on a work tree of commit 5b8147d, with and without
`--schematic`. (That layout labels only P1's G1, G3, D2 and D4, so its extracted split cannot name
negres's paths.)

## After

The split at the five corners on the extracted core is a record of `make datasheet-runs`,
`doc/data/psrr_split.csv`, and the data sheet prints it as a table under Supply rejection.
Each fix's gain, measured with this run and `benches/psrr.sp` as the fix went in, is in
`doc/failures/supply-rejection.md`.
