"""Tail sweep summary on tables with a known K_TAIL null and trim code."""

import numpy as np
import pytest

from dratank import sweep
from dratank.measure import MeasureError


def write_table(path, null_ma, dead_codes=4, swing_per_ma=0.25):
    code = np.arange(64)
    tail_ma = 0.5 + 0.15 * code
    freq_ghz = 3.2 - 0.002 * (tail_ma - null_ma) ** 2
    amplitude = swing_per_ma * tail_ma
    freq_ghz[:dead_codes] = 0
    rows = "".join(f"{c},{i:.4f},{f:.7f},{a:.4f}\n" for c, i, f, a in zip(code, tail_ma, freq_ghz, amplitude))
    path.write_text("code,tail_ma,freq_ghz,amplitude_v\n" + rows)


@pytest.mark.parametrize("null_ma, code", [(3.2, 18), (5.0, 30)])
def test_summary_finds_the_null(tmp_path, null_ma, code):
    print(f"sweep: parabola with its peak at {null_ma} mA")
    table = tmp_path / "tail_sweep_tt.csv"
    write_table(table, null_ma)
    sweep.summarise(table, "tt")
    text = (tmp_path / "tail_sweep_tt.txt").read_text()
    assert f"at code {code}," in text
    assert "frequency peak" in text
    assert "codes below 4 do not oscillate" in text
    assert (tmp_path / "tail_sweep_tt.png").stat().st_size > 1000


def test_summary_gives_the_trim_code_and_its_k_tail(tmp_path):
    print("sweep: peak at 3.2 mA, swing 0.2 V/mA, set point 0.80 V")
    table = tmp_path / "tail_sweep_tt.csv"
    write_table(table, 3.2, swing_per_ma=0.2)
    found = sweep.summarise(table, "tt")

    # Null at code 18, 3.2 mA, 0.64 V, where the slope of the parabola is zero
    assert found["null_code"] == 18
    assert found["null_ma"] == pytest.approx(3.2)
    assert found["null_v"] == pytest.approx(0.64)
    assert abs(found["null_k_tail"]) < 0.01
    assert found["spare_pct"] == pytest.approx(100 * 45 / 63)

    # Trim at code 24 (4.1 mA, 0.82 V), where df/dI = -4 (4.1 - 3.2) = -3.6 MHz/mA
    assert found["setpoint_v"] == pytest.approx(0.80)
    assert found["trim_code"] == 24
    assert found["trim_ma"] == pytest.approx(4.1)
    assert found["trim_v"] == pytest.approx(0.82)
    assert found["trim_k_tail"] == pytest.approx(-3.6, rel=0.02)
    text = (tmp_path / "tail_sweep_tt.txt").read_text()
    assert "| trim, first code reaching 0.80 V | 24 | 4.10 | 0.820 | -3.6 |" in text


def test_set_point_follows_the_detector_code():
    assert sweep.setpoint_swing(5) == pytest.approx(0.80)
    assert sweep.setpoint_swing(0) == pytest.approx(0.40)
    assert sweep.setpoint_swing(6) == pytest.approx(0.88)


def test_summary_says_when_no_code_reaches_the_set_point(tmp_path):
    table = tmp_path / "tail_sweep_ss.csv"
    write_table(table, 3.2, swing_per_ma=0.05)
    found = sweep.summarise(table, "ss")
    assert found["trim_code"] is None
    assert "No code reaches the trim's set point of 0.80 V" in (tmp_path / "tail_sweep_ss.txt").read_text()


def test_summary_says_when_there_is_no_interior_null(tmp_path):
    print("sweep: frequency that only falls with the tail current")
    table = tmp_path / "tail_sweep_ss.csv"
    codes = np.arange(64)
    tail_ma = 0.5 + 0.15 * codes
    freq_ghz = 3.3 - 0.01 * tail_ma - 0.001 * tail_ma ** 2
    freq_ghz[:7] = 0
    rows = "".join(f"{c},{i:.4f},{f:.7f},{0.2 * i:.4f}\n" for c, i, f in zip(codes, tail_ma, freq_ghz))
    table.write_text("code,tail_ma,freq_ghz,amplitude_v\n" + rows)
    found = sweep.summarise(table, "ss")
    assert found["null_kind"] == "no interior null, K_TAIL keeps one sign"
    assert found["null_code"] == 9
    assert found["null_k_tail"] < 0
    assert "no interior null" in (tmp_path / "tail_sweep_ss.txt").read_text()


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


@pytest.mark.parametrize("damage", ["word", "nan", "short", "gap", "dead"])
def test_summary_refuses_a_garbled_table(tmp_path, damage):
    print(f"sweep: table damaged by {damage}")
    table = tmp_path / "tail_sweep_tt.csv"
    write_table(table, 3.2)
    lines = table.read_text().splitlines()
    if damage == "word":
        lines[20] = "16,2.9,ringing,0.72"
    elif damage == "nan":
        lines[20] = "16,2.9,nan,0.72"
    elif damage == "short":
        lines = lines[:4]
    elif damage == "gap":
        del lines[30]
    else:
        lines = [lines[0]] + [f"{c},1.0,0,0.01" for c in range(64)]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        sweep.summarise(table, "tt")
