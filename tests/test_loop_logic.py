"""Relock figures of the loop under the logic, on signals with known answers."""

import numpy as np
import pytest

from dratank import loop_logic
from dratank.measure import MeasureError

VDD = 1.8
STEP = 10e-12
RAMP = 100e-12
PERIOD = 10e-9
EXIT = 52.5e-9
RELEASE = 165e-9
BOOST_END = 400e-9
READY = 600e-9
SETTLED = 450e-9
STOP = 800e-9
STATE_CODES = {name: code for code, name in enumerate(loop_logic.STATES)}


def level(t, start, stop=np.inf, high=VDD):
    return np.where((t >= start) & (t < stop), high, 0.0)


def clock(t, edges):
    """Half-period pulses whose rising ramps cross vdd/2 at the given times, so crossings read back exactly."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD), (edge + PERIOD / 2 - RAMP / 2, VDD),
                   (edge + PERIOD / 2 + RAMP / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def run(settled=SETTLED, ready=READY, final_ps=-6.0):
    """A run whose feedback lags the reference by 500 ps until settled, then leads or lags by final_ps."""
    t = np.arange(0, STOP, STEP)
    edges = np.arange(30e-9, STOP - PERIOD, PERIOD)
    ref = clock(t, edges)
    late = edges[edges > RELEASE]
    fb = clock(t, late + np.where(late < settled, 500e-12, final_ps * 1e-12))
    state = np.select([t < 2e-9, t < 20e-9, t < 21e-9, t < EXIT + 30e-9], [0, 1, 4, 6], 4)
    columns = {
        "time": t, "ref": ref, "fb": fb, "rstb": level(t, RELEASE), "icp1": level(t, RELEASE, BOOST_END),
        "icp0": level(t, RELEASE, BOOST_END), "standby_src": level(t, 0, EXIT), "relock_ready": level(t, ready, high=1.0),
        "lol": np.zeros_like(t),
    }
    for bit, name in zip((4, 2, 1), ("state2", "state1", "state0")):
        columns[name] = np.where(state & bit, 1.0, 0.0)
    return columns


def test_known_relock():
    print("loop_logic: exit, release, boost end, relock_ready and relock of a made-up run")
    found, problems = loop_logic.relock_figures(run(), VDD)
    assert problems == []
    assert found["standby_exit_ns"] == pytest.approx(EXIT * 1e9, abs=0.05)
    assert found["release_after_exit_ns"] == pytest.approx((RELEASE - EXIT) * 1e9, abs=0.05)
    assert found["boost_end_after_exit_ns"] == pytest.approx((BOOST_END - EXIT) * 1e9, abs=0.05)
    assert found["relock_ready_after_exit_ns"] == pytest.approx((READY - EXIT) * 1e9, abs=0.05)
    # The first edge within 20 ps of the final error is the first reference edge at or after SETTLED
    assert found["relock_after_exit_us"] == pytest.approx((SETTLED - EXIT) * 1e6, abs=1e-4)
    assert found["settled_error_ps"] == pytest.approx(-6.0, abs=0.01)
    assert found["lock_error_ps"] == pytest.approx(6.0, abs=0.01)
    assert found["lol_rose"] == 0
    assert found["states"] == "OFF BIAS_WAIT SETTLE STANDBY SETTLE"


def test_lock_error_keeps_its_size_for_either_sign():
    print("loop_logic: a final error of +6 ps and of -6 ps give the same lock error")
    late, _ = loop_logic.relock_figures(run(final_ps=6.0), VDD)
    early, _ = loop_logic.relock_figures(run(final_ps=-6.0), VDD)
    assert late["lock_error_ps"] == pytest.approx(early["lock_error_ps"], abs=0.01)


def test_missing_ready_is_a_problem():
    print("loop_logic: relock_ready that never rises leaves a problem and no figure")
    found, problems = loop_logic.relock_figures(run(ready=STOP + 1e-9), VDD)
    assert "relock_ready_after_exit_ns" not in found
    assert any("relock_ready never rose" in problem for problem in problems)


def test_late_settling_is_a_problem():
    print("loop_logic: an error still moving in the last ten edges gives no relock time")
    found, problems = loop_logic.relock_figures(run(settled=STOP - 5 * PERIOD), VDD)
    assert "relock_after_exit_us" not in found
    assert any("no relock" in problem for problem in problems)


def test_refuses_an_exit_from_the_wrong_state():
    print("loop_logic: a logic still in BIAS_WAIT at the exit")
    columns = run()
    for name in ("state2", "state1", "state0"):
        columns[name] = np.where(columns["time"] < 2e-9, 0.0, columns[name] * 0)
    columns["state0"] = np.where(columns["time"] >= 2e-9, 1.0, 0.0)
    with pytest.raises(MeasureError):
        loop_logic.relock_figures(columns, VDD)


def test_missing_or_garbled_data_fails(tmp_path, capsys):
    print("loop_logic: a missing data file and a garbled one both fail")
    assert loop_logic.main(["measure", str(tmp_path)]) == 1
    names = ("time",) + loop_logic.COLUMNS
    (tmp_path / loop_logic.DATA).write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n1e-9 0.9 x\n")
    assert loop_logic.main(["measure", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_port_order_matches_or_fails(tmp_path):
    print("loop_logic: the deck's d_cosim vectors against a library header, in order and swapped")
    library = tmp_path / "library"
    library.mkdir()
    (library / "inputs.h").write_text("VL_DATA(8,clk_ref,0,0)\nVL_DATA(8,__SYM__near,0,0)\nVL_DATA(8,paddr,1,0)\n")
    (library / "outputs.h").write_text("VL_DATA(8,icp,1,0)\nVL_DATA(8,cp_en,0,0)\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nalogic [d_clk_ref d_near\n+ d_paddr1 d_paddr0] [d_icp1 d_icp0 d_cp_en] control\n")
    loop_logic.check_ports(library, deck)
    deck.write_text("* deck\nalogic [d_clk_ref d_near d_paddr0 d_paddr1] [d_icp1 d_icp0 d_cp_en] control\n")
    with pytest.raises(MeasureError):
        loop_logic.check_ports(library, deck)
    with pytest.raises(MeasureError):
        loop_logic.check_ports(tmp_path / "none", deck)
