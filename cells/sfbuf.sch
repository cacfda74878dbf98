v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias diode for the
10 uA I_B from bmirror} 360 -185 0 0 0.25 0.25 {}
T {ten times MB1, 100 uA with
0.6 V of headroom above OUT at 3.0 V} 670 -235 0 0 0.25 0.25 {}
T {follower in its own n-well, body
on source for unity gain, Vov
near 0.2 V} 680 5 0 0 0.25 0.25 {}
T {estimated wire
load on OUT} 780 -65 0 0 0.25 0.25 {}
T {PMOS source follower from BP to the 2 pF output. 100 uA gives about 1 mS, so the
output pole sits near 80 MHz and the 6 uA of load current at 200 mVpp stays small.
In power-down MC holds IB at VDD and MK parks OUT at VSS, so MF stays off whatever BP does.} 40 200 0 0 0.3 0.3 {}
T {bypass of IB to VDD, 25 fingers
10u x 10u, about 10 pF: IB follows VDD
at f0, so MB2 adds no supply current
to OUT} 380 -445 0 0 0.25 0.25 {}
N 40 -300 280 -300 {}
N 280 -300 580 -300 {}
N 280 -300 280 -230 {}
N 270 -200 280 -200 {}
N 270 -230 270 -200 {}
N 270 -230 280 -230 {}
N 320 -200 340 -200 {}
N 340 -200 340 -120 {}
N 280 -120 340 -120 {}
N 340 -200 540 -200 {}
N 280 -170 280 -120 {}
N 280 -120 280 -40 {}
N 40 -40 280 -40 {}
N 580 -300 580 -230 {}
N 580 -200 590 -200 {}
N 590 -230 590 -200 {}
N 580 -230 590 -230 {}
N 580 -170 580 -80 {}
N 580 -80 580 -10 {}
N 580 20 590 20 {}
N 590 -10 590 20 {}
N 580 -10 590 -10 {}
N 40 20 540 20 {}
N 580 50 580 120 {}
N 40 120 580 120 {}
N 580 -80 880 -80 {}
C {devices/iopin.sym} 40 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 20 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 880 -80 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 40 -40 0 0 {name=p5 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 1 {name=MB1 w=12u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MB2 w=120u l=1u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 20 0 0 {name=MF w=96u l=0.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 -50 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l1 lab=VSS}
T {power-down clamp of IB,
so MB1 and MB2 are fully off} 30 -185 0 0 0.25 0.25 {}
T {parks OUT at VSS in
power-down} 840 55 0 0 0.25 0.25 {}
N 140 -230 140 -250 {}
N 140 -170 140 -150 {}
N 100 -200 80 -200 {}
N 140 -200 180 -200 {}
N 780 10 780 -10 {}
N 780 70 780 90 {}
N 740 40 720 40 {}
N 780 40 800 40 {}
C {devices/ipin.sym} 40 -400 0 0 {name=p6 lab=PD}
C {devices/ipin.sym} 40 -360 0 0 {name=p7 lab=PDB}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l2 lab=PD}
C {devices/lab_pin.sym} 40 -360 0 1 {name=l3 lab=PDB}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -200 0 0 {name=MC w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 140 -150 0 1 {name=l5 lab=IB}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 40 0 0 {name=MK w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -10 0 1 {name=l8 lab=OUT}
C {devices/lab_pin.sym} 780 90 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 720 40 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 800 40 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -400 0 0 {name=MCB w=250u l=10u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l33 lab=VDD}
