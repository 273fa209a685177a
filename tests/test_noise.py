"""Phase noise arithmetic against hand-worked answers."""

import math

import numpy as np
import pytest

from dratank import noise
from dratank.decks import Run
from dratank.measure import MeasureError

CARRIER = 3.2e9


def oscillation(phase_steps, period=1 / CARRIER, stop=40e-9, points=200):
    """Sampled differential waveform whose phase jumps by each (time, radians) of phase_steps."""
    t = np.arange(0, stop, period / points)
    phase = 2 * math.pi * t / period
    for at, step in phase_steps:
        phase = phase + step * (t >= at)
    return t, 0.8 * np.sin(phase)


def test_kick_response_recovers_a_known_sensitivity():
    print("kicks into a waveform with a known sensitivity")
    period = 1 / CARRIER
    charge = 20e-15
    times = noise.kick_times(16, 5, period, settle=2e-9 + period / 7)
    sensitivity = lambda theta: 2e11 * math.cos(theta) + 5e10
    theta = 2 * math.pi * ((times / period) % 1)
    steps = [(at, sensitivity(angle) * charge) for at, angle in zip(times, theta)]
    reference = oscillation([])
    kicked = oscillation(steps)
    phases, shifts, measured = noise.kick_response(reference, kicked, times, charge)
    assert measured == pytest.approx(period, rel=1e-6)
    assert phases == pytest.approx(theta, abs=1e-3)
    assert shifts == pytest.approx([sensitivity(angle) for angle in theta], rel=0.02, abs=2e9)


def test_a_late_edge_is_a_negative_phase_shift():
    period = 1 / CARRIER
    times = noise.kick_times(4, 5, period)
    kicked = oscillation([(at, -0.01) for at in times])
    _, shifts, _ = noise.kick_response(oscillation([]), kicked, times, 1e-14)
    assert np.all(shifts < 0)
    assert shifts == pytest.approx(-1e12, rel=0.01)


def test_an_outlying_kick_fails():
    period = 1 / CARRIER
    times = noise.kick_times(8, 5, period)
    steps = [(at, 0.002 * (-1) ** j) for j, at in enumerate(times)]
    steps[3] = (times[3], 0.05)
    with pytest.raises(MeasureError, match="kick 3"):
        noise.kick_response(oscillation([]), oscillation(steps), times, 1e-14)


def test_kicks_outside_the_record_fail():
    with pytest.raises(MeasureError):
        noise.kick_response(oscillation([]), oscillation([]), [50e-9, 60e-9], 1e-14)


def test_isf_statistics_of_a_cosine():
    theta = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    mean, rms = noise.isf_statistics(theta, 0.3 + np.cos(theta))
    assert mean == pytest.approx(0.3, abs=0.005)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)
    # Order of the samples must not matter
    order = np.random.default_rng(1).permutation(theta.size)
    assert noise.isf_statistics(theta[order], (0.3 + np.cos(theta))[order]) == pytest.approx((mean, rms))


def test_white_tank_noise_gives_the_hajimiri_figure():
    print("tank noise of a flat sensitivity and flat current noise")
    theta = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    shifts = 1e11 * np.sin(theta)
    white = np.full(8, 1e-22)
    points = np.array([1e4, 1e5])
    silent = [(points, np.zeros((8, 2)))]
    white_part, flicker_part = noise.tank_frequency_noise(theta, shifts, white, silent, [1e6])
    # Both tank nodes: 2 * mean(k^2) * S
    assert white_part == pytest.approx(2 * 0.5e22 * 1e-22, rel=0.01)
    assert flicker_part == pytest.approx([0.0])


def test_flicker_through_the_isf_dc_value():
    theta = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    points = np.array([1e4, 1e5])
    density = np.full((8, 2), 1e-9)
    # An odd sensitivity has no differential mean, so flat flicker does not reach the phase
    _, none = noise.tank_frequency_noise(theta, np.sin(theta) * 1e11, np.zeros(8), [(points, density)], [1e4])
    assert none[0] == pytest.approx(0.0, abs=1e-6)

    # Flicker present only while the sensitivity is positive
    density = np.where(np.sin(theta) > 0.1, 1e-9, 0.0)[:, None] * np.ones((1, 2))
    _, some = noise.tank_frequency_noise(theta, np.sin(theta) * 1e11, np.zeros(8), [(points, density)], [1e4, 1e5])
    differential = 2e11 * np.sin(theta)
    expected = np.mean(differential * density[:, 0]) ** 2
    assert some[0] == pytest.approx(expected, rel=1e-6)


def test_flicker_table_of_the_wrong_shape_fails():
    theta = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    with pytest.raises(MeasureError):
        noise.tank_frequency_noise(theta, np.sin(theta), np.zeros(8), [(np.array([1e4, 1e5]), np.ones((6, 2)))], [1e4])


def test_white_frequency_noise_integrates_to_its_jitter():
    print("white frequency noise, free-running and through a first-order loop")
    offsets = np.logspace(4, math.log10(50e6), 4000)
    level = 100.0
    free = level / offsets ** 2
    expected = 1e12 * math.sqrt(level * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * CARRIER)
    assert noise.jitter_ps(offsets, free) == pytest.approx(expected, rel=1e-3)

    # One minus a first-order closed loop leaves level / (fc^2 + f^2)
    corner = 2e6
    closed = 1 / (1 + 1j * offsets / corner)
    shaped = noise.shaped(free, closed, low_pass=False)
    integral = level / corner * (math.atan(50e6 / corner) - math.atan(1e4 / corner))
    assert noise.jitter_ps(offsets, shaped) == pytest.approx(1e12 * math.sqrt(integral) / (2 * math.pi * CARRIER), rel=1e-3)


def test_low_pass_sources_take_n_squared():
    closed = np.array([1.0, 0.5j])
    assert noise.shaped(np.array([1.0, 1.0]), closed, low_pass=True) == pytest.approx([1024, 256])
    assert noise.shaped(np.array([1.0, 1.0]), closed, low_pass=False) == pytest.approx([0, 1.25])


def test_doubled_density_is_three_db_more():
    offsets = np.logspace(4, 7, 50)
    density = 1e-12 * np.ones_like(offsets)
    assert noise.dbc(2 * density) - noise.dbc(density) == pytest.approx(10 * math.log10(2))
    assert noise.dbc(density) == pytest.approx(-123.0103, abs=1e-3)
    assert noise.jitter_ps(offsets, 2 * density) == pytest.approx(math.sqrt(2) * noise.jitter_ps(offsets, density))


def test_jitter_of_bad_spectra_fails():
    with pytest.raises(MeasureError):
        noise.jitter_ps([1e4, 1e5], [1e-12, -1e-12])
    with pytest.raises(MeasureError):
        noise.jitter_ps([1e5, 1e4], [1e-12, 1e-12])
    with pytest.raises(MeasureError):
        noise.jitter_ps([1e4, 1e5], [1e-12, float("nan")])


def test_edge_jitter_is_noise_over_slope():
    frequency = np.linspace(0, 10e9, 101)
    density = np.full_like(frequency, 1e-8)
    # 1e-16 V^2/Hz over 9 GHz is 0.95 mV, on a 10 V/ns edge
    sigma = noise.edge_jitter(frequency, density, 1e10, low=1e9)
    assert sigma == pytest.approx(math.sqrt(1e-16 * 9e9) / 1e10, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.edge_jitter(frequency, density, 0.0)


def test_edge_slope_of_a_sine_and_a_ramp():
    t = np.linspace(0, 4e-9, 40001)
    v = 0.9 + 0.4 * np.sin(2 * math.pi * 1e9 * t + 0.3)
    assert noise.edge_slope(t, v) == pytest.approx(2 * math.pi * 1e9 * 0.4, rel=1e-3)
    # A faster rise than fall averages the two
    ramp = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.3e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert noise.edge_slope(t, ramp) == pytest.approx(0.5 * (1.8 / 0.1e-9 + 1.8 / 0.3e-9), rel=1e-3)
    with pytest.raises(MeasureError):
        noise.edge_slope(t, np.full_like(t, 0.9), level=1.0)


def test_white_edges_spread_over_half_their_rate():
    # 1 ps rms on every 100 MHz edge is (2 pi 100 MHz)^2 * 2e-24 / 100 MHz, integrating back to 1 ps over 50 MHz
    density = noise.white_edge_phase(1e-12, 100e6, 100e6)
    assert density * 50e6 == pytest.approx((2 * math.pi * 100e6 * 1e-12) ** 2, rel=1e-9)


def test_pump_gating():
    frequency = np.array([1e3, 1e6, 100e6])
    white = 1e-11
    density = np.sqrt([white ** 2 + 1e-18, white ** 2, white ** 2])
    gated = noise.pump_density(frequency, density, 0.05)
    assert gated == pytest.approx([0.05 * white ** 2 + 0.0025 * 1e-18, 0.05 * white ** 2, 0.05 * white ** 2], rel=1e-6)
    with pytest.raises(MeasureError):
        noise.pump_density(frequency, density, 1.5)


def test_reference_profile_points():
    offsets = np.array([1e3, 10e3, 31.6e3, 1e6, 40e6])
    level = noise.dbc(noise.reference_phase(offsets))
    assert level[:2] == pytest.approx([-120, -135], abs=1e-6)
    assert -142 < level[2] < -135
    assert level[3:] == pytest.approx([-145, -145], abs=1e-6)


def test_logged_figure(tmp_path):
    log = "up_on               =  5.021381e-10 targ=  1.2e-08 trig=  1.2e-08\n"
    assert noise.logged_figure(log, "up_on") == pytest.approx(5.021381e-10)
    with pytest.raises(MeasureError):
        noise.logged_figure(log, "down_on")


def test_spectrum_files(tmp_path):
    print("noise data files: good, missing, garbled, without the pair devices")
    good = tmp_path / "good.data"
    good.write_text(" frequency       onoise_spectrum\n 1.0e+03 2.0e-09\n 1.0e+04 1.0e-09\n")
    frequency, density = noise.read_spectrum(good)
    assert frequency == pytest.approx([1e3, 1e4]) and density == pytest.approx([2e-9, 1e-9])
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "missing.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" frequency       onoise_spectrum\n 1.0e+03 2.0e-0x9\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(garbled)
    with pytest.raises(MeasureError):
        noise.read_summary(garbled)
    short = tmp_path / "short.data"
    short.write_text(" frequency frequency onoise_spectrum\n 1.0e+03 1.0e+03\n")
    with pytest.raises(MeasureError):
        noise.read_summary(short)

    # A tank run whose summary names no pair device fails
    for k in range(2):
        (tmp_path / f"noise_tank_{k}_carrier.data").write_text(" frequency frequency onoise_spectrum\n 3.2e9 3.2e9 1e-11\n")
        (tmp_path / f"noise_tank_{k}_low.data").write_text(
            " frequency frequency onoise_spectrum onoise_r.xcoil.r_half_p\n 1e4 1e4 1e-9 1e-10\n")
    with pytest.raises(MeasureError, match="pair"):
        noise._tank_noise(tmp_path, 2)


def test_tank_summary_reads_both_pair_devices(tmp_path):
    names = "frequency frequency onoise_spectrum onoise.m.xvco.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt.1overf " \
            "onoise.m.xvco.xm_pair_n.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xvco.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt.id"
    for k in range(2):
        (tmp_path / f"noise_tank_{k}_carrier.data").write_text(" frequency frequency onoise_spectrum\n 3.2e9 3.2e9 2e-11\n")
        rows = " 1e4 1e4 1e-9 3e-10 4e-10 9e-9\n 1e5 1e5 1e-9 1e-10 2e-10 9e-9\n"
        (tmp_path / f"noise_tank_{k}_low.data").write_text(f" {names}\n{rows}")
    white, flicker = noise._tank_noise(tmp_path, 2)
    assert white == pytest.approx([4e-22, 4e-22])
    assert len(flicker) == 2
    tables = sorted(table[1][0, 0] for table in flicker)
    assert tables == pytest.approx([3e-10, 4e-10])


def test_summary_adds_shares_in_quadrature():
    print("summary of flat sources through a closed loop of one half")
    offsets = np.logspace(4, math.log10(50e6), 200)
    free = {name: np.full_like(offsets, 1e-14) for name in noise.SOURCES}
    closed = np.full(offsets.shape, 0.5 + 0j)
    figures, spectra = noise.summarise(offsets, free, closed, np.zeros_like(offsets))
    base = noise.jitter_ps(offsets, free["tank"])
    assert figures["jitter_tank_ps"] == pytest.approx(0.5 * base)
    assert figures["jitter_reference_ps"] == pytest.approx(16 * base)
    assert figures["jitter_buffer_ps"] == pytest.approx(base)
    shares = [figures[f"jitter_{name}_ps"] for name in noise.SOURCES]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(share ** 2 for share in shares)))
    assert figures["phase_noise_1mhz_dbc"] == pytest.approx(noise.dbc(3e-14))
    assert figures["phase_noise_1mhz_tail_dbc"] == pytest.approx(noise.dbc(1e-14))
    assert figures["supply_jitter_ps"] == 0.0
    assert spectra["total_dbc"].shape == offsets.shape


def test_estimate_fails_without_its_data(tmp_path):
    print("estimate with no pushing, then with a runner that writes nothing")
    from types import SimpleNamespace
    corner = SimpleNamespace(name="ss", folder=tmp_path, vdd=1.71)
    found = SimpleNamespace(band=3, tail=20, vtune_lock=0.85, icp=260e-6)
    calls = []

    def runner(corner, deck, params):
        calls.append(deck)
        return Run("", 0.1, tmp_path)

    with pytest.raises(MeasureError, match="pushing"):
        noise.estimate(corner, found, runner)
    found.pushing = 0.0
    with pytest.raises(MeasureError, match="pushing"):
        noise.estimate(corner, found, runner)
    assert calls == []
    found.pushing = -28e6
    with pytest.raises(MeasureError, match="missing"):
        noise.estimate(corner, found, runner)
    assert calls == ["osc"]


def test_tank_summary_reads_every_finger_of_an_extraction(tmp_path):
    print("tank noise: six extracted pair fingers, a dummy and a non-pair device")
    fingers = [f"onoise.m.xvco.x{k}.msky130_fd_pr__nfet_01v8_lvt.1overf" for k in (17, 18, 40, 41, 60, 61, 99)]
    other = "onoise.m.xvco.x5.msky130_fd_pr__nfet_01v8.1overf"
    names = " ".join(["frequency", "frequency", "onoise_spectrum"] + fingers + [other])
    row = " ".join(["1e4", "1e4", "1e-9"] + [f"{k}e-11" for k in range(1, 8)] + ["5e-9"])
    for k in range(2):
        (tmp_path / f"noise_tank_{k}_carrier.data").write_text(" frequency frequency onoise_spectrum\n 3.2e9 3.2e9 2e-11\n")
        (tmp_path / f"noise_tank_{k}_low.data").write_text(f" {names}\n {row}\n")
    _, flicker = noise._tank_noise(tmp_path, 2)
    assert len(flicker) == 7
    assert sorted(table[1][0, 0] for table in flicker) == pytest.approx([k * 1e-11 for k in range(1, 8)])

    # A finger missing at one phase fails
    (tmp_path / "noise_tank_1_low.data").write_text(
        " " + " ".join(["frequency", "frequency", "onoise_spectrum"] + fingers[:-1]) + "\n " + " ".join(row.split()[:-2]) + "\n")
    with pytest.raises(MeasureError):
        noise._tank_noise(tmp_path, 2)
