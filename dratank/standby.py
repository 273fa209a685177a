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
# can come ahead of the reference edge, about 4.2 ns after the retimed release at the earliest (ff,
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
    release = first_rise(t, rstb, half)
    settle, _ = oscillator_settle(t, diff, enable, release)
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
    }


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
