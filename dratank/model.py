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
    lag_share: float          # share of the tuning gain that reaches the tank through the varactor bias lag
    lag_tau: float            # time constant of that lag, s
    n: int = 32
    fref: float = 100e6
    c_port: float = 0.0       # oscillator's tuning port once its varactor gates have settled, F, beside c2
    c_port_once: float = 0.0  # the same at once, before the gates move
    port_tau: float = 0.0     # time constant of the port's late charge, s, lag_tau where 0

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "lag_tau", "n", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"loop parameter {name} must be positive and finite, not {value!r}")
        share = self.lag_share
        if not (isinstance(share, (int, float)) and math.isfinite(share) and -1 < share < 1):
            raise MeasureError(f"the lag share must lie between -1 and 1, not {share!r}")
        if not (math.isfinite(self.c_port) and math.isfinite(self.c_port_once) and 0 <= self.c_port_once <= self.c_port):
            raise MeasureError(f"the port capacitance at once ({self.c_port_once!r}) must lie between 0 and its settled value ({self.c_port!r})")
        if not (math.isfinite(self.port_tau) and self.port_tau >= 0):
            raise MeasureError(f"the port's time constant must be zero or positive, not {self.port_tau!r}")

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def timing_gain(self):
        """Seconds of feedback edge moved by one volt-second of tuning."""
        return self.kvco / (self.n * self.fref)

    def state_matrices(self):
        """State x = (v1 on C1, vtune, v_lag) as dx/dt = a x + b i, and the tank's vtune_eff = c x.

        The varactors see vtune_eff = (1 - share) vtune + share v_lag, where v_lag follows vtune
        through the bias network's first-order lag, dv_lag/dt = (vtune - v_lag) / tau. A tuning port
        whose charge comes partly late adds a fourth state v_port, which follows vtune with port_tau,
        and takes c_port_once dvtune/dt + (c_port - c_port_once) dv_port/dt beside c2.
        """
        rc1, tau = self.r * self.c1, self.lag_tau
        shunt, late = self.c2 + self.c_port_once, self.c_port - self.c_port_once
        a = np.array([[-1 / rc1, 1 / rc1, 0.0],
                      [1 / (self.r * shunt), -1 / (self.r * shunt), 0.0],
                      [0.0, 1 / tau, -1 / tau]])
        b = np.array([0.0, 1 / shunt, 0.0])
        c = np.array([0.0, 1 - self.lag_share, self.lag_share])
        if late == 0:
            return a, b, c

        # Take the port's late charge through its own lag
        port_tau = self.port_tau or tau
        a = np.pad(a, ((0, 1), (0, 1)))
        a[1, 1] -= late / (port_tau * shunt)
        a[1, 3] = late / (port_tau * shunt)
        a[3, 1], a[3, 3] = 1 / port_tau, -1 / port_tau
        return a, np.append(b, 0.0), np.append(c, 0.0)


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
    a, b, c = loop.state_matrices()
    step, integral = _propagators(a, loop.period)
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * loop.period)
    gain = []
    for one in np.atleast_1d(z):
        h = one * c @ integral @ np.linalg.solve(one * np.eye(a.shape[0]) - step, b)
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
    reference edge. tuning(v) gives the oscillator frequency against the tank's vtune_eff; without it the
    gain is linear about the start voltage vtune0. pump, a pair of functions of vtune, gives the up and
    down currents as the pump's compliance shapes them; without it both are loop.icp. The tuning curve
    and the pump may be swapped between edges, as a relock's pump code or a temperature change does.
    C1 starts at c1_voltage and the lag at lag_voltage, each at vtune0 when not given.
    """

    def __init__(self, loop, vtune0=0.0, tuning=None, pump=None, substeps=24, c1_voltage=None, lag_voltage=None):
        self.loop = loop
        self.target = loop.n * loop.fref
        self.period = loop.period
        self.substeps = substeps
        self.pump = pump
        if tuning is None:

            def tuning(v):
                return self.target + loop.kvco * (v - vtune0)

        self.tuning = tuning
        self.a, self.b, self.c = loop.state_matrices()
        self.state = np.array([vtune0 if c1_voltage is None else c1_voltage, vtune0,
                               vtune0 if lag_voltage is None else lag_voltage], dtype=float)
        self.state = np.append(self.state, np.full(self.a.shape[0] - 3, vtune0))
        self.carried = 0.0
        self.error = 0.0
        self._cache = {}

    @property
    def vtune(self):
        return float(self.state[1])

    @property
    def tank_vtune(self):
        """vtune_eff, the tuning voltage that the varactors see through the lag."""
        return float(self.c @ self.state)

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
        tank = [self.c @ state]
        for _ in range(self.substeps):
            state = propagator @ state + drive * self._current(direction, state[1])
            tank.append(self.c @ state)
        excess = np.array([self.tuning(v) for v in tank]) - self.target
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


def settle(loop, error0, cycles, tuning=None, vtune0=None, substeps=24, pump=None, boost=None, c1_voltage=None, lag_voltage=None):
    """Phase error at each reference edge after a start with error0, as Relock steps it.

    boost, a count and a pair of pump functions, gives the currents of the first count reference
    cycles, as a relock runs them at a higher pump code; pump gives them afterwards.
    """
    boost_cycles, boost_pump = boost if boost is not None else (0, None)
    relock = Relock(loop, 0.0 if vtune0 is None else vtune0, tuning, boost_pump if boost_cycles > 0 else pump, substeps, c1_voltage,
                    lag_voltage)
    errors = [relock.start(error0)]
    for cycle in range(cycles):
        if cycle == boost_cycles:
            relock.pump = pump
        errors.append(relock.step())
    return np.array(errors)
