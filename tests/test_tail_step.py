"""Tail-code step measurements."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dratank import bench, measure
from dratank.decks import printed_figures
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


KICK = {"ibias_rise_mv": 12.0, "ibias_fall_mv": 3.0, "tail_settled_ua": 3600.0, "tail_change_ua": 150.0,
        "tail_dip_ua": 20.0, "tail_rise_ua": 800.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kick_takes_the_largest_of_the_runs(order):
    print("worst_kick: the largest bias excursion either way, dip and rise, whichever run comes first")
    other = KICK | {"ibias_rise_mv": 2.0, "ibias_fall_mv": 5.0, "tail_dip_ua": 40.0, "tail_rise_ua": 40.0}
    worst = bench.worst_kick([KICK, other][::order])
    assert worst == {"ibias_kick_max_mv": 12.0, "tail_dip_max_ua": 40.0, "tail_rise_max_ua": 800.0}
    falling = KICK | {"ibias_rise_mv": 1.0, "ibias_fall_mv": 7.0}
    assert bench.worst_kick([falling, other][::order])["ibias_kick_max_mv"] == 7.0


def test_worst_kick_refuses_a_missing_figure_or_no_runs():
    print("worst_kick: a run without a kick figure, or no run at all, fails")
    with pytest.raises(bench.BenchError):
        bench.worst_kick([KICK, {name: value for name, value in KICK.items() if name != "tail_dip_ua"}])
    with pytest.raises(bench.BenchError):
        bench.worst_kick([])


def kick_deck(tail_rise, tail_dip, ibias_rise, ibias_fall):
    """The deck's kick measures on made-up waves with known kicks, steps at 25 and 45 ns as in tail_step.sp."""
    deck = (ROOT / "benches" / "tail_step.sp").read_text()
    measures = deck[deck.index("* bias-line kick"):deck.index(".endc")]
    t0, seg, up = 25e-9, 20e-9, 150e-6
    tail = [(0, 3.6e-3), (t0, 3.6e-3), (t0 + 0.1e-9, 3.6e-3 + up + tail_rise), (t0 + 3e-9, 3.6e-3 + up + tail_rise),
            (t0 + 3.1e-9, 3.6e-3 + up), (t0 + seg, 3.6e-3 + up), (t0 + seg + 0.1e-9, 3.6e-3 - tail_dip),
            (t0 + seg + 3e-9, 3.6e-3 - tail_dip), (t0 + seg + 3.1e-9, 3.6e-3)]
    ibias = [(0, 0.85), (t0, 0.85), (t0 + 0.2e-9, 0.85 + ibias_rise), (t0 + 1e-9, 0.85), (t0 + seg, 0.85),
             (t0 + seg + 0.2e-9, 0.85 - ibias_fall), (t0 + seg + 1e-9, 0.85)]
    pwl = lambda points: " ".join(f"{t:.4g} {v:.6g}" for t, v in points)
    return f"""* kick measures on known waves
.csparam tstop=65n
.csparam t0=25n
.csparam seg=20n
.csparam tsettle=15n
vdd vdd 0 1.8
vtail_sense vdd ct 0
itail ct 0 pwl({pwl(tail)})
iripple ct 0 sin(0 1m 6.4g)
voutp outp 0 sin(0.9 0.35 3.2g)
voutn outn 0 sin(0.9 -0.35 3.2g)
vibias ibias_vco 0 pwl({pwl(ibias)})
.control
set num_threads=1
tran 2p 65n 0 2p
let swing = v(outp) - v(outn)
{measures}.endc
.end
"""


@pytest.mark.parametrize("kicks", [(500e-6, 300e-6, 10e-3, 4e-3), (100e-6, 600e-6, 2e-3, 8e-3)])
def test_kick_measures_of_the_deck_read_known_kicks(tmp_path, kicks):
    print("tail_step.sp: the kick measures find a known tail rise and dip and a known bias rise and fall")
    tail_rise, tail_dip, ibias_rise, ibias_fall = kicks
    (tmp_path / "kick.sp").write_text(kick_deck(*kicks))
    done = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    found = printed_figures(done.stdout, bench.KICK_FIGURES)
    assert found["tail_settled_ua"] == pytest.approx(3600, abs=10)
    assert found["tail_change_ua"] == pytest.approx(150, abs=10)
    assert found["tail_rise_ua"] == pytest.approx(tail_rise * 1e6, abs=15)
    assert found["tail_dip_ua"] == pytest.approx(tail_dip * 1e6, abs=15)
    assert found["ibias_rise_mv"] == pytest.approx(ibias_rise * 1e3, abs=0.1)
    assert found["ibias_fall_mv"] == pytest.approx(ibias_fall * 1e3, abs=0.1)


def test_deck_prints_every_kick_figure():
    print("tail_step.sp: every kick figure that the bench reads is echoed once")
    deck = (ROOT / "benches" / "tail_step.sp").read_text()
    for name in bench.KICK_FIGURES:
        assert deck.count(f"echo {name} = $&{name}") == 1
