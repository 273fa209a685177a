"""The main command's order of work."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_results_draws_the_core_before_its_first_bench():
    print("make results: the layout script runs before the first signoff sim, as on a fresh clone")
    done = subprocess.run(["make", "-n", "-B", "results"], cwd=ROOT, capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    drawn = [i for i, line in enumerate(lines) if "layout/vco_core.py" in line]
    benches = [i for i, line in enumerate(lines) if "signoff sim" in line]
    assert drawn and benches
    assert drawn[0] < benches[0]
