#!/usr/bin/env python3
"""The whole circuit from a supply ramp, its logic in d_cosim: settling, ready, current and residual."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, average, end_error_pct, read_columns, rise_time, settled  # noqa: E402
from rundeck import IP, ROOT, Setting, check_running, deck, printed, run, running_state  # noqa: E402

RAMP = 10e-6
CLOCK_START = 12e-6
RESET_RELEASE = 15e-6
# Ready rises near 136 us, and idd is averaged from 20 us after it to the stop
STOP = 170e-6
PROGRESS = 5e-6
LIBRARY = ROOT / "build/logic/ortab_cal_cosim.so"
OUTPUTS = ["ready", "sl_en", "eq", "cal", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
PORTS = {"ready": "lready", "sl_en": "lsl_en", "eq": "leq", "cal": "lcal",
         **{f"trim{bit}": f"lt{bit}" for bit in range(6)}}
TRACED = ["lcal", "ready", *(f"lt{bit}" for bit in range(5, -1, -1))]
ESCAPES = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")


def transient_body(setting):
    return "\n".join([
        IP,
        "* KLU solves this deck in 40 % of the CPU time of the default solver, to within nanovolts",
        ".options klu",
        "* supplies ramp together in 10 us",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {setting.vdd})",
        f"vddd vddd 0 pwl(0 0 {RAMP:g} {setting.vddd})",
        "cload vref 0 10p",
        "* static PTAT code 10000 through 1 kOhm",
        "rp4 p4 vdd 1k", "rp3 p3 0 1k", "rp2 p2 0 1k", "rp1 p1 0 1k", "rp0 p0 0 1k",
        "* 1 MHz clock and rst_n through 1 kOhm with 5 ns edges; rst_n is released once both supplies",
        "* are within 1.08 to 1.32 V",
        f"vclk clock 0 pulse(0 {setting.vddd} {CLOCK_START:g} 5n 5n 495n 1u)",
        "rclk clock clk 1k",
        f"vrst reset 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 5e-9:g} {setting.vddd})",
        "rrst reset rst_n 1k",
        "* calibration logic; d_cosim takes its node lists MSB first",
        "aadc [lcmp lrst_n lclk] [d_cmp d_rst_n d_clk] bridge_in",
        f".model bridge_in adc_bridge(in_low={setting.vddd / 2} in_high={setting.vddd / 2} rise_delay=50p fall_delay=50p)",
        "alogic [d_cmp d_rst_n d_clk] [d_gclk " + " ".join(f"d_{name}" for name in OUTPUTS) + "] ortab_logic",
        f'.model ortab_logic d_cosim(simulation="{LIBRARY}" delay=300p)',
        "adac [" + " ".join(f"d_{name}" for name in OUTPUTS) + "] [" + " ".join(f"q_{name}" for name in OUTPUTS) + "] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={setting.vddd} out_undef={setting.vddd / 2} t_rise=100p t_fall=100p)",
        "* each logic output through 100 Ohm into the IP's buffer",
        *(f"ro_{name} q_{name} {PORTS[name]} 100" for name in OUTPUTS),
        "* the next stage on ready",
        "xnext ready_next ready vddd 0 sg13g2_buf_1",
        ".control",
        "save v(vref) i(vdd) v(ready) v(xip.xtop.na) v(xip.xtop.nb) v(vddd) v(lcal) "
        + " ".join(f"v(lt{bit})" for bit in range(5, -1, -1)),
        "* trace prints each time point for the progress lines and leaves the time steps alone, where a",
        "* stop and resume would change them",
        "trace " + " ".join(f"v({node})" for node in TRACED),
        f"tran 10n {STOP:g} 0 50n",
        "set wr_singlescale",
        "wrdata whole_tran.txt v(vref) i(vdd) v(ready) v(xip.xtop.na) v(xip.xtop.nb) v(vddd) "
        + " ".join(f"v(lt{bit})" for bit in range(5, -1, -1)),
        ".endc",
    ])


class Progress:
    """Reads ngspice's trace of the traced nodes and prints, every PROGRESS of simulated time, the time
    reached, the phase of the calibration and the trim code, with the CPU time of the run so far.
    Returns True for a line of the trace, which the run's log leaves out."""

    def __init__(self, vddd, out=None):
        self.vddd = vddd
        self.out = out
        self.point = None
        self.mark = PROGRESS
        self.shown = 0
        self.calibrated = False

    def phase(self, time, cal, ready):
        if ready > self.vddd / 2:
            return "READY"
        if cal > self.vddd / 2:
            self.calibrated = True
            return "CAL"
        if self.calibrated:
            return "SETTLE"
        return "ramp" if time < RESET_RELEASE else "WAIT"

    def __call__(self, line, pid=None):
        text = ESCAPES.sub("", line).strip()
        if text.startswith("Execution trace"):
            self.point = {}
            return True
        name, colon, value = (part.strip() for part in text.partition(":"))
        if self.point is None or not colon or name not in ("time", *TRACED):
            self.point = None
            return False
        try:
            self.point[name] = float(value)
        except ValueError:
            self.point = None
            return False
        if len(self.point) == len(TRACED) + 1 and self.point["time"] >= self.mark * (1 - 1e-9):
            self.show(self.point, pid)
        return True

    def show(self, point, pid):
        time = point["time"]
        while self.mark <= time * (1 + 1e-9):
            self.mark += PROGRESS
        self.shown += 1
        code = "".join("1" if point[f"lt{bit}"] > self.vddd / 2 else "0" for bit in range(5, -1, -1))
        cpu = cpu_seconds(pid)
        spent = f", {cpu:.0f} s CPU" if cpu is not None else ""
        print(f"whole: {time * 1e6:5.1f} us of {STOP * 1e6:g} us, {self.phase(time, point['lcal'], point['ready']):6s} "
              f"trim {code}{spent}", file=self.out or sys.stdout, flush=True)


def cpu_seconds(pid):
    """User and system time of a running process from /proc, or None where it can't be read."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError, TypeError):
        return None


def final_code(row, vddd):
    """The trim code from the last row's six logic levels, MSB first."""
    bits = [1 if level > vddd / 2 else 0 for level in row]
    return sum(bit << (5 - index) for index, bit in enumerate(bits))


def main():
    try:
        if not LIBRARY.is_file():
            raise MeasureError(f"{LIBRARY} is missing: run make logic first")
        setting = Setting()
        progress = Progress(setting.vddd)
        run(setting, "whole_tran", deck(setting, "ORTAB whole circuit from a supply ramp", transient_body(setting)),
            progress=progress)
        if not progress.shown:
            print("whole: no progress was shown, because ngspice printed no trace of the logic's nodes", flush=True)
        table = read_columns(setting.folder / "whole_tran.txt", 13)
        time, vref, supply, ready, na, nb = (table[:, k] for k in range(6))
        code = final_code(table[-1, 7:13], setting.vddd)
        t_ready = rise_time(time, ready, setting.vddd / 2)
        idd = -average(time, supply, t_ready + 20e-6, STOP)
        residual = abs(average(time, nb - na, STOP - 10e-6, STOP)) * 1e3

        # The running state of the same die at the same code, as the reference for settling
        dc = run(setting, "whole_dc", deck(setting, "ORTAB whole circuit: running state", running_state(setting, code)))
        offset_raw, vref_dc, supply_dc = printed(dc, "offset_raw_mv", "vref_dc", "supply_dc_ua")
        check_running(vref_dc, supply_dc)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"offset_raw_mv = {offset_raw:.5g}")
    print(f"trim_code = {code}")
    print(f"vref_end_v = {vref[-1]:.6g}")
    print(f"vref_dc_v = {vref_dc:.6g}")
    print(f"vref_end_error_pct = {end_error_pct(vref[-1], vref_dc):.4g}")
    print(f"t_ready_us = {t_ready * 1e6:.4g}")
    print(f"idd_ua = {idd * 1e6:.4g}")
    print(f"residual_mv = {residual:.4g}")

    # A reference that never reaches its running state has no settling time
    settle = settled(time, vref, vref_dc)
    if settle is not None:
        print(f"t_settle_us = {settle * 1e6:.4g}")
    print(f"whole: Vref {vref[-1]:.6g} V at {STOP * 1e6:g} us, trim code {code} ({code:06b}), "
          f"ready at {t_ready * 1e6:.4g} us, residual {residual:.4g} mV", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
