"""Oscillator bench figures on files with known answers."""

import math

import numpy as np
import pytest

from dratank import post
from dratank.measure import MeasureError

STEP_S = 6.25e-12


def trapezoidal_wave(freq, stop=2.4e-9, step=STEP_S):
    """A sine as the trapezoidal rule integrates it: each step turns the phase by 2 atan(w h / 2)."""
    t = np.arange(0, stop + step / 2, step)
    turn = 2 * math.atan(math.pi * freq * step)
    return t, 0.8 * np.sin(turn * np.arange(t.size) + 0.3)


def write_wave(path, freq):
    t, v = trapezoidal_wave(freq)
    np.savetxt(path, np.column_stack([t, v]), header="time v(outp)-v(outn)", comments="")


def band_plan(step=0.007, span=2.6, top=3.45e9):
    """Frequencies of a plan whose bands step by a fixed share and span a number of steps."""
    vmid = top * (1 - step) ** np.arange(post.BANDS)
    half = span / 2 * step * vmid
    return np.column_stack([vmid - half, vmid, vmid + half])


def write_plan(folder, table, kvco=70e6, bands=None, vmid_bands=range(post.BANDS)):
    for band in range(post.BANDS):
        for column, end in ((0, "lo"), (2, "hi")):
            write_wave(folder / f"vco_{band}_{end}.data", table[band, column])
    for band in vmid_bands:
        write_wave(folder / f"vco_{band}_mid.data", table[band, 1])
    nearest = int(np.argmin(np.abs(table[:, 1] - post.TARGET_HZ)))
    for band in bands if bands is not None else {nearest, min(nearest + 1, post.BANDS - 1)}:
        for end, sign in (("m", -1), ("p", 1)):
            write_wave(folder / f"vco_kvco_{band}_{end}.data", table[band, 1] + sign * kvco * post.KVCO_STEP_V)


def test_trapezoidal_error_is_removed():
    print("vco post: frequency of a trapezoidal sine at 50 steps a cycle")
    t, v = trapezoidal_wave(3.2e9)
    settled = t >= post.SETTLE_S
    assert post.oscillation_frequency(t[settled], v[settled]) == pytest.approx(3.2e9, rel=1e-4)
    # Uncorrected, the same wave reads about 0.13 % low
    turn = 2 * math.atan(math.pi * 3.2e9 * STEP_S)
    assert turn / (2 * math.pi * STEP_S) < 3.2e9 * (1 - 1e-3)


def test_figures_of_a_known_band_plan(tmp_path):
    print("vco post: band plan of 0.7 % steps, each band 2.6 steps wide")
    table = band_plan()
    write_plan(tmp_path, table)
    figures = post.vco(tmp_path)
    assert figures["fmin_ghz"] == pytest.approx(table[-1, 0] / 1e9, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(table[0, 2] / 1e9, rel=1e-4)
    assert figures["fmin_margin_pct"] == pytest.approx(100 * (3.12 - table[-1, 0] / 1e9) / 3.12, abs=0.01)
    assert figures["fmax_margin_pct"] == pytest.approx(100 * (table[0, 2] / 1e9 - 3.28) / 3.28, abs=0.01)
    nearest = int(np.argmin(np.abs(table[:, 1] - 3.2e9)))
    assert figures["lock_band"] == nearest
    assert figures["band_step_pct"] == pytest.approx(0.7, rel=0.01)
    # A fixed share of the frequency is a little less than the same share of the band above
    assert figures["reach_low_steps"] == pytest.approx(1.3, rel=0.01)
    assert figures["reach_high_steps"] == pytest.approx(1.3, rel=0.01)
    assert figures["kvco_mhz_per_v"] == pytest.approx(70.0, rel=0.01)
    assert figures["overlap_pct"] > 30


def test_vmid_runs_near_the_target_suffice(tmp_path):
    print("vco post: vmid runs only on the bands that hold 3.2 GHz and three either side")
    table = band_plan()
    nearest = int(np.argmin(np.abs(table[:, 1] - 3.2e9)))
    write_plan(tmp_path, table, vmid_bands=range(nearest - 4, nearest + 5))
    figures = post.vco(tmp_path)
    assert figures["lock_band"] == nearest
    assert figures["reach_low_steps"] == pytest.approx(1.3, rel=0.01)


def test_refuses_vmid_runs_that_stop_at_the_nearest_band(tmp_path):
    print("vco post: vmid runs end at the band nearest 3.2 GHz")
    table = band_plan()
    nearest = int(np.argmin(np.abs(table[:, 1] - 3.2e9)))
    write_plan(tmp_path, table, vmid_bands=range(nearest - 4, nearest + 1))
    with pytest.raises(MeasureError):
        post.vco(tmp_path)


def test_margins_change_sign_when_an_edge_fails(tmp_path):
    print("vco post: a plan shifted 6 % down misses the high edge")
    table = band_plan() * 0.94
    write_plan(tmp_path, table)
    figures = post.vco(tmp_path)
    assert figures["fmax_margin_pct"] < 0 < figures["fmin_margin_pct"]
    print("vco post: a plan shifted 15 % up misses the low edge")
    table = band_plan() * 1.15
    write_plan(tmp_path, table)
    figures = post.vco(tmp_path)
    assert figures["fmin_margin_pct"] < 0 < figures["fmax_margin_pct"]


@pytest.mark.parametrize("offset", [-1, 1])
def test_reach_takes_the_weakest_holding_band(tmp_path, offset):
    print(f"vco post: band {offset:+d} from the lock band tunes less on its low side, then on its high side")
    table = band_plan()
    nearest = int(np.argmin(np.abs(table[:, 1] - 3.2e9)))
    weak = nearest + offset
    step = 0.007 * table[weak, 1]
    table[weak, 0] = table[weak, 1] - 1.0 * step
    low, high, _, _ = post.reach(table)
    assert low == pytest.approx(1.0, rel=0.02)
    assert high == pytest.approx(1.3, rel=0.02)
    table = band_plan()
    table[weak, 2] = table[weak, 1] + 0.9 * step
    low, high, _, _ = post.reach(table)
    assert low == pytest.approx(1.3, rel=0.02)
    assert high == pytest.approx(0.9, rel=0.02)


def test_reach_ignores_a_band_far_from_the_target():
    print("vco post: a weak band far from 3.2 GHz does not set the reach")
    table = band_plan()
    table[0, 0] = table[0, 1] - 0.2 * 0.007 * table[0, 1]
    low, _, _, _ = post.reach(table)
    assert low == pytest.approx(1.3, rel=0.02)


def test_refuses_bands_out_of_order():
    print("vco post: two bands swapped at vmid")
    table = band_plan()
    table[[10, 11]] = table[[11, 10]]
    with pytest.raises(MeasureError):
        post.reach(table)


def test_refuses_a_missing_band(tmp_path):
    print("vco post: band 12 at vmid is missing")
    write_plan(tmp_path, band_plan())
    (tmp_path / "vco_12_mid.data").unlink()
    with pytest.raises(MeasureError):
        post.vco(tmp_path)


def test_refuses_a_missing_tuning_gain_run(tmp_path):
    print("vco post: the tuning-gain runs are on bands away from the lock band")
    write_plan(tmp_path, band_plan(), bands=(3, 4))
    with pytest.raises(MeasureError):
        post.vco(tmp_path)


def test_refuses_a_garbled_wave(tmp_path):
    print("vco post: a wave with a value that is not a number")
    write_plan(tmp_path, band_plan())
    path = tmp_path / "vco_20_hi.data"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.vco(tmp_path)


def test_refuses_a_band_that_stops(tmp_path):
    print("vco post: a band whose oscillation dies after the kick")
    write_plan(tmp_path, band_plan())
    t, v = trapezoidal_wave(3.0e9)
    v[t > 1.2e-9] = 1e-3
    np.savetxt(tmp_path / "vco_25_lo.data", np.column_stack([t, v]), header="time v(outp)-v(outn)", comments="")
    with pytest.raises(MeasureError):
        post.vco(tmp_path)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("vco post: main prints name = value lines")
    write_plan(tmp_path, band_plan())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vco"]) == 0
    printed = capsys.readouterr().out
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "fmin_margin_pct", "fmax_margin_pct", "reach_low_steps",
                 "reach_high_steps", "band_step_mhz", "kvco_mhz_per_v"):
        assert f"{name} = " in printed
