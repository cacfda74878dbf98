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
output pole sits near 80 MHz and the 6 uA of load current at 200 mVpp stays small.} 40 200 0 0 0.3 0.3 {}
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
