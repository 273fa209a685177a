"""Core bench figures on files with known answers."""

import numpy as np
import pytest

from dratank import post
from dratank.measure import MeasureError

from test_post_vco import band_plan, trapezoidal_wave, write_wave


def write_core(folder, table):
    for band in range(post.BANDS):
        for column, end in ((0, "lo"), (2, "hi")):
            write_wave(folder / f"core_{band}_{end}.data", table[band, column])


def test_figures_of_a_known_band_plan(tmp_path):
    print("core post: band plan of 0.7 % steps, each band 2.6 steps wide")
    table = band_plan()
    write_core(tmp_path, table)
    figures = post.core(tmp_path)
    assert figures["fmax_ghz"] == pytest.approx(table[0, 2] / 1e9, rel=1e-4)
    assert figures["fmin_ghz"] == pytest.approx(table[-1, 0] / 1e9, rel=1e-4)
    assert figures["fmax_margin_pct"] == pytest.approx(100 * (table[0, 2] / 1e9 - 3.28) / 3.28, abs=0.01)
    assert figures["band00_high_ghz"] == pytest.approx(table[0, 2] / 1e9, rel=1e-4)
    assert figures["band31_low_ghz"] == pytest.approx(table[-1, 0] / 1e9, rel=1e-4)
    # Each band spans 2.6 steps, so neighbours share 1.6 of 2.6
    assert figures["overlap_pct"] == pytest.approx(100 * 1.6 / 2.6, abs=1.5)


def test_fmax_is_the_highest_edge_in_either_order(tmp_path):
    print("core post: the top edge is found whichever window end holds it")
    table = band_plan()
    table[:, [0, 2]] = table[:, [2, 0]]
    write_core(tmp_path, table)
    assert post.core(tmp_path)["fmax_ghz"] == pytest.approx(table[0, 0] / 1e9, rel=1e-4)
    assert post.core(tmp_path)["fmin_ghz"] == pytest.approx(table[-1, 2] / 1e9, rel=1e-4)


def test_overlap_finds_a_gap(tmp_path):
    print("core post: a band that leaves a gap to its neighbour")
    table = band_plan()
    table[12, :] *= 1.02
    write_core(tmp_path, table)
    figures = post.core(tmp_path)
    assert figures["overlap_pct"] < 0
    assert figures["overlap_worst_band"] in (11, 12)


def test_refuses_a_missing_band(tmp_path):
    print("core post: one window end missing")
    write_core(tmp_path, band_plan())
    (tmp_path / "core_7_hi.data").unlink()
    with pytest.raises(MeasureError):
        post.core(tmp_path)


def test_refuses_a_band_that_stops(tmp_path):
    print("core post: a band whose oscillation dies after the kick")
    write_core(tmp_path, band_plan())
    t, v = trapezoidal_wave(3.3e9)
    v[t > 1.2e-9] = 1e-3
    np.savetxt(tmp_path / "core_0_hi.data", np.column_stack([t, v]), header="time v(outp)-v(outn)", comments="")
    with pytest.raises(MeasureError):
        post.core(tmp_path)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("core post: main prints name = value lines")
    write_core(tmp_path, band_plan())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["core"]) == 0
    printed = capsys.readouterr().out
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "band00_high_ghz", "band31_low_ghz"):
        assert f"{name} = " in printed
