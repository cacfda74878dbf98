import subprocess
import sys
from pathlib import Path

import pytest

import integ_netlists

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "integ_netlists.py"
PORTS = "VDD VSS IN OUT VREF ISS ISSN CODE4 CODE3 CODE2 CODE1 CODE0 VQ"

MAGIC = """* NGSPICE file created from integ.ext - technology: ihp-sg13g2

.subckt integ VDD VSS IN OUT VREF ISS ISSN CODE4 CODE0 CODE1 CODE2 CODE3 VQ
X0 a_1# a_2# VSS rppd l=34.67u w=0.5u
X1 OUT NX IN IN sg13_hv_nmos ad=0.6p pd=3.8u as=0.6p ps=3.8u w=3.5u l=1u
C1 a_9# VSS 2.88f $ **FLOATING
C2 a_9# OUT 0.88f
C3 NX VSS 4.5f
.ends
"""

XSCHEM = """** sch_path: cells/demo.sch
**.subckt demo A Y VSS
*.ipin A
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XD1 A Y VSS isolbox l=6u w=10u
XC1 Y VSS cparasitic C=15f
**.ends
.end
"""


# Leaves of integ as xschem writes them, with the isolated wells of the two conveyors; the
# instances that carry them up are those of spice/integ.spice.
LEAVES = {
    "cccii_p": "**.subckt cccii_p VDD VSS Y X Z ISS VQ\nXDW1 Y VQ VSS isolbox l=6u w=10u\n"
               "XDW2 X VQ VSS isolbox l=6u w=10u\n**.ends\n.end\n",
    "negres": "**.subckt negres VDD VSS N X ISS VQ\nXDW1 N VQ VSS isolbox l=6u w=10u\n"
              "XDW2 X VQ VSS isolbox l=6u w=10u\n**.ends\n.end\n",
    "r0bank_bp": "**.subckt r0bank_bp A REF VSS CODE4 CODE3 CODE2 CODE1 CODE0\n**.ends\n.end\n",
    "rzero_bp": "**.subckt rzero_bp VSS RS REF ISS\n**.ends\n.end\n",
}
WELLS = "OUT VQ 10.63 9.01\nNX VQ 10.63 9.01\nIN VQ 10.63 9.01\nVREF VQ 10.63 9.01\n"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def extract(tmp_path, wells, leaves=LEAVES):
    build = tmp_path / "build"
    build.mkdir(exist_ok=True)
    for name, text in leaves.items():
        (build / f"{name}.spice").write_text(text)
    (tmp_path / "magic.spice").write_text(MAGIC)
    (tmp_path / "wells.txt").write_text(wells)
    out = tmp_path / "extracted.spice"
    result = run("extracted", "--magic", tmp_path / "magic.spice", "--wells", tmp_path / "wells.txt",
                 "--build", build, "-o", out)
    return result, out


def test_extracted_adds_wells_and_keeps_the_schematic_port_order(tmp_path):
    result, out = extract(tmp_path, WELLS)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert f".subckt integ {PORTS}\n" in text
    lines = text.splitlines()
    boxes = [line for line in lines if "isolbox" in line]
    assert boxes == [f"XDW{index} {net} VQ VSS isolbox w=10.63u l=9.01u"
                     for index, net in enumerate(["OUT", "NX", "IN", "VREF"], 1)]
    assert lines.index(boxes[-1]) + 1 == lines.index(".ends")


def test_extracted_drops_capacitors_of_floating_resistor_bodies(tmp_path):
    result, out = extract(tmp_path, WELLS)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "a_9#" not in text
    assert "C3 NX VSS 4.5f" in text


@pytest.mark.parametrize("wells", ["", "NOWHERE 10 9\n", "OUT VQ 10.63\n"])
def test_extracted_fails_without_a_net_for_each_well(tmp_path, wells):
    result, out = extract(tmp_path, wells)
    assert result.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("wells", [
    WELLS.replace("IN VQ", "IN VDD"),          # a ring left on VDD
    WELLS.replace("NX VQ", "VSS VQ"),          # a p-well on the wrong net
    "OUT VQ 10.63 9.01\nNX VQ 10.63 9.01\nIN VQ 10.63 9.01\n",   # a well missing
    WELLS + "OUT VQ 10.63 9.01\n",             # a well too many
])
def test_extracted_fails_on_wells_other_than_the_schematics(tmp_path, wells):
    result, out = extract(tmp_path, wells)
    assert result.returncode != 0
    assert "differ from the schematic's isolbox terminals" in result.stderr
    assert not out.exists()


def test_an_isolbox_on_a_net_of_the_leaf_stops_the_run(tmp_path):
    leaves = dict(LEAVES, negres=LEAVES["negres"].replace("XDW1 N VQ", "XDW1 N RING"))
    result, out = extract(tmp_path, WELLS, leaves)
    assert result.returncode != 0
    assert "is not a port of the cell" in result.stderr


def test_leaf_makes_the_subcircuit_live(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(XSCHEM)
    lines = integ_netlists.leaf(path)
    assert lines[0] == ".subckt demo A Y VSS" and lines[-1] == ".ends"
    assert [line.split()[0] for line in lines[1:-1]] == ["XM1", "XD1", "XC1"]


# FINGERS AND STRINGS

def test_parallel_fingers_become_one_device():
    lines = [
        "X1 D2 G1 X X sg13_hv_nmos ad=0.6p pd=3.8u as=1p ps=5u w=3.5u l=1u",
        "X2 X G1 D2 X sg13_hv_nmos ad=2p pd=7u as=0.7p ps=4u w=3.5u l=1u",
        "X3 D2 G1 X X sg13_hv_nmos ad=0.6p pd=3.8u as=1p ps=5u w=3.5u l=2u",
        "C1 D2 VSS 1f",
    ]
    merged = integ_netlists.merged(lines)
    assert merged[0].split()[1:6] == ["D2", "G1", "X", "X", "sg13_hv_nmos"]
    sizes = dict(field.split("=") for field in merged[0].split()[6:])
    # the second finger is drawn the other way round, so its source area joins the drain's
    assert sizes == {"w": "7u", "l": "1u", "ng": "2", "ad": "1.3p", "as": "3p", "pd": "7.8u", "ps": "12u"}
    assert "l=2u ng=1" in merged[1] and merged[2] == "C1 D2 VSS 1f"


def test_sizes_in_every_scale_letter_of_magic():
    lines = ["X12 VDD VDD VDD VDD sg13_hv_pmos ad=4.59p pd=27.68u as=0.26076n ps=1.45608m w=13.5u l=4u"]
    sizes = dict(field.split("=") for field in integ_netlists.merged(lines)[0].split()[6:])
    assert sizes["as"] == "260.76p" and sizes["ps"] == "1456.08u"


def test_a_size_in_an_unknown_unit_fails():
    lines = ["X1 D G S B sg13_hv_nmos ad=1p pd=4u as=1x ps=4u w=1u l=1u"]
    with pytest.raises(SystemExit):
        integ_netlists.merged(lines)


def test_series_strips_become_one_resistor():
    lines = [
        "X0 VREF a_1# VSS rppd l=39.86u w=0.5u",
        "X1 a_2# a_1# VSS rppd l=39.86u w=0.5u",
        "X2 a_2# S0 VSS rppd l=39.86u w=0.5u",
        "X3 S0 A VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u",
        "C1 a_1# VDD 0.03f",
        "C2 a_2# OUT 0.02f",
        "C3 a_1# a_2# 0.01f",
    ]
    chained = integ_netlists.chained(lines, ["VREF", "A", "VDD", "OUT", "VSS"])
    resistors = [line for line in chained if " rppd " in line]
    assert resistors == ["X0 VREF S0 VSS rppd l=119.58u w=0.5u"]
    # a_1# is nearer VREF, a_2# nearer S0
    assert "C1 VREF VDD 0.03f" in chained and "C2 S0 OUT 0.02f" in chained
    assert "C3 VREF S0 0.01f" in chained
    assert "X3 S0 A VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u" in chained


def test_a_ring_of_strips_with_no_end_fails():
    lines = ["X0 a_1# a_2# VSS rppd l=1u w=0.5u", "X1 a_2# a_1# VSS rppd l=1u w=0.5u"]
    with pytest.raises(SystemExit):
        integ_netlists.chained(lines, ["VSS"])
