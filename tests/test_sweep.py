"""Tail sweep summary on a table with a known K_TAIL null."""

import numpy as np
import pytest

from dratank import sweep


def write_table(path, null_ma, dead_codes=4):
    code = np.arange(64)
    tail_ma = 0.5 + 0.15 * code
    freq_ghz = 3.2 - 0.002 * (tail_ma - null_ma) ** 2
    amplitude = 0.25 * tail_ma
    freq_ghz[:dead_codes] = 0
    rows = "".join(f"{c},{i:.4f},{f:.6f},{a:.4f}\n" for c, i, f, a in zip(code, tail_ma, freq_ghz, amplitude))
    path.write_text("code,tail_ma,freq_ghz,amplitude_v\n" + rows)


@pytest.mark.parametrize("null_ma, code", [(3.2, 18), (5.0, 30)])
def test_summary_finds_the_null(tmp_path, null_ma, code):
    table = tmp_path / "tail_sweep_tt.csv"
    write_table(table, null_ma)
    sweep.summarise(table, "tt")
    text = (tmp_path / "tail_sweep_tt.txt").read_text()
    assert f"at code {code}," in text
    assert "codes below 4 do not oscillate" in text
    assert (tmp_path / "tail_sweep_tt.png").stat().st_size > 1000


@pytest.mark.parametrize("peak_ma, dip_ma, code", [(4.4, 2.3, 26), (2.3, 4.4, 12)])
def test_summary_takes_the_peak_of_largest_swing(tmp_path, peak_ma, dip_ma, code):
    print(f"sweep: frequency peak at {peak_ma} mA and dip at {dip_ma} mA")
    table = tmp_path / "tail_sweep_tt.csv"
    codes = np.arange(64)
    tail_ma = 0.5 + 0.15 * codes
    # A cubic whose K_TAIL is a parabola through both nulls, positive between them when the peak lies higher
    sign = -1 if peak_ma > dip_ma else 1
    freq_ghz = 3.13 + 1e-3 * sign * (tail_ma ** 3 / 3 - (peak_ma + dip_ma) * tail_ma ** 2 / 2 + peak_ma * dip_ma * tail_ma)
    freq_ghz[:4] = 0
    rows = "".join(f"{c},{i:.4f},{f:.7f},{0.2 * i:.4f}\n" for c, i, f in zip(codes, tail_ma, freq_ghz))
    table.write_text("code,tail_ma,freq_ghz,amplitude_v\n" + rows)
    sweep.summarise(table, "tt")
    assert f"at code {code}," in (tmp_path / "tail_sweep_tt.txt").read_text()


def test_summary_refuses_a_missing_table(tmp_path):
    with pytest.raises(OSError):
        sweep.summarise(tmp_path / "absent.csv", "tt")
