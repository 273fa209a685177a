"""Bench post scripts on files with known answers."""

import numpy as np
import pytest

from dratank import post
from dratank.measure import MeasureError


def write_wave(path, freq):
    t = np.linspace(0, 25 / freq, 25 * 60 + 1)
    np.savetxt(path, np.column_stack([t, 0.7 * np.sin(2 * np.pi * freq * t)]), header="time v(outp)-v(outn)", comments="")


def write_bands(folder, low, high):
    for band in range(post.BANDS):
        write_wave(folder / f"vco_{band}_lo.data", low[band])
        write_wave(folder / f"vco_{band}_hi.data", high[band])
    for end, freq in (("m", 3.185e9), ("0", 3.2e9), ("p", 3.215e9)):
        write_wave(folder / f"vco_kvco_{end}.data", freq)


def test_vco_figures_of_a_known_band_plan(tmp_path):
    centre = 3.48e9 * (1 - 0.0055) ** np.arange(post.BANDS)
    low, high = centre - 25e6, centre + 25e6
    low[7] = centre[7] - 5e6
    write_bands(tmp_path, low, high)
    figures = post.vco(tmp_path)
    assert figures["fmin_ghz"] == pytest.approx(low[-1] / 1e9, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(high[0] / 1e9, rel=1e-4)
    assert figures["kvco_band16_mhz_per_v"] == pytest.approx(50.0, rel=1e-3)
    # Every band spans 50 MHz against a step of about 18 MHz, band 7 only 30 MHz
    assert figures["band_span_steps"] == pytest.approx(30e6 / (3.48e9 * 0.0055 * (1 - 0.0055) ** 7), rel=0.05)
    # Band 7 spans 30 MHz and shares about 18 MHz with band 8
    assert figures["overlap_worst_band"] in (6, 7)
    assert figures["overlap_pct"] < 70


def test_vco_refuses_a_missing_band(tmp_path):
    centre = 3.48e9 * (1 - 0.0055) ** np.arange(post.BANDS)
    write_bands(tmp_path, centre - 25e6, centre + 25e6)
    (tmp_path / "vco_12_hi.data").unlink()
    with pytest.raises(MeasureError):
        post.vco(tmp_path)


def test_pump_static_phase_error_sign(tmp_path):
    skew = np.linspace(-60e-12, 60e-12, 9)
    (tmp_path / "pump_charge.data").write_text("skew_s charge_c\n" + "".join(f"{s:.6e} {2e-15 * (s - 12e-12) / 10e-12:.6e}\n" for s in skew))
    assert post.pump(tmp_path)["static_phase_error_ps"] == pytest.approx(12.0, abs=0.01)
    (tmp_path / "pump_charge.data").write_text("skew_s charge_c\n" + "".join(f"{s:.6e} {2e-15 * (s + 12e-12) / 10e-12:.6e}\n" for s in skew))
    assert post.pump(tmp_path)["static_phase_error_ps"] == pytest.approx(-12.0, abs=0.01)


def test_pump_refuses_a_garbled_file(tmp_path):
    (tmp_path / "pump_charge.data").write_text("skew_s charge_c\n1e-12 nan\n2e-12 1e-15\n")
    with pytest.raises(MeasureError):
        post.pump(tmp_path)


def test_main_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pump"]) == 1
    assert "Error" in capsys.readouterr().out
