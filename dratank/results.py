"""Rows that a bench run measured, and the ones it left unmeasured."""

import csv
import re
import sys
import tomllib
from pathlib import Path

LIMITS = (Path("signoff/dratank.limits.toml"), Path("signoff/dratank.toml"))
PENDING = Path("signoff/pending")


def expected_rows(limits, bench, corner):
    """Names of the rows that the bench gives at the corner, from one file or several (the locked table, the project's own)."""
    files = [limits] if isinstance(limits, (str, Path)) else limits
    rows = [row for path in files for row in tomllib.loads(Path(path).read_text()).get("spec", [])]
    return [row["name"] for row in rows if row["figure"].split(".")[0] == bench and corner in row.get("corners", [corner])]


def measured_rows(values_csv, corner):
    path = Path(values_csv)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, so the bench did not run")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the columns row, where and value")
        # A row with samples is written once for each end of its spread, at "tt, 3sigma of 15 samples"
        measured = {}
        for line in reader:
            if re.split(r"[/,]", line["where"])[0].strip() == corner:
                measured.setdefault(line["row"], []).append(float(line["value"]))
        return {row: max(values, key=abs) for row, values in measured.items()}


def pending_rows(pending):
    rows = set()
    for line in Path(pending).read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def report(bench, corner, values_csv, limits=LIMITS, pending=PENDING):
    """Lines of the report and whether every unmeasured row stands in the pending list."""
    measured = measured_rows(values_csv, corner)
    waiting = pending_rows(pending)
    lines, complete = [], True
    for row in expected_rows(limits, bench, corner):
        if row in measured:
            lines.append(f"{bench}: {row} = {measured[row]:.6g}")
        elif row in waiting:
            lines.append(f"{bench}: {row} not measured, listed in {pending} as not built yet")
        else:
            lines.append(f"{bench}: {row} not measured and not listed, so a simulation failed")
            complete = False
    return lines, complete


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: python3 -m dratank.results CORNER BENCH VALUES_CSV [BENCH VALUES_CSV ...]", file=sys.stderr)
        return 2
    corner, pairs = argv[0], list(zip(argv[1::2], argv[2::2]))
    failed = []
    for bench, values in pairs:
        try:
            lines, complete = report(bench, corner, values)
        except (OSError, ValueError) as error:
            lines, complete = [f"{bench}: {error}"], False
        print("\n".join(lines))
        if not complete:
            failed.append(bench)
    if failed:
        print(f"results: {', '.join(failed)} left a row unmeasured that is not pending; read the bench's log")
        return 1
    print("results: every row not measured is pending")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
