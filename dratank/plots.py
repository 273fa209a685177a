"""Plots for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np



def tuning_curves(bands_csv, vdd, out):
    table = np.loadtxt(bands_csv, delimiter=",", skiprows=1)
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, low, high in table:
        axes.plot([vdd / 4, 3 * vdd / 4], [low / 1e9, high / 1e9], color="C0" if band % 2 else "C1", linewidth=0.8)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Band tuning lines, window ends")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def lock_transient(transient_csv, out):
    t, settling, model = np.loadtxt(transient_csv, delimiter=",", skiprows=1).T
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(t * 1e6, settling * 1e12, "o", markersize=2.5, label="settling run (behavioural oscillator)")
    axes.plot(t * 1e6, model * 1e12, "-", label="model")
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("time after the divider's release (us)")
    axes.set_ylabel("phase error at PFD (ps)")
    axes.set_title("Relock after a short standby, vtune held on the filter")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def tail_sweep(sweep_csv, out):
    code, tail_ma, freq_ghz, amplitude = np.loadtxt(sweep_csv, delimiter=",", skiprows=1, usecols=(0, 1, 2, 3)).T
    running = freq_ghz > 0
    tail_ma, freq_ghz, amplitude = tail_ma[running], freq_ghz[running], amplitude[running]
    k_tail = np.abs(np.gradient(freq_ghz * 1e3, tail_ma))
    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    axes[0].plot(tail_ma, freq_ghz, ".-")
    axes[0].set_ylabel("frequency (GHz)")
    axes[1].plot(tail_ma, amplitude, ".-")
    axes[1].set_ylabel("amplitude (V pk diff)")
    axes[2].semilogy(tail_ma, np.maximum(k_tail, 1e-3), ".-")
    axes[2].set_ylabel("|K_TAIL| (MHz/mA)")
    axes[2].set_xlabel("tail current (mA)")
    axes[0].set_title("Tail sweep at band 16, vtune on the loop filter at vdd/2")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def phase_noise(spectra, out):
    offsets = np.asarray(spectra["offset_hz"])
    figure, axes = plt.subplots(figsize=(6, 4))
    for i, name in enumerate(("tank", "tail", "varactor", "filter", "pump", "divider", "buffer", "reference")):
        axes.semilogx(offsets, spectra[f"{name}_dbc"], linewidth=0.9, color=f"C{i}", label=name)
    axes.semilogx(offsets, spectra["total_dbc"], color="k", linewidth=1.6, label="total, locked")
    axes.semilogx(offsets, spectra["oscillator_free_dbc"], "k--", linewidth=0.9, label="oscillator, free-running")
    top = max(np.max(spectra["total_dbc"]), np.max(spectra["oscillator_free_dbc"][offsets >= 1e5]))
    axes.set_ylim(top - 70, top + 5)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated phase noise by source at {spectra.get('corner', '?')}")
    axes.grid(True, which="both", linewidth=0.3, color="0.85")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv):
    vco_folder, loop_folder, results, corner = (Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3])
    vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    print(f"plots: tuning curves and lock transient at {corner}")
    tuning_curves(vco_folder / "spec" / "vco" / corner / "bands.csv", vdd, results / f"tuning_{corner}.png")
    lock_transient(loop_folder / "spec" / "loop" / corner / "lock_transient.csv", results / f"lock_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
