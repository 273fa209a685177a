"""Block characterisation, loop model and transistor loop at one corner."""

import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, model, noise, plots
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
DIVIDE = 32
TARGET_HZ = DIVIDE * REFERENCE_HZ
SETPOINT_DEFAULT = 5         # peak detector code of 0.80 V, the swing at the K_TAIL null of the typical-corner sweep
ICP_DEFAULT = 0              # 260 uA, which holds Icp R K_VCO at its planned value with the re-planned oscillator
ICP_BOOST = 3                # 530 uA, the relock's code for its first cycles
BOOST_CYCLES = 96            # reference cycles at the boost code after a standby exit, long enough that the relock ends inside it
LOGIC_DELAY_S = 0.2e-9       # falling reference edge to the logic's enables
SYNC_MARGIN_S = 40e-12       # divider release after a rising divider clock edge, so its synchroniser waits a whole period
SETTLED_PS = 20.0            # relock is reached when the phase error stays this close to its final value
PUSHING_STEP_V = 0.05


class BenchError(RuntimeError):
    """A simulation failed or gave nothing to measure."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run under signoff: {', '.join(missing)} unset")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def extracted_cells(netlist):
    """Names of the cells that signoff's netlist gives as extractions, from its comment lines."""
    return sorted(match.group(1) for match in re.finditer(r"^\* (\S+), extracted by ", netlist, re.MULTILINE))


def netlist_source(corner):
    """What the corner's blocks are, in words for a generated file."""
    drawn = extracted_cells(corner.netlist.read_text())
    if not drawn:
        return "from the schematic blocks"
    return f"from the extracted {', '.join(drawn)} and the schematics of the other blocks"


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def say(text):
    print(text, file=sys.stderr, flush=True)


def simulation_errors(log):
    """The lines of an ngspice log that void its run.

    Gmin and source stepping try far-off voltages, where the varactor model overflows cosh and a varactor node
    can leave the matrix singular for a step. Those messages are dropped when a stepping completed after them.
    """
    lines = log.splitlines()
    completed = max((i for i, line in enumerate(lines) if re.search(r"(gmin|[Ss]ource) stepping completed", line)), default=-1)
    return [line for i, line in enumerate(lines) if re.match(r"\s*(Error|error:|.*Timestep too small|.*singular matrix)", line)
            and not (i < completed and re.search(r"out of range for cosh|singular matrix", line))]


def _run(corner, name, text):
    """Run a deck in the corner's folder and return its log and CPU time; any ngspice error fails the bench."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    errors = simulation_errors(log)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {(errors or [f'exit {done.returncode}'])[0].strip()}")
    return log, (after.children_user + after.children_system) - (before.children_user + before.children_system)


PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


def deck_text(corner, deck, params, temperature=None):
    """A bench deck of benches/ with the corner's models and cells, and its .param defaults replaced.

    temperature, when given, follows the corner's header as a .temp line, which moves the deck off the
    corner's own temperature for that one run.
    """
    path = ROOT / "benches" / f"{deck}.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {"vdd": corner.vdd} | params
    lines = path.read_text().splitlines()
    found = set()
    for i, line in enumerate(lines):
        match = PARAM.match(line)
        if match and match.group(1) in values:
            name = match.group(1)
            if name in found:
                raise BenchError(f"{path.name} sets .param {name} twice")
            found.add(name)
            value = values[name]
            lines[i] = f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
    missing = set(values) - found
    if missing:
        raise BenchError(f"{path.name} has no .param {', '.join(sorted(missing))}")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    moved = "" if temperature is None else f"* the corner's models at {temperature:g} C for this run alone\n.temp {temperature:g}\n"
    return f"{lines[0]}\n.include {corner.header}\n{moved}.include {corner.netlist}\n{body}\n"


def run_deck(corner, deck, params=None, name=None, temperature=None):
    """Run benches/DECK.sp with parameters in the corner's folder; returns the log and the CPU time."""
    return _run(corner, name or deck, deck_text(corner, deck, params or {}, temperature))


FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(log, names):
    """The named figures that a deck printed as name = number; a missing or repeated one fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"the deck printed {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return found



# Blocks on transistors, one deck each

@dataclasses.dataclass
class Swing:
    freq: float               # Hz
    amplitude: float          # V, peak differential
    tail: float               # A, mean current through the coil centre tap


def oscillate(corner, band, tail, vtune, tag, vdd=None, temperature=None):
    """Frequency, peak differential amplitude and tail current of the loaded oscillator with vtune forced."""
    params = {"band": band, "tail": tail, "setpoint": SETPOINT_DEFAULT, "vtune": float(vtune)}
    if vdd is not None:
        params["vdd"] = float(vdd)
    run_deck(corner, "osc", params, f"osc_{tag}", temperature)
    t, v, current = measure.read_columns(corner.folder / "osc.data")[:3]
    keep = t > OSC_SETTLE_S
    return Swing(measure.frequency(t[keep], v[keep]), 0.5 * (v[keep].max() - v[keep].min()), float(np.mean(current[keep])))


OSC_SETTLE_S = 2.5e-9        # the start of osc.sp's record that is left out, while the swing settles


def find_band(corner, tail, vmid):
    """Binary search of the band whose frequency at vmid lies nearest the target, as the logic does."""
    code, table = 0, {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        table[trial] = oscillate(corner, trial, tail, vmid, f"band{trial}").freq
        if table[trial] >= TARGET_HZ * (1 - 1 / 512):
            code = trial
    if code not in table:
        table[code] = oscillate(corner, code, tail, vmid, f"band{code}").freq
    neighbour = code + 1 if table[code] > TARGET_HZ else code - 1
    if 0 <= neighbour < 32:
        if neighbour not in table:
            table[neighbour] = oscillate(corner, neighbour, tail, vmid, f"band{neighbour}").freq
        if abs(table[neighbour] - TARGET_HZ) < abs(table[code] - TARGET_HZ):
            code = neighbour
    return code, table


def trim_tail(corner, vmid, amplitude_target):
    """Binary search of the tail code whose amplitude first reaches the set point, at band 16, as the trim does."""
    code, table = 0, {}
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        table[trial] = oscillate(corner, 16, trial, vmid, f"tail{trial}")
        if table[trial].amplitude < amplitude_target:
            code = trial
    code = min(code + 1, 63)
    return code, table


def tail_sensitivity(corner, vmid, code, table):
    """df/dI_TAIL at the code and two codes either side, MHz/mA, from the measured tail currents."""
    codes = [c for c in range(code - 2, code + 3) if 0 <= c <= 63]
    for c in codes:
        if c not in table:
            table[c] = oscillate(corner, 16, c, vmid, f"tail{c}")
    freq = np.array([table[c].freq for c in codes])
    current = np.array([table[c].tail for c in codes]) * 1e3
    slope = np.gradient(freq, current) / 1e6
    return dict(zip(codes, slope)), {c: table[c] for c in codes}


def pump_curves(corner, code):
    """Up and down currents against vout at a pump code, as rows of (vout, up, down) in V and A."""
    run_deck(corner, "pump_curves", {"icp": code}, f"pump_curves_{code}")
    vout, up = measure.read_columns(corner.folder / "pump_up.data")[:2]
    vout_dn, down = measure.read_columns(corner.folder / "pump_dn.data")[:2]
    if vout.shape != vout_dn.shape or np.any(np.abs(vout - vout_dn) > 1e-6):
        raise BenchError("the up and down sweeps of the pump differ in their points")
    # Current into the holding source is positive for up and negative for down
    return np.column_stack([vout, up, -down])


def filter_values(corner, deck, params):
    """R, C1 and C2 of the filter with what else loads vtune, by a fit to its impedance."""
    run_deck(corner, deck, params)
    columns = measure.read_columns(corner.folder / "filter.data")
    # Fit up to 1 GHz, about 500 times the crossover, above which the MIM and resistor bodies are distributed
    keep = columns[0] <= 1e9
    freq, real, imag = columns[0][keep], columns[1][keep], columns[2][keep]
    return measure.fit_filter(freq, real + 1j * imag)


def tuning_ripple(corner, vtune, tuning_capacitance):
    """vtune against time with the reference and feedback edges aligned, pump and filter on transistors."""
    run_deck(corner, "ripple", {"icp": ICP_DEFAULT, "vstart": float(vtune), "ctune": float(tuning_capacitance)})
    return measure.read_columns(corner.folder / "ripple.data")[:2]


@dataclasses.dataclass
class Characterisation:
    vmid: float
    tail: int
    amplitude: float
    k_tail: dict
    band: int
    tuning: list              # (vtune, Hz) at the lock band
    icp_up: float
    icp_dn: float
    r: float
    c1: float
    c2: float
    tail_current: float = 0.0
    tuning_capacitance: float = 0.0
    spur: float = 0.0
    pump: np.ndarray = None   # rows of (vout, up, down) at the default code, V and A
    boost: np.ndarray = None  # the same at the boost code
    pushing: float = 0.0      # df/dvdd at the lock point, Hz/V
    bands: dict = None        # band code: Hz at vmid, of the bands the search measured
    swings: dict = None       # tail code: peak differential amplitude at band 16, V

    def pump_up(self, vout):
        return float(np.interp(vout, self.pump[:, 0], self.pump[:, 1]))

    def pump_down(self, vout):
        return float(np.interp(vout, self.pump[:, 0], self.pump[:, 2]))

    def boost_up(self, vout):
        return float(np.interp(vout, self.boost[:, 0], self.boost[:, 1]))

    def boost_down(self, vout):
        return float(np.interp(vout, self.boost[:, 0], self.boost[:, 2]))

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_dn)

    @property
    def icp_boost(self):
        return 0.5 * (self.boost_up(self.vmid) + self.boost_down(self.vmid))

    def frequency(self, vtune):
        """Oscillator frequency at vtune, piecewise linear through the measured points and straight beyond them."""
        volts, hertz = np.array(self.tuning).T
        i = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, volts.size - 2))
        return float(hertz[i] + (vtune - volts[i]) * (hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i]))

    @property
    def vtune_lock(self):
        """vtune at which the oscillator runs at N times the reference."""
        volts, hertz = np.array(self.tuning).T
        return measure.zero_crossing(volts, hertz - TARGET_HZ)

    @property
    def kvco(self):
        """Slope of the tuning curve at the lock voltage, Hz/V."""
        volts, hertz = np.array(self.tuning).T
        i = int(np.clip(np.searchsorted(volts, self.vtune_lock) - 1, 0, volts.size - 2))
        return float((hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i]))

    def loop(self, icp=None):
        return model.Loop(icp=icp or self.icp, r=self.r, c1=self.c1, c2=self.c2, kvco=self.kvco, n=DIVIDE, fref=REFERENCE_HZ)


AMPLITUDE_SETPOINT_V = 0.80  # threshold of SETPOINT_DEFAULT at tt, peak differential


RAIL_MARGIN_V = 0.12         # outermost tuning points, where a relock's first pulses take vtune and the varactors saturate


def tuning_points(vdd):
    """vtune of the tuning curve's points: near each rail, the window ends at vdd/4 and 3 vdd/4, and three about vmid."""
    vmid = vdd / 2
    return [RAIL_MARGIN_V, vdd / 4, vmid - 0.2, vmid, vmid + 0.2, 3 * vdd / 4, vdd - RAIL_MARGIN_V]


def characterise(corner):
    vmid = corner.vdd / 2
    say(f"characterise: tail trim at {corner.name}")
    tail, table = trim_tail(corner, vmid, AMPLITUDE_SETPOINT_V)
    k_tail, near = tail_sensitivity(corner, vmid, tail, table)
    say(f"characterise: band search with tail code {tail}")
    band, bands = find_band(corner, tail, vmid)
    at_vmid = bands[band]
    say(f"characterise: tuning curve of band {band}")
    tuning = []
    for vtune in tuning_points(corner.vdd):
        freq = at_vmid if vtune == vmid else oscillate(corner, band, tail, vtune, f"lock{band}_{vtune:.3f}").freq
        tuning.append((vtune, freq))
    hertz = [freq for _, freq in tuning]
    if np.any(np.diff(hertz[1:-1]) <= 0):
        raise BenchError(f"the frequency of band {band} does not rise with vtune: {tuning}")
    # Near the rails the varactors saturate, so an outer point within the runs' 0.1 % resolution of its
    # neighbour is taken as flat; one further below fails the bench.
    for outer, inner in ((0, 1), (-1, -2)):
        step = (hertz[outer] - hertz[inner]) * (1 if outer else -1)
        if step < -1e-3 * hertz[inner]:
            raise BenchError(f"the frequency of band {band} folds back near a rail: {tuning}")
        if step <= 0:
            tuning[outer] = (tuning[outer][0], hertz[inner])
    if not hertz[1] <= TARGET_HZ <= hertz[-2]:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9:.3f} GHz within the tuning window: {tuning}")
    say("characterise: pump and filter")
    pump = pump_curves(corner, ICP_DEFAULT)
    boost = pump_curves(corner, ICP_BOOST)
    icp_up, icp_dn = (float(np.interp(vmid, pump[:, 0], pump[:, k])) for k in (1, 2))
    if min(icp_up, icp_dn) <= 0:
        raise BenchError(f"the pump currents at vmid are {icp_up:.3g} A up and {icp_dn:.3g} A down")
    codes = {"band": band, "tail": tail, "setpoint": SETPOINT_DEFAULT, "icp": ICP_DEFAULT}
    r, c1, c2 = filter_values(corner, "filter_loop", codes)
    c2_alone = filter_values(corner, "filter_pump", {"icp": ICP_DEFAULT})[2]
    found = Characterisation(vmid, tail, near[tail].amplitude, k_tail, band, tuning, icp_up, icp_dn, r, c1, c2, near[tail].tail,
                             c2 - c2_alone, pump=pump, boost=boost, bands=bands,
                             swings={code: swing.amplitude for code, swing in table.items()})
    say("characterise: tuning ripple")
    t, ripple = tuning_ripple(corner, found.vtune_lock, found.tuning_capacitance)
    found.spur = measure.spur_dbc(t, ripple, REFERENCE_HZ, found.kvco)
    say("characterise: supply pushing")
    high, low = (oscillate(corner, band, tail, found.vtune_lock, f"push{sign}", vdd=corner.vdd + sign * PUSHING_STEP_V).freq
                 for sign in (1, -1))
    found.pushing = (high - low) / (2 * PUSHING_STEP_V)
    return found


def model_figures(found):
    loop = found.loop()
    boosted = found.loop(found.icp_boost)
    return {
        "tail_code": found.tail,
        "tail_margin_pct": 100 * (63 - found.tail) / 63,
        "amplitude_v": found.amplitude,
        "tail_ma": found.tail_current * 1e3,
        "k_tail_mhz_per_ma": found.k_tail[found.tail],
        "k_tail_min_near_mhz_per_ma": min(abs(value) for value in found.k_tail.values()),
        "lock_band": found.band,
        "vtune_lock_v": found.vtune_lock,
        "kvco_mhz_per_v": found.kvco / 1e6,
        "pushing_mhz_per_v": found.pushing / 1e6,
        "icp_ua": found.icp * 1e6,
        "icp_mismatch_pct": 100 * (found.icp_up - found.icp_dn) / found.icp,
        "icp_boost_ua": found.icp_boost * 1e6,
        "filter_r_kohm": found.r / 1e3,
        "filter_c1_pf": found.c1 * 1e12,
        "filter_c2_pf": found.c2 * 1e12,
        "tuning_input_pf": found.tuning_capacitance * 1e12,
        "loop_gain_ratio": found.icp * found.r * found.kvco / PLANNED_LOOP_GAIN,
        "crossover_mhz": model.crossover(loop) / 1e6,
        "bandwidth_mhz": model.bandwidth(loop) / 1e6,
        "phase_margin_deg": model.phase_margin(loop),
        "bandwidth_boost_mhz": model.bandwidth(boosted) / 1e6,
        "phase_margin_boost_deg": model.phase_margin(boosted),
        "spur_dbc": found.spur,
    }


PLANNED_LOOP_GAIN = 350e-6 * 27e3 * 50e6   # Icp R K_VCO of the loop plan, Hz


# Whole loop on transistors, started as a relock from standby

def divider_clock_edges(corner, found, release):
    """Rising edges of the divider clock before the release, from a short run that stops there."""
    params = loop_params(found, release, release)
    run_deck(corner, "loop", params, "loop_start")
    t, divclk = (measure.read_columns(corner.folder / "loop.data")[k] for k in (0, 4))
    edges = measure.crossings(t, divclk, corner.vdd / 2, "rise")
    if edges.size < 10:
        raise BenchError(f"the divider clock gave {edges.size} edges in {release * 1e9:.1f} ns")
    return edges


def loop_params(found, release, stop):
    return {"band": found.band, "tail": found.tail, "setpoint": SETPOINT_DEFAULT, "icp_default": ICP_DEFAULT,
            "icp_boost": ICP_BOOST, "boost_cycles": BOOST_CYCLES, "release": float(release), "logic_delay": LOGIC_DELAY_S,
            "tstop": float(stop)}


def relock_time(times, errors, release):
    """Time from the release until the phase error stays within SETTLED_PS of its final value (the last ten edges)."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 20 or times.shape != errors.shape:
        raise MeasureError("a relock needs twenty edges or more")
    final = float(np.mean(errors[-10:]))
    outside = np.nonzero(np.abs(errors - final) > SETTLED_PS * 1e-12)[0]
    if outside.size and outside[-1] >= times.size - 10:
        raise MeasureError("the phase error has not settled within the last ten edges")
    first = outside[-1] + 1 if outside.size else 0
    return float(times[first] - release), final


RELEASE_S = 22e-9            # earliest release, after the oscillator has settled from its kick
GUESS_START_ERROR_S = 1.3e-9  # start error of the longest synchroniser wait, for the run's length only


def model_relock(found, error0, cycles):
    """Phase error at each reference edge of the model's relock from vmid, boost code first."""
    return model.settle(found.loop(), error0, cycles, tuning=found.frequency, vtune0=found.vmid,
                        pump=(found.pump_up, found.pump_down), boost=(BOOST_CYCLES, (found.boost_up, found.boost_down)))


def transistor_loop(corner, found):
    """The whole loop on transistors, from a standby exit with the codes held and vtune preset at vmid."""
    edges = divider_clock_edges(corner, found, RELEASE_S + 2e-9)
    # Release just after a divider clock edge, so the synchroniser waits a whole period
    sample = edges[edges > RELEASE_S][0]
    release = sample + SYNC_MARGIN_S - LOGIC_DELAY_S
    first_reference = release + 0.5 / REFERENCE_HZ

    # Run until the model has settled, a tenth of that again and twelve cycles more
    guess = model_relock(found, GUESS_START_ERROR_S, 150)
    guess_times = first_reference + np.arange(guess.size) / REFERENCE_HZ
    settled, _ = relock_time(guess_times, guess, release)
    stop = release + 1.1 * settled + 12 / REFERENCE_HZ
    say(f"loop: release at {release * 1e9:.3f} ns, running to {stop * 1e6:.3f} us")
    _, cpu = run_deck(corner, "loop", loop_params(found, release, stop))
    t, ref, fb, vtune, divclk, rstb, supply = measure.read_columns(corner.folder / "loop.data")
    half = corner.vdd / 2
    released = measure.crossings(t, rstb, half, "rise")
    if released.size != 1:
        raise BenchError(f"loop: rstb rose {released.size} times")
    released = float(released[0])
    clock = measure.crossings(t, divclk, half, "rise")
    clock = clock[clock > released]
    if clock.size == 0:
        raise BenchError("loop: the divider clock has no edge after the release")
    reference = measure.crossings(t, ref, half, "rise")
    reference = reference[reference > release]
    feedback = measure.crossings(t, fb, half, "rise")
    feedback = feedback[feedback > release]
    times, errors = measure.edge_errors(reference, feedback, 1 / REFERENCE_HZ)
    if times.size < reference.size - 1 or times[0] > first_reference + 1e-9:
        raise BenchError(f"loop: {times.size} edge pairs of {reference.size} reference edges, the first at {times[0] * 1e9:.2f} ns")
    simulated = model_relock(found, errors[0], times.size - 1)
    np.savetxt(corner.folder / "lock_transient.csv", np.column_stack([times - release, errors, simulated]), delimiter=",",
               header="t_s,error_transistor_s,error_model_s", comments="")
    relock, final = relock_time(times, errors, release)
    relock_model, _ = relock_time(times, simulated, release)
    last = t > t[-1] - 100e-9
    return {
        "start_error_ps": errors[0] * 1e12,
        "sync_wait_ps": (clock[0] - released) * 1e12,
        "relock_transistor_us": relock * 1e6,
        "relock_model_us": relock_model * 1e6,
        "settled_error_ps": final * 1e12,
        "lock_error_ps": abs(measure.worst(errors[-10:])) * 1e12,
        "model_error_pct": 100 * float(np.max(np.abs(errors - simulated))) / abs(errors[0]),
        "power_mw": -float(np.mean(supply[last])) * corner.vdd * 1e3,
        "vtune_final_v": float(np.mean(vtune[last])),
        "loop_cpu_s": cpu,
    }


# Cold start and relock: the logic under cocotb against the plant model of this corner

TEMPERATURE_RANGE = (-40.0, 105.0)


def far_temperature(temperature):
    """The end of the temperature range farther from the calibration temperature."""
    low, high = TEMPERATURE_RANGE
    return low if temperature - low > high - temperature else high


def plant_parameters(corner, found, temperature):
    """Plant model of the corner from its characterisation and the extra runs that the logic needs."""
    from . import plant, standby

    say("plant: band and swing at the far end of the temperature range")
    far = far_temperature(temperature)
    calibrated = oscillate(corner, found.band, found.tail, found.vmid, "calibration")
    moved = oscillate(corner, found.band, found.tail, found.vmid, "far", temperature=far)
    say("plant: detector thresholds at the set point and one code above")
    log, _ = run_deck(corner, "peak_setpoint", {"setpoint": SETPOINT_DEFAULT})
    levels = printed_figures(log, ["threshold_rise_v", "threshold_fall_v", "threshold_up_rise_v", "threshold_up_fall_v"])
    say("plant: window comparator thresholds")
    log, _ = run_deck(corner, "pump_dc", {})
    window = printed_figures(log, ["vt_low_v", "vt_high_v"])
    say("plant: standby exit")
    wake = standby.standby_exit(corner, found.band, found.tail)

    volts, hertz = np.array(found.tuning).T
    at_vmid = found.frequency(found.vmid)
    return plant.Parameters(
        corner=corner.name, vdd=corner.vdd, temperature=temperature, far_temperature=far,
        bands=plant.band_table(found.bands), tuning=[(float(v), float(f / at_vmid)) for v, f in zip(volts, hertz)],
        drift=moved.freq / calibrated.freq - 1, amplitude=sorted((int(code), float(swing)) for code, swing in found.swings.items()),
        amplitude_drift=moved.amplitude / calibrated.amplitude - 1, setpoint=SETPOINT_DEFAULT,
        threshold=levels["threshold_rise_v"], threshold_up=levels["threshold_up_rise_v"],
        hysteresis=levels["threshold_rise_v"] - levels["threshold_fall_v"], window=[window["vt_low_v"], window["vt_high_v"]],
        pump=found.pump.tolist(), boost=found.boost.tolist(), r=found.r, c1=found.c1, c2=found.c2,
        divider_delay=wake["divider_first_edge_ns"] * 1e-9, logic_delay=LOGIC_DELAY_S,
        osc_settle=wake["osc_settle_ns"] * 1e-9, pump_wake=wake["pump_wake_ns"] * 1e-9,
        generated_by=f"the model bench at {corner.name} (make plant-cases), {netlist_source(corner)}"), wake


def logic_rows(corner, parameters):
    """cold_start_us and relock_us of the logic against the plant model, with the figures behind them."""
    from . import logic

    path = corner.folder / "plant.json"
    parameters.save(path)
    say("model: cold start and relock of the logic under cocotb")
    records = logic.simulate(corner.folder / "logic", ["model_cold_start", "model_relock"], corner.folder,
                             {"DRATANK_PLANT": str(path)})
    failed = [record["case"] for record in records if not record["passed"]]
    if failed:
        raise BenchError(f"the logic did not lock or settle in {', '.join(failed)}")
    starts = [record["cold_start_us"] for record in records if record["case"].startswith("model_cold_start_")]
    relocks = [record for record in records if record["case"].startswith("model_relock_") and "relock_us" in record]
    if len(starts) != 8 or len(relocks) != 12:
        raise BenchError(f"the logic runs gave {len(starts)} cold starts and {len(relocks)} relocks, not 8 and 12")
    calibration = [record for record in relocks if record["temperature"] == parameters.temperature]
    moved = [record for record in relocks if record["temperature"] != parameters.temperature]
    worst = max(relocks, key=lambda record: record["relock_us"])
    return {
        "cold_start_us": max(starts),
        "cold_start_best_us": min(starts),
        "relock_us": worst["relock_us"],
        "relock_calibration_us": max(record["relock_us"] for record in calibration),
        "relock_far_us": max(record["relock_us"] for record in moved),
        "relock_worst_wait_ps": worst["wait_ps"],
        "relock_final_error_ps": max((record["final_error_ps"] for record in relocks), key=abs),
        "relock_ready_us": worst["relock_ready_us"],
        "pump_enable_us": worst["enable_us"],
        "band_drift_pct": 100 * parameters.drift,
        "swing_drift_pct": 100 * parameters.amplitude_drift,
    }


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        print("usage: python3 -m dratank.bench model|loop", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        corner = Corner.from_environment()
        found = characterise(corner)
        figures = model_figures(found)
        if argv[0] == "model":
            say("model: phase noise and jitter estimate")
            estimate, spectra = noise.estimate(corner, found)
            figures |= estimate
            plots.phase_noise(spectra, corner.folder / f"phase_noise_{corner.name}.png")
            if "SIGNOFF_TEMP" not in os.environ:
                raise BenchError("SIGNOFF_TEMP is unset, so the calibration temperature is unknown")
            parameters, wake = plant_parameters(corner, found, float(os.environ["SIGNOFF_TEMP"]))
            figures |= {name: value for name, value in wake.items() if isinstance(value, float)}
            figures |= logic_rows(corner, parameters)
        else:
            figures |= transistor_loop(corner, found)
    except (BenchError, MeasureError, RuntimeError) as error:
        print(f"Error: {error}")
        return 1
    children = os.times()
    figures["bench_cpu_s"] = time.process_time() - started + children.children_user + children.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
