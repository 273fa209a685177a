"""Phase noise and jitter estimates"""

import math
import re
from pathlib import Path

import numpy as np

from . import measure, model
from .decks import DIVIDE, ICP_DEFAULT, REFERENCE_HZ, run_deck, say, side_by_side
from .measure import MeasureError

CARRIER_HZ = DIVIDE * REFERENCE_HZ
BAND_HZ = (10e3, 50e6)

# Charge kicks of the ISF run: 20 fC is about 2 % of the charge swing on one tank node
KICKS = 20
KICK_CHARGE_C = 20e-15
KICK_EDGE_S = 4e-12
KICK_SPACING = 4             # whole cycles between kicks
SETTLE_S = 2e-9
STEP_S = 1.5625e-12          # 200 points a cycle
RECOVERY_CYCLES = 1.5        # crossings this soon after a kick are still in its fast transient
OUTLIER = 4.0
TANK_PHASES = 8
SWING_RUN_S = 6e-9           # the loaded oscillator at the lock point, for the swing that starts the kick runs

# The reference as the design requires it at the ref pin (XO and clock distribution), an assumed profile
# in dBc/Hz at 100 MHz, flat beyond its last point.
REFERENCE_PROFILE = ((1e3, -120.0), (10e3, -135.0), (100e3, -142.0), (1e6, -145.0), (10e6, -145.0))

# Stated supply noise on vdd at the PLL, 1 mV rms spread evenly over the jitter band
SUPPLY_NOISE_V = 1e-3

# Edge noise: only the thermal part above 1 GHz counts toward a per-edge white floor, and the
# TSPC and PFD gates are each taken as the TSPC output inverter.
EDGE_NOISE_FROM_HZ = 1e9
DIVIDER_LATCHES = 2
TSPC_GATES = 9               # four flip-flops, three clock inverters, two buffer inverters
PFD_GATES = 6                # three on the reference path, three on the feedback path

SOURCES = ("tank", "tail", "varactor", "filter", "pump", "divider", "buffer", "reference")
OSCILLATOR_SOURCES = ("tank", "tail", "varactor")


# Data files

def read_spectrum(path):
    """Frequency and noise density (per root hertz) from a wrdata file of one noise run."""
    columns = measure.read_columns(path, ["frequency", "onoise_spectrum"])
    frequency, density = columns
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError(f"{path}: a noise density is negative or not finite")
    return frequency, density


def read_summary(path):
    """Every vector of one noise run with its contributions, as a dict of name to column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of its header")
    return {name: rows[:, i] for i, name in enumerate(names)}


def logged_figure(log, name):
    """A value that ngspice printed as name = value."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise MeasureError(f"the log holds no value of {name}")
    return float(found[-1])


# Impulse sensitivity

def kick_times(count, spacing, period, settle=SETTLE_S, edge=KICK_EDGE_S):
    """Peak of each triangular kick, as the deck's pulse source places them."""
    return settle + edge + np.arange(count) * (spacing + 1 / count) * period


def kick_response(reference, kicked, times, charge):
    """Phase of each kick in the cycle (rad from the rising zero crossing), its phase shift per charge (rad/C), and the period.

    reference and kicked are (t, differential voltage) of the same run without and with the kicks. The shift of
    each kick is the step between straight lines fitted to the edge delay after its fast transient, so a slow
    drift that goes on between kicks is left out.
    """
    edges = measure.crossings(*reference, 0.0, "rise")
    moved = measure.crossings(*kicked, 0.0, "rise")
    count = min(edges.size, moved.size)
    if count < 10:
        raise MeasureError(f"only {count} rising edges in the kick runs")
    edges, delay = edges[:count], moved[:count] - edges[:count]
    period = float(np.median(np.diff(edges)))
    if np.max(np.abs(delay)) > 0.25 * period:
        raise MeasureError("a kicked edge moved by more than a quarter period, so the kicks are too large")
    times = np.asarray(times, dtype=float)
    if times.size < 2 or times[0] <= edges[0] or times[-1] >= edges[-1]:
        raise MeasureError("the kicks do not lie within the recorded edges")

    def line(start, stop):
        keep = (edges > start) & (edges < stop)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"fewer than two edges between {start:.4g} s and {stop:.4g} s to fit")
        slope, offset = np.polyfit(edges[keep] - start, delay[keep], 1)
        return offset, slope, start

    def value(fit, at):
        offset, slope, start = fit
        return offset + slope * (at - start)

    before = line(edges[0], times[0])
    phases, shifts = [], []
    for j, at in enumerate(times):
        stop = times[j + 1] if j + 1 < times.size else edges[-1] + 1e-15
        after = line(at + RECOVERY_CYCLES * period, stop)
        step = value(after, at) - value(before, at)
        previous = edges[edges < at][-1]
        following = edges[edges > at][0]
        phases.append(2 * math.pi * (at - previous) / (following - previous))
        shifts.append(-2 * math.pi * step / period / charge)
        before = after
    shifts = np.array(shifts)

    # A kick far above the others means the oscillator had not settled or the kick was not small
    for j, shift in enumerate(shifts):
        others = math.sqrt(float(np.mean(np.delete(shifts, j) ** 2)))
        if abs(shift) > OUTLIER * others:
            raise MeasureError(f"kick {j} moved the phase {abs(shift) / others:.1f} times the rms of the others")
    return np.array(phases), shifts, period


def on_cycle(phases, values, grid):
    """values at phases (rad), interpolated linearly around the cycle onto grid."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(phases)
    return np.interp(np.mod(grid, 2 * math.pi), phases[order], np.asarray(values, dtype=float)[order], period=2 * math.pi)


def isf_statistics(phases, values, points=720):
    """Mean and rms of a sensitivity sampled at phases, over one whole cycle."""
    grid = np.arange(points) * 2 * math.pi / points
    curve = on_cycle(phases, values, grid)
    return float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))


def tank_frequency_noise(phases, shifts, white, flicker, frequencies):
    """One-sided density of the angular frequency noise, (rad/s)^2/Hz, from the tank's sources.

    white[i] is the current noise density into outp (A^2/Hz) at phase i/len(white) of the cycle, and outn is
    taken as its mirror half a cycle on, uncorrelated. flicker is a list of (frequencies, densities[phase, f])
    in A/sqrt(Hz) for each pair device as seen at outp, whose low-frequency current flows into outp and out of
    outn at once. Each device adds the square of the cycle mean of its noise times the differential ISF.
    """
    white = np.asarray(white, dtype=float)
    grid = np.arange(white.size) * 2 * math.pi / white.size
    sensitivity = on_cycle(phases, shifts, grid)
    differential = sensitivity - on_cycle(phases, shifts, grid + math.pi)
    white_part = 2 * float(np.mean(sensitivity ** 2 * white))
    frequencies = np.asarray(frequencies, dtype=float)
    flicker_part = np.zeros_like(frequencies)
    for points, density in flicker:
        density = np.asarray(density, dtype=float)
        if density.shape != (white.size, np.size(points)):
            raise MeasureError(f"a flicker table has shape {density.shape}, not {(white.size, np.size(points))}")
        upconverted = np.mean(differential[:, None] * density, axis=0) ** 2
        flicker_part += log_interpolate(points, upconverted, frequencies, slope=-1.0)
    return white_part, flicker_part


def log_interpolate(points, values, frequencies, slope=0.0):
    """values at points, interpolated in log-log, and beyond the last point continued with the given slope."""
    points = np.asarray(points, dtype=float)
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    frequencies = np.asarray(frequencies, dtype=float)
    inside = np.exp(np.interp(np.log(frequencies), np.log(points), np.log(values)))
    below = frequencies < points[0]
    above = frequencies > points[-1]
    inside[below] = values[0] * (frequencies[below] / points[0]) ** slope
    inside[above] = values[-1] * (frequencies[above] / points[-1]) ** slope
    return inside


# Edges

def edge_slope(t, v, level=None, after=0.0):
    """Mean magnitude of dv/dt where v crosses level (mid-swing by default), both edges."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    keep = t >= after
    t, v = t[keep], v[keep]
    if level is None:
        level = 0.5 * (v.max() + v.min())
    slopes = []
    for edge in ("rise", "fall"):
        for at in measure.crossings(t, v, level, edge):
            i = int(np.searchsorted(t, at)) - 1
            slopes.append(abs((v[i + 1] - v[i]) / (t[i + 1] - t[i])))
    if not slopes:
        raise MeasureError("no edge crosses mid-swing")
    return float(np.mean(slopes))


def edge_jitter(frequency, density, slope, low=EDGE_NOISE_FROM_HZ):
    """rms timing noise of one edge: the node's noise voltage above low, over its slope (s)."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    keep = frequency >= low
    if np.count_nonzero(keep) < 2 or slope <= 0:
        raise MeasureError("an edge noise needs two points above its low limit and a positive slope")
    return math.sqrt(float(np.trapezoid(density[keep] ** 2, frequency[keep]))) / slope


def white_edge_phase(sigma, edge_rate, carrier):
    """One-sided phase noise density (rad^2/Hz at carrier) of independent edges with rms timing sigma."""
    return (2 * math.pi * carrier) ** 2 * 2 * sigma ** 2 / edge_rate


# Spectra and integration

def reference_phase(offsets, profile=REFERENCE_PROFILE):
    """One-sided phase noise density of the stated reference, rad^2/Hz at 100 MHz."""
    points, level = np.array(profile).T
    interpolated = np.interp(np.log10(offsets), np.log10(points), level)
    return 2 * 10 ** (interpolated / 10)


def pump_density(frequency, density, duty, white_at=100e6):
    """Mean current noise density (A^2/Hz) of the pump sources when they are on for duty of each cycle.

    The white part is spread by the gate, so it scales with duty. The flicker part moves slowly against the
    gate, so its low-frequency share scales with duty squared.
    """
    if not 0 < duty < 1:
        raise MeasureError(f"the pump duty {duty!r} lies outside (0, 1)")
    power = np.asarray(density, dtype=float) ** 2
    white = float(np.exp(np.interp(math.log(white_at), np.log(frequency), np.log(power))))
    return duty * white + duty ** 2 * np.maximum(power - white, 0.0)


def filter_impedance(found, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * found.c2 + 1 / (found.r + 1 / (s * found.c1)))


def jitter_ps(offsets, phase, carrier=CARRIER_HZ):
    """rms jitter (ps) of a one-sided phase noise density (rad^2/Hz) over the offsets given."""
    offsets, phase = np.asarray(offsets, dtype=float), np.asarray(phase, dtype=float)
    if offsets.shape != phase.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("a phase noise needs increasing offsets, one value each")
    if np.any(phase < 0) or not np.all(np.isfinite(phase)):
        raise MeasureError("a phase noise density is negative or not finite")
    return 1e12 * math.sqrt(float(np.trapezoid(phase, offsets))) / (2 * math.pi * carrier)


def dbc(phase):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase) / 2)


def shaped(free, closed, low_pass):
    """Output phase density from a source's own density: low-pass sources are input-referred and take
    N squared times the closed loop, the others one minus it."""
    closed = np.asarray(closed)
    if low_pass:
        return DIVIDE ** 2 * np.abs(closed) ** 2 * free
    return np.abs(1 - closed) ** 2 * free


def offsets_grid(points=400):
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), points)


def summarise(offsets, free, closed, supply_phase):
    """Figures and spectra from each source's free density (rad^2/Hz) and the closed loop."""
    low_pass = {"divider", "reference"}
    out = {}
    for name in SOURCES:
        if name == "buffer":
            out[name] = free[name]
        else:
            out[name] = shaped(free[name], closed, name in low_pass)
    figures = {f"jitter_{name}_ps": jitter_ps(offsets, out[name]) for name in SOURCES}
    figures["jitter_ps"] = math.sqrt(sum(figures[f"jitter_{name}_ps"] ** 2 for name in SOURCES))
    oscillator = sum(free[name] for name in OSCILLATOR_SOURCES)
    figures["phase_noise_1mhz_dbc"] = float(dbc(np.interp(1e6, offsets, oscillator)))
    for name in OSCILLATOR_SOURCES:
        figures[f"phase_noise_1mhz_{name}_dbc"] = float(dbc(np.interp(1e6, offsets, free[name])))
    figures["supply_jitter_ps"] = jitter_ps(offsets, shaped(supply_phase, closed, False))
    spectra = {"offset_hz": offsets, "oscillator_free_dbc": dbc(oscillator), "total_dbc": dbc(sum(out.values()))}
    spectra |= {f"{name}_dbc": dbc(np.maximum(out[name], 1e-300)) for name in SOURCES}
    return figures, spectra


# Runs

PAIR_FLICKER = r"onoise\.m\.xvco\.[^.]+\.msky130_fd_pr__nfet_01v8_lvt\.1overf"


def _tank_noise(folder, phases):
    white, flicker, points = [], {}, None
    for k in range(phases):
        carrier = read_summary(folder / f"noise_tank_{k}_carrier.data")
        white.append(float(carrier["onoise_spectrum"][0]) ** 2)
        low = read_summary(folder / f"noise_tank_{k}_low.data")
        points = low["frequency"]
        # The pair is the core's only LVT device, and the extraction names each finger apart
        devices = [name for name in low if re.fullmatch(PAIR_FLICKER, name)]
        if not devices:
            raise MeasureError(f"noise_tank_{k}_low.data names no flicker of a pair device")
        for name in devices:
            flicker.setdefault(name, []).append(low[name])
    if len(flicker) < 2 or any(len(rows) != phases for rows in flicker.values()):
        raise MeasureError(f"the tank runs give flicker for {sorted(flicker)}, not for two pair devices or more at every phase")
    return np.array(white), [(points, np.array(rows)) for rows in flicker.values()]


def estimate(corner, found, runner=run_deck):
    """Phase noise and jitter at the corner from the characterisation, with the spectra for the plot.

    Every figure is an estimate from simulated sensitivities and device noise, because ngspice has no
    periodic noise analysis and its devices are silent in transient.
    """
    # A pushing of exactly zero is the characterisation's default, never a measurement
    pushing = getattr(found, "pushing", None)
    if not pushing or not math.isfinite(pushing):
        raise MeasureError("the characterisation has no supply pushing")
    vtune = found.vtune_lock
    cpu = {}

    def run(deck, params):
        done = runner(corner, deck, params)
        cpu[deck] = done.cpu
        return done

    # Start the kick runs at the swing of the lock band, which differs from that of the trim's band
    codes = {"band": found.band, "tail": found.tail}
    say("noise: swing at the lock point")
    folder = run("osc", codes | {"vtune": vtune, "tstop": SWING_RUN_S, "tstart": SWING_RUN_S / 3}).folder
    t, swing = measure.read_columns(folder / "osc.data")[:2]
    settled = t > SWING_RUN_S / 3
    period = 1 / measure.frequency(t[settled], swing[settled], min_cycles=5)
    start_amplitude = 0.5 * float(np.ptp(swing[settled]))

    def oscillator_chain():
        # Measure the impulse sensitivity from the kicks
        say("noise: kicks for the impulse sensitivity")
        folder = run("isf", codes | {"vtune": vtune, "amplitude": start_amplitude, "kicks": KICKS, "kick_charge": KICK_CHARGE_C,
                                     "kick_edge": KICK_EDGE_S, "spacing": KICK_SPACING, "period": period, "settle": SETTLE_S,
                                     "tstep": STEP_S}).folder
        t, outp, outn = measure.read_columns(folder / "isf_kicked.data")[:3]
        reference = measure.read_columns(folder / "isf_reference.data")
        if len(reference) < 9:
            raise MeasureError("isf_reference.data lacks the divider and converter columns")
        phases, shifts, measured_period = kick_response((reference[0], reference[1] - reference[2]), (t, outp - outn),
                                                        kick_times(KICKS, KICK_SPACING, period), KICK_CHARGE_C)
        last = reference[0] > reference[0][-1] - 3 * measured_period
        amplitude = 0.5 * float(np.ptp((reference[1] - reference[2])[last]))
        common = float(np.mean(0.5 * (reference[1] + reference[2])[last]))

        # Read the tank's noise at points of the measured cycle, and the core's low-frequency sources
        say("noise: tank at points of the cycle, tail current and varactor bias")
        tank, tail = side_by_side(
            lambda: run("noise_tank", codes | {"vtune": vtune, "common": common, "amplitude": amplitude, "phases": TANK_PHASES,
                                               "carrier": 1 / measured_period}).folder,
            lambda: run("noise_tail", codes | {"vtune": vtune, "common": common}).folder)
        return reference, phases, shifts, _tank_noise(tank, TANK_PHASES), tail

    # Run the oscillator's chain beside the pump, filter and divider noise
    say("noise: pump, filter, pump on-time and divider edges beside the oscillator")
    (reference, phases, shifts, (white, flicker), tail_folder), vtune_folder, pulse, divider_folder = side_by_side(
        oscillator_chain,
        lambda: run("noise_vtune", {"vtune": vtune, "icp": ICP_DEFAULT}).folder,
        lambda: run("noise_pulse", {"vtune": vtune, "icp": ICP_DEFAULT}),
        lambda: run("noise_divider", {}).folder)
    t_ref, ref_p, ref_n, _, _, clock_ap, divider_ap, latch_p, latch_n = reference[:9]
    isf_mean, isf_rms = isf_statistics(phases, shifts)
    tail_f, tail_density = read_spectrum(tail_folder / "noise_tail.data")
    varactor = [read_spectrum(tail_folder / f"noise_varactor_{group}.data") for group in (1, 2, 3)]
    pump_f, pump_noise = read_spectrum(vtune_folder / "noise_pump.data")
    filter_f, filter_noise = read_spectrum(vtune_folder / "noise_filter.data")
    on_time = 0.5 * (logged_figure(pulse.log, "up_on") + logged_figure(pulse.log, "down_on"))

    # Turn the edge noise into timing noise
    converter = read_spectrum(divider_folder / "noise_converter.data")
    latch = read_spectrum(divider_folder / "noise_latch.data")
    gate = read_spectrum(divider_folder / "noise_gate.data")
    edge_t, edge_v = measure.read_columns(divider_folder / "noise_divider_edges.data")[:2]
    half_run = t_ref[-1] / 2
    clock_sigma = edge_jitter(*converter, edge_slope(t_ref, clock_ap, after=half_run))
    divider_sigma = edge_jitter(*converter, edge_slope(t_ref, divider_ap, after=half_run))
    latch_sigma = edge_jitter(*latch, edge_slope(t_ref, latch_p - latch_n, after=half_run))
    gate_sigma = edge_jitter(*gate, edge_slope(edge_t, edge_v, after=2e-9))
    feedback_sigma = math.sqrt(DIVIDER_LATCHES * latch_sigma ** 2 + divider_sigma ** 2
                               + (TSPC_GATES + PFD_GATES) * gate_sigma ** 2)

    # Build each source's free-running density, rad^2/Hz, the divider and reference ones at the reference input
    offsets = offsets_grid()
    omega = 2 * math.pi * offsets
    white_part, flicker_part = tank_frequency_noise(phases, shifts, white, flicker, offsets)
    k_tail = found.k_tail[found.tail] * 1e9
    varactor_volts = np.mean([log_interpolate(f, d ** 2, offsets) for f, d in varactor], axis=0)
    impedance = np.abs(filter_impedance(found, offsets)) ** 2
    pump_current = log_interpolate(pump_f, pump_density(pump_f, pump_noise, on_time * REFERENCE_HZ), offsets)
    free = {
        "tank": (white_part + flicker_part) / omega ** 2,
        "tail": k_tail ** 2 * log_interpolate(tail_f, tail_density ** 2, offsets) / offsets ** 2,
        "varactor": found.kvco ** 2 * varactor_volts / offsets ** 2,
        "filter": found.kvco ** 2 * impedance * log_interpolate(filter_f, filter_noise ** 2, offsets) / offsets ** 2,
        "pump": found.kvco ** 2 * impedance * pump_current / offsets ** 2,
        "divider": np.full_like(offsets, white_edge_phase(feedback_sigma, REFERENCE_HZ, REFERENCE_HZ)),
        "buffer": np.full_like(offsets, white_edge_phase(clock_sigma, CARRIER_HZ, CARRIER_HZ)),
        "reference": reference_phase(offsets),
    }
    # Shape them by the loop and integrate
    supply = pushing ** 2 * SUPPLY_NOISE_V ** 2 / (BAND_HZ[1] - BAND_HZ[0]) / offsets ** 2
    closed = model.closed_loop(found.loop(), offsets)
    figures, spectra = summarise(offsets, free, closed, supply)

    # Report the ISF and the tank's 1/f^3 corner in the log, since they can fall far below any unit's range
    if white_part <= 0:
        raise MeasureError("the tank's white noise came out as zero")
    corner_hz = offsets[0] * flicker_part[0] / white_part
    say(f"noise: ISF rms {isf_rms * 1e-12:.4f} rad/pC, mean {isf_mean * 1e-12:.4f} rad/pC, "
        f"tank 1/f^3 corner {corner_hz:.3g} Hz")
    figures |= {
        "pump_on_ps": on_time * 1e12,
        "buffer_edge_fs": clock_sigma * 1e15,
        "feedback_edge_fs": feedback_sigma * 1e15,
        "noise_cpu_s": sum(cpu.values()),
    }
    spectra["corner"] = getattr(corner, "name", "?")
    say(f"noise: jitter {figures['jitter_ps']:.3f} ps rms estimated, "
        f"oscillator {figures['phase_noise_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, {sum(cpu.values()):.0f} CPU-s")
    return figures, spectra
