v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rzero_bp} 0 -200 0 0 0.6 0.6 {}
T {Written by cells/schematic.py from cells/rzero.py. Edit the table, not this file.} 0 -140 0 0 0.3 0.3 {}
T {a quarter of the conveyor's M11, so it sinks
I_SS/4 through MD} 417 160 0 0 0.25 0.25 {layer=4}
T {diode at W/L 5, so MB keeps 0.4 V at ss_cold code
31} 808 160 0 0 0.25 0.25 {layer=4}
T {triode, Vds of a few mV; r_s about 0.04 Rx, set so
that the drawn core with its wiring sits near -90
deg} 1248 160 0 0 0.25 0.25 {layer=4}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=RS}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=ISS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=MB w=9.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 50 1 0 {name=l1 lab=GS}
C {devices/lab_pin.sym} 460 80 0 0 {name=l2 lab=ISS}
C {devices/lab_pin.sym} 500 110 3 0 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 500 80 3 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 80 0 0 {name=MD w=10.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 110 3 0 {name=l5 lab=GS}
C {devices/lab_pin.sym} 840 80 0 0 {name=l6 lab=GS}
C {devices/lab_pin.sym} 880 50 1 0 {name=l7 lab=REF}
C {devices/lab_wire.sym} 880 80 3 1 {name=l8 lab=REF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 80 0 0 {name=MT w=152u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 110 3 0 {name=l9 lab=RS}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l10 lab=GS}
C {devices/lab_pin.sym} 1320 50 1 0 {name=l11 lab=REF}
C {devices/lab_wire.sym} 1320 80 3 1 {name=l12 lab=REF}
