v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ratioed NOR load, two
0.5 um x 10 um PMOS in series:
1.5 to 3.3 uA, only while a
bit is high} 280 -545 0 0 0.25 0.25 {}
T {NOR pull-downs, one per bit,
each far stronger than the load} 760 -145 0 0 0.25 0.25 {}
T {gate of 40 um2, about 0.2 pF on
ZERO, so the load needs well over
50 ns to reach the trip point} 1460 -145 0 0 0.25 0.25 {}
T {PDB low in power-down,
drives the PMOS switches} 1820 -545 0 0 0.25 0.25 {}
T {PD high in power-down,
drives the NMOS switches} 2140 -545 0 0 0.25 0.25 {}
T {Code-zero detect. A ratioed NOR: any high bit pulls ZERO to VSS within a few ns, and only at code 00000
does the weak load charge ZERO and its capacitor. PD therefore rises well over 50 ns after the code reaches
00000 and falls a few ns after any bit rises, so a code step whose bits pass through 00000 for a few ns
never fires the power-down switches, and wake-up waits only for the bias chain. At code 0 no current flows.
A complementary NOR would leave islands between off devices of its PMOS stack at most codes.} 40 280 0 0 0.3 0.3 {}
N 420 -430 420 -460 {}
N 420 -370 420 -330 {}
N 420 -270 420 -230 {}
N 380 -400 360 -400 {}
N 380 -300 360 -300 {}
N 420 -400 460 -400 {}
N 420 -300 460 -300 {}
N 520 50 520 20 {}
N 520 110 520 140 {}
N 480 80 440 80 {}
N 520 80 560 80 {}
N 680 50 680 20 {}
N 680 110 680 140 {}
N 640 80 600 80 {}
N 680 80 720 80 {}
N 840 50 840 20 {}
N 840 110 840 140 {}
N 800 80 760 80 {}
N 840 80 880 80 {}
N 1000 50 1000 20 {}
N 1000 110 1000 140 {}
N 960 80 920 80 {}
N 1000 80 1040 80 {}
N 1160 50 1160 20 {}
N 1160 110 1160 140 {}
N 1120 80 1080 80 {}
N 1160 80 1200 80 {}
N 1560 -70 1560 -40 {}
N 1560 -10 1560 20 {}
N 1560 -40 1560 -10 {}
N 1520 -40 1480 -40 {}
N 1560 -40 1600 -40 {}
N 1920 -430 1920 -460 {}
N 1920 -370 1920 -310 {}
N 1920 -310 1920 -250 {}
N 1920 -190 1920 -160 {}
N 1880 -400 1840 -400 {}
N 1840 -400 1840 -220 {}
N 1840 -220 1880 -220 {}
N 1800 -310 1840 -310 {}
N 1920 -310 1980 -310 {}
N 1920 -400 1960 -400 {}
N 1920 -220 1960 -220 {}
N 2240 -430 2240 -460 {}
N 2240 -370 2240 -310 {}
N 2240 -310 2240 -250 {}
N 2240 -190 2240 -160 {}
N 2200 -400 2160 -400 {}
N 2160 -400 2160 -220 {}
N 2160 -220 2200 -220 {}
N 2120 -310 2160 -310 {}
N 2240 -310 2300 -310 {}
N 2240 -400 2280 -400 {}
N 2240 -220 2280 -220 {}
C {devices/iopin.sym} 40 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -500 0 0 {name=p3 lab=CODE4}
C {devices/ipin.sym} 40 -460 0 0 {name=p4 lab=CODE3}
C {devices/ipin.sym} 40 -420 0 0 {name=p5 lab=CODE2}
C {devices/ipin.sym} 40 -380 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} 40 -340 0 0 {name=p7 lab=CODE0}
C {devices/opin.sym} 2440 -640 0 0 {name=p8 lab=PD}
C {devices/opin.sym} 2440 -600 0 0 {name=p9 lab=PDB}
C {devices/lab_pin.sym} 40 -640 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 40 -600 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l3 lab=CODE4}
C {devices/lab_pin.sym} 40 -460 0 1 {name=l4 lab=CODE3}
C {devices/lab_pin.sym} 40 -420 0 1 {name=l5 lab=CODE2}
C {devices/lab_pin.sym} 40 -380 0 1 {name=l6 lab=CODE1}
C {devices/lab_pin.sym} 40 -340 0 1 {name=l7 lab=CODE0}
C {devices/lab_pin.sym} 2440 -640 0 0 {name=l8 lab=PD}
C {devices/lab_pin.sym} 2440 -600 0 0 {name=l9 lab=PDB}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MLA w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MLB w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l10 lab=VDD}
C {devices/lab_wire.sym} 420 -350 0 1 {name=l11 lab=LOAD}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l12 lab=ZERO}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 0 {name=MN4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 80 0 0 {name=MN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 80 0 0 {name=MN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 80 0 0 {name=MN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 80 0 0 {name=MN0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 1 {name=l26 lab=ZERO}
C {devices/lab_pin.sym} 680 20 0 1 {name=l27 lab=ZERO}
C {devices/lab_pin.sym} 840 20 0 1 {name=l28 lab=ZERO}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l29 lab=ZERO}
C {devices/lab_pin.sym} 1160 20 0 1 {name=l30 lab=ZERO}
C {devices/lab_pin.sym} 520 140 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 680 140 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 840 140 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1000 140 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1160 140 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 440 80 0 0 {name=l36 lab=CODE4}
C {devices/lab_pin.sym} 600 80 0 0 {name=l37 lab=CODE3}
C {devices/lab_pin.sym} 760 80 0 0 {name=l38 lab=CODE2}
C {devices/lab_pin.sym} 920 80 0 0 {name=l39 lab=CODE1}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l40 lab=CODE0}
C {devices/lab_pin.sym} 560 80 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 720 80 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 880 80 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1200 80 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -40 0 0 {name=MCD w=8u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l56 lab=ZERO}
C {devices/lab_pin.sym} 1600 -40 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MPB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -220 0 0 {name=MNB w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1800 -310 0 0 {name=l60 lab=ZERO}
C {devices/lab_pin.sym} 1980 -310 0 1 {name=l61 lab=PDB}
C {devices/lab_pin.sym} 1960 -400 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1960 -220 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -400 0 0 {name=MPP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -220 0 0 {name=MNP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 -460 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 2240 -160 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2120 -310 0 0 {name=l66 lab=PDB}
C {devices/lab_pin.sym} 2300 -310 0 1 {name=l67 lab=PD}
C {devices/lab_pin.sym} 2280 -400 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 2280 -220 0 1 {name=l69 lab=VSS}
