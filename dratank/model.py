"""Sampled model of the charge-pump loop."""

import dataclasses
import math

import numpy as np
from scipy.linalg import expm

from .measure import MeasureError


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float                # pump current, A
    r: float                  # filter series resistor, ohm
    c1: float                 # filter series capacitor, F
    c2: float                 # filter shunt capacitor with the pump and tuning loads, F
    kvco: float               # oscillator gain at lock, Hz/V
    n: int = 32
    fref: float = 100e6

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"loop parameter {name} must be positive and finite, not {value!r}")

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def timing_gain(self):
        """Seconds of feedback edge moved by one volt-second of tuning."""
        return self.kvco / (self.n * self.fref)

    def filter_matrices(self):
        """State (v1 on C1, v2 = vtune) as dx/dt = a x + b i."""
        a = np.array([[-1 / (self.r * self.c1), 1 / (self.r * self.c1)],
                      [1 / (self.r * self.c2), -1 / (self.r * self.c2)]])
        b = np.array([0.0, 1 / self.c2])
        return a, b


def _propagators(a, duration):
    """exp(a t) and its integral over [0, duration]."""
    size = a.shape[0]
    block = np.zeros((2 * size, 2 * size))
    block[:size, :size] = a
    block[:size, size:] = np.eye(size)
    whole = expm(block * duration)
    return whole[:size, :size], whole[:size, size:]


def loop_gain(loop, frequencies):
    """Open-loop gain of the sampled loop, with the pump charge taken as an impulse at the reference edge."""
    a, b = loop.filter_matrices()
    step, integral = _propagators(a, loop.period)
    c = np.array([0.0, 1.0])
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * loop.period)
    gain = []
    for one in np.atleast_1d(z):
        h = one * c @ integral @ np.linalg.solve(one * np.eye(2) - step, b)
        gain.append(loop.timing_gain * loop.icp * h / (one - 1))
    return np.array(gain)


def _grid(loop):
    return np.logspace(3, math.log10(0.499 * loop.fref), 4000)


def crossover(loop):
    """Frequency where the open-loop gain falls through one."""
    grid = _grid(loop)
    magnitude = np.abs(loop_gain(loop, grid))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the open-loop gain does not cross one within the grid")
    i = below[0]
    x0, x1 = math.log(grid[i - 1]), math.log(grid[i])
    y0, y1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    return math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


def phase_margin(loop):
    """180 degrees plus the phase of the open-loop gain at the crossover."""
    gain = loop_gain(loop, [crossover(loop)])[0]
    return 180.0 + math.degrees(np.angle(gain))


def closed_loop(loop, frequencies):
    gain = loop_gain(loop, frequencies)
    return gain / (1 + gain)


def bandwidth(loop):
    """-3 dB frequency of the closed-loop transfer from reference phase to output phase."""
    grid = _grid(loop)
    magnitude = np.abs(closed_loop(loop, grid))
    if magnitude[0] < 0.99:
        raise MeasureError("the closed loop does not track at the lowest frequency")
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("the closed-loop gain does not fall 3 dB within the grid")
    i = below[0]
    x0, x1 = math.log(grid[i - 1]), math.log(grid[i])
    y0, y1 = magnitude[i - 1] - 1 / math.sqrt(2), magnitude[i] - 1 / math.sqrt(2)
    return math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


class Relock:
    """Phase error (feedback minus reference edge time, s) from one reference edge to the next.

    The pump drives the filter for the width of each error, so large errors are modelled as they happen:
    up from a reference edge to a late feedback edge, down from an early feedback edge to the next
    reference edge. tuning(v) gives the oscillator frequency against vtune; without it the gain is linear
    about the start voltage vtune0. pump, a pair of functions of vtune, gives the up and down currents
    as the pump's compliance shapes them; without it both are loop.icp. The tuning curve and the pump
    may be swapped between edges, as a relock's pump code or a temperature change does. C1 starts at
    c1_voltage, or at vtune0 when that is not given.
    """

    def __init__(self, loop, vtune0=0.0, tuning=None, pump=None, substeps=24, c1_voltage=None):
        self.loop = loop
        self.target = loop.n * loop.fref
        self.period = loop.period
        self.substeps = substeps
        self.pump = pump
        if tuning is None:

            def tuning(v):
                return self.target + loop.kvco * (v - vtune0)

        self.tuning = tuning
        self.a, self.b = loop.filter_matrices()
        self.state = np.array([vtune0 if c1_voltage is None else c1_voltage, vtune0], dtype=float)
        self.carried = 0.0
        self.error = 0.0
        self._cache = {}

    @property
    def vtune(self):
        return float(self.state[1])

    def _current(self, direction, v):
        if direction == 0:
            return 0.0
        if self.pump is None:
            return direction * self.loop.icp
        return self.pump[0](v) if direction > 0 else -self.pump[1](v)

    def _segment(self, state, direction, duration):
        """State after the pump drives for duration (direction +1 up, -1 down, 0 off), and the integral of the frequency error."""
        if duration <= 0:
            return state, 0.0
        step = duration / self.substeps
        key = round(step * 1e18)
        if key not in self._cache:
            propagator, integral = _propagators(self.a, step)
            self._cache[key] = propagator, integral @ self.b
        propagator, drive = self._cache[key]
        values = [state[1]]
        for _ in range(self.substeps):
            state = propagator @ state + drive * self._current(direction, state[1])
            values.append(state[1])
        excess = np.array([self.tuning(v) for v in values]) - self.target
        return state, float(np.trapezoid(excess, dx=step))

    def _interval(self, up, down):
        state, total = self.state, 0.0
        for direction, duration in ((1, up), (0, self.period - up - down), (-1, down)):
            state, excess = self._segment(state, direction, duration)
            total += excess
        return state, total

    def start(self, error0):
        """Take the first pair's error; an early first feedback edge starts its down pulse at once."""
        self.error = float(error0)
        self.state, self.carried = self._segment(self.state, -1, min(max(-self.error, 0.0), self.period))
        return self.error

    def step(self):
        """Error of the next pair of edges."""
        error = self.error
        up = min(max(error, 0.0), self.period)
        end, excess = self._interval(up, 0.0)
        excess += self.carried
        following = error - excess / self.target

        # Redo the interval with the down pulse that an early next edge starts
        for _ in range(3):
            if following >= 0:
                break
            down = min(-following, self.period - up)
            end, excess = self._interval(up, down)
            excess += self.carried
            following = error - excess / self.target
        self.state, self.carried = end, 0.0
        self.error = following
        return following


def settle(loop, error0, cycles, tuning=None, vtune0=None, substeps=24, pump=None, boost=None, c1_voltage=None):
    """Phase error at each reference edge after a start with error0, as Relock steps it.

    boost, a count and a pair of pump functions, gives the currents of the first count reference
    cycles, as a relock runs them at a higher pump code; pump gives them afterwards.
    """
    boost_cycles, boost_pump = boost if boost is not None else (0, None)
    relock = Relock(loop, 0.0 if vtune0 is None else vtune0, tuning, boost_pump if boost_cycles > 0 else pump, substeps, c1_voltage)
    errors = [relock.start(error0)]
    for cycle in range(cycles):
        if cycle == boost_cycles:
            relock.pump = pump
        errors.append(relock.step())
    return np.array(errors)
