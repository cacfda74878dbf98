import csv
import shutil
from pathlib import Path

import pytest

from code_yield import (YieldError, code_map_rows, collect, judge, main, outside, table,
                        write_record)

CASES = Path(__file__).resolve().parent / "cases" / "yield" / "runs.csv"
FIGURES = ("f1_mhz", "f2_mhz", "f8_mhz", "f18_mhz", "f31_mhz", "q8")


@pytest.fixture(scope="module")
def seeds(tmp_path_factory):
    """Run folders laid out as signoff leaves them, made from the table of cases."""
    root = tmp_path_factory.mktemp("yield")
    with open(CASES, newline="") as handle:
        for case in csv.DictReader(handle):
            folder = root / f"seed_{case['seed']}" / "spec" / "tune" / case["folder"]
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
            if case["post_error"]:
                post = case["post_error"] + "\n"
            else:
                post = "".join(f"{name} = {case[name]}\n" for name in FIGURES)
            (folder / "post.log").write_text(post)
    return [root / "seed_2", root / "seed_3"]


def _rows():
    return {row["name"]: row for row in code_map_rows()}


# ROWS

def test_rows_as_the_signoff_configuration_has_them():
    rows = _rows()
    assert rows["typ_f2_mc"] == {"name": "typ_f2_mc", "figure": "f2_mhz", "corner": "tt",
                                 "min": 2.375, "max": 2.625}
    assert (rows["tuning_low_mc"]["corner"], rows["tuning_low_mc"]["min"], rows["tuning_low_mc"]["max"]) \
        == ("ff_cold", None, 2.5)
    assert (rows["tuning_high_mc"]["corner"], rows["tuning_high_mc"]["min"], rows["tuning_high_mc"]["max"]) \
        == ("ss_hot", 7.5, None)


def test_rows_missing_or_not_one_corner(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "typ_f2_mc"\nfigure = "tune.f2_mhz"\nmin = 2.375\n'
                      'corners = ["tt", "ss_hot"]\n')
    with pytest.raises(YieldError, match="one corner"):
        code_map_rows(config, ["typ_f2_mc"])
    with pytest.raises(YieldError, match="no row typ_f8_mc"):
        code_map_rows(config, ["typ_f8_mc"])


def test_limits_are_inclusive_on_both_sides():
    row = {"min": 2.375, "max": 2.625}
    assert [outside(value, row) for value in (2.374, 2.375, 2.625, 2.626)] == [True, False, False, True]
    assert outside(2.51, {"min": None, "max": 2.5}) and not outside(0.1, {"min": None, "max": 2.5})
    assert outside(7.49, {"min": 7.5, "max": None}) and not outside(99.0, {"min": 7.5, "max": None})


# MISS COUNTS

def test_miss_counts_of_each_row(seeds):
    nominal, found = collect(seeds)
    rows = _rows()
    counts = {name: (judge(row, found, nominal)["misses"], judge(row, found, nominal)["samples"])
              for name, row in rows.items()}
    assert counts == {"typ_f2_mc": (3, 6), "typ_f8_mc": (1, 6), "typ_f18_mc": (2, 6),
                      "tuning_low_mc": (1, 3), "tuning_high_mc": (1, 3)}


def test_spread_known_answer(seeds):
    nominal, found = collect(seeds)
    result = judge(_rows()["typ_f2_mc"], found, nominal)
    assert result["rate"] == pytest.approx(0.5)
    assert result["unmeasured"] == [30001]
    assert result["nominal"] == pytest.approx(2.48)
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(0.145774, rel=1e-5)
    assert (result["least"], result["greatest"]) == (2.30, 2.70)
    assert result["room_sigma"] == pytest.approx(0.125 / 0.145774, rel=1e-5)


def test_room_on_the_nearer_side():
    found = [("tt", 1, {"f2_mhz": 2.40}), ("tt", 2, {"f2_mhz": 2.50})]
    row = {"name": "typ_f2_mc", "figure": "f2_mhz", "corner": "tt", "min": 2.375, "max": 2.625}
    low = judge(row, found, {})["room_sigma"]
    high = judge(row, [("tt", 1, {"f2_mhz": 2.50}), ("tt", 2, {"f2_mhz": 2.60})], {})["room_sigma"]
    assert low == pytest.approx(0.075 / 0.0707107, rel=1e-5)
    assert high == pytest.approx(low)


def test_order_of_the_runs_does_not_matter(seeds):
    forward = collect(seeds)
    backward = collect(seeds[::-1])
    for row in _rows().values():
        assert judge(row, *forward[::-1]) == judge(row, *backward[::-1])


def test_table_lists_unmeasured_samples(seeds):
    nominal, found = collect(seeds)
    lines = table(code_map_rows(), found, nominal)
    assert lines[2].startswith("| typ_f2_mc | tt | f2_mhz | 2.375 to 2.625 | 6 | 3 | 50.00% | 2.4800 |")
    assert any("counted as misses: 30001" in line for line in lines)


# FAILURES

def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(YieldError, match="did not run"):
        collect([tmp_path])


def test_no_samples_fails(seeds, tmp_path):
    shutil.copytree(seeds[0] / "spec" / "tune" / "tt", tmp_path / "spec" / "tune" / "tt")
    with pytest.raises(YieldError, match="no samples"):
        collect([tmp_path])


def test_same_seed_twice_fails(seeds):
    with pytest.raises(YieldError, match="twice"):
        collect([seeds[0], seeds[0]])


def test_row_without_samples_at_its_corner_fails(seeds):
    nominal, found = collect(seeds)
    row = dict(_rows()["typ_f2_mc"], corner="ff_hot")
    with pytest.raises(YieldError, match="no samples at ff_hot"):
        judge(row, found, nominal)


def test_seed_zero_is_refused(capsys):
    assert main(["code_yield.py", "--seeds", "0,2", "--collect-only"]) == 1
    assert "seed 0" in capsys.readouterr().err


# RECORD

def test_record_names_its_run_and_holds_every_sample(seeds, tmp_path):
    nominal, found = collect(seeds)
    path = tmp_path / "yield.csv"
    write_record(path, found, nominal, "generated by test on commit 0000000")
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by test on commit 0000000"
    assert lines[1] == "seed,corner,sample,f1_mhz,f2_mhz,f8_mhz,f18_mhz,f31_mhz,q8"
    assert lines[2] == ",ff_cold,nominal,2.14,3.14,6.2,9.5,12.6,2"
    assert len(lines) == 2 + len(nominal) + len(found)
    assert "3,tt,30001,,,,,," in lines
    assert lines.index("2,tt,20004,1.67,2.45,5,7.875,10.2,2") < lines.index("3,ff_cold,30001,2.5,3.1,6.2,9.5,12.6,2")
