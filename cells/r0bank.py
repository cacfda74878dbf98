from schematic import cell

# One rppd segment a bit, conductance 1, 2, 4, 8, 16 units, all 0.5 um wide so that the
# ratios hold. The switch sits at the A end and scales with its bit, so Ron tracks the
# segment. R_unit is sized per node: R_neg = -8 (Rx + R0) must stay above 1.3 Rz at
# code 31, and Rz differs between the two nodes.

PORTS = [("A", "inout"), ("REF", "inout"), ("VSS", "inout"),
         ("CODE4", "in"), ("CODE3", "in"), ("CODE2", "in"), ("CODE1", "in"), ("CODE0", "in")]


def bank(name, unit_length, unit_ohms, node):
    devices = []
    for bit in range(5):
        weight = 2 ** bit
        devices.append((f"MS{bit}", "nmos", f"D=A G=CODE{bit} S=S{bit} B=VSS",
                        f"w={weight}u l=0.45u ng=1",
                        f"bit {bit} switch, {weight} um wide so its Ron scales with the segment"))
        devices.append((f"R{bit}", "rppd", f"P=S{bit} M=REF body=VSS",
                        f"w=0.5u l={unit_length / weight:.4g}u b=0",
                        f"bit {bit}: R_unit/{weight}, R_unit about {unit_ohms} on the {node} node"))
    return cell(name, PORTS, devices)


CELLS = [
    bank("r0bank_bp", 2551, "1.31 MOhm", "BP"),
    bank("r0bank_lp", 4741, "2.44 MOhm", "LP"),
]
