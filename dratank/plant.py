"""Analog side of the loop, stepped once a reference cycle for the logic bench."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import model
from .decks import ICP_CODES_UA
from .measure import MeasureError

# Fields that the plant takes at the far temperature too
FAR_FIELDS = ("tuning", "threshold", "threshold_up", "hysteresis", "window", "pump", "boost", "r", "c1", "c2",
              "divider_delay", "near_window", "osc_settle", "pump_wake")


def _finite_numbers(value):
    """Whether value is a finite number or nested lists of them."""
    if isinstance(value, (list, tuple)):
        return all(_finite_numbers(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclasses.dataclass
class Parameters:
    corner: str
    vdd: float
    temperature: float        # calibration temperature, deg C
    far_temperature: float    # the other end of the range, deg C
    bands: list               # frequency of each band at vmid, Hz, index = band code
    tuning: list              # (vtune, f / f(vmid)) of the lock band
    drift: float              # f(far) / f(calibration) - 1 of a held band at vmid
    amplitude: list           # (tail code, peak differential amplitude in V) at band 16
    amplitude_drift: float    # A(far) / A(calibration) - 1 at the trimmed tail code
    setpoint: int             # detector code of the thresholds below
    threshold: float          # rising threshold at setpoint, V
    threshold_up: float       # rising threshold at setpoint + 1, V
    hysteresis: float         # rising less falling threshold, V
    window: list              # vt_low and vt_high trip voltages, V
    pump: list                # (vout, up, down) at the default code 0, V and A
    boost: list               # the same at code 3
    r: float
    c1: float
    c2: float
    lag_share: float          # share of the tuning gain that reaches the tank through the varactor bias lag
    lag_tau: float            # time constant of that lag, s
    divider_delay: float      # divider's first edge after its sampling edge, s
    logic_delays: list        # rising reference edge to the logic's enables at their pins, routed, at the fast and slow corners, s
    retime_delay: float       # rising reference edge to the divider's release through its retiming flop, s
    near_window: list         # lead and lag of the feedback edge inside which lock_detect gives near, s
    preload_counts: int       # divider clock periods that the TSPC counter starts at, off its first output period
    hold_drift: float         # vtune's largest move on the filter over the longest standby that holds it, V
    sync_period: float = 625e-12
    osc_settle: float = 0.0   # oscillator amplitude settling after vco_en, s
    pump_wake: float = 0.0    # pump's full charge after cp_en, s
    swing_settle: float = 0.0 # time constant of the swing after a tail-code step, s
    fref: float = 100e6
    divide: int = 32
    generated_by: str = ""
    far: dict = None          # the FAR_FIELDS at far_temperature, same keys and shapes

    def __post_init__(self):
        if len(self.bands) != 32 or np.any(np.diff(self.bands) >= 0):
            raise MeasureError("the band table needs 32 frequencies that fall with the code")
        volts = [v for v, _ in self.tuning]
        if len(volts) < 3 or np.any(np.diff(volts) <= 0):
            raise MeasureError("the tuning curve needs three or more rising vtune points")
        if not self.threshold_up > self.threshold > 0 or self.hysteresis < 0:
            raise MeasureError("the detector thresholds must rise with the code")
        if not 0 < self.window[0] < self.window[1] < self.vdd:
            raise MeasureError(f"the window thresholds {self.window} are not inside the supply")
        if len(self.logic_delays) != 2 or not all(0 < delay < self.period_ref / 2 for delay in self.logic_delays):
            raise MeasureError(f"the logic delays {self.logic_delays} need a fast and a slow figure inside half a reference period")
        if not (_finite_numbers(self.hold_drift) and 0 <= self.hold_drift < 0.1 * self.vdd):
            raise MeasureError(f"the hold drift {self.hold_drift!r} is not a voltage between 0 and a tenth of the supply")
        if not 0 < self.retime_delay < self.period_ref / 2:
            raise MeasureError(f"the retiming delay {self.retime_delay} is not inside half a reference period")
        if len(self.near_window) != 2 or not all(value > 0 for value in self.near_window):
            raise MeasureError(f"the near window {self.near_window} needs a positive lead and lag")
        if not (_finite_numbers(self.lag_share) and -1 < self.lag_share < 1 and _finite_numbers(self.lag_tau) and self.lag_tau > 0):
            raise MeasureError(f"the tuning lag needs a share between -1 and 1 and a positive time constant, not {self.lag_share!r} "
                               f"and {self.lag_tau!r}")
        if self.far is not None:
            self._check_far()

    def _check_far(self):
        if not isinstance(self.far, dict):
            raise MeasureError(f"the far-temperature values must be a table, not {self.far!r}")
        unknown = set(self.far) - set(FAR_FIELDS)
        if unknown:
            raise MeasureError(f"the far-temperature values have unknown keys {sorted(unknown)}")
        missing = set(FAR_FIELDS) - set(self.far)
        if missing:
            raise MeasureError(f"the far-temperature values lack the keys {sorted(missing)}")
        for name in FAR_FIELDS:
            value = self.far[name]
            if not _finite_numbers(value) or np.shape(value) != np.shape(getattr(self, name)):
                raise MeasureError(f"the far {name} {value!r} is not a finite value shaped as the calibration's")
        for name in ("tuning", "pump", "boost"):
            if np.any(np.abs(np.array(self.far[name])[:, 0] - np.array(getattr(self, name))[:, 0]) > 1e-9):
                raise MeasureError(f"the far {name} is not measured at the calibration's voltages")
        if min(self.far[name] for name in ("r", "c1", "c2")) <= 0:
            raise MeasureError("the far filter values must be positive")
        if min(self.far[name] for name in ("divider_delay", "osc_settle", "pump_wake")) < 0:
            raise MeasureError("the far delays must not be negative")

        # Check the far values as a plant of their own
        dataclasses.replace(self, **self.far, far=None)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        data = json.loads(path.read_text())
        fields = dataclasses.fields(cls)
        unknown = set(data) - {field.name for field in fields}
        if unknown:
            raise MeasureError(f"{path.name} has unknown keys {sorted(unknown)}")
        missing = {field.name for field in fields if field.default is dataclasses.MISSING} - set(data)
        if missing:
            raise MeasureError(f"{path.name} lacks the keys {sorted(missing)}")
        return cls(**data)

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @property
    def period_ref(self):
        return 1 / self.fref

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def target(self):
        return self.divide * self.fref

    @property
    def band_step(self):
        """Mean relative step between adjacent bands."""
        return (self.bands[0] / self.bands[-1]) ** (1 / 31) - 1


def band_table(measured):
    """All 32 band frequencies from some measured ones: 1/f^2 is linear in the code of a binary MIM bank."""
    codes = np.array(sorted(measured), dtype=float)
    if codes.size < 3:
        raise MeasureError("a band table fit needs three measured bands or more")
    inverse = np.array([measured[int(c)] ** -2 for c in codes])
    slope, offset = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise MeasureError("the measured bands do not fall in frequency with the code")
    return [float((offset + slope * code) ** -0.5) for code in range(32)]


class Plant:
    """Oscillator, dividers, peak detector, window comparators and pump-filter loop around the logic.

    scale multiplies every band frequency, so a case can place the target anywhere on the band table.
    sync_wait is the divider synchroniser's wait after a release (0 to sync_period), and logic_delay the
    logic's delay to its enables (the slower routed figure unless given). The oscillator's
    dependence on the tail code (K_TAIL) is left out, because it moves the frequency by under 0.01 %
    a tail step. The divider's counter starts preload_counts periods of its 2/f clock into its count, so
    its first output period is that much shorter.

    The divider's retiming flop passes div_rstb on the rising reference edge after the logic's, so the
    divider starts and stops a cycle after div_rstb, retime_delay after that edge, whatever the logic's
    own delay. The logic enables the pump on that same edge, and the PFD's first reference edge is the
    next one. The divider's output is high while it is held, falls half a period before its first
    rising edge and first rises a whole period less the preload after its sampling edge.

    The oscillator clocks the divider only once bias_en and vco_en have both been set for osc_settle.
    A divider released earlier waits for that clock, then for its synchroniser, and gives no feedback
    edge until then. If the pump is already on, the PFD holds its up pulse through those cycles, so
    vtune is pumped up at the full current. The detector still sees the settled swing at once.

    near is the lock_detect output: 1 for the cycle after a reference edge whose feedback edge fell
    within near_window (lead, lag) of it while the pump ran, so the logic samples it on the next edge.

    temperature moves the band frequency and the swing by drift and amplitude_drift, and the fields of
    FAR_FIELDS to their far values, each on a line from the calibration temperature to the far one.
    Parameters without far values keep those fields at the calibration temperature.

    The oscillator runs at the tuning curve's frequency for vtune as the varactors see it through
    their bias lag, which is measured at the calibration temperature only and held across the range.
    The lag, like the filter, stands still while the pump is off.
    """

    def __init__(self, parameters, scale=1.0, sync_wait=0.0, temperature=None, logic_delay=None):
        self.p = parameters
        self.scale = scale
        self.sync_wait = sync_wait
        self.logic_delay = max(parameters.logic_delays) if logic_delay is None else logic_delay
        self.amplitude_scale = 1.0
        self.loop = None
        self.period = 1 / parameters.fref
        self.state = np.full(3, parameters.vmid)
        self.relock = None
        self.running = False
        self.retimed = False
        self.next_rise = None
        self.first_rise = None
        self.clock_at = math.inf
        self.judged = None
        self.enabled_at = -math.inf
        self.amp_high = False
        self.swing = 0.0
        self.band = 16
        self.errors = []
        codes, amplitudes = np.array(parameters.amplitude).T
        self._codes, self._amplitudes = codes, amplitudes
        self.temperature = parameters.temperature if temperature is None else temperature

    @property
    def temperature(self):
        return self._temperature

    @temperature.setter
    def temperature(self, value):
        self._temperature = value
        self._pump, self._boost = self.moved("pump"), self.moved("boost")
        self._volts, self._ratios = self.moved("tuning").T
        r, c1, c2 = (self.moved(name) for name in ("r", "c1", "c2"))
        loop = model.Loop(icp=ICP_CODES_UA[0] * 1e-6, r=r, c1=c1, c2=c2, kvco=1e6, lag_share=self.p.lag_share, lag_tau=self.p.lag_tau,
                          n=self.p.divide, fref=self.p.fref)
        # A running relock keeps the filter matrices it started with, so give it the moved filter's
        if self.relock is not None and loop != self.loop:
            self.relock.loop = loop
            self.relock.a, self.relock.b, self.relock.c = loop.state_matrices()
            self.relock._cache.clear()
        self.loop = loop

    # Blocks

    def drift_fraction(self):
        """Share of the calibration-to-far temperature change that has happened."""
        span = self.p.far_temperature - self.p.temperature
        return 0.0 if span == 0 else (self.temperature - self.p.temperature) / span

    def moved(self, name):
        """A field of FAR_FIELDS at the present temperature, on the line from its calibration value to its far one."""
        value = np.array(getattr(self.p, name), dtype=float)
        if self.p.far is not None:
            value = value + self.drift_fraction() * (np.array(self.p.far[name], dtype=float) - value)
        return value if value.ndim else float(value)

    def frequency(self, vtune, band=None):
        band = self.band if band is None else band
        vtune = min(max(vtune, 0.0), self.p.vdd)
        volts, ratios = self._volts, self._ratios
        i = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, volts.size - 2))
        ratio = ratios[i] + (vtune - volts[i]) * (ratios[i + 1] - ratios[i]) / (volts[i + 1] - volts[i])
        return self.p.bands[band] * self.scale * ratio * (1 + self.p.drift * self.drift_fraction())

    def amplitude(self, tail):
        codes, swings = self._codes, self._amplitudes
        if tail < codes[0]:
            # Below the measured codes the swing falls with the tail current, about linearly in the code
            slope = (swings[1] - swings[0]) / (codes[1] - codes[0])
            swing = max(float(swings[0] - slope * (codes[0] - tail)), 0.0)
        else:
            swing = float(np.interp(tail, codes, swings))
        return swing * (1 + self.p.amplitude_drift * self.drift_fraction()) * self.amplitude_scale

    def threshold(self, code):
        """Rising threshold of a detector code, on the line through the two measured codes."""
        threshold = self.moved("threshold")
        return threshold + (code - self.p.setpoint) * (self.moved("threshold_up") - threshold)

    def pump_currents(self, code):
        """Up and down current functions of vout at a pump code, scaled between the measured codes 0 and 3."""
        low, high = self._pump, self._boost
        share = (ICP_CODES_UA[code] - ICP_CODES_UA[0]) / (ICP_CODES_UA[3] - ICP_CODES_UA[0])
        table = low + share * (high - low)
        table[:, 0] = low[:, 0]
        vdd = self.p.vdd
        # The up source has no headroom at vdd and the down source none at ground
        return (lambda v: 0.0 if v >= vdd else float(np.interp(v, table[:, 0], table[:, 1])),
                lambda v: 0.0 if v <= 0.0 else float(np.interp(v, table[:, 0], table[:, 2])))

    @property
    def vtune(self):
        return self.relock.vtune if self.relock is not None else float(self.state[1])

    @property
    def tank_vtune(self):
        """vtune as the varactors see it through the bias lag."""
        return self.relock.tank_vtune if self.relock is not None else float(self.loop.state_matrices()[2] @ self.state)

    # One reference cycle

    def cycle(self, time, out):
        """Inputs of the logic and feedback edges (time, level) for the cycle from the rising reference edge at time.

        out holds the logic's outputs as they stand just after that edge. While the pump runs, the edge
        of the next pair is emitted a cycle ahead, because an early one falls before its reference edge.
        """
        self.band = int(out["band"])
        vco_on = bool(out["bias_en"] and out["vco_en"])
        self.judged = None

        # Oscillator clock reaches the divider osc_settle after the enable
        if not vco_on:
            self.clock_at = math.inf
        elif self.clock_at == math.inf:
            self.clock_at = time + self.logic_delay + self.moved("osc_settle")

        # Preset gate holds vtune at vmid
        if out["vtune_preset"]:
            self.state = np.full(3, self.p.vmid)
            self.relock = None

        # Swing after the tail code's step response, and the detector with hysteresis
        target = self.amplitude(int(out["tail"])) if vco_on else 0.0
        if vco_on and self.swing > 0 and self.p.swing_settle > 0:
            self.swing = target + (self.swing - target) * math.exp(-self.period / self.p.swing_settle)
        else:
            self.swing = target
        swing = self.swing
        level = self.threshold(int(out["setpoint"]))
        if swing > level:
            self.amp_high = True
        elif swing < level - self.moved("hysteresis"):
            self.amp_high = False

        edges = []
        if self.relock is not None and not out["cp_en"]:
            self.state = self.relock.state
            self.relock = None
        # The retiming flop beside the divider passes div_rstb on the rising edge after the logic's
        retimed, self.retimed = self.retimed, bool(out["div_rstb"])
        if not (vco_on and retimed):
            self.running = False
            self.first_rise = None
            edges.append((time, 1))
        elif not self.running:
            # Released on this rising reference edge, counted from the clock if that comes later
            self.running = True
            release = time + self.p.retime_delay
            half = 0.5 * self.p.divide / self.frequency(self.tank_vtune)
            preload = self.p.preload_counts * 2 / self.frequency(self.tank_vtune)
            self.first_rise = max(release, self.clock_at) + self.sync_wait + self.moved("divider_delay") + 2 * half - preload
            edges.append((self.first_rise - half, 0))
            if out["cp_en"]:
                # The PFD wakes after this edge, so the first pair is judged on the next one
                self.relock = model.Relock(self.loop, self.vtune, self.frequency)
                self.relock.state = self.state.copy()
                self.enabled_at = time
            else:
                first, self.first_rise = self.first_rise, None
                edges += [(first, 1), (first + half, 0)]
                self.next_rise = first + 2 * half
                edges += self._free_cycle(time)
        elif self.relock is not None and self.first_rise is not None:
            edges += self._pump_start(time, int(out["icp"]))
        elif self.relock is not None:
            edges += self._pump_cycle(time, int(out["icp"]))
        else:
            edges += self._free_cycle(time)

        # The window comparators are held off with the pump
        low, high = self.moved("window")
        vtune = self.vtune
        pumping = bool(out["cp_en"])
        lead, lag = self.moved("near_window")
        near = self.judged is not None and -lead <= self.judged <= lag
        return {"amp_high": int(self.amp_high), "vt_low": int(pumping and vtune < low), "vt_high": int(pumping and vtune > high),
                "near": int(near)}, edges

    def _set_pump(self, time, code):
        if time < self.enabled_at + self.moved("pump_wake"):
            self.relock.pump = (lambda v: 0.0, lambda v: 0.0)
        else:
            self.relock.pump = self.pump_currents(code)

    def _pump_start(self, time, code):
        """First pair of a pump run, or a cycle of up current while the divider still waits for its clock."""
        first = self.first_rise
        if first >= time + self.period:
            self._set_pump(time, code)
            self.relock.state, _ = self.relock._segment(self.relock.state, 1, self.period)
            self.relock.state = np.clip(self.relock.state, 0.0, self.p.vdd)
            return []
        self.first_rise = None
        half = 0.5 * self.p.divide / self.frequency(self.tank_vtune)
        self.errors.append((time, self.relock.start(first - time)))
        return [(first, 1), (first + half, 0)] + self._pump_cycle(time, code)

    def _pump_cycle(self, time, code):
        """Edge of the next pair, after the pump has driven the filter for this cycle."""
        self._set_pump(time, code)
        self.judged = self.relock.error
        error = self.relock.step()
        # vtune stays between the rails, where the pump runs out of headroom
        self.relock.state = np.clip(self.relock.state, 0.0, self.p.vdd)
        rise = time + self.period + error
        self.errors.append((time + self.period, error))
        half = 0.5 * self.p.divide / self.frequency(self.tank_vtune)
        self.next_rise = rise + 2 * half
        return [(rise, 1), (rise + half, 0)]

    def _free_cycle(self, time):
        """Edges of a divider that runs with the pump off and vtune held."""
        fb_period = self.p.divide / self.frequency(self.tank_vtune)
        edges = []
        while self.next_rise < time + self.period:
            edges += [(self.next_rise, 1), (self.next_rise + fb_period / 2, 0)]
            self.next_rise += fb_period
        return edges
