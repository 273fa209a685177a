"""Pump bench post script on files with known answers."""

import numpy as np
import pytest

from dratank import post
from dratank.measure import MeasureError

SKEW = np.arange(-90e-12, 91e-12, 15e-12)
UP_A = 260e-6
DOWN_A = 270e-6


def linear_charge(skew, balance):
    """Net charge of an ideal pump with its balance point at the given skew."""
    return UP_A * (skew - balance)


def write_case(folder, suffix, balance, skew=SKEW):
    rows = "".join(f"{s:.6e} {q:.6e}\n" for s, q in zip(skew, linear_charge(skew, balance)))
    (folder / f"pump_charge_{suffix}.data").write_text("skew_s charge_c\n" + rows)


def write_cases(folder, mid, low, high):
    for suffix, balance in (("mid", mid), ("low", low), ("high", high)):
        write_case(folder, suffix, balance)


def test_each_case_and_the_worst_with_its_sign(tmp_path):
    write_cases(tmp_path, -3e-12, 12e-12, -20e-12)
    figures = post.pump(tmp_path)
    assert figures["static_phase_error_vmid_ps"] == pytest.approx(-3.0, abs=0.01)
    assert figures["static_phase_error_window_low_ps"] == pytest.approx(12.0, abs=0.01)
    assert figures["static_phase_error_window_high_ps"] == pytest.approx(-20.0, abs=0.01)
    assert figures["static_phase_error_ps"] == pytest.approx(-20.0, abs=0.01)


def test_the_worst_in_the_other_order(tmp_path):
    write_cases(tmp_path, 3e-12, -20e-12, 12e-12)
    assert post.pump(tmp_path)["static_phase_error_ps"] == pytest.approx(-20.0, abs=0.01)
    write_cases(tmp_path, 25e-12, -20e-12, 12e-12)
    assert post.pump(tmp_path)["static_phase_error_ps"] == pytest.approx(25.0, abs=0.01)


def test_charge_gain_of_an_ideal_pump_is_whole(tmp_path):
    write_cases(tmp_path, 4e-12, 0.0, 0.0)
    figures = post.pump(tmp_path)
    assert figures["charge_gain_low_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["charge_gain_high_pct"] == pytest.approx(100.0, abs=0.1)


def test_charge_gain_finds_a_dead_zone_on_its_own_side():
    dead = 5e-12
    charge = np.where(SKEW > dead, UP_A * (SKEW - dead), np.where(SKEW < 0, DOWN_A * SKEW, 0.0))
    high = post.charge_gain(SKEW, charge, 0.0, 15e-12)
    low = post.charge_gain(SKEW, charge, 0.0, -15e-12)
    expected = 100 * (10 / 15) / (85 / 90)
    assert high == pytest.approx(expected, abs=0.1)
    assert low == pytest.approx(100.0, abs=0.1)
    # The same zone on the down side moves to the low figure
    flipped = -charge[::-1] * DOWN_A / UP_A
    assert post.charge_gain(SKEW, flipped, 0.0, -15e-12) == pytest.approx(expected, abs=0.1)
    assert post.charge_gain(SKEW, flipped, 0.0, 15e-12) == pytest.approx(100.0, abs=0.1)


def test_charge_gain_needs_room_past_the_balance_point():
    with pytest.raises(MeasureError):
        post.charge_gain(SKEW, linear_charge(SKEW, 70e-12), 70e-12, 15e-12)


def test_a_missing_case_fails(tmp_path):
    write_cases(tmp_path, 0.0, 5e-12, 5e-12)
    (tmp_path / "pump_charge_high.data").unlink()
    with pytest.raises(MeasureError):
        post.pump(tmp_path)


def test_a_garbled_case_fails(tmp_path):
    write_cases(tmp_path, 0.0, 5e-12, 5e-12)
    (tmp_path / "pump_charge_low.data").write_text("skew_s charge_c\n1e-12 nan\n2e-12 1e-15\n")
    with pytest.raises(MeasureError):
        post.pump(tmp_path)


def test_a_sweep_that_misses_the_balance_point_fails(tmp_path):
    write_cases(tmp_path, 0.0, 5e-12, 5e-12)
    write_case(tmp_path, "mid", 120e-12)
    with pytest.raises(MeasureError):
        post.pump(tmp_path)


def test_main_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pump"]) == 1
    assert "Error" in capsys.readouterr().out
