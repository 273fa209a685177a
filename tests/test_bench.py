"""Characterisation arithmetic of the loop bench, on made-up block figures."""

import numpy as np
import pytest

from dratank import bench
from dratank.measure import MeasureError


def characterisation(tuning, icp_up=350e-6, icp_dn=340e-6):
    return bench.Characterisation(vmid=0.9, tail=20, amplitude=0.8, k_tail={20: 0.1}, band=17, tuning=tuning,
                                  icp_up=icp_up, icp_dn=icp_dn, r=27e3, c1=8.8e-12, c2=0.68e-12)


def test_lock_voltage_and_gain_of_a_two_slope_curve():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    assert found.vtune_lock == pytest.approx(0.95)
    assert found.kvco == pytest.approx(100e6)
    found = characterisation([(0.6, 3.190e9), (0.9, 3.220e9), (1.2, 3.235e9)])
    assert found.vtune_lock == pytest.approx(0.7)
    assert found.kvco == pytest.approx(100e6)


def test_frequency_extends_the_end_slopes():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.195e9), (1.2, 3.225e9)])
    assert found.frequency(0.3) == pytest.approx(3.165e9)
    assert found.frequency(1.5) == pytest.approx(3.255e9)
    assert found.frequency(1.05) == pytest.approx(3.210e9)


def test_lock_voltage_outside_the_curve_fails():
    with pytest.raises(MeasureError):
        characterisation([(0.6, 3.21e9), (0.9, 3.22e9), (1.2, 3.23e9)]).vtune_lock


def test_pump_current_is_the_mean_of_up_and_down():
    found = characterisation([(0.6, 3.180e9), (0.9, 3.2e9), (1.2, 3.225e9)])
    assert found.icp == pytest.approx(345e-6)
    assert found.loop().icp == pytest.approx(345e-6)


def test_bits_put_the_least_significant_bit_at_zero():
    assert bench.bits(0b10110, 5, "band") == {"band0": 0, "band1": 1, "band2": 1, "band3": 0, "band4": 1}


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Corner.from_environment()


def test_stepping_messages_pass_only_before_the_stepping_completes():
    settled = "Note: Starting source stepping\nWarning: singular matrix:  check node x.p2\nNote: Source stepping completed\n"
    assert bench.simulation_errors(settled) == []
    assert bench.simulation_errors("Error: 1e7 out of range for cosh\nNote: Dynamic gmin stepping completed\n") == []
    late = settled + "Warning: singular matrix:  check node x.p2\n"
    assert len(bench.simulation_errors(late)) == 1
    assert len(bench.simulation_errors("Note: Starting source stepping\nWarning: singular matrix:  check node x.p2\n")) == 1


def test_other_errors_always_void_the_run():
    log = "Error: 1e7 out of range for cosh\ndoAnalyses: TRAN:  Timestep too small\nNote: Source stepping completed\n"
    assert len(bench.simulation_errors(log)) == 1
    assert bench.simulation_errors("Error: unknown subckt: xdut vco_core\nNote: Source stepping completed\n")


def corner_in(folder):
    return bench.Corner("tt", 1.8, folder / "header.spice", folder / "netlist.spice", folder)


def test_deck_parameters_are_replaced_and_the_models_put_first(tmp_path):
    text = bench.deck_text(corner_in(tmp_path), "osc", {"band": 7, "vtune": 0.45})
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param band=7" in lines and ".param vtune=0.45" in lines and ".param vdd=1.8" in lines
    assert ".param band=16" not in lines and ".param tail=18" in lines


def test_deck_refuses_a_parameter_it_does_not_have(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.deck_text(corner_in(tmp_path), "osc", {"bandwidth": 3})
    with pytest.raises(bench.BenchError):
        bench.deck_text(corner_in(tmp_path), "no_such_deck", {})


def test_relock_time_is_the_last_edge_outside_the_band():
    times = 22e-9 + 5e-9 + np.arange(40) * 10e-9
    errors = np.concatenate([np.linspace(1e-9, 30e-12, 15), np.full(25, 5e-12)])
    errors[20] = 30e-12
    relock, final = bench.relock_time(times, errors, 22e-9)
    assert final == pytest.approx(5e-12)
    assert relock == pytest.approx(times[21] - 22e-9)
    # A late excursion of the other sign counts the same
    errors[20] = -20e-12
    assert bench.relock_time(times, errors, 22e-9)[0] == pytest.approx(times[21] - 22e-9)


def test_relock_time_refuses_an_unsettled_or_short_record():
    times = np.arange(40) * 10e-9
    errors = np.full(40, 5e-12)
    errors[35] = 60e-12
    with pytest.raises(MeasureError):
        bench.relock_time(times, errors, 0.0)
    with pytest.raises(MeasureError):
        bench.relock_time(times[:10], errors[:10], 0.0)


def test_printed_figures_reads_names_and_refuses_missing_or_repeated():
    log = "noise line\nthreshold_rise_v = 0.812\n  vt_low_v = 4.5e-01\nother = 3\n"
    assert bench.printed_figures(log, ["threshold_rise_v", "vt_low_v"]) == {"threshold_rise_v": 0.812, "vt_low_v": 0.45}
    with pytest.raises(bench.BenchError):
        bench.printed_figures(log, ["vt_high_v"])
    with pytest.raises(bench.BenchError):
        bench.printed_figures(log + "vt_low_v = 0.46\n", ["vt_low_v"])
    with pytest.raises(bench.BenchError):
        bench.printed_figures("vt_low_v = nan-ish\n", ["vt_low_v"])


def test_far_temperature_is_the_farther_end():
    assert bench.far_temperature(27.0) == 105.0
    assert bench.far_temperature(105.0) == -40.0
    assert bench.far_temperature(-40.0) == 105.0
    assert bench.far_temperature(40.0) == -40.0


def test_extracted_cells_are_read_from_the_netlist_comments(tmp_path):
    print("bench: the cells that a netlist gives as extractions")
    text = "* The cells of bench model\n* vco_core, extracted by Magic\n.subckt vco_core a b\n.ends\n* pfd\n.subckt pfd a\n.ends\n"
    assert bench.extracted_cells(text) == ["vco_core"]
    assert bench.extracted_cells("* pfd\n.subckt pfd a\n.ends\n") == []
    path = tmp_path / "cells.spice"
    path.write_text(text)
    corner = bench.Corner("tt", 1.8, tmp_path / "header.spice", path, tmp_path)
    assert bench.netlist_source(corner) == "from the extracted vco_core and the schematics of the other blocks"
    path.write_text("* pfd\n.subckt pfd a\n.ends\n")
    assert bench.netlist_source(corner) == "from the schematic blocks"
