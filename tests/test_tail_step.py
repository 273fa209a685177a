"""Tail-code step measurements."""

import re
from pathlib import Path

import numpy as np
import pytest

from dratank import bench, measure
from dratank.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FREQ = 3.2e9


def tank(t, amplitude):
    return amplitude * np.sin(2 * np.pi * FREQ * t)


def clock(t, period, stop=None):
    """Clock of the period with steep edges from 0 to 1.8 V, held low from stop on."""
    wave = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * t / period)))
    if stop is not None:
        wave[t >= stop] = 0.0
    return wave


def test_cycle_swings_follow_an_amplitude_step():
    t = np.arange(0, 20e-9, 2e-12)
    v = tank(t, np.where(t < 10e-9, 0.5, 1.0))
    starts, amplitudes = measure.cycle_swings(t, v)
    assert np.allclose(amplitudes[starts < 9.5e-9], 0.5, rtol=0.01)
    assert np.allclose(amplitudes[starts > 10e-9], 1.0, rtol=0.01)
    assert starts.size == pytest.approx(20e-9 * FREQ, abs=2)


@pytest.mark.parametrize("before, after", [(1.0, 1.1), (1.1, 1.0)])
def test_code_step_takes_the_smaller_settled_swing(before, after):
    starts = np.arange(0, 40e-9, 0.3125e-9)
    amplitudes = np.where(starts < 20e-9, before, after)
    amplitudes[(starts >= 20e-9) & (starts < 21e-9)] = 0.85
    edges = np.arange(0, 41e-9, 10e-9)
    share, change = measure.code_step(starts, amplitudes, edges, 20e-9, 40e-9, 8e-9)
    assert share == pytest.approx(0.85)
    assert change == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_code_step_reads_a_period_change_of_either_sign(shift):
    starts = np.arange(0, 60e-9, 0.3125e-9)
    amplitudes = np.ones_like(starts)
    edges = np.concatenate([np.arange(0, 21e-9, 10e-9), 20e-9 + np.arange(1, 5) * (10e-9 + shift)])
    share, change = measure.code_step(starts, amplitudes, edges, 25e-9, 45e-9, 8e-9)
    assert share == pytest.approx(1.0)
    assert change == pytest.approx(5e-12, rel=1e-6)


def test_code_step_without_a_period_before_the_step_fails():
    starts = np.arange(0, 40e-9, 0.3125e-9)
    with pytest.raises(MeasureError):
        measure.code_step(starts, np.ones_like(starts), np.array([30e-9, 40e-9]), 20e-9, 40e-9, 8e-9)


def test_code_step_counts_a_stopped_divider_as_a_long_period():
    starts = np.arange(0, 60e-9, 0.3125e-9)
    edges = np.arange(0, 21e-9, 10e-9)
    share, change = measure.code_step(starts, np.ones_like(starts), edges, 25e-9, 45e-9, 8e-9)
    assert change == pytest.approx(15e-9)


def test_missing_edges_counts_gaps_and_a_stopped_clock():
    edges = np.arange(0, 100e-9, 10e-9)
    assert measure.missing_edges(edges, 10e-9, 95e-9) == 0
    assert measure.missing_edges(np.delete(edges, 4), 10e-9, 95e-9) == 1
    assert measure.missing_edges(np.delete(edges, [4, 5]), 10e-9, 95e-9) == 2
    assert measure.missing_edges(edges[:6], 10e-9, 95e-9) == 4


@pytest.mark.parametrize("edges", [np.array([0, 20e-9, 10e-9]), np.array([5e-9])])
def test_missing_edges_of_garbled_clock_fails(edges):
    with pytest.raises(MeasureError):
        measure.missing_edges(edges, 10e-9, 30e-9)


def test_cycle_swings_of_garbled_wave_fails():
    t = np.arange(0, 5e-9, 2e-12)
    v = tank(t, 1.0)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.cycle_swings(t, v)
    with pytest.raises(MeasureError):
        measure.cycle_swings(t, np.ones_like(t))


def steps(dip_step=None, stop=None):
    t = np.arange(0, bench.TAIL_STEP_T0_S + 2 * bench.TAIL_STEP_SEG_S, 4e-12)
    amplitude = np.ones_like(t)
    if dip_step is not None:
        step = bench.TAIL_STEP_T0_S + dip_step * bench.TAIL_STEP_SEG_S
        amplitude[(t >= step) & (t < step + 2e-9)] = 0.5
    return t, tank(t, amplitude), clock(t, 32 / FREQ, stop)


def test_step_figures_of_clean_steps():
    share, change, missing = bench.step_figures(*steps(), 1.8, (23, 24))
    assert share == pytest.approx(1, abs=0.01)
    assert change < 1e-12
    assert missing == 0


@pytest.mark.parametrize("dip_step", [0, 1])
def test_step_figures_find_a_dip_after_either_step(dip_step):
    share, _, _ = bench.step_figures(*steps(dip_step=dip_step), 1.8, (23, 24))
    assert share == pytest.approx(0.5, abs=0.02)


def test_step_figures_find_a_stopped_divider():
    _, change, missing = bench.step_figures(*steps(stop=50e-9), 1.8, (31, 32))
    assert missing >= 1
    assert change > 5e-9


def test_deck_defaults_match_the_bench():
    deck = (ROOT / "benches" / "tail_step.sp").read_text()
    lines = [line for line in deck.splitlines() if line.startswith(".param")]
    params = dict(re.findall(r"\b(c0|c1|t0|seg)=(\S+)", "\n".join(lines)))
    assert int(params["c1"]) == int(params["c0"]) + 1
    assert float(params["t0"].rstrip("n")) * 1e-9 == pytest.approx(bench.TAIL_STEP_T0_S)
    assert float(params["seg"].rstrip("n")) * 1e-9 == pytest.approx(bench.TAIL_STEP_SEG_S)


@pytest.mark.parametrize("size", [0.1, -0.1])
def test_step_time_constant_of_an_exponential(size):
    starts = np.arange(0, 45e-9, 0.3125e-9)
    tau = 3e-9
    amplitudes = np.where(starts < 25e-9, 1.0, 1.0 + size * (1 - np.exp(-(starts - 25e-9) / tau)))
    found = measure.step_time_constant(starts, amplitudes, 25e-9, 45e-9, 8e-9)
    assert found == pytest.approx(tau, abs=0.35e-9)


def test_step_time_constant_needs_a_step_that_settles():
    starts = np.arange(0, 45e-9, 0.3125e-9)
    with pytest.raises(MeasureError):
        measure.step_time_constant(starts, np.ones_like(starts), 25e-9, 45e-9, 8e-9)
    ramp = np.where(starts < 25e-9, 1.0, 1.0 + 0.01 * (starts - 25e-9) / 1e-9)
    with pytest.raises(MeasureError):
        measure.step_time_constant(starts, ramp, 25e-9, 45e-9, 8e-9)
