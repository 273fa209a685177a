"""Waveform and table measurements."""

import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import least_squares, minimize_scalar


class MeasureError(ValueError):
    """A measurement could not be made from the data given."""


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = _series(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level=0.0, min_cycles=10):
    """Mean frequency over the whole cycles between the first and last rising crossing."""
    edges = crossings(t, v, level, "rise")
    if edges.size < min_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings, {min_cycles + 1} needed")
    periods = np.diff(edges)
    if periods.max() > 1.5 * periods.min():
        raise MeasureError("the period moves by more than half within the record, so it has not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def trapezoid_slowing(t, freq):
    """Share by which the trapezoidal rule slows a sine of freq at the steps of the time vector t.

    Each step h lags the phase by (w h)^3 / 12, so over the record the frequency falls by the
    step-weighted mean of (w h)^2 / 12.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise MeasureError("the time vector needs two finite points or more")
    steps = np.diff(t)
    if np.any(steps <= 0):
        raise MeasureError("time does not increase")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError("the frequency must be positive and finite")
    return float((2 * np.pi * freq) ** 2 * np.sum(steps ** 3) / (12 * np.sum(steps)))


def read_columns(path, names=None):
    """Columns of a whitespace-separated text file, with or without a header line of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]
    try:
        rows = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] == 0 or len({len(line) for line in lines}) != 1:
        raise MeasureError(f"{path}: rows are missing or of unequal length")
    if names is None:
        return rows.T
    if header is None or any(name not in header for name in names):
        raise MeasureError(f"{path} lacks the columns {', '.join(names)}")
    return [rows[:, header.index(name)] for name in names]


def band_overlap(low_edges, high_edges):
    """Least overlap of adjacent bands as a share of the narrower band, in per cent.

    low_edges[b] and high_edges[b] are the frequencies of band b at the two ends of the tuning window.
    """
    low = np.asarray(low_edges, dtype=float)
    high = np.asarray(high_edges, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise MeasureError("band edges must be two lists of equal length, two bands or more")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band edge is not finite")
    bottom, top = np.minimum(low, high), np.maximum(low, high)
    span = top - bottom
    if np.any(span <= 0):
        raise MeasureError("a band does not tune")
    shared = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    share = shared / np.minimum(span[:-1], span[1:])
    return 100.0 * share.min(), int(share.argmin())


def zero_crossing(x, y):
    """The x at which y changes sign, linearly interpolated; exactly one change is allowed."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("x and y must be equal lists of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    sign = np.sign(y)
    exact = np.nonzero(sign == 0)[0]
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if exact.size + changes.size == 0:
        raise MeasureError("y does not change sign over the range")
    if exact.size + changes.size > 1:
        raise MeasureError("y changes sign more than once")
    if exact.size:
        return float(x[exact[0]])
    i = changes[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def edge_errors(reference, feedback, period):
    """Feedback edge time minus the nearest reference edge time, for each reference edge that has one.

    Returns (reference edge times, errors). A reference edge whose nearest feedback edge lies more
    than half a period away has none.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    if period <= 0 or not math.isfinite(period):
        raise MeasureError("the period must be positive")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 else np.zeros(reference.size, int)
    if feedback.size > 1:
        earlier, later = feedback[index - 1], feedback[index]
        nearest = np.where(np.abs(earlier - reference) <= np.abs(later - reference), earlier, later)
    else:
        nearest = np.full(reference.size, feedback[0])
    error = nearest - reference
    keep = np.abs(error) <= period / 2
    if not keep.any():
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return reference[keep], error[keep]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def filter_impedance(freq, r, c1, c2):
    """Impedance of R in series with C1, both shunted by C2."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def fit_filter(freq, impedance, tolerance=0.05):
    """R, C1 and C2 of a second-order filter from its impedance; the fit must hold within tolerance everywhere."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or freq.size < 6:
        raise MeasureError("the filter fit needs six or more frequencies with an impedance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))) or np.any(freq <= 0) or np.any(impedance == 0):
        raise MeasureError("a filter impedance point is not finite or is zero")

    def misfit(p):
        error = np.log(filter_impedance(freq, *np.exp(p)) / impedance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(misfit, np.log([27e3, 8.8e-12, 0.68e-12]))
    worst_error = float(np.max(np.abs(misfit(result.x))))
    if worst_error > tolerance:
        raise MeasureError(f"the impedance does not fit one R with two capacitors: {100 * worst_error:.1f} % off")
    r, c1, c2 = np.exp(result.x)
    return float(r), float(c1), float(c2)


def spur_dbc(t, v, fref, kvco, periods=2):
    """Reference spur of a tuning ripple, from its component at fref over the last whole periods.

    The ripple is taken with its straight-line drift removed. A tone of amplitude V at fref frequency-modulates
    the oscillator with index kvco V / fref, and each first sideband lies 20 log10(index / 2) below the carrier.
    """
    t, v = _series(t, v)
    span = periods / fref
    if t[-1] - t[0] < span * 0.999:
        raise MeasureError(f"the record is shorter than {periods} reference periods")
    if kvco <= 0 or fref <= 0:
        raise MeasureError("the oscillator gain and the reference frequency must be positive")
    grid = np.linspace(t[-1] - span, t[-1], 200 * periods, endpoint=False)
    # Remove the drift as the line through the ends, which are whole periods apart
    start, end = np.interp([t[-1] - span, t[-1]], t, v)
    ripple = np.interp(grid, t, v) - (start + (end - start) * (grid - grid[0]) / span)
    tone = 2 * abs(np.mean(ripple * np.exp(-2j * np.pi * fref * grid)))
    if tone == 0:
        raise MeasureError("the ripple has no component at the reference frequency")
    return 20 * math.log10(kvco * tone / fref / 2)


def cycle_swings(t, v):
    """Start time and peak amplitude, (max - min) / 2, of every whole cycle between rising zero crossings."""
    t, v = _series(t, v)
    edges = crossings(t, v, 0.0, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two rising zero crossings")
    starts, amplitudes = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (t > begin) & (t < end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"the cycle at {begin:.4g} s holds fewer than four samples")
        starts.append(begin)
        amplitudes.append(0.5 * (v[inside].max() - v[inside].min()))
    return np.array(starts), np.array(amplitudes)


def missing_edges(edges, period, end):
    """Number of edges missing from a clock of the given period, from its first edge to time end.

    A gap of one and a half periods or more counts the edges that it lacks, as does the time
    from the last edge to end.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or period <= 0:
        raise MeasureError("a clock needs two edges and a positive period")
    if end < edges[-1]:
        raise MeasureError("the record ends before the clock's last edge")
    gaps = np.append(np.diff(edges), end - edges[-1] + 0.5 * period)
    if np.any(gaps[:-1] <= 0):
        raise MeasureError("the edges do not increase")
    return int(np.sum(np.maximum(np.round(gaps / period) - 1, 0)))


def _settled(starts, amplitudes, step, end, settle):
    """Cycle amplitudes over settle before the step and over settle before end."""
    before = amplitudes[(starts >= step - settle) & (starts < step)]
    after = amplitudes[(starts >= end - settle) & (starts < end)]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"the swing holds no whole cycle around the step at {step:.4g} s")
    return before, after


def code_step(starts, amplitudes, edges, step, end, settle):
    """Swing share and period change across a code step at time step, settled again by time end.

    The share is the least cycle amplitude from the step to end over the smaller of the settled
    amplitudes before and after, each the mean over settle before the step and before end. The
    period change is the largest change of a period ending after the step and by end, against the
    last period that ended before the step.
    """
    before, after = _settled(starts, amplitudes, step, end, settle)
    across = amplitudes[(starts >= step) & (starts < end)]
    if across.size == 0:
        raise MeasureError(f"the swing holds no whole cycle after the step at {step:.4g} s")
    periods = np.diff(edges)
    ends = edges[1:]
    earlier = periods[ends < step]
    later = periods[(ends >= step) & (ends <= end)]
    if earlier.size == 0:
        raise MeasureError(f"the divider holds no whole period before the step at {step:.4g} s")
    # A divider that stopped leaves its last period open, and it counts as long as it has lasted
    if later.size == 0:
        later = np.array([end - edges[edges <= end][-1]])
        if later[0] <= earlier[-1]:
            raise MeasureError(f"the divider holds no whole period after the step at {step:.4g} s")
    share = across.min() / min(before.mean(), after.mean())
    return share, float(np.max(np.abs(later - earlier[-1])))


def step_time_constant(starts, amplitudes, step, end, settle):
    """Time after a step at which the cycle amplitudes come within 1/e of the step of their settled value for good.

    The settled values are the means over settle before the step and before end, and a swing that
    still moves in the second of those windows fails.
    """
    before, after = _settled(starts, amplitudes, step, end, settle)
    size = after.mean() - before.mean()
    if abs(size) < 1e-3 * after.mean():
        raise MeasureError(f"the step at {step:.4g} s moves the swing by under 0.1 %")
    half = after.size // 2
    if abs(after[half:].mean() - after[:half].mean()) > abs(size) / 8:
        raise MeasureError(f"the swing still moves before {end:.4g} s")
    inside = (starts >= step) & (starts < end)
    times, values = starts[inside], amplitudes[inside]
    outside = np.nonzero(np.abs(values - after.mean()) > abs(size) / math.e)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        raise MeasureError(f"the swing has not settled by {end:.4g} s")
    return float(times[outside[-1] + 1] - step)


def near_run(t, near, reference, level, since, lead=1e-9):
    """Reference cycles after since, ending at the last reference edge, in which near stayed high without a break.

    near is read lead before each reference edge, late in the cycle that the edge closes, where the lock
    detector's output has long settled.
    """
    t, near = _series(t, near)
    reference = np.asarray(reference, dtype=float)
    samples = reference[(reference - lead > since) & (reference - lead >= t[0])]
    if samples.size == 0:
        raise MeasureError("no reference edge falls after the start of the count")
    high = np.interp(samples - lead, t, near) > level
    breaks = np.nonzero(~high)[0]
    return int(samples.size if breaks.size == 0 else samples.size - 1 - breaks[-1])


def cycle_frequency(t, v):
    """Middle and frequency of every whole cycle between rising zero crossings."""
    edges = crossings(t, v, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three rising zero crossings")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def tuning_lag(t, stepped, held, step, skip=1e-9, before=1.5e-9):
    """Late share a, time constant tau and size dF of an oscillator's response to a step of vtune at time step.

    stepped and held are the differential outputs of twin oscillators. The stepped twin's vtune rises at
    step to the voltage at which the held twin sat from the start, so before the step their frequencies
    differ by the whole settled response dF, and after it by the late part alone, a dF exp(-(t - step) / tau),
    which ends at zero. Both twins drift alike as their varactor gates settle from the start, so the
    difference leaves the drift out. The fit starts skip after the step, past the step's own phase kick.
    """
    t, stepped = _series(t, stepped)
    held = _series(t, held)[1]
    middle, freq = cycle_frequency(t, stepped)
    held_middle, held_freq = cycle_frequency(t, held)
    difference = np.interp(middle, held_middle, held_freq) - freq
    period = float(np.median(np.diff(middle)))

    # Take the cycles wholly inside the window before the step and those from skip after it
    whole = difference[(middle - period / 2 >= step - before) & (middle + period / 2 < step)]
    keep = middle - period / 2 > step + skip
    x, y = middle[keep] - step, difference[keep]
    if whole.size < 3 or y.size < 20:
        raise MeasureError(f"the record holds {whole.size} cycles before the step and {y.size} after it, 3 and 20 needed")
    size = float(np.mean(whole))
    if not size > 0:
        raise MeasureError(f"the held twin runs {size / 1e6:.3g} MHz above the stepped one before the step, so vtune does not raise the frequency")
    if np.std(whole) > 0.05 * size:
        raise MeasureError(f"the twins' difference before the step wanders by {np.std(whole) / 1e6:.3g} MHz")

    def fit(log_tau):
        basis = np.exp(-x / math.exp(log_tau))
        late = float(basis @ y / (basis @ basis))
        return late, y - late * basis

    # Search tau on a log grid from a few cycles to a hundred records, then refine about the best
    span = float(x[-1])
    grid = np.linspace(math.log(4 * period), math.log(100 * span), 600)
    errors = [np.sum(fit(value)[1] ** 2) for value in grid]
    index = int(np.argmin(errors))
    if index in (0, grid.size - 1):
        raise MeasureError("the late part's time constant lies at the end of the search")
    result = minimize_scalar(lambda value: np.sum(fit(value)[1] ** 2), bounds=(grid[index - 1], grid[index + 1]), method="bounded")
    tau = math.exp(result.x)
    late, residual = fit(result.x)
    if np.sqrt(np.mean(residual ** 2)) > 0.05 * size:
        raise MeasureError(f"the response does not fit one lag: {100 * np.sqrt(np.mean(residual ** 2)) / size:.1f} % of the step off")
    if span < 0.3 * tau:
        raise MeasureError(f"the record after the step ({span * 1e9:.1f} ns) is shorter than 0.3 time constants ({tau * 1e9:.1f} ns)")
    share = late / size
    if not 0 < share < 1:
        raise MeasureError(f"the late share {share:.3g} is not between 0 and 1")
    return float(share), float(tau), size


def lag_fit(x, y, shortest):
    """settled, late and tau of y = settled - late exp(-x / tau), by least squares, with the fit's rms error.

    tau is searched on a log grid from shortest to a hundred records, then refined about the best.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 20 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"a lag fit needs twenty finite points or more, not {x.size}")

    def fit(log_tau):
        basis = np.column_stack([np.ones_like(x), -np.exp(-x / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
        return coefficients, y - basis @ coefficients

    span = float(x[-1])
    grid = np.linspace(math.log(shortest), math.log(100 * span), 600)
    errors = [np.sum(fit(value)[1] ** 2) for value in grid]
    index = int(np.argmin(errors))
    if index in (0, grid.size - 1):
        raise MeasureError("the lag's time constant lies at the end of the search")
    result = minimize_scalar(lambda value: np.sum(fit(value)[1] ** 2), bounds=(grid[index - 1], grid[index + 1]), method="bounded")
    (settled, late), residual = fit(result.x)
    return float(settled), float(late), math.exp(result.x), float(np.sqrt(np.mean(residual ** 2)))


def largest_steps(points, stop, largest, spare=0.02):
    """Check that a transient run to stop took nearly every step at its largest.

    points counts the run's time points. Two runs that take every step at the largest share the
    trapezoidal rule's slowing, so it drops out of their difference; at most spare of the steps may
    be shorter, as at the start and at a source's corners.
    """
    if not (points > 0 and stop > 0 and largest > 0) or not all(math.isfinite(x) for x in (points, stop, largest)):
        raise MeasureError(f"a run of {points} points to {stop:.3g} s at {largest:.3g} s steps can't be read")
    most = (1 + spare) * stop / largest + 1
    if points > most:
        raise MeasureError(f"the run took {points:.0f} time points to {stop * 1e9:.3g} ns, over the {most:.0f} of "
                           f"{largest * 1e12:.3g} ps steps, so its steps were not all the largest")


@dataclasses.dataclass
class TuningPort:
    kvco: float               # settled tuning gain, Hz/V
    share_once: float         # share of it that arrives with the step
    tau: float                # time constant of the rest, s
    c_settled: float          # port capacitance once the varactor gates have settled, F
    c_once: float             # port capacitance at the step, F
    charge_tau: float         # time constant of the charge's late part, s
    freq: float               # settled frequency at the middle of the step, Hz, trapezoidal slowing removed

    @property
    def kvco_once(self):
        return self.share_once * self.kvco


def tuning_port(t, stepped, held, charge_stepped, charge_held, vtune_stepped, vtune_held, step, skip=1e-9, before=2e-9, end=10e-9):
    """Tuning gain and port capacitance of an oscillating core, at once and settled, from a step of vtune.

    stepped and held are the differential outputs of two runs of one oscillator, charge_stepped and charge_held
    the charges that their tuning ports have taken, and vtune_stepped and vtune_held their tuning
    voltages, which may carry the tank's harmonics. The stepped run's vtune rises at step, and the held
    one stays where the other started. The step's size is the runs' difference of vtune over whole
    cycles after skip, which must stay within 2 % over the record. Their frequency difference after the
    step, read from the zero crossings, and their charge difference, sampled at each run's rising
    crossings so that the tank's harmonics drop out, each follow settled - late exp(-(t - step) / tau).
    The fits start skip after the step, past its phase kick, and the record must cover three time
    constants. freq is the runs' mean frequency over the last end of the record.
    """
    t, stepped = _series(t, stepped)
    held = _series(t, held)[1]
    charge_stepped = _series(t, charge_stepped)[1]
    charge_held = _series(t, charge_held)[1]
    vtune_stepped = _series(t, vtune_stepped)[1]
    vtune_held = _series(t, vtune_held)[1]

    # Take the step's size from vtune averaged over each of the stepped run's cycles
    edges = crossings(t, stepped, 0.0, "rise")
    applied = np.concatenate([[0.0], cumulative_trapezoid(vtune_stepped - vtune_held, t)])
    cycles = np.diff(np.interp(edges, t, applied)) / np.diff(edges)
    after = edges[:-1] > step + skip
    if np.count_nonzero(after) < 20:
        raise MeasureError("the record holds under twenty cycles after the step")
    size = float(np.mean(cycles[after]))
    wander = float(np.max(np.abs(cycles[after] - size)))
    if not size > 0 or wander > 0.02 * size:
        raise MeasureError(f"vtune steps by {size * 1e3:.3g} mV and wanders by {wander * 1e3:.3g} mV from it after the step")
    middle, freq = cycle_frequency(t, stepped)
    held_middle, held_freq = cycle_frequency(t, held)
    period = float(np.median(np.diff(middle)))
    if middle[0] > step - before or held_middle[-1] < t[-1] - end:
        raise MeasureError("the runs do not oscillate over the whole record")

    # Take the frequency difference, nothing before the step and the lag after it
    difference = freq - np.interp(middle, held_middle, held_freq)
    whole = (middle - period / 2 >= step - before) & (middle + period / 2 < step)
    keep = middle - period / 2 > step + skip
    if np.count_nonzero(whole) < 3 or np.count_nonzero(keep) < 20:
        raise MeasureError(f"the record holds {np.count_nonzero(whole)} cycles before the step and {np.count_nonzero(keep)} after it, 3 and 20 needed")
    settled, late, tau, error = lag_fit(middle[keep] - step, difference[keep], 4 * period)
    if not settled > 0:
        raise MeasureError(f"the stepped run settles {-settled / 1e6:.3g} MHz below the held one, so vtune does not raise the frequency")
    if abs(np.mean(difference[whole])) > 0.05 * settled or error > 0.05 * settled:
        raise MeasureError(f"the runs differ by {np.mean(difference[whole]) / 1e6:.3g} MHz before the step, and the lag fits within "
                           f"{100 * error / settled:.1f} % of the step")
    share_once = (settled - late) / settled
    if not 0 < share_once <= 1:
        raise MeasureError(f"the share at once {share_once:.3g} is not between 0 and 1")

    # Sample each run's charge at its own rising crossings, where the tank's harmonics repeat
    held_edges = crossings(t, held, 0.0, "rise")
    taken = np.interp(edges, t, charge_stepped) - np.interp(edges, held_edges, np.interp(held_edges, t, charge_held))
    inside = (edges >= held_edges[0]) & (edges <= held_edges[-1])
    edges, taken = edges[inside], taken[inside]
    first = (edges >= step - before) & (edges < step)
    after = edges > step + skip
    if np.count_nonzero(first) < 3 or np.count_nonzero(after) < 20:
        raise MeasureError("the charge record is too short about the step")
    charge, charge_late, charge_tau, charge_error = lag_fit(edges[after] - step, taken[after] - np.mean(taken[first]), 4 * period)
    if not charge > 0:
        raise MeasureError("the stepped port takes no charge, so the currents are missing or of the wrong sign")
    if charge_error > 0.05 * charge or np.ptp(taken[first]) > 0.05 * charge:
        raise MeasureError(f"the charge does not follow one lag: {100 * charge_error / charge:.1f} % of the step off")

    span = float(t[-1] - step)
    if span < 3 * max(tau, charge_tau):
        raise MeasureError(f"the record after the step ({span * 1e9:.0f} ns) covers under three time constants ({max(tau, charge_tau) * 1e9:.1f} ns)")

    # Mean settled frequency of the runs, with the trapezoidal rule's slowing removed
    last = t >= t[-1] - end
    mean = 0.5 * (frequency(t[last], stepped[last]) + frequency(t[last], held[last]))
    mean /= 1 - trapezoid_slowing(t[last], mean)
    return TuningPort(settled / size, share_once, tau, charge / size, (charge - charge_late) / size, charge_tau, float(mean))


def cycle_counts(t, v, edges):
    """Rising zero crossings of v between each pair of consecutive edges, counted from each edge to just before the next."""
    t, v = _series(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the count needs two edges or more, in order")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("an edge lies outside the record")
    rising = crossings(t, v, 0.0, "rise")
    return np.diff(np.searchsorted(rising, edges)).astype(int)


def correction(t, v, edge, period, window=5e-9):
    """Move of v's mean over the period after edge from its mean over the window before edge.

    v is a tuning voltage that carries the tank's ripple, so each side is a mean over many of its cycles.
    """
    t, v = _series(t, v)
    if not (period > 0 and window > 0 and math.isfinite(period) and math.isfinite(window) and math.isfinite(edge)):
        raise MeasureError("the edge, period and window must be finite, and the period and window positive")
    if edge - window < t[0] or edge + period > t[-1]:
        raise MeasureError("the record does not cover the window before the edge and the period after it")

    def mean(start, stop):
        inside = t[(t > start) & (t < stop)]
        grid = np.concatenate([[start], inside, [stop]])
        return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))

    return mean(edge, edge + period) - mean(edge - window, edge)
