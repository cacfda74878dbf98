import pytest

from mc import McError, figures, groups, statistics, summary


def _run(folder, run_log="", post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


# FIGURES

def test_figures_from_deck_and_post(tmp_path):
    run = _run(tmp_path / "tt", "Doing analysis at TEMP = 27\npower_mw = 1.25\n"
               "power_w             =  1.25e-03 from=  1.0e-06 to=  1.9e-06\n", "fc_mhz = 5.01\n")
    assert figures(run) == {"power_mw": 1.25, "fc_mhz": 5.01}


def test_figures_missing_or_garbled(tmp_path):
    with pytest.raises(McError, match="no figures"):
        figures(_run(tmp_path / "empty"))
    with pytest.raises(McError, match="no figures"):
        figures(_run(tmp_path / "garbled", "q = 2.0.1\nq = nan\nq ==\n"))


# GROUPS AND STATISTICS

def test_samples_grouped_by_setting(tmp_path):
    for name in ("tt_code_2", "tt_code_2_sample_10001", "tt_code_2_sample_10002",
                 "ff_hot_code_2_sample_10001", "tt_code_8"):
        _run(tmp_path / name, "q = 1\n")
    table = groups(tmp_path)
    assert sorted(table) == ["ff_hot_code_2", "tt_code_2"]
    assert table["tt_code_2"][0].name == "tt_code_2"
    assert [folder.name for folder in table["tt_code_2"][1]] == ["tt_code_2_sample_10001", "tt_code_2_sample_10002"]
    assert table["ff_hot_code_2"][0] is None


def test_statistics_known_answer():
    mean, sigma, least, greatest = statistics([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.13809, rel=1e-5)  # sample sigma, n - 1
    assert (least, greatest) == (2.0, 9.0)
    assert statistics([9.0, 2.0]) == statistics([2.0, 9.0])


def test_statistics_needs_two_samples():
    with pytest.raises(McError):
        statistics([1.0])


def test_summary_line(tmp_path):
    _run(tmp_path / "tt", "q = 2.0\n")
    _run(tmp_path / "tt_sample_1", "q = 1.9\n")
    _run(tmp_path / "tt_sample_2", "q = 2.3\n")
    assert summary(tmp_path) == (["| tt | q | 2 | 2.1 | 0.283 | 1.9 | 2.3 | 2 |"], [])


def test_summary_sample_without_figures_fails(tmp_path):
    _run(tmp_path / "tt_sample_1", "q = 1.9\n")
    _run(tmp_path / "tt_sample_2", "Error: no code found near 5 MHz\n")
    with pytest.raises(McError, match="tt_sample_2"):
        summary(tmp_path)


def test_summary_names_a_sample_that_stopped_early(tmp_path):
    # a transient that timed out leaves the code search's figure only
    _run(tmp_path / "tt_sample_1", "code = 8\nhd3_dbc = -56.0\n")
    _run(tmp_path / "tt_sample_2", "code = 8\nhd3_dbc = -58.0\n")
    _run(tmp_path / "tt_sample_3", "code = 8\n")
    lines, short = summary(tmp_path)
    assert lines == ["| tt | code | - | 8 | 0 | 8 | 8 | 3 |", "| tt | hd3_dbc | - | -57 | 1.41 | -58 | -56 | 2 |"]
    assert short == ["tt hd3_dbc: no value in tt_sample_3"]
