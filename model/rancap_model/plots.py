"""PNG plots of the model records."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import filter as sc_filter  # noqa: E402
from . import records  # noqa: E402


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def resolution(path, parasitic, noise_af, points, points_af, origin, title):
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(np.asarray(parasitic) * 1e12, noise_af, label="model, 10 pF .noise scaled by the noise gain")
    axis.plot(np.asarray(points) * 1e12, points_af, "o", color="C1",
              label=f"transistors, {origin} ota_fc, .noise at each parasitic")
    axis.axhline(20, color="gray", linestyle="--", label="limit, 20 aF")
    axis.set_xlabel("parasitic per input, pF")
    axis.set_ylabel("input noise in 200 Hz, aF rms")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True)
    _save(figure, path)


def filter_response(path, c_input, c_damp, c_integrate, f_update, title):
    frequency = np.logspace(0, np.log10(f_update / 2), 400)
    response = sc_filter.response(c_input, c_damp, c_integrate, f_update, frequency)
    steps = sc_filter.run(c_input, c_damp, c_integrate, np.ones(int(f_update * 0.01)))
    figure, axes = plt.subplots(3, 1, figsize=(6, 7))
    axes[0].semilogx(frequency, 20 * np.log10(np.abs(response)))
    axes[0].set_ylabel("magnitude, dB")
    axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
    axes[1].set_ylabel("phase, deg")
    axes[1].set_xlabel("frequency, Hz")
    axes[2].plot(np.arange(steps.size) / f_update * 1e3, steps)
    axes[2].set_xlabel("time, ms")
    axes[2].set_ylabel("step response")
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True)
    _save(figure, path)


def mirror_spectrum(path, feout, out, f_sample, f_filter, title):
    figure, axes = plt.subplots(2, 1, figsize=(6, 6))
    for axis, signal, rate, label in ((axes[0], feout, f_sample, "FEOUT"), (axes[1], out, f_filter, "OUT")):
        frequency, level = records.spectrum_db(signal, rate)
        axis.semilogx(frequency[1:], level[1:], linewidth=0.5)

        # mark the chop line, which OUT holds in its last bin
        chop = np.argmin(np.abs(frequency - f_filter / 2))
        axis.plot(frequency[chop], level[chop], "o", color="C3", label=f"chop line, {f_filter / 2e3:g} kHz")
        axis.set_ylabel(f"{label}, dBV")
        axis.legend(fontsize=8, loc="lower left")
        axis.grid(True)
    axes[1].set_xlabel("frequency, Hz")
    axes[0].set_title(title, fontsize=9)
    _save(figure, path)
