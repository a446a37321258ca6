#!/usr/bin/env python3
"""Plot of the whole circuit from its supply ramp through the supply step and the brown-out: Vref,
ready, the dead-core flag and the trim code."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = Path("build/signoff/ortab.sim.whole/spec/whole/tt/whole_tran.txt")
OUT = Path("doc/whole_tt.png")


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    if not source.is_file():
        print(f"error: {source} is missing: run make run first")
        return 1

    # Read the wrdata table: time, vref, i(vdd), ready, na, nb, vddd, trim5..trim0, ldead, lready
    table = np.loadtxt(source)
    if table.ndim != 2 or table.shape[1] != 15:
        print(f"error: {source} does not hold the 15 columns of whole_tran.txt")
        return 1
    time = table[:, 0] * 1e6
    vddd = table[:, 6]
    bits = (table[:, 7:13] > vddd[:, None] / 2) & (vddd[:, None] > 0.5)
    code = bits @ (1 << np.arange(5, -1, -1))

    # Draw Vref, the supplies and ready above the trim code
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[2, 1])
    top.plot(time, table[:, 1], label="vref")
    top.plot(time, vddd, label="vdd, vddd", linestyle=":")
    top.plot(time, table[:, 3], label="ready", linestyle="--")
    top.plot(time, table[:, 13], label="dead flag", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time from the start of the ramp (us)")
    bottom.set_ylim(-2, 66)
    bottom.grid(alpha=0.3)
    top.set_title("ORTAB at tt, 27 C, 1.2 V: core extracted, whole at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT, dpi=90)
    print(f"wrote {OUT} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
