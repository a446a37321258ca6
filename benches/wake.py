#!/usr/bin/env python3
"""Start-up from the zero-current state: vg held at vdd, then let go."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, core_share_pct, end_error_pct, read_columns, settled  # noqa: E402
from rundeck import IP, Setting, check_running, deck, held_code, printed, run, running_state, static_inputs  # noqa: E402

WINDOW = 60e-6
# The largest time step. 6 ns gives the wake time of 3 ns within 0.05 us in 60 % of its CPU time;
# 20 ns lost the step at the core's turn-on ("timestep too small")
STEP = 6e-9
DEAD_FRACTION = 0.05

# The core's branch current, as the drop from vref's tap to na on R2 (as in the release bench); the
# supply current also carries the bias legs and the other blocks, which do not stop with vg at vdd
RUNNING_DROP = "\n".join([
    ".control",
    "let core_drop_dc_mv = (v(vref) - v(xip.xtop.na)) * 1000",
    "print core_drop_dc_mv",
    ".endc",
])


def transient_body(setting, code):
    return "\n".join([
        IP,
        f"vdd vdd 0 dc {setting.vdd}",
        f"vddd vddd 0 dc {setting.vddd}",
        "cload vref 0 10p",
        *static_inputs(code),
        "* The operating point holds vg at vdd, so the sources carry no current; the transient lets go",
        f".ic v(xip.xtop.vg)={setting.vdd}",
        ".control",
        f"tran {STEP:.4g} {WINDOW:.4g}",
        "set wr_singlescale",
        "wrdata wake_tran.txt v(vref) i(vdd) v(xip.xtop.na)",
        ".endc",
    ])


def main():
    try:
        setting = Setting()
        code = held_code(setting)
        body = running_state(setting, code) + "\n" + RUNNING_DROP
        dc = run(setting, "wake_dc", deck(setting, "ORTAB wake: running state", body))
        vref_dc, supply_ua, drop_dc_mv = printed(dc, "vref_dc", "supply_dc_ua", "core_drop_dc_mv")
        check_running(vref_dc, supply_ua)
        run(setting, "wake_tran", deck(setting, "ORTAB wake from the zero-current state", transient_body(setting, code)))
        table = read_columns(setting.folder / "wake_tran.txt", 4)
        time, vref, start_ua = table[:, 0], table[:, 1], -table[0, 2] * 1e6
        core_start_pct = core_share_pct((table[0, 1] - table[0, 3]) * 1000, drop_dc_mv)

        # The run means nothing unless it starts from a dead core
        if abs(core_start_pct) > DEAD_FRACTION * 100:
            raise MeasureError(f"the core carries {core_start_pct:.3g} % of its running current at the start: "
                               "the operating point is not the zero-current state")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"vref_dc = {vref_dc:.6g}")
    print(f"core_start_pct = {abs(core_start_pct):.4g}")
    print(f"supply_start_ua = {abs(start_ua):.4g}")
    print(f"supply_dc_ua = {supply_ua:.4g}")
    print(f"vref_end = {vref[-1]:.6g}")
    print(f"wake_end_error_pct = {end_error_pct(vref[-1], vref_dc):.4g}")
    wake = settled(time, vref, vref_dc)
    if wake is not None:
        print(f"t_wake_us = {wake * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
