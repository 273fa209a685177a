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
