v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS half, on while PD
is high. Minimum length} 360 85 0 0 0.25 0.25 {}
T {PMOS half, twice as wide for
the lower hole mobility} 360 -215 0 0 0.25 0.25 {}
T {Power-down hold of an integrating node. In power-down the transmission gate ties A (BP or LP)
to REF (VREF), so the 6 pF node neither floats nor drifts to a rail, and wake-up starts from
VREF. Both halves are on from about 1 V of gate drive at 3.0 V and VREF near mid-rail, so the
node settles in tens of ns. Off, the pair adds a few fF of junction to the node.} 40 260 0 0 0.3 0.3 {}
N 40 -300 200 -300 {}
N 40 200 200 200 {}
N 40 -40 360 -40 {}
N 360 -40 360 -130 {}
N 360 -40 360 50 {}
N 360 -190 360 -260 {}
N 360 -260 700 -260 {}
N 700 -260 700 -40 {}
N 700 -40 700 160 {}
N 360 110 360 160 {}
N 360 160 700 160 {}
N 700 -40 760 -40 {}
N 280 80 320 80 {}
N 280 -160 320 -160 {}
N 360 80 400 80 {}
N 360 -160 400 -160 {}
C {devices/iopin.sym} 40 -40 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 760 -40 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 40 -160 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} 40 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 80 0 0 {name=MN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -160 0 0 {name=MP w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 80 0 0 {name=l1 lab=PD}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l2 lab=PDB}
C {devices/lab_pin.sym} 400 80 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 200 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l7 lab=REF}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l8 lab=A}
