"""Plots of micqo bench: the settled waveforms of the amplitude runs and the tuning curve."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from micqo.bench.measure import read_wave  # noqa: E402

SHOWN_CYCLES = 6


def waveforms(results, out: Path):
    runs = [result for result in results if result.run.bench == "amplitude"]
    if not runs:
        return None
    figure, axes = plt.subplots(len(runs), 1, figsize=(8, 2.2 * len(runs)), squeeze=False)
    for axis, result in zip(axes[:, 0], runs):
        wave = read_wave(result.folder / "wave.txt")
        time = wave["time"]
        shown = time >= time[-1] - SHOWN_CYCLES / 4.17e9
        axis.plot(time[shown] * 1e9, wave["vi"][shown], label="I, v(IP) - v(IN)")
        axis.plot(time[shown] * 1e9, wave["vq"][shown], label="Q, v(QP) - v(QN)")
        axis.set_title(f"{result.run.corner}, VCTRL {result.run.value('vctrl'):g} V", fontsize=9)
        axis.set_ylabel("V")
        axis.grid(True, alpha=0.3)
    axes[-1, 0].set_xlabel("time (ns)")
    axes[0, 0].legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    path = out / "waveforms.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def tuning_curve(results, out: Path):
    points = {}
    for result in results:
        if result.run.bench == "iq" and result.run.value("start_deg") is None and result.figures.get("f_ghz"):
            points.setdefault(result.run.corner, []).append((result.run.value("vctrl"), result.figures["f_ghz"]))
    if not points:
        return None
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, values in points.items():
        values.sort()
        axis.plot([v for v, _ in values], [f for _, f in values], marker="o", label=corner)
    axis.axhline(4.17, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = out / "tuning.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
