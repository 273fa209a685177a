"""Full tail sweep at one corner, kept as a table and a plot."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import plots


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dratank.sweep CORNER RESULTS", file=sys.stderr)
        return 2
    corner, results = argv[0], Path(argv[1])
    print(f"sweep: tail_sweep bench at {corner}")
    done = subprocess.run(["signoff", "sim", "signoff/dratank.toml", "tail_sweep", "--corner", corner], text=True, capture_output=True)
    print(done.stdout, end="")
    table = Path("build/signoff/dratank.sim.tail_sweep/spec/tail_sweep") / corner / "tail_sweep.csv"
    if done.returncode != 0 or not table.is_file():
        print(f"sweep: the bench failed or wrote no {table}", file=sys.stderr)
        return 1
    results.mkdir(parents=True, exist_ok=True)
    kept = results / f"tail_sweep_{corner}.csv"
    shutil.copyfile(table, kept)
    code, tail_ma, freq_ghz, amplitude = np.loadtxt(kept, delimiter=",", skiprows=1, usecols=(0, 1, 2, 3)).T
    k_tail = np.abs(np.gradient(freq_ghz * 1e3, tail_ma))
    best = int(np.argmin(k_tail[2:-2]) + 2)
    print(f"sweep: least |K_TAIL| {k_tail[best]:.3g} MHz/mA at code {int(code[best])}, "
          f"{tail_ma[best]:.2f} mA, {amplitude[best]:.3f} V")
    plots.tail_sweep(kept, results / f"tail_sweep_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
