"""Characterisation arithmetic of the loop bench, on made-up block figures."""

import dataclasses
import json

import numpy as np
import pytest

from dratank import bench, ctrl_bench, decks, model

from test_plant import parameters as small_plant
from dratank.measure import MeasureError


def characterisation(tuning, icp_up=350e-6, icp_dn=340e-6, lag_share=0.1, lag_tau=45e-9):
    return bench.Characterisation(vmid=0.9, tail=20, amplitude=0.8, k_tail={20: 0.1}, band=17, tuning=tuning,
                                  icp_up=icp_up, icp_dn=icp_dn, r=27e3, c1=8.8e-12, c2=0.68e-12, lag_share=lag_share, lag_tau=lag_tau)


def test_lock_voltage_and_gain_of_a_two_slope_curve():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    assert found.vtune_lock == pytest.approx(0.95)
    assert found.kvco == pytest.approx(100e6)
    found = characterisation([(0.6, 3.190e9), (0.9, 3.220e9), (1.2, 3.235e9)])
    assert found.vtune_lock == pytest.approx(0.7)
    assert found.kvco == pytest.approx(100e6)


def test_lock_voltage_of_a_slowed_curve_lies_higher_by_the_share_over_the_gain():
    print("lock voltage: 3.2 GHz at 0.9 V and 66.7 MHz/V, slowed by 0.1 % and sped up by 0.1 %")
    found = characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.220e9)])
    assert found.lock_voltage() == pytest.approx(0.9)
    # 3.2 GHz / 0.999 lies 3.203 MHz above 3.2 GHz, 48 mV up the curve
    assert found.lock_voltage(1e-3) == pytest.approx(0.9 + 3.2e9 * (1 / 0.999 - 1) / (20e6 / 0.3))
    assert found.lock_voltage(-1e-3) == pytest.approx(0.9 + 3.2e9 * (1 / 1.001 - 1) / (20e6 / 0.3))
    with pytest.raises(MeasureError):
        found.lock_voltage(0.01)


def test_frequency_extends_the_end_slopes():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    assert found.frequency(0.3) == pytest.approx(3.165e9)
    assert found.frequency(1.5) == pytest.approx(3.255e9)
    assert found.frequency(1.05) == pytest.approx(3.210e9)


def test_lock_voltage_outside_the_curve_fails():
    with pytest.raises(MeasureError):
        characterisation([(0.6, 3.21e9), (0.9, 3.22e9), (1.2, 3.23e9)]).vtune_lock


def test_pump_current_is_the_mean_of_up_and_down():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.225e9)])
    assert found.icp == pytest.approx(345e-6)
    assert found.loop().icp == pytest.approx(345e-6)


def test_loop_carries_the_measured_lag_and_refuses_to_go_without_it():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.225e9)], lag_share=0.12, lag_tau=40e-9)
    assert (found.loop().lag_share, found.loop().lag_tau) == (0.12, 40e-9)
    with pytest.raises(MeasureError, match="lag"):
        characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.225e9)], lag_share=None, lag_tau=None).loop()


def test_loop_figures_give_the_margin_with_and_without_the_lag():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.225e9)])
    found.pump = np.array([[0.2, 260e-6, 260e-6], [1.6, 260e-6, 260e-6]])
    found.boost = np.array([[0.2, 530e-6, 530e-6], [1.6, 530e-6, 530e-6]])
    figures = bench.loop_figures(found)
    # the relock's boost is code 1, a third of the way from the default code to the highest
    assert figures["icp_boost_ua"] == pytest.approx(350.0)
    assert figures["lag_share"] == 0.1 and figures["lag_tau_ns"] == pytest.approx(45)
    assert figures["phase_margin_deg"] < figures["phase_margin_no_lag_deg"]
    assert figures["phase_margin_no_lag_deg"] == pytest.approx(model.phase_margin(dataclasses.replace(found.loop(), lag_share=0.0)))


def port(freq, kvco=80e6):
    return bench.measure.TuningPort(kvco=kvco, share_once=0.85, tau=35e-9, c_settled=0.75e-12, c_once=0.62e-12, charge_tau=25e-9, freq=freq)


def test_a_read_port_sets_the_gain_the_lock_point_and_the_loop():
    print("a port read at 80 MHz/V on the oscillating core replaces the curve's 100 MHz/V, and its capacitance joins the loop")
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    found.port, found.settled_lock = port(3.2e9), 0.93
    assert found.kvco == pytest.approx(80e6) and found.kvco_curve == pytest.approx(100e6)
    assert found.vtune_lock == 0.93 and found.lock_voltage() == pytest.approx(0.95)
    loop = found.loop()
    assert (loop.c_port, loop.c_port_once, loop.port_tau) == (0.75e-12, 0.62e-12, 25e-9)


@pytest.mark.parametrize("first, second, reads, lock", [(3.2004e9, None, 1, 0.95 - 0.4e6 / 100e6),
                                                        (3.2060e9, 3.2008e9, 2, 0.88024 - 0.8e6 / 80e6),
                                                        (3.1940e9, 3.1992e9, 2, 1.01012 + 0.8e6 / 80e6)])
def test_settled_lock_reads_again_only_where_the_lock_moves(monkeypatch, first, second, reads, lock):
    print(f"a settled reading of {first / 1e9:.4f} GHz at the curve's 0.95 V reads {reads} time(s) and locks at {lock:.3f} V")
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    seen = []

    def reading(corner, band, tail, vtune, name):
        seen.append(vtune)
        return port(first if len(seen) == 1 else second)

    monkeypatch.setattr(bench, "tuning_port", reading)
    found_lock, _ = bench.settled_lock(None, found)
    assert len(seen) == reads and seen[0] == pytest.approx(0.95)
    assert found_lock == pytest.approx(lock, abs=1e-4)


def test_settled_lock_fails_where_the_second_reading_misses():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    readings = iter([port(3.2060e9), port(3.2060e9)])
    bench_tuning_port = bench.tuning_port
    try:
        bench.tuning_port = lambda *args: next(readings)
        with pytest.raises(decks.BenchError, match="from the target"):
            bench.settled_lock(None, found)
    finally:
        bench.tuning_port = bench_tuning_port


def test_bits_put_the_least_significant_bit_at_zero():
    assert bench.bits(0b10110, 5, "band") == {"band0": 0, "band1": 1, "band2": 1, "band3": 0, "band4": 1}


def test_relock_time_is_the_last_edge_outside_the_band():
    times = 22e-9 + 5e-9 + np.arange(40) * 10e-9
    errors = np.concatenate([np.linspace(1e-9, 30e-12, 15), np.full(25, 5e-12)])
    errors[20] = 30e-12
    relock, final = bench.relock_time(times, errors, 22e-9)
    assert final == pytest.approx(5e-12)
    assert relock == pytest.approx(times[21] - 22e-9)
    # A late excursion of the other sign counts the same
    errors[20] = -20e-12
    assert bench.relock_time(times, errors, 22e-9)[0] == pytest.approx(times[21] - 22e-9)


def test_relock_time_refuses_an_unsettled_or_short_record():
    times = np.arange(40) * 10e-9
    errors = np.full(40, 5e-12)
    errors[35] = 60e-12
    with pytest.raises(MeasureError):
        bench.relock_time(times, errors, 0.0)
    with pytest.raises(MeasureError):
        bench.relock_time(times[:10], errors[:10], 0.0)


def test_far_temperature_is_the_farther_end():
    assert bench.far_temperature(27.0) == 105.0
    assert bench.far_temperature(105.0) == -40.0
    assert bench.far_temperature(-40.0) == 105.0
    assert bench.far_temperature(40.0) == -40.0


def test_extracted_cells_are_read_from_the_netlist_comments(tmp_path):
    print("bench: the cells that a netlist gives as extractions")
    text = "* The cells of bench model\n* vco_core, extracted by Magic\n.subckt vco_core a b\n.ends\n* pfd\n.subckt pfd a\n.ends\n"
    assert bench.extracted_cells(text) == ["vco_core"]
    assert bench.extracted_cells("* pfd\n.subckt pfd a\n.ends\n") == []
    path = tmp_path / "cells.spice"
    path.write_text(text)
    corner = decks.Corner("tt", 1.8, tmp_path / "header.spice", path, tmp_path)
    assert bench.netlist_source(corner) == "from the extracted vco_core and the schematics of the other blocks"
    path.write_text("* pfd\n.subckt pfd a\n.ends\n")
    assert bench.netlist_source(corner) == "from the schematic blocks"


def relock_characterisation():
    pump = np.array([[0.0, 260e-6, 260e-6], [1.8, 260e-6, 260e-6]])
    found = characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.220e9)], 260e-6, 260e-6)
    found.pump, found.boost = pump, 2 * pump
    return found


def test_model_relock_of_a_slowed_tank_runs_late_by_its_share():
    print("model relock: a tank slowed by 0.1 % puts the first feedback edge 0.1 % of a reference period late")
    found = relock_characterisation()
    assert np.allclose(bench.model_relock(found, 0.0, 3), 0.0, atol=1e-18)
    slow = bench.model_relock(found, 0.0, 3, slowing=1e-3)
    assert slow[1] == pytest.approx(1e-3 / bench.REFERENCE_HZ, rel=1e-3)
    fast = bench.model_relock(found, 0.0, 3, slowing=-1e-3)
    assert fast[1] == pytest.approx(-1e-3 / bench.REFERENCE_HZ, rel=1e-3)


def test_model_relock_starts_from_the_given_filter_state():
    print("model relock: C1 above vtune at the start runs the tank fast, below it slow")
    found = relock_characterisation()
    assert np.allclose(bench.model_relock(found, 0.0, 3, start=(0.9, 0.9)), 0.0, atol=1e-18)
    assert bench.model_relock(found, 0.0, 3, start=(0.95, 0.9))[1] < 0 < bench.model_relock(found, 0.0, 3, start=(0.85, 0.9))[1]


def write_delays(path, slow, fast):
    rows = {corner: {f"{port}_ns": delay for port, delay in ports.items()} | {"worst_ns": max(ports.values())}
            for corner, ports in (("slow", slow), ("fast", fast))}
    path.write_text(json.dumps({"generated_by": "test"} | rows))
    return path


@pytest.mark.parametrize("slow, fast, delays", [
    ({"div_rstb": 1.10, "cp_en": 0.95, "icp": 1.02}, {"div_rstb": 0.40, "cp_en": 0.38, "icp": 0.45}, [0.45e-9, 1.10e-9]),
    ({"div_rstb": 0.40, "cp_en": 0.38, "icp": 0.45}, {"div_rstb": 0.95, "cp_en": 1.30, "icp": 1.02}, [1.30e-9, 0.45e-9]),
])
def test_logic_delays_are_the_worst_port_at_the_fast_then_the_slow_corner(tmp_path, slow, fast, delays):
    assert bench.logic_delays(write_delays(tmp_path / "delays.json", slow, fast)) == pytest.approx(delays)


def test_logic_delays_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(decks.BenchError):
        bench.logic_delays(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{slow: 1")
    with pytest.raises(decks.BenchError):
        bench.logic_delays(tmp_path / "garbled.json")
    ports = {"div_rstb": 0.4, "cp_en": 0.4, "icp": 0.4}
    with pytest.raises(decks.BenchError):
        bench.logic_delays(write_delays(tmp_path / "negative.json", ports, dict(ports, cp_en=-0.4)))


def relock_records(ready_late=0.55, relock_late=0.9, order=1):
    """Eight cold starts and forty relocks, one relock and one relock_ready latest.

    Every exit settles 0.1 us before its relock_ready, but for the late relock, which settles after it.
    """
    records = [{"case": f"model_cold_start_{k}", "passed": True, "cold_start_us": 26.0 + k / 10} for k in range(8)]
    for temperature in (27.0, 105.0):
        for path in ("hold", "preset"):
            for k in range(10):
                records.append({"case": f"model_relock_{path}_{temperature:g}C_{k}", "passed": True, "relock_us": 0.3 + k / 100,
                                "relock_ready_us": 0.4 + k / 100, "final_error_ps": 1.0, "start_error_ps": -100.0 + k,
                                "enable_us": 0.115, "temperature": temperature, "wait_ps": 125.0 * (k % 5),
                                "duty_pct": 45.0 if k < 5 else 55.0, "path": path, "preset": int(path == "preset"), "lol": 0})
    # the late relock is a held exit at 105 C in one order, and an exit from the preset at 27 C in the other
    late = records[8 + 20 + 2] if order else records[8 + 10 + 3]
    late["relock_us"] = relock_late
    other = records[8 + 1] if order else records[8 + 30 + 4]
    other["relock_ready_us"] = ready_late
    return records


@pytest.mark.parametrize("order", [0, 1])
def test_logic_rows_take_the_worst_relock_and_relock_ready(monkeypatch, tmp_path, order):
    monkeypatch.setattr(bench.logic, "simulate", lambda *args, **kwargs: relock_records(order=order))
    corner = bench.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    figures = bench.logic_rows(corner, small_plant())
    assert figures["relock_us"] == pytest.approx(0.9)
    assert figures["relock_margin_us"] == pytest.approx(0.1)
    assert figures["relock_ready_us"] == pytest.approx(0.55)
    assert figures["relock_ready_margin_us"] == pytest.approx(0.45)
    assert figures["relock_ready_first_us"] == pytest.approx(0.4)
    assert figures["cold_start_us"] == pytest.approx(26.7)
    far, calibration = (figures["relock_far_us"], figures["relock_calibration_us"])
    assert (far, calibration) == ((0.9, 0.39) if order else (0.39, 0.9))
    held, preset = figures["relock_hold_us"], figures["relock_preset_us"]
    assert (held, preset) == ((0.9, 0.39) if order else (0.39, 0.9))
    # the late relock settles 0.9 - (0.4 + k / 100) after its relock_ready, on its own path only
    early = 0.9 - (0.42 if order else 0.43)
    assert figures["relock_ready_early_us"] == pytest.approx(early)
    assert figures["relock_ready_early_hold_us"] == pytest.approx(early if order else -0.1)
    assert figures["relock_ready_early_preset_us"] == pytest.approx(-0.1 if order else early)


def test_logic_rows_fail_on_a_missing_relock_ready_or_a_short_sweep(monkeypatch, tmp_path):
    corner = bench.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    records = relock_records()
    records[10]["relock_ready_us"] = None
    monkeypatch.setattr(bench.logic, "simulate", lambda *args, **kwargs: records)
    with pytest.raises(bench.BenchError, match="relock_ready never rose"):
        bench.logic_rows(corner, small_plant())
    monkeypatch.setattr(bench.logic, "simulate", lambda *args, **kwargs: relock_records()[:-1])
    with pytest.raises(bench.BenchError, match="not 8 and 40"):
        bench.logic_rows(corner, small_plant())


def test_lock_reached_is_the_first_edge_of_the_run_that_stays_inside():
    times = np.arange(30) * 10e-9
    errors = np.where(np.arange(30) < 12, 60e-12, 10e-12)
    errors[5] = -80e-12
    assert bench.lock_reached(times, errors, 25e-12) == pytest.approx(times[12])
    # A negative tail counts as much as a positive one, and a late excursion moves the time
    errors[20] = -30e-12
    assert bench.lock_reached(times, errors, 25e-12) == pytest.approx(times[21])
    assert bench.lock_reached(times, errors * 0.1, 25e-12) == pytest.approx(times[0])


def test_lock_reached_refuses_a_record_that_ends_outside_or_is_garbled():
    times = np.arange(30) * 10e-9
    with pytest.raises(MeasureError):
        bench.lock_reached(times, np.full(30, 30e-12), 25e-12)
    with pytest.raises(MeasureError):
        bench.lock_reached(times, np.full(29, 1e-12), 25e-12)
    errors = np.full(30, 1e-12)
    errors[3] = np.nan
    with pytest.raises(MeasureError):
        bench.lock_reached(times, errors, 25e-12)


def test_enable_lead_counts_the_wake_from_its_rising_edge_to_the_retimed_one():
    print("enable lead: vco_en in cycle 2, div_rstb in cycle 11, a logic delay of 3.4 ns")
    sequence = {"vco_cycle": 2, "release_cycle": 11}
    assert bench.enable_lead(sequence, 3.4184e-9) == pytest.approx(96.5816e-9)
    assert bench.enable_lead({"vco_cycle": 0, "release_cycle": 3}, 0.0) == pytest.approx(40e-9)


@pytest.mark.parametrize("sequence, delay", [
    ({"vco_cycle": None, "release_cycle": 11}, 1e-9),
    ({"release_cycle": 11}, 1e-9),
    ({"vco_cycle": 11, "release_cycle": 11}, 1e-9),
    ({"vco_cycle": 12, "release_cycle": 11}, 1e-9),
    ({"vco_cycle": 2.5, "release_cycle": 11}, 1e-9),
    ({"vco_cycle": 2, "release_cycle": 11}, 6e-9),
    ({"vco_cycle": 2, "release_cycle": 11}, -1e-9),
])
def test_enable_lead_refuses_a_missing_or_misordered_exit(sequence, delay):
    with pytest.raises(decks.BenchError):
        bench.enable_lead(sequence, delay)


def test_logic_exit_wakes_the_oscillator_its_wake_cycles_before_the_release(tmp_path):
    print("exit sequence: the logic's own exit at tt, vco_en to div_rstb")
    corner = decks.Corner("tt", 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    sequence = bench.exit_sequence(corner, 0.0)
    assert sequence["vco_cycle"] >= 1
    # The wake counts from the cycle after vco_en, and the state change starts the divider a cycle later
    assert sequence["release_cycle"] - sequence["vco_cycle"] == ctrl_bench.WAKE_CYCLES + 1
    assert bench.enable_lead(sequence, 1e-9) == pytest.approx((ctrl_bench.WAKE_CYCLES + 2) * 10e-9 - 1e-9)


def test_shifted_enable_moves_the_next_divider_clock_edge_onto_the_sample():
    print("shifted enable: edges every 625 ps from 1.4 ns, sampled at 20 ns")
    edges = 1.4e-9 + np.arange(40) * 625e-12
    # The first edge at or after 20 ns is 20.15 ns, so the enable moves 150 ps earlier
    assert bench.shifted_enable(edges, 20e-9, 1e-9) == pytest.approx(0.85e-9)
    assert bench.shifted_enable(edges, 20.1e-9, 1e-9) == pytest.approx(0.95e-9)
    assert bench.shifted_enable(edges, 20.15e-9, 1e-9) == pytest.approx(1e-9)
    assert bench.shifted_enable(edges, 20.16e-9, 1e-9) == pytest.approx(0.385e-9)


def test_shifted_enable_refuses_a_short_garbled_or_early_record():
    edges = 1.4e-9 + np.arange(40) * 625e-12
    with pytest.raises(MeasureError):
        bench.shifted_enable(edges[:9], 5e-9, 1e-9)
    with pytest.raises(MeasureError):
        bench.shifted_enable(edges[::-1], 20e-9, 1e-9)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        bench.shifted_enable(garbled, 20e-9, 1e-9)
    with pytest.raises(MeasureError):
        bench.shifted_enable(edges, 30e-9, 1e-9)
    with pytest.raises(MeasureError):
        bench.shifted_enable(edges, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        bench.shifted_enable(edges, 20e-9, 0.1e-9)


def square(t, first_rise, period=10e-9, vdd=1.8):
    """A clock whose rising edges come at first_rise and every period after, with 50 ps edges."""
    phase = np.mod(t - first_rise + 25e-12, period)
    level = np.clip(phase / 50e-12, 0, 1) - np.clip((phase - period / 2) / 50e-12, 0, 1)
    return np.where(t >= first_rise - 25e-12, vdd * level, 0.0)


@pytest.mark.parametrize("error", [0.3e-9, -0.45e-9, 0.02e-9])
def test_first_pair_error_reads_the_first_compared_edges(error):
    print(f"first pair: reference edges from 88 ns every 10 ns, release at 98 ns, feedback first at 108 ns {error * 1e12:+.0f} ps")
    t = np.arange(0, 112e-9, 1e-12)
    ref, fb = square(t, 88e-9), square(t, 108e-9 + error)
    assert bench.first_pair_error(t, ref, fb, 98e-9, 0.9) == pytest.approx(error, abs=1e-13)


def test_first_pair_error_refuses_a_run_without_the_edges():
    t = np.arange(0, 112e-9, 1e-12)
    with pytest.raises(decks.BenchError):
        bench.first_pair_error(t, square(t, 88e-9), np.zeros_like(t), 98e-9, 0.9)
    with pytest.raises(decks.BenchError):
        bench.first_pair_error(t[t < 104e-9], square(t, 88e-9)[t < 104e-9], square(t, 108e-9)[t < 104e-9], 98e-9, 0.9)


def settling_model(outside):
    """A model relock whose error leaves the 25 ps aim for the last time at cycle outside[sign], recording its starts."""
    starts = []

    def relock(found, error0, cycles, start, slowing, boost_cycles):
        starts.append(start)
        errors = np.full(cycles + 1, 1e-12)
        errors[outside[1 if error0 > 0 else -1]] = 30e-12
        return errors
    return relock, starts


@pytest.mark.parametrize("outside", [{1: 40, -1: 25}, {1: 25, -1: 40}])
def test_loop_stop_takes_the_later_sign_and_the_given_start(monkeypatch, outside):
    print("loop stop: the model leaves the aim last at cycle 40 for one sign and 25 for the other")
    relock, starts = settling_model(outside)
    monkeypatch.setattr(bench, "model_relock", relock)
    stop = bench.loop_stop(None, 100e-9, 0.5e-9, 200e-9, 20, (0.8, 0.75))
    # Edge 41 at 100 + 10 + 410 ns is the first inside, and fourteen cycles follow it
    assert stop == pytest.approx(520e-9 + bench.LOCK_WINDOW_CYCLES * 10e-9)
    assert starts == [(0.8, 0.75), (0.8, 0.75)]


def test_loop_stop_runs_twelve_cycles_past_the_boost_and_refuses_an_unsettled_model(monkeypatch):
    relock, _ = settling_model({1: 3, -1: 2})
    monkeypatch.setattr(bench, "model_relock", relock)
    stop = bench.loop_stop(None, 100e-9, 0.5e-9, 400e-9, 20, (0.8, 0.8))
    assert stop == pytest.approx(400e-9 + (bench.READY_CYCLES + 4 + bench.LOCK_WINDOW_CYCLES) * 10e-9)
    relock, _ = settling_model({1: 150, -1: 2})
    monkeypatch.setattr(bench, "model_relock", relock)
    with pytest.raises(MeasureError):
        bench.loop_stop(None, 100e-9, 0.5e-9, 400e-9, 20, (0.8, 0.8))
