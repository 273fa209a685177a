"""Figures from the files that the vco and pump decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

BANDS = 32


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the deck's files cannot be found")
    return Path(folder)


def wave_frequency(path):
    t, v = measure.read_columns(path)[:2]
    return measure.frequency(t, v)


def band_table(folder):
    """Frequency of every band at both ends of the tuning window, Hz."""
    table = np.full((BANDS, 2), np.nan)
    for band in range(BANDS):
        for column, end in enumerate(("lo", "hi")):
            table[band, column] = wave_frequency(folder / f"vco_{band}_{end}.data")
    return table


def vco(folder):
    table = band_table(folder)
    low, high = table[:, 0], table[:, 1]
    overlap, pair = measure.band_overlap(low, high)
    centres = (low + high) / 2
    steps = -np.diff(centres) / centres[1:]
    spans = np.abs(high - low)
    gaps = np.abs(np.diff(centres))
    local_step = np.concatenate([[gaps[0]], (gaps[:-1] + gaps[1:]) / 2, [gaps[-1]]])
    kvco = {end: wave_frequency(folder / f"vco_kvco_{end}.data") for end in ("m", "0", "p")}
    np.savetxt(folder / "bands.csv", np.column_stack([np.arange(BANDS), low, high]), delimiter=",",
               header="band,f_lo_hz,f_hi_hz", comments="", fmt=["%d", "%.6e", "%.6e"])
    return {
        "fmin_ghz": min(low.min(), high.min()) / 1e9,
        "fmax_ghz": max(low.max(), high.max()) / 1e9,
        "overlap_pct": overlap,
        "overlap_worst_band": pair,
        "band_step_pct": 100 * float(np.mean(steps)),
        "band_span_steps": float(np.min(spans / local_step)),
        "kvco_band16_mhz_per_v": (kvco["p"] - kvco["m"]) / 0.6 / 1e6,
        "f_band16_vmid_ghz": kvco["0"] / 1e9,
    }


def pump(folder):
    figures = {}
    for name, suffix in (("static_phase_error_ps", ""), ("static_phase_error_lo_ps", "_lo"), ("static_phase_error_hi_ps", "_hi")):
        path = folder / f"pump_charge{suffix}.data"
        if suffix and not path.exists():
            continue
        skew, charge = measure.read_columns(path, ["skew_s", "charge_c"])
        figures[name] = measure.zero_crossing(skew, charge) * 1e12
    return figures


def main(argv):
    if len(argv) != 1 or argv[0] not in ("vco", "pump"):
        print("usage: python3 -m dratank.post vco|pump", file=sys.stderr)
        return 2
    try:
        figures = {"vco": vco, "pump": pump}[argv[0]](_folder())
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
