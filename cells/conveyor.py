from schematic import cell

# Devices shared by the three conveyors. I_SS is 1 uA a code step (8 uA at code 8).
# M1/M2 sit in isolated p-wells with their bodies on their sources, so the top stack
# above VREF carries no body effect and VREF can stay at VDD/2.

BIAS = [
    ("M11", "nmos", "D=ISS G=ISS S=VSS B=VSS", "w=38u l=4u ng=4",
     "I_SS diode; 152 um2 of gate so the copies match to about 1% at code 1, Vov near 0.15 V at code 8"),
    ("M12", "nmos", "D=G3 G=ISS S=VSS B=VSS", "w=38u l=4u ng=4",
     "sinks I_SS from the PMOS half of the loop; Vdsat under 0.15 V at code 8"),
    ("M13", "nmos", "D=P9 G=ISS S=VSS B=VSS", "w=38u l=4u ng=4",
     "feeds I_SS to the PMOS bias diode"),
    ("M9", "pmos", "D=P9 G=P9 S=VDD B=VDD", "w=108u l=4u ng=8",
     "PMOS bias diode, wide for low Vdsat in M10, long for matching"),
    ("M10", "pmos", "D=G1 G=P9 S=VDD B=VDD", "w=108u l=4u ng=8",
     "sources I_SS into the NMOS half of the loop; keeps 0.6 V at ss_hot code 31"),
]


def loop(y):
    return [
        ("M1", "nmos", f"D=G1 G=G1 S={y} B={y}", "w=7u l=1u ng=1",
         "loop diode, Vov about 0.17 V at code 8; body on source in an isolated p-well"),
        ("M3", "pmos", f"D=G3 G=G3 S={y} B={y}", "w=21u l=1u ng=2",
         "loop diode, three times M1 so that Kp matches Kn and the loop stays class AB symmetric"),
        ("M2", "nmos", "D=D2 G=G1 S=X B=X", "w=7u l=1u ng=1",
         "X follower, equal to M1 so that Vx = Vy at I_SS; gm2 + gm4 sets 1/Rx"),
        ("M4", "pmos", "D=D4 G=G3 S=X B=X", "w=21u l=1u ng=2",
         "X follower, equal to M3"),
        ("DW1", "isolbox", f"isosub={y} nwell=VDD sub!=VSS", "w=10u l=6u",
         "isolated p-well of M1, its ring on VDD"),
        ("DW2", "isolbox", "isosub=X nwell=VDD sub!=VSS", "w=10u l=6u",
         "isolated p-well of M2, its ring on VDD"),
    ]


MIRROR_DIODES = [
    ("M5", "pmos", "D=D2 G=D2 S=VDD B=VDD", "w=20u l=1u ng=2",
     "output mirror diode, Vov near 0.18 V at code 8, so M2 keeps Vdsat at ss_hot code 31"),
    ("M7", "nmos", "D=D4 G=D4 S=VSS B=VSS", "w=7u l=1u ng=1",
     "output mirror diode, Vov near 0.18 V at code 8, headroom for M4"),
]


def wires(*nets):
    return [(f"CW{index}", "cpara", f"c0={net} c1=VSS", "C=15f", f"estimated wire load on {net}")
            for index, net in enumerate(nets, 1)]


PORTS_P = [("VDD", "inout"), ("VSS", "inout"), ("Y", "in"), ("X", "inout"), ("Z", "out"), ("ISS", "in")]
PORTS_N = [("VDD", "inout"), ("VSS", "inout"), ("Y", "in"), ("X", "inout"), ("ZA", "out"), ("ZB", "out"),
           ("ISS", "in")]
PORTS_NEG = [("VDD", "inout"), ("VSS", "inout"), ("N", "inout"), ("X", "inout"), ("ISS", "in")]

CCCII_P = cell("cccii_p", PORTS_P, BIAS + loop("Y") + MIRROR_DIODES + [
    ("M6", "pmos", "D=Z G=D2 S=VDD B=VDD", "w=20u l=1u ng=2",
     "copies M2's current to Z, 1:1"),
    ("M8", "nmos", "D=Z G=D4 S=VSS B=VSS", "w=7u l=1u ng=1",
     "copies M4's current to Z, 1:1; with M6 sets Rz near 1 MOhm at code 8"),
] + wires("Y", "X", "Z"))

CCCII_N = cell("cccii_n", PORTS_N, BIAS + loop("Y") + MIRROR_DIODES + [
    ("M6", "pmos", "D=E G=D2 S=VDD B=VDD", "w=20u l=1u ng=2",
     "copies M2's current into the NMOS cross mirror"),
    ("M8", "nmos", "D=F G=D4 S=VSS B=VSS", "w=7u l=1u ng=1",
     "copies M4's current into the PMOS cross mirror"),
    ("M14", "nmos", "D=E G=E S=VSS B=VSS", "w=7u l=1u ng=2",
     "cross mirror diode, two fingers so that ZB can take one"),
    ("M15", "nmos", "D=ZA G=E S=VSS B=VSS", "w=7u l=1u ng=2",
     "sinks M2's current from ZA, so i_za = -i_x"),
    ("M18", "nmos", "D=ZB G=E S=VSS B=VSS", "w=3.5u l=1u ng=1",
     "one finger of M14: half of M2's current from ZB, which sets Q = 2"),
    ("M16", "pmos", "D=F G=F S=VDD B=VDD", "w=20u l=1u ng=2",
     "cross mirror diode, two fingers"),
    ("M17", "pmos", "D=ZA G=F S=VDD B=VDD", "w=20u l=1u ng=2",
     "sources M4's current into ZA"),
    ("M19", "pmos", "D=ZB G=F S=VDD B=VDD", "w=10u l=1u ng=1",
     "one finger of M16: half of M4's current into ZB"),
] + wires("Y", "X", "ZA", "ZB"))

NEGRES = cell("negres", PORTS_NEG, BIAS + loop("N") + [
    ("M5", "pmos", "D=D2 G=D2 S=VDD B=VDD", "w=20u l=1u ng=8",
     "output mirror diode as in cccii_p, drawn as eight fingers"),
    ("M7", "nmos", "D=D4 G=D4 S=VSS B=VSS", "w=7u l=1u ng=8",
     "output mirror diode as in cccii_p, drawn as eight fingers"),
    ("M6", "pmos", "D=N G=D2 S=VDD B=VDD", "w=2.5u l=1u ng=1",
     "one finger of eight: Z carries i_x/8, so R_neg = -8 (Rx + R0)"),
    ("M8", "nmos", "D=N G=D4 S=VSS B=VSS", "w=0.875u l=1u ng=1",
     "one finger of eight; the 1/8 output keeps R0 low and its capacitance 64 times smaller at N"),
] + wires("N", "X"))

CELLS = [CCCII_P, CCCII_N, NEGRES]
