"""Logic bench: the control RTL under Icarus and cocotb, with the plant model around it."""

import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "dratank_ctrl.sv"
CASES = ROOT / "tests" / "cases"


class LogicError(RuntimeError):
    """The simulation could not run or reported nothing."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def simulate(folder, tests, plants, extra_env=None, source=SOURCE):
    """Build the RTL with Icarus and run the named cocotb tests; returns the case records they wrote."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    # The runner hands its own sys.path to the simulator, which runs in the case folder
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="dratank_ctrl", build_dir=folder / "sim", timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    env = {"DRATANK_PLANTS": str(Path(plants).resolve()), "DRATANK_RESULTS": str(results), "PYTHONPATH": str(ROOT)}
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


LOGIC_TESTS = ["reset_outputs", "registers", "cold_start_tt", "cold_start_ss", "cold_start_ff", "trial_band_targets",
               "setpoint_out_of_reach", "target_out_of_range", "railed_loop", "loss_of_lock", "standby_relock",
               "temperature_ramp", "amplitude_drift"]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    plants = Path(argv[0]) if argv else CASES
    started = time.process_time()
    try:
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
