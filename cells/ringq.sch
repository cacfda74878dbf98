v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhigh, 147 squares: 200 kOhm.
The rings draw junction leakage
only, pA, so VQ sits at VDD} 330 -125 0 0 0.25 0.25 {}
T {gate capacitor on VQ, inverted
at VDD: 12 fingers 10u x 10u,
about 5 pF with the rings' own} 530 55 0 0 0.25 0.25 {}
T {Quiet supply of the isolated wells' rings: VDD through an RC of about 1 us. At 5 MHz it
passes VDD's ripple 30 dB down, so the rings' junctions to the p-wells of the conveyors'
loop NMOS (on Y, X and N) no longer inject it into the filter. The same RC makes the rings
lag a fast VDD rise; the data sheet gives the least rise time for which no ring-to-p-well
junction is forward-biased by more than 0.3 V.} 40 200 0 0 0.3 0.3 {}
N 40 -200 300 -200 {}
N 300 -200 300 -130 {}
N 300 -70 300 0 {}
N 300 0 480 0 {}
N 480 0 640 0 {}
N 480 0 480 60 {}
N 480 60 500 60 {}
N 540 30 540 -20 {}
N 540 90 540 140 {}
N 40 140 540 140 {}
N 540 60 560 60 {}
N 560 60 560 140 {}
N 540 140 560 140 {}
N 540 -20 560 -20 {}
N 560 -20 560 60 {}
C {devices/iopin.sym} 40 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 140 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 640 0 0 0 {name=p3 lab=VQ}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=R1 w=0.5u l=74u b=0 body=VSS m=1 model=rhigh spiceprefix=X value=200k}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=MC w=120u l=10u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
