"""Full tail sweep at one corner, kept as a table and a plot."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import plots
from .decks import SETPOINT_DEFAULT
from .measure import MeasureError

DETECTOR_BASE_V = 0.40  # threshold of detector code 0, peak differential
DETECTOR_STEP_V = 0.08  # threshold step a detector code


def setpoint_swing(code):
    """Peak differential swing at which the detector trips at a set-point code."""
    return DETECTOR_BASE_V + DETECTOR_STEP_V * code


def k_tail_four(tail_ma, freq_ghz):
    """K_TAIL in MHz/mA across four codes, code - 2 to code + 2, NaN at both ends.

    One code step moves the frequency by less than the measurement resolves, so a one-code slope is noise.
    """
    k_four = np.full(freq_ghz.size, np.nan)
    k_four[2:-2] = (freq_ghz[4:] - freq_ghz[:-4]) * 1e3 / (tail_ma[4:] - tail_ma[:-4])
    return k_four


def null_index(tail_ma, freq_ghz):
    """Index of the K_TAIL null, K_TAIL across four codes, and the kind of null.

    The null is the frequency peak of largest swing. A frequency dip is a null too, and so is a peak
    at a small swing, but the set point uses the peak where the swing is largest. Without a peak the
    code of least |K_TAIL| is taken, and the kind says whether K_TAIL changes sign anywhere.
    """
    k_four = k_tail_four(tail_ma, freq_ghz)
    if np.all(np.isnan(k_four)):
        raise MeasureError("fewer than five codes oscillate, so K_TAIL can't be taken")
    peaks = [i for i in range(3, freq_ghz.size - 2) if k_four[i - 1] > 0 >= k_four[i]]
    if peaks:
        # Take the side of the sign change nearer zero
        last = peaks[-1]
        return (last - 1 if abs(k_four[last - 1]) < abs(k_four[last]) else last), k_four, "frequency peak"
    dips = [i for i in range(3, freq_ghz.size - 2) if k_four[i - 1] < 0 <= k_four[i]]
    kind = "frequency dip, no peak" if dips else "no interior null, K_TAIL keeps one sign"
    return int(np.nanargmin(np.abs(k_four))), k_four, kind


def trim_index(amplitude, setpoint_v):
    """Index of the first code whose swing reaches the set point, as the trim picks it, or None."""
    reached = np.flatnonzero(amplitude >= setpoint_v)
    return int(reached[0]) if reached.size else None


def read_table(table):
    """Code, tail current, frequency and swing of every code, checked for a whole sweep."""
    columns = np.loadtxt(table, delimiter=",", skiprows=1, usecols=(0, 1, 2, 3), ndmin=2).T
    if not np.all(np.isfinite(columns)):
        raise MeasureError(f"{table} holds a value that is not a number")
    code = columns[0]
    if code.size < 5 or np.any(np.diff(code) != 1):
        raise MeasureError(f"{table} does not hold a run of consecutive codes")
    return columns


def figures(table, setpoint_v):
    """Null and trim figures of one sweep table, as a dict."""
    code, tail_ma, freq_ghz, amplitude = read_table(table)

    # Leave out the codes that do not oscillate, which the deck marks with a zero frequency
    running = freq_ghz > 0
    if not np.any(running):
        raise MeasureError(f"no code of {table} oscillates")
    code, tail_ma, freq_ghz, amplitude = code[running], tail_ma[running], freq_ghz[running], amplitude[running]

    # Find the null and the trim's code in the same sweep
    best, k_four, kind = null_index(tail_ma, freq_ghz)
    trim = trim_index(amplitude, setpoint_v)
    result = {
        "null_code": int(code[best]), "null_ma": tail_ma[best], "null_v": amplitude[best],
        "null_k_tail": k_four[best], "null_kind": kind,
        "spare_pct": 100 * (63 - code[best]) / 63, "first_running": int(code[0]),
        "setpoint_v": setpoint_v, "trim_code": None,
    }
    if trim is not None:
        result |= {"trim_code": int(code[trim]), "trim_ma": tail_ma[trim], "trim_v": amplitude[trim],
                   "trim_k_tail": k_four[trim]}
    return result


def row(name, code, tail_ma, swing_v, k_tail):
    k_text = "not measured" if np.isnan(k_tail) else f"{k_tail:.3g}"
    return f"| {name} | {code} | {tail_ma:.2f} | {swing_v:.3f} | {k_text} |"


def summarise(table, corner, setpoint_v=None):
    """Null and trim figures written beside the table, and the plot."""
    setpoint_v = setpoint_swing(SETPOINT_DEFAULT) if setpoint_v is None else setpoint_v
    found = figures(table, setpoint_v)
    line = (f"tail sweep at {corner}: K_TAIL null {found['null_k_tail']:.3g} MHz/mA at code {found['null_code']}, "
            f"{found['null_ma']:.2f} mA, {found['null_v']:.3f} V peak differential ({found['null_kind']}), "
            f"{found['spare_pct']:.0f} % of the codes above it; codes below {found['first_running']} do not oscillate")
    print(f"sweep: {line}")

    # Tabulate the null beside the trim's code
    rows = ["| point | code | tail (mA) | swing (V pk diff) | K_TAIL (MHz/mA) |", "|---|---|---|---|---|",
            row(f"K_TAIL null, {found['null_kind']}", found["null_code"], found["null_ma"], found["null_v"],
                found["null_k_tail"])]
    trim_name = f"trim, first code reaching {setpoint_v:.2f} V"
    if found["trim_code"] is None:
        trim_line = f"No code reaches the trim's set point of {setpoint_v:.2f} V, so the trim would end at code 63."
    else:
        rows.append(row(trim_name, found["trim_code"], found["trim_ma"], found["trim_v"], found["trim_k_tail"]))
        trim_line = (f"The trim's code is the first code of this sweep whose swing reaches {setpoint_v:.2f} V "
                     f"(set-point code {SETPOINT_DEFAULT}). K_TAIL is taken across four codes, code - 2 to code + 2.")
    print(f"sweep: {trim_line}")
    text = (f"Generated by python3 -m dratank.sweep from {table.name}.\n{line}\n\n" + "\n".join(rows)
            + f"\n\n{trim_line}\n")
    table.with_suffix(".txt").write_text(text)
    plots.tail_sweep(table, table.with_suffix(".png"))
    return found


def main(argv):
    if len(argv) == 3 and argv[0] == "--table":
        summarise(Path(argv[1]), argv[2])
        return 0
    if len(argv) != 2:
        print("usage: python3 -m dratank.sweep CORNER RESULTS | --table CSV CORNER", file=sys.stderr)
        return 2
    corner, results = argv[0], Path(argv[1])
    print(f"sweep: tail_sweep bench at {corner}")
    # Give each corner its own folder, so the corners can run at once
    out = Path("build/signoff") / f"tail_sweep_{corner}"
    done = subprocess.run(["signoff", "sim", "signoff/dratank.toml", "tail_sweep", "--corner", corner, "--out", str(out)],
                          text=True, capture_output=True)
    print(done.stdout, end="")
    table = out / "spec" / "tail_sweep" / corner / "tail_sweep.csv"
    if done.returncode != 0 or not table.is_file():
        print(f"sweep: the bench failed or wrote no {table}", file=sys.stderr)
        return 1
    results.mkdir(parents=True, exist_ok=True)
    kept = results / f"tail_sweep_{corner}.csv"
    shutil.copyfile(table, kept)
    summarise(kept, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
