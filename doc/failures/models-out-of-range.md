# Devices outside the range of the kit's models

## What failed
The kit's MOS models for sg13_hv cover fingers up to 10 um wide and channels up to 10 um
long (the kit's xschem check, and `nmosHV_maxL` in its technology file). The release with the
drawn core had fingers of 10.5 to 16 um in the conveyors (M9, M10, M3, M4), r0bank MS4, rzero
MD, sfbuf and bmirror's PMOS, and 16 um channels in bmirror's legs, MR and MIB, so every
figure that depended on them stood on models used outside their data.

## Cause
The sizes were chosen for matching and headroom with no check against the models' range,
and netgen cannot see it either: the kit's setup adds parallel widths and drops the finger
count, so a layout of eight 13.5 um fingers matches a schematic of twelve 9 um fingers.

## Fix
- Fingers split at the same W and L, with even counts where the drain area matters: M9 and
  M10 into 12 fingers of 9 um, M3 and M4 into 4 of 5.25 um, MS4 into 2 of 8 um, MD into 2
  of 5.25 um, sfbuf's MB1, MB2 and MF into fingers of 6, 6 and 9.6 um, bmirror's PMOS into
  8 of 6.5 um (commit 3603250). The integ core was redrawn to match (commit 311cce1).
- Every 16 um channel is two 8 um devices in series on one gate (commit 0acd446), so each
  leg stays the same stack as the diode and W x L is kept.
- `scripts/device_range.py`, run by `make test` before pytest, fails on any sg13_hv device
  of the leaf netlists or the extracted netlist with a finger over 10 um or a channel over
  10 um.

## Effect
On the schematic at `--samples 0`, the series legs raise the code map by 0.03 to 0.22%
(largest at codes 1 and 2), from the output conductance of the 8 um upper device. The
spread of f2 and f8 over 200 pooled samples at tt is unchanged (f2 sigma 2.39% before and
2.35% after). On the extracted core the integrator's phase moves by 0.02 to 0.04 deg at
codes 2, 8 and 18 at the five corners. Every row was rerun in the whole signoff run that the
README names.
