"""Loop model tests against hand-worked answers."""

import math

import numpy as np
import pytest

from dratank import model
from dratank.measure import MeasureError

NOMINAL = dict(icp=350e-6, r=27e3, c1=8.8e-12, c2=0.68e-12, kvco=50e6, lag_share=0.0, lag_tau=45e-9)
LAGGED = NOMINAL | {"lag_share": 0.1}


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


@pytest.mark.parametrize("name, value", [("icp", 0.0), ("kvco", -50e6), ("r", float("nan")), ("lag_tau", 0.0), ("lag_share", 1.0),
                                         ("lag_share", float("nan"))])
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


def lag_factor(loop, frequency):
    """The lag's s-domain factor (1 - a) + a / (1 + s tau)."""
    s = 2j * math.pi * frequency
    return (1 - loop.lag_share) + loop.lag_share / (1 + s * loop.lag_tau)


def unlagged(loop):
    return model.Loop(**NOMINAL | {name: getattr(loop, name) for name in ("icp", "r", "c1", "c2", "kvco")})


def test_a_lag_of_share_zero_gives_the_old_loop():
    print("a share of zero leaves the gain, margin, bandwidth and relock as they were, whatever the time constant")
    plain = model.Loop(**NOMINAL)
    other = model.Loop(**NOMINAL | {"lag_tau": 200e-9})
    frequencies = np.logspace(5, 7.5, 30)
    assert np.allclose(model.loop_gain(other, frequencies), model.loop_gain(plain, frequencies), rtol=1e-9, atol=0)
    assert model.phase_margin(other) == pytest.approx(model.phase_margin(plain), abs=1e-9)
    assert model.bandwidth(other) == pytest.approx(model.bandwidth(plain), rel=1e-9)
    assert np.allclose(model.settle(other, 1e-9, 40, vtune0=0.9), model.settle(plain, 1e-9, 40, vtune0=0.9), atol=1e-18)


@pytest.mark.parametrize("share, tau", [(0.1, 45e-9), (0.3, 20e-9), (-0.1, 45e-9)])
def test_lag_scales_the_gain_by_its_s_domain_factor(share, tau):
    print(f"a lag of share {share} and {tau * 1e9:.0f} ns multiplies the sampled gain by (1 - a) + a / (1 + s tau) below fref/30")
    loop = model.Loop(**NOMINAL | {"lag_share": share, "lag_tau": tau})
    frequencies = np.array([0.3e6, 1e6, 3.5e6])
    ratio = model.loop_gain(loop, frequencies) / model.loop_gain(unlagged(loop), frequencies)
    assert np.allclose(ratio, lag_factor(loop, frequencies), rtol=0.01, atol=0)


def test_lag_moves_the_margin_as_the_s_domain_formula_says():
    print("the margin with a lag is the unlagged gain times the lag's factor, read at its own crossover")
    loop = model.Loop(**LAGGED)
    plain = unlagged(loop)
    grid = np.logspace(5.5, 7.5, 4000)
    gain = model.loop_gain(plain, grid) * lag_factor(loop, grid)
    i = np.nonzero(np.abs(gain) < 1)[0][0]
    expected = 180 + math.degrees(np.angle(gain[i]))
    assert model.phase_margin(loop) == pytest.approx(expected, abs=0.3)
    # A late tenth of the gain with its pole near the crossover costs a few degrees and lowers the crossover
    assert 1.0 < model.phase_margin(plain) - model.phase_margin(loop) < 6.0
    assert model.crossover(loop) < model.crossover(plain)


def test_relock_sees_the_lagged_share_late():
    print("a step of C1 above vtune moves the tank by (1 - a) of vtune at once and the rest through the lag")
    loop = model.Loop(**NOMINAL | {"lag_share": 0.5, "lag_tau": 1e-6})
    relock = model.Relock(loop, 0.9, c1_voltage=0.95)
    relock.start(0.0)
    relock.step()
    assert relock.tank_vtune - 0.9 == pytest.approx(0.5 * (relock.vtune - 0.9), rel=0.02)
    # A lag started away from vtune pulls the tank toward it with the lag alone
    held = model.Relock(loop, 0.9, c1_voltage=0.9, lag_voltage=0.8)
    assert held.tank_vtune == pytest.approx(0.85)
    early = model.settle(loop, 0.0, 2, vtune0=0.9, c1_voltage=0.9, lag_voltage=0.8)
    assert early[1] > 0


def test_settle_with_a_lag_corrects_less_in_the_first_cycle():
    lagged = model.settle(model.Loop(**LAGGED), 1e-9, 1)
    plain = model.settle(model.Loop(**NOMINAL), 1e-9, 1)
    # Over one 10 ns cycle the late share adds under a tenth of its part
    assert (1e-9 - lagged[1]) == pytest.approx(0.9 * (1e-9 - plain[1]), rel=0.03)


def port_impedance(loop, frequency):
    """Filter impedance with the port's admittance s (c_once + (c_port - c_once) / (1 + s tau)) beside C2."""
    s = 2j * math.pi * frequency
    filter_admittance = s * loop.c2 + 1 / (loop.r + 1 / (s * loop.c1))
    port = s * (loop.c_port_once + (loop.c_port - loop.c_port_once) / (1 + s * (loop.port_tau or loop.lag_tau)))
    return 1 / (filter_admittance + port)


def test_a_port_without_lag_is_more_c2():
    print("a port of 0.7 pF that takes its charge at once acts as 0.7 pF more of C2")
    plain = model.Loop(**NOMINAL | {"c2": 0.98e-12})
    port = model.Loop(**NOMINAL | {"c2": 0.28e-12, "c_port": 0.7e-12, "c_port_once": 0.7e-12})
    frequencies = np.logspace(5, 7.5, 30)
    assert np.allclose(model.loop_gain(port, frequencies), model.loop_gain(plain, frequencies), rtol=1e-9, atol=0)


def test_a_lagged_port_loads_the_filter_as_its_admittance_says():
    print("a port of 0.65 pF at once and 0.8 pF settled through 35 ns changes the gain by the impedance ratio below fref/50")
    lagged = NOMINAL | {"c2": 0.28e-12, "lag_tau": 35e-9}
    port = model.Loop(**lagged | {"c_port": 0.8e-12, "c_port_once": 0.65e-12})
    bare = model.Loop(**lagged)
    frequencies = np.array([0.3e6, 1e6, 2e6])
    ratio = model.loop_gain(port, frequencies) / model.loop_gain(bare, frequencies)
    expected = port_impedance(port, frequencies) / port_impedance(bare, frequencies)
    assert np.allclose(ratio, expected, rtol=0.01, atol=0)
    # A port whose late charge takes its own time constant follows its own admittance
    slower = model.Loop(**lagged | {"c_port": 0.8e-12, "c_port_once": 0.5e-12, "port_tau": 70e-9})
    ratio = model.loop_gain(slower, frequencies) / model.loop_gain(bare, frequencies)
    assert np.allclose(ratio, port_impedance(slower, frequencies) / port_impedance(bare, frequencies), rtol=0.01, atol=0)
    # The settled port lowers the margin more than the port at once alone
    once = model.Loop(**lagged | {"c_port": 0.65e-12, "c_port_once": 0.65e-12})
    assert model.phase_margin(port) < model.phase_margin(once) < model.phase_margin(bare)


@pytest.mark.parametrize("c_port, c_once, port_tau", [(0.5e-12, 0.6e-12, 0.0), (0.8e-12, -0.1e-12, 0.0), (float("nan"), 0.0, 0.0),
                                                     (0.8e-12, 0.6e-12, -40e-9)])
def test_a_port_capacitance_out_of_order_fails(c_port, c_once, port_tau):
    with pytest.raises(MeasureError):
        model.Loop(**NOMINAL | {"c_port": c_port, "c_port_once": c_once, "port_tau": port_tau})


def test_a_relock_runs_with_a_lagged_port():
    print("a relock of a loop with a lagged port corrects a late edge and settles")
    loop = model.Loop(**NOMINAL | {"c2": 0.28e-12, "c_port": 0.8e-12, "c_port_once": 0.65e-12, "port_tau": 40e-9})
    errors = model.settle(loop, 1e-9, 150, vtune0=0.9)
    assert errors[1] < errors[0] and abs(errors[-1]) < 2e-12
