v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cccii_n} 0 -200 0 0 0.6 0.6 {}
T {Written by cells/schematic.py from cells/conveyor.py. Edit the table, not this file.} 0 -140 0 0 0.3 0.3 {}
T {I_SS diode; 152 um2 of gate so the copies match to
about 1% at code 1, Vov near 0.15 V at code 8} 417 160 0 0 0.25 0.25 {layer=4}
T {sinks I_SS from the PMOS half of the loop; Vdsat
under 0.15 V at code 8} 857 160 0 0 0.25 0.25 {layer=4}
T {feeds I_SS to the PMOS bias diode} 1277 160 0 0 0.25 0.25 {layer=4}
T {PMOS bias diode, wide for low Vdsat in M10, long
for matching} 1588 160 0 0 0.25 0.25 {layer=4}
T {sources I_SS into the NMOS half of the loop; keeps
0.6 V at ss_hot code 31} 2008 160 0 0 0.25 0.25 {layer=4}
T {loop diode, Vov about 0.17 V at code 8; body on
source in an isolated p-well} 408 480 0 0 0.25 0.25 {layer=4}
T {loop diode, three times M1 so that Kp matches Kn
and the loop stays class AB symmetric} 828 480 0 0 0.25 0.25 {layer=4}
T {X follower, equal to M1 so that Vx = Vy at I_SS;
gm2 + gm4 sets 1/Rx} 1248 480 0 0 0.25 0.25 {layer=4}
T {X follower, equal to M3} 1668 480 0 0 0.25 0.25 {layer=4}
T {isolated p-well of M1, its ring on VDD} 1917 480 0 0 0.25 0.25 {layer=4}
T {isolated p-well of M2, its ring on VDD} 2277 480 0 0 0.25 0.25 {layer=4}
T {output mirror diode, Vov near 0.18 V at code 8, so
M2 keeps Vdsat at ss_hot code 31} 408 760 0 0 0.25 0.25 {layer=4}
T {output mirror diode, Vov near 0.18 V at code 8,
headroom for M4} 848 760 0 0 0.25 0.25 {layer=4}
T {copies M2's current into the NMOS cross mirror} 1268 760 0 0 0.25 0.25 {layer=4}
T {copies M4's current into the PMOS cross mirror} 1688 760 0 0 0.25 0.25 {layer=4}
T {cross mirror diode, two fingers so that ZB can
take one} 2099 760 0 0 0.25 0.25 {layer=4}
T {sinks M2's current from ZA, so i_za = -i_x} 419 1040 0 0 0.25 0.25 {layer=4}
T {one finger of M14: half of M2's current from ZB,
which sets Q = 2} 799 1040 0 0 0.25 0.25 {layer=4}
T {cross mirror diode, two fingers} 1219 1040 0 0 0.25 0.25 {layer=4}
T {sources M4's current into ZA} 1519 1040 0 0 0.25 0.25 {layer=4}
T {one finger of M16: half of M4's current into ZB} 1799 1040 0 0 0.25 0.25 {layer=4}
T {estimated wire load on Y} 2220 1040 0 0 0.25 0.25 {layer=4}
T {estimated wire load on X} 2480 1040 0 0 0.25 0.25 {layer=4}
T {estimated wire load on ZA} 400 1300 0 0 0.25 0.25 {layer=4}
T {estimated wire load on ZB} 660 1300 0 0 0.25 0.25 {layer=4}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=X}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ZA}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=ZB}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=ISS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=M11 w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 50 1 0 {name=l1 lab=ISS}
C {devices/lab_pin.sym} 460 80 0 0 {name=l2 lab=ISS}
C {devices/lab_pin.sym} 500 110 3 0 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 500 80 3 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 80 0 0 {name=M12 w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 50 1 0 {name=l5 lab=G3}
C {devices/lab_pin.sym} 900 80 0 0 {name=l6 lab=ISS}
C {devices/lab_pin.sym} 940 110 3 0 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 940 80 3 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 80 0 0 {name=M13 w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 50 1 0 {name=l9 lab=P9}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l10 lab=ISS}
C {devices/lab_pin.sym} 1360 110 3 0 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 1360 80 3 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 80 0 0 {name=M9 w=108u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 110 3 0 {name=l13 lab=P9}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l14 lab=P9}
C {devices/lab_pin.sym} 1660 50 1 0 {name=l15 lab=VDD}
C {devices/lab_wire.sym} 1660 80 3 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 80 0 0 {name=M10 w=108u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 110 3 0 {name=l17 lab=G1}
C {devices/lab_pin.sym} 2040 80 0 0 {name=l18 lab=P9}
C {devices/lab_pin.sym} 2080 50 1 0 {name=l19 lab=VDD}
C {devices/lab_wire.sym} 2080 80 3 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 360 0 0 {name=M1 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 330 1 0 {name=l21 lab=G1}
C {devices/lab_pin.sym} 440 360 0 0 {name=l22 lab=G1}
C {devices/lab_pin.sym} 480 390 3 0 {name=l23 lab=Y}
C {devices/lab_wire.sym} 480 360 3 1 {name=l24 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 360 0 0 {name=M3 w=21u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 390 3 0 {name=l25 lab=G3}
C {devices/lab_pin.sym} 860 360 0 0 {name=l26 lab=G3}
C {devices/lab_pin.sym} 900 330 1 0 {name=l27 lab=Y}
C {devices/lab_wire.sym} 900 360 3 1 {name=l28 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 360 0 0 {name=M2 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 1 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l30 lab=G1}
C {devices/lab_pin.sym} 1320 390 3 0 {name=l31 lab=X}
C {devices/lab_wire.sym} 1320 360 3 1 {name=l32 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 360 0 0 {name=M4 w=21u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 390 3 0 {name=l33 lab=D4}
C {devices/lab_pin.sym} 1700 360 0 0 {name=l34 lab=G3}
C {devices/lab_pin.sym} 1740 330 1 0 {name=l35 lab=X}
C {devices/lab_wire.sym} 1740 360 3 1 {name=l36 lab=X}
C {sg13g2_pr/isolbox.sym} 1960 360 0 0 {name=DW1 w=10u l=6u model=isolbox spiceprefix=X}
C {devices/lab_pin.sym} 1960 300 1 0 {name=l37 lab=Y}
C {devices/lab_pin.sym} 1960 360 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1960 420 3 0 {name=l39 lab=VSS}
C {sg13g2_pr/isolbox.sym} 2320 360 0 0 {name=DW2 w=10u l=6u model=isolbox spiceprefix=X}
C {devices/lab_pin.sym} 2320 300 1 0 {name=l40 lab=X}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2320 420 3 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 680 0 0 {name=M5 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 710 3 0 {name=l43 lab=D2}
C {devices/lab_pin.sym} 440 680 0 0 {name=l44 lab=D2}
C {devices/lab_pin.sym} 480 650 1 0 {name=l45 lab=VDD}
C {devices/lab_wire.sym} 480 680 3 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 680 0 0 {name=M7 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 650 1 0 {name=l47 lab=D4}
C {devices/lab_pin.sym} 880 680 0 0 {name=l48 lab=D4}
C {devices/lab_pin.sym} 920 710 3 0 {name=l49 lab=VSS}
C {devices/lab_wire.sym} 920 680 3 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 680 0 0 {name=M6 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 710 3 0 {name=l51 lab=E}
C {devices/lab_pin.sym} 1300 680 0 0 {name=l52 lab=D2}
C {devices/lab_pin.sym} 1340 650 1 0 {name=l53 lab=VDD}
C {devices/lab_wire.sym} 1340 680 3 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 680 0 0 {name=M8 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 650 1 0 {name=l55 lab=F}
C {devices/lab_pin.sym} 1720 680 0 0 {name=l56 lab=D4}
C {devices/lab_pin.sym} 1760 710 3 0 {name=l57 lab=VSS}
C {devices/lab_wire.sym} 1760 680 3 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 680 0 0 {name=M14 w=7u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 650 1 0 {name=l59 lab=E}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l60 lab=E}
C {devices/lab_pin.sym} 2160 710 3 0 {name=l61 lab=VSS}
C {devices/lab_wire.sym} 2160 680 3 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 960 0 0 {name=M15 w=7u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 930 1 0 {name=l63 lab=ZA}
C {devices/lab_pin.sym} 440 960 0 0 {name=l64 lab=E}
C {devices/lab_pin.sym} 480 990 3 0 {name=l65 lab=VSS}
C {devices/lab_wire.sym} 480 960 3 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 960 0 0 {name=M18 w=3.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 930 1 0 {name=l67 lab=ZB}
C {devices/lab_pin.sym} 820 960 0 0 {name=l68 lab=E}
C {devices/lab_pin.sym} 860 990 3 0 {name=l69 lab=VSS}
C {devices/lab_wire.sym} 860 960 3 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=M16 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 990 3 0 {name=l71 lab=F}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l72 lab=F}
C {devices/lab_pin.sym} 1280 930 1 0 {name=l73 lab=VDD}
C {devices/lab_wire.sym} 1280 960 3 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 960 0 0 {name=M17 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 990 3 0 {name=l75 lab=ZA}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l76 lab=F}
C {devices/lab_pin.sym} 1580 930 1 0 {name=l77 lab=VDD}
C {devices/lab_wire.sym} 1580 960 3 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 960 0 0 {name=M19 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 990 3 0 {name=l79 lab=ZB}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l80 lab=F}
C {devices/lab_pin.sym} 1860 930 1 0 {name=l81 lab=VDD}
C {devices/lab_wire.sym} 1860 960 3 1 {name=l82 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2240 960 0 0 {name=CW1 C=15f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 2240 930 1 0 {name=l83 lab=Y}
C {devices/lab_pin.sym} 2240 990 3 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 960 0 0 {name=CW2 C=15f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 2500 930 1 0 {name=l85 lab=X}
C {devices/lab_pin.sym} 2500 990 3 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 1220 0 0 {name=CW3 C=15f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 420 1190 1 0 {name=l87 lab=ZA}
C {devices/lab_pin.sym} 420 1250 3 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1220 0 0 {name=CW4 C=15f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 680 1190 1 0 {name=l89 lab=ZB}
C {devices/lab_pin.sym} 680 1250 3 0 {name=l90 lab=VSS}
