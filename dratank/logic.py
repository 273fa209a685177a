"""Logic bench: the control RTL under Icarus and cocotb, with the plant model around it."""

import json
import os
import sys
import time
from pathlib import Path

from .decks import command_bench

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "dratank_ctrl.sv"
CASES = ROOT / "tests" / "cases"


class LogicError(RuntimeError):
    """The simulation could not run or reported nothing."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def simulate(folder, tests, plants, extra_env=None, sources=(SOURCE,), defines=None):
    """Build the logic with Icarus and run the named cocotb tests; returns the case records they wrote."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    # The runner hands its own sys.path to the simulator, which runs in the case folder
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=list(sources), defines=defines or {}, hdl_toplevel="dratank_ctrl", build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True, log_file=folder / "build.log")
    except RuntimeError as error:
        raise LogicError(f"Icarus could not build the logic: {error} (see {folder / 'build.log'})") from error
    env = {"DRATANK_PLANTS": str(Path(plants).resolve()), "DRATANK_RESULTS": str(results), "PYTHONPATH": str(ROOT),
           # numpy's default threads took 2.5 cores for the plant's small matrices
           "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    env |= extra_env or {}
    # The runner exits when a cocotb test raised; such a test wrote no case record, which fails below.
    try:
        runner.test(test_module="dratank.ctrl_bench", hdl_toplevel="dratank_ctrl", testcase=list(tests), build_dir=folder / "sim",
                    test_dir=folder, extra_env=env, results_xml=str(folder / "results.xml"), log_file=folder / "test.log", seed=1)
    except SystemExit:
        say("logic: a cocotb test raised an error")
    if not results.is_file():
        raise LogicError(f"the cocotb run wrote no case results (see {folder / 'test.log'})")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    missing = set(tests) - {record["test"] for record in records}
    if missing:
        raise LogicError(f"tests wrote no result: {', '.join(sorted(missing))} (see {folder / 'test.log'})")
    return records


# Kit cell models of the routed netlist
# The flops get a 1 ps clock-to-output delay and the gates none, so no clock-tree buffer races its data.
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
GATE_LEVEL_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.001"}
GATE_LEVEL_TESTS = ["reset_outputs", "cold_start_tt"]


def gate_level(folder, netlist, plants=CASES):
    """Reset test and typical cold start of a routed netlist with the kit's cell models, as figures."""
    netlist = Path(netlist)
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in [netlist, *models] if not path.is_file()]
    if missing:
        raise LogicError(f"missing for the gate-level run: {', '.join(missing)}")
    records = simulate(folder, GATE_LEVEL_TESTS, plants, sources=[*models, netlist], defines=GATE_LEVEL_DEFINES)
    reset = [record for record in records if record["case"] == "reset_outputs"]
    if len(reset) != 1 or len(records) != len(GATE_LEVEL_TESTS):
        raise LogicError(f"the gate-level run gave {len(records)} case records, not {len(GATE_LEVEL_TESTS)}")
    for record in records:
        say(f"gate level: {'pass' if record['passed'] else 'FAIL'} {record['case']}")
    return {"gate_level_cases": len(records),
            "gate_level_failures": sum(not record["passed"] for record in records),
            "gate_level_unknown_outputs": reset[0]["unknown_outputs"]}


LOGIC_TESTS = ["reset_outputs", "registers", "cold_start_tt", "cold_start_ss", "cold_start_ff", "trial_band_targets",
               "setpoint_out_of_reach", "target_out_of_range", "railed_loop", "loss_of_lock", "standby_relock",
               "temperature_ramp", "amplitude_drift", "cold_start_overrides", "lock_count_floor", "ready_count",
               "ready_after_slip", "relock_timeout", "register_limits_relock", "railed_relock", "slip_during_qualification",
               "far_temperature_relock", "rail_flag_exit", "hold_dropped", "enable_dropped"]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    plants = Path(argv[0]) if argv else CASES
    started = time.process_time()
    try:
        with command_bench():
            records = simulate(folder, LOGIC_TESTS, plants)
    except LogicError as error:
        print(f"Error: {error}")
        return 1
    failures = [record for record in records if not record["passed"]]
    for record in records:
        say(f"logic: {'pass' if record['passed'] else 'FAIL'} {record['case']}")
    reset = [record for record in records if record["case"] == "reset_outputs"]
    if len(reset) != 1:
        print("Error: the reset test gave no result")
        return 1
    (folder / "cases.txt").write_text("".join(f"{'pass' if r['passed'] else 'FAIL'} {r['case']} {json.dumps(r)}\n" for r in records))
    children = os.times()
    print(f"cases = {len(records)}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {reset[0]['unknown_outputs']}")
    print(f"logic_cpu_s = {time.process_time() - started + children.children_user + children.children_system:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
