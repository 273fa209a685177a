"""Standby exit on transistors."""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure
from .decks import run_deck
from .measure import MeasureError

SETTLE_SHARE = 0.05          # the oscillator's amplitude and the pump's charge count as settled within this share
# Release to just before the loop's first PFD pulse. With the divider's preload the first feedback edge
# can come ahead of the reference edge, about 9.2 ns after the retimed release at the earliest (ff,
# shortest wait), and its pulse moves vtune and with it the swing.
FIRST_PULSE_S = 2.0e-9
FINAL_WINDOW_S = 10e-9       # end of the record that sets the amplitude the oscillator has grown to
FIT_DELAY_S = 20e-9          # the fit of the final amplitude starts this long after the amplitude reaches half of it
FIT_SPAN_S = 20e-9           # and needs this much record
FIT_CYCLES = 20               # and this many cycles of the envelope
FIT_RMS_SHARE = 0.01         # largest rms misfit of the fit, as a share of the final amplitude
FIT_REACH_SHARE = 0.1        # largest gap from the end of the record to the fitted final amplitude
RAIL_SHARE = 0.1             # a converter output at full swing comes within this share of vdd of each rail
PERIOD_SHARE = 0.05          # and runs within this share of its final period
FINAL_CYCLES = 20            # cycles at the end of a record that give a converter output its final period
PUMP_LEAD_S = 1e-9           # a pump cycle's charge is integrated from this long before its reference edge
PUMP_STEADY_CYCLES = 2       # the last cycles, whose mean is the steady charge
PUMP_STEADY_SHARE = 0.01     # those cycles must agree within this share
# The frequency that the divider sees after a standby exit, against the requirement's 0.05 %
FREQ_WINDOW_S = 4e-9         # each window of the frequency spans the whole cycles nearest this long
SETTLED_SPAN_S = 20e-9       # the settled frequency is the mean over the whole cycles of this stretch before the release
SETTLED_DRIFT_SHARE = 1e-4   # and the two halves of that stretch must agree within this share, a fifth of the requirement
EXIT_RELEASE_S = 80e-9       # the exit releases the divider 8 reference cycles after vco_en, the deck later
# The deck integrates with the trapezoidal rule (.options method=trap), which runs a tank slow by about
# (w h)^2 / 12 at a time step h: 0.31 % at its 10 ps steps at 3.2 GHz, 0.24 % once its steps shorten about
# 10 ns before the release. That step alone is 0.08 %, above the requirement, so each window's frequency is
# corrected for the steps that the simulator took inside it.
DECK_TRAPEZOIDAL = True
DATA = "standby_exit.data"
COLUMNS = ("diff", "en_vco", "clk_out", "divclk", "rstb", "ref_pump", "en_pump", "i_pump")
DECK_FIGURES = ("sync_wait_ns", "divider_first_edge_ns")


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal lists of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def first_rise(t, v, level):
    """Time of the first rising crossing of level."""
    edges = measure.crossings(t, v, level, "rise")
    if edges.size == 0:
        raise MeasureError(f"the signal never rises through {level:.3g}")
    return float(edges[0])


def release_time(t, rstb, level):
    """Time of the divider's release, the last rising crossing of its reset.

    The retiming flop has no reset, so before the first rising reference edge its output can rise and
    fall again at the start of a record.
    """
    edges = measure.crossings(t, rstb, level, "rise")
    if edges.size == 0:
        raise MeasureError(f"the divider's reset never rises through {level:.3g}")
    return float(edges[-1])


def cycles(t, v, level):
    """Start, end, maximum and minimum of each cycle between rising crossings of level."""
    t, v = _checked(t, v)
    edges = measure.crossings(t, v, level, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings, so no whole cycle")
    index = np.searchsorted(t, edges)
    high = np.maximum.reduceat(v, index)[:-1]
    low = np.minimum.reduceat(v, index)[:-1]
    return edges[:-1], edges[1:], high, low


def envelope(t, v):
    """Half the peak-to-peak swing of a differential signal over each of its cycles, at the cycle's middle."""
    start, end, high, low = cycles(t, v, 0.0)
    return 0.5 * (start + end), 0.5 * (high - low)


def settle_time(times, values, final, share=SETTLE_SHARE):
    """Time after which values stay within share of final, interpolated at the band's edge."""
    times, values = _checked(times, values)
    if not np.isfinite(final) or final == 0:
        raise MeasureError("the final value must be finite and not zero")
    distance = np.abs(values - final) - share * abs(final)
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("the last value lies outside the band, so it has not settled")
    d0, d1 = distance[last], distance[last + 1]
    return float(times[last] + d0 * (times[last + 1] - times[last]) / (d0 - d1))


def final_amplitude(times, amplitude, start):
    """Amplitude that the envelope tends to, from a fit of a - b exp(-t / tau) to it after start.

    The varactor bias taps recharge for over 100 ns after the enable, so at the slow corner the amplitude is
    still creeping up at the release, and its mean there would lie a few per cent low. b may be negative,
    because the tail units return channel charge to their bias line as their drains come up, and the swing
    overshoots and falls back to its final value.
    """
    keep = times >= start
    if np.count_nonzero(keep) < FIT_CYCLES or times[-1] - start < FIT_SPAN_S:
        raise MeasureError("the record is too short after the oscillator's start to fit its final amplitude")
    t = (times[keep] - start) * 1e9
    a = amplitude[keep]

    def misfit(p):
        return p[0] - p[1] * np.exp(-t / p[2]) - a

    guess = [a[-1], a[-1] - a[0] or 1e-3, t[-1] / 3]
    result = least_squares(misfit, guess, bounds=([0, -np.inf, 0.1], [np.inf, np.inf, 1e4]))
    final, _, tau = result.x
    if not result.success or np.sqrt(np.mean(result.fun ** 2)) > FIT_RMS_SHARE * final:
        raise MeasureError("the amplitude does not follow one exponential towards its final value")
    if tau > t[-1] or abs(final - a[-1]) > FIT_REACH_SHARE * final:
        raise MeasureError(f"the amplitude is {100 * (1 - a[-1] / final):.1f} % short of its fit at the end of the record "
                           f"(time constant {tau:.0f} ns), too far to extrapolate")
    return float(final)


def oscillator_settle(t, diff, enable, release):
    """Time from the enable until the differential amplitude stays within SETTLE_SHARE of its final value.

    The record runs until just before the loop's first pump pulse after the release. Its final value comes
    from a fit to the envelope from FIT_DELAY_S after the amplitude reaches half its value at the end.
    Returns (time, final amplitude).
    """
    middle, amplitude = envelope(t, diff)
    before = middle < release + FIRST_PULSE_S
    middle, amplitude = middle[before], amplitude[before]
    last = middle >= middle[-1] - FINAL_WINDOW_S
    if np.count_nonzero(last) < FIT_CYCLES:
        raise MeasureError("too few oscillator cycles at the end of the record")
    grown = np.nonzero(amplitude >= 0.5 * np.mean(amplitude[last]))[0]
    final = final_amplitude(middle, amplitude, middle[grown[0]] + FIT_DELAY_S)
    settled = settle_time(middle, amplitude, final)
    if settled > release:
        raise MeasureError(f"the amplitude settles {(settled - release) * 1e9:.1f} ns after the release")
    if settled < enable:
        raise MeasureError("the amplitude is settled before the oscillator is enabled")
    return settled - enable, final


def full_swing_time(t, v, vdd):
    """Start of the first cycle from which every cycle reaches both rails and runs at the final period."""
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    start, end, high, low = cycles(t, v, vdd / 2)
    if start.size < FINAL_CYCLES:
        raise MeasureError(f"only {start.size} cycles, {FINAL_CYCLES} needed for the final period")
    period = end - start
    final = float(np.median(period[-FINAL_CYCLES:]))
    good = (high >= (1 - RAIL_SHARE) * vdd) & (low <= RAIL_SHARE * vdd) & (np.abs(period - final) <= PERIOD_SHARE * final)
    if not good[-1]:
        raise MeasureError("the last cycle is not at full swing")
    bad = np.nonzero(~good)[0]
    return float(start[bad[-1] + 1] if bad.size else start[0])


def cycle_charges(t, current, edges, lead=PUMP_LEAD_S):
    """Charge of each cycle, integrated from lead before one edge to lead before the next."""
    t, current = _checked(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("two edges or more are needed for a cycle")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges do not increase")
    bounds = edges - lead
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError("a cycle reaches outside the record")
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    return np.diff(np.interp(bounds, t, running))


def pump_wake(edges, charges, enable, share=SETTLE_SHARE):
    """Wake time and first charge of the pump after its enable.

    edges are the reference edges that open the cycles after the enable, charges the charge of each. The wake
    time runs from the enable to the edge of the first cycle from which every charge stays within share of the
    steady charge, the mean of the last PUMP_STEADY_CYCLES. Returns (wake time, first charge per cent of steady).
    """
    edges = np.asarray(edges, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if edges.ndim != 1 or edges.shape != charges.shape or edges.size < PUMP_STEADY_CYCLES + 2:
        raise MeasureError(f"{PUMP_STEADY_CYCLES + 2} cycles or more, each with an edge and a charge, are needed")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(charges))):
        raise MeasureError("an edge or charge is not finite")
    if edges[0] <= enable:
        raise MeasureError("the first cycle opens before the enable")
    tail = charges[-PUMP_STEADY_CYCLES:]
    steady = float(np.mean(tail))
    if steady == 0:
        raise MeasureError("the steady charge is zero")
    if np.ptp(tail) > PUMP_STEADY_SHARE * abs(steady):
        raise MeasureError("the pump's charge has not reached a steady value by the end of the record")
    outside = np.nonzero(np.abs(charges - steady) > share * abs(steady))[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(edges[first] - enable), 100 * float(charges[0] / steady)


def _rising_edges(t, diff):
    t, diff = _checked(t, diff)
    edges = measure.crossings(t, diff, 0.0, "rise")
    if edges.size < 2:
        raise MeasureError("the differential tank voltage has fewer than two rising zero crossings")
    return edges


def trapezoid_lag(steps, first, last, hertz):
    """Share by which the trapezoidal rule slows a tank at hertz over [first, last], from the simulator's time points.

    The rule advances a lossless LC tank's phase by 2 atan(w h / 2) in a step h, short of the true w h. The
    share is the lost phase over the whole phase of the steps whose middles lie in each window. first, last
    and hertz are arrays of the windows; steps is the simulator's time points in order.
    """
    steps = np.asarray(steps, dtype=float)
    first, last, hertz = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (first, last, hertz))
    middle = 0.5 * (steps[1:] + steps[:-1])
    h = np.diff(steps)
    lost = []
    for a, b, f in zip(first, last, hertz):
        inside = h[(middle >= a) & (middle <= b)]
        if inside.size == 0:
            raise MeasureError(f"no simulator step lies from {a * 1e9:.2f} to {b * 1e9:.2f} ns")
        advance = 2 * np.pi * f * inside
        lost.append(np.sum(advance - 2 * np.arctan(advance / 2)) / np.sum(advance))
    return np.array(lost)


def trapezoid_corrected(steps, first, last, hertz, rounds=4):
    """The frequencies that the trapezoidal rule ran at hertz over the windows [first, last] would have had, Hz.

    The lag grows with the square of the true frequency, so it is found by a few rounds of
    f = hertz / (1 - lag(f)), each of which shrinks the error by twice the lag.
    """
    hertz = np.atleast_1d(np.asarray(hertz, dtype=float))
    true = hertz
    for _ in range(rounds):
        true = hertz / (1 - trapezoid_lag(steps, first, last, true))
    return true


def mean_frequency(edges, start, stop, steps=None):
    """Mean frequency over the whole cycles between the first and last rising crossing in [start, stop], Hz.

    With steps, the simulator's time points of a trapezoidal run, the frequency is corrected for the rule's lag.
    Returns (frequency, first crossing, last crossing).
    """
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two rising crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    hertz = (inside.size - 1) / (inside[-1] - inside[0])
    if steps is not None:
        hertz = trapezoid_corrected(steps, inside[0], inside[-1], hertz)[0]
    return float(hertz), float(inside[0]), float(inside[-1])


def window_frequencies(edges, start, stop, span=FREQ_WINDOW_S, steps=None):
    """Mean frequency of consecutive windows from start to stop, each the whole cycles nearest span long.

    The windows run from one rising crossing to another, so each frequency counts whole cycles and no
    duty-cycle or offset error enters it. With steps, as in mean_frequency, each is corrected for the
    trapezoidal rule's lag. Returns (window starts, window ends, Hz), all arrays.
    """
    if not span > 0 or not stop > start:
        raise MeasureError("the windows need a positive span and a stop after their start")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three rising crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    count = max(1, int(round(span / float(np.median(np.diff(inside))))))
    index = np.arange(0, inside.size - count, count)
    if index.size == 0:
        raise MeasureError(f"the stretch from {start * 1e9:.1f} to {stop * 1e9:.1f} ns holds no whole window of {count} cycles")
    first, last = inside[index], inside[index + count]
    hertz = count / (last - first)
    if steps is not None:
        hertz = trapezoid_corrected(steps, first, last, hertz)
    return first, last, hertz


def settled_frequency(edges, release, span=SETTLED_SPAN_S, drift=SETTLED_DRIFT_SHARE, steps=None):
    """Frequency the oscillator has settled to before the release: the mean over the last span before it, Hz.

    The two halves of the stretch must agree within drift, or the frequency is still moving there and the
    record is too short to give a settled value. steps as in mean_frequency.
    """
    if edges[0] > release - span:
        raise MeasureError(f"the oscillator runs for less than {span * 1e9:.0f} ns before the release")
    settled, first, last = mean_frequency(edges, release - span, release, steps)
    middle = 0.5 * (first + last)
    early = mean_frequency(edges, first, middle, steps)[0]
    late = mean_frequency(edges, middle, last, steps)[0]
    if abs(late / early - 1) > drift:
        raise MeasureError(f"the frequency still moves by {100 * (late / early - 1):+.4f} % across the last "
                           f"{span * 1e9:.0f} ns before the release, so it has not settled there")
    return settled


def frequency_offsets(t, diff, enable, settled_at, release, trapezoidal=False, exit_release=EXIT_RELEASE_S, span=FREQ_WINDOW_S):
    """Offsets of the oscillator's frequency from its settled value, from its settling to the divider's release.

    enable is the oscillator's enable, settled_at the time its amplitude has settled (the plant starts the
    divider's clock then), release the deck's release of the divider; exit_release is the real exit's
    release after the enable. Each window of about span from settled_at to release is compared with the
    settled frequency, the mean over the last SETTLED_SPAN_S before the release. Returns a dict of the settled
    frequency (Hz), the offset of largest magnitude and the middle of its window after the enable (s), and the
    offset of the window that starts at the exit's release (offsets as shares, signed). With trapezoidal, t is
    taken as the simulator's own time points and every frequency is corrected for the trapezoidal rule's lag.
    """
    edges = _rising_edges(t, diff)
    steps = np.asarray(t, dtype=float) if trapezoidal else None
    if not enable <= settled_at < release:
        raise MeasureError("the oscillator must settle after its enable and before the release")
    at_exit = enable + exit_release
    if not settled_at <= at_exit <= release - span:
        raise MeasureError(f"the exit's release {exit_release * 1e9:.0f} ns after the enable does not leave a window "
                           "between the oscillator's settling and the deck's release")
    settled = settled_frequency(edges, release, steps=steps)
    first, last, hertz = window_frequencies(edges, settled_at, release, span, steps)
    offsets = hertz / settled - 1
    worst = int(np.argmax(np.abs(offsets)))
    exit_hertz = window_frequencies(edges, at_exit, at_exit + span * 1.5, span, steps)[2][0]
    return {"settled": settled, "largest": float(offsets[worst]),
            "largest_at": float(0.5 * (first[worst] + last[worst]) - enable), "exit": float(exit_hertz / settled - 1)}


def offset_figures(t, diff, enable, settled_at, release, trapezoidal=DECK_TRAPEZOIDAL):
    """The standby exit's frequency figures: largest and exit-release offsets in per cent (magnitudes), with their context."""
    found = frequency_offsets(t, diff, enable, settled_at, release, trapezoidal)
    return {
        "standby_frequency_offset_pct": 100 * abs(found["largest"]),
        "standby_release_offset_pct": 100 * abs(found["exit"]),
        "standby_frequency_offset_at_ns": found["largest_at"] * 1e9,
        "standby_settled_ghz": found["settled"] * 1e-9,
    }


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck_figures(log):
    """The figures that the deck prints itself, each exactly once."""
    figures = {}
    for name in DECK_FIGURES:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the deck printed {name} {len(found)} times")
        figures[name] = float(found[0])
    return figures


def waveform_figures(folder, vdd):
    """The figures of a standby exit that the waveforms written in folder give."""
    t, diff, en_vco, clk_out, divclk, rstb, ref_pump, en_pump, i_pump = measure.read_columns(Path(folder) / DATA, ("time",) + COLUMNS)
    half = vdd / 2
    enable = first_rise(t, en_vco, half)
    release = release_time(t, rstb, half)
    settle, _ = oscillator_settle(t, diff, enable, release)
    offsets = offset_figures(t, diff, enable, enable + settle, release)
    converter = max(full_swing_time(t, clk_out, vdd), full_swing_time(t, divclk, vdd))
    pump_on = first_rise(t, en_pump, half)
    edges = measure.crossings(t, ref_pump, half, "rise")
    edges = edges[(edges > pump_on) & (edges + PUMP_LEAD_S < t[-1])]
    charges = cycle_charges(t, i_pump, edges)
    wake, first = pump_wake(edges[:-1], charges, pump_on)
    return {
        "osc_settle_ns": settle * 1e9,
        "converter_wake_ns": (converter - enable) * 1e9,
        "pump_wake_ns": wake * 1e9,
        "pump_first_charge_pct": first,
    } | offsets


def standby_exit(corner, band, tail):
    """Figures of a standby exit at the corner with the band and tail codes held."""
    run = run_deck(corner, "standby_exit", {"band": int(band), "tail": int(tail)})
    return deck_figures(run.log) | waveform_figures(run.folder, corner.vdd) | {"standby_cpu_s": run.cpu}


def main(argv):
    if argv:
        print("usage: python3 -m dratank.standby, after the standby_exit deck under signoff", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not folder or not vdd:
            raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        found = waveform_figures(folder, float(vdd))
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
