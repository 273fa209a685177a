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
    # The 5 ps record is read as the trapezoidal rule's points, which would have run it slow by 0.084 %
    true = 3.2
    for _ in range(6):
        x = 2 * np.pi * true * 1e9 * 5e-12
        true = 3.2 * x / (2 * np.arctan(x / 2))
    assert found["standby_settled_ghz"] == pytest.approx(true, rel=1e-6)
    assert found["standby_frequency_offset_pct"] == pytest.approx(0.0, abs=1e-4)
    assert found["standby_release_offset_pct"] == pytest.approx(0.0, abs=1e-4)
    # The far-temperature exit of the model bench takes the same figures from its folder
    from dratank import bench
    far = bench.standby_wake(tmp_path, VDD)
    for name in ("osc_settle_ns", "standby_frequency_offset_pct", "standby_release_offset_pct", "standby_settled_ghz"):
        assert far[name] == pytest.approx(found[name])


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


# Frequency after the exit: a sine whose phase follows a known frequency law
F0 = 3.2e9
RELEASE = 145e-9


def chirp(phase_cycles, stop=RELEASE + 5e-9, step=5e-12, amplitude=0.8):
    """Differential tank voltage whose phase in cycles is phase_cycles(t)."""
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * phase_cycles(t) + 0.3)


def stepped(share, at):
    """Frequency F0 until at, then F0 (1 + share)."""
    return lambda t: F0 * t + F0 * share * np.maximum(t - at, 0.0)


def decaying(share, tau, start=ENABLE):
    """Frequency F0 (1 + share exp(-(t - start) / tau)) from start."""
    return lambda t: F0 * t + F0 * share * tau * (1 - np.exp(-np.maximum(t - start, 0.0) / tau))


def mean_of_decay(share, tau, a, b, start=ENABLE):
    """Mean frequency of decaying(share, tau) over [a, b]."""
    phase = decaying(share, tau, start)
    return (phase(b) - phase(a)) / (b - a)


def test_window_frequencies_of_a_steady_sine():
    t, diff = chirp(lambda t: F0 * t)
    edges = standby._rising_edges(t, diff)
    first, last, hertz = standby.window_frequencies(edges, 20e-9, 140e-9, 4e-9)
    assert hertz == pytest.approx(F0, rel=1e-7)
    assert np.diff(first) == pytest.approx(np.full(first.size - 1, 13 / F0), rel=1e-6)
    assert last[-1] <= 140e-9
    assert standby.settled_frequency(edges, RELEASE) == pytest.approx(F0, rel=1e-7)


@pytest.mark.parametrize("share", [2e-3, -2e-3])
def test_offsets_of_a_step_either_way(share):
    """A step of share at 60 ns: every window before it is off by 1 / (1 + share) - 1, those after by nothing."""
    t, diff = chirp(stepped(share, 60e-9))
    found = standby.frequency_offsets(t, diff, ENABLE, 20e-9, RELEASE)
    assert found["settled"] == pytest.approx(F0 * (1 + share), rel=1e-7)
    assert found["largest"] == pytest.approx(1 / (1 + share) - 1, rel=1e-4)
    assert found["largest_at"] < 60e-9 - ENABLE
    assert found["exit"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("share", [3e-3, -3e-3])
def test_offsets_of_a_decay_either_way(share):
    """A frequency that decays from share off: the first window is the worst, and the exit's window is off by the known mean."""
    tau = 15e-9
    t, diff = chirp(decaying(share, tau))
    settle = 20e-9
    found = standby.frequency_offsets(t, diff, ENABLE, settle, RELEASE)
    edges = standby._rising_edges(t, diff)
    settled, a, b = standby.mean_frequency(edges, RELEASE - standby.SETTLED_SPAN_S, RELEASE)
    assert settled == pytest.approx(mean_of_decay(share, tau, a, b), rel=1e-7)
    assert found["settled"] == pytest.approx(settled, rel=1e-9)
    first = edges[edges >= settle][:14]
    assert found["largest"] == pytest.approx(mean_of_decay(share, tau, first[0], first[-1]) / settled - 1, rel=1e-3)
    assert np.sign(found["largest"]) == np.sign(share)
    assert found["largest_at"] == pytest.approx(0.5 * (first[0] + first[-1]) - ENABLE, abs=1e-12)
    at_exit = edges[edges >= ENABLE + standby.EXIT_RELEASE_S][:14]
    assert found["exit"] == pytest.approx(mean_of_decay(share, tau, at_exit[0], at_exit[-1]) / settled - 1, abs=5e-7)
    figures = standby.offset_figures(t, diff, ENABLE, settle, RELEASE, trapezoidal=False)
    assert figures["standby_frequency_offset_pct"] == pytest.approx(100 * abs(found["largest"]))
    assert figures["standby_release_offset_pct"] == pytest.approx(100 * abs(found["exit"]))
    assert figures["standby_settled_ghz"] == pytest.approx(settled * 1e-9)


def test_offsets_take_the_worst_of_both_signs():
    """A frequency that starts low and overshoots: the overshoot's larger magnitude is the figure, with its sign."""
    tau = 10e-9
    down, up = decaying(-1e-3, tau), decaying(2e-3, 2 * tau, 40e-9)
    t, diff = chirp(lambda t: down(t) + up(t) - F0 * t)
    found = standby.frequency_offsets(t, diff, ENABLE, 10e-9, RELEASE)
    assert found["largest"] > 1.5e-3
    assert 40e-9 < found["largest_at"] + ENABLE < 46e-9


def test_settled_frequency_refuses_a_drifting_or_short_record():
    t, diff = chirp(decaying(2e-2, 60e-9))
    edges = standby._rising_edges(t, diff)
    with pytest.raises(MeasureError):
        standby.settled_frequency(edges, RELEASE)
    t, diff = chirp(lambda t: F0 * t)
    edges = standby._rising_edges(t, diff)
    with pytest.raises(MeasureError):
        standby.settled_frequency(edges[edges > 130e-9], RELEASE)


def test_frequency_offsets_refuse_missing_or_garbled_input():
    t, diff = chirp(lambda t: F0 * t)
    with pytest.raises(MeasureError):
        standby.frequency_offsets(t, np.zeros_like(t), ENABLE, 20e-9, RELEASE)
    garbled = diff.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasureError):
        standby.frequency_offsets(t, garbled, ENABLE, 20e-9, RELEASE)
    with pytest.raises(MeasureError):
        standby.frequency_offsets(t[::-1], diff, ENABLE, 20e-9, RELEASE)
    with pytest.raises(MeasureError):
        standby.frequency_offsets(t, diff, ENABLE, 150e-9, RELEASE)
    with pytest.raises(MeasureError):
        # the exit's release would come after the deck's
        standby.frequency_offsets(t, diff, ENABLE, 20e-9, 70e-9)
    with pytest.raises(MeasureError):
        standby.window_frequencies(standby._rising_edges(t, diff), 20e-9, 20.5e-9, 4e-9)


def trapezoidal_tank(steps, hertz=F0):
    """A lossless tank at hertz integrated by the trapezoidal rule over the time points steps."""
    w = 2 * np.pi * hertz
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    state = np.array([0.0, 0.8 * w])
    x = [state[0]]
    for h in np.diff(steps):
        state = np.linalg.solve(np.eye(2) - 0.5 * h * a, (np.eye(2) + 0.5 * h * a) @ state)
        x.append(state[0])
    return np.array(x)


def test_trapezoid_lag_corrects_a_change_of_step():
    """Steps of 10 ps that shorten to 6 ps at 135 ns, as the deck's do: the rule's tank speeds up by 0.21 %, the correction leaves it at F0."""
    steps = np.concatenate([10e-12 * np.arange(13500), 135e-9 + 6e-12 * np.arange(2500)])
    diff = trapezoidal_tank(steps)
    edges = standby._rising_edges(steps, diff)
    raw = standby.window_frequencies(edges, 20e-9, RELEASE, 4e-9)[2]
    kept = [2 * np.arctan(np.pi * F0 * h) / (2 * np.pi * F0 * h) for h in (10e-12, 6e-12)]
    assert raw[-1] / raw[0] - 1 == pytest.approx(kept[1] / kept[0] - 1, rel=5e-3)
    assert standby.window_frequencies(edges, 20e-9, RELEASE, 4e-9, steps)[2] == pytest.approx(F0, rel=5e-6)
    found = standby.frequency_offsets(steps, diff, ENABLE, 20e-9, RELEASE, trapezoidal=True)
    assert found["settled"] == pytest.approx(F0, rel=2e-6)
    assert abs(found["largest"]) < 5e-6
    uncorrected = standby.frequency_offsets(steps, diff, ENABLE, 20e-9, 130e-9)
    assert abs(uncorrected["largest"]) < 5e-6
    with pytest.raises(MeasureError):
        # uncorrected, the step in the last 20 ns before the release reads as a frequency still moving
        standby.frequency_offsets(steps, diff, ENABLE, 20e-9, RELEASE)


def test_release_is_the_last_rise_of_the_reset():
    t = np.linspace(0, 200e-9, 20001)
    rstb = np.where((t > 1.5e-9) & (t < 5.2e-9), 1.8, 0.0) + np.where(t > 145e-9, 1.8, 0.0)
    assert standby.release_time(t, rstb, 0.9) == pytest.approx(145e-9, abs=2e-11)
    assert standby.release_time(t, np.where(t > 145e-9, 1.8, 0.0), 0.9) == pytest.approx(145e-9, abs=2e-11)
    with pytest.raises(MeasureError):
        standby.release_time(t, np.zeros_like(t), 0.9)
