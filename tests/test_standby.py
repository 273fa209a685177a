"""Standby exit measures on synthetic signals."""

import numpy as np
import pytest

from dratank import standby
from dratank.measure import MeasureError

VDD = 1.8
TAU = 10e-9
ENABLE = 1e-9


def start_up(tau=TAU, stop=100e-9, freq=3.2e9, final=0.8):
    """Differential swing that rises as 1 - exp(-t / tau) from the enable."""
    t = np.arange(0, stop, 5e-12)
    grow = np.where(t > ENABLE, 1 - np.exp(-(t - ENABLE) / tau), 0.0)
    return t, final * grow * np.sin(2 * np.pi * freq * t + 0.2) + 1e-6 * np.sin(2 * np.pi * 7.7e9 * t)


def square(t, period, start, low=0.0, high=VDD):
    phase = np.mod(t - start, period) / period
    return np.where((t >= start) & (phase < 0.5), high, low)


def test_envelope_follows_a_known_amplitude():
    t = np.arange(0, 20e-9, 2e-12)
    middle, amplitude = standby.envelope(t, 0.6 * np.sin(2 * np.pi * 3.2e9 * t + 0.1))
    assert amplitude == pytest.approx(0.6, rel=2e-3)
    assert np.diff(middle) == pytest.approx(1 / 3.2e9, rel=1e-3)


def test_settle_time_of_an_exponential():
    times = np.linspace(0, 100e-9, 2001)
    values = 1 - np.exp(-times / TAU)
    assert standby.settle_time(times, values, 1.0) == pytest.approx(TAU * np.log(20), rel=1e-3)
    assert standby.settle_time(times, 1 - np.exp(-times / (2 * TAU)), 1.0) == pytest.approx(2 * TAU * np.log(20), rel=1e-3)


def test_settle_time_refuses_a_value_that_leaves_the_band_at_the_end():
    times = np.linspace(0, 10e-9, 101)
    values = np.ones_like(times)
    values[-1] = 1.2
    with pytest.raises(MeasureError):
        standby.settle_time(times, values, 1.0)
    with pytest.raises(MeasureError):
        standby.settle_time(times, values, 0.0)


def test_oscillator_settle_from_the_enable():
    t, diff = start_up()
    settle, final = standby.oscillator_settle(t, diff, ENABLE, 80e-9)
    assert final == pytest.approx(0.8, rel=2e-3)
    assert settle == pytest.approx(TAU * np.log(20), abs=0.3e-9)
    t, diff = start_up(tau=TAU / 2)
    assert standby.oscillator_settle(t, diff, ENABLE, 80e-9)[0] == pytest.approx(0.5 * TAU * np.log(20), abs=0.3e-9)


def test_oscillator_settle_extrapolates_a_slow_creep():
    t, diff = start_up(tau=2 * TAU)
    settle, final = standby.oscillator_settle(t, diff, ENABLE, 80e-9)
    assert final == pytest.approx(0.8, rel=5e-3)
    assert settle == pytest.approx(2 * TAU * np.log(20), abs=0.5e-9)


def test_oscillator_settle_after_an_overshoot():
    t = np.arange(0, 100e-9, 5e-12)
    # The swing jumps to 1.5 times its final value 2 ns after the enable and falls back with TAU
    grow = np.where(t > ENABLE + 2e-9, 1 + 0.5 * np.exp(-(t - ENABLE - 2e-9) / TAU), 0.0)
    diff = 0.8 * grow * np.sin(2 * np.pi * 3.2e9 * t + 0.2)
    settle, final = standby.oscillator_settle(t, diff, ENABLE, 80e-9)
    assert final == pytest.approx(0.8, rel=2e-3)
    assert settle == pytest.approx(2e-9 + TAU * np.log(0.5 / 0.05), abs=0.5e-9)


def test_oscillator_settle_refuses_a_release_before_the_settling():
    t, diff = start_up()
    with pytest.raises(MeasureError):
        standby.oscillator_settle(t, diff, ENABLE, 30e-9)
    with pytest.raises(MeasureError):
        standby.oscillator_settle(t, np.zeros_like(t), ENABLE, 80e-9)


def test_full_swing_needs_both_rails_and_the_final_period():
    t = np.arange(0, 60e-9, 5e-12)
    # a free-running divider at twice the frequency, then a small swing, then the real clock
    fast = square(t, 0.3125e-9, 2e-9) * (t < 15e-9)
    small = square(t, 0.625e-9, 15e-9, low=0.6, high=1.2) * (t >= 15e-9) * (t < 25e-9)
    full = square(t, 0.625e-9, 25e-9)
    woken = standby.full_swing_time(t, fast + small + full, VDD)
    assert woken == pytest.approx(25e-9, abs=20e-12)


def test_full_swing_refuses_a_record_that_ends_short_of_the_rails():
    t = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(MeasureError):
        standby.full_swing_time(t, square(t, 0.625e-9, 1e-9, low=0.5, high=1.3), VDD)
    with pytest.raises(MeasureError):
        standby.full_swing_time(t, np.zeros_like(t), VDD)


def test_cycle_charges_of_known_pulses():
    t = np.arange(0, 50e-9, 1e-12)
    edges = np.arange(5e-9, 50e-9, 10e-9)
    # up pulses of 1, 0.8, 0.6, 0.4 and 0.2 ns after the edges, each with a small down spike later on
    current = np.zeros_like(t)
    for k, edge in enumerate(edges):
        current[(t >= edge) & (t < edge + (1 - 0.2 * k) * 1e-9)] = 500e-6
        current[(t >= edge + 3e-9) & (t < edge + 3.1e-9)] = -100e-6
    charges = standby.cycle_charges(t, current, edges)
    assert charges == pytest.approx(np.array([0.5, 0.4, 0.3, 0.2]) * 1e-12 - 10e-15, rel=1e-2)


def test_cycle_charges_refuse_edges_outside_the_record():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        standby.cycle_charges(t, np.zeros_like(t), [0.5e-9, 10.5e-9])
    with pytest.raises(MeasureError):
        standby.cycle_charges(t, np.zeros_like(t), [10e-9, 5e-9])


def test_pump_wake_and_first_charge():
    edges = 5e-9 + 10e-9 * np.arange(6)
    charges = np.array([0.25, 0.9, 0.97, 1.0, 1.0, 1.0]) * 0.5e-12
    wake, first = standby.pump_wake(edges, charges, 0.2e-9)
    assert wake == pytest.approx(edges[2] - 0.2e-9)
    assert first == pytest.approx(25.0)
    assert standby.pump_wake(edges, np.full(6, -0.5e-12), 0.2e-9) == pytest.approx((4.8e-9, 100.0))


def test_pump_wake_refuses_short_or_unsteady_records():
    edges = 5e-9 + 10e-9 * np.arange(6)
    with pytest.raises(MeasureError):
        standby.pump_wake(edges[:3], np.ones(3), 0.0)
    with pytest.raises(MeasureError):
        standby.pump_wake(edges, np.array([1, 1, 1, 1, 0.9, 1.0]), 0.0)
    with pytest.raises(MeasureError):
        standby.pump_wake(edges, np.ones(6), 6e-9)


def test_deck_figures_are_read_once_each():
    log = "sync_wait_ns = 0.41\ndivider_first_edge_ns = 4.6e-01\n"
    assert standby.deck_figures(log) == {"sync_wait_ns": 0.41, "divider_first_edge_ns": 0.46}
    with pytest.raises(MeasureError):
        standby.deck_figures("sync_wait_ns = 0.41\n")
    with pytest.raises(MeasureError):
        standby.deck_figures(log + log)


def test_figures_of_a_synthetic_exit(tmp_path):
    t, diff = start_up(stop=160e-9)
    release = 145e-9
    en_vco = square(t, 1.0, ENABLE)
    clk_out = square(t, 1 / 3.2e9, 20e-9)
    divclk = square(t, 2 / 3.2e9, 21e-9)
    rstb = square(t, 1.0, release)
    en_pump = square(t, 1.0, 5.2e-9)
    ref_pump = square(t, 10e-9, 10e-9)
    i_pump = np.zeros_like(t)
    for k, edge in enumerate(np.arange(10e-9, 160e-9, 10e-9)):
        i_pump[(t >= edge) & (t < edge + 1e-9)] = 500e-6 * (0.5 if k == 0 else 1.0)
    columns = [t, diff, en_vco, clk_out, divclk, rstb, ref_pump, en_pump, i_pump]
    header = " ".join(("time",) + standby.COLUMNS)
    np.savetxt(tmp_path / standby.DATA, np.column_stack(columns), header=header, comments="")
    found = standby.waveform_figures(tmp_path, VDD)
    assert found["osc_settle_ns"] == pytest.approx(1e9 * TAU * np.log(20), abs=0.3)
    assert found["converter_wake_ns"] == pytest.approx(20.0, abs=0.05)
    assert found["pump_wake_ns"] == pytest.approx(14.8, abs=0.05)
    assert found["pump_first_charge_pct"] == pytest.approx(50.0, abs=0.5)


def test_figures_fail_without_the_waveforms(tmp_path):
    with pytest.raises(MeasureError):
        standby.waveform_figures(tmp_path, VDD)
    (tmp_path / standby.DATA).write_text("time diff\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError):
        standby.waveform_figures(tmp_path, VDD)


def test_post_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert standby.main([]) == 1
    assert "Error" in capsys.readouterr().out
