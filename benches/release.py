#!/usr/bin/env python3
"""Start-up release threshold against the core current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_columns  # noqa: E402
from rundeck import IP, Setting, check_running, checked_op, code_bits, deck, held_code, printed, run  # noqa: E402

STEP = 1e-3
BELOW_RUNNING = 0.02


# The running state first, then a bench source on vg, swept from just below its running value up to vdd,
# holds the core at each fraction of its current; that fraction is the drop from vref's tap to na on R2.
def body(setting, code):
    levels = code_bits(code)
    return "\n".join([
        IP,
        f"vdd vdd 0 dc {setting.vdd}",
        f"vddd vddd 0 dc {setting.vddd}",
        "cload vref 0 10p",
        f"vp4 p4 0 dc {setting.vdd}",
        "vp3 p3 0 dc 0", "vp2 p2 0 dc 0", "vp1 p1 0 dc 0", "vp0 p0 0 dc 0",
        "vclk clk 0 dc 0", "vrst rst_n 0 dc 0", "vrdy lready 0 dc 0",
        "vcal lcal 0 dc 0", "veq leq 0 dc 0", "vsl lsl_en 0 dc 0",
        *(f"vt{bit} lt{bit} 0 dc {level * setting.vddd}" for bit, level in zip(range(5, -1, -1), levels)),
        "* 1 TOhm while the running state is found, then 1 Ohm for the sweep",
        f"vforce force 0 dc {setting.vdd - 0.5:.3f}",
        "rforce force xip.xtop.vg 1e12",
        "* ld1, ld2 and s2in are left free: set near 0.33 V, they lost the op at ss_cold",
        f".nodeset v(xip.xtop.vg)={setting.vdd - 0.48:.3f} v(xip.xtop.na)=0.27 v(xip.xtop.nb)=0.27",
        ".control",
        "set op_drift = 0",
        *checked_op(),
        "let vref_dc = v(vref)",
        "let supply_dc_ua = -i(vdd) * 1e6",
        "let drop_dc = v(vref) - v(xip.xtop.na)",
        "let vg_dc = v(xip.xtop.vg)",
        "let op_drift_uv = $op_drift",
        "print vref_dc supply_dc_ua drop_dc vg_dc op_drift_uv",
        f"let start = vg_dc - {BELOW_RUNNING}",
        "alter rforce = 1",
        f"dc vforce $&start {setting.vdd} {STEP}",
        "let drop = v(vref) - v(xip.xtop.na)",
        "set wr_singlescale",
        "wrdata release_dc.txt v(xip.xtop.vg) drop v(xip.xtop.xstart.pdb)",
        ".endc",
    ])


def main():
    try:
        setting = Setting()
        code = held_code(setting)
        output = run(setting, "release", deck(setting, "ORTAB start-up release threshold", body(setting, code)))
        vref_dc, supply_ua, drop_dc, vg_dc = printed(output, "vref_dc", "supply_dc_ua", "drop_dc", "vg_dc")
        check_running(vref_dc, supply_ua)
        table = read_columns(setting.folder / "release_dc.txt", 4)
        vg, drop, pdb = table[:, 1], table[:, 2], table[:, 3]
        fraction = drop / drop_dc * 100
        print(f"running state: vref {vref_dc:.5g} V, vg {vg_dc:.5g} V, {supply_ua:.4g} uA; "
              f"sweep of vg to {vg[-1]:.4g} V, core current {fraction[0]:.4g} % to {fraction[-1]:.3g} %", flush=True)

        # The pull-down must be off at the sweep's start, on at its end, and switch once
        on = pdb < setting.vdd / 2
        if on[0] or not on[-1]:
            raise MeasureError(f"the pull-down does not switch inside the sweep, {fraction[0]:.4g} % to "
                               f"{fraction[-1]:.3g} % of the running current (pdb {pdb[0]:.3g} V to {pdb[-1]:.3g} V)")
        if np.count_nonzero(on[1:] != on[:-1]) != 1:
            raise MeasureError("the pull-down switches more than once along the sweep")

        # Interpolate to pdb at vdd/2
        k = int(np.flatnonzero(on)[0])
        weight = (pdb[k - 1] - setting.vdd / 2) / (pdb[k - 1] - pdb[k])
        release = fraction[k - 1] + weight * (fraction[k] - fraction[k - 1])
        vg_release = vg[k - 1] + weight * (vg[k] - vg[k - 1])
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"vref_dc = {vref_dc:.6g}")
    print(f"supply_dc_ua = {supply_ua:.4g}")
    print(f"vg_release = {vg_release:.5g}")
    print(f"release_pct = {release:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
