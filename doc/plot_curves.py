#!/usr/bin/env python3
"""Datasheet curves from the last signoff run of signoff/ortab.toml."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = Path("build/signoff/ortab/spec")
DOC = Path("doc")
CORNERS = ["tt", "ss_cold", "ff_hot"]
LABELS = {"tt": "tt, 27 C, 1.2 V", "ss_cold": "ss, -20 C, 1.08 V", "ff_hot": "ff, 85 C, 1.32 V"}


class PlotError(Exception):
    pass


def find(bench, corner, name):
    """The nominal run's file: the shortest path under the bench's corner folder."""
    found = sorted((RUN / bench).glob(f"{corner}*/**/{name}"), key=lambda path: len(path.parts))
    found += sorted((RUN / bench).glob(f"{corner}/{name}"))
    if not found:
        raise PlotError(f"no {name} under {RUN / bench}/{corner}: run make check or signoff run first")
    return min(found, key=lambda path: len(path.parts))


def table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise PlotError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data


def sweep(bench, corner, cold, hot):
    """Vref over temperature from the two sweeps out of 27 C, in order of temperature."""
    data = np.vstack([table(find(bench, corner, cold), 2), table(find(bench, corner, hot), 2)])
    data = data[np.argsort(data[:, 0])]
    return data[:, 0], data[:, 1]


def plot_temperature():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        temp, vref = sweep("tc", corner, "tc_cold.txt", "tc_hot.txt")
        axis.plot(temp, vref * 1e3, label=f"{LABELS[corner]}, default PTAT code")
    temp, vref = sweep("tcbest", "tt", "tcbest_cold.txt", "tcbest_hot.txt")
    axis.plot(temp, vref * 1e3, "k--", label="tt, best PTAT code")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("Vref (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "vref_temperature.png")


def plot_supply():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = table(find("line", corner, "line_ramp.txt"), 3)
        ramp = data[data[:, 0] > 2e-3]
        axis.plot(ramp[:, 1], ramp[:, 2] * 1e3, label=LABELS[corner].split(",")[0] + ", " + LABELS[corner].split(",")[1])
    axis.axvline(1.08, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("vdd (V), vddd and tied-high pins with it")
    axis.set_ylabel("Vref (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "vref_supply.png")


def plot_noise():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = table(find("noise", corner, "noise_spectrum.txt"), 2)
        axis.loglog(data[:, 0], data[:, 1] * 1e9, label=LABELS[corner])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "noise.png")


def plot_psrr():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = table(find("psrr", corner, "psrr_curve.txt"), 2)
        axis.semilogx(data[:, 0], data[:, 1], label=LABELS[corner])
    axis.axhline(60, color="k", lw=0.6, ls=":")
    axis.axhline(20, color="k", lw=0.6, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection at vref (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "psrr.png")


def plot_loop():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    from loopgain import loop_gain  # noqa: E402
    for corner in CORNERS:
        frequency, loop = loop_gain(find("stab", corner, "stab_run.txt"))
        gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=LABELS[corner])
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    gain.axhline(0, color="grey", lw=0.8)
    phase.axhline(-180, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7)
    save(figure, "loop.png")


def plot_spread():
    """Vref before and after calibration, from the run log of each of cal's samples at tt."""
    raw, cal = [], []
    logs = sorted((RUN / "cal").glob("tt_sample_*/run.log"))
    for log in logs:
        text = log.read_text(errors="replace")
        found = {name: re.search(rf"^{name}\s*=\s*(\S+)", text, re.M) for name in ("vref_raw_mv", "vref_cal_mv")}
        if not all(found.values()):
            raise PlotError(f"{log}: no vref_raw_mv or vref_cal_mv")
        raw.append(float(found["vref_raw_mv"][1]))
        cal.append(float(found["vref_cal_mv"][1]))
    if len(logs) < 2:
        raise PlotError(f"no samples of cal under {RUN / 'cal'}")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    bins = np.linspace(min(raw + cal), max(raw + cal), 16)
    axis.hist(raw, bins, alpha=0.6, label=f"before calibration, sigma {np.std(raw, ddof=1):.2f} mV")
    axis.hist(cal, bins, alpha=0.6, label=f"after calibration, sigma {np.std(cal, ddof=1):.2f} mV")
    axis.set_xlabel(f"Vref (mV), {len(logs)} fixed-seed dies at tt")
    axis.set_ylabel("dies")
    axis.legend(fontsize=7)
    save(figure, "vref_spread.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"wrote {DOC / name}")


def main():
    global RUN
    if len(sys.argv) > 1:
        RUN = Path(sys.argv[1])
    try:
        for plot in (plot_temperature, plot_supply, plot_noise, plot_psrr, plot_loop, plot_spread):
            plot()
    except (PlotError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
