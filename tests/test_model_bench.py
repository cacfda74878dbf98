import os
import subprocess
import sys

import numpy as np
import pytest

import model_bench
from model_bench import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = np.array(model_bench.ISS_GRID)


def rows_of(**columns):
    return [dict({"iss": iss}, **{name: float(values[index]) for name, values in columns.items()})
            for index, iss in enumerate(GRID)]


def band_pass(freq, f0, q=2.0):
    s = 2j * np.pi * freq
    w0 = 2.0 * np.pi * f0
    return 2.0 * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def fit(f0, q=2.0):
    return {"fc": f0, "q": q}


# FITS

def test_ekv_fit_recovers_its_parameters():
    rx = model_bench.ekv_rx(GRID, 0.0185, 1.7e-6)
    card, error = model_bench.fit_rx(rows_of(p_rx=rx), "p_rx")
    assert card["n_ut"] == pytest.approx(0.0185, rel=1e-4)
    assert card["i_spec"] == pytest.approx(1.7e-6, rel=1e-3)
    assert error < 1e-5


def test_power_fit_reports_its_worst_error():
    gain = 1.1 * (GRID / model_bench.ISS_REF) ** -0.05
    (reference, exponent), error = model_bench.fit_power(rows_of(n_gain_a=gain), "n_gain_a")
    assert (reference, exponent) == (pytest.approx(1.1), pytest.approx(-0.05))
    assert error < 1e-9

    bent = gain * (1.0 + 0.1 * (GRID > 2e-5))
    assert model_bench.fit_power(rows_of(n_gain_a=bent), "n_gain_a")[1] > 0.03


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_a_figure_that_is_not_positive_stops_the_fit(bad):
    values = np.linspace(1.0, 2.0, len(GRID))
    values[3] = bad
    with pytest.raises(BenchError, match="not positive"):
        model_bench.fit_power(rows_of(p_rz=values), "p_rz")


def test_pole_from_phase_and_a_lead_is_refused():
    frequency = 5e6
    low = 1.0 + 0j
    assert model_bench.pole(low, 1.0 / (1.0 + 1j * frequency / 80e6), frequency) == pytest.approx(80e6)
    with pytest.raises(BenchError, match="not a lag"):
        model_bench.pole(low, 1.0 + 0.1j, frequency)


# FIGURES

def test_error_is_the_worst_of_the_three_codes():
    model = {code: fit(1e6 * (1 + code / 4)) for code in model_bench.CODES}
    transistors = {code: fit(model[code]["fc"]) for code in model_bench.CHECK_CODES}
    transistors[8] = fit(model[8]["fc"] / 1.03)
    transistors[18] = fit(model[18]["fc"] * 1.01)
    result = model_bench.figures(model, transistors)
    assert result["f0_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result["f1_mhz"] == pytest.approx(1.25)
    assert result["step_min_pct"] > 0


def test_a_code_that_tunes_down_gives_a_negative_step():
    model = {code: fit(1e6 * (1 + code / 4)) for code in model_bench.CODES}
    model[4] = fit(model[3]["fc"] * 0.97)
    transistors = {code: fit(model[code]["fc"]) for code in model_bench.CHECK_CODES}
    assert model_bench.figures(model, transistors)["step_min_pct"] == pytest.approx(-3.0, rel=1e-6)


def test_centre_reads_the_peak_and_fails_on_a_flat_response(tmp_path, raw_writer):
    freq = np.logspace(5, 8, 301)
    source = 0.5 * np.ones_like(freq)
    raw_writer(tmp_path / "model_c8.raw", [("AC Analysis", {
        "frequency": freq.astype(complex), "v(vin)": source.astype(complex),
        "v(bp)": source * band_pass(freq, 5.1e6)})])
    assert model_bench.centre(str(tmp_path), "model_c8.raw", "bp")["fc"] == pytest.approx(5.1e6, rel=1e-3)

    raw_writer(tmp_path / "model_c9.raw", [("AC Analysis", {
        "frequency": freq.astype(complex), "v(vin)": source.astype(complex),
        "v(bp)": source.astype(complex)})])
    with pytest.raises(BenchError, match="model_c9.raw"):
        model_bench.centre(str(tmp_path), "model_c9.raw", "bp")


# TUNING CURVE LISTING

def write_curve(path, codes, header="corner,code,source,f0_mhz,q"):
    lines = [header] + [f"tt,{code},model,{1 + code / 4:.4f},2.0" for code in codes]
    lines += ["tt,8,transistors,3.0100,2.1"]
    path.write_text("\n".join(lines) + "\n")


def test_show_lists_31_codes_with_the_transistor_points(tmp_path, capsys):
    write_curve(tmp_path / "tuning.csv", model_bench.CODES)
    model_bench.show(str(tmp_path / "tuning.csv"))
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 31
    assert lines[2 + 7].split()[-1] == "-0.33"


def test_show_refuses_a_short_or_garbled_curve(tmp_path):
    write_curve(tmp_path / "short.csv", range(1, 31))
    with pytest.raises(BenchError, match="codes 1 to 31"):
        model_bench.show(str(tmp_path / "short.csv"))
    write_curve(tmp_path / "garbled.csv", model_bench.CODES, header="code,f0")
    with pytest.raises(BenchError, match="not a tuning curve"):
        model_bench.show(str(tmp_path / "garbled.csv"))


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                          capture_output=True, text=True, env=env, timeout=60)
    assert done.returncode != 0
    assert "run it through signoff" in done.stderr


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model_bench.rawfile.RawError, match="block_0_y.raw"):
        model_bench.block_figures(str(tmp_path))


def test_collect_names_its_run_and_refuses_a_garbled_curve(tmp_path):
    write_curve(tmp_path / "tt.csv", model_bench.CODES)
    model_bench.collect(str(tmp_path / "record.csv"), [str(tmp_path / "tt.csv")], "make model-curves")
    lines = (tmp_path / "record.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by make model-curves (scripts/model_bench.py) at commit ")
    assert lines[1] == "corner,code,source,f0_mhz,q"
    assert len(lines) == 2 + 32

    write_curve(tmp_path / "bad.csv", model_bench.CODES, header="code,f0")
    with pytest.raises(BenchError, match="not a tuning curve"):
        model_bench.collect(str(tmp_path / "again.csv"), [str(tmp_path / "bad.csv")], "make")
