"""Measured and unmeasured rows of a bench run."""

import pytest

from dratank import results

LIMITS = """
[[spec]]
name = "bandwidth_low"
figure = "model.bandwidth_mhz"
min = 2.5
[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
corners = ["ss"]
[[spec]]
name = "relock"
figure = "model.relock_us"
max = 1.0
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
"""


@pytest.fixture
def files(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text("dratank:spec:relock   not built\nlogic   not built\n")
    return tmp_path


def write_values(folder, rows):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{name},{where},{value},MHz,schematic\n" for name, where, value in rows))
    return path


def test_a_pending_row_may_be_missing(files):
    values = write_values(files, [("bandwidth_low", "tt", 3.1)])
    lines, complete = results.report("model", "tt", values, files / "limits.toml", files / "pending")
    assert complete
    assert lines == ["model: bandwidth_low = 3.1", f"model: relock not measured, listed in {files / 'pending'} as not built yet"]


def test_a_missing_row_that_is_not_pending_fails(files):
    values = write_values(files, [("bandwidth_low", "ss", 3.1)])
    lines, complete = results.report("model", "tt", values, files / "limits.toml", files / "pending")
    assert not complete
    assert "not listed" in lines[0]


def test_rows_of_another_corner_or_bench_are_not_expected(files):
    assert results.expected_rows(files / "limits.toml", "model", "tt") == ["bandwidth_low", "relock"]
    assert results.expected_rows(files / "limits.toml", "model", "ss") == ["bandwidth_low", "jitter", "relock"]
    assert results.expected_rows(files / "limits.toml", "loop", "tt") == ["power"]


def test_a_missing_or_garbled_values_file_fails(files):
    with pytest.raises(FileNotFoundError):
        results.measured_rows(files / "none.csv", "tt")
    (files / "values.csv").write_text("name,value\nbandwidth_low,3\n")
    with pytest.raises(ValueError):
        results.measured_rows(files / "values.csv", "tt")
    assert results.main(["tt", "model", str(files / "none.csv")]) == 1


def test_a_sampled_row_counts_with_its_worst_end(files):
    values = files / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'bandwidth_low,"tt, 3sigma of 15 samples",-21.2,MHz,schematic\n'
                      'bandwidth_low,"tt, 3sigma of 15 samples",28.8,MHz,schematic\n'
                      'bandwidth_low,"ss, 3sigma of 15 samples",-40.5,MHz,schematic\n')
    assert results.measured_rows(values, "tt") == {"bandwidth_low": 28.8}
    assert results.measured_rows(values, "ss") == {"bandwidth_low": -40.5}


def test_expected_rows_join_the_locked_table_and_the_projects_own(tmp_path):
    locked = tmp_path / "locked.toml"
    own = tmp_path / "own.toml"
    locked.write_text('[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 1\n')
    own.write_text('[[spec]]\nname = "tail_step_swing"\nfigure = "tail_step.swing_share_min_pct"\nmin = 90\n')
    assert results.expected_rows((locked, own), "tail_step", "tt") == ["tail_step_swing"]
    assert results.expected_rows((locked, own), "model", "tt") == ["jitter"]
