import re

import numpy as np
import pytest

from rawfile import read

F0 = 5e6
CODES = (1, 2, 8, 18, 31)
LINE = re.compile(r"^[a-z0-9_]+ = \S+$")


def centre(code):
    return 2.5e6 * 3.0 ** (code / 31.0)


def band_pass(freq, f0, q=2.0, gain=2.0):
    s = 2j * np.pi * freq
    w0 = 2.0 * np.pi * f0
    return gain * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def lossy_integrator(freq, g0=100.0, fb=1e5, fh=3e8):
    s = 2j * np.pi * freq
    return g0 / (1.0 + s / (2.0 * np.pi * fb)) / (1.0 + s / (2.0 * np.pi * fh))


def ac_plot(h, freq, vin="v(vin)", vout="v(vout)"):
    source = 0.5 * np.exp(0.3j) * np.ones_like(freq)
    return ("AC Analysis", {"frequency": freq.astype(complex), vin: source, vout: source * h})


def burst_plot(gain=2.0, tau=1e-6):
    # flat burst lagging by a quarter period, then an exponential ring-down
    t = np.round(np.arange(0.0, 6.2e-6, 1e-9), 15)
    end = 2e-6 + 8 / F0
    shifted = t - 2e-6 - 50e-9
    vin = 0.6 + np.where((t >= 2e-6) & (t < end), 0.05 * np.sin(2.0 * np.pi * F0 * (t - 2e-6)), 0.0)
    envelope = np.where(shifted < 0.0, 0.0, np.exp(-np.clip(shifted - 8 / F0, 0.0, None) / tau))
    vout = 0.9 + envelope * gain * 0.05 * np.sin(2.0 * np.pi * F0 * shifted)
    return ("Transient Analysis", {"time": t, "v(vin)": vin, "v(vout)": vout})


def check_output(result, names):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(LINE.match(line) for line in lines), result.stdout
    assert [line.split(" = ")[0] for line in lines] == list(names)


def check_failure(result, reason=None):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    if reason is not None:
        assert reason in result.stderr


# TUNE

def write_tune(folder, writer, centres=None, gains=None, binary=True):
    centres = centres or {code: centre(code) for code in CODES}
    gains = gains or {}
    freq = np.logspace(6, 7.5, 76)
    for code in CODES:
        h = band_pass(freq, centres[code], gain=gains.get(code, 2.0))
        writer(folder / f"tune_c{code}.raw", [ac_plot(h, freq)], binary=binary)


@pytest.mark.parametrize("binary", [True, False])
def test_tune(tmp_path, raw_writer, post, parse_figures, binary):
    write_tune(tmp_path, raw_writer, binary=binary)
    result = post("tune", tmp_path, spawn=binary)
    check_output(result, ["f1_mhz", "f2_mhz", "f8_mhz", "f18_mhz", "f31_mhz", "q8"])
    values = parse_figures(result.stdout)
    for code in CODES:
        assert values[f"f{code}_mhz"] == pytest.approx(centre(code) / 1e6, rel=2e-3)
    assert values["q8"] == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("swap", [(1, 2), (2, 8), (8, 18), (18, 31)])
def test_tune_order(tmp_path, raw_writer, post, swap):
    centres = {code: centre(code) for code in CODES}
    centres[swap[0]], centres[swap[1]] = centres[swap[1]], centres[swap[0]]
    write_tune(tmp_path, raw_writer, centres=centres)
    check_failure(post("tune", tmp_path), "increasing")


def test_tune_reversed_and_equal(tmp_path, raw_writer, post):
    write_tune(tmp_path, raw_writer, centres={code: centre(31 - code) for code in CODES})
    check_failure(post("tune", tmp_path), "increasing")
    write_tune(tmp_path, raw_writer, centres={code: 5e6 for code in CODES})
    check_failure(post("tune", tmp_path), "increasing")


@pytest.mark.parametrize("code, gain", [(1, 1.3), (31, 3.0), (8, 0.5)])
def test_tune_peak_gain_limits(tmp_path, raw_writer, post, code, gain):
    write_tune(tmp_path, raw_writer, gains={code: gain})
    check_failure(post("tune", tmp_path), f"tune_c{code}.raw")


def test_tune_uses_vout_over_vin(tmp_path, raw_writer, post):
    freq = np.logspace(6, 7.5, 76)
    write_tune(tmp_path, raw_writer)
    h = band_pass(freq, centre(8))
    raw_writer(tmp_path / "tune_c8.raw", [ac_plot(1.0 / h, freq)])
    check_failure(post("tune", tmp_path), "tune_c8.raw")


# BROKEN FILES

def break_file(path, damage):
    data = path.read_bytes()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_bytes(b"")
    elif damage == "truncated":
        path.write_bytes(data[:-24])
    elif damage == "garbled":
        path.write_bytes(data.replace(b"No. Points:", b"No. Points", 1))
    elif damage == "two plots":
        path.write_bytes(data + data)


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled", "two plots"])
def test_tune_broken_file(tmp_path, raw_writer, post, damage):
    write_tune(tmp_path, raw_writer)
    break_file(tmp_path / "tune_c18.raw", damage)
    check_failure(post("tune", tmp_path, spawn=damage != "two plots"), "tune_c18.raw")


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled"])
def test_near5_broken_transient(tmp_path, raw_writer, post, damage):
    write_near5(tmp_path, raw_writer)
    break_file(tmp_path / "near5_tran.raw", damage)
    check_failure(post("near5", tmp_path))


# INTEGRATOR

def write_integ(folder, writer, h=None):
    freq = np.logspace(2, 10, 801)
    h = lossy_integrator(freq) if h is None else h(freq)
    writer(folder / "integ.raw", [ac_plot(h, freq, vin="v(in)", vout="v(out)")])


def test_integ(tmp_path, raw_writer, post, parse_figures):
    write_integ(tmp_path, raw_writer)
    result = post("integ", tmp_path, spawn=True)
    check_output(result, ["g0_db", "fu_mhz", "phase_deg", "phase_err_deg", "band_lo_mhz", "band_hi_mhz"])
    values = parse_figures(result.stdout)
    assert values["g0_db"] == pytest.approx(40.0, abs=1e-3)
    assert values["fu_mhz"] == pytest.approx(9.99396, rel=1e-4)
    assert values["phase_err_deg"] == pytest.approx(1.33471, abs=0.01)
    assert values["phase_deg"] == pytest.approx(-90 - 1.33471, abs=0.01)
    assert values["band_lo_mhz"] == pytest.approx(1.09681, rel=2e-3)
    assert values["band_hi_mhz"] == pytest.approx(27.3522, rel=2e-3)


def test_integ_negative_resistance(tmp_path, raw_writer, post):
    write_integ(tmp_path, raw_writer, h=lambda freq: -lossy_integrator(freq))
    check_failure(post("integ", tmp_path, spawn=True), "Req < 0")


def test_integ_band_edges_absent(tmp_path, raw_writer, post, parse_figures):
    write_integ(tmp_path, raw_writer, h=lambda freq: np.conj(lossy_integrator(freq)))
    result = post("integ", tmp_path)
    check_output(result, ["g0_db", "fu_mhz", "phase_deg", "phase_err_deg", "band_lo_mhz", "band_hi_mhz"])
    values = parse_figures(result.stdout)
    assert values["phase_err_deg"] == pytest.approx(181.335, abs=0.01)
    assert np.isnan(values["band_lo_mhz"]) and np.isnan(values["band_hi_mhz"])


def test_integ_wrong_start(tmp_path, raw_writer, post):
    freq = np.logspace(3, 10, 701)
    raw_writer(tmp_path / "integ.raw", [ac_plot(lossy_integrator(freq), freq, "v(in)", "v(out)")])
    check_failure(post("integ", tmp_path))


# NEAR 5 MHZ AND TYPICAL

def write_near5(folder, writer, f0=5.05e6, gain=2.0, prefix="near5"):
    freq = np.logspace(6, 7.5, 151)
    writer(folder / f"{prefix}_ac.raw", [ac_plot(band_pass(freq, f0, gain=gain), freq)])
    writer(folder / f"{prefix}_tran.raw", [burst_plot()])


def test_near5(tmp_path, raw_writer, post, parse_figures):
    write_near5(tmp_path, raw_writer)
    result = post("near5", tmp_path, spawn=True)
    check_output(result, ["fc_err_pct", "q", "gain_db", "decay_db"])
    values = parse_figures(result.stdout)
    assert values["fc_err_pct"] == pytest.approx(1.0, abs=0.02)
    assert values["q"] == pytest.approx(2.0, rel=1e-2)
    assert values["gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert values["decay_db"] == pytest.approx(16.937, abs=0.01)


def test_near5_below_centre(tmp_path, raw_writer, post, parse_figures):
    write_near5(tmp_path, raw_writer, f0=4.9e6)
    values = parse_figures(post("near5", tmp_path).stdout)
    assert values["fc_err_pct"] == pytest.approx(2.0, abs=0.02)


def test_near5_peak_gain_limit(tmp_path, raw_writer, post):
    write_near5(tmp_path, raw_writer, gain=3.0)
    check_failure(post("near5", tmp_path), "peak gain")


def test_near5_transient_in_ac_file(tmp_path, raw_writer, post):
    write_near5(tmp_path, raw_writer)
    raw_writer(tmp_path / "near5_ac.raw", [burst_plot()])
    check_failure(post("near5", tmp_path), "AC")


def test_typ(tmp_path, raw_writer, post, parse_figures):
    write_near5(tmp_path, raw_writer, f0=4.95e6, prefix="typ")
    result = post("typ", tmp_path, spawn=True)
    check_output(result, ["fc_mhz", "vout_pp_mv", "gain_db"])
    values = parse_figures(result.stdout)
    assert values["fc_mhz"] == pytest.approx(4.95, rel=2e-3)
    assert values["vout_pp_mv"] == pytest.approx(200.0, rel=1e-4)
    assert values["gain_db"] == pytest.approx(6.0206, abs=1e-3)


# HD3

def write_hd3(folder, writer, amplitude=0.1, third_dbc=-50.0):
    t = np.arange(0.0, 3e-6, 1e-9)
    phase = 2.0 * np.pi * F0 * t
    vout = 0.9 + amplitude * (np.sin(phase) + 10.0 ** (third_dbc / 20.0) * np.sin(3.0 * phase))
    writer(folder / "hd3.raw", [("Transient Analysis", {"time": t, "v(vout)": vout})])
    return vout


def test_hd3(tmp_path, raw_writer, post, parse_figures):
    vout = write_hd3(tmp_path, raw_writer)
    result = post("hd3", tmp_path, spawn=True)
    check_output(result, ["hd3_dbc", "vout_pp_mv"])
    values = parse_figures(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert values["vout_pp_mv"] == pytest.approx(1000.0 * (vout.max() - vout.min()), rel=1e-5)


@pytest.mark.parametrize("amplitude", [0.085, 0.115])
def test_hd3_swing_limits(tmp_path, raw_writer, post, amplitude):
    write_hd3(tmp_path, raw_writer, amplitude=amplitude)
    check_failure(post("hd3", tmp_path), "mVpp")


# ZNODE

def write_znode(folder, writer, dip_node, dip_code):
    code = np.arange(32.0)
    vectors = {"code": code}
    for node in ("bp", "lp"):
        gneg = np.full(32, 20e-6)
        geq = np.linspace(40e-6, 60e-6, 32) if node == "bp" else np.linspace(70e-6, 50e-6, 32)
        if node == dip_node:
            geq[dip_code] = 10e-6
        vectors[f"geq_{node}"] = geq
        vectors[f"gneg_{node}"] = gneg
        vectors[f"yre_{node}"] = (2e-6 if node == "lp" else -1e-6) * np.cos(code)
        vectors[f"w0c_{node}"] = np.full(32, 1e-4)
    writer(folder / "znode.raw", [("unknown", vectors)])


@pytest.mark.parametrize("dip_node, dip_code", [("bp", 30), ("lp", 3), ("bp", 0), ("lp", 31)])
def test_znode(tmp_path, raw_writer, post, parse_figures, dip_node, dip_code):
    write_znode(tmp_path, raw_writer, dip_node, dip_code)
    result = post("znode", tmp_path, spawn=dip_code == 3)
    check_output(result, ["ratio_min", "ratio_code", "ratio_node", "reflect_pct"])
    values = parse_figures(result.stdout)
    assert values["ratio_min"] == pytest.approx(1.5)
    assert values["ratio_code"] == dip_code
    assert values["ratio_node"] == (0 if dip_node == "bp" else 1)
    assert values["reflect_pct"] == pytest.approx(2.0)


def test_znode_bad_gneg(tmp_path, raw_writer, post):
    write_znode(tmp_path, raw_writer, "bp", 4)
    vectors = read(tmp_path / "znode.raw")[0].vectors
    vectors["gneg_lp"][9] = -1e-6
    raw_writer(tmp_path / "znode.raw", [("unknown", vectors)])
    check_failure(post("znode", tmp_path), "code 9")


# OFF AND SKEW

PERIOD = 1.0 / F0
ONE_DB_TAUS = -np.log(1.0 - 10.0 ** (-1.0 / 20.0))


def settle_axis(stop):
    steps = np.random.default_rng(5).uniform(0.3e-9, 1.5e-9, int(stop / 0.3e-9) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1e-9], stop)


WAKE_AT = 3e-6
WAKE_TONES = {"low": 2.5e6, "mid": 5e6, "top": 7.5e6}


def waking(t, tau, rail, tone=F0):
    """Output leaving a rail at 3 us with tau / 4 while the tone's envelope rises with tau."""
    elapsed = np.clip(t - WAKE_AT, 0.0, None)
    fade = np.exp(-elapsed / tau)
    return 0.9 + (rail - 0.9) * fade ** 4 + (1.0 - fade) * 0.1 * np.sin(2.0 * np.pi * tone * elapsed)


def write_off(folder, writer, taus, stop=8e-6, name="v(vwake)"):
    t = settle_axis(stop)
    for label, tone in WAKE_TONES.items():
        vectors = {"time": t, name: waking(t, taus[label], 0.0, tone)}
        writer(folder / f"off_{label}.raw", [("Transient Analysis", vectors)])


def bumped(t, db):
    gain = np.where((t >= 1.55e-6) & (t < 1.85e-6), 10.0 ** (db / 20.0), 1.0)
    return 0.9 + gain * 0.1 * np.sin(2.0 * np.pi * F0 * t + 0.4)


def write_skew(folder, writer, clean_db, skew_db, stop=3e-6, names=("v(vclean)", "v(vskew)")):
    t = settle_axis(stop)
    vectors = {"time": t, names[0]: bumped(t, clean_db), names[1]: bumped(t, skew_db)}
    writer(folder / "skew.raw", [("Transient Analysis", vectors)])


def check_wake(value, tau, tone=F0):
    # the level falls within 1 dB of the swing before the envelope does
    crossing = ONE_DB_TAUS * tau
    assert crossing * 1e6 - 0.02 <= value <= (crossing + 1.1 / tone) * 1e6


@pytest.mark.parametrize("taus", [{"low": 400e-9, "mid": 150e-9, "top": 100e-9},
                                  {"low": 150e-9, "mid": 400e-9, "top": 250e-9},
                                  {"low": 250e-9, "mid": 250e-9, "top": 500e-9}])
def test_off(tmp_path, raw_writer, post, parse_figures, taus):
    write_off(tmp_path, raw_writer, taus)
    result = post("off", tmp_path, spawn=taus["mid"] == 150e-9)
    check_output(result, ["wakeup_us", "wakeup_low_us", "wakeup_top_us"])
    values = parse_figures(result.stdout)
    check_wake(values["wakeup_us"], taus["mid"], WAKE_TONES["mid"])
    check_wake(values["wakeup_low_us"], taus["low"], WAKE_TONES["low"])
    check_wake(values["wakeup_top_us"], taus["top"], WAKE_TONES["top"])


def test_off_name_without_v(tmp_path, raw_writer, post, parse_figures):
    write_off(tmp_path, raw_writer, {"low": 400e-9, "mid": 150e-9, "top": 150e-9}, name="vwake")
    values = parse_figures(post("off", tmp_path).stdout)
    check_wake(values["wakeup_low_us"], 400e-9, WAKE_TONES["low"])


def test_off_never_wakes(tmp_path, raw_writer, post):
    # the low code beats with an oscillation of its own to the end
    write_off(tmp_path, raw_writer, {"low": 150e-9, "mid": 150e-9, "top": 150e-9})
    t = settle_axis(8e-6)
    beating = waking(t, 150e-9, 0.0, 2.5e6) + 0.03 * np.sin(2.0 * np.pi * 2.8e6 * t)
    raw_writer(tmp_path / "off_low.raw", [("Transient Analysis", {"time": t, "v(vwake)": beating})])
    check_failure(post("off", tmp_path), "off_low.raw, v(vwake): not settled")
    write_off(tmp_path, raw_writer, {"low": 150e-9, "mid": 1e-3, "top": 150e-9})
    check_failure(post("off", tmp_path), "off_mid.raw, v(vwake): no output")


@pytest.mark.parametrize("clean_db, skew_db", [(1.0, 4.0), (4.0, 1.0), (-2.0, 5.0)])
def test_skew(tmp_path, raw_writer, post, parse_figures, clean_db, skew_db):
    write_skew(tmp_path, raw_writer, clean_db, skew_db)
    result = post("skew", tmp_path, spawn=clean_db == 1.0)
    check_output(result, ["skew_excess_db", "clean_db", "skew_db"])
    values = parse_figures(result.stdout)
    assert values["clean_db"] == pytest.approx(abs(clean_db), abs=0.1)
    assert values["skew_db"] == pytest.approx(abs(skew_db), abs=0.1)
    assert values["skew_excess_db"] == pytest.approx(abs(skew_db) - abs(clean_db), abs=0.1)
    assert values["skew_excess_db"] == pytest.approx(values["skew_db"] - values["clean_db"], abs=1e-4)


def test_skew_names_without_v(tmp_path, raw_writer, post, parse_figures):
    # bare names in the other order: vclean holds the 3 dB bump
    write_skew(tmp_path, raw_writer, 0.0, 3.0, names=("vskew", "vclean"))
    values = parse_figures(post("skew", tmp_path).stdout)
    assert values["skew_excess_db"] == pytest.approx(-3.0, abs=0.1)


SETTLE_FILES = {"off": "off_mid.raw", "skew": "skew.raw"}
SETTLE_TAUS = {"low": 150e-9, "mid": 150e-9, "top": 150e-9}


@pytest.mark.parametrize("bench, missing", [("off", "vwake"), ("skew", "vclean"), ("skew", "vskew")])
def test_settle_missing_vector(tmp_path, raw_writer, post, bench, missing):
    write_off(tmp_path, raw_writer, SETTLE_TAUS)
    write_skew(tmp_path, raw_writer, 1.0, 1.0)
    path = tmp_path / SETTLE_FILES[bench]
    plot = read(path)[0]
    raw_writer(path, [("Transient Analysis", {name: plot.vectors[name] for name in plot.names
                                              if name != f"v({missing})"})])
    check_failure(post(bench, tmp_path, spawn=missing == "vwake"), missing)


@pytest.mark.parametrize("bench", ["off", "skew"])
@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled", "two plots"])
def test_settle_broken_file(tmp_path, raw_writer, post, bench, damage):
    write_off(tmp_path, raw_writer, SETTLE_TAUS)
    write_skew(tmp_path, raw_writer, 1.0, 1.0)
    break_file(tmp_path / SETTLE_FILES[bench], damage)
    check_failure(post(bench, tmp_path, spawn=damage in ("truncated", "garbled")), SETTLE_FILES[bench])


@pytest.mark.parametrize("bench, stop", [("off", 4.2e-6), ("skew", 2.6e-6)])
def test_settle_record_too_short(tmp_path, raw_writer, post, bench, stop):
    write_off(tmp_path, raw_writer, {"low": 50e-9, "mid": 50e-9, "top": 50e-9}, stop=stop)
    write_skew(tmp_path, raw_writer, 1.0, 1.0, stop=stop)
    check_failure(post(bench, tmp_path, spawn=bench == "off"), "too short")


@pytest.mark.parametrize("bench", ["off", "skew"])
def test_settle_bad_time_and_samples(tmp_path, raw_writer, post, bench):
    write_off(tmp_path, raw_writer, SETTLE_TAUS)
    write_skew(tmp_path, raw_writer, 1.0, 1.0)
    path = tmp_path / SETTLE_FILES[bench]
    vectors = read(path)[0].vectors
    vectors["time"][2000] = vectors["time"][1999]
    raw_writer(path, [("Transient Analysis", vectors)])
    check_failure(post(bench, tmp_path), "increasing")
    vectors["time"][2000] = vectors["time"][2001]
    name = list(vectors)[-1]
    vectors[name][1500] = np.nan
    raw_writer(path, [("Transient Analysis", vectors)])
    check_failure(post(bench, tmp_path), "not finite")


def test_settle_ac_file(tmp_path, raw_writer, post):
    freq = np.logspace(6, 7.5, 76)
    raw_writer(tmp_path / "skew.raw", [ac_plot(band_pass(freq, 5e6), freq, "v(vclean)", "v(vskew)")])
    check_failure(post("skew", tmp_path), "transient")


# VIN OFFSET

OFFSETS_MV = (0, -50, 50, -100, 100, -200, 200)


def write_vin_offset(folder, writer, centres=None, qs=None, gains=None, offsets=OFFSETS_MV, op_nodes=None):
    centres = centres or {}
    qs = qs or {}
    gains = gains or {}
    freq = np.logspace(6, np.log10(25e6), 281)
    for millivolts in offsets:
        h = band_pass(freq, centres.get(millivolts, 5e6), q=qs.get(millivolts, 2.0),
                      gain=gains.get(millivolts, 2.0))
        writer(folder / f"vin_offset_{millivolts}mv.raw", [ac_plot(h, freq)])
        levels = {"v(vdd)": 3.3, "v(vin)": 1.65 + 0.96e-3 * millivolts, "v(vref)": 1.65,
                  "v(xdut.bp)": 1.651, "v(xdut.lp)": 1.65 - 1e-3 * millivolts, "v(vout)": 2.425}
        if op_nodes is not None:
            levels = {name: value for name, value in levels.items() if name in op_nodes}
        writer(folder / f"vin_offset_{millivolts}mv_op.raw",
               [("Operating Point", {name: np.array([value]) for name, value in levels.items()})])


def offset_names(offsets=(-200, -100, -50, 0, 50, 100, 200)):
    names = []
    for millivolts in offsets:
        label = f"m{-millivolts}" if millivolts < 0 else f"p{millivolts}" if millivolts > 0 else "0"
        names += [f"fc_mhz_{label}", f"fc_shift_pct_{label}", f"q_{label}", f"gain_db_{label}",
                  f"vin_mv_{label}", f"bp_mv_{label}", f"lp_mv_{label}", f"vout_mv_{label}"]
    return names + ["fc_shift_50mv_pct", "q_50mv_min", "q_50mv_max", "q_50mv_worst"]


def test_vin_offset(tmp_path, raw_writer, post, parse_figures):
    centres = {-200: 5.6e6, -100: 5.2e6, -50: 5.075e6, 50: 4.975e6, 100: 5.02e6, 200: 5.35e6}
    qs = {-50: 2.01, 50: 1.97, 200: 2.2}
    write_vin_offset(tmp_path, raw_writer, centres=centres, qs=qs, gains={200: 2.5})
    result = post("vin_offset", tmp_path, spawn=True)
    check_output(result, offset_names())
    values = parse_figures(result.stdout)
    assert values["fc_mhz_0"] == pytest.approx(5.0, rel=1e-3)
    assert values["fc_shift_pct_0"] == 0.0
    assert values["fc_shift_pct_m200"] == pytest.approx(12.0, abs=0.1)
    assert values["fc_shift_pct_p50"] == pytest.approx(-0.5, abs=0.1)
    assert values["fc_shift_50mv_pct"] == pytest.approx(1.5, abs=0.1)
    assert values["q_p200"] == pytest.approx(2.2, rel=1e-2)
    assert values["gain_db_p200"] == pytest.approx(7.959, abs=0.01)
    assert values["q_50mv_min"] == pytest.approx(1.97, rel=1e-2)
    assert values["q_50mv_max"] == pytest.approx(2.01, rel=1e-2)
    assert values["q_50mv_worst"] == values["q_50mv_min"]
    assert values["vin_mv_m100"] == pytest.approx(-96.0, abs=1e-6)
    assert values["lp_mv_p200"] == pytest.approx(-200.0, abs=1e-6)
    assert values["vout_mv_0"] == pytest.approx(775.0, abs=1e-6)


@pytest.mark.parametrize("q_minus, q_plus, worst", [(1.5, 2.1, 1.5), (1.9, 2.5, 2.5), (2.3, 1.8, 2.3)])
def test_vin_offset_q_farther_from_two(tmp_path, raw_writer, post, parse_figures, q_minus, q_plus, worst):
    write_vin_offset(tmp_path, raw_writer, qs={-50: q_minus, 50: q_plus})
    values = parse_figures(post("vin_offset", tmp_path).stdout)
    assert values["q_50mv_worst"] == pytest.approx(worst, rel=1e-2)


def test_vin_offset_judged_points_only(tmp_path, raw_writer, post, parse_figures):
    write_vin_offset(tmp_path, raw_writer, offsets=(0, -50, 50))
    result = post("vin_offset", tmp_path)
    check_output(result, offset_names((-50, 0, 50)))
    assert parse_figures(result.stdout)["fc_shift_50mv_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("missing", [0, -50, 50])
def test_vin_offset_missing_level(tmp_path, raw_writer, post, missing):
    write_vin_offset(tmp_path, raw_writer)
    (tmp_path / f"vin_offset_{missing}mv.raw").unlink()
    check_failure(post("vin_offset", tmp_path), f"vin_offset_{missing}mv.raw missing")
    (tmp_path / f"vin_offset_{missing}mv_op.raw").unlink()
    check_failure(post("vin_offset", tmp_path), f"no response at {missing:+d} mV")


def test_vin_offset_peak_gain_at_vref_only(tmp_path, raw_writer, post):
    write_vin_offset(tmp_path, raw_writer, gains={200: 3.5, -200: 3.5})
    check_output(post("vin_offset", tmp_path), offset_names())
    write_vin_offset(tmp_path, raw_writer, gains={0: 3.5})
    check_failure(post("vin_offset", tmp_path), "vin_offset_0mv.raw: peak gain")


def test_vin_offset_missing_node(tmp_path, raw_writer, post):
    write_vin_offset(tmp_path, raw_writer, op_nodes=("v(vin)", "v(vref)", "v(xdut.bp)", "v(vout)"))
    check_failure(post("vin_offset", tmp_path, spawn=True), "vin_offset_-200mv_op.raw")


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled", "two plots"])
def test_vin_offset_broken_file(tmp_path, raw_writer, post, damage):
    write_vin_offset(tmp_path, raw_writer)
    break_file(tmp_path / "vin_offset_100mv.raw", damage)
    check_failure(post("vin_offset", tmp_path, spawn=damage == "truncated"), "vin_offset_100mv.raw")


# COMMAND LINE

def test_folder_from_environment(tmp_path, raw_writer, post):
    write_hd3(tmp_path, raw_writer)
    check_output(post("hd3", signoff_dir=tmp_path, spawn=True), ["hd3_dbc", "vout_pp_mv"])


def test_no_folder(post):
    check_failure(post("hd3", spawn=True), "SIGNOFF_DIR")


def test_unknown_bench(tmp_path, post):
    check_failure(post("nokit", tmp_path, spawn=True), "usage")


@pytest.mark.parametrize("bench", ["tune", "integ", "near5", "hd3", "typ", "znode", "off", "skew",
                                   "vin_offset"])
def test_empty_folder(tmp_path, post, bench):
    check_failure(post(bench, tmp_path))
