"""Logic bench helpers and its runner's failures."""

import subprocess

import numpy as np
import pytest

from dratank import ctrl_bench, logic


def test_settled_after_finds_the_last_excursion():
    times = np.arange(60) * 10e-9
    errors = 1e-9 * np.exp(-np.arange(60) / 5.0) + 3e-12
    start = -10e-9
    settled, final = ctrl_bench.settled_after(list(zip(times, errors)), start)
    # 1 ns e^(-k/5) falls below 20 ps at k = 5 ln 50 = 19.6, so edge 20 is the first inside
    assert settled == pytest.approx(times[20] - start)
    assert final == pytest.approx(3e-12, abs=1e-13)


def test_settled_after_sees_a_late_excursion_and_a_short_record():
    times = np.arange(60) * 10e-9
    errors = np.zeros(60)
    errors[30] = -50e-12
    settled, _ = ctrl_bench.settled_after(list(zip(times, errors)), 0.0)
    assert settled == pytest.approx(times[31])
    with pytest.raises(ValueError):
        ctrl_bench.settled_after(list(zip(times[:10], errors[:10])), 0.0)
    errors[-3] = 1e-9
    with pytest.raises(ValueError):
        ctrl_bench.settled_after(list(zip(times, errors)), 0.0)


def test_logic_bench_fails_without_plant_models(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([str(tmp_path / "no_plants")]) == 1
    assert "Error" in capsys.readouterr().out


def test_gate_level_run_fails_on_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.gate_level(tmp_path / "run", tmp_path / "none.v")
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module dratank_ctrl(input clk_ref; endmodule\n")
    with pytest.raises(logic.LogicError, match="build"):
        logic.gate_level(tmp_path / "run", garbled)


def test_gate_level_run_of_a_synthesised_netlist(tmp_path):
    print("gate level: synthesising the RTL with yosys onto the kit's typical cells")
    library = logic.CELL_MODELS.parent / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    netlist = tmp_path / "dratank_ctrl.v"
    script = (f"read_slang {logic.SOURCE}; synth -top dratank_ctrl -flatten; dfflibmap -liberty {library}; abc -liberty {library}; "
              f"hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean; "
              f"write_verilog -noattr {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True)
    figures = logic.gate_level(tmp_path / "run", netlist)
    assert figures == {"gate_level_cases": 2, "gate_level_failures": 0, "gate_level_unknown_outputs": 0}

def test_near_run_counts_near_cycles_with_the_pump_on_at_any_code():
    rows = [dict(near=near, cp_en=pump, icp=icp) for near, pump, icp in
            ((1, 0, 3), (1, 1, 3), (1, 1, 3), (1, 1, 0), (0, 1, 0), (1, 1, 0), (1, 1, 0), (1, 1, 0))]
    assert ctrl_bench.near_run(rows, 7) == 3
    assert ctrl_bench.near_run(rows, 4) == 0
    assert ctrl_bench.near_run(rows, 3) == 3
    assert ctrl_bench.near_run(rows, 0) == 0
    assert ctrl_bench.first_row(rows, "near", 4) == 5
    assert ctrl_bench.first_row(rows, "icp", 3) is None
