#!/usr/bin/env python3
"""Histograms of the calibration records: residual and Vref before and after calibration."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"


def main():
    corners = sys.argv[1:] or ["tt", "ss_cold", "ff_hot"]
    for corner in corners:
        source = RECORDS / f"{corner}.csv"
        if not source.is_file():
            print(f"error: {source} is missing: run make records first")
            return 1
        with source.open(newline="") as table:
            rows = list(csv.DictReader(table))
        column = {name: np.array([float(row[name]) for row in rows])
                  for name in ("error_raw_mv", "error_cal_mv", "vref_raw_mv", "vref_cal_mv")}

        # Error and Vref, before and after, on shared bins
        figure, (error_axis, residual_axis, vref_axis) = plt.subplots(1, 3, figsize=(9, 2.6))
        for axis, before, after, label in (
            (error_axis, "error_raw_mv", "error_cal_mv", "op-amp input error (mV)"),
            (vref_axis, "vref_raw_mv", "vref_cal_mv", "Vref error (mV)"),
        ):
            values = np.concatenate([column[before], column[after]])
            bins = np.linspace(values.min(), values.max(), 61)
            axis.hist(column[before], bins=bins, color="0.65", label="before")
            axis.hist(column[after], bins=bins, histtype="step", color="C0", linewidth=1.2, label="after")
            axis.set_xlabel(label, fontsize=8)
            axis.tick_params(labelsize=7)
        error_axis.set_ylabel("dies", fontsize=8)

        # The residual alone, to show its spread within one step
        residual_axis.hist(column["error_cal_mv"], bins=40, color="C0")
        residual_axis.set_xlabel("residual after calibration (mV)", fontsize=8)
        residual_axis.tick_params(labelsize=7)
        error_axis.axvline(-1.0, color="C3", linewidth=0.8, linestyle="--")
        error_axis.axvline(1.0, color="C3", linewidth=0.8, linestyle="--")
        error_axis.legend(fontsize=7, frameon=False)
        figure.suptitle(f"{corner}, {len(rows)} dies (model with the logic)", fontsize=9)
        figure.tight_layout()
        out = ROOT / "doc" / f"records_{corner}.png"
        figure.savefig(out, dpi=90)
        plt.close(figure)
        print(f"plotted {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
