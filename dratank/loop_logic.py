"""Relock of the whole transistor loop under the control logic."""

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure
from .bench import SETTLED_PS, logic_delays, relock_time
from .decks import REFERENCE_HZ, ROOT, BenchError, Corner, deck_text
from .measure import MeasureError

DECK = "loop_logic"
DATA = "loop_logic.data"
CORNER = "tt"
CONFIG = ROOT / "signoff" / "dratank.toml"
LIMITS = ROOT / "signoff" / "dratank.limits.toml"
LIBRARY = "dratank_ctrl_obj_dir"
COLUMNS = ("ref", "fb", "rstb", "icp1", "icp0", "standby_src", "relock_ready", "lol", "state2", "state1", "state0")
STATES = ("OFF", "BIAS_WAIT", "AMP_TRIM", "BAND_SEARCH", "SETTLE", "LOCKED", "STANDBY", "CAL_FAIL")
PROBE_HIGH_V = 1.0           # status and state bits are recorded at 0 and 1 V
FINAL_EDGES = 10             # reference edges at the end of the record that give the lock error

# ngspice's own settings of a signoff run, which the kit's models need
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


# Library and deck ports

PORT = re.compile(r"VL_DATA\(\s*\d+\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")


def header_bits(text):
    """Port bits of a vlnggen header (inputs.h or outputs.h), in the library's order, buses most significant bit first."""
    bits = []
    for name, msb, lsb in PORT.findall(text):
        name = name.removeprefix("__SYM__")
        msb, lsb = int(msb), int(lsb)
        bits += [name] if msb == lsb == 0 else [f"{name}{bit}" for bit in range(msb, lsb - 1, -1)]
    if not bits:
        raise MeasureError("the library header lists no ports")
    return bits


def deck_bits(text, instance="alogic"):
    """Input and output bits of the deck's d_cosim instance, from its digital node names less their d_ prefix."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{instance}\s+\[([^\]]*)\]\s*\[([^\]]*)\]", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"the deck has no d_cosim instance {instance} with an input and an output vector")
    lists = []
    for vector in match.groups():
        nodes = vector.split()
        if not nodes or any(not node.startswith("d_") for node in nodes):
            raise MeasureError(f"every node of {instance} must be named d_ and its port: {vector.strip()}")
        lists.append([node[2:] for node in nodes])
    return lists


def check_ports(library, deck):
    """Fail unless the deck wires the library's ports in the library's own order."""
    library = Path(library)
    for name in ("inputs.h", "outputs.h"):
        if not (library / name).is_file():
            raise MeasureError(f"{library / name} is missing")
    wanted = [header_bits((library / name).read_text()) for name in ("inputs.h", "outputs.h")]
    found = deck_bits(Path(deck).read_text())
    for side, want, have in zip(("inputs", "outputs"), wanted, found):
        if want != have:
            raise MeasureError(f"the deck's {side} differ from the library's: {' '.join(want)} against {' '.join(have)}")


# Run folder

def corner_values(name):
    for corner in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if corner.get("name") == name:
            return corner
    raise BenchError(f"{LIMITS.name} has no corner {name}")


def cell_includes(folder):
    """One .include a cell, the drawn cells from their extraction in folder and the others from their schematic."""
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    lines = []
    for name in library["cells"]:
        path = Path(folder).resolve() / f"{name}.spice" if name in drawn else ROOT / library["schematic"].format(cell=name)
        if not path.is_file():
            raise BenchError(f"{path} is missing for cell {name}")
        lines.append(f".include {path}")
    return lines


def prepare(folder):
    """The header, cells, ngspice settings and deck of a run at tt in folder, which holds the library and extraction."""
    folder = Path(folder).resolve()
    values = corner_values(CORNER)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = folder / "header.spice"
    header.write_text(f"* {CORNER}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {values['process']}\n"
                      f".option seed=1\n.temp {values['temp']:g}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells of the loop under the logic\n" + "\n".join(cell_includes(folder)) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    corner = Corner(CORNER, float(values["vdd"]), header, netlist, folder)
    (folder / f"{DECK}.sp").write_text(deck_text(corner, DECK, {"logic_delay": max(logic_delays())}))
    check_ports(folder / LIBRARY, folder / f"{DECK}.sp")


# Figures of the run

def first_edge(t, v, level, edge, after, what):
    edges = measure.crossings(t, v, level, edge)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"{what} after {after * 1e9:.1f} ns")
    return float(edges[0])


def states(bits):
    """The logic's state at each sample, from the three state bits read back over the APB."""
    high, middle, low = (np.asarray(bit, dtype=float) > PROBE_HIGH_V / 2 for bit in bits)
    return 4 * high.astype(int) + 2 * middle.astype(int) + low.astype(int)


def state_path(codes):
    """Names of the states in the order that they were entered, each stay once."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        return []
    keep = np.concatenate([[True], codes[1:] != codes[:-1]])
    return [STATES[code] for code in codes[keep]]


def relock_figures(columns, vdd):
    """Standby exit, relock and lock error of a run, as figures in ns, us and ps, and the problems found.

    columns maps the names of COLUMNS and time to equal arrays. Times are taken from the exit, the fall of the
    standby pin. A figure that the run did not reach stands in the problems, and is left out.
    """
    t = np.asarray(columns["time"], dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase over two samples or more")
    half = vdd / 2
    falls = measure.crossings(t, columns["standby_src"], half, "fall")
    if falls.size != 1:
        raise MeasureError(f"the standby pin fell {falls.size} times, not once")
    exit_time = float(falls[0])
    codes = states([columns[name] for name in ("state2", "state1", "state0")])
    before = state_path(codes[t <= exit_time])
    if "SETTLE" not in before and "LOCKED" not in before:
        raise MeasureError(f"the logic passed {' '.join(before)} before the exit, never SETTLE or LOCKED")
    if before[-1] != "STANDBY":
        raise MeasureError(f"the logic was in {before[-1]}, not STANDBY, at the exit")
    released = first_edge(t, columns["rstb"], half, "rise", exit_time, "the divider was never released")

    found = {"standby_exit_ns": exit_time * 1e9, "release_after_exit_ns": (released - exit_time) * 1e9}
    problems = []
    boost_ends = [measure.crossings(t, columns[name], half, "fall") for name in ("icp1", "icp0")]
    boost_ends = np.concatenate([edges[edges > released] for edges in boost_ends])
    if boost_ends.size:
        found["boost_end_after_exit_ns"] = (float(boost_ends.min()) - exit_time) * 1e9
    else:
        problems.append("the pump code never left the boost code")
    try:
        ready = first_edge(t, columns["relock_ready"], PROBE_HIGH_V / 2, "rise", released, "relock_ready never rose")
        found["relock_ready_after_exit_ns"] = (ready - exit_time) * 1e9
    except MeasureError as error:
        problems.append(str(error))

    reference = measure.crossings(t, columns["ref"], half, "rise")
    feedback = measure.crossings(t, columns["fb"], half, "rise")
    times, errors = measure.edge_errors(reference[reference > released], feedback[feedback > released], 1 / REFERENCE_HZ)
    try:
        relock, final = relock_time(times, errors, exit_time)
        found["relock_after_exit_us"] = relock * 1e6
        found["relock_after_release_us"] = (relock - (released - exit_time)) * 1e6
        found["settled_error_ps"] = final * 1e12
    except MeasureError as error:
        problems.append(f"no relock within {SETTLED_PS:g} ps: {error}")
    found["lock_error_ps"] = abs(measure.worst(errors[-FINAL_EDGES:])) * 1e12
    found["lol_rose"] = int(measure.crossings(t, columns["lol"], PROBE_HIGH_V / 2, "rise").size > 0)
    found["run_end_after_exit_ns"] = (t[-1] - exit_time) * 1e9
    after = state_path(codes[t > exit_time])
    found["states"] = " ".join(before + after[1:] if after and after[0] == before[-1] else before + after)
    return found, problems


def read_run(folder):
    path = Path(folder) / DATA
    names = ("time",) + COLUMNS
    return dict(zip(names, measure.read_columns(path, names)))


def main(argv):
    usage = "usage: python3 -m dratank.loop_logic prepare FOLDER | measure FOLDER"
    if len(argv) != 2 or argv[0] not in ("prepare", "measure"):
        print(usage, file=sys.stderr)
        return 2
    command, folder = argv
    try:
        if command == "prepare":
            prepare(folder)
            print(f"loop-logic: deck, header and cells in {folder}, the library's ports match the deck")
            return 0
        found, problems = relock_figures(read_run(folder), corner_values(CORNER)["vdd"])
    except (MeasureError, BenchError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    for problem in problems:
        print(f"Error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
