#!/usr/bin/env python3
"""Start-up from a supply ramp: Vref within 1 % of the running state, from the ramp's end."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, end_error_pct, read_columns, settled  # noqa: E402
from rundeck import IP, Setting, check_running, deck, held_code, printed, run, running_state, static_inputs  # noqa: E402

SETTLE_WINDOW = 60e-6


def transient_body(setting, tramp, code):
    stop = tramp + SETTLE_WINDOW
    return "\n".join([
        IP,
        f"vdd vdd 0 pwl(0 0 {tramp:g} {setting.vdd})",
        f"vddd vddd 0 pwl(0 0 {tramp:g} {setting.vddd})",
        "cload vref 0 10p",
        *static_inputs(code),
        "* every node starts at 0 V, as at power-up",
        "* steps of at most a ten-thousandth of the run: half that gave the same start-up time within 2 ns",
        ".control",
        f"tran {stop / 10000:.4g} {stop:.4g} uic",
        "set wr_singlescale",
        "wrdata startup_tran.txt v(vref) v(vdd)",
        ".endc",
    ])


def main():
    try:
        setting = Setting()
        code = held_code(setting)
        tramp = float(setting.get("tramp", "nan"))
        if not 0 < tramp < 1:
            raise MeasureError("SIGNOFF_TRAMP must give the ramp time in seconds")
        dc = run(setting, "startup_dc", deck(setting, "ORTAB start-up: running state", running_state(setting, code)))
        vref_dc, supply_ua = printed(dc, "vref_dc", "supply_dc_ua")
        check_running(vref_dc, supply_ua)
        run(setting, "startup_tran", deck(setting, "ORTAB start-up from a supply ramp", transient_body(setting, tramp, code)))
        table = read_columns(setting.folder / "startup_tran.txt", 3)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    vref_end = table[-1, 1]
    print(f"vref_dc = {vref_dc:.6g}")
    print(f"vref_end = {vref_end:.6g}")
    print(f"vref_end_error_pct = {end_error_pct(vref_end, vref_dc):.4g}")

    # A reference that never reaches its running state has no start-up time
    settle = settled(table[:, 0], table[:, 1], vref_dc)
    if settle is not None:
        print(f"t_settle_abs_us = {settle * 1e6:.4g}")
        print(f"t_start_us = {max(0.0, settle - tramp) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
