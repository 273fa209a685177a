"""Flow bench: the routed control logic from the stock OpenROAD flow."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import logic
from .decks import command_bench

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
COMMITTED = ROOT / "tests" / "cases" / "logic_delays.json"
FLOW_INPUTS = ("rtl/dratank_ctrl.sv", "flow/config.mk", "flow/dratank_ctrl.sdc", "flow/run", "flow/final_timing.tcl")
DESIGN = Path("sky130hd") / "dratank_ctrl" / "base"
CORNERS = ("slow", "fast")
EDGES = ("rise", "fall")

# Enables whose clock-to-output delay the relock model takes, each with its port bits
PORTS = {"div_rstb": ("div_rstb",), "cp_en": ("cp_en",), "icp": ("icp[0]", "icp[1]")}
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

# The session that reads the corners and the flow's own final report must agree on the worst slack
SLACK_AGREEMENT_NS = 0.002

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
HEADING = re.compile(r"^=+\n(.+)\n-+\n", re.MULTILINE)
SLACK_ROW = re.compile(rf"^\S.*?\s({NUMBER})\s+\((MET|VIOLATED)\)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    """A report of the flow is missing, incomplete or can't be read."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def folders(work):
    work = Path(work)
    return {kind: work / kind / DESIGN for kind in ("results", "reports", "logs")}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads '{text}', which is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {value}")
    return value


def sections(text):
    """{heading: body} of a report written as the flow's report_metrics writes one."""
    parts = HEADING.split(text)
    found = {}
    for heading, body in zip(parts[1::2], parts[2::2]):
        if heading.strip() in found:
            raise FlowError(f"the report holds '{heading.strip()}' twice")
        found[heading.strip()] = body
    return found


def section(found, heading, source):
    if heading not in found:
        raise FlowError(f"{source} has no section '{heading}'")
    return found[heading]


def slacks(body, what):
    """Slack of every endpoint row in a report_checks -format end table."""
    values = []
    for row in body.splitlines():
        if not row.strip() or not re.search(r"\((MET|VIOLATED)\)\s*$", row):
            continue
        match = SLACK_ROW.match(row)
        if not match:
            raise FlowError(f"{what}: can't read the row '{row.strip()}'")
        value = number(match.group(1), what)
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{what}: the row '{row.strip()}' gives a slack whose sign disagrees with its verdict")
        values.append(value)
    if not values:
        raise FlowError(f"{what}: no endpoint rows")
    return values


def clock_to_output(body, corner, port, edge):
    """Time from the launching clk_ref edge at the clk_ref pin to the port, from a full_clock_expanded path."""
    what = f"{corner} clock to {port} {edge}"
    corner_line = re.search(r"^Corner: (\S+)\s*$", body, re.MULTILINE)
    if not corner_line or corner_line.group(1) != corner:
        raise FlowError(f"{what}: the path is not reported at corner {corner}")
    if not re.search(rf"^Endpoint: {re.escape(port)} \(output port", body, re.MULTILINE):
        raise FlowError(f"{what}: the path does not end at the output port {port}")
    arrival = re.search(rf"^\s*({NUMBER})\s+data arrival time\s*$", body, re.MULTILINE)
    if not arrival:
        raise FlowError(f"{what}: no data arrival time")
    launch = body[:arrival.start()]
    pin = re.search(rf"^\s*{NUMBER}\s+({NUMBER})\s+[\^v]\s+clk_ref \(in\)\s*$", launch, re.MULTILINE)
    if not pin:
        raise FlowError(f"{what}: the path does not start at the clk_ref pin")
    end = re.search(rf"^\s*{NUMBER}\s+({NUMBER})\s+([\^v])\s+{re.escape(port)} \(out\)\s*$", launch, re.MULTILINE)
    if not end:
        raise FlowError(f"{what}: no arrival at the port")
    if end.group(2) != {"rise": "^", "fall": "v"}[edge]:
        raise FlowError(f"{what}: the path ends with the other transition")
    arrival = number(arrival.group(1), what)
    if abs(arrival - number(end.group(1), what)) > 1e-9:
        raise FlowError(f"{what}: the data arrival time does not match the arrival at the port")
    delay = arrival - number(pin.group(1), what)
    if delay <= 0:
        raise FlowError(f"{what}: the port switches {delay:.4f} ns after the clock pin, which is no delay")
    return delay


def read_corners(path):
    """Worst setup and hold slack and the enables' delays of each corner, from the corner report."""
    found = sections(read_text(path))
    corners = {}
    for corner in CORNERS:
        setup = min(slacks(section(found, f"{corner} report_checks -path_delay max", path), f"{corner} setup"))
        hold = min(slacks(section(found, f"{corner} report_checks -path_delay min", path), f"{corner} hold"))
        delays = {}
        for name, bits in PORTS.items():
            delays[name] = max(clock_to_output(section(found, f"{corner} clock to {bit} {edge}", path), corner, bit, edge)
                               for bit in bits for edge in EDGES)
        corners[corner] = {"setup": setup, "hold": hold, "delays": delays}
    return corners


def read_power(path):
    """Total power of each corner in mW, from the report_power tables of the final report."""
    body = section(sections(read_text(path)), "finish report_power", path)
    tables = re.split(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    power = {}
    for corner, table in zip(tables[1::2], tables[2::2]):
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", table, re.MULTILINE)
        if not total:
            raise FlowError(f"{path}: the power table of corner {corner} has no total")
        power[corner] = number(total.group(4), f"total power at {corner}") * 1e3
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"{path}: no power table for {', '.join(missing)}")
    return power


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return {key: number(str(metrics[key]), f"{path.name} {key}") for key in keys}


FINISH_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__instance__count__stdcell",
               "finish__design__instance__count__class:tap_cell", "finish__design__instance__count__class:sequential_cell",
               "finish__design__core__area", "finish__design__instance__utilization")
ROUTE_KEYS = ("detailedroute__route__drc_errors",)


def read_derates(path):
    sdc = read_text(path)
    missing = [line for line in DERATES if line not in sdc]
    if missing:
        raise FlowError(f"{path} lacks {' and '.join(missing)}, so its slack is not the derated one")


def figures(work):
    """The figures of a finished flow run, in the order they are printed."""
    where = folders(work)
    read_derates(where["results"] / "6_final.sdc")
    corners = read_corners(where["reports"] / "6_corners.rpt")
    power = read_power(where["reports"] / "6_finish.rpt")
    finish = read_metrics(where["logs"] / "6_report.json", FINISH_KEYS)
    route = read_metrics(where["logs"] / "5_2_route.json", ROUTE_KEYS)

    # Check the corner session against the flow's own worst slack
    for side, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = min(corners[corner][side] for corner in CORNERS)
        if abs(worst - finish[key]) > SLACK_AGREEMENT_NS:
            raise FlowError(f"the worst {side} slack of the corners, {worst:.4f} ns, differs from the flow's final report, "
                            f"{finish[key]:.4f} ns")

    values = {"route_violations": route["detailedroute__route__drc_errors"]}
    for corner in CORNERS:
        values[f"slack_{corner}_ns"] = min(corners[corner]["setup"], corners[corner]["hold"])
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = corners[corner]["setup"]
        values[f"hold_slack_{corner}_ns"] = corners[corner]["hold"]
    values["cells"] = finish["finish__design__instance__count__stdcell"] - finish["finish__design__instance__count__class:tap_cell"]
    values["registers"] = finish["finish__design__instance__count__class:sequential_cell"]
    values["area_um2"] = finish["finish__design__core__area"]
    values["utilisation_pct"] = 100 * finish["finish__design__instance__utilization"]
    values["power_mw"] = max(power.values())
    for corner in CORNERS:
        values[f"power_{corner}_mw"] = power[corner]
    for corner in CORNERS:
        for name, delay in corners[corner]["delays"].items():
            values[f"delay_{name}_{corner}_ns"] = delay
        values[f"output_delay_{corner}_ns"] = max(corners[corner]["delays"].values())
    return values


def delay_table(values):
    """{corner: {PORT_ns: delay, worst_ns: delay}} from the figures of a run."""
    table = {}
    for corner in CORNERS:
        row = {f"{name}_ns": round(values[f"delay_{name}_{corner}_ns"], 4) for name in PORTS}
        row["worst_ns"] = round(values[f"output_delay_{corner}_ns"], 4)
        table[corner] = row
    return table


def read_committed(path=None):
    """The committed delays, checked for every corner and port."""
    path = path or COMMITTED
    try:
        committed = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(committed, dict) or not committed.get("generated_by"):
        raise FlowError(f"{path} does not say what generated it")
    keys = [f"{name}_ns" for name in PORTS] + ["worst_ns"]
    for corner in CORNERS:
        row = committed.get(corner)
        if not isinstance(row, dict):
            raise FlowError(f"{path} has no delays at {corner}")
        for key in keys:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise FlowError(f"{path}: {corner} {key} is {value!r}, not a delay in ns")
        if abs(row["worst_ns"] - max(row[f"{name}_ns"] for name in PORTS)) > 1e-9:
            raise FlowError(f"{path}: {corner} worst_ns is not the largest of the port delays")
    return committed


def excess_ps(values, committed):
    """Largest amount in ps by which a routed delay exceeds the committed one at its corner."""
    excess = max(1e3 * (values[f"delay_{name}_{corner}_ns"] - committed[corner][f"{name}_ns"])
                 for corner in CORNERS for name in PORTS)
    # Round to the 0.1 ps that the committed file keeps, so a repeated run reads 0
    return round(excess, 1) + 0.0


def run_flow(work, log):
    """Run the stock flow into the work folder, printing each stage as it starts."""
    say(f"flow: stock flow into {work}, log in {log}")
    with open(log, "w") as handle:
        process = subprocess.Popen([str(RUN), str(work)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            stage = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
            if stage:
                say(f"flow: {stage.group(2)} ({stage.group(1)})")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with status {process.returncode} (see {log})")


def report_corners(work, log):
    say("flow: slack and enable delays at each corner from the final database")
    with open(log, "w") as handle:
        done = subprocess.run([str(RUN), str(work), "run", f"RUN_SCRIPT={TIMING_SCRIPT}"], cwd=ROOT, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the corner report stopped with status {done.returncode} (see {log})")


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    work = folder / "flow"
    started, wall = time.process_time(), time.monotonic()
    try:
        committed = read_committed()
        shutil.rmtree(work, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        run_flow(work, folder / "flow.log")
        report_corners(work, folder / "corners.log")
        values = figures(work)
        values["output_delay_excess_ps"] = excess_ps(values, committed)
        say("flow: reset test and typical cold start of the routed netlist with the kit's cell models")
        values |= logic.gate_level(folder / "gate_level", folders(work)["results"] / "6_final.v")
    except (FlowError, logic.LogicError) as error:
        print(f"Error: {error}")
        return 1
    children = os.times()
    values["flow_wall_s"] = time.monotonic() - wall
    values["flow_cpu_s"] = time.process_time() - started + children.children_user + children.children_system
    print_figures(values)
    return 0


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def source_record(work):
    """Commit, changed files and input hashes of the tree that the run came from."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise FlowError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.rstrip("\n")

    changed = [line[3:] for line in git("status", "--porcelain", "--", *FLOW_INPUTS).splitlines()]
    return {"command": "make logic-delays",
            "source": f"routed netlist of the stock flow, 6_final.odb with its 6_final.spef in {shown(work)}",
            "measure": "slowest arrival at the port from the launching clk_ref edge at the clk_ref pin, clock tree included, "
                       "both transitions, 5% late derate",
            "commit": git("rev-parse", "HEAD"),
            "changed": changed,
            "sha1": {name: hashlib.sha1((ROOT / name).read_bytes()).hexdigest() for name in FLOW_INPUTS}}


def write_delays(work, path):
    """Write the enables' delays of a finished run to the committed file."""
    work = Path(work)
    if not (folders(work)["results"] / "6_final.odb").is_file():
        raise FlowError(f"{work} holds no finished flow run (make flow writes one)")
    report_corners(work, work / "corners.log")
    values = figures(work)
    record = {"generated_by": source_record(work), **delay_table(values)}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")
    for corner in CORNERS:
        say(f"flow: {corner} " + ", ".join(f"{key} {value:.4f}" for key, value in record[corner].items()))
    say(f"flow: wrote {path}")


def main(argv):
    if not argv:
        with command_bench():
            return bench()
    if argv[0] == "delays" and len(argv) == 3:
        try:
            write_delays(argv[1], argv[2])
        except FlowError as error:
            print(f"Error: {error}")
            return 1
        return 0
    print("usage: python3 -m dratank.flow [delays WORK OUT.json]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
