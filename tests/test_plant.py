"""Plant model of the logic bench."""

import dataclasses
import json

import numpy as np
import pytest

from dratank import bench, plant
from dratank.measure import MeasureError


def parameters(**changes):
    """A small plant: 1/f^2 linear in the band code, 1 % of tuning over the window."""
    first, last = 3.50e9 ** -2, 2.90e9 ** -2
    bands = [(first + (last - first) * code / 31) ** -0.5 for code in range(32)]
    pump = [(v, 260e-6, 260e-6) for v in np.linspace(0.2, 1.6, 8)]
    boost = [(v, 530e-6, 530e-6) for v in np.linspace(0.2, 1.6, 8)]
    values = dict(corner="tt", vdd=1.8, temperature=27.0, far_temperature=105.0, bands=bands,
                  tuning=[(0.45, 0.99), (0.9, 1.0), (1.35, 1.01)], drift=-0.002,
                  amplitude=[(0, 0.0), (20, 0.75), (24, 0.89), (63, 1.9)], amplitude_drift=-0.1, setpoint=5,
                  threshold=0.80, threshold_up=0.88, hysteresis=0.02, window=[0.45, 1.35], pump=pump, boost=boost,
                  r=27e3, c1=8.8e-12, c2=0.9e-12, lag_share=0.1, lag_tau=45e-9, divider_delay=0.46e-9, logic_delays=[0.1e-9, 0.2e-9],
                  retime_delay=0.15e-9, near_window=[100e-12, 100e-12],
                  preload_counts=0, hold_drift=0.004)
    return plant.Parameters(**(values | changes))


OFF = dict(band=16, tail=22, setpoint=5, icp=0, bias_en=1, vco_en=1, div_rstb=0, cp_en=0, vtune_preset=1)


def test_band_table_recovers_a_bank_law():
    law = {code: (1e-19 + 2e-21 * code) ** -0.5 for code in (0, 8, 16, 24, 31)}
    table = plant.band_table({code: law[code] for code in (8, 16, 24)})
    assert table[0] == pytest.approx(law[0], rel=1e-9)
    assert table[31] == pytest.approx(law[31], rel=1e-9)


def test_band_table_refuses_too_few_or_rising_bands():
    with pytest.raises(MeasureError):
        plant.band_table({8: 3.3e9, 16: 3.2e9})
    with pytest.raises(MeasureError):
        plant.band_table({8: 3.1e9, 16: 3.2e9, 24: 3.3e9})


def test_parameters_refuse_garbled_values(tmp_path):
    with pytest.raises(MeasureError):
        parameters(bands=list(reversed(parameters().bands)))
    with pytest.raises(MeasureError):
        parameters(threshold_up=0.7)
    with pytest.raises(MeasureError):
        parameters(window=[1.35, 0.45])
    with pytest.raises(MeasureError):
        plant.Parameters.load(tmp_path / "missing.json")
    (tmp_path / "odd.json").write_text('{"corner": "tt", "colour": 1}')
    with pytest.raises(MeasureError):
        plant.Parameters.load(tmp_path / "odd.json")
    with pytest.raises(MeasureError):
        parameters(near_window=[0.0, 100e-12])
    with pytest.raises(MeasureError):
        parameters(near_window=[100e-12])


def test_parameters_without_a_near_window_fail_to_load(tmp_path):
    data = dataclasses.asdict(parameters())
    del data["near_window"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="near_window"):
        plant.Parameters.load(tmp_path / "old.json")


def test_parameters_round_trip(tmp_path):
    one = parameters()
    one.save(tmp_path / "plant.json")
    again = dataclasses.asdict(plant.Parameters.load(tmp_path / "plant.json"))
    for name, value in dataclasses.asdict(one).items():
        assert np.array(again[name]).tolist() == np.array(value).tolist(), name


def test_frequency_follows_band_tuning_and_drift():
    model = plant.Plant(parameters())
    f16 = model.p.bands[16]
    assert model.frequency(0.9, 16) == pytest.approx(f16)
    assert model.frequency(1.35, 16) == pytest.approx(1.01 * f16)
    assert model.frequency(0.45, 16) == pytest.approx(0.99 * f16)
    # clamped at the rails
    assert model.frequency(2.5, 16) == pytest.approx(model.frequency(1.8, 16))
    model.temperature = 105.0
    assert model.frequency(0.9, 16) == pytest.approx(0.998 * f16)
    model.temperature = 66.0
    assert model.frequency(0.9, 16) == pytest.approx(0.999 * f16)


def test_detector_hysteresis_and_threshold_line():
    model = plant.Plant(parameters())
    assert model.threshold(5) == pytest.approx(0.80)
    assert model.threshold(7) == pytest.approx(0.96)
    out = dict(OFF, tail=24)
    assert model.cycle(0.0, out)[0]["amp_high"] == 1
    # 0.785 V sits inside the hysteresis below 0.80 V, so the output holds
    model._amplitudes[1] = 0.785
    assert model.cycle(10e-9, dict(OFF, tail=20))[0]["amp_high"] == 1
    model._amplitudes[1] = 0.70
    assert model.cycle(20e-9, dict(OFF, tail=20))[0]["amp_high"] == 0


def test_pump_codes_scale_between_measured_ones():
    model = plant.Plant(parameters())
    up, down = model.pump_currents(1)
    assert up(0.9) == pytest.approx(350e-6)
    assert down(0.9) == pytest.approx(350e-6)
    up, down = model.pump_currents(3)
    assert up(0.9) == pytest.approx(530e-6)
    # no headroom past the rails
    assert up(1.8) == 0.0
    assert down(0.0) == 0.0


def test_free_running_divider_edges_follow_the_period():
    model = plant.Plant(parameters())
    model.cycle(0.0, OFF)
    released = dict(OFF, div_rstb=1)
    edges = []
    for cycle in range(1, 30):
        edges += model.cycle(cycle * 10e-9, released)[1]
    # the held output is high until the release
    assert edges[0] == (10e-9, 1)
    rises = np.array([t for t, level in edges[1:] if level == 1])
    falls = np.array([t for t, level in edges[1:] if level == 0])
    period = 32 / model.p.bands[16]
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, period), rel=1e-9)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(period / 2)
    # first rise: div_rstb seen at 10 ns, retimed on the rising edge at 20 ns, then the divider delay and a period
    assert rises[0] == pytest.approx(20e-9 + 0.15e-9 + 0.46e-9 + period)
    assert falls[0] == pytest.approx(rises[0] - period / 2)


def test_retiming_flop_moves_the_first_edge_and_the_logic_delay_does_not():
    first = {}
    for retime, delay in ((0.1e-9, 0.2e-9), (0.3e-9, 0.2e-9), (0.1e-9, 3.5e-9)):
        model = plant.Plant(parameters(retime_delay=retime, logic_delays=[0.2e-9, 3.5e-9]), logic_delay=delay)
        model.cycle(0.0, OFF)
        assert [level for _, level in model.cycle(10e-9, dict(OFF, div_rstb=1))[1]] == [1]
        first[retime, delay] = model.cycle(20e-9, dict(OFF, div_rstb=1))[1][0][0]
    assert first[0.3e-9, 0.2e-9] - first[0.1e-9, 0.2e-9] == pytest.approx(0.2e-9)
    assert first[0.1e-9, 3.5e-9] == pytest.approx(first[0.1e-9, 0.2e-9])


def test_parameters_refuse_a_retiming_delay_out_of_range():
    for delay in (0.0, -1e-12, 6e-9):
        with pytest.raises(MeasureError, match="retiming"):
            parameters(retime_delay=delay)


def test_divider_stops_a_cycle_after_div_rstb_falls():
    model = plant.Plant(parameters())
    model.cycle(0.0, OFF)
    for cycle in range(1, 5):
        model.cycle(cycle * 10e-9, dict(OFF, div_rstb=1))
    assert model.running
    model.cycle(50e-9, OFF)
    assert model.running
    model.cycle(60e-9, OFF)
    assert not model.running


def test_parameters_refuse_logic_delays_out_of_range():
    for delays in ([0.5e-9], [0.0, 0.5e-9], [0.5e-9, 6e-9]):
        with pytest.raises(MeasureError):
            parameters(logic_delays=delays)


def test_parameters_without_the_logic_delays_preload_or_lag_fail_to_load(tmp_path):
    for key in ("logic_delays", "preload_counts", "lag_share", "lag_tau"):
        data = dataclasses.asdict(parameters())
        del data[key]
        (tmp_path / "old.json").write_text(json.dumps(data))
        with pytest.raises(MeasureError, match=key):
            plant.Parameters.load(tmp_path / "old.json")


def test_pump_pulls_the_loop_toward_lock():
    model = plant.Plant(parameters(), scale=3.2e9 / parameters().bands[16] / 1.003)
    model.cycle(0.0, OFF)
    running = dict(OFF, div_rstb=1, cp_en=1, vtune_preset=0)
    for cycle in range(1, 400):
        model.cycle(cycle * 10e-9, running)
    assert abs(model.errors[-1][1]) < 5e-12
    assert model.vtune > 0.9
    assert model.frequency(model.vtune) == pytest.approx(3.2e9, rel=1e-5)


def test_stopped_divider_holds_the_feedback_high():
    model = plant.Plant(parameters())
    inputs, edges = model.cycle(0.0, dict(OFF, vco_en=0))
    assert edges == [(0.0, 1)]
    assert inputs == {"amp_high": 0, "vt_low": 0, "vt_high": 0, "near": 0}


def test_swing_below_the_measured_codes_falls_on_the_lowest_slope():
    model = plant.Plant(parameters(amplitude=[(16, 0.62), (20, 0.75), (32, 1.13)]))
    assert model.amplitude(12) == pytest.approx(0.62 - 4 * 0.0325)
    assert model.amplitude(0) == pytest.approx(0.62 - 16 * 0.0325)
    assert plant.Plant(parameters(amplitude=[(16, 0.2), (20, 0.6), (32, 1.13)])).amplitude(0) == 0.0
    assert model.amplitude(40) == pytest.approx(1.13)


def test_swing_follows_a_tail_step_with_its_time_constant():
    model = plant.Plant(parameters(swing_settle=10e-9))
    model.cycle(0.0, dict(OFF, tail=20))
    assert model.swing == pytest.approx(0.75)
    model.cycle(10e-9, dict(OFF, tail=24))
    assert model.swing == pytest.approx(0.89 - 0.14 * np.exp(-1))
    instant = plant.Plant(parameters())
    instant.cycle(0.0, dict(OFF, tail=20))
    instant.cycle(10e-9, dict(OFF, tail=24))
    assert instant.swing == pytest.approx(0.89)


RUNNING = dict(OFF, div_rstb=1, cp_en=1, vtune_preset=0)


def test_divider_released_with_the_oscillator_waits_for_its_clock():
    model = plant.Plant(parameters(osc_settle=50e-9))
    model.cycle(0.0, dict(OFF, vco_en=0))
    edges = []
    for cycle in range(1, 6):
        edges += model.cycle(cycle * 10e-9, RUNNING)[1]
    assert [t for t, level in edges if level == 1 and t > 10e-9] == []
    # the PFD holds up through the wait, so vtune has been pumped up
    assert model.vtune > model.p.vmid + 0.1
    edges += model.cycle(60e-9, RUNNING)[1]
    edges += model.cycle(70e-9, RUNNING)[1]
    rises = [t for t, level in edges if level == 1 and t > 10e-9]
    half = 16 / model.p.bands[16]
    # clock 50 ns after the enable at 10 ns and its logic delay, then the divider delay and a whole period
    assert rises[0] == pytest.approx(10e-9 + 0.2e-9 + 50e-9 + 0.46e-9 + 2 * half)


def test_divider_released_after_the_wake_starts_at_once():
    model = plant.Plant(parameters(osc_settle=50e-9))
    for cycle in range(8):
        model.cycle(cycle * 10e-9, OFF)
    model.cycle(80e-9, dict(RUNNING, cp_en=0, vtune_preset=1))
    half = 16 / model.p.bands[16]
    # released on the rising edge at 90 ns: the output falls first, and the first pair is judged at 100 ns
    assert model.cycle(90e-9, RUNNING)[1] == [(pytest.approx(90e-9 + 0.15e-9 + 0.46e-9 + half), 0)]
    assert model.cycle(100e-9, RUNNING)[1][0] == (pytest.approx(90e-9 + 0.15e-9 + 0.46e-9 + 2 * half), 1)



def test_preload_takes_its_counts_off_the_first_period():
    edges = {}
    for counts in (0, 2):
        model = plant.Plant(parameters(osc_settle=50e-9, preload_counts=counts))
        for cycle in range(8):
            model.cycle(cycle * 10e-9, OFF)
        model.cycle(80e-9, dict(RUNNING, cp_en=0, vtune_preset=1))
        edges[counts] = model.cycle(90e-9, RUNNING)[1][0][0]
    # two periods of the divider clock, each two oscillator periods
    assert edges[0] - edges[2] == pytest.approx(4 / parameters().bands[16])

@pytest.mark.parametrize("error, near", [(-40e-12, 1), (-60e-12, 0), (140e-12, 1), (160e-12, 0)])
def test_near_takes_a_lead_and_a_lag_window(error, near):
    model = plant.Plant(parameters(near_window=[50e-12, 150e-12]))
    model.cycle(0.0, OFF)
    model.cycle(10e-9, dict(RUNNING, cp_en=0, vtune_preset=1))
    model.cycle(20e-9, RUNNING)
    model.cycle(30e-9, RUNNING)
    model.relock.error = error
    assert model.cycle(40e-9, RUNNING)[0]["near"] == near


def test_near_judges_the_pair_of_its_own_reference_edge():
    model = plant.Plant(parameters(), scale=3.2e9 / parameters().bands[16] / 1.003)
    model.cycle(0.0, OFF)
    model.cycle(10e-9, dict(RUNNING, cp_en=0, vtune_preset=1))
    assert model.cycle(20e-9, RUNNING)[0]["near"] == 0
    judged = []
    for cycle in range(3, 200):
        judged.append((cycle * 10e-9, model.cycle(cycle * 10e-9, RUNNING)[0]["near"]))
    errors = dict((round(t * 1e12), error) for t, error in model.errors)
    expected = [int(abs(errors[round(t * 1e12)]) <= 100e-12) for t, _ in judged]
    assert [near for _, near in judged] == expected
    # the start is far off and the settled loop inside the window, so near changes on the way
    assert expected[0] == 0 and expected[-1] == 1
    assert model.cycle(2e-6, dict(RUNNING, cp_en=0))[0]["near"] == 0


def far_values(**changes):
    """Far-temperature values of the small plant, each clearly off its calibration value."""
    volts = np.linspace(0.2, 1.6, 8)
    values = dict(tuning=[(0.45, 0.985), (0.9, 1.0), (1.35, 1.02)], threshold=0.70, threshold_up=0.76, hysteresis=0.03,
                  window=[0.95, 1.50], pump=[(v, 300e-6, 280e-6) for v in volts], boost=[(v, 600e-6, 580e-6) for v in volts],
                  r=30e3, c1=9.6e-12, c2=1.0e-12, divider_delay=0.76e-9, near_window=[60e-12, 160e-12],
                  osc_settle=80e-9, pump_wake=30e-9)
    return values | changes


def first_feedback_rise(model):
    """Time of the first rising feedback edge after the oscillator and the pump are enabled together."""
    model.cycle(0.0, dict(OFF, vco_en=0))
    for cycle in range(1, 30):
        rises = [t for t, level in model.cycle(cycle * 10e-9, RUNNING)[1] if level == 1 and model.running]
        if rises:
            return rises[0]
    raise AssertionError("no feedback edge in 30 cycles")


def test_plant_at_the_far_temperature_takes_the_far_values():
    print("far plant: pump, window, detector, filter and tuning at 105 C")
    hot = plant.Plant(parameters(far=far_values()), temperature=105.0)
    up, down = hot.pump_currents(0)
    assert (up(0.9), down(0.9)) == (pytest.approx(300e-6), pytest.approx(280e-6))
    assert hot.pump_currents(3)[0](0.9) == pytest.approx(600e-6)
    assert hot.cycle(0.0, dict(OFF, cp_en=1))[0]["vt_low"] == 1
    assert (hot.threshold(5), hot.threshold(6)) == (pytest.approx(0.70), pytest.approx(0.76))
    assert (hot.loop.r, hot.loop.c1, hot.loop.c2) == (30e3, 9.6e-12, 1.0e-12)
    assert hot.frequency(1.35, 16) == pytest.approx(1.02 * 0.998 * hot.p.bands[16])
    cold = plant.Plant(parameters(far=far_values()))
    assert cold.cycle(0.0, dict(OFF, cp_en=1))[0]["vt_low"] == 0
    assert cold.frequency(1.35, 16) == pytest.approx(1.01 * cold.p.bands[16])
    assert cold.loop.r == 27e3


def test_window_flags_are_held_off_with_the_pump():
    model = plant.Plant(parameters())
    held = dict(OFF, vtune_preset=0)
    model.state[:] = 0.3
    assert model.cycle(0.0, held)[0]["vt_low"] == 0
    assert model.cycle(10e-9, dict(held, cp_en=1))[0]["vt_low"] == 1
    model.state[:] = 1.5
    assert model.cycle(20e-9, held)[0]["vt_high"] == 0
    assert model.cycle(30e-9, dict(held, cp_en=1))[0]["vt_high"] == 1


def test_parameters_refuse_a_hold_drift_out_of_range():
    for drift in (-1e-3, 0.5, float("nan")):
        with pytest.raises(MeasureError, match="hold drift"):
            parameters(hold_drift=drift)


def test_far_values_follow_a_temperature_set_later_on_a_line():
    print("far plant: temperature set after the start, halfway and at the far end")
    model = plant.Plant(parameters(far=far_values()))
    model.temperature = 66.0
    assert model.loop.r == pytest.approx(28.5e3)
    assert model.moved("window") == pytest.approx([0.70, 1.425])
    assert model.pump_currents(0)[0](0.9) == pytest.approx(280e-6)
    model.temperature = 105.0
    assert model.moved("near_window") == pytest.approx([60e-12, 160e-12])


def test_far_wake_and_divider_delay_move_the_first_feedback_edge():
    print("far plant: first feedback edge with the far wake and divider delay")
    same = far_values(tuning=parameters().tuning, osc_settle=0.0, divider_delay=0.46e-9)
    base = first_feedback_rise(plant.Plant(parameters(far=same), temperature=105.0))
    delayed = first_feedback_rise(plant.Plant(parameters(far=same | {"divider_delay": 0.76e-9}), temperature=105.0))
    woken = first_feedback_rise(plant.Plant(parameters(far=same | {"osc_settle": 35e-9}), temperature=105.0))
    assert delayed - base == pytest.approx(0.3e-9)
    # the clock comes 35 ns after the enable at 10 ns, 25 ns past the release at 20 ns
    assert woken > base + 24e-9


def test_far_pump_wake_holds_the_pump_off():
    model = plant.Plant(parameters(far=far_values()), temperature=105.0)
    model.relock = plant.model.Relock(model.loop, 0.9, model.frequency)
    model.enabled_at = 0.0
    model._set_pump(20e-9, 0)
    assert model.relock.pump[0](0.9) == 0.0
    model._set_pump(30e-9, 0)
    assert model.relock.pump[0](0.9) == pytest.approx(300e-6)


@pytest.mark.parametrize("error, near", [(-50e-12, 1), (-70e-12, 0), (150e-12, 1), (170e-12, 0)])
def test_far_near_window_judges_the_pair(error, near):
    model = plant.Plant(parameters(far=far_values(osc_settle=0.0)), temperature=105.0)
    model.cycle(0.0, OFF)
    for cycle in range(1, 30):
        model.cycle(cycle * 10e-9, RUNNING)
        if model.relock is not None and model.first_rise is None:
            break
    model.relock.error = error
    assert model.cycle(300e-9, RUNNING)[0]["near"] == near


def test_running_relock_takes_the_moved_filter():
    model = plant.Plant(parameters(far=far_values()))
    model.relock = plant.model.Relock(model.loop, 0.9, model.frequency)
    model.temperature = 105.0
    assert model.relock.loop.r == 30e3
    assert np.array_equal(model.relock.a, model.loop.state_matrices()[0])


def test_parameters_round_trip_with_far_values(tmp_path):
    one = parameters(far=far_values())
    one.save(tmp_path / "plant.json")
    again = plant.Parameters.load(tmp_path / "plant.json")
    assert np.array(again.far["pump"]).tolist() == np.array(one.far["pump"]).tolist()
    assert again.far["r"] == 30e3


@pytest.mark.parametrize("far", [
    "hot",
    {key: value for key, value in far_values().items() if key != "window"},
    far_values(colour=1),
    far_values(r="30k"),
    far_values(c1=None),
    far_values(r=-1.0),
    far_values(threshold=float("nan")),
    far_values(window=[0.95]),
    far_values(window=[1.5, 0.95]),
    far_values(threshold_up=0.6),
    far_values(tuning=[(0.4, 0.985), (0.9, 1.0), (1.35, 1.02)]),
    far_values(pump=far_values()["pump"][:-1]),
    far_values(near_window=[0.0, 160e-12]),
    far_values(pump_wake=-1e-9),
])
def test_garbled_or_partial_far_values_fail_to_load(tmp_path, far):
    data = dataclasses.asdict(parameters()) | {"far": far}
    (tmp_path / "plant.json").write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        plant.Parameters.load(tmp_path / "plant.json")


def test_parameters_without_far_values_load_and_stay_at_calibration(tmp_path):
    data = dataclasses.asdict(parameters())
    del data["far"]
    (tmp_path / "plant.json").write_text(json.dumps(data))
    model = plant.Plant(plant.Parameters.load(tmp_path / "plant.json"), temperature=105.0)
    assert model.loop.r == 27e3
    assert model.frequency(0.9, 16) == pytest.approx(0.998 * model.p.bands[16])


def test_far_tuning_ratios_take_their_own_vmid():
    print("far tuning: ratios to the far vmid frequency, the rails flattened")
    points = [(0.12, 3.10e9), (0.45, 3.15e9), (1.35, 3.25e9), (1.68, 3.30e9)]
    assert bench.tuning_ratios(points, 0.9, 3.2e9) == [(0.12, 0.96875), (0.45, 0.984375), (0.9, 1.0), (1.35, 1.015625), (1.68, 1.03125)]
    # an outer point a little below its neighbour is flat, one further below folds back
    flat = bench.tuning_ratios([(0.12, 3.1502e9)] + points[1:], 0.9, 3.2e9)
    assert flat[0] == (0.12, pytest.approx(3.15 / 3.2))
    with pytest.raises(bench.BenchError):
        bench.tuning_ratios([(0.12, 3.16e9)] + points[1:], 0.9, 3.2e9)
    with pytest.raises(bench.BenchError):
        bench.tuning_ratios([points[0], (0.45, 3.21e9)] + points[2:], 0.9, 3.2e9)


@pytest.mark.parametrize("changes", [{"lag_share": 1.0}, {"lag_share": float("nan")}, {"lag_tau": 0.0}, {"lag_tau": -45e-9},
                                     {"lag_tau": "45 ns"}])
def test_parameters_refuse_a_garbled_lag(changes):
    with pytest.raises(MeasureError, match="lag"):
        parameters(**changes)


def test_relock_reads_the_tuning_curve_through_the_lag():
    print("a pump run moves the plant's frequency by the fast share at once and by the rest through the lag")
    lagged = plant.Plant(parameters(lag_share=0.5, lag_tau=1e-6))
    lagged.relock = plant.model.Relock(lagged.loop, 0.9, lagged.frequency)
    lagged.relock.state = np.array([1.0, 1.0, 0.9])
    assert lagged.tank_vtune == pytest.approx(0.95)
    lagged.relock = None
    lagged.state = np.array([1.0, 1.0, 0.9])
    assert lagged.tank_vtune == pytest.approx(0.95)

    # The same relock corrects less in its first cycles with a larger late share
    fast = plant.Plant(parameters(lag_share=0.0), scale=3.2e9 / parameters().bands[16] / 1.003)
    slow = plant.Plant(parameters(lag_share=0.5), scale=3.2e9 / parameters().bands[16] / 1.003)
    running = dict(OFF, div_rstb=1, cp_en=1, vtune_preset=0)
    for model in (fast, slow):
        model.cycle(0.0, OFF)
        for cycle in range(1, 6):
            model.cycle(cycle * 10e-9, running)
    assert abs(slow.errors[-1][1] - slow.errors[0][1]) < abs(fast.errors[-1][1] - fast.errors[0][1])
