"""Loop model tests against hand-worked answers."""

import math

import numpy as np
import pytest

from dratank import model
from dratank.measure import MeasureError

NOMINAL = dict(icp=350e-6, r=27e3, c1=8.8e-12, c2=0.68e-12, kvco=50e6)


def test_crossover_matches_the_continuous_loop():
    loop = model.Loop(**NOMINAL)
    # Continuous-time gain Icp Kvco |Z| / (N w), with |Z| about R well above the zero
    w = 2 * math.pi * model.crossover(loop)
    z = complex(1, w * loop.r * loop.c1) / (1j * w * (loop.c1 + loop.c2) * complex(1, w * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)))
    assert loop.icp * loop.kvco * abs(z) / (loop.n * w / (2 * math.pi)) / (2 * math.pi) == pytest.approx(1.0, rel=0.05)


def test_bandwidth_scales_with_loop_gain():
    low = model.bandwidth(model.Loop(**NOMINAL | {"icp": 175e-6}))
    nominal = model.bandwidth(model.Loop(**NOMINAL))
    high = model.bandwidth(model.Loop(**NOMINAL | {"icp": 700e-6}))
    assert low < nominal < high
    assert 1.3 < nominal / low < 2.2 and 1.3 < high / nominal < 2.2
    assert 3.0e6 < nominal < 4.0e6


def test_phase_margin_of_the_plan_and_of_a_bad_filter():
    assert 50 < model.phase_margin(model.Loop(**NOMINAL)) < 65
    # Nearly no zero below the crossover leaves almost no margin
    assert model.phase_margin(model.Loop(**NOMINAL | {"r": 1e3})) < 20


def test_settle_corrects_the_right_way_and_is_linear():
    loop = model.Loop(**NOMINAL)
    late = model.settle(loop, 1e-9, 150)
    early = model.settle(loop, -1e-9, 150)
    assert late[1] < late[0]
    assert early[1] > early[0]
    assert np.allclose(late, -early, atol=0.05e-9)
    small = model.settle(loop, 1e-12, 150)
    assert np.allclose(small * 1000, late, atol=5e-12)
    assert abs(late[-1]) < 2e-12


def test_settle_halves_its_speed_with_half_the_gain():
    fast = model.settle(model.Loop(**NOMINAL), 1e-9, 3)
    slow = model.settle(model.Loop(**NOMINAL | {"kvco": 25e6}), 1e-9, 3)
    assert (1e-9 - slow[1]) == pytest.approx((1e-9 - fast[1]) / 2, rel=0.02)


def test_settle_follows_a_tuning_curve():
    loop = model.Loop(**NOMINAL)
    linear = model.settle(loop, 1e-9, 10, vtune0=0.9)
    curve = model.settle(loop, 1e-9, 10, vtune0=0.9, tuning=lambda v: 3.2e9 + 2 * 50e6 * (v - 0.9))
    assert (1e-9 - curve[1]) == pytest.approx(2 * (1e-9 - linear[1]), rel=0.02)


@pytest.mark.parametrize("name, value", [("icp", 0.0), ("kvco", -50e6), ("r", float("nan"))])
def test_loop_refuses_bad_parameters(name, value):
    with pytest.raises(MeasureError):
        model.Loop(**NOMINAL | {name: value})


def test_settle_with_a_flat_pump_curve_matches_the_plain_loop():
    loop = model.Loop(**NOMINAL)
    plain = model.settle(loop, 1e-9, 20, vtune0=0.9)
    flat = model.settle(loop, 1e-9, 20, vtune0=0.9, pump=(lambda v: loop.icp, lambda v: loop.icp))
    assert np.allclose(plain, flat, atol=0.5e-12)


def test_settle_follows_a_pump_that_fades_up_but_not_down():
    loop = model.Loop(**NOMINAL)
    plain = model.settle(loop, 1e-9, 2, vtune0=0.9)
    half_up = model.settle(loop, 1e-9, 2, vtune0=0.9, pump=(lambda v: loop.icp / 2, lambda v: loop.icp))
    assert (1e-9 - half_up[1]) == pytest.approx((1e-9 - plain[1]) / 2, rel=0.05)
    early = model.settle(loop, -1e-9, 2, vtune0=0.9)
    early_half_up = model.settle(loop, -1e-9, 2, vtune0=0.9, pump=(lambda v: loop.icp / 2, lambda v: loop.icp))
    assert early_half_up[1] == pytest.approx(early[1], abs=1e-12)


def test_settle_runs_the_boost_currents_for_the_boost_cycles_only():
    loop = model.Loop(**NOMINAL)
    pump = (lambda v: loop.icp, lambda v: loop.icp)
    doubled = (lambda v: 2 * loop.icp, lambda v: 2 * loop.icp)
    plain = model.settle(loop, 1e-9, 4, vtune0=0.9, pump=pump)
    boosted = model.settle(loop, 1e-9, 4, vtune0=0.9, pump=pump, boost=(1, doubled))
    # The first correction doubles, and the second cycle runs at the plain current again
    assert (1e-9 - boosted[1]) == pytest.approx(2 * (1e-9 - plain[1]), rel=0.02)
    longer = model.settle(loop, 1e-9, 4, vtune0=0.9, pump=pump, boost=(2, doubled))
    assert longer[1] == pytest.approx(boosted[1], abs=1e-15)
    assert abs(longer[2] - boosted[2]) > 0.05e-9
    none = model.settle(loop, 1e-9, 4, vtune0=0.9, pump=pump, boost=(0, doubled))
    assert np.allclose(none, plain)


def test_settle_starts_from_a_charged_c1():
    print("a C1 left 50 mV above vtune pulls vtune up, so the first feedback edge comes early by the hand-worked amount")
    loop = model.Loop(**NOMINAL)
    level = model.settle(loop, 0.0, 3, vtune0=0.9, c1_voltage=0.9)
    assert np.allclose(level, 0.0, atol=1e-18)
    higher = model.settle(loop, 0.0, 3, vtune0=0.9, c1_voltage=0.95)
    lower = model.settle(loop, 0.0, 3, vtune0=0.9, c1_voltage=0.85)
    # vtune follows C1's share of the step with the time constant of R and the two capacitors in series
    share = loop.c1 / (loop.c1 + loop.c2)
    tau = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    cycles = loop.kvco * 0.05 * share * (loop.period - tau * (1 - math.exp(-loop.period / tau)))
    assert higher[1] == pytest.approx(-cycles / (loop.n * loop.fref), rel=0.05)
    assert lower[1] == pytest.approx(cycles / (loop.n * loop.fref), rel=0.05)
