from schematic import cell

# IREF (10 uA) sets the unit leg at 1 uA; the code legs sum into a PMOS diode, so
# I_SS = (code + 0.8) x 1 uA for codes 2 to 31 and 1.5 uA at code 1, copied five times. The
# legs are 8 um x 16 um unit fingers at about 0.25 V of overdrive, so that their mismatch stays near 0.5% at code 1.

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("IREF", "in"),
         ("CODE4", "in"), ("CODE3", "in"), ("CODE2", "in"), ("CODE1", "in"), ("CODE0", "in"),
         ("ISS1", "out"), ("ISS2", "out"), ("ISS3", "out"), ("ISS4", "out"), ("ISS5", "out"),
         ("IB", "out"), ("SNKIN", "out"), ("SNKBP", "out"), ("SNKLP", "out")]

devices = [
    ("MR", "nmos", "D=IREF G=IREF S=VSS B=VSS", "w=80u l=16u ng=10",
     "reference diode, ten unit fingers for 10 uA"),
]

for bit in range(5):
    weight = 2 ** bit
    devices += [
        (f"ML{bit}", "nmos", f"D=L{bit} G=IREF S=VSS B=VSS", f"w={8 * weight}u l=16u ng={weight}",
         f"bit {bit} leg, {weight} unit fingers: {weight} uA"),
        (f"MW{bit}", "nmos", f"D=SUM G=CODE{bit} S=L{bit} B=VSS", f"w={2 * weight}u l=0.45u ng={max(1, weight // 4)}",
         f"bit {bit} switch in series with its leg"),
    ]

def offset_leg(leg, node, width, switch, bits, reason):
    rows = [(leg, "nmos", f"D={node} G=IREF S=VSS B=VSS", f"w={width}u l=16u ng=1", reason)]
    for bit in bits:
        rows.append((f"{switch}{bit}", "nmos", f"D=SUM G=CODE{bit} S={node} B=VSS", "w=1u l=0.45u ng=1",
                     f"bit {bit} enables {leg}"))
    return rows


# Offset legs straighten the code map, because moderate inversion alone leaves code 2 about
# 10% under 2.5 MHz. A half unit is on for every code but 0 (five parallel switches make the
# OR) and 0.3 unit more from code 2 up. Code 1 keeps the smaller offset, so the bottom of the
# range stays under 2.5 MHz at the fast cold corner with mismatch.

devices += offset_leg("MLH", "LH", 4, "MH", range(5),
                      "half a unit finger: 0.5 uA added to I_SS whenever the filter is on")
devices += offset_leg("MLT", "LT", 2.4, "MT", range(1, 5),
                      "0.3 of a unit finger: 0.3 uA more from code 2 up")

devices += [
    ("MPD", "pmos", "D=SUM G=SUM S=VDD B=VDD", "w=52u l=8u ng=4",
     "sum diode, 1 to 31 uA; long, so Vov is about 0.3 V at code 8 and the copies match"),
]
for index in range(1, 6):
    devices.append((f"MO{index}", "pmos", f"D=ISS{index} G=SUM S=VDD B=VDD", "w=52u l=8u ng=4",
                    f"I_SS copy {index}, equal to MPD"))

devices += [
    ("MO6", "pmos", "D=SD G=SUM S=VDD B=VDD", "w=52u l=8u ng=4",
     "I_SS copy for the DC sinks"),
    ("MSD", "nmos", "D=SD G=SD S=VSS B=VSS", "w=38u l=4u ng=4",
     "sink diode, as M11 of the conveyors"),
    ("MSI", "nmos", "D=SNKIN G=SD S=VSS B=VSS", "w=1.5u l=2u ng=1",
     "takes P1's Y offset (about 8% of I_SS, out of Y) at VIN"),
    ("MSB", "nmos", "D=SNKBP G=SD S=VSS B=VSS", "w=0.5u l=2u ng=1",
     "small sink at BP for the Y and Z offsets of N and its negres"),
    ("MSL", "nmos", "D=SNKLP G=SD S=VSS B=VSS", "w=0.5u l=2u ng=1",
     "small sink at LP for the Y offsets of P3 and its negres"),
    ("MIB", "nmos", "D=IB G=IREF S=VSS B=VSS", "w=80u l=16u ng=10",
     "fixed 10 uA I_B for the output buffer"),
]

CELLS = [cell("bmirror", PORTS, devices)]
