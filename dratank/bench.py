"""Block characterisation, loop model and transistor loop at one corner."""

import dataclasses
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from . import flow, logic, measure, model, noise, plant, plots, post, standby
from .decks import (DIVIDE, ICP_BOOST, ICP_CODES_UA, ICP_DEFAULT, RELOCK_BOOST, REFERENCE_HZ, SETPOINT_DEFAULT, TARGET_HZ, BenchError, Corner, command_bench,
                    printed_figures, queue_ahead, run_deck, say, side_by_side, use_slots)
from .measure import MeasureError

BOOST_LIMIT = 50             # the BOOST register's default and limit, the longest boost
BOOST_SHARE = (ICP_CODES_UA[RELOCK_BOOST] - ICP_CODES_UA[ICP_DEFAULT]) / (ICP_CODES_UA[ICP_BOOST] - ICP_CODES_UA[ICP_DEFAULT])
PRELOAD_COUNTS = 2           # divider clock periods that the TSPC counter starts at (stage 2 preset)
SYNC_SETUP_S = 250e-12       # retimed divider release ahead of a rising divider clock edge, so its synchroniser samples at once
READY_CYCLES = 8             # consecutive near cycles after the boost that qualify relock_ready, the floor of READY_COUNT
SETTLED_PS = 20.0            # relock is reached when the phase error stays this close to its final value
PUSHING_STEP_V = 0.05


def extracted_cells(netlist):
    """Names of the cells that signoff's netlist gives as extractions, from its comment lines."""
    return sorted(match.group(1) for match in re.finditer(r"^\* (\S+), extracted by ", netlist, re.MULTILINE))


def netlist_source(corner):
    """What the corner's blocks are, in words for a generated file."""
    drawn = extracted_cells(corner.netlist.read_text())
    if not drawn:
        return "from the schematic blocks"
    return f"from the extracted {', '.join(drawn)} and the schematics of the other blocks"


def logic_delays(path=None):
    """Falling reference edge to the logic's enables at their pins, routed, at the fast and slow corners, s.

    Each is the worst of div_rstb, cp_en and icp at that corner.
    """
    try:
        committed = flow.read_committed(path)
    except flow.FlowError as error:
        raise BenchError(f"the routed logic's delays can't be read: {error}") from error
    return [committed[corner]["worst_ns"] * 1e-9 for corner in ("fast", "slow")]


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# Blocks on transistors, one deck each

@dataclasses.dataclass
class Swing:
    freq: float               # Hz
    amplitude: float          # V, peak differential
    tail: float               # A, mean current through the coil centre tap


def oscillate(corner, band, tail, vtune, tag, vdd=None, temperature=None):
    """Frequency, peak differential amplitude and tail current of the loaded oscillator with vtune held.

    The frequency has the trapezoidal rule's known slowing at the run's own steps removed.
    """
    params = {"band": band, "tail": tail, "setpoint": SETPOINT_DEFAULT, "vtune": float(vtune)}
    if vdd is not None:
        params["vdd"] = float(vdd)
    run = run_deck(corner, "osc", params, f"osc_{tag}", temperature)
    t, v, current = measure.read_columns(run.folder / "osc.data")[:3]
    keep = t > OSC_SETTLE_S
    return Swing(post.oscillation_frequency(t[keep], v[keep], min_cycles=10), 0.5 * (v[keep].max() - v[keep].min()),
                 float(np.mean(current[keep])))


OSC_SETTLE_S = 2.5e-9        # the start of osc.sp's record that is left out, while the swing settles


def ternary_search(low, high, run, reached, spare=None):
    """First code of low..high-1 that reached() accepts, or high, from rounds of up to two trials run side by side.

    run(codes) measures a round's codes together. spare(low), when given, names codes to measure beside
    a round's single trial. The trials split the remaining answers into three near-equal parts, so 64 answers
    take 4 rounds. When reached() is not monotonic, the answer is still a code that reached() accepts (or high)
    just after one that it refuses (or low), but not necessarily the first.
    """
    while low < high:
        first = low + (high - low + 3) // 3 - 1
        second = first + (high - first + 1) // 2
        trials = [first] if second >= high else [first, second]
        run(trials + (spare(low) if spare and len(trials) == 1 else []))

        # Keep the part below the first trial that reached
        for trial in trials:
            if reached(trial):
                high = trial
                break
            low = trial + 1
    return low


def find_band(corner, tail, vmid):
    """Ternary search of the band whose frequency at vmid lies nearest the target, with the logic's answer.

    With a frequency that does not fall steadily with the band, the search stops at a band above which the
    frequency drops below the threshold, which need not be the logic's.
    """
    floor = TARGET_HZ * (1 - 1 / 512)
    table = {}

    def run(codes):
        table.update(zip(codes, side_by_side(*(lambda c=c: oscillate(corner, c, tail, vmid, f"band{c}").freq for c in codes))))

    def neighbour(code):
        return code + 1 if table[code] > TARGET_HZ else code - 1

    # Measure beside the last trial what the comparison needs should the search end below it, to save a round
    def spare(low):
        below = low - 1
        if below not in table:
            return [below]
        other = neighbour(below)
        return [other] if 0 <= other < below and other not in table else []

    # Search the last band at or above the threshold, band 0 when none is
    code = ternary_search(1, 32, run, lambda c: table[c] < floor, spare) - 1
    if code not in table:
        run([code])

    # Keep the nearer of the band and its neighbour
    other = neighbour(code)
    if 0 <= other < 32:
        if other not in table:
            run([other])
        if abs(table[other] - TARGET_HZ) < abs(table[code] - TARGET_HZ):
            code = other
    return code, table


def trim_tail(corner, vmid, amplitude_target):
    """Ternary search of the tail code whose amplitude first reaches the set point, at band 16, with the trim's answer.

    Like the trim, it never tries code 0 and gives 63 when no code reaches. With an amplitude that does not
    rise steadily with the code, the code is one that reaches just above one that does not, which need not
    be the trim's.
    """
    table = {}

    def run(codes):
        table.update(zip(codes, side_by_side(*(lambda c=c: oscillate(corner, 16, c, vmid, f"tail{c}") for c in codes))))

    code = min(ternary_search(1, 64, run, lambda c: table[c].amplitude >= amplitude_target), 63)
    return code, table


def tail_sensitivity(corner, vmid, code, table):
    """df/dI_TAIL at the code and two codes either side, MHz/mA, from the measured tail currents."""
    codes = [c for c in range(code - 2, code + 3) if 0 <= c <= 63]
    missing = [c for c in codes if c not in table]
    swings = side_by_side(*(lambda c=c: oscillate(corner, 16, c, vmid, f"tail{c}") for c in missing))
    table.update(zip(missing, swings))
    freq = np.array([table[c].freq for c in codes])
    current = np.array([table[c].tail for c in codes]) * 1e3
    slope = np.gradient(freq, current) / 1e6
    return dict(zip(codes, slope)), {c: table[c] for c in codes}


def pump_curves(corner, code, temperature=None):
    """Up and down currents against vout at a pump code, as rows of (vout, up, down) in V and A."""
    suffix = "" if temperature is None else "_far"
    run = run_deck(corner, "pump_curves", {"icp": code}, f"pump_curves_{code}{suffix}", temperature)
    vout, up = measure.read_columns(run.folder / "pump_up.data")[:2]
    vout_dn, down = measure.read_columns(run.folder / "pump_dn.data")[:2]
    if vout.shape != vout_dn.shape or np.any(np.abs(vout - vout_dn) > 1e-6):
        raise BenchError("the up and down sweeps of the pump differ in their points")
    # Current into the holding source is positive for up and negative for down
    return np.column_stack([vout, up, -down])


def filter_values(corner, deck, params, temperature=None):
    """R, C1 and C2 of the filter with what else loads vtune, by a fit to its impedance."""
    run = run_deck(corner, deck, params, deck if temperature is None else f"{deck}_far", temperature)
    columns = measure.read_columns(run.folder / "filter.data")
    # Fit up to 1 GHz, about 500 times the crossover, above which the MIM and resistor bodies are distributed
    keep = columns[0] <= 1e9
    freq, real, imag = columns[0][keep], columns[1][keep], columns[2][keep]
    return measure.fit_filter(freq, real + 1j * imag)


LAG_STEP_V = 0.05            # vtune step of vtune_step.sp, small beside the tuning curve's bends
LAG_STEP_S = 3e-9            # start of the step, whose 20 ps ramp is taken at its middle
LAG_STOP_S = 28e-9           # end of the record, half a lag time constant after the step, which the fit to zero allows


def tuning_lag(corner, band, tail, vtune):
    """Late share and time constant of the tuning gain, from a step of vtune on twin loaded oscillators."""
    params = {"band": band, "tail": tail, "setpoint": SETPOINT_DEFAULT, "vtune": float(vtune), "step": LAG_STEP_V,
              "tstep": LAG_STEP_S, "tstop": LAG_STOP_S}
    run = run_deck(corner, "vtune_step", params)
    t, stepped, held = measure.read_columns(run.folder / "step.data")[:3]
    share, tau, size = measure.tuning_lag(t, stepped, held, LAG_STEP_S + 10e-12)
    say(f"tuning lag at {vtune:.3f} V: {size / 1e6:.3f} MHz for {LAG_STEP_V * 1e3:.0f} mV, late share {share:.3f}, "
        f"{tau * 1e9:.1f} ns, {run.cpu:.0f} CPU-s")
    return share, tau


PORT_STEP_V = 0.05           # vtune step of tuning_port.sp, small beside the tuning curve's bends
PORT_STEP_S = 10e-9          # start of the step, once the swing has settled
PORT_SKIP_S = 5e-9           # time after the step that the fits leave out, while vtune settles through the source's 1 kOhm
PORT_STOP_S = 170e-9         # end of the record, 160 ns after the step, over three of the longest lag time constant read (47.8 ns at ss, clean-clone run of c9baa67)
PORT_TMAX_S = 10e-12         # largest step of tuning_port.sp, 31 a cycle, which nearly every step of both runs must take
PORT_MOVE_V = 0.04           # a settled lock point further from the reading is read again there, where K_VCO may have moved by over 1 %


def tuning_port(corner, band, tail, vtune, name):
    """Gain and capacitance of the oscillating core's tuning port at vtune, from a step against an unstepped run.

    The stepped run and the held one run side by side as two decks, from vtune - PORT_STEP_V/2; each must
    take nearly every step at PORT_TMAX_S, so that the trapezoidal rule's slowing drops out of their difference.
    """
    params = {"band": band, "tail": tail, "setpoint": SETPOINT_DEFAULT, "vtune": float(vtune - PORT_STEP_V / 2),
              "tstep": PORT_STEP_S, "tstop": PORT_STOP_S, "tmax": PORT_TMAX_S}
    runs = side_by_side(lambda: run_deck(corner, "tuning_port", params | {"step": PORT_STEP_V}, name),
                        lambda: run_deck(corner, "tuning_port", params | {"step": 0.0}, f"{name}_held"))
    (t, stepped, current, vtune_stepped), (t_held, held, current_held, vtune_held) = (
        measure.read_columns(run.folder / "port.data")[:4] for run in runs)
    if t.shape != t_held.shape or not np.allclose(t, t_held, rtol=0, atol=1e-15):
        raise BenchError(f"{name}: the stepped and held runs were not written on one time grid")
    for run in runs:
        points = printed_figures(run.log, ["time_points"])["time_points"]
        measure.largest_steps(points, PORT_STOP_S, PORT_TMAX_S)
    charge, charge_held = (cumulative_trapezoid(i, t, initial=0.0) for i in (current, current_held))
    port = measure.tuning_port(t, stepped, held, charge, charge_held, vtune_stepped, vtune_held, PORT_STEP_S + 10e-12, PORT_SKIP_S)
    cpu = sum(run.cpu for run in runs)
    say(f"tuning port at {vtune:.3f} V: {port.freq / 1e9:.5f} GHz settled, K_VCO {port.kvco / 1e6:.2f} MHz/V settled and "
        f"{port.kvco_once / 1e6:.2f} at once, lag {port.tau * 1e9:.1f} ns, {port.c_once * 1e12:.3f} pF at once and "
        f"{port.c_settled * 1e12:.3f} pF settled ({port.charge_tau * 1e9:.1f} ns), {cpu:.0f} CPU-s in two runs")
    return port


def settled_lock(corner, found):
    """Lock voltage of the oscillating core and its tuning port there.

    The short runs of the tuning curve end before the varactor gates settle under the swing, so the first
    reading, at the curve's lock voltage, gives the settled offset. The curve is shifted by it, and a lock
    point that moves by over PORT_MOVE_V is read again.
    """
    start = found.vtune_lock
    port = tuning_port(corner, found.band, found.tail, start, "port")
    lock = found.lock_voltage(1 - port.freq / found.frequency(start))
    if abs(lock - start) <= PORT_MOVE_V:
        return lock, port
    port = tuning_port(corner, found.band, found.tail, lock, "port_lock")
    miss = (port.freq - TARGET_HZ) / port.kvco
    if abs(miss) > PORT_MOVE_V:
        raise BenchError(f"the settled frequency at {lock:.3f} V is {port.freq / 1e9:.5f} GHz, {miss * 1e3:.0f} mV of tuning from the target")
    return lock - miss, port


def tuning_ripple(corner, vtune, tuning_capacitance):
    """vtune against time with the reference and feedback edges aligned, pump and filter on transistors."""
    run = run_deck(corner, "ripple", {"icp": ICP_DEFAULT, "vstart": float(vtune), "ctune": float(tuning_capacitance)})
    return measure.read_columns(run.folder / "ripple.data")[:2]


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
    beside: object = None     # what characterise ran beside the tuning lag
    lag_share: float = None   # share of the tuning gain that arrives through the varactor bias lag
    lag_tau: float = None     # time constant of that lag, s
    port: measure.TuningPort = None  # the oscillating core's tuning port at the settled lock point, where read
    settled_lock: float = None       # vtune at which the oscillating core runs at N times the reference, where read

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

    def relock_up(self, vout):
        """Up current of the relock's boost code, scaled between the measured default and highest codes as the plant does."""
        return self.pump_up(vout) + BOOST_SHARE * (self.boost_up(vout) - self.pump_up(vout))

    def relock_down(self, vout):
        return self.pump_down(vout) + BOOST_SHARE * (self.boost_down(vout) - self.pump_down(vout))

    @property
    def icp_highest(self):
        return 0.5 * (self.boost_up(self.vmid) + self.boost_down(self.vmid))

    @property
    def icp_boost(self):
        """Pump current of the relock's boost code at vmid."""
        return 0.5 * (self.relock_up(self.vmid) + self.relock_down(self.vmid))

    def frequency(self, vtune):
        """Oscillator frequency at vtune, piecewise linear through the measured points and straight beyond them."""
        volts, hertz = np.array(self.tuning).T
        i = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, volts.size - 2))
        return float(hertz[i] + (vtune - volts[i]) * (hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i]))

    def lock_voltage(self, slowing=0.0):
        """vtune at which the oscillator, slowed by that share, runs at N times the reference."""
        volts, hertz = np.array(self.tuning).T
        return measure.zero_crossing(volts, hertz * (1 - slowing) - TARGET_HZ)

    @property
    def vtune_lock(self):
        """vtune at which the oscillator runs at N times the reference, settled where the port was read."""
        return self.lock_voltage() if self.settled_lock is None else self.settled_lock

    @property
    def kvco_curve(self):
        """Slope of the tuning curve at its lock voltage, Hz/V."""
        volts, hertz = np.array(self.tuning).T
        i = int(np.clip(np.searchsorted(volts, self.lock_voltage()) - 1, 0, volts.size - 2))
        return float((hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i]))

    @property
    def kvco(self):
        """Oscillator gain at the lock voltage, Hz/V, settled on the oscillating core where its port was read."""
        return self.kvco_curve if self.port is None else self.port.kvco

    def loop(self, icp=None):
        ports = {} if self.port is None else {"c_port": self.port.c_settled, "c_port_once": self.port.c_once, "port_tau": self.port.charge_tau}
        return model.Loop(icp=icp or self.icp, r=self.r, c1=self.c1, c2=self.c2, kvco=self.kvco, lag_share=self.lag_share,
                          lag_tau=self.lag_tau, n=DIVIDE, fref=REFERENCE_HZ, **ports)


AMPLITUDE_SETPOINT_V = 0.80  # threshold of SETPOINT_DEFAULT at tt, peak differential


RAIL_MARGIN_V = 0.12         # outermost tuning points, where a relock's first pulses take vtune and the varactors saturate


def tuning_points(vdd):
    """vtune of the tuning curve's points: near each rail, the window ends at vdd/4 and 3 vdd/4, and three about vmid."""
    vmid = vdd / 2
    return [RAIL_MARGIN_V, vdd / 4, vmid - 0.2, vmid, vmid + 0.2, 3 * vdd / 4, vdd - RAIL_MARGIN_V]


def characterise(corner, full=True, beside=None, port=False):
    """The loop's parameters at the corner, measured as the logic would set the codes.

    full adds the tail sensitivity, the tuning input, the reference spur and the supply pushing. beside, a
    function of the characterisation with its lock voltage, runs next to the tuning lag, and its result is
    kept as found.beside. port reads the tuning port on the oscillating core at its settled lock point in
    place of the tuning lag, and takes the filter with the idle pump alone, since the port reading holds
    the core's share of C2.
    """
    vmid = corner.vdd / 2
    say(f"characterise: tail trim at {corner.name}")
    tail, table = trim_tail(corner, vmid, AMPLITUDE_SETPOINT_V)

    # Search the band beside the pump curves and the tail sensitivity
    say(f"characterise: band search with tail code {tail}, pump curves beside it")
    calls = [lambda: find_band(corner, tail, vmid), lambda: pump_curves(corner, ICP_DEFAULT), lambda: pump_curves(corner, ICP_BOOST)]
    if full:
        calls += [lambda: tail_sensitivity(corner, vmid, tail, table),
                  lambda: filter_values(corner, "filter_pump", {"icp": ICP_DEFAULT})]
    elif tail not in table:
        calls.append(lambda: oscillate(corner, 16, tail, vmid, f"tail{tail}"))
    first = side_by_side(*calls)
    (band, bands), pump, boost = first[:3]
    if full:
        k_tail, near = first[3]
    else:
        k_tail, near = {}, {tail: first[3] if tail not in table else table[tail]}

    # Measure the tuning curve of the lock band beside the filter
    say(f"characterise: tuning curve of band {band} and the filter")
    points = tuning_points(corner.vdd)
    codes = {"band": band, "tail": tail, "setpoint": SETPOINT_DEFAULT, "icp": ICP_DEFAULT}
    calls = [lambda vtune=vtune: oscillate(corner, band, tail, vtune, f"lock{band}_{vtune:.3f}").freq for vtune in points if vtune != vmid]
    calls.append(lambda: filter_values(corner, "filter_pump", {"icp": ICP_DEFAULT}) if port else filter_values(corner, "filter_loop", codes))
    done = side_by_side(*calls)
    measured = iter(done)
    tuning = [(vtune, bands[band] if vtune == vmid else next(measured)) for vtune in points]
    r, c1, c2 = done[len(points) - 1]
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

    # Read the pump currents at the lock point
    found = Characterisation(vmid, tail, near[tail].amplitude, k_tail, band, tuning, 0.0, 0.0, r, c1, c2, near[tail].tail,
                             pump=pump, boost=boost, bands=bands, swings={code: swing.amplitude for code, swing in table.items()})
    found.icp_up, found.icp_dn = found.pump_up(found.vtune_lock), found.pump_down(found.vtune_lock)
    if min(found.icp_up, found.icp_dn) <= 0:
        raise BenchError(f"the pump currents at the lock point are {found.icp_up:.3g} A up and {found.icp_dn:.3g} A down")

    # Read the tuning port at the settled lock point, and the pump currents there
    if port:
        found.settled_lock, found.port = settled_lock(corner, found)
        found.lag_share, found.lag_tau = 1 - found.port.share_once, found.port.tau
        found.icp_up, found.icp_dn = found.pump_up(found.vtune_lock), found.pump_down(found.vtune_lock)
        return found

    # Measure the tuning lag at the lock point, and the spur and the pushing beside it
    say("characterise: tuning lag" + (", tuning ripple and supply pushing" if full else ""))
    calls = [lambda: tuning_lag(corner, band, tail, found.vtune_lock)]
    if full:
        found.tuning_capacitance = c2 - first[4][2]
        calls += [lambda: tuning_ripple(corner, found.vtune_lock, found.tuning_capacitance),
                  *(lambda sign=sign: oscillate(corner, band, tail, found.vtune_lock, f"push{sign}", vdd=corner.vdd + sign * PUSHING_STEP_V).freq
                    for sign in (1, -1))]
    if beside is not None:
        calls.append(lambda: beside(found))
    done = side_by_side(*calls)
    if beside is not None:
        found.beside = done.pop()
    (found.lag_share, found.lag_tau), *rest = done
    if not full:
        return found
    ripple, high, low = rest
    found.spur = measure.spur_dbc(*ripple, REFERENCE_HZ, found.kvco)
    found.pushing = (high - low) / (2 * PUSHING_STEP_V)
    return found


def loop_figures(found):
    """Codes, pump current, filter and oscillator gain at the lock point, with the sampled loop's bandwidth and margin."""
    loop = found.loop()
    boosted = found.loop(found.icp_boost)
    unlagged = dataclasses.replace(loop, lag_share=0.0)
    return {
        "tail_code": found.tail,
        "amplitude_v": found.amplitude,
        "lock_band": found.band,
        "vtune_lock_v": found.vtune_lock,
        "kvco_mhz_per_v": found.kvco / 1e6,
        "icp_ua": found.icp * 1e6,
        "icp_mismatch_pct": 100 * (found.icp_up - found.icp_dn) / found.icp,
        "icp_boost_ua": found.icp_boost * 1e6,
        "filter_r_kohm": found.r / 1e3,
        "filter_c1_pf": found.c1 * 1e12,
        "filter_c2_pf": found.c2 * 1e12,
        "loop_gain_ratio": found.icp * found.r * found.kvco / PLANNED_LOOP_GAIN,
        "crossover_mhz": model.crossover(loop) / 1e6,
        "bandwidth_mhz": model.bandwidth(loop) / 1e6,
        "phase_margin_deg": model.phase_margin(loop),
        "bandwidth_boost_mhz": model.bandwidth(boosted) / 1e6,
        "phase_margin_boost_deg": model.phase_margin(boosted),
        "lag_share": found.lag_share,
        "lag_tau_ns": found.lag_tau * 1e9,
        "bandwidth_no_lag_mhz": model.bandwidth(unlagged) / 1e6,
        "phase_margin_no_lag_deg": model.phase_margin(unlagged),
    }


def model_figures(found):
    return loop_figures(found) | {
        "tail_margin_pct": 100 * (63 - found.tail) / 63,
        "tail_ma": found.tail_current * 1e3,
        "k_tail_mhz_per_ma": found.k_tail[found.tail],
        "k_tail_min_near_mhz_per_ma": min(abs(value) for value in found.k_tail.values()),
        "pushing_mhz_per_v": found.pushing / 1e6,
        "tuning_input_pf": found.tuning_capacitance * 1e12,
        "spur_dbc": found.spur,
    }


PLANNED_LOOP_GAIN = 350e-6 * 27e3 * 50e6   # Icp R K_VCO of the loop plan, Hz


# Whole loop on transistors, started as a relock from standby

@dataclasses.dataclass
class LoopStart:
    release: float            # rising reference edge on which the divider and pump start, s
    vstart: float             # vtune and C1 of the first short run, the slowed tuning curve's lock voltage, V
    vco_on: float             # oscillator enable at its pin at the shortest wait, s
    lead: float               # the logic's enable lead on the release at the pins, s
    retime: float             # rising reference edge to the divider's release through its retiming flop, s
    boost_cycles: int         # boost of the logic's own exit
    first_error: float        # first phase error at the PFD at the shortest wait with vtune and C1 at lock_vtune, s
    free_hz: float            # the deck's free-running oscillator at vstart before the release, Hz
    lock_vtune: float         # vtune and C1 at which the deck's oscillator runs at N times the reference, V


def enable_lead(sequence, logic_delay):
    """Time from vco_en at its pin to the release, s, from the cycles of the logic's exit.

    vco_en and div_rstb are registered on the rising reference edges of their cycles, and the divider's
    retiming flop passes div_rstb on at the next rising edge, the release. vco_en reaches its pin
    logic_delay after its edge.
    """
    woken, released = sequence.get("vco_cycle"), sequence.get("release_cycle")
    if not all(isinstance(cycle, int) and not isinstance(cycle, bool) for cycle in (woken, released)) or not 0 <= woken < released:
        raise BenchError(f"the logic's exit raised vco_en in cycle {woken} and div_rstb in cycle {released}")
    if not 0 <= logic_delay < 0.5 / REFERENCE_HZ:
        raise BenchError(f"a logic delay of {logic_delay * 1e9:.3f} ns is not within half a reference period")
    return (released - woken + 1) / REFERENCE_HZ - logic_delay


def shifted_enable(edges, sample, vco_on):
    """Oscillator enable that puts the first divider clock edge at or after sample exactly on it, s.

    edges are the rising divider clock edges of a run enabled at vco_on. Every oscillator edge moves with
    the enable, so the enable moves earlier by that edge's distance from sample, less than a clock period.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 10 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the divider clock needs ten rising edges or more, in order")
    before, after = edges[edges < sample], edges[edges >= sample]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"the divider clock has no edge on each side of {sample * 1e9:.3f} ns")
    moved = vco_on - (after[0] - sample)
    if moved <= 0:
        raise MeasureError(f"the oscillator enable would move to {moved * 1e9:.3f} ns, before the run starts")
    return float(moved)


def loop_start(corner, found):
    """Release, oscillator enable, boost and first phase error of the loop, from the logic's exit and two short runs.

    The release sits on a rising reference edge with the enable at the logic's own lead before it. A first short
    run on transistors, with vtune and C1 at the lock voltage of the tuning curve slowed as the deck's step slows
    the tank, gives the divider clock edges and the deck's free-running frequency before the release. Moving the
    enable earlier by a fraction of the divider clock period puts the first divider clock edge at or after the
    retimed release plus the synchroniser's setup on it, the shortest wait, which with the counter's preload
    gives the largest start error. A second short run at that enable, with vtune and C1 where the free-running
    oscillator runs at N times the reference, goes past the first reference edge that the PFD compares and reads
    that error. The run started in lock repeats the second run's start exactly, and the settling run starts
    with its error.
    """
    sequence, retime = side_by_side(lambda: exit_sequence(corner, 0.0), lambda: retime_delay(corner))
    lead = enable_lead(sequence, max(logic_delays()))
    release = VCO_ON_S + lead
    vstart = found.lock_voltage(measure.trapezoid_slowing([0.0, LOOP_STEP_S], TARGET_HZ))
    say(f"loop: vco_en in cycle {sequence['vco_cycle']} and div_rstb in cycle {sequence['release_cycle']} of the logic's exit, "
        f"so the enable leads the release by {lead * 1e9:.3f} ns")

    sample = release + retime + SYNC_SETUP_S
    run = run_deck(corner, "loop", loop_params(found, vstart, release, VCO_ON_S, sample + SHORT_RUN_TAIL_S, 0, ICP_DEFAULT), "loop_start",
                   first=True)
    t, _, _, _, divclk, _, _, _, diff = measure.read_columns(run.folder / "loop.data")[:9]
    half = corner.vdd / 2
    shortest_on = shifted_enable(measure.crossings(t, divclk, half, "rise"), sample, VCO_ON_S)
    free = (t > release - FREE_RUN_S) & (t < release)
    free_hz = measure.frequency(t[free], diff[free])
    lock_vtune = vstart + (TARGET_HZ - free_hz) / found.kvco_curve
    say(f"loop: short run to {(sample + SHORT_RUN_TAIL_S) * 1e9:.3f} ns, {run.cpu:.0f} CPU-s, free-running at {free_hz / 1e9:.5f} GHz, "
        f"so the run started in lock holds {lock_vtune:.4f} V, enabled at {shortest_on * 1e9:.3f} ns")

    stop = release + 1 / REFERENCE_HZ + FIRST_PAIR_S
    run = run_deck(corner, "loop", loop_params(found, lock_vtune, release, shortest_on, stop, 0, ICP_DEFAULT), "loop_first", first=True)
    t, ref, fb = measure.read_columns(run.folder / "loop.data")[:3]
    first_error = first_pair_error(t, ref, fb, release, half)
    say(f"loop: second short run to {stop * 1e9:.3f} ns, {run.cpu:.0f} CPU-s, first error {first_error * 1e12:.1f} ps at the shortest wait")
    return LoopStart(release, vstart, shortest_on, lead, retime, sequence["boost_cycles"], first_error, free_hz, lock_vtune)


def first_pair_error(t, ref, fb, release, level):
    """Feedback minus reference edge time at the first reference edge that the PFD compares after the release."""
    reference = measure.crossings(t, ref, level, "rise")
    reference = reference[reference > release + 0.5 / REFERENCE_HZ]
    feedback = measure.crossings(t, fb, level, "rise")
    feedback = feedback[feedback > release]
    if reference.size == 0 or feedback.size == 0:
        raise BenchError(f"loop: no reference or feedback edge after the release at {release * 1e9:.3f} ns")
    _, errors = measure.edge_errors(reference[:1], feedback, 1 / REFERENCE_HZ)
    return float(errors[0])


def loop_params(found, vstart, release, vco_on, stop, boost_cycles=BOOST_LIMIT, icp_boost=RELOCK_BOOST, ref_shift=0.0):
    return {"band": found.band, "tail": found.tail, "setpoint": SETPOINT_DEFAULT, "icp_default": ICP_DEFAULT,
            "icp_boost": icp_boost, "boost_cycles": int(boost_cycles), "release": float(release), "logic_delay": max(logic_delays()),
            "vco_on": float(vco_on), "vstart": float(vstart), "vtune_hold": 1, "tstop": float(stop), "step": LOOP_STEP_S,
            "ref_shift": float(ref_shift)}


def settle_params(found, start, cport, stop, start_error):
    """Parameters of loop_settle.sp: the loop's exit and boost, and the oscillator fitted at the corner."""
    volts, hertz = np.array(found.tuning).T
    if volts.size != 7:
        raise BenchError(f"loop_settle.sp takes a tuning curve of 7 points, not {volts.size}")
    if cport <= 0:
        raise BenchError(f"the oscillator's tuning input would be {cport * 1e12:.3f} pF")
    params = {"icp_default": ICP_DEFAULT, "icp_boost": RELOCK_BOOST, "boost_cycles": int(start.boost_cycles), "release": float(start.release),
              "logic_delay": max(logic_delays()), "vstart": float(found.lock_voltage()), "start_error": float(start_error),
              "cport": float(cport), "share": float(found.lag_share), "tau": float(found.lag_tau), "tstop": float(stop), "step": SETTLE_STEP_S}
    return params | {f"v{i}": float(v) for i, v in enumerate(volts)} | {f"f{i}": float(f) for i, f in enumerate(hertz)}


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


def lock_reached(times, errors, aim):
    """Time of the first edge from which the phase error stays within aim of zero; a record that ends outside fails."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 2 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("a lock time needs two edges or more, each with a finite error")
    outside = np.nonzero(np.abs(errors) >= aim)[0]
    if outside.size and outside[-1] == times.size - 1:
        raise MeasureError(f"the phase error ends {errors[-1] * 1e12:.1f} ps from zero, outside {aim * 1e12:.1f} ps")
    return float(times[outside[-1] + 1] if outside.size else times[0])


LOCK_START_PS = 20.0         # first error of the run started in lock, the feedback edge late, so its first correction is up
LOCK_CYCLES = 12             # reference edges that run compares: the first for the correction, the rows' last ten and one between
FIRST_PAIR_S = 1.5e-9        # short run past the first compared reference edge, over the latest first feedback edge (0.97 ns)
SHORT_RUN_TAIL_S = 1e-9      # short run past the synchroniser's sampling edge, over one divider clock period
SETTLE_STEP_S = 10e-12       # largest step of loop_settle.sp, 5 in each feedback edge
LOCK_AIM_PS = 25.0           # the run goes on until the model's error stays this close to zero, under the lock rows' 40 ps
LOCK_WINDOW_CYCLES = 14      # cycles after that: the rows' last ten and four for the deck's own drift from the model
VCO_ON_S = 1e-9              # oscillator enable of the short run, one divider clock period after the deck's start
LOOP_STEP_S = 6e-12          # largest step of the loop deck, about 50 a cycle at 3.2 GHz
FIRST_EDGE_MAX_S = 0.7e-9    # divider's first-edge delay at ss (0.66 ns), rounded up
FREE_RUN_S = 8e-9            # end of the loop deck's record before the release that gives its free-running frequency
START_WINDOW_S = 1e-9        # record before the first reference edge whose mean is the model's starting vtune


def model_relock(found, error0, cycles, start=None, slowing=0.0, boost_cycles=BOOST_LIMIT):
    """Phase error at each reference edge of the model's relock, boost code for boost_cycles first.

    start, the voltages on C1 and on vtune at the first reference edge, defaults to vmid on both, and the
    varactor bias lag starts settled at that vtune, since vtune was held until the release. slowing
    scales the tuning curve down by that share, as a transient run at a coarser step integrates the tank.
    """
    c1_voltage, vtune = start if start is not None else (found.vmid, found.vmid)
    return model.settle(found.loop(), error0, cycles, tuning=lambda v: found.frequency(v) * (1 - slowing), vtune0=vtune,
                        c1_voltage=c1_voltage, pump=(found.pump_up, found.pump_down),
                        boost=(boost_cycles, (found.relock_up, found.relock_down)))


def loop_stop(found, release, guess_error, boost_end, boost_cycles, start, slowing=0.0):
    """End of the settling run, s, from the model's relock with its filter at start (C1, vtune).

    The run goes on until the model, its tank slowed by slowing, stays within LOCK_AIM_PS of zero, then
    LOCK_WINDOW_CYCLES more, and at least twelve cycles past boost_end, so the last ten edges and the near count
    are at the default code. The sign of the start error is not known, so the later sign sets the end.
    """
    reached = 0.0
    for sign in (1, -1):
        guess = model_relock(found, sign * abs(guess_error), 150, start, slowing, boost_cycles)
        times = release + (1 + np.arange(guess.size)) / REFERENCE_HZ
        reached = max(reached, lock_reached(times, guess, LOCK_AIM_PS * 1e-12))
    return max(reached, boost_end + (READY_CYCLES + 4) / REFERENCE_HZ) + LOCK_WINDOW_CYCLES / REFERENCE_HZ


def settling_run(corner, found, start, cport):
    """The settling run (loop_settle.sp): PFD, pump, filter and lock detector on transistors, oscillator and dividers
    behavioural, from the shortest wait's start error at the default lock voltage, compared with the model.
    """
    release, boost_cycles = start.release, start.boost_cycles
    boost_end = release + max(logic_delays()) + boost_cycles / REFERENCE_HZ
    vstart = found.lock_voltage()
    stop = loop_stop(found, release, start.first_error, boost_end, boost_cycles, (vstart, vstart))
    say(f"loop: settling run from {start.first_error * 1e12:.1f} ps and {vstart:.3f} V, boost of {boost_cycles} cycles, "
        f"running to {stop * 1e6:.3f} us")
    # The feedback edge reaches the PFD through the divider's last stage, later than the reference through its
    # driver, so a short run past the first compared edge reads that offset, and the whole run takes it off
    half = corner.vdd / 2
    probe = run_deck(corner, "loop_settle", settle_params(found, start, cport, release + 1 / REFERENCE_HZ + FIRST_PAIR_S, 0.0), "loop_settle_first",
                     first=True)
    t, ref, fb = measure.read_columns(probe.folder / "settle.data")[:3]
    offset = first_pair_error(t, ref, fb, release, half)
    say(f"loop: the settling run's feedback edge lags its behavioural source by {offset * 1e12:.1f} ps against the reference")
    run = run_deck(corner, "loop_settle", settle_params(found, start, cport, stop, start.first_error - offset), first=True)
    t, ref, fb, vtune, c1_node, near = measure.read_columns(run.folder / "settle.data")[:6]
    reference = measure.crossings(t, ref, half, "rise")
    # The reference edge of the release itself reaches the PFD before it wakes, so pairs start at the next
    reference = reference[reference > release + 0.5 / REFERENCE_HZ]
    feedback = measure.crossings(t, fb, half, "rise")
    feedback = feedback[feedback > release]
    times, errors = measure.edge_errors(reference, feedback, 1 / REFERENCE_HZ)
    if times.size < reference.size - 1 or times[0] > release + 1 / REFERENCE_HZ + 1e-9:
        raise BenchError(f"loop: {times.size} edge pairs of {reference.size} reference edges in the settling run, the first at {times[0] * 1e9:.2f} ns")

    # The model starts from the same first error and filter state, with the same tuning curve and lag
    before = (t > times[0] - START_WINDOW_S) & (t <= times[0])
    filter_start = (float(np.interp(times[0], t, c1_node)), float(np.mean(vtune[before])))
    simulated = model_relock(found, errors[0], times.size - 1, filter_start, 0.0, boost_cycles)
    np.savetxt(corner.folder / "lock_transient.csv", np.column_stack([times - release, errors, simulated]), delimiter=",",
               header="t_s,error_settling_run_s,error_model_s", comments="")
    relock, final = relock_time(times, errors, release)
    relock_model, _ = relock_time(times, simulated, release)
    last = t > t[-1] - 100e-9
    return {
        "start_error_ps": errors[0] * 1e12,
        "start_vtune_v": filter_start[1],
        "start_c1_v": filter_start[0],
        "relock_settling_us": relock * 1e6,
        "relock_model_us": relock_model * 1e6,
        "settled_error_ps": final * 1e12,
        "near_cycles_after_boost": measure.near_run(t, near, reference, half, boost_end),
        "boost_end_us": (boost_end - release) * 1e6,
        "boost_cycles": boost_cycles,
        "model_error_pct": 100 * float(np.max(np.abs(errors - simulated))) / abs(errors[0]),
        "vtune_final_v": float(np.mean(vtune[last])),
        "settling_run_ns": (t[-1] - release) * 1e9,
        "feedback_offset_ps": offset * 1e12,
        "settling_cpu_s": run.cpu + probe.cpu,
    }


def lock_run(corner, found, start):
    """The whole loop on transistors (loop.sp), started in lock: ten reference cycles and two more from a standby
    exit at the shortest wait, with vtune and C1 held where the deck's oscillator runs at N times the reference, the
    pump at its default code and the reference moved so that the first compared feedback edge comes LOCK_START_PS late.
    """
    release = start.release
    stop = release + LOCK_CYCLES / REFERENCE_HZ + 1e-9
    shift = start.first_error - LOCK_START_PS * 1e-12
    say(f"loop: transistor run started in lock at {start.lock_vtune:.4f} V, reference moved by {shift * 1e12:.1f} ps, running to {stop * 1e9:.1f} ns")
    params = loop_params(found, start.lock_vtune, release, start.vco_on, stop, 0, ICP_DEFAULT, shift)
    run = run_deck(corner, "loop", params, "loop_lock", first=True)
    t, ref, fb, vtune, divclk, rstb, supply, _, diff = measure.read_columns(run.folder / "loop.data")[:9]
    half = corner.vdd / 2
    # The retiming flop has no reset, so it may pass a short pulse before the first reference edge
    released = measure.crossings(t, rstb, half, "rise")
    released = released[released > release - 0.5 / REFERENCE_HZ]
    if released.size != 1:
        raise BenchError(f"loop: rstb rose {released.size} times around the release")
    clock = measure.crossings(t, divclk, half, "rise")
    clock = clock[clock > released[0]]
    if clock.size == 0:
        raise BenchError("loop: the divider clock has no edge after the release")
    reference = measure.crossings(t, ref, half, "rise")
    reference = reference[reference > release + 0.5 / REFERENCE_HZ]
    feedback = measure.crossings(t, fb, half, "rise")
    feedback = feedback[feedback > release]
    times, errors = measure.edge_errors(reference, feedback, 1 / REFERENCE_HZ)
    if times.size != LOCK_CYCLES:
        raise BenchError(f"loop: {times.size} edge pairs of the {LOCK_CYCLES} that the run started in lock compares")
    paired = feedback[np.searchsorted(feedback, times + errors - 1e-12)]
    counts = measure.cycle_counts(t, diff, paired)
    move = measure.correction(t, vtune, times[0], 1 / REFERENCE_HZ)

    # The model's tuning curve against the deck's own oscillator at vstart (short run), and the free-running
    # frequency at the lock voltage before the release
    slowing = measure.trapezoid_slowing(t[t > release], TARGET_HZ)
    free = (t > release - FREE_RUN_S) & (t < release)
    free_hz = measure.frequency(t[free], diff[free])
    last = t > t[-1] - 100e-9
    return {
        "lock_first_error_ps": errors[0] * 1e12,
        "lock_error_ps": abs(measure.worst(errors[-10:])) * 1e12,
        "divide_count_min": int(counts.min()),
        "divide_count_max": int(counts.max()),
        "correction_mv": move * 1e3,
        "correction_sign": int(np.sign(move) * np.sign(errors[0])),
        "lock_vtune_v": start.lock_vtune,
        "sync_wait_ps": (clock[0] - released[0]) * 1e12,
        "retime_delay_ps": start.retime * 1e12,
        "vco_lead_ns": (release - start.vco_on) * 1e9,
        "step_slowing_pct": 100 * slowing,
        "free_run_offset_pct": 100 * (start.free_hz / (found.frequency(start.vstart) * (1 - slowing)) - 1),
        "lock_free_run_offset_pct": 100 * (free_hz / TARGET_HZ - 1),
        "power_mw": -float(np.mean(supply[last])) * corner.vdd * 1e3,
        "lock_run_ns": (t[-1] - release) * 1e9,
        "lock_cpu_s": run.cpu,
    }


# Cold start and relock: the logic under cocotb against the plant model of this corner

TEMPERATURE_RANGE = (-40.0, 105.0)


def far_temperature(temperature):
    """The end of the temperature range farther from the calibration temperature."""
    low, high = TEMPERATURE_RANGE
    return low if temperature - low > high - temperature else high


DETECTOR_OVER_HOT_V = 0.25   # first reading's level over the typical threshold line at a hotter far end, where the threshold rises 18 %


def detector_thresholds(corner, temperature=None, hotter=False):
    """Detector, tuning window and lock_detect thresholds, as the plant's fields."""
    suffix = "" if temperature is None else "_far"
    setpoint = {"setpoint": SETPOINT_DEFAULT} | ({"over": DETECTOR_OVER_HOT_V} if hotter else {})
    setpoint_run, window_run, lock_run = side_by_side(
        lambda: run_deck(corner, "peak_setpoint", setpoint, f"peak_setpoint{suffix}", temperature),
        lambda: run_deck(corner, "pump_dc", {}, f"pump_dc{suffix}", temperature),
        lambda: run_deck(corner, "lock_detect", {}, f"lock_detect{suffix}", temperature))
    levels = printed_figures(setpoint_run.log, ["threshold_rise_v", "threshold_fall_v", "threshold_up_rise_v", "threshold_up_fall_v"])
    window = printed_figures(window_run.log, ["vt_low_v", "vt_high_v"])
    near = printed_figures(lock_run.log, ["window_lead_ps", "window_lag_ps"])
    return {"threshold": levels["threshold_rise_v"], "threshold_up": levels["threshold_up_rise_v"],
            "hysteresis": levels["threshold_rise_v"] - levels["threshold_fall_v"], "window": [window["vt_low_v"], window["vt_high_v"]],
            "near_window": [near["window_lead_ps"] * 1e-12, near["window_lag_ps"] * 1e-12]}


def far_standby_exit(corner, band, tail, temperature):
    """Figures of a standby exit at another temperature that the plant takes, the band and tail codes held.

    The converter's wake is left out. The plant does not use it, and at the cold slow end the converter's
    output tops out near the full-swing test's 90 % of vdd, which would fail the run on a figure it never uses.
    """
    run = run_deck(corner, "standby_exit", {"band": int(band), "tail": int(tail)}, "standby_exit_far", temperature)
    return standby.deck_figures(run.log) | standby_wake(run.folder, corner.vdd) | {"standby_cpu_s": run.cpu}


def standby_wake(folder, vdd):
    """Oscillator settling, frequency offsets and pump wake of a standby exit written in folder, as standby.waveform_figures gives them."""
    t, diff, en_vco, _, _, rstb, ref_pump, en_pump, i_pump = measure.read_columns(Path(folder) / standby.DATA,
                                                                                   ("time",) + standby.COLUMNS)
    half = vdd / 2
    enable = standby.first_rise(t, en_vco, half)
    release = standby.release_time(t, rstb, half)
    settle, _ = standby.oscillator_settle(t, diff, enable, release)
    offsets = standby.offset_figures(t, diff, enable, enable + settle, release)

    # Take the pump's charge a cycle at a time from its enable
    pump_on = standby.first_rise(t, en_pump, half)
    edges = measure.crossings(t, ref_pump, half, "rise")
    edges = edges[(edges > pump_on) & (edges + standby.PUMP_LEAD_S < t[-1])]
    wake, first = standby.pump_wake(edges[:-1], standby.cycle_charges(t, i_pump, edges), pump_on)
    return {"osc_settle_ns": settle * 1e9, "pump_wake_ns": wake * 1e9, "pump_first_charge_pct": first} | offsets


HOLD_S = 20e-6               # longest standby through which the logic holds vtune on the filter, HOLD_CYCLES


def hold_leakage(corner, temperature):
    """Leakage out of vtune held on the filter in standby, and its drift over the hold time with the well estimate, mV.

    The deck runs at its own band and tail codes, which carry no current onto vtune, at the given temperature,
    the corner's own when it is None.
    """
    run = run_deck(corner, "hold", {}, "hold", temperature)
    figures = printed_figures(run.log, ["hold_leakage_max_na", "hold_well_estimate_na", "hold_drift_with_well_mv_per_us"])
    return figures | {"hold_drift_mv": figures["hold_drift_with_well_mv_per_us"] * HOLD_S * 1e6}


def wake_fields(wake):
    """The plant's wake and divider delay from the figures of a standby exit, s."""
    return {"divider_delay": wake["divider_first_edge_ns"] * 1e-9, "osc_settle": wake["osc_settle_ns"] * 1e-9,
            "pump_wake": wake["pump_wake_ns"] * 1e-9}


def far_blocks(corner, found, temperature):
    """Pump curves, filter and the lock band's tuning points off vmid at another temperature, the codes held.

    Returns the plant's pump, boost, r, c1 and c2 fields and the tuning points as (vtune, Hz).
    """
    codes = {"band": found.band, "tail": found.tail, "setpoint": SETPOINT_DEFAULT, "icp": ICP_DEFAULT}
    points = [vtune for vtune in tuning_points(corner.vdd) if vtune != found.vmid]
    pump, boost, (r, c1, c2), *hertz = side_by_side(
        lambda: pump_curves(corner, ICP_DEFAULT, temperature), lambda: pump_curves(corner, ICP_BOOST, temperature),
        lambda: filter_values(corner, "filter_loop", codes, temperature),
        *(lambda vtune=vtune: oscillate(corner, found.band, found.tail, vtune, f"far{found.band}_{vtune:.3f}", temperature=temperature).freq
          for vtune in points))
    return {"pump": pump.tolist(), "boost": boost.tolist(), "r": r, "c1": c1, "c2": c2}, list(zip(points, hertz))


def tuning_ratios(tuning, vmid, at_vmid):
    """(vtune, f / f(vmid)) of a tuning curve of (vtune, Hz), checked and flattened near the rails as characterise does."""
    tuning = sorted(tuning + [(vmid, at_vmid)])
    hertz = [freq for _, freq in tuning]
    if np.any(np.diff(hertz[1:-1]) <= 0):
        raise BenchError(f"the frequency does not rise with vtune: {tuning}")
    for outer, inner in ((0, 1), (-1, -2)):
        step = (hertz[outer] - hertz[inner]) * (1 if outer else -1)
        if step < -1e-3 * hertz[inner]:
            raise BenchError(f"the frequency folds back near a rail: {tuning}")
        if step <= 0:
            hertz[outer] = hertz[inner]
    return [(float(vtune), float(freq / at_vmid)) for (vtune, _), freq in zip(tuning, hertz)]


def plant_parameters(corner, found, temperature):
    """Plant model of the corner from its characterisation and the extra runs that the logic needs.

    The blocks that the plant takes at the far temperature run there too, with the codes held.
    """
    far = far_temperature(temperature)
    say(f"plant: detector, window and lock thresholds, standby exit and tail step, and the blocks again at {far:g} C")

    # Run the calibration and far decks side by side, the two standby exits, the longest, first
    # Leakage rises steeply with temperature (about a hundred times from 27 to 105 C in the hold deck), so
    # the hold's drift is taken at the hotter end alone. At -40 C the deck's operating point failed gmin
    # and source stepping at ss and took 25 CPU-minutes of transient instead.
    hotter = None if temperature >= far else far
    wake, wake_far, settle, calibrated, moved, levels, levels_far, (blocks_far, tuning_far), retime, hold = side_by_side(
        lambda: standby.standby_exit(corner, found.band, found.tail),
        lambda: far_standby_exit(corner, found.band, found.tail, far),
        lambda: swing_settle(corner, found.tail, found.vmid),
        lambda: oscillate(corner, found.band, found.tail, found.vmid, "calibration"),
        lambda: oscillate(corner, found.band, found.tail, found.vmid, "far", temperature=far),
        lambda: detector_thresholds(corner),
        lambda: detector_thresholds(corner, far, hotter=far > temperature),
        lambda: far_blocks(corner, found, far),
        lambda: retime_delay(corner),
        lambda: hold_leakage(corner, hotter))

    volts, hertz = np.array(found.tuning).T
    at_vmid = found.frequency(found.vmid)

    # Scale the far tuning curve by its own vmid frequency, since drift carries that
    tuning = tuning_ratios(tuning_far, found.vmid, moved.freq)
    if [vtune for vtune, _ in tuning] != [float(vtune) for vtune in volts]:
        raise BenchError(f"the far tuning points {tuning} are not the calibration's")
    parameters = plant.Parameters(
        corner=corner.name, vdd=corner.vdd, temperature=temperature, far_temperature=far,
        bands=plant.band_table(found.bands), tuning=[(float(v), float(f / at_vmid)) for v, f in zip(volts, hertz)],
        drift=moved.freq / calibrated.freq - 1, amplitude=sorted((int(code), float(swing)) for code, swing in found.swings.items()),
        amplitude_drift=moved.amplitude / calibrated.amplitude - 1, setpoint=SETPOINT_DEFAULT, **levels,
        pump=found.pump.tolist(), boost=found.boost.tolist(), r=found.r, c1=found.c1, c2=found.c2,
        lag_share=found.lag_share, lag_tau=found.lag_tau, logic_delays=logic_delays(), retime_delay=retime, preload_counts=PRELOAD_COUNTS,
        hold_drift=1e-3 * hold["hold_drift_mv"], swing_settle=settle, **wake_fields(wake),
        generated_by=f"the model bench at {corner.name} (make plant-cases), {netlist_source(corner)}",
        far=levels_far | blocks_far | wake_fields(wake_far) | {"tuning": tuning})
    figures = (wake | {"swing_settle_ns": settle * 1e9, "retime_delay_ps": retime * 1e12} | hold
               | {"hold_temperature_c": max(temperature, far)} | {f"far_{name}": value for name, value in wake_far.items()})
    return parameters, figures


def exit_sequence(corner, sync_wait):
    """The logic's own standby exit under cocotb against the corner's committed plant, at the given synchroniser wait."""
    plant_file = logic.CASES / f"plant_{corner.name}.json"
    records = logic.simulate(corner.folder / "exit", ["exit_sequence"], logic.CASES,
                             {"DRATANK_PLANT": str(plant_file), "DRATANK_SYNC_WAIT": repr(float(sync_wait))})
    if len(records) != 1 or not records[0]["passed"]:
        raise BenchError(f"the logic's exit against {plant_file.name} gave {records}")
    return records[0]


def retime_delay(corner):
    """Rising reference edge to the divider's release through its retiming flop, s."""
    run = run_deck(corner, "retime", {})
    return printed_figures(run.log, ["retime_delay_ps"])["retime_delay_ps"] * 1e-12


RELOCK_EXITS = 40            # the model's standby exits: two paths, two temperatures, two duty cycles, five waits


def logic_rows(corner, parameters):
    """cold_start_us and relock_us of the logic against the plant model, with the figures behind them.

    A short standby holds vtune and a long one presets it, so the relock and relock_ready figures are
    also given for the held exits alone. relock_ready_early_us is the largest lead of relock_ready over
    the 20 ps settle, which is at most 0 when relock_ready never comes before the settle.
    """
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
    if len(starts) != 8 or len(relocks) != RELOCK_EXITS:
        raise BenchError(f"the logic runs gave {len(starts)} cold starts and {len(relocks)} relocks, not 8 and {RELOCK_EXITS}")
    unready = [record["case"] for record in relocks if record["relock_ready_us"] is None]
    if unready:
        raise BenchError(f"relock_ready never rose in {', '.join(unready)}")
    held = [record for record in relocks if record["path"] == "hold"]
    preset = [record for record in relocks if record["path"] == "preset"]
    if not held or not preset:
        raise BenchError(f"the relocks hold {len(held)} held exits and {len(preset)} from the preset; each path needs some")
    calibration = [record for record in relocks if record["temperature"] == parameters.temperature]
    moved = [record for record in relocks if record["temperature"] != parameters.temperature]
    worst = max(relocks, key=lambda record: record["relock_us"])
    ready = max(record["relock_ready_us"] for record in relocks)

    def early(records):
        return max(record["relock_us"] - record["relock_ready_us"] for record in records)

    return {
        "cold_start_us": max(starts),
        "cold_start_best_us": min(starts),
        "relock_us": worst["relock_us"],
        "relock_margin_us": 1.0 - worst["relock_us"],
        "relock_hold_us": max(record["relock_us"] for record in held),
        "relock_preset_us": max(record["relock_us"] for record in preset),
        "relock_calibration_us": max(record["relock_us"] for record in calibration),
        "relock_far_us": max(record["relock_us"] for record in moved),
        "relock_worst_wait_ps": worst["wait_ps"],
        "relock_worst_duty_pct": worst["duty_pct"],
        "relock_worst_start_error_ps": worst["start_error_ps"],
        "relock_final_error_ps": max((record["final_error_ps"] for record in relocks), key=abs),
        "relock_ready_us": ready,
        "relock_ready_margin_us": 1.0 - ready,
        "relock_ready_first_us": min(record["relock_ready_us"] for record in relocks),
        "relock_ready_calibration_us": max(record["relock_ready_us"] for record in calibration),
        "relock_ready_far_us": max(record["relock_ready_us"] for record in moved),
        "relock_ready_early_us": early(relocks),
        "relock_ready_early_hold_us": early(held),
        "relock_ready_early_preset_us": early(preset),
        "pump_enable_us": worst["enable_us"],
        "band_drift_pct": 100 * parameters.drift,
        "swing_drift_pct": 100 * parameters.amplitude_drift,
    }


def model_bench(corner):
    """Characterisation, noise estimate, plant runs, and the logic's cold start and relock against the plant.

    Its decks queue ahead of the shorter benches' decks beside the loop and gain benches', because its chain
    of rounds is among the longest, and signoff starts it only once a slot is free.
    """
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is unset, so the calibration temperature is unknown")
    queue_ahead()
    found = characterise(corner)
    figures = model_figures(found)
    say("model: phase noise estimate beside the plant runs")
    (estimate, spectra), (parameters, wake) = side_by_side(lambda: noise.estimate(corner, found),
                                                           lambda: plant_parameters(corner, found, float(os.environ["SIGNOFF_TEMP"])))
    plots.phase_noise(spectra, corner.folder / f"phase_noise_{corner.name}.png")
    figures |= estimate
    figures |= {name: value for name, value in wake.items() if isinstance(value, float)}
    return figures | logic_rows(corner, parameters)


def loop_bench(corner):
    """Loop parameters, then the settling run compared with the model and the transistor run started in lock.

    A whole relock on transistors takes over 30 minutes a corner, so the two runs serve in its place. Their decks
    queue ahead of the other benches', so that they start early in a sign-off run.
    """
    queue_ahead()
    found = characterise(corner, full=False, beside=lambda found: side_by_side(lambda: loop_start(corner, found),
                                                                               lambda: filter_values(corner, "filter_pump", {"icp": ICP_DEFAULT})))
    start, (_, _, c2_pump) = found.beside
    settling, locked = side_by_side(lambda: settling_run(corner, found, start, found.c2 - c2_pump), lambda: lock_run(corner, found, start))
    return loop_figures(found) | {"tuning_input_pf": (found.c2 - c2_pump) * 1e12} | settling | locked


def gain_bench(corner):
    """Pump current, filter and the oscillating core's tuning port at the lock point, and the sampled loop's bandwidth and margin.

    Its decks queue ahead of the tail_step bench's, since its chain of trim, search, tuning curve and port reading is
    one of the longest of a sign-off run.
    """
    queue_ahead()
    found = characterise(corner, full=False, port=True)
    return loop_figures(found) | {
        "vtune_curve_lock_v": found.lock_voltage(),
        "kvco_curve_mhz_per_v": found.kvco_curve / 1e6,
        "kvco_once_mhz_per_v": found.port.kvco_once / 1e6,
        "port_c_once_pf": found.port.c_once * 1e12,
        "port_c_settled_pf": found.port.c_settled * 1e12,
        "port_charge_tau_ns": found.port.charge_tau * 1e9,
        "port_frequency_ghz": found.port.freq / 1e9,
    }


# Each tail_step.sp run steps from c0 to c1 at TAIL_STEP_T0_S and back TAIL_STEP_SEG_S later
TAIL_STEP_T0_S = 25e-9
TAIL_STEP_SEG_S = 20e-9
TAIL_STEP_SETTLE_S = 8e-9    # window before each step, and before the next, over which the swing counts as settled
TAIL_STEP_SLOTS = 5          # the three fixed pairs and the trim search, then the two pairs about the trimmed code
KICK_FIGURES = ("ibias_rise_mv", "ibias_fall_mv", "tail_settled_ua", "tail_change_ua", "tail_dip_ua", "tail_rise_ua")  # printed by tail_step.sp


def step_figures(t, swing, fb, vdd, codes, t0=TAIL_STEP_T0_S, seg=TAIL_STEP_SEG_S):
    """Swing shares, divider period changes and missing divider edges of one run's step and step back.

    Returns the least share, the largest change in seconds and the number of missing edges.
    """
    starts, amplitudes = measure.cycle_swings(t, swing)
    edges = measure.crossings(t, fb, vdd / 2, "rise")
    settled = starts[(starts >= t0 - TAIL_STEP_SETTLE_S) & (starts < t0)]
    if settled.size < 2:
        raise BenchError(f"the oscillator has not settled before the step from code {codes[0]}")
    period = DIVIDE * (settled[-1] - settled[0]) / (settled.size - 1)
    shares, changes = [], []
    for step, (start, end) in zip((t0, t0 + seg), (codes, codes[::-1])):
        share, change = measure.code_step(starts, amplitudes, edges, step, step + seg, TAIL_STEP_SETTLE_S)
        say(f"tail step {start} to {end}: least swing {100 * share:.1f} % of settled, divider period change {change * 1e12:.2f} ps")
        shares.append(share)
        changes.append(change)
    return min(shares), max(changes), measure.missing_edges(edges, period, t[-1])


def tail_step_run(corner, codes, vmid, name):
    """Time, differential swing and divider output of one tail_step.sp run from codes[0] to codes[1] and back, with its kick figures."""
    params = {"c0": codes[0], "c1": codes[1], "vtune": vmid, "t0": TAIL_STEP_T0_S, "seg": TAIL_STEP_SEG_S}
    run = run_deck(corner, "tail_step", params, name)
    return measure.read_columns(run.folder / "tail_step.data")[:3], printed_figures(run.log, KICK_FIGURES)


def code_steps(corner, codes, vmid):
    """One tail_step.sp run from codes[0] to codes[1] and back, measured, with the deck's kick figures."""
    (t, swing, fb), kick = tail_step_run(corner, codes, vmid, f"tail_step_{codes[0]}_{codes[1]}")
    say(f"tail step {codes[0]} to {codes[1]} and back: bias line {kick['ibias_rise_mv']:.2f} mV up and {kick['ibias_fall_mv']:.2f} mV down, "
        f"tail current {kick['tail_change_ua']:.1f} uA settled change, {kick['tail_dip_ua']:.1f} uA below and {kick['tail_rise_ua']:.1f} uA above its settled values")
    return (*step_figures(t, swing, fb, corner.vdd, codes), kick)


def worst_kick(kicks):
    """Largest bias-line excursion either way in mV, and the largest tail-current dip and rise in uA, over the runs' kick figures."""
    if not kicks:
        raise BenchError("no tail-step run gave kick figures")
    try:
        return {"ibias_kick_max_mv": max(max(k["ibias_rise_mv"], k["ibias_fall_mv"]) for k in kicks),
                "tail_dip_max_ua": max(k["tail_dip_ua"] for k in kicks),
                "tail_rise_max_ua": max(k["tail_rise_ua"] for k in kicks)}
    except KeyError as error:
        raise BenchError(f"a tail-step run gave no {error.args[0]}") from error


def swing_settle(corner, tail, vmid):
    """Time constant of the swing after a step from the trimmed tail code to the code above, at band 16."""
    (t, swing, _), _ = tail_step_run(corner, (tail, tail + 1), vmid, "swing_settle")
    starts, amplitudes = measure.cycle_swings(t, swing)
    step = TAIL_STEP_T0_S
    return measure.step_time_constant(starts, amplitudes, step, step + TAIL_STEP_SEG_S, TAIL_STEP_SETTLE_S)


def tail_step_bench(corner):
    """The oscillator with its divider chain and detector across tail-code steps, fixed ones and about the trim."""
    vmid = corner.vdd / 2
    use_slots(TAIL_STEP_SLOTS)

    def about_trim():
        trim, _ = trim_tail(corner, vmid, AMPLITUDE_SETPOINT_V)
        if not 1 <= trim <= 62:
            raise BenchError(f"the trimmed tail code {trim} leaves no code on each side")
        say(f"tail step: trimmed code {trim} at {corner.name}")
        return [trim] + side_by_side(*(lambda other=other: code_steps(corner, (trim, other), vmid) for other in (trim + 1, trim - 1)))

    say(f"tail step: steps 15-16, 23-24 and 31-32 beside the tail trim at {corner.name}")
    done = side_by_side(*(lambda codes=codes: code_steps(corner, codes, vmid) for codes in ((15, 16), (23, 24), (31, 32))), about_trim)
    trim, *around = done[-1]
    results = done[:-1] + around
    # The run from the trimmed code to the one above starts at the set point, and the core's supply is its tail current
    power = corner.vdd * around[0][3]["tail_settled_ua"] * 1e-3
    say(f"tail step: core supply at the trimmed code {power:.2f} mW")
    return {"tail_code": trim, "core_power_mw": power, "swing_share_min_pct": 100 * min(r[0] for r in results),
            "period_change_max_ps": 1e12 * max(r[1] for r in results), "missing_edges": sum(r[2] for r in results),
            **worst_kick([r[3] for r in results])}


BENCHES = {"model": model_bench, "loop": loop_bench, "gain": gain_bench, "tail_step": tail_step_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m dratank.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        with command_bench():
            figures = BENCHES[argv[0]](Corner.from_environment())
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
