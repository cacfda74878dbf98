v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit 0 switch, Ron
scales with R0} 340 -125 0 0 0.25 0.25 {}
T {bit 0, R_unit} 340 20 0 0 0.25 0.25 {}
T {bit 1 switch, 2 um
wide, Ron scales with R1} 660 -125 0 0 0.25 0.25 {}
T {bit 1, R_unit/2} 660 20 0 0 0.25 0.25 {}
T {bit 2 switch, 4 um
wide, Ron scales with R2} 980 -125 0 0 0.25 0.25 {}
T {bit 2, R_unit/4} 980 20 0 0 0.25 0.25 {}
T {bit 3 switch, 8 um
wide, Ron scales with R3} 1300 -125 0 0 0.25 0.25 {}
T {bit 3, R_unit/8} 1300 20 0 0 0.25 0.25 {}
T {bit 4 switch, 16 um
wide, Ron scales with R4} 1620 -125 0 0 0.25 0.25 {}
T {bit 4, R_unit/16} 1620 20 0 0 0.25 0.25 {}
T {Code-switched R0 between the X node of negres (A) and VREF (REF). One rppd segment a bit,
with conductance 1, 2, 4, 8 and 16 units, all 0.5 um wide so that the ratios hold. R_unit is
about 2.44 MOhm on the LP node. R_neg = -8 (Rx + R0) must stay above 1.3 Rz at code 31.} 40 280 0 0 0.3 0.3 {}
N 40 -260 320 -260 {}
N 320 -260 640 -260 {}
N 640 -260 960 -260 {}
N 960 -260 1280 -260 {}
N 1280 -260 1600 -260 {}
N 40 80 320 80 {}
N 320 80 640 80 {}
N 640 80 960 80 {}
N 960 80 1280 80 {}
N 1280 80 1600 80 {}
N 320 -260 320 -190 {}
N 240 -160 280 -160 {}
N 320 -160 390 -160 {}
N 320 -130 320 -60 {}
N 320 0 320 80 {}
N 640 -260 640 -190 {}
N 560 -160 600 -160 {}
N 640 -160 710 -160 {}
N 640 -130 640 -60 {}
N 640 0 640 80 {}
N 960 -260 960 -190 {}
N 880 -160 920 -160 {}
N 960 -160 1030 -160 {}
N 960 -130 960 -60 {}
N 960 0 960 80 {}
N 1280 -260 1280 -190 {}
N 1200 -160 1240 -160 {}
N 1280 -160 1350 -160 {}
N 1280 -130 1280 -60 {}
N 1280 0 1280 80 {}
N 1600 -260 1600 -190 {}
N 1520 -160 1560 -160 {}
N 1600 -160 1670 -160 {}
N 1600 -130 1600 -60 {}
N 1600 0 1600 80 {}
C {devices/iopin.sym} 40 -260 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 40 80 0 1 {name=p2 lab=REF}
C {devices/iopin.sym} 40 200 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} 40 -200 0 0 {name=p4 lab=CODE4}
C {devices/ipin.sym} 40 -160 0 0 {name=p5 lab=CODE3}
C {devices/ipin.sym} 40 -120 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} 40 -80 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} 40 -40 0 0 {name=p8 lab=CODE0}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=MS0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -30 0 0 {name=R0 w=0.5u l=4741u b=0 body=VSS m=1 model=rppd spiceprefix=X value=2.436M}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -160 0 0 {name=MS1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -30 0 0 {name=R1 w=0.5u l=2370u b=0 body=VSS m=1 model=rppd spiceprefix=X value=1.218M}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -160 0 0 {name=MS2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -30 0 0 {name=R2 w=0.5u l=1185u b=0 body=VSS m=1 model=rppd spiceprefix=X value=609.0k}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -160 0 0 {name=MS3 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 -30 0 0 {name=R3 w=0.5u l=592.6u b=0 body=VSS m=1 model=rppd spiceprefix=X value=304.6k}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -160 0 0 {name=MS4 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 -30 0 0 {name=R4 w=0.5u l=296.3u b=0 body=VSS m=1 model=rppd spiceprefix=X value=152.4k}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l1 lab=CODE0}
C {devices/lab_pin.sym} 390 -160 0 1 {name=l2 lab=VSS}
C {devices/lab_wire.sym} 320 -90 0 0 {name=l3 lab=S0}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l4 lab=CODE1}
C {devices/lab_pin.sym} 710 -160 0 1 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 640 -90 0 0 {name=l6 lab=S1}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l7 lab=CODE2}
C {devices/lab_pin.sym} 1030 -160 0 1 {name=l8 lab=VSS}
C {devices/lab_wire.sym} 960 -90 0 0 {name=l9 lab=S2}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l10 lab=CODE3}
C {devices/lab_pin.sym} 1350 -160 0 1 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 1280 -90 0 0 {name=l12 lab=S3}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l13 lab=CODE4}
C {devices/lab_pin.sym} 1670 -160 0 1 {name=l14 lab=VSS}
C {devices/lab_wire.sym} 1600 -90 0 0 {name=l15 lab=S4}
