v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmirror} 0 -200 0 0 0.6 0.6 {}
T {Written by cells/schematic.py from cells/bmirror.py. Edit the table, not this file.} 0 -140 0 0 0.3 0.3 {}
T {reference diode, ten unit fingers for 10 uA} 406 180 0 0 0.25 0.25 {layer=4}
T {bit 0 leg, 1 unit fingers: 1 uA} 806 180 0 0 0.25 0.25 {layer=4}
T {bit 0 switch in series with its leg} 1115 180 0 0 0.25 0.25 {layer=4}
T {bit 1 leg, 2 unit fingers: 2 uA} 1446 180 0 0 0.25 0.25 {layer=4}
T {bit 1 switch in series with its leg} 1755 180 0 0 0.25 0.25 {layer=4}
T {bit 2 leg, 4 unit fingers: 4 uA} 2086 180 0 0 0.25 0.25 {layer=4}
T {bit 2 switch in series with its leg} 2395 180 0 0 0.25 0.25 {layer=4}
T {bit 3 leg, 8 unit fingers: 8 uA} 406 440 0 0 0.25 0.25 {layer=4}
T {bit 3 switch in series with its leg} 715 440 0 0 0.25 0.25 {layer=4}
T {bit 4 leg, 16 unit fingers: 16 uA} 1046 440 0 0 0.25 0.25 {layer=4}
T {bit 4 switch in series with its leg} 1375 440 0 0 0.25 0.25 {layer=4}
T {half a unit finger: 0.5 uA added to I_SS whenever
the filter is on} 1706 440 0 0 0.25 0.25 {layer=4}
T {bit 0 enables MLH} 2135 440 0 0 0.25 0.25 {layer=4}
T {bit 1 enables MLH} 2415 440 0 0 0.25 0.25 {layer=4}
T {bit 2 enables MLH} 415 720 0 0 0.25 0.25 {layer=4}
T {bit 3 enables MLH} 695 720 0 0 0.25 0.25 {layer=4}
T {bit 4 enables MLH} 975 720 0 0 0.25 0.25 {layer=4}
T {0.3 of a unit finger: 0.3 uA more from code 2 up} 1266 720 0 0 0.25 0.25 {layer=4}
T {bit 1 enables MLT} 1695 720 0 0 0.25 0.25 {layer=4}
T {bit 2 enables MLT} 1975 720 0 0 0.25 0.25 {layer=4}
T {bit 3 enables MLT} 2255 720 0 0 0.25 0.25 {layer=4}
T {bit 4 enables MLT} 415 1000 0 0 0.25 0.25 {layer=4}
T {sum diode, 1 to 31 uA; long, so Vov is about 0.3 V
at code 8 and the copies match} 697 1000 0 0 0.25 0.25 {layer=4}
T {I_SS copy 1, equal to MPD} 1137 1000 0 0 0.25 0.25 {layer=4}
T {I_SS copy 2, equal to MPD} 1397 1000 0 0 0.25 0.25 {layer=4}
T {I_SS copy 3, equal to MPD} 1657 1000 0 0 0.25 0.25 {layer=4}
T {I_SS copy 4, equal to MPD} 1917 1000 0 0 0.25 0.25 {layer=4}
T {I_SS copy 5, equal to MPD} 2177 1000 0 0 0.25 0.25 {layer=4}
T {I_SS copy for the DC sinks} 2437 1000 0 0 0.25 0.25 {layer=4}
T {sink diode, as M11 of the conveyors} 408 1300 0 0 0.25 0.25 {layer=4}
T {takes P1's Y offset (about 8% of I_SS, out of Y)
at VIN} 748 1300 0 0 0.25 0.25 {layer=4}
T {small sink at BP for the Y and Z offsets of N and
its negres} 1168 1300 0 0 0.25 0.25 {layer=4}
T {small sink at LP for the Y offsets of P3 and its
negres} 1608 1300 0 0 0.25 0.25 {layer=4}
T {fixed 10 uA I_B for the output buffer} 2026 1300 0 0 0.25 0.25 {layer=4}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=CODE4}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CODE3}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=CODE0}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=ISS1}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=ISS2}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=ISS3}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=ISS4}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=ISS5}
C {devices/opin.sym} 0 520 0 0 {name=p14 lab=IB}
C {devices/opin.sym} 0 560 0 0 {name=p15 lab=SNKIN}
C {devices/opin.sym} 0 600 0 0 {name=p16 lab=SNKBP}
C {devices/opin.sym} 0 640 0 0 {name=p17 lab=SNKLP}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=MR w=80u l=16u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 70 1 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 460 100 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 500 130 3 0 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 500 100 3 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=ML0 w=8u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 70 1 0 {name=l5 lab=L0}
C {devices/lab_pin.sym} 860 100 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 900 130 3 0 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 900 100 3 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MW0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 1 0 {name=l9 lab=SUM}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=CODE0}
C {devices/lab_pin.sym} 1220 130 3 0 {name=l11 lab=L0}
C {devices/lab_wire.sym} 1220 100 3 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 100 0 0 {name=ML1 w=16u l=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 70 1 0 {name=l13 lab=L1}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 1540 130 3 0 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 1540 100 3 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 100 0 0 {name=MW1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 70 1 0 {name=l17 lab=SUM}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l18 lab=CODE1}
C {devices/lab_pin.sym} 1860 130 3 0 {name=l19 lab=L1}
C {devices/lab_wire.sym} 1860 100 3 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 100 0 0 {name=ML2 w=32u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 70 1 0 {name=l21 lab=L2}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 2180 130 3 0 {name=l23 lab=VSS}
C {devices/lab_wire.sym} 2180 100 3 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 100 0 0 {name=MW2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 1 0 {name=l25 lab=SUM}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l26 lab=CODE2}
C {devices/lab_pin.sym} 2500 130 3 0 {name=l27 lab=L2}
C {devices/lab_wire.sym} 2500 100 3 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 360 0 0 {name=ML3 w=64u l=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 330 1 0 {name=l29 lab=L3}
C {devices/lab_pin.sym} 460 360 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 500 390 3 0 {name=l31 lab=VSS}
C {devices/lab_wire.sym} 500 360 3 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MW3 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 1 0 {name=l33 lab=SUM}
C {devices/lab_pin.sym} 780 360 0 0 {name=l34 lab=CODE3}
C {devices/lab_pin.sym} 820 390 3 0 {name=l35 lab=L3}
C {devices/lab_wire.sym} 820 360 3 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 360 0 0 {name=ML4 w=128u l=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 330 1 0 {name=l37 lab=L4}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 1140 390 3 0 {name=l39 lab=VSS}
C {devices/lab_wire.sym} 1140 360 3 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 360 0 0 {name=MW4 w=32u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 330 1 0 {name=l41 lab=SUM}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l42 lab=CODE4}
C {devices/lab_pin.sym} 1480 390 3 0 {name=l43 lab=L4}
C {devices/lab_wire.sym} 1480 360 3 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 360 0 0 {name=MLH w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 1 0 {name=l45 lab=LH}
C {devices/lab_pin.sym} 1760 360 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 1800 390 3 0 {name=l47 lab=VSS}
C {devices/lab_wire.sym} 1800 360 3 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 360 0 0 {name=MH0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 330 1 0 {name=l49 lab=SUM}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l50 lab=CODE0}
C {devices/lab_pin.sym} 2240 390 3 0 {name=l51 lab=LH}
C {devices/lab_wire.sym} 2240 360 3 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 360 0 0 {name=MH1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 330 1 0 {name=l53 lab=SUM}
C {devices/lab_pin.sym} 2480 360 0 0 {name=l54 lab=CODE1}
C {devices/lab_pin.sym} 2520 390 3 0 {name=l55 lab=LH}
C {devices/lab_wire.sym} 2520 360 3 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 640 0 0 {name=MH2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 610 1 0 {name=l57 lab=SUM}
C {devices/lab_pin.sym} 480 640 0 0 {name=l58 lab=CODE2}
C {devices/lab_pin.sym} 520 670 3 0 {name=l59 lab=LH}
C {devices/lab_wire.sym} 520 640 3 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 640 0 0 {name=MH3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 610 1 0 {name=l61 lab=SUM}
C {devices/lab_pin.sym} 760 640 0 0 {name=l62 lab=CODE3}
C {devices/lab_pin.sym} 800 670 3 0 {name=l63 lab=LH}
C {devices/lab_wire.sym} 800 640 3 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 640 0 0 {name=MH4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 610 1 0 {name=l65 lab=SUM}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l66 lab=CODE4}
C {devices/lab_pin.sym} 1080 670 3 0 {name=l67 lab=LH}
C {devices/lab_wire.sym} 1080 640 3 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 640 0 0 {name=MLT w=2.4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 610 1 0 {name=l69 lab=LT}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l70 lab=IREF}
C {devices/lab_pin.sym} 1360 670 3 0 {name=l71 lab=VSS}
C {devices/lab_wire.sym} 1360 640 3 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 640 0 0 {name=MT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 610 1 0 {name=l73 lab=SUM}
C {devices/lab_pin.sym} 1760 640 0 0 {name=l74 lab=CODE1}
C {devices/lab_pin.sym} 1800 670 3 0 {name=l75 lab=LT}
C {devices/lab_wire.sym} 1800 640 3 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 640 0 0 {name=MT2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 610 1 0 {name=l77 lab=SUM}
C {devices/lab_pin.sym} 2040 640 0 0 {name=l78 lab=CODE2}
C {devices/lab_pin.sym} 2080 670 3 0 {name=l79 lab=LT}
C {devices/lab_wire.sym} 2080 640 3 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 640 0 0 {name=MT3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 610 1 0 {name=l81 lab=SUM}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l82 lab=CODE3}
C {devices/lab_pin.sym} 2360 670 3 0 {name=l83 lab=LT}
C {devices/lab_wire.sym} 2360 640 3 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=MT4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 1 0 {name=l85 lab=SUM}
C {devices/lab_pin.sym} 480 900 0 0 {name=l86 lab=CODE4}
C {devices/lab_pin.sym} 520 930 3 0 {name=l87 lab=LT}
C {devices/lab_wire.sym} 520 900 3 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 900 0 0 {name=MPD w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 930 3 0 {name=l89 lab=SUM}
C {devices/lab_pin.sym} 740 900 0 0 {name=l90 lab=SUM}
C {devices/lab_pin.sym} 780 870 1 0 {name=l91 lab=VDD}
C {devices/lab_wire.sym} 780 900 3 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MO1 w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 3 0 {name=l93 lab=ISS1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l94 lab=SUM}
C {devices/lab_pin.sym} 1220 870 1 0 {name=l95 lab=VDD}
C {devices/lab_wire.sym} 1220 900 3 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 900 0 0 {name=MO2 w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 930 3 0 {name=l97 lab=ISS2}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l98 lab=SUM}
C {devices/lab_pin.sym} 1480 870 1 0 {name=l99 lab=VDD}
C {devices/lab_wire.sym} 1480 900 3 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 900 0 0 {name=MO3 w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 930 3 0 {name=l101 lab=ISS3}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l102 lab=SUM}
C {devices/lab_pin.sym} 1740 870 1 0 {name=l103 lab=VDD}
C {devices/lab_wire.sym} 1740 900 3 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 900 0 0 {name=MO4 w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 930 3 0 {name=l105 lab=ISS4}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l106 lab=SUM}
C {devices/lab_pin.sym} 2000 870 1 0 {name=l107 lab=VDD}
C {devices/lab_wire.sym} 2000 900 3 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 900 0 0 {name=MO5 w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 930 3 0 {name=l109 lab=ISS5}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l110 lab=SUM}
C {devices/lab_pin.sym} 2260 870 1 0 {name=l111 lab=VDD}
C {devices/lab_wire.sym} 2260 900 3 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 900 0 0 {name=MO6 w=52u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 3 0 {name=l113 lab=SD}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l114 lab=SUM}
C {devices/lab_pin.sym} 2520 870 1 0 {name=l115 lab=VDD}
C {devices/lab_wire.sym} 2520 900 3 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1220 0 0 {name=MSD w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1190 1 0 {name=l117 lab=SD}
C {devices/lab_pin.sym} 440 1220 0 0 {name=l118 lab=SD}
C {devices/lab_pin.sym} 480 1250 3 0 {name=l119 lab=VSS}
C {devices/lab_wire.sym} 480 1220 3 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1220 0 0 {name=MSI w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1190 1 0 {name=l121 lab=SNKIN}
C {devices/lab_pin.sym} 780 1220 0 0 {name=l122 lab=SD}
C {devices/lab_pin.sym} 820 1250 3 0 {name=l123 lab=VSS}
C {devices/lab_wire.sym} 820 1220 3 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1220 0 0 {name=MSB w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1190 1 0 {name=l125 lab=SNKBP}
C {devices/lab_pin.sym} 1200 1220 0 0 {name=l126 lab=SD}
C {devices/lab_pin.sym} 1240 1250 3 0 {name=l127 lab=VSS}
C {devices/lab_wire.sym} 1240 1220 3 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1220 0 0 {name=MSL w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 1190 1 0 {name=l129 lab=SNKLP}
C {devices/lab_pin.sym} 1640 1220 0 0 {name=l130 lab=SD}
C {devices/lab_pin.sym} 1680 1250 3 0 {name=l131 lab=VSS}
C {devices/lab_wire.sym} 1680 1220 3 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1220 0 0 {name=MIB w=80u l=16u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1190 1 0 {name=l133 lab=IB}
C {devices/lab_pin.sym} 2080 1220 0 0 {name=l134 lab=IREF}
C {devices/lab_pin.sym} 2120 1250 3 0 {name=l135 lab=VSS}
C {devices/lab_wire.sym} 2120 1220 3 1 {name=l136 lab=VSS}
