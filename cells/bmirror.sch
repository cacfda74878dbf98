v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode,
ten unit fingers
for 10 uA, two 8 um
halves in series} 250 175 0 0 0.25 0.25 {}
T {bit 0 leg, 1.235
units, 9.88 um,
stacked as MR} 440 205 0 0 0.25 0.25 {}
T {bit 0 switch in
series with ML0} 440 -105 0 0 0.25 0.25 {}
T {bit 1 leg, two
unit fingers, 2 uA,
stacked as MR} 700 205 0 0 0.25 0.25 {}
T {bit 1 switch in
series with ML1} 700 -105 0 0 0.25 0.25 {}
T {bit 2 leg, four
unit fingers, 4 uA,
stacked as MR} 960 205 0 0 0.25 0.25 {}
T {bit 2 switch in
series with ML2} 960 -105 0 0 0.25 0.25 {}
T {bit 3 leg, eight
unit fingers, 8 uA,
stacked as MR} 1220 205 0 0 0.25 0.25 {}
T {bit 3 switch in
series with ML3} 1220 -105 0 0 0.25 0.25 {}
T {bit 4 leg, 15.75
units, 16 fingers
of 7.875 um,
stacked as MR} 1480 205 0 0 0.25 0.25 {}
T {bit 4 switch in
series with ML4} 1480 -105 0 0 0.25 0.25 {}
T {2.25 um, about
0.28 uA whenever the
filter is on,
stacked as MR} 1780 205 0 0 0.25 0.25 {}
T {bit 0 enables MLH} 1760 -105 0 0 0.25 0.25 {}
T {bit 1 enables MLH} 2040 -105 0 0 0.25 0.25 {}
T {bit 2 enables MLH} 2320 -105 0 0 0.25 0.25 {}
T {bit 3 enables MLH} 2600 -105 0 0 0.25 0.25 {}
T {bit 4 enables MLH} 2880 -105 0 0 0.25 0.25 {}
T {4.1 um, about
0.5 uA more from
code 2 up,
stacked as MR} 3180 205 0 0 0.25 0.25 {}
T {bit 1 enables MLT} 3160 -105 0 0 0.25 0.25 {}
T {bit 2 enables MLT} 3440 -105 0 0 0.25 0.25 {}
T {bit 3 enables MLT} 3720 -105 0 0 0.25 0.25 {}
T {bit 4 enables MLT} 4000 -105 0 0 0.25 0.25 {}
T {sum diode, 1 to 31 uA.
Long, so Vov is about
0.3 V at code 8 and
the copies match} 1680 -525 0 0 0.25 0.25 {}
T {I_SS copy 1,
equal to MPD} 1930 -415 0 0 0.25 0.25 {}
T {I_SS copy 2,
equal to MPD} 2190 -415 0 0 0.25 0.25 {}
T {I_SS copy 3,
equal to MPD} 2450 -415 0 0 0.25 0.25 {}
T {I_SS copy 4,
equal to MPD} 2710 -415 0 0 0.25 0.25 {}
T {I_SS copy 5,
equal to MPD} 2970 -415 0 0 0.25 0.25 {}
T {I_SS copy for
the DC sinks} 3230 -415 0 0 0.25 0.25 {}
T {sink diode, as M11
of the conveyors} 3860 175 0 0 0.25 0.25 {}
T {takes the Y offset
of P1 (about 8% of
I_SS) at VIN} 4120 205 0 0 0.25 0.25 {}
T {small sink at BP for
the Y and Z offsets
of N and its negres} 4420 205 0 0 0.25 0.25 {}
T {small sink at LP for
the Y offsets of P3
and its negres} 4720 205 0 0 0.25 0.25 {}
T {fixed 10 uA I_B
for sfbuf,
stacked as MR} 3540 205 0 0 0.25 0.25 {}
T {IREF (10 uA) sets a unit of 1 uA in each 8 um x 16 um finger. The code legs sum into the PMOS diode MPD, copied five times:
I_SS = 1.235 b0 + 2 b1 + 4 b2 + 8 b3 + 15.75 b4 + 0.79 uA for codes 2 to 31 and 1.51 uA at code 1. The fingers run at about
0.25 V of overdrive, so their mismatch stays near 0.5% at code 1.
Bits 4 and 0 are off binary to centre the code map. Code 31 must keep its current for the slow hot corner, so bit 4 gives
0.25 unit to bit 0: code 18 falls 1.2% in I_SS and 0.6% in fc, while code 31 holds. Bit 4 keeps 0.5 unit over the sum of
the bits below it, because fc rises about 1% less than I_SS predicts at the 15 to 16 carry, where every R0 bit switches. The model's
least step is then 0.95% or more at every corner. Bit 0 at 1.235 still leaves bits 1 to 3 0.77 unit over the bits below them.
Each 16 um channel is two 8 um devices in series on one gate (MRA over MRB, ML0A over ML0B and so on), because
the kit's sg13_hv devices are at most 10 um long. MR and MIB are split the same way, so every leg is the diode's stack.
The offset legs straighten the code map, because moderate inversion alone leaves code 2 about 10% under 2.5 MHz.
MLH is on for every code but 0 (its five parallel switches make the OR), and MLT adds about 0.5 unit from code 2 up.
Their sum sets code 2 at 2.505 MHz, so its mismatch spread (2.3% sigma) sits in the middle of the 5% window. MLH is
narrow, so that code 1 (bit 0 and MLH) stays at 1.51 uA and under 2.5 MHz at the fast cold corner with mismatch.
At code 0 every code leg is open, so MPD and its copies carry no current. MIS opens I_B too (PDB from the code-zero
detect), and only MR keeps the host's IREF.} 40 360 0 0 0.3 0.3 {}
N 40 -640 1600 -640 {}
N 1600 -640 1900 -640 {}
N 1900 -640 2160 -640 {}
N 2160 -640 2420 -640 {}
N 2420 -640 2680 -640 {}
N 2680 -640 2940 -640 {}
N 2940 -640 3200 -640 {}
N 40 280 180 280 {}
N 180 280 420 280 {}
N 420 280 680 280 {}
N 680 280 940 280 {}
N 940 280 1200 280 {}
N 1200 280 1460 280 {}
N 1460 280 1740 280 {}
N 1740 280 3140 280 {}
N 3140 280 3500 280 {}
N 3500 280 3780 280 {}
N 3780 280 4080 280 {}
N 4080 280 4380 280 {}
N 4380 280 4680 280 {}
N 420 -300 680 -300 {}
N 680 -300 940 -300 {}
N 940 -300 1200 -300 {}
N 1200 -300 1460 -300 {}
N 1460 -300 1600 -300 {}
N 1600 -300 1740 -300 {}
N 1740 -300 2020 -300 {}
N 2020 -300 2300 -300 {}
N 2300 -300 2580 -300 {}
N 2580 -300 2860 -300 {}
N 2860 -300 3140 -300 {}
N 3140 -300 3420 -300 {}
N 3420 -300 3700 -300 {}
N 3700 -300 3980 -300 {}
N 220 160 240 160 {}
N 240 160 380 160 {}
N 170 160 180 160 {}
N 170 160 170 190 {}
N 170 190 180 190 {}
N 180 190 180 280 {}
N 420 160 430 160 {}
N 430 160 430 190 {}
N 420 190 430 190 {}
N 420 190 420 280 {}
N 420 -130 420 30 {}
N 350 -160 380 -160 {}
N 420 -160 470 -160 {}
N 420 -300 420 -190 {}
N 610 160 640 160 {}
N 680 160 690 160 {}
N 690 160 690 190 {}
N 680 190 690 190 {}
N 680 190 680 280 {}
N 680 -130 680 30 {}
N 610 -160 640 -160 {}
N 680 -160 730 -160 {}
N 680 -300 680 -190 {}
N 870 160 900 160 {}
N 940 160 950 160 {}
N 950 160 950 190 {}
N 940 190 950 190 {}
N 940 190 940 280 {}
N 940 -130 940 30 {}
N 870 -160 900 -160 {}
N 940 -160 990 -160 {}
N 940 -300 940 -190 {}
N 1130 160 1160 160 {}
N 1200 160 1210 160 {}
N 1210 160 1210 190 {}
N 1200 190 1210 190 {}
N 1200 190 1200 280 {}
N 1200 -130 1200 30 {}
N 1130 -160 1160 -160 {}
N 1200 -160 1250 -160 {}
N 1200 -300 1200 -190 {}
N 1390 160 1420 160 {}
N 1460 160 1470 160 {}
N 1470 160 1470 190 {}
N 1460 190 1470 190 {}
N 1460 190 1460 280 {}
N 1460 -130 1460 30 {}
N 1390 -160 1420 -160 {}
N 1460 -160 1510 -160 {}
N 1460 -300 1460 -190 {}
N 1670 160 1700 160 {}
N 1740 160 1750 160 {}
N 1750 160 1750 190 {}
N 1740 190 1750 190 {}
N 1740 190 1740 280 {}
N 1740 -40 1740 30 {}
N 1670 -160 1700 -160 {}
N 1740 -160 1790 -160 {}
N 1740 -300 1740 -190 {}
N 1740 -130 1740 -40 {}
N 1950 -160 1980 -160 {}
N 2020 -160 2070 -160 {}
N 2020 -300 2020 -190 {}
N 2020 -130 2020 -40 {}
N 2230 -160 2260 -160 {}
N 2300 -160 2350 -160 {}
N 2300 -300 2300 -190 {}
N 2300 -130 2300 -40 {}
N 2510 -160 2540 -160 {}
N 2580 -160 2630 -160 {}
N 2580 -300 2580 -190 {}
N 2580 -130 2580 -40 {}
N 2790 -160 2820 -160 {}
N 2860 -160 2910 -160 {}
N 2860 -300 2860 -190 {}
N 2860 -130 2860 -40 {}
N 1740 -40 2020 -40 {}
N 2020 -40 2300 -40 {}
N 2300 -40 2580 -40 {}
N 2580 -40 2860 -40 {}
N 3070 160 3100 160 {}
N 3140 160 3150 160 {}
N 3150 160 3150 190 {}
N 3140 190 3150 190 {}
N 3140 190 3140 280 {}
N 3140 -40 3140 30 {}
N 3070 -160 3100 -160 {}
N 3140 -160 3190 -160 {}
N 3140 -300 3140 -190 {}
N 3140 -130 3140 -40 {}
N 3350 -160 3380 -160 {}
N 3420 -160 3470 -160 {}
N 3420 -300 3420 -190 {}
N 3420 -130 3420 -40 {}
N 3630 -160 3660 -160 {}
N 3700 -160 3750 -160 {}
N 3700 -300 3700 -190 {}
N 3700 -130 3700 -40 {}
N 3910 -160 3940 -160 {}
N 3980 -160 4030 -160 {}
N 3980 -300 3980 -190 {}
N 3980 -130 3980 -40 {}
N 3140 -40 3420 -40 {}
N 3420 -40 3700 -40 {}
N 3700 -40 3980 -40 {}
N 1600 -640 1600 -570 {}
N 1590 -540 1600 -540 {}
N 1590 -570 1590 -540 {}
N 1590 -570 1600 -570 {}
N 1600 -510 1600 -460 {}
N 1600 -460 1600 -300 {}
N 1640 -540 1660 -540 {}
N 1660 -540 1660 -460 {}
N 1600 -460 1660 -460 {}
N 1660 -540 1860 -540 {}
N 1900 -640 1900 -570 {}
N 1900 -540 1910 -540 {}
N 1910 -570 1910 -540 {}
N 1900 -570 1910 -570 {}
N 1900 -510 1900 -440 {}
N 1900 -440 1940 -440 {}
N 2090 -540 2120 -540 {}
N 2160 -640 2160 -570 {}
N 2160 -540 2170 -540 {}
N 2170 -570 2170 -540 {}
N 2160 -570 2170 -570 {}
N 2160 -510 2160 -440 {}
N 2160 -440 2200 -440 {}
N 2350 -540 2380 -540 {}
N 2420 -640 2420 -570 {}
N 2420 -540 2430 -540 {}
N 2430 -570 2430 -540 {}
N 2420 -570 2430 -570 {}
N 2420 -510 2420 -440 {}
N 2420 -440 2460 -440 {}
N 2610 -540 2640 -540 {}
N 2680 -640 2680 -570 {}
N 2680 -540 2690 -540 {}
N 2690 -570 2690 -540 {}
N 2680 -570 2690 -570 {}
N 2680 -510 2680 -440 {}
N 2680 -440 2720 -440 {}
N 2870 -540 2900 -540 {}
N 2940 -640 2940 -570 {}
N 2940 -540 2950 -540 {}
N 2950 -570 2950 -540 {}
N 2940 -570 2950 -570 {}
N 2940 -510 2940 -440 {}
N 2940 -440 2980 -440 {}
N 3130 -540 3160 -540 {}
N 3200 -640 3200 -570 {}
N 3200 -540 3210 -540 {}
N 3210 -570 3210 -540 {}
N 3200 -570 3210 -570 {}
N 3200 -510 3200 -440 {}
N 3200 -440 3240 -440 {}
N 3430 160 3460 160 {}
N 3500 160 3510 160 {}
N 3510 160 3510 190 {}
N 3500 190 3510 190 {}
N 3500 190 3500 280 {}
N 3500 0 3500 30 {}
N 3500 0 3540 0 {}
N 3770 160 3780 160 {}
N 3770 160 3770 190 {}
N 3770 190 3780 190 {}
N 3780 190 3780 280 {}
N 3780 90 3780 130 {}
N 3780 50 3780 90 {}
N 3820 160 3840 160 {}
N 3840 90 3840 160 {}
N 3780 90 3840 90 {}
N 3840 160 4040 160 {}
N 4080 160 4090 160 {}
N 4090 160 4090 190 {}
N 4080 190 4090 190 {}
N 4080 190 4080 280 {}
N 4080 60 4080 130 {}
N 4080 60 4120 60 {}
N 4310 160 4340 160 {}
N 4380 160 4390 160 {}
N 4390 160 4390 190 {}
N 4380 190 4390 190 {}
N 4380 190 4380 280 {}
N 4380 60 4380 130 {}
N 4380 60 4420 60 {}
N 4610 160 4640 160 {}
N 4680 160 4690 160 {}
N 4690 160 4690 190 {}
N 4680 190 4690 190 {}
N 4680 190 4680 280 {}
N 4680 60 4680 130 {}
N 4680 60 4720 60 {}
N 40 0 180 0 {}
N 180 0 180 30 {}
N 180 0 240 0 {}
N 240 0 240 60 {}
N 240 60 240 160 {}
N 220 60 240 60 {}
N 240 60 380 60 {}
N 180 90 180 130 {}
N 110 60 180 60 {}
N 420 90 420 130 {}
N 420 60 460 60 {}
N 680 90 680 130 {}
N 680 60 720 60 {}
N 610 60 640 60 {}
N 940 90 940 130 {}
N 940 60 980 60 {}
N 870 60 900 60 {}
N 1200 90 1200 130 {}
N 1200 60 1240 60 {}
N 1130 60 1160 60 {}
N 1460 90 1460 130 {}
N 1460 60 1500 60 {}
N 1390 60 1420 60 {}
N 1740 90 1740 130 {}
N 1740 60 1780 60 {}
N 1670 60 1700 60 {}
N 3140 90 3140 130 {}
N 3140 60 3180 60 {}
N 3070 60 3100 60 {}
N 3500 90 3500 130 {}
N 3500 60 3540 60 {}
N 3430 60 3460 60 {}
C {devices/iopin.sym} 40 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 280 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 40 -260 0 0 {name=p4 lab=CODE4}
C {devices/ipin.sym} 40 -220 0 0 {name=p5 lab=CODE3}
C {devices/ipin.sym} 40 -180 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} 40 -140 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} 40 -100 0 0 {name=p8 lab=CODE0}
C {devices/opin.sym} 1940 -440 0 0 {name=p9 lab=ISS1}
C {devices/opin.sym} 2200 -440 0 0 {name=p10 lab=ISS2}
C {devices/opin.sym} 2460 -440 0 0 {name=p11 lab=ISS3}
C {devices/opin.sym} 2720 -440 0 0 {name=p12 lab=ISS4}
C {devices/opin.sym} 2980 -440 0 0 {name=p13 lab=ISS5}
C {devices/lab_pin.sym} 3540 0 0 1 {name=l90 lab=IBS}
C {devices/opin.sym} 3700 0 0 0 {name=p14 lab=IB}
C {devices/opin.sym} 4120 60 0 0 {name=p15 lab=SNKIN}
C {devices/opin.sym} 4420 60 0 0 {name=p16 lab=SNKBP}
C {devices/opin.sym} 4720 60 0 0 {name=p17 lab=SNKLP}
C {devices/ipin.sym} 40 -420 0 0 {name=p18 lab=PDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 1 {name=MRA w=80u l=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 1 {name=MRB w=80u l=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=ML0A w=9.88u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=ML0B w=9.88u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MW0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 0 {name=ML1A w=16u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 160 0 0 {name=ML1B w=16u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -160 0 0 {name=MW1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 60 0 0 {name=ML2A w=32u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 160 0 0 {name=ML2B w=32u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -160 0 0 {name=MW2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 60 0 0 {name=ML3A w=64u l=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 160 0 0 {name=ML3B w=64u l=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -160 0 0 {name=MW3 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 60 0 0 {name=ML4A w=126u l=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 160 0 0 {name=ML4B w=126u l=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -160 0 0 {name=MW4 w=32u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 60 0 0 {name=MLHA w=2.25u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 160 0 0 {name=MLHB w=2.25u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -160 0 0 {name=MH0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -160 0 0 {name=MH1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -160 0 0 {name=MH2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 -160 0 0 {name=MH3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -160 0 0 {name=MH4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 60 0 0 {name=MLTA w=4.1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 160 0 0 {name=MLTB w=4.1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -160 0 0 {name=MT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -160 0 0 {name=MT2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 -160 0 0 {name=MT3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 -160 0 0 {name=MT4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -540 0 1 {name=MPD w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -540 0 0 {name=MO1 w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -540 0 0 {name=MO2 w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -540 0 0 {name=MO3 w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -540 0 0 {name=MO4 w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -540 0 0 {name=MO5 w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -540 0 0 {name=MO6 w=52u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 160 0 1 {name=MSD w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 160 0 0 {name=MSI w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 160 0 0 {name=MSB w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 160 0 0 {name=MSL w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 60 0 0 {name=MIBA w=80u l=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 160 0 0 {name=MIBB w=80u l=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 560 -300 0 0 {name=l1 lab=SUM}
C {devices/lab_pin.sym} 350 -160 0 0 {name=l2 lab=CODE0}
C {devices/lab_pin.sym} 470 -160 0 1 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 420 0 0 0 {name=l4 lab=L0}
C {devices/lab_pin.sym} 610 160 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 610 -160 0 0 {name=l6 lab=CODE1}
C {devices/lab_pin.sym} 730 -160 0 1 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 680 0 0 0 {name=l8 lab=L1}
C {devices/lab_pin.sym} 870 160 0 0 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 870 -160 0 0 {name=l10 lab=CODE2}
C {devices/lab_pin.sym} 990 -160 0 1 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 940 0 0 0 {name=l12 lab=L2}
C {devices/lab_pin.sym} 1130 160 0 0 {name=l13 lab=IREF}
C {devices/lab_pin.sym} 1130 -160 0 0 {name=l14 lab=CODE3}
C {devices/lab_pin.sym} 1250 -160 0 1 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 1200 0 0 0 {name=l16 lab=L3}
C {devices/lab_pin.sym} 1390 160 0 0 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 1390 -160 0 0 {name=l18 lab=CODE4}
C {devices/lab_pin.sym} 1510 -160 0 1 {name=l19 lab=VSS}
C {devices/lab_wire.sym} 1460 0 0 0 {name=l20 lab=L4}
C {devices/lab_pin.sym} 1670 160 0 0 {name=l21 lab=IREF}
C {devices/lab_wire.sym} 1900 -40 0 0 {name=l22 lab=LH}
C {devices/lab_pin.sym} 1670 -160 0 0 {name=l23 lab=CODE0}
C {devices/lab_pin.sym} 1790 -160 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1950 -160 0 0 {name=l25 lab=CODE1}
C {devices/lab_pin.sym} 2070 -160 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 2230 -160 0 0 {name=l27 lab=CODE2}
C {devices/lab_pin.sym} 2350 -160 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2510 -160 0 0 {name=l29 lab=CODE3}
C {devices/lab_pin.sym} 2630 -160 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2790 -160 0 0 {name=l31 lab=CODE4}
C {devices/lab_pin.sym} 2910 -160 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 3070 160 0 0 {name=l33 lab=IREF}
C {devices/lab_wire.sym} 3300 -40 0 0 {name=l34 lab=LT}
C {devices/lab_pin.sym} 3070 -160 0 0 {name=l35 lab=CODE1}
C {devices/lab_pin.sym} 3190 -160 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 3350 -160 0 0 {name=l37 lab=CODE2}
C {devices/lab_pin.sym} 3470 -160 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 3630 -160 0 0 {name=l39 lab=CODE3}
C {devices/lab_pin.sym} 3750 -160 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 3910 -160 0 0 {name=l41 lab=CODE4}
C {devices/lab_pin.sym} 4030 -160 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2090 -540 0 0 {name=l43 lab=SUM}
C {devices/lab_pin.sym} 2350 -540 0 0 {name=l44 lab=SUM}
C {devices/lab_pin.sym} 2610 -540 0 0 {name=l45 lab=SUM}
C {devices/lab_pin.sym} 2870 -540 0 0 {name=l46 lab=SUM}
C {devices/lab_pin.sym} 3130 -540 0 0 {name=l47 lab=SUM}
C {devices/lab_pin.sym} 3240 -440 0 1 {name=l48 lab=SD}
C {devices/lab_pin.sym} 3430 160 0 0 {name=l49 lab=IREF}
C {devices/lab_pin.sym} 3780 50 0 0 {name=l50 lab=SD}
C {devices/lab_pin.sym} 4310 160 0 0 {name=l51 lab=SD}
C {devices/lab_pin.sym} 4610 160 0 0 {name=l52 lab=SD}
C {devices/lab_wire.sym} 180 110 0 0 {name=l53 lab=MIDR}
C {devices/lab_pin.sym} 110 60 0 0 {name=l54 lab=VSS}
C {devices/lab_wire.sym} 420 110 0 0 {name=l55 lab=MID0}
C {devices/lab_pin.sym} 460 60 0 1 {name=l56 lab=VSS}
C {devices/lab_wire.sym} 680 110 0 0 {name=l57 lab=MID1}
C {devices/lab_pin.sym} 720 60 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 610 60 0 0 {name=l59 lab=IREF}
C {devices/lab_wire.sym} 940 110 0 0 {name=l60 lab=MID2}
C {devices/lab_pin.sym} 980 60 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 870 60 0 0 {name=l62 lab=IREF}
C {devices/lab_wire.sym} 1200 110 0 0 {name=l63 lab=MID3}
C {devices/lab_pin.sym} 1240 60 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1130 60 0 0 {name=l65 lab=IREF}
C {devices/lab_wire.sym} 1460 110 0 0 {name=l66 lab=MID4}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1390 60 0 0 {name=l68 lab=IREF}
C {devices/lab_wire.sym} 1740 110 0 0 {name=l69 lab=MIDH}
C {devices/lab_pin.sym} 1780 60 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1670 60 0 0 {name=l71 lab=IREF}
C {devices/lab_wire.sym} 3140 110 0 0 {name=l72 lab=MIDT}
C {devices/lab_pin.sym} 3180 60 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 3070 60 0 0 {name=l74 lab=IREF}
C {devices/lab_wire.sym} 3500 110 0 0 {name=l75 lab=MIDB}
C {devices/lab_pin.sym} 3540 60 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 3430 60 0 0 {name=l77 lab=IREF}
T {off in power-down, so
I_B stops with the code} 3560 -115 0 0 0.25 0.25 {}
N 3660 70 3660 0 {}
N 3660 0 3700 0 {}
N 3660 130 3660 150 {}
N 3620 100 3600 100 {}
N 3660 100 3690 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 100 0 0 {name=MIS w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 150 0 1 {name=l91 lab=IBS}
C {devices/lab_pin.sym} 3600 100 0 0 {name=l92 lab=PDB}
C {devices/lab_pin.sym} 3690 100 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 40 -420 0 1 {name=l94 lab=PDB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -540 0 0 {name=MCS w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 -570 0 1 {name=lw1 lab=VDD}
C {devices/lab_pin.sym} 4880 -540 0 0 {name=lw2 lab=PDB}
C {devices/lab_pin.sym} 4920 -510 0 1 {name=lw3 lab=SUM}
C {devices/lab_pin.sym} 4920 -540 0 1 {name=lw4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -300 0 0 {name=MBP w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -330 0 1 {name=lw5 lab=SUM}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=lw6 lab=PDB}
C {devices/lab_pin.sym} 5120 -270 0 1 {name=lw7 lab=LBS}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=lw8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -160 0 0 {name=MBS w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -190 0 1 {name=lw9 lab=LBS}
C {devices/lab_pin.sym} 5080 -160 0 0 {name=lw10 lab=BOOST}
C {devices/lab_pin.sym} 5120 -130 0 1 {name=lw11 lab=LB}
C {devices/lab_pin.sym} 5120 -160 0 1 {name=lw12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -20 0 0 {name=MBA w=12u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -50 0 1 {name=lw13 lab=LB}
C {devices/lab_pin.sym} 5080 -20 0 0 {name=lw14 lab=IREF}
C {devices/lab_pin.sym} 5120 10 0 1 {name=lw15 lab=VSS}
C {devices/lab_pin.sym} 5120 -20 0 1 {name=lw16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5350 -540 0 0 {name=MTP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5370 -570 0 1 {name=lw17 lab=VDD}
C {devices/lab_pin.sym} 5330 -540 0 0 {name=lw18 lab=PDB}
C {devices/lab_pin.sym} 5370 -510 0 1 {name=lw19 lab=TIMER}
C {devices/lab_pin.sym} 5370 -540 0 1 {name=lw20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 -300 0 0 {name=MTS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5370 -330 0 1 {name=lw21 lab=TIMER}
C {devices/lab_pin.sym} 5330 -300 0 0 {name=lw22 lab=PDB}
C {devices/lab_pin.sym} 5370 -270 0 1 {name=lw23 lab=LW}
C {devices/lab_pin.sym} 5370 -300 0 1 {name=lw24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 -160 0 0 {name=MTA w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5370 -190 0 1 {name=lw25 lab=LW}
C {devices/lab_pin.sym} 5330 -160 0 0 {name=lw26 lab=IREF}
C {devices/lab_pin.sym} 5370 -130 0 1 {name=lw27 lab=MIDW}
C {devices/lab_pin.sym} 5370 -160 0 1 {name=lw28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 -20 0 0 {name=MTB w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5370 -50 0 1 {name=lw29 lab=MIDW}
C {devices/lab_pin.sym} 5330 -20 0 0 {name=lw30 lab=IREF}
C {devices/lab_pin.sym} 5370 10 0 1 {name=lw31 lab=VSS}
C {devices/lab_pin.sym} 5370 -20 0 1 {name=lw32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 120 0 0 {name=MTC w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5370 90 0 1 {name=lw33 lab=VSS}
C {devices/lab_pin.sym} 5330 120 0 0 {name=lw34 lab=TIMER}
C {devices/lab_pin.sym} 5370 150 0 1 {name=lw35 lab=VSS}
C {devices/lab_pin.sym} 5370 120 0 1 {name=lw36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -540 0 0 {name=MG1P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -570 0 1 {name=lw37 lab=VDD}
C {devices/lab_pin.sym} 5580 -540 0 0 {name=lw38 lab=TIMER}
C {devices/lab_pin.sym} 5620 -510 0 1 {name=lw39 lab=BOOSTB}
C {devices/lab_pin.sym} 5620 -540 0 1 {name=lw40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -420 0 0 {name=MG1N w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -450 0 1 {name=lw41 lab=BOOSTB}
C {devices/lab_pin.sym} 5580 -420 0 0 {name=lw42 lab=TIMER}
C {devices/lab_pin.sym} 5620 -390 0 1 {name=lw43 lab=VSS}
C {devices/lab_pin.sym} 5620 -420 0 1 {name=lw44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -540 0 0 {name=MG2P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -570 0 1 {name=lw45 lab=VDD}
C {devices/lab_pin.sym} 5780 -540 0 0 {name=lw46 lab=BOOSTB}
C {devices/lab_pin.sym} 5820 -510 0 1 {name=lw47 lab=BOOST}
C {devices/lab_pin.sym} 5820 -540 0 1 {name=lw48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -420 0 0 {name=MG2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -450 0 1 {name=lw49 lab=BOOST}
C {devices/lab_pin.sym} 5780 -420 0 0 {name=lw50 lab=BOOSTB}
C {devices/lab_pin.sym} 5820 -390 0 1 {name=lw51 lab=VSS}
C {devices/lab_pin.sym} 5820 -420 0 1 {name=lw52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -220 0 0 {name=MQ1P w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -250 0 1 {name=lw53 lab=VDD}
C {devices/lab_pin.sym} 5580 -220 0 0 {name=lw54 lab=TIMER}
C {devices/lab_pin.sym} 5620 -190 0 1 {name=lw55 lab=HOLDB}
C {devices/lab_pin.sym} 5620 -220 0 1 {name=lw56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -100 0 0 {name=MQ1N w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -130 0 1 {name=lw57 lab=HOLDB}
C {devices/lab_pin.sym} 5580 -100 0 0 {name=lw58 lab=TIMER}
C {devices/lab_pin.sym} 5620 -70 0 1 {name=lw59 lab=VSS}
C {devices/lab_pin.sym} 5620 -100 0 1 {name=lw60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -220 0 0 {name=MQ2P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -250 0 1 {name=lw61 lab=VDD}
C {devices/lab_pin.sym} 5780 -220 0 0 {name=lw62 lab=HOLDB}
C {devices/lab_pin.sym} 5820 -190 0 1 {name=lw63 lab=HOLD}
C {devices/lab_pin.sym} 5820 -220 0 1 {name=lw64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -100 0 0 {name=MQ2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -130 0 1 {name=lw65 lab=HOLD}
C {devices/lab_pin.sym} 5780 -100 0 0 {name=lw66 lab=HOLDB}
C {devices/lab_pin.sym} 5820 -70 0 1 {name=lw67 lab=VSS}
C {devices/lab_pin.sym} 5820 -100 0 1 {name=lw68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -100 0 0 {name=MZ1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -130 0 1 {name=lw69 lab=ISS1}
C {devices/lab_pin.sym} 5980 -100 0 0 {name=lw70 lab=PD}
C {devices/lab_pin.sym} 6020 -70 0 1 {name=lw71 lab=VSS}
C {devices/lab_pin.sym} 6020 -100 0 1 {name=lw72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6120 -100 0 0 {name=MZ2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6140 -130 0 1 {name=lw73 lab=ISS2}
C {devices/lab_pin.sym} 6100 -100 0 0 {name=lw74 lab=PD}
C {devices/lab_pin.sym} 6140 -70 0 1 {name=lw75 lab=VSS}
C {devices/lab_pin.sym} 6140 -100 0 1 {name=lw76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 -100 0 0 {name=MZ3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6260 -130 0 1 {name=lw77 lab=ISS3}
C {devices/lab_pin.sym} 6220 -100 0 0 {name=lw78 lab=PD}
C {devices/lab_pin.sym} 6260 -70 0 1 {name=lw79 lab=VSS}
C {devices/lab_pin.sym} 6260 -100 0 1 {name=lw80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6360 -100 0 0 {name=MZ4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6380 -130 0 1 {name=lw81 lab=ISS4}
C {devices/lab_pin.sym} 6340 -100 0 0 {name=lw82 lab=PD}
C {devices/lab_pin.sym} 6380 -70 0 1 {name=lw83 lab=VSS}
C {devices/lab_pin.sym} 6380 -100 0 1 {name=lw84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 -100 0 0 {name=MZ5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6500 -130 0 1 {name=lw85 lab=ISS5}
C {devices/lab_pin.sym} 6460 -100 0 0 {name=lw86 lab=PD}
C {devices/lab_pin.sym} 6500 -70 0 1 {name=lw87 lab=VSS}
C {devices/lab_pin.sym} 6500 -100 0 1 {name=lw88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -100 0 0 {name=MZD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 -130 0 1 {name=lw89 lab=SD}
C {devices/lab_pin.sym} 6580 -100 0 0 {name=lw90 lab=PD}
C {devices/lab_pin.sym} 6620 -70 0 1 {name=lw91 lab=VSS}
C {devices/lab_pin.sym} 6620 -100 0 1 {name=lw92 lab=VSS}
C {devices/ipin.sym} 5900 -700 0 0 {name=p19 lab=PD}
C {devices/opin.sym} 5900 -660 0 0 {name=p20 lab=HOLD}
C {devices/opin.sym} 5900 -620 0 0 {name=p21 lab=HOLDB}
C {devices/lab_pin.sym} 5900 -700 0 1 {name=lw93 lab=PD}
C {devices/lab_pin.sym} 5900 -660 0 0 {name=lw94 lab=HOLD}
C {devices/lab_pin.sym} 5900 -620 0 0 {name=lw95 lab=HOLDB}
T {wake-up: in power-down MCS clamps SUM to VDD, so the copies stop at once,
and MTP charges TIMER. When PDB rises, one unit leg (MTA, MTB) discharges TIMER's
0.3 pF (MTC) in about 0.5 us. While TIMER is above about 2.3 V (MG1, a high threshold)
MBA (12 um x 1 um off the IREF gate, tens of uA) adds to SUM, so SUM, the conveyors' ISS and P9 with its 7 pF bypass
slew fast. HOLD stays up until TIMER falls under about 1.4 V (MQ1), so the
hold switches keep BP and LP at VREF while the boosted bias relaxes to its code.
MBA's current need not match, so it is a short device off the IREF gate. MZ1-MZ5 and MZD hold the
copies' diodes and the sink diode at VSS in power-down, so the supply current
falls under 1 uA within a few us instead of as 1/t. Every branch here carries
current only while TIMER falls.} 4880 200 0 0 0.25 0.25 {}
