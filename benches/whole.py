#!/usr/bin/env python3
"""The whole circuit from a supply ramp, its logic in d_cosim, then a supply step and a brown-out."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, average, crossings, end_error_pct, extra_edges, first_crossing,  # noqa: E402
                     read_columns, ready_while_lost, rise_time, settled, worst_step)
from rundeck import IP, ROOT, Setting, check_running, deck, printed, run, running_state  # noqa: E402

RAMP = 10e-6
CLOCK_START = 12e-6
RESET_RELEASE = 15e-6
# Ready rises near 136 us, and idd is averaged from 20 us after it to the stop
STOP = 170e-6
# On the nominal die the run goes on: vdd and vddd step by 0.12 V toward the middle of their range
# and back, 1 us edges and 12 us holds; then sag to 0.7 V for 20 us, where the core keeps its
# reference within a few per cent, and 6 us later fall to 0 V for 5 us, where it loses it and the
# logic's reset pin, through its buffer on vddd, clears the logic. The logic takes up to 122 us
# from the return of the supplies to its re-rise of ready, which END leaves room for.
STEP = 0.12
STEP_START = 172e-6
EDGE = 1e-6
HOLD = 12e-6
SAG_HOLD = 20e-6
DIP_HOLD = 5e-6
SAG = 0.7
SAG_START = STEP_START + 2 * (EDGE + HOLD)
SAG_END = SAG_START + EDGE + SAG_HOLD + EDGE
WATCH = 6e-6
DIP = 0.0
DIP_START = SAG_END + WATCH
DIP_END = DIP_START + EDGE + DIP_HOLD + EDGE
END = DIP_END + 126e-6
# Vref counts as lost while it is more than 1 % from its value before the sag
LOST = 0.01
BAND = 1e-3
# Below about 0.3 V the kit buffer on ready drives no level (its output sits near half of vddd),
# so the power-up edges of ready are counted from vddd at 0.5 V on
READ_FROM = 0.5
PROGRESS = 5e-6
LIBRARY = ROOT / "build/logic/ortab_cal_cosim.so"
OUTPUTS = ["ready", "sl_en", "eq", "cal", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
PORTS = {"ready": "lready", "sl_en": "lsl_en", "eq": "leq", "cal": "lcal",
         **{f"trim{bit}": f"lt{bit}" for bit in range(6)}}
TRACED = ["lcal", "ready", *(f"lt{bit}" for bit in range(5, -1, -1))]
SAVED = ["vref", "i(vdd)", "ready", "xip.xtop.na", "xip.xtop.nb", "vddd", *(f"lt{bit}" for bit in range(5, -1, -1)),
         "ldead", "lready"]
ESCAPES = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")


def vectors():
    return [node if "(" in node else f"v({node})" for node in SAVED]


def stepped(setting):
    """Whether this run goes on past STOP: the nominal die only, so that samples cost no more."""
    try:
        return int(setting.get("seed", 0) or 0) == 0
    except ValueError:
        raise MeasureError(f"SIGNOFF_SEED is not a number: {setting.get('seed')!r}") from None


def step_level(level):
    """The stepped supply: 0.12 V toward the middle of 1.08 to 1.32 V, down from 1.2 V itself."""
    return level + STEP if level < 1.2 - 1e-3 else level - STEP


def supply_wave(level):
    """pwl points of one supply: the ramp, the in-range step and back, the brown-out and back."""
    points = [(0, 0), (RAMP, level), (STEP_START, level), (STEP_START + EDGE, step_level(level)),
              (STEP_START + EDGE + HOLD, step_level(level)), (STEP_START + 2 * EDGE + HOLD, level),
              (SAG_START, level), (SAG_START + EDGE, SAG), (SAG_END - EDGE, SAG), (SAG_END, level),
              (DIP_START, level), (DIP_START + EDGE, DIP), (DIP_END - EDGE, DIP), (DIP_END, level)]
    return " ".join(f"{time:g} {value:g}" for time, value in points)


def transient_body(setting, end):
    if end > STOP:
        supplies = [
            "* supplies ramp together in 10 us, step by 0.12 V and back, sag to 0.7 V and back, fall to 0 V and back",
            f"vdd vdd 0 pwl({supply_wave(setting.vdd)})",
            f"vddd vddd 0 pwl({supply_wave(setting.vddd)})",
        ]
    else:
        supplies = [
            "* supplies ramp together in 10 us",
            f"vdd vdd 0 pwl(0 0 {RAMP:g} {setting.vdd})",
            f"vddd vddd 0 pwl(0 0 {RAMP:g} {setting.vddd})",
        ]
    return "\n".join([
        IP,
        "* KLU solves this deck in 40 % of the CPU time of the default solver, to within nanovolts. At a",
        "* largest step of 50 ns KLU stopped on \"timestep too small\" as the core came up on three of the",
        "* five samples at tt, which 30 ns ran; the nominal die's longer run needs 20 ns at ss_cold",
        ".options klu",
        *supplies,
        "cload vref 0 10p",
        "* static PTAT code 10000 through 1 kOhm",
        "rp4 p4 vdd 1k", "rp3 p3 0 1k", "rp2 p2 0 1k", "rp1 p1 0 1k", "rp0 p0 0 1k",
        "* 1 MHz clock and rst_n through 1 kOhm with 5 ns edges; rst_n is released once both supplies",
        "* are within 1.08 to 1.32 V",
        f"vclk clock 0 pulse(0 {setting.vddd} {CLOCK_START:g} 5n 5n 495n 1u)",
        "rclk clock clk 1k",
        f"vrst reset 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 5e-9:g} {setting.vddd})",
        "rrst reset rst_n 1k",
        "* calibration logic; d_cosim takes its node lists MSB first. d_cosim has no supply, so the",
        "* inputs are read at a quarter of the nominal vddd, where the kit buffers' outputs still cross",
        "* it with vddd at 0.7 V in the sag, and the outputs keep the nominal levels.",
        "aadc [ldead lcmp lrst_n lclk] [d_dead d_cmp d_rst_n d_clk] bridge_in",
        f".model bridge_in adc_bridge(in_low={setting.vddd / 4} in_high={setting.vddd / 4} rise_delay=50p fall_delay=50p)",
        "alogic [d_dead d_cmp d_rst_n d_clk] [d_gclk " + " ".join(f"d_{name}" for name in OUTPUTS) + "] ortab_logic",
        f'.model ortab_logic d_cosim(simulation="{LIBRARY}" delay=300p)',
        "adac [" + " ".join(f"d_{name}" for name in OUTPUTS) + "] [" + " ".join(f"q_{name}" for name in OUTPUTS) + "] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={setting.vddd} out_undef={setting.vddd / 2} t_rise=100p t_fall=100p)",
        "* each logic output through 100 Ohm into the IP's buffer",
        *(f"ro_{name} q_{name} {PORTS[name]} 100" for name in OUTPUTS),
        "* the next stage on ready",
        "xnext ready_next ready vddd 0 sg13g2_buf_1",
        ".control",
        "save v(lcal) " + " ".join(vectors()),
        "* trace prints each time point for the progress lines and leaves the time steps alone, where a",
        "* stop and resume would change them",
        "trace " + " ".join(f"v({node})" for node in TRACED),
        f"tran 10n {end:g} 0 {20e-9 if end > STOP else 30e-9:g}",
        "set wr_singlescale",
        "wrdata whole_tran.txt " + " ".join(vectors()),
        ".endc",
    ])


class Progress:
    """Reads ngspice's trace of the traced nodes and prints, every PROGRESS of simulated time, the time
    reached, the phase of the calibration and the trim code, with the CPU time of the run so far.
    Returns True for a line of the trace, which the run's log leaves out."""

    def __init__(self, vddd, end=None, out=None):
        self.vddd = vddd
        self.end = end or STOP
        self.out = out
        self.point = None
        self.mark = PROGRESS
        self.shown = 0
        self.calibrated = False
        self.ready = False

    def phase(self, time, cal, ready):
        if ready > self.vddd / 2:
            self.ready = True
            return "READY"
        # A search after the brown-out starts afresh
        if self.ready:
            self.ready = self.calibrated = False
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
        print(f"whole: {time * 1e6:5.1f} us of {self.end * 1e6:g} us, {self.phase(time, point['lcal'], point['ready']):6s} "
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


def cut(table, stop):
    """The rows of a wrdata table before stop, and a row at stop interpolated column by column."""
    before = table[table[:, 0] < stop]
    if len(before) < 2 or table[-1, 0] < stop:
        raise MeasureError(f"the table does not span 0 to {stop:g} s")
    last = [float(np.interp(stop, table[:, 0], table[:, k])) for k in range(table.shape[1])]
    return np.vstack([before, last])


def figure(name, scale, make):
    """Print one figure of the supply events, or why it can't be made; returns its value or None.
    A figure that is not printed fails its row."""
    try:
        value = make()
    except MeasureError as error:
        print(f"whole: no {name}: {error}", flush=True)
        return None
    print(f"{name} = {value * scale:.4g}", flush=True)
    return value


def supply_events(time, vref, ready, vddd, logic_ready, recal, vref_dc):
    """Figures of the step, the sag and the brown-out on the nominal die. Ready is read against half
    of the instantaneous vddd, as the user's logic on vddd reads the pin; the fall in the brown-out,
    where the pin has no supply, is the logic's own ready (lready)."""
    half = vddd / 2
    back = STEP_START + EDGE + HOLD
    windows = [(STEP_START, back), (back, SAG_START)]
    figure("step_peak_mv", 1e3, lambda: worst_step(time, vref, windows, math.inf)[0])
    figure("step_settle_us", 1e6, lambda: worst_step(time, vref, windows, BAND)[1])
    figure("step_ready_edges", 1, lambda: sum(crossings(time, ready, half, STEP_START, SAG_START)))

    # The sag and the dip, each judged against Vref before the sag
    before = average(time, vref, SAG_START - EDGE, SAG_START)
    sag = (time >= SAG_START) & (time <= DIP_START)
    figure("sag_vref_error_pct", 1, lambda: 100 * float(np.abs(vref[sag] - before).max()) / before)
    figure("sag_ready_edges", 1, lambda: sum(crossings(time, ready, half, SAG_START, DIP_START)))
    figure("sag_ready_lost_us", 1e6, lambda: ready_while_lost(time, vref, ready, half, before, LOST, SAG_START, DIP_START))
    # The logic's own ready: its reset pin falls with vddd, and the flag covers a core that dies
    # while the supplies stay up
    fall = figure("dip_ready_fall_us", 1e6,
                  lambda: first_crossing(time, logic_ready, float(half.max()), DIP_START, rising=False) - DIP_START)
    figure("vref_dip_min_v", 1, lambda: float(vref[(time >= DIP_START) & (time <= DIP_END)].min()))
    figure("dip_ready_lost_us", 1e6, lambda: ready_while_lost(time, vref, ready, half, before, LOST, DIP_START, float(time[-1])))
    if fall is None:
        print("whole: ready did not fall in the brown-out, so it has no re-rise to judge", flush=True)
        return None
    rerise = figure("rerise_after_dip_us", 1e6,
                    lambda: first_crossing(time, ready, half, max(DIP_START + fall, DIP_END), rising=True) - DIP_END)
    if rerise is None or vref_dc is None:
        return None
    vref_rerise = float(np.interp(DIP_END + rerise, time, vref))
    print(f"trim_code_recal = {recal}")
    figure("rerise_error_pct", 1, lambda: end_error_pct(vref_rerise, vref_dc))
    return vref_rerise


def main():
    try:
        if not LIBRARY.is_file():
            raise MeasureError(f"{LIBRARY} is missing: run make logic first")
        setting = Setting()
        end = END if stepped(setting) else STOP
        progress = Progress(setting.vddd, end)
        title = "ORTAB whole circuit from a supply ramp" + (", a supply step and a brown-out" if end > STOP else "")
        run(setting, "whole_tran", deck(setting, title, transient_body(setting, end)), progress=progress)
        if not progress.shown:
            print("whole: no progress was shown, because ngspice printed no trace of the logic's nodes", flush=True)
        table = read_columns(setting.folder / "whole_tran.txt", len(SAVED) + 1)
        if table[-1, 0] < end * (1 - 1e-6):
            raise MeasureError(f"the transient ends at {table[-1, 0]:.6g} s, short of {end:g} s")

        # The measuring window: power-up, calibration and the running state up to STOP
        window = cut(table, STOP)
        time, vref, supply, ready, na, nb, vddd = (window[:, k] for k in range(7))
        code = final_code(window[-1, 7:13], setting.vddd)
        t_ready = rise_time(time, ready, setting.vddd / 2)
        idd = -average(time, supply, t_ready + 20e-6, STOP)
        residual = abs(average(time, nb - na, STOP - 10e-6, STOP)) * 1e3
        extra = extra_edges(time, ready, vddd / 2, rise_time(time, vddd, READ_FROM), STOP)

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
    print(f"powerup_extra_ready_edges = {extra}")

    # A reference that never reaches its running state has no settling time
    settle = settled(time, vref, vref_dc)
    if settle is not None:
        print(f"t_settle_us = {settle * 1e6:.4g}")
    print(f"whole: Vref {vref[-1]:.6g} V at {STOP * 1e6:g} us, trim code {code} ({code:06b}), "
          f"ready at {t_ready * 1e6:.4g} us, residual {residual:.4g} mV", flush=True)
    if end == STOP:
        return 0

    # The step and the brown-out, against the running state of the same die at the second code
    time, vref, ready, vddd = (table[:, k] for k in (0, 1, 3, 6))
    recal = final_code(table[-1, 7:13], setting.vddd)
    try:
        if ready[-1] < vddd[-1] / 2:
            print(f"whole: ready is low at {end * 1e6:g} us, so the search after the brown-out has not ended")
            vref_dc = None
        elif recal != code:
            dc = run(setting, "whole_dc_recal", deck(setting, "ORTAB whole circuit: running state at the second code",
                                                     running_state(setting, recal)))
            _, vref_dc, supply_dc = printed(dc, "offset_raw_mv", "vref_dc", "supply_dc_ua")
            check_running(vref_dc, supply_dc)
        vref_rerise = supply_events(time, vref, ready, vddd, table[:, len(SAVED)], recal, vref_dc)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    if vref_rerise is not None:
        print(f"whole: after the brown-out ready re-rose with Vref {vref_rerise:.6g} V, trim code {recal} ({recal:06b})",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
