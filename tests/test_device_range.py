import subprocess
import sys

import pytest

import device_range

SCRIPT = device_range.__file__


def netlist(folder, name, *lines):
    path = folder / name
    path.write_text("\n".join(["** sch_path: cells/test.sch", ".subckt test D G S B", *lines, ".ends", ".end", ""]))
    return path


def run(capsys, *paths):
    code = device_range.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# FINGER WIDTH

@pytest.mark.parametrize("width, passes", [("9.99u", True), ("10u", True), ("10.01u", False)])
def test_finger_at_the_limit(tmp_path, capsys, width, passes):
    path = netlist(tmp_path, "one.spice", f"XM1 D G S B sg13_hv_nmos w={width} l=1u ng=1 m=1")
    code, out, _ = run(capsys, path)
    assert (code == 0) == passes
    assert ("XM1" in out) != passes


@pytest.mark.parametrize("fingers, passes", [(12, True), (10, False)])
def test_finger_is_width_over_fingers(tmp_path, capsys, fingers, passes):
    path = netlist(tmp_path, "wide.spice", f"XM9 P9 P9 VDD VDD sg13_hv_pmos w=108u l=4u ng={fingers} m=1")
    code, out, _ = run(capsys, path)
    assert (code == 0) == passes
    if not passes:
        assert "XM9 sg13_hv_pmos finger w/ng = 10.8 um" in out


def test_absent_fingers_mean_one(tmp_path, capsys):
    path = netlist(tmp_path, "single.spice", "XM1 D G S B sg13_hv_nmos w=12u l=1u")
    code, out, _ = run(capsys, path)
    assert code == 1
    assert "finger w/ng = 12 um" in out


# CHANNEL LENGTH

def test_long_channel_fails(tmp_path, capsys):
    path = netlist(tmp_path, "long.spice",
                   "XML0 L0 IREF VSS VSS sg13_hv_nmos w=8u l=16u ng=1 m=1",
                   "XMW0 SUM CODE0 L0 VSS sg13_hv_nmos w=2u l=10u ng=1 m=1")
    code, out, _ = run(capsys, path)
    assert code == 1
    assert out.splitlines() == [f"{path}:3: XML0 sg13_hv_nmos l = 16 um over 10 um"]


# UNITS AND LINES

@pytest.mark.parametrize("sizes, passes", [
    ("w=9e-06 l=1e-06", True),
    ("w=1.2e-5 l=1e-6", False),
    ("w=5u l=1.1e-05", False),
    ("w=0.000009 l=0.5u", True),
    ("w=9000n l=500n", True),
    ("w=12000000p l=1u", False),
])
def test_units(tmp_path, capsys, sizes, passes):
    path = netlist(tmp_path, "units.spice", f"XM1 D G S B sg13_hv_pmos {sizes} ng=1")
    code, _, _ = run(capsys, path)
    assert (code == 0) == passes


def test_extracted_line(tmp_path, capsys):
    path = netlist(tmp_path, "integ_extracted.spice",
                   "XM3 a b c d sg13_hv_pmos w=21u l=1u ng=4 ad=4.3p as=4.3p pd=25u ps=25u",
                   "C1 a 0 1.2f")
    code, out, _ = run(capsys, path)
    assert code == 0
    assert "1 sg13_hv MOS" in out


@pytest.mark.parametrize("continued, passes", [
    ("XM1 D G S B sg13_hv_nmos\n+ w=20u l=1u\n+ ng=1 m=1", False),
    ("XM1 D G S B sg13_hv_nmos w=20u\n* a comment between\n+ l=1u ng=4", True),
    ("XM1 D G S B\n+ sg13_hv_nmos w = 5u l = 12u", False),
])
def test_continued_line(tmp_path, capsys, continued, passes):
    path = netlist(tmp_path, "continued.spice", continued)
    code, out, _ = run(capsys, path)
    assert (code == 0) == passes
    assert ("continued.spice:3: XM1" in out) != passes


# A CHECK THAT CANNOT RUN FAILS

@pytest.mark.parametrize("line", [
    "XM1 D G S B sg13_hv_nmos w=1.2.3u l=1u",
    "XM1 D G S B sg13_hv_nmos w={wide} l=1u",
    "XM1 D G S B sg13_hv_nmos w=u5 l=1u",
    "XM1 D G S B sg13_hv_nmos l=1u ng=2",
    "XM1 D G S B sg13_hv_nmos w=5u l=1u ng=0",
])
def test_garbled_size_fails(tmp_path, capsys, line):
    path = netlist(tmp_path, "garbled.spice", line)
    code, _, err = run(capsys, path)
    assert code == 1
    assert "garbled.spice:3: XM1" in err


def test_missing_file_fails(tmp_path, capsys):
    good = netlist(tmp_path, "good.spice", "XM1 D G S B sg13_hv_nmos w=1u l=1u")
    code, _, err = run(capsys, good, tmp_path / "absent.spice")
    assert code == 1
    assert "absent.spice: missing or empty" in err


def test_missing_file_fails_as_a_process(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing or empty" in done.stderr


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.spice"
    path.write_text("")
    code, _, _ = run(capsys, path)
    assert code == 1


def test_netlist_without_mos_fails(tmp_path, capsys):
    path = netlist(tmp_path, "no_mos.spice", "XR1 A B VSS rppd w=0.5u l=39.86u b=0 m=1",
                   "XM1 D G S B sg13_lv_nmos w=1u l=0.13u")
    code, _, err = run(capsys, path)
    assert code == 1
    assert "no sg13_hv MOS" in err


# SEVERAL NETLISTS

def test_every_offender_is_listed(tmp_path, capsys):
    first = netlist(tmp_path, "first.spice", "XMA D G S B sg13_hv_nmos w=30u l=16u ng=2")
    second = netlist(tmp_path, "second.spice", "XMB D G S B sg13_hv_pmos w=40u l=4u ng=4")
    third = netlist(tmp_path, "third.spice", "XMC D G S B sg13_hv_pmos w=44u l=4u ng=4")
    code, out, _ = run(capsys, first, second, third)
    assert code == 1
    assert out.splitlines() == [
        f"{first}:3: XMA sg13_hv_nmos finger w/ng = 15 um and l = 16 um over 10 um",
        f"{third}:3: XMC sg13_hv_pmos finger w/ng = 11 um over 10 um",
    ]
