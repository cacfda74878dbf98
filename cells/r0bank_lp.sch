v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r0bank_lp} 0 -200 0 0 0.6 0.6 {}
T {Written by cells/schematic.py from cells/r0bank.py. Edit the table, not this file.} 0 -140 0 0 0.3 0.3 {}
T {bit 0 switch, 1 um wide so its Ron scales with the
segment} 415 160 0 0 0.25 0.25 {layer=4}
T {bit 0: R_unit/1, R_unit about 2.44 MOhm on the LP
node} 850 160 0 0 0.25 0.25 {layer=4}
T {bit 1 switch, 2 um wide so its Ron scales with the
segment} 1695 160 0 0 0.25 0.25 {layer=4}
T {bit 1: R_unit/2, R_unit about 2.44 MOhm on the LP
node} 410 420 0 0 0.25 0.25 {layer=4}
T {bit 2 switch, 4 um wide so its Ron scales with the
segment} 1255 420 0 0 0.25 0.25 {layer=4}
T {bit 2: R_unit/4, R_unit about 2.44 MOhm on the LP
node} 1690 420 0 0 0.25 0.25 {layer=4}
T {bit 3 switch, 8 um wide so its Ron scales with the
segment} 415 680 0 0 0.25 0.25 {layer=4}
T {bit 3: R_unit/8, R_unit about 2.44 MOhm on the LP
node} 850 680 0 0 0.25 0.25 {layer=4}
T {bit 4 switch, 16 um wide so its Ron scales with
the segment} 1695 680 0 0 0.25 0.25 {layer=4}
T {bit 4: R_unit/16, R_unit about 2.44 MOhm on the LP
node} 410 940 0 0 0.25 0.25 {layer=4}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=REF}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=CODE4}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CODE3}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=CODE0}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 0 {name=MS0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 50 1 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 480 80 0 0 {name=l2 lab=CODE0}
C {devices/lab_pin.sym} 520 110 3 0 {name=l3 lab=S0}
C {devices/lab_wire.sym} 520 80 3 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 880 80 0 0 {name=R0 w=0.5u l=4741u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 880 50 1 0 {name=l5 lab=S0}
C {devices/lab_pin.sym} 880 110 3 0 {name=l6 lab=REF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 80 0 0 {name=MS1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 50 1 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 1760 80 0 0 {name=l8 lab=CODE1}
C {devices/lab_pin.sym} 1800 110 3 0 {name=l9 lab=S1}
C {devices/lab_wire.sym} 1800 80 3 1 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 440 340 0 0 {name=R1 w=0.5u l=2370u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 440 310 1 0 {name=l11 lab=S1}
C {devices/lab_pin.sym} 440 370 3 0 {name=l12 lab=REF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 340 0 0 {name=MS2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 310 1 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l14 lab=CODE2}
C {devices/lab_pin.sym} 1360 370 3 0 {name=l15 lab=S2}
C {devices/lab_wire.sym} 1360 340 3 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1720 340 0 0 {name=R2 w=0.5u l=1185u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 1720 310 1 0 {name=l17 lab=S2}
C {devices/lab_pin.sym} 1720 370 3 0 {name=l18 lab=REF}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MS3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 1 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20 lab=CODE3}
C {devices/lab_pin.sym} 520 630 3 0 {name=l21 lab=S3}
C {devices/lab_wire.sym} 520 600 3 1 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 880 600 0 0 {name=R3 w=0.5u l=592.6u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 880 570 1 0 {name=l23 lab=S3}
C {devices/lab_pin.sym} 880 630 3 0 {name=l24 lab=REF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 600 0 0 {name=MS4 w=16u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 1 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l26 lab=CODE4}
C {devices/lab_pin.sym} 1800 630 3 0 {name=l27 lab=S4}
C {devices/lab_wire.sym} 1800 600 3 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 440 860 0 0 {name=R4 w=0.5u l=296.3u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 440 830 1 0 {name=l29 lab=S4}
C {devices/lab_pin.sym} 440 890 3 0 {name=l30 lab=REF}
