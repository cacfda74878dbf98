v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five-input NOR: ZERO is high
only at code 0. Series PMOS
twice the NMOS width each} 40 -560 0 0 0.25 0.25 {}
T {NOR pull-downs, one per bit} 760 -140 0 0 0.25 0.25 {}
T {ANY: high at codes 1-31} 1240 -560 0 0 0.25 0.25 {}
T {slow rise, fast fall. MPD is a
0.5 um x 8 um PMOS, a few uA into
CD, so DLY needs about 50 ns to
reach the trip point; MND empties
it within a few ns at wake-up} 1560 -560 0 0 0.25 0.25 {}
T {gate of 40 um2, about
0.2 pF on DLY} 1880 -140 0 0 0.25 0.25 {}
T {PDB low in power-down,
drives the PMOS switches} 2200 -560 0 0 0.25 0.25 {}
T {PD high in power-down,
drives the NMOS switches} 2520 -560 0 0 0.25 0.25 {}
T {Code-zero detect. PD rises about 50 ns after the code reaches 00000 and falls within a few ns
of any bit rising, so a code step whose bits pass through 00000 for a few ns never fires the
power-down switches, while wake-up waits only for the bias chain. Static CMOS, no current
at rest.} 40 280 0 0 0.3 0.3 {}
N 220 -430 220 -460 {}
N 220 -370 220 -350 {}
N 220 -290 220 -270 {}
N 220 -210 220 -190 {}
N 220 -130 220 -110 {}
N 220 -50 220 -20 {}
N 180 -400 140 -400 {}
N 180 -320 140 -320 {}
N 180 -240 140 -240 {}
N 180 -160 140 -160 {}
N 180 -80 140 -80 {}
N 220 -400 260 -400 {}
N 220 -320 260 -320 {}
N 220 -240 260 -240 {}
N 220 -160 260 -160 {}
N 220 -80 260 -80 {}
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
N 1320 -430 1320 -460 {}
N 1320 -370 1320 -310 {}
N 1320 -310 1320 -250 {}
N 1320 -190 1320 -160 {}
N 1280 -400 1240 -400 {}
N 1240 -400 1240 -220 {}
N 1240 -220 1280 -220 {}
N 1200 -310 1240 -310 {}
N 1320 -310 1380 -310 {}
N 1320 -400 1360 -400 {}
N 1320 -220 1360 -220 {}
N 1640 -430 1640 -460 {}
N 1640 -370 1640 -310 {}
N 1640 -310 1640 -250 {}
N 1640 -190 1640 -160 {}
N 1600 -400 1560 -400 {}
N 1560 -400 1560 -220 {}
N 1560 -220 1600 -220 {}
N 1520 -310 1560 -310 {}
N 1640 -310 1700 -310 {}
N 1640 -400 1680 -400 {}
N 1640 -220 1680 -220 {}
N 1960 -70 1960 -40 {}
N 1960 -10 1960 20 {}
N 1960 -40 1960 -10 {}
N 1920 -40 1880 -40 {}
N 1960 -40 2000 -40 {}
N 2300 -430 2300 -460 {}
N 2300 -370 2300 -310 {}
N 2300 -310 2300 -250 {}
N 2300 -190 2300 -160 {}
N 2260 -400 2220 -400 {}
N 2220 -400 2220 -220 {}
N 2220 -220 2260 -220 {}
N 2180 -310 2220 -310 {}
N 2300 -310 2360 -310 {}
N 2300 -400 2340 -400 {}
N 2300 -220 2340 -220 {}
N 2620 -430 2620 -460 {}
N 2620 -370 2620 -310 {}
N 2620 -310 2620 -250 {}
N 2620 -190 2620 -160 {}
N 2580 -400 2540 -400 {}
N 2540 -400 2540 -220 {}
N 2540 -220 2580 -220 {}
N 2500 -310 2540 -310 {}
N 2620 -310 2680 -310 {}
N 2620 -400 2660 -400 {}
N 2620 -220 2660 -220 {}
C {devices/iopin.sym} 40 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -500 0 0 {name=p3 lab=CODE4}
C {devices/ipin.sym} 40 -460 0 0 {name=p4 lab=CODE3}
C {devices/ipin.sym} 40 -420 0 0 {name=p5 lab=CODE2}
C {devices/ipin.sym} 40 -380 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} 40 -340 0 0 {name=p7 lab=CODE0}
C {devices/opin.sym} 2800 -640 0 0 {name=p8 lab=PD}
C {devices/opin.sym} 2800 -600 0 0 {name=p9 lab=PDB}
C {devices/lab_pin.sym} 40 -640 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 40 -600 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l3 lab=CODE4}
C {devices/lab_pin.sym} 40 -460 0 1 {name=l4 lab=CODE3}
C {devices/lab_pin.sym} 40 -420 0 1 {name=l5 lab=CODE2}
C {devices/lab_pin.sym} 40 -380 0 1 {name=l6 lab=CODE1}
C {devices/lab_pin.sym} 40 -340 0 1 {name=l7 lab=CODE0}
C {devices/lab_pin.sym} 2800 -640 0 0 {name=l8 lab=PD}
C {devices/lab_pin.sym} 2800 -600 0 0 {name=l9 lab=PDB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -320 0 0 {name=MP3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=MP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=MP0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l10 lab=VDD}
C {devices/lab_wire.sym} 220 -360 0 1 {name=l11 lab=N4}
C {devices/lab_wire.sym} 220 -280 0 1 {name=l12 lab=N3}
C {devices/lab_wire.sym} 220 -200 0 1 {name=l13 lab=N2}
C {devices/lab_wire.sym} 220 -120 0 1 {name=l14 lab=N1}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l15 lab=ZERO}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l16 lab=CODE4}
C {devices/lab_pin.sym} 140 -320 0 0 {name=l17 lab=CODE3}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l18 lab=CODE2}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l19 lab=CODE1}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l20 lab=CODE0}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 260 -320 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l25 lab=VDD}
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
C {devices/lab_pin.sym} 1200 80 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MPA w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -220 0 0 {name=MNA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1200 -310 0 0 {name=l44 lab=ZERO}
C {devices/lab_pin.sym} 1380 -310 0 1 {name=l45 lab=ANY}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -400 0 0 {name=MPD w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -220 0 0 {name=MND w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -460 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l50 lab=ANY}
C {devices/lab_pin.sym} 1700 -310 0 1 {name=l51 lab=DLY}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -40 0 0 {name=MCD w=8u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -70 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1960 20 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l56 lab=DLY}
C {devices/lab_pin.sym} 2000 -40 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -400 0 0 {name=MPB w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -220 0 0 {name=MNB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -460 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2300 -160 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2180 -310 0 0 {name=l60 lab=DLY}
C {devices/lab_pin.sym} 2360 -310 0 1 {name=l61 lab=PDB}
C {devices/lab_pin.sym} 2340 -400 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2340 -220 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=MPP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -220 0 0 {name=MNP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -460 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 2620 -160 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2500 -310 0 0 {name=l66 lab=PDB}
C {devices/lab_pin.sym} 2680 -310 0 1 {name=l67 lab=PD}
C {devices/lab_pin.sym} 2660 -400 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 2660 -220 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 560 80 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 720 80 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 880 80 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l73 lab=VSS}
