v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I_SS diode, 152 um2 of gate so the
copies match to 1% at code 1, Vov
about 0.15 V at code 8} 260 215 0 0 0.25 0.25 {}
T {sinks I_SS from M3, Vdsat under
0.15 V at code 8} 1080 245 0 0 0.25 0.25 {}
T {feeds I_SS to M9} 620 245 0 0 0.25 0.25 {}
T {bias diode, 4.5 um fingers: half the
width of a low-Vdsat choice, so that M10's
drain junction on G1 and P9's load are
halved; long for matching} 660 -405 0 0 0.25 0.25 {}
T {sources I_SS into M1, keeps
0.6 V at ss_hot code 31} 1110 -455 0 0 0.25 0.25 {}
T {loop diode, Vov about 0.17 V
at code 8} 1100 -225 0 0 0.25 0.25 {}
T {loop diode, 3x M1 so that Kp
matches Kn and the loop stays
class AB symmetric} 1100 15 0 0 0.25 0.25 {}
T {X follower equal to M1, so Vx = Vy
at I_SS. gm2 + gm4 sets 1/Rx} 1520 -275 0 0 0.25 0.25 {}
T {X follower equal to M3} 1440 40 0 0 0.25 0.25 {}
T {p-well of M1,
ring on the quiet VQ} 820 40 0 0 0.25 0.25 {}
T {p-well of M2,
ring on the quiet VQ} 1500 -200 0 0 0.25 0.25 {}
T {mirror diode, Vov about 0.18 V at
code 8, so M2 keeps its Vdsat at
ss_hot code 31} 1500 -405 0 0 0.25 0.25 {}
T {mirror diode, Vov about 0.18 V
at code 8, headroom for M4} 1500 215 0 0 0.25 0.25 {}
T {M2's current to Z, 1:1} 2050 -455 0 0 0.25 0.25 {}
T {M4's current to Z, 1:1. With M6
sets Rz near 1 MOhm at code 8} 2070 215 0 0 0.25 0.25 {}
T {estimated wire load on Y} 700 -165 0 0 0.25 0.25 {}
T {estimated wire load on X} 1640 -25 0 0 0.25 0.25 {}
T {estimated wire load on Z} 2000 -25 0 0 0.25 0.25 {}
T {Translinear CCCII+ with one Z output. I_SS is 1 uA a code step (8 uA at code 8).
M1 and M2 sit in isolated p-wells with their bodies on their sources, so the stack
above VREF has no body effect and VREF can stay at VDD/2.} 40 400 0 0 0.3 0.3 {}
T {bypass of P9 to VDD, 18 fingers
10u x 10u, about 7 pF at Vsg 0.87 V:
P9 follows VDD at f0, so M10 adds
no supply current to G1} 160 -825 0 0 0.25 0.25 {}
T {cancels M10's and the Z mirror's supply
current: VDD's ripple through 40 fF into
D4 leaves Z by M8 with the opposite sign.
5.15 um square MIM; 40 fF is the best of
20, 40 and 60 fF on the drawn core} 660 -825 0 0 0.25 0.25 {}
N 40 -520 580 -520 {}
N 580 -520 1020 -520 {}
N 1020 -520 1420 -520 {}
N 1420 -520 1980 -520 {}
N 40 320 180 320 {}
N 180 320 580 320 {}
N 580 320 1020 320 {}
N 1020 320 1420 320 {}
N 1420 320 1980 320 {}
N 40 100 180 100 {}
N 180 100 180 140 {}
N 180 140 180 170 {}
N 220 200 240 200 {}
N 240 140 240 200 {}
N 180 140 240 140 {}
N 240 200 540 200 {}
N 170 200 180 200 {}
N 170 200 170 230 {}
N 170 230 180 230 {}
N 180 230 180 320 {}
N 580 200 590 200 {}
N 590 200 590 230 {}
N 580 230 590 230 {}
N 580 230 580 320 {}
N 580 -390 580 -340 {}
N 580 -340 580 170 {}
N 580 -520 580 -450 {}
N 570 -420 580 -420 {}
N 570 -450 570 -420 {}
N 570 -450 580 -450 {}
N 620 -420 640 -420 {}
N 640 -420 640 -340 {}
N 580 -340 640 -340 {}
N 640 -420 980 -420 {}
N 1020 -520 1020 -450 {}
N 1020 -420 1030 -420 {}
N 1030 -450 1030 -420 {}
N 1020 -450 1030 -450 {}
N 1020 -390 1020 -330 {}
N 1020 -330 1020 -270 {}
N 1060 -240 1080 -240 {}
N 1080 -330 1080 -240 {}
N 1020 -330 1080 -330 {}
N 1080 -240 1380 -240 {}
N 1010 -240 1020 -240 {}
N 1010 -240 1010 -210 {}
N 1010 -210 1020 -210 {}
N 1020 -210 1020 -120 {}
N 1020 -120 1020 -30 {}
N 1010 0 1020 0 {}
N 1010 -30 1010 0 {}
N 1010 -30 1020 -30 {}
N 1060 0 1080 0 {}
N 1080 0 1080 100 {}
N 1020 100 1080 100 {}
N 1080 0 1380 0 {}
N 1020 30 1020 100 {}
N 1020 100 1020 170 {}
N 1020 200 1030 200 {}
N 1030 200 1030 230 {}
N 1020 230 1030 230 {}
N 1020 230 1020 320 {}
N 940 200 980 200 {}
N 720 -120 1020 -120 {}
N 860 -60 900 -60 {}
N 1420 -240 1430 -240 {}
N 1430 -240 1430 -210 {}
N 1420 -210 1430 -210 {}
N 1420 -210 1420 -120 {}
N 1420 -120 1420 -30 {}
N 1420 0 1430 0 {}
N 1430 -30 1430 0 {}
N 1420 -30 1430 -30 {}
N 1420 -120 1760 -120 {}
N 1520 -60 1560 -60 {}
N 1420 -390 1420 -340 {}
N 1420 -340 1420 -270 {}
N 1420 -520 1420 -450 {}
N 1410 -420 1420 -420 {}
N 1410 -450 1410 -420 {}
N 1410 -450 1420 -450 {}
N 1460 -420 1480 -420 {}
N 1480 -420 1480 -340 {}
N 1420 -340 1480 -340 {}
N 1480 -420 1940 -420 {}
N 1420 30 1420 120 {}
N 1420 120 1420 170 {}
N 1460 200 1480 200 {}
N 1480 120 1480 200 {}
N 1420 120 1480 120 {}
N 1480 200 1940 200 {}
N 1410 200 1420 200 {}
N 1410 200 1410 230 {}
N 1410 230 1420 230 {}
N 1420 230 1420 320 {}
N 1980 -520 1980 -450 {}
N 1980 -420 1990 -420 {}
N 1990 -450 1990 -420 {}
N 1980 -450 1990 -450 {}
N 1980 -390 1980 -120 {}
N 1980 -120 1980 170 {}
N 1980 200 1990 200 {}
N 1990 200 1990 230 {}
N 1980 230 1990 230 {}
N 1980 230 1980 320 {}
N 1980 -120 2200 -120 {}
C {devices/iopin.sym} 40 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 2200 40 0 0 {name=p4 lab=X}
C {devices/opin.sym} 2200 -120 0 0 {name=p5 lab=Z}
C {devices/ipin.sym} 40 100 0 0 {name=p6 lab=ISS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 1 {name=M11 w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M12 w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=M13 w=38u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 1 {name=M9 w=54u l=4u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -420 0 0 {name=M10 w=54u l=4u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -240 0 1 {name=M1 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 1 {name=M3 w=21u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -240 0 0 {name=M2 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M4 w=21u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 900 -60 0 0 {name=DW1 w=10u l=6u model=isolbox spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 1560 -60 0 0 {name=DW2 w=10u l=6u model=isolbox spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -420 0 1 {name=M5 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 1 {name=M7 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -420 0 0 {name=M6 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 200 0 0 {name=M8 w=7u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 -90 0 0 {name=CW1 C=15f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 -90 0 0 {name=CW2 C=15f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2080 -90 0 0 {name=CW3 C=15f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 940 200 0 0 {name=l1 lab=ISS}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l2 lab=Y}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l3 lab=VQ}
C {devices/lab_pin.sym} 900 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1760 -120 0 1 {name=l6 lab=X}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l7 lab=VQ}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l10 lab=VSS}
C {devices/lab_wire.sym} 1050 -330 0 0 {name=l11 lab=G1}
C {devices/lab_wire.sym} 1050 100 0 0 {name=l12 lab=G3}
C {devices/lab_wire.sym} 610 -340 0 0 {name=l13 lab=P9}
C {devices/lab_wire.sym} 1450 -340 0 0 {name=l14 lab=D2}
C {devices/lab_wire.sym} 1450 120 0 0 {name=l15 lab=D4}
C {devices/iopin.sym} 40 -620 0 1 {name=p7 lab=VQ}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -700 0 0 {name=MC9 w=180u l=10u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -700 0 0 {name=l30 lab=P9}
C {devices/lab_pin.sym} 440 -730 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 440 -670 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 440 -700 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=CC4 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l34 lab=D4}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l35 lab=VDD}
