import math

import pytest

from datasheet_post import CheckError, device_totals, noise_parts, read_parts

PARTS = """frequency = 5.0000000000e+06
inoise_spectrum = 5.0e-08
onoise_n.xdut.xbp.xm1.nsg13_hv_nmos = 3.0e-08
onoise_n.xdut.xbp.xm1.nsg13_hv_nmos_idid = 3.0e-08
onoise_n.xdut.xlp.xbank.xr0.nr1 = 4.0e-08
onoise_n.xdut.xlp.xbank.xr0.nr1_body thermal noise = 4.0e-08
onoise_rsource = 0.0e+00
onoise_rsource_thermal = 0.0e+00
onoise_spectrum = 5.0e-08
"""


def parts(tmp_path, text):
    path = tmp_path / "noise_parts.txt"
    path.write_text(text)
    return read_parts(path)


def test_totals_and_shares(tmp_path):
    values = parts(tmp_path, PARTS)
    assert device_totals(values) == ["onoise_n.xdut.xbp.xm1.nsg13_hv_nmos", "onoise_n.xdut.xlp.xbank.xr0.nr1",
                                     "onoise_rsource"]
    figures = noise_parts(values)
    assert figures["parts_bad"] == 0
    assert figures["parts_rss_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rppd_share_pct"] == pytest.approx(64.0)
    assert figures["share_bp_pct"] == pytest.approx(36.0)


def test_nan_contribution_is_counted(tmp_path):
    values = parts(tmp_path, PARTS.replace("xm1.nsg13_hv_nmos_idid = 3.0e-08", "xm1.nsg13_hv_nmos_idid = nan"))
    assert noise_parts(values)["parts_bad"] == 1


def test_clipped_negative_shows_as_excess(tmp_path):
    values = parts(tmp_path, PARTS.replace("onoise_spectrum = 5.0e-08", "onoise_spectrum = 4.0e-08"))
    assert noise_parts(values)["parts_rss_err_pct"] == pytest.approx(25.0)
    assert math.isfinite(noise_parts(values)["rppd_out_nv"])


def test_garbled_parts(tmp_path):
    with pytest.raises(CheckError, match="does not parse"):
        parts(tmp_path, PARTS + "onoise_x = 1.0e-08 volts\n")
    with pytest.raises(CheckError, match="no onoise_spectrum"):
        parts(tmp_path, PARTS.replace("onoise_spectrum = 5.0e-08\n", ""))
