"""Measurement tests on signals with known answers."""

import math

import numpy as np
import pytest

from dratank import measure
from dratank.measure import MeasureError


def sine(freq, cycles=30, points=60, phase=0.3):
    t = np.linspace(0, cycles / freq, cycles * points + 1)
    return t, 0.8 * np.sin(2 * np.pi * freq * t + phase)


def test_frequency_of_a_sine():
    t, v = sine(3.2e9)
    assert measure.frequency(t, v) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_tells_two_sines_apart():
    assert measure.frequency(*sine(3.0e9)) < measure.frequency(*sine(3.1e9))


def test_rising_and_falling_crossings_differ_by_half_a_period():
    t, v = sine(1e9, phase=0.0)
    rise = measure.crossings(t, v, edge="rise")
    fall = measure.crossings(t, v, edge="fall")
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, rel=1e-3)
    assert rise[1] - rise[0] == pytest.approx(1e-9, rel=1e-4)


def test_frequency_refuses_short_or_unsettled_records():
    t, v = sine(3.2e9, cycles=4)
    with pytest.raises(MeasureError):
        measure.frequency(t, v)
    t = np.linspace(0, 10e-9, 5001)
    chirp = np.sin(2 * np.pi * (1e9 * t + 0.5 * 4e17 * t**2))
    with pytest.raises(MeasureError):
        measure.frequency(t, chirp)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, -1.0, 0.5])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([]), np.array([])),
])
def test_crossings_refuse_garbled_input(bad):
    with pytest.raises(MeasureError):
        measure.crossings(*bad)


def test_band_overlap_of_a_known_table():
    low = [3.00, 2.98, 2.96]
    high = [3.04, 3.02, 3.00]
    share, where = measure.band_overlap(low, high)
    assert share == pytest.approx(50.0)
    assert where == 0


def test_band_overlap_finds_the_worst_pair_in_either_order():
    low = [3.00, 2.98, 2.95]
    high = [3.04, 3.02, 2.99]
    share, where = measure.band_overlap(low, high)
    assert share == pytest.approx(25.0)
    assert where == 1
    share, where = measure.band_overlap(low[::-1], high[::-1])
    assert share == pytest.approx(25.0)
    assert where == 0


def test_band_overlap_is_negative_for_a_gap_and_refuses_a_dead_band():
    share, _ = measure.band_overlap([3.0, 2.9], [3.04, 2.94])
    assert share == pytest.approx(-150.0)
    with pytest.raises(MeasureError):
        measure.band_overlap([3.0, 2.9], [3.0, 2.94])
    with pytest.raises(MeasureError):
        measure.band_overlap([3.0], [3.1])


def test_zero_crossing_known_answer_and_sign():
    skew = np.array([-40e-12, -20e-12, 0.0, 20e-12, 40e-12])
    charge = 2e-15 * (skew - 7e-12) / 10e-12
    assert measure.zero_crossing(skew, charge) == pytest.approx(7e-12)
    assert measure.zero_crossing(skew, -charge) == pytest.approx(7e-12)
    assert measure.zero_crossing(skew[::-1], charge[::-1]) == pytest.approx(7e-12)


def test_zero_crossing_refuses_no_or_many_sign_changes():
    with pytest.raises(MeasureError):
        measure.zero_crossing([0, 1, 2], [1, 2, 3])
    with pytest.raises(MeasureError):
        measure.zero_crossing([0, 1, 2, 3], [1, -1, 1, -1])
    with pytest.raises(MeasureError):
        measure.zero_crossing([0, 1], [1, float("nan")])


def test_edge_errors_sign_and_pairing():
    reference = np.arange(10) * 10e-9
    feedback = reference + 1e-9
    times, errors = measure.edge_errors(reference, feedback, 10e-9)
    assert np.allclose(errors, 1e-9)
    times, errors = measure.edge_errors(feedback, reference, 10e-9)
    assert np.allclose(errors, -1e-9)
    assert len(times) == 10


def test_edge_errors_refuse_missing_edges():
    with pytest.raises(MeasureError):
        measure.edge_errors([], [1e-9], 10e-9)
    with pytest.raises(MeasureError):
        measure.edge_errors([0.0], [6e-9], 10e-9)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([3.0, -5.0, 4.0]) == -5.0
    assert measure.worst([4.0, -5.0, 3.0][::-1]) == -5.0
    assert measure.worst([-2.0, 6.0]) == 6.0
    with pytest.raises(MeasureError):
        measure.worst([])


def test_read_columns_by_name_and_refusals(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("skew_s charge_c\n-1e-12 -2e-15\n1e-12 2e-15\n")
    skew, charge = measure.read_columns(good, ["skew_s", "charge_c"])
    assert list(skew) == [-1e-12, 1e-12]
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text("skew_s charge_c\n-1e-12 x\n")
    with pytest.raises(MeasureError):
        measure.read_columns(garbled, ["skew_s", "charge_c"])
    with pytest.raises(MeasureError):
        measure.read_columns(good, ["skew_s", "volts"])


def test_fit_filter_recovers_known_values():
    freq = np.logspace(4, 9, 60)
    z = measure.filter_impedance(freq, 25e3, 9.5e-12, 0.8e-12)
    r, c1, c2 = measure.fit_filter(freq, z)
    assert r == pytest.approx(25e3, rel=1e-3)
    assert c1 == pytest.approx(9.5e-12, rel=1e-3)
    assert c2 == pytest.approx(0.8e-12, rel=1e-3)


def test_fit_filter_tells_c1_from_c2():
    freq = np.logspace(4, 9, 60)
    r, c1, c2 = measure.fit_filter(freq, measure.filter_impedance(freq, 27e3, 4.4e-12, 1.36e-12))
    assert c1 == pytest.approx(4.4e-12, rel=1e-3) and c2 == pytest.approx(1.36e-12, rel=1e-3)


def test_fit_filter_refuses_an_inductive_load_and_garbage():
    freq = np.logspace(4, 9, 60)
    inductive = measure.filter_impedance(freq, 27e3, 8.8e-12, 0.68e-12) + 2j * np.pi * freq * 1e-6
    with pytest.raises(MeasureError):
        measure.fit_filter(freq, inductive)
    with pytest.raises(MeasureError):
        measure.fit_filter(freq[:3], measure.filter_impedance(freq[:3], 27e3, 8.8e-12, 0.68e-12))
    bad = measure.filter_impedance(freq, 27e3, 8.8e-12, 0.68e-12)
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_filter(freq, bad)


def test_spur_of_a_known_ripple():
    t = np.linspace(0, 50e-9, 20001)
    ripple = 0.9 + 1e-3 * np.sin(2 * np.pi * 100e6 * t + 0.4) + 2e6 * t
    # 1 mV at 100 MHz on 50 MHz/V: index 5e-4, sideband -72.0 dBc
    assert measure.spur_dbc(t, ripple, 100e6, 50e6) == pytest.approx(20 * np.log10(2.5e-4), abs=0.05)
    assert measure.spur_dbc(t, 0.9 + 2e-3 * np.sin(2 * np.pi * 100e6 * t), 100e6, 50e6) == pytest.approx(20 * np.log10(5e-4), abs=0.05)


def test_spur_ignores_harmonics_and_refuses_short_records():
    t = np.linspace(0, 50e-9, 20001)
    harmonic = 1e-3 * np.sin(2 * np.pi * 200e6 * t) + 1e-4 * np.sin(2 * np.pi * 100e6 * t)
    assert measure.spur_dbc(t, harmonic, 100e6, 50e6) == pytest.approx(20 * np.log10(2.5e-5), abs=0.1)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t[:100], harmonic[:100], 100e6, 50e6)


def test_trapezoid_slowing_of_even_and_uneven_steps():
    print("trapezoid slowing: even steps against (w h)^2 / 12, then two step sizes for equal times")
    w = 2 * math.pi * 3.2e9
    assert measure.trapezoid_slowing(np.arange(201) * 5e-12, 3.2e9) == pytest.approx((w * 5e-12) ** 2 / 12)
    assert measure.trapezoid_slowing(np.arange(101) * 10e-12, 3.2e9) == pytest.approx(4 * (w * 5e-12) ** 2 / 12)
    # 0.4 ns at 4 ps and 0.4 ns at 8 ps weigh 16 and 64 ps^2 equally
    mixed = np.concatenate([np.arange(101) * 4e-12, 0.4e-9 + np.arange(1, 51) * 8e-12])
    assert measure.trapezoid_slowing(mixed, 3.2e9) == pytest.approx(w ** 2 * 40e-24 / 12)
    assert measure.trapezoid_slowing(mixed, 1.6e9) == pytest.approx(w ** 2 * 40e-24 / 48)


def test_trapezoid_slowing_refuses_garbled_time():
    print("trapezoid slowing: one point, time running back, a NaN and a negative frequency")
    for t, freq in (([0.0], 3.2e9), ([0.0, 2e-12, 1e-12], 3.2e9), ([0.0, 1e-12, float("nan")], 3.2e9), ([0.0, 1e-12], -1.0)):
        with pytest.raises(MeasureError):
            measure.trapezoid_slowing(t, freq)


# Consecutive near cycles at the end of a run

def _near_wave(pattern, period=10e-9, delay=0.3e-9):
    """near rising or falling delay after each reference edge to the pattern's level for that cycle."""
    t = np.arange(0, (len(pattern) + 1) * period, 10e-12)
    near = np.zeros_like(t)
    for index, level in enumerate(pattern):
        near[(t >= index * period + delay) & (t < (index + 1) * period + delay)] = 1.8 * level
    return t, near, period * np.arange(1, len(pattern) + 1)


def test_near_run_counts_the_trailing_cycles():
    t, near, reference = _near_wave([1, 1, 0, 1, 1, 1, 1, 1])
    assert measure.near_run(t, near, reference, 0.9, 0.0) == 5


def test_near_run_starts_at_since():
    t, near, reference = _near_wave([1] * 12)
    assert measure.near_run(t, near, reference, 0.9, 0.0) == 12
    assert measure.near_run(t, near, reference, 0.9, 60e-9) == 6


def test_near_run_is_zero_when_the_last_cycle_is_out():
    t, near, reference = _near_wave([1, 1, 1, 1, 0])
    assert measure.near_run(t, near, reference, 0.9, 0.0) == 0


def test_near_run_needs_an_edge_after_since():
    t, near, reference = _near_wave([1, 1])
    with pytest.raises(measure.MeasureError):
        measure.near_run(t, near, reference, 0.9, 1e-6)


def test_near_run_rejects_a_garbled_wave():
    t, near, reference = _near_wave([1, 1])
    with pytest.raises(measure.MeasureError):
        measure.near_run(t, near[:-3], reference, 0.9, 0.0)


def twins(share, tau, size=3.6e6, step=3e-9, stop=28e-9, drift=0.4e6, base=3.137e9):
    """Twin oscillators at 3.137 GHz that drift alike from the start; the held one sits size above until the other steps to it."""
    t = np.arange(0, stop, 5e-12)
    common = base - drift * (1 - np.exp(-t / 40e-9))
    after = np.clip(t - step, 0, None)
    behind = np.where(t > step, share * size * np.exp(-after / tau), size)

    def wave(freq):
        phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])
        return 0.7 * np.sin(phase + 0.2)

    return t, wave(common - behind), wave(common)


@pytest.mark.parametrize("share, tau", [(0.12, 45e-9), (0.12, 22e-9), (0.3, 30e-9), (0.06, 70e-9)])
def test_tuning_lag_recovers_a_known_share_and_time_constant(share, tau):
    print(f"twins with a late share of {share} and {tau * 1e9:.0f} ns under a common drift give them back")
    t, stepped, held = twins(share, tau)
    found_share, found_tau, size = measure.tuning_lag(t, stepped, held, 3e-9)
    assert found_share == pytest.approx(share, rel=0.03)
    assert found_tau == pytest.approx(tau, rel=0.05)
    assert size == pytest.approx(3.6e6, rel=0.01)


def test_tuning_lag_leaves_out_a_start_up_glitch_of_one_twin():
    print("a zero crossing of the stepped twin's kick alone, before the window, changes nothing")
    t, stepped, held = twins(0.12, 45e-9)
    stepped[t < 0.2e-9] = np.where(t[t < 0.2e-9] < 0.1e-9, -0.3, 0.3)
    share, tau, _ = measure.tuning_lag(t, stepped, held, 3e-9)
    assert share == pytest.approx(0.12, rel=0.03) and tau == pytest.approx(45e-9, rel=0.05)


def test_tuning_lag_refuses_swapped_twins():
    print("twins given in the wrong order, or a tuning input that lowers the frequency, fail")
    t, stepped, held = twins(0.12, 45e-9)
    with pytest.raises(MeasureError, match="does not raise"):
        measure.tuning_lag(t, held, stepped, 3e-9)


def test_tuning_lag_refuses_a_short_record():
    t, stepped, held = twins(0.12, 45e-9, stop=12e-9)
    with pytest.raises(MeasureError):
        measure.tuning_lag(t, stepped, held, 3e-9)


def test_tuning_lag_refuses_no_step_a_late_part_that_grows_or_a_garbled_wave():
    t, stepped, held = twins(0.12, 45e-9, size=0.0)
    with pytest.raises(MeasureError):
        measure.tuning_lag(t, stepped, held, 3e-9)
    t, stepped, held = twins(-0.12, 45e-9)
    with pytest.raises(MeasureError):
        measure.tuning_lag(t, stepped, held, 3e-9)
    t, stepped, held = twins(0.12, 45e-9)
    broken = stepped.copy()
    broken[3000] = np.nan
    with pytest.raises(MeasureError):
        measure.tuning_lag(t, broken, held, 3e-9)


def port_twins(kvco=66e6, share=0.83, tau=34e-9, c_settled=0.8e-12, c_once=0.66e-12, charge_tau=34e-9, size=0.05, step=20e-9,
               stop=250e-9, base=3.2e9):
    """Twin oscillators at base that drift alike, the stepped one's vtune rising by size at step, and their ports' charges.

    Each port also takes a charge at the tank's second harmonic, of 2 fC, locked to its own tank's phase.
    """
    t = np.arange(0, stop, 5e-12)
    common = base - 0.4e6 * (1 - np.exp(-t / 40e-9))
    after = np.clip(t - step, 0, None)
    rise = np.where(t > step, kvco * size * (1 - (1 - share) * np.exp(-after / tau)), 0.0)
    taken = np.where(t > step, size * (c_settled - (c_settled - c_once) * np.exp(-after / charge_tau)), 0.0)

    def phase(freq):
        return 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])

    stepped, held = phase(common + rise), phase(common)
    drift = 1e-15 * t / 100e-9
    # vtune of each twin with 0.1 V of ripple at the tank's second harmonic
    level = 0.9 + np.where(t > step, size, 0.0)
    return (t, 0.7 * np.sin(stepped + 0.2), 0.7 * np.sin(held + 0.2), taken + drift + 2e-15 * np.sin(2 * stepped),
            drift + 2e-15 * np.sin(2 * held), level + 0.05 * np.sin(2 * stepped), 0.9 + 0.05 * np.sin(2 * held))


def test_tuning_port_recovers_a_known_gain_and_capacitance():
    print("twins with 66 MHz/V settled, 0.83 of it at once over 34 ns, and a port of 0.66 pF at once and 0.8 pF settled give them back")
    port = measure.tuning_port(*port_twins(), 20e-9)
    assert port.kvco == pytest.approx(66e6, rel=0.01)
    assert port.share_once == pytest.approx(0.83, abs=0.01)
    assert port.kvco_once == pytest.approx(0.83 * 66e6, rel=0.015)
    assert port.tau == pytest.approx(34e-9, rel=0.05)
    assert port.c_settled == pytest.approx(0.8e-12, rel=0.01)
    assert port.c_once == pytest.approx(0.66e-12, rel=0.02)
    assert port.charge_tau == pytest.approx(34e-9, rel=0.05)
    # The settled mean of the twins, 3.2 GHz less the drift plus half the step's gain, with the trapezoidal slowing removed
    slowing = measure.trapezoid_slowing(np.arange(0, 10e-9, 5e-12), 3.2e9)
    assert port.freq * (1 - slowing) == pytest.approx(3.2e9 - 0.4e6 + 0.5 * 66e6 * 0.05, abs=0.2e6)


@pytest.mark.parametrize("share, c_once", [(0.6, 0.5e-12), (0.95, 0.75e-12)])
def test_tuning_port_tells_other_shares_apart(share, c_once):
    port = measure.tuning_port(*port_twins(share=share, c_once=c_once, tau=50e-9, charge_tau=50e-9), 20e-9)
    assert port.share_once == pytest.approx(share, abs=0.01)
    assert port.c_once == pytest.approx(c_once, rel=0.02)


def test_tuning_port_takes_the_step_from_vtune():
    print("a step of 25 mV in vtune, under the same frequency and charge, doubles the gain and the capacitance")
    t, stepped, held, charge, charge_held, vtune, vtune_held = port_twins()
    half = vtune_held + 0.5 * (vtune - vtune_held)
    port = measure.tuning_port(t, stepped, held, charge, charge_held, half, vtune_held, 20e-9)
    assert port.kvco == pytest.approx(2 * 66e6, rel=0.01)
    assert port.c_settled == pytest.approx(1.6e-12, rel=0.01)


def test_tuning_port_refuses_swapped_twins_or_a_current_of_the_wrong_sign():
    print("twins in the wrong order, or port charges of the wrong sign, fail")
    t, stepped, held, charge, charge_held, vtune, vtune_held = port_twins()
    with pytest.raises(MeasureError, match="does not raise"):
        measure.tuning_port(t, held, stepped, charge, charge_held, vtune, vtune_held, 20e-9)
    with pytest.raises(MeasureError, match="no charge"):
        measure.tuning_port(t, stepped, held, -charge, -charge_held, vtune, vtune_held, 20e-9)
    with pytest.raises(MeasureError, match="steps by"):
        measure.tuning_port(t, stepped, held, charge, charge_held, vtune_held, vtune, 20e-9)


def test_tuning_port_refuses_a_record_shorter_than_three_time_constants():
    with pytest.raises(MeasureError, match="three time constants"):
        measure.tuning_port(*port_twins(tau=80e-9, charge_tau=80e-9, stop=200e-9), 20e-9)


def test_tuning_port_refuses_a_vtune_that_drifts_after_the_step():
    t, stepped, held, charge, charge_held, vtune, vtune_held = port_twins()
    drooping = vtune - 0.003 * np.clip(t - 20e-9, 0, None) / 200e-9
    with pytest.raises(MeasureError, match="wanders"):
        measure.tuning_port(t, stepped, held, charge, charge_held, drooping, vtune_held, 20e-9)


def test_tuning_port_refuses_twins_apart_before_the_step_or_a_garbled_input():
    t, stepped, held, charge, charge_held, vtune, vtune_held = port_twins()
    with pytest.raises(MeasureError):
        measure.tuning_port(t, stepped, held, charge, charge_held, vtune_held, vtune_held, 20e-9)
    early = port_twins(step=5e-9)
    with pytest.raises(MeasureError, match="before the step"):
        measure.tuning_port(*early, 20e-9)
    broken = charge.copy()
    broken[4000] = np.nan
    with pytest.raises(MeasureError):
        measure.tuning_port(t, stepped, held, broken, charge_held, vtune, vtune_held, 20e-9)
    with pytest.raises(MeasureError):
        measure.tuning_port(t, stepped, held[:-5], charge, charge_held, vtune, vtune_held, 20e-9)


def test_largest_steps_takes_a_run_at_its_largest_step_and_refuses_one_at_half():
    measure.largest_steps(2531, 25e-9, 10e-12)
    measure.largest_steps(17031, 170e-9, 10e-12)
    with pytest.raises(MeasureError, match="not all the largest"):
        measure.largest_steps(2 * 2531, 25e-9, 10e-12)
    with pytest.raises(MeasureError, match="not all the largest"):
        measure.largest_steps(2531, 25e-9, 20e-12)


def test_largest_steps_refuses_a_garbled_count():
    for points, stop, largest in ((0, 25e-9, 10e-12), (float("nan"), 25e-9, 10e-12), (2531, -25e-9, 10e-12), (2531, 25e-9, 0.0)):
        with pytest.raises(MeasureError, match="can't be read"):
            measure.largest_steps(points, stop, largest)


def _divided(cycles_each, period=10e-9):
    """A 3.2 GHz-like sine whose count of cycles in each feedback period is given, and the feedback edges."""
    edges = np.cumsum([0.0] + [period] * len(cycles_each)) + 1e-9
    t, v = [], []
    for start, count in zip(edges[:-1], cycles_each):
        grid = np.linspace(start, start + period, 40 * count, endpoint=False)
        t.append(grid)
        # the phase starts a quarter cycle past a rising crossing, so no crossing falls on an edge
        v.append(np.sin(2 * np.pi * (count * (grid - start) / period + 0.25)))
    return np.concatenate(t), np.concatenate(v), edges


def test_cycle_counts_reads_each_feedback_period():
    t, v, edges = _divided([32, 32, 31, 33, 16])
    assert list(measure.cycle_counts(t, v, edges[:-1])) == [32, 32, 31, 33]
    # a divider that counts twice as far is caught
    t, v, edges = _divided([64, 64, 64])
    assert list(measure.cycle_counts(t, v, edges[:-1])) == [64, 64]


def test_cycle_counts_refuses_garbled_edges():
    t, v, edges = _divided([32, 32, 32])
    for bad in (edges[:1], edges[::-1], np.array([edges[0], np.nan]), np.array([t[0] - 1e-9, edges[1]]), np.array([edges[0], t[-1] + 1e-9])):
        with pytest.raises(MeasureError):
            measure.cycle_counts(t, v, bad)


def test_correction_reads_the_move_of_the_mean_with_its_sign():
    t = np.linspace(0, 30e-9, 30001)
    ripple = 0.01 * np.sin(2 * np.pi * 6.4e9 * t)
    for move in (2e-3, -5e-3):
        v = 0.9 + ripple + np.where(t >= 10e-9, move, 0.0)
        assert measure.correction(t, v, 10e-9, 10e-9) == pytest.approx(move, abs=1e-4)
    # a ramp after the edge counts at its mean over the period, half its end
    v = 0.9 + np.where(t >= 10e-9, 1e6 * (t - 10e-9), 0.0)
    assert measure.correction(t, v, 10e-9, 10e-9) == pytest.approx(5e-3, rel=1e-3)


def test_correction_refuses_a_short_or_garbled_record():
    t = np.linspace(0, 30e-9, 3001)
    v = np.full_like(t, 0.9)
    for edge, period, window in ((4.5e-9, 10e-9, 5e-9), (25e-9, 10e-9, 1e-9), (10e-9, -10e-9, 1e-9), (10e-9, 10e-9, 0.0), (math.nan, 10e-9, 1e-9)):
        with pytest.raises(MeasureError):
            measure.correction(t, v, edge, period, window)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.correction(t, garbled, 10e-9, 10e-9)
