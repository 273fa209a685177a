"""Figures from the files that the vco and pump decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

BANDS = 32
TARGET_HZ = 3.2e9
LOW_EDGE_LIMIT_GHZ = 3.12   # the specification's band_low_edge
HIGH_EDGE_LIMIT_GHZ = 3.28  # the specification's band_high_edge
KVCO_STEP_V = 0.1           # vtune offset either side of vmid in the deck's tuning-gain runs
SETTLE_S = 0.8e-9           # the deck's runs settle from their kick within this time
HOLDING_NEIGHBOURS = 2      # bands either side of the lock band that must also reach


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the deck's files cannot be found")
    return Path(folder)


def oscillation_frequency(t, v, min_cycles=3):
    """Frequency over the whole cycles of a run, with the trapezoidal rule's error removed.

    Trapezoidal integration runs a sine slow by (w h)^2 / 12 of its frequency at a step h. The
    correction uses the run's own steps, so it holds at any step size, and it is below 0.2 % at
    50 steps a cycle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    freq = measure.frequency(t, v, min_cycles=min_cycles)
    edges = measure.crossings(t, v, 0.0, "rise")
    inside = (t >= edges[0]) & (t <= edges[-1])
    return freq / (1 - measure.trapezoid_slowing(t[inside], freq))


def wave_frequency(path):
    t, v = measure.read_columns(path)[:2]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{path} holds a value that is not finite")
    settled = t >= SETTLE_S
    return oscillation_frequency(t[settled], v[settled])


def band_table(folder, prefix="vco"):
    """Frequency of every band at the low window end, vmid and the high window end, Hz.

    The deck runs vmid only on the bands near the target, so the others hold NaN there.
    """
    table = np.full((BANDS, 3), np.nan)
    for band in range(BANDS):
        for column, end in ((0, "lo"), (2, "hi")):
            table[band, column] = wave_frequency(folder / f"{prefix}_{band}_{end}.data")
        path = folder / f"{prefix}_{band}_mid.data"
        if path.exists():
            table[band, 1] = wave_frequency(path)
    return table


def local_steps(vmid, bands):
    """Frequency difference of adjacent bands at vmid, centred on each of the bands given, Hz."""
    steps = {}
    for band in bands:
        neighbours = [b for b in (band - 1, band, band + 1) if 0 <= b < BANDS]
        values = vmid[neighbours]
        if np.any(np.isnan(values)):
            raise MeasureError(f"band {band} or a neighbour has no run at vmid")
        gaps = -np.diff(values)
        if np.any(gaps <= 0):
            raise MeasureError(f"the frequency at vmid does not fall with the band code near band {band}")
        steps[band] = float(np.mean(gaps))
    return steps


def reach(table, target=TARGET_HZ):
    """Fewest band steps from vmid to each window end over the bands that can hold the target.

    Those are the bands whose window covers the target, and always the band nearest the target
    at vmid with HOLDING_NEIGHBOURS either side. Returns (low, high, nearest band, its step).
    """
    low, vmid, high = table.T
    measured = np.nonzero(~np.isnan(vmid))[0]
    if measured.size == 0 or np.any(np.diff(measured) != 1):
        raise MeasureError("the runs at vmid are missing or not on adjacent bands")
    nearest = int(measured[np.argmin(np.abs(vmid[measured] - target))])
    # A nearest band at the end of the measured run may have a nearer neighbour outside it
    if nearest in (measured[0], measured[-1]) and nearest not in (0, BANDS - 1):
        raise MeasureError(f"band {nearest} is nearest the target at vmid, but the runs there stop at it")
    holding = {band for band in range(BANDS) if min(low[band], high[band]) <= target <= max(low[band], high[band])}
    holding |= set(range(max(nearest - HOLDING_NEIGHBOURS, 0), min(nearest + HOLDING_NEIGHBOURS, BANDS - 1) + 1))
    steps = local_steps(vmid, sorted(holding))
    reach_low = min((vmid[band] - low[band]) / steps[band] for band in holding)
    reach_high = min((high[band] - vmid[band]) / steps[band] for band in holding)
    return float(reach_low), float(reach_high), nearest, steps[nearest]


def edge_figures(low, high):
    """Band edges with their margins to the limits, and the least overlap, from both window ends in Hz."""
    overlap, pair = measure.band_overlap(low, high)
    fmin, fmax = min(low.min(), high.min()) / 1e9, max(low.max(), high.max()) / 1e9
    return {
        "fmin_ghz": fmin,
        "fmax_ghz": fmax,
        "fmin_margin_pct": 100 * (LOW_EDGE_LIMIT_GHZ - fmin) / LOW_EDGE_LIMIT_GHZ,
        "fmax_margin_pct": 100 * (fmax - HIGH_EDGE_LIMIT_GHZ) / HIGH_EDGE_LIMIT_GHZ,
        "overlap_pct": overlap,
        "overlap_worst_band": pair,
    }


def vco(folder):
    table = band_table(folder)
    low, vmid, high = table.T
    reach_low, reach_high, lock_band, step = reach(table)
    gain = [wave_frequency(folder / f"vco_kvco_{lock_band}_{end}.data") for end in ("m", "p")]
    np.savetxt(folder / "bands.csv", np.column_stack([np.arange(BANDS), low, high]), delimiter=",",
               header="band,f_lo_hz,f_hi_hz", comments="", fmt=["%d", "%.6e", "%.6e"])
    return edge_figures(low, high) | {
        "lock_band": lock_band,
        "f_lock_band_vmid_ghz": vmid[lock_band] / 1e9,
        "band_step_mhz": step / 1e6,
        "band_step_pct": 100 * step / vmid[lock_band],
        "reach_low_steps": reach_low,
        "reach_high_steps": reach_high,
        "kvco_mhz_per_v": (gain[1] - gain[0]) / (2 * KVCO_STEP_V) / 1e6,
    }


def core(folder):
    """Band edges, overlap and the whole table of the core bench, which runs only the window ends."""
    table = band_table(folder, "core")
    low, high = table[:, 0], table[:, 2]
    figures = edge_figures(low, high)
    for band in range(BANDS):
        figures[f"band{band:02d}_low_ghz"] = low[band] / 1e9
        figures[f"band{band:02d}_high_ghz"] = high[band] / 1e9
    return figures


PUMP_CASES = (("vmid", "mid"), ("window_low", "low"), ("window_high", "high"))
GAIN_SKEW_S = 15e-12         # skew either side of the balance point at which the charge gain is read
GAIN_REFERENCE_S = 30e-12    # least distance from the balance point of the reference gain's sweep end


def charge_gain(skew, charge, balance, offset):
    """Net charge a cycle over the skew at balance + offset, as a share of the same at the sweep's end.

    A dead zone shows as a low gain near the balance point. The sweep end on the same side serves
    as the reference, so the up current sets the gain at positive offsets and the down current at
    negative ones.
    """
    order = np.argsort(skew)
    skew, charge = np.asarray(skew)[order], np.asarray(charge)[order]
    end = -1 if offset > 0 else 0
    if abs(skew[end] - balance) < GAIN_REFERENCE_S:
        raise MeasureError(f"the sweep ends {abs(skew[end] - balance) * 1e12:.1f} ps from the balance point")
    near = np.interp(balance + offset, skew, charge) / offset
    return 100 * near / (charge[end] / (skew[end] - balance))


def pump(folder):
    figures = {}
    for name, suffix in PUMP_CASES:
        skew, charge = measure.read_columns(folder / f"pump_charge_{suffix}.data", ["skew_s", "charge_c"])
        balance = measure.zero_crossing(skew, charge)
        figures[f"static_phase_error_{name}_ps"] = balance * 1e12
        if suffix == "mid":
            figures["charge_gain_low_pct"] = charge_gain(skew, charge, balance, -GAIN_SKEW_S)
            figures["charge_gain_high_pct"] = charge_gain(skew, charge, balance, GAIN_SKEW_S)
    cases = [figures[f"static_phase_error_{name}_ps"] for name, _ in PUMP_CASES]
    figures["static_phase_error_ps"] = measure.worst(cases)
    return figures


def main(argv):
    benches = {"vco": vco, "core": core, "pump": pump}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m dratank.post vco|core|pump", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]](_folder())
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
