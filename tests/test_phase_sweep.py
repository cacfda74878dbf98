import pytest

from phase_sweep import SweepError, table

TEXT = """integ tt code=1.0: g0_db=38.9, fu_mhz=1.55, phase_deg=-90.25, phase_err_deg=0.25
integ tt code=2: g0_db=38.6, fu_mhz=2.36, phase_deg=-89.5, phase_err_deg=0.5
integ ff_hot code=1.0: g0_db=39.7, fu_mhz=1.7, phase_deg=-91.0, phase_err_deg=1.0
integ ff_hot code=2.0: g0_db=39.5, fu_mhz=2.5, phase_deg=-90.5, phase_err_deg=0.5
row integ_phase, met on the schematic: 1.0 deg (at most 2) at ff_hot code=1
"""


def test_signed_phase_per_corner():
    phases = table(TEXT, corners=("tt", "ff_hot"), codes=range(1, 3))
    assert phases["tt"] == pytest.approx([-0.25, 0.5])  # lag negative, lead positive
    assert phases["ff_hot"] == pytest.approx([-1.0, -0.5])


def test_missing_code_fails():
    with pytest.raises(SweepError, match="tt code 3"):
        table(TEXT, corners=("tt", "ff_hot"), codes=range(1, 4))


def test_garbled_output_fails():
    with pytest.raises(SweepError):
        table("integ tt code=1: phase_deg=oops\n", corners=("tt",), codes=range(1, 2))
