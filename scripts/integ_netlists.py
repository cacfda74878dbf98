"""Generates the netlists of the drawn integ core in build/: its schematic for signoff, the
reference for netgen, the extracted netlist that is simulated, and the bench's other cells."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["cccii_p", "negres", "r0bank_bp", "rzero_bp"]
LOADS = ["bmirror", "cccii_n", "cccii_p", "sfbuf"]


def leaf(path):
    """An xschem netlist as a plain subcircuit: its commented .subckt and .ends made live."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt ") or line.startswith("**.ends"):
            lines.append(line[2:])
        elif line.strip() and not line.startswith("*") and line.strip() != ".end":
            lines.append(line)
    if not lines or not lines[0].startswith(".subckt ") or lines[-1] != ".ends":
        sys.exit(f"{path}: not an xschem subcircuit netlist")
    return lines


def schematic(build, drop):
    kinds = re.compile(rf"^x\S*\s.*\s({'|'.join(drop)})(\s|$)", re.IGNORECASE)
    lines = []
    for name in LEAVES:
        lines += leaf(build / f"{name}.spice")
    lines += (ROOT / "spice" / "integ.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not kinds.match(line)) + "\n"


def extracted(magic, wells):
    # Magic gives each resistor body a node that only capacitors reach, which makes the
    # operating point singular. The rppd model holds that capacitance already, so capacitors
    # on such nodes are dropped.
    lines = magic.read_text().split("\n")
    floating = {field for line in lines if line.startswith("C") and "**FLOATING" in line
                for field in line.split()[1:3] if field != "VSS"}
    text = "\n".join(line for line in lines
                     if not (line.startswith("C") and floating & set(line.split()[1:3])))
    # one isolbox a drawn well, nodes in the schematic's order: isosub, nwell, substrate
    rows = [line.split() for line in wells.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit(f"{wells}: no isolated wells")
    nets = set(text.split())
    missing = [net for net, _, _ in rows if net not in nets]
    if missing:
        sys.exit(f"{magic}: no net {', '.join(missing)} for an isolated well")
    boxes = [f"XDW{index} {net} VDD VSS isolbox w={width}u l={length}u"
             for index, (net, width, length) in enumerate(rows, 1)]
    head, ends, tail = text.rpartition("\n.ends")
    if not ends:
        sys.exit(f"{magic}: no .ends")
    # benches connect integ by position, so its ports follow the schematic's order
    ports = re.search(r"^\.subckt integ (.*)$", (ROOT / "spice" / "integ.spice").read_text(), re.MULTILINE).group(1)
    found = re.search(r"^\.subckt integ (.*)$", head, re.MULTILINE)
    if not found or sorted(found.group(1).split()) != sorted(ports.split()):
        sys.exit(f"{magic}: the ports of integ differ from the schematic's ({ports})")
    head = head.replace(found.group(0), f".subckt integ {ports}")
    return head + "\n" + "\n".join(boxes) + ends + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["schematic", "reference", "extracted", "loads"])
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--magic", help="Magic's netlist (extracted)")
    parser.add_argument("--wells", help="drawn wells: net, width and length in um (extracted)")
    options = parser.parse_args()
    build = Path(options.build)
    if options.kind == "schematic":
        text = schematic(build, ["cparasitic"])
    elif options.kind == "reference":
        text = schematic(build, ["cparasitic", "isolbox"])
    elif options.kind == "loads":
        text = "\n".join(line for name in LOADS for line in leaf(build / f"{name}.spice")) + "\n"
    else:
        text = extracted(Path(options.magic), Path(options.wells))
    Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
