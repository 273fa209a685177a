"""Logic bench helpers and its runner's failures."""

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
