v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a quarter of M11 of a conveyor,
sinks I_SS/4 through MD} 470 85 0 0 0.25 0.25 {}
T {diode at W/L 5, so MB keeps
0.4 V at ss_cold code 31} 460 -105 0 0 0.25 0.25 {}
T {triode. N has two mirror poles in
cascade, so its r_s is about twice
that of rzero_bp} 730 -75 0 0 0.25 0.25 {}
T {Zero on the mirror poles of the LP node. MT is in triode between the bottom plate
of the MIM (RS) and VREF (REF). MD carries I_SS/4 and sets the gate of MT, so
Ron = 1/sqrt(2 k kp I_SS (W/L)T^2 / (W/L)D) falls as 1/sqrt(I_SS), the law that Rx follows,
and r_s/Rx (the phase lead at fu) holds over codes, process and temperature.
MT and MD share an n-well on REF.} 40 280 0 0 0.3 0.3 {}
N 40 -220 380 -220 {}
N 380 -220 700 -220 {}
N 380 -220 380 -150 {}
N 370 -120 380 -120 {}
N 370 -150 370 -120 {}
N 370 -150 380 -150 {}
N 420 -120 440 -120 {}
N 440 -120 440 -40 {}
N 380 -40 440 -40 {}
N 440 -120 660 -120 {}
N 380 -90 380 -40 {}
N 380 -40 380 70 {}
N 700 -220 700 -150 {}
N 700 -120 710 -120 {}
N 710 -150 710 -120 {}
N 700 -150 710 -150 {}
N 700 -90 700 0 {}
N 700 0 920 0 {}
N 40 100 340 100 {}
N 380 100 390 100 {}
N 390 100 390 130 {}
N 380 130 390 130 {}
N 380 130 380 200 {}
N 40 200 380 200 {}
C {devices/iopin.sym} 40 200 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 920 0 0 0 {name=p2 lab=RS}
C {devices/iopin.sym} 40 -220 0 1 {name=p3 lab=REF}
C {devices/ipin.sym} 40 100 0 0 {name=p4 lab=ISS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 100 0 0 {name=MB w=9.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 1 {name=MD w=10.5u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -120 0 0 {name=MT w=120u l=0.45u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 410 -40 0 0 {name=l1 lab=GS}
