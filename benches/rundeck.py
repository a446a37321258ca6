"""Running ngspice decks for the command benches, on the die and corner that signoff gives."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"could not find|unable to open", re.I | re.M)
# An operating point that ngspice could not find by iteration or source stepping goes to its
# transient fallback, which reports no error. Such a point counts only where the deck checked it by
# repeating it with a fallback twice as long (op_drift_uv, the largest change of the watched nodes).
FALLBACK_FAILED = re.compile(r"transient op failed|operating point could not be simulated", re.I)
FALLBACK_USED = re.compile(r"transient op (started|finished)|(gmin|source) stepping failed", re.I)
DRIFT = re.compile(r"^\s*op_drift_uv\s*=\s*(\S+)\s*$", re.M)
DRIFT_LIMIT_UV = 20.0
WATCHED = ["v(xip.xtop.na)", "v(xip.xtop.nb)", "v(xip.xtop.ld2)", "v(vref)"]
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class Setting:
    """The corner, seed and files of this run, from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise MeasureError(f"run under signoff: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddd = float(environ.get("SIGNOFF_VDDD", environ["SIGNOFF_VDD"]))
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.environ = environ

    def get(self, name, default=None):
        return self.environ.get(f"SIGNOFF_{name.upper()}", default)


def deck(setting, title, body):
    """A whole deck: the header (models, seed, temperature), the cells, the analog top and the IP."""
    return "\n".join([
        title,
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f'.include "{ROOT / "cells/ortab.spice"}"',
        f'.include "{ROOT / "cells/ortab_ip.spice"}"',
        body,
        ".end",
        "",
    ])


def run(setting, name, text, progress=None):
    """Write and run one deck in the run folder; return its output. Any ngspice error raises.

    ngspice's output is read as it comes: progress, if given, gets each line with ngspice's pid, may
    print a line of its own, and returns True for a line that the log leaves out. The run's CPU time
    is ngspice's own rusage from wait4, printed once the run ends.
    No wall-clock limit is set here: signoff's own time-out covers the bench, and a deck that must
    stop a run does so by count (ngspice's step and iteration limits)."""
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    # Line-buffer ngspice's output where stdbuf exists, so that progress lines come as they are made
    command = ["ngspice", "-b", path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    # ngspice's trace (whole's progress) homes the cursor and clears the screen at each point, and
    # crashes where TERM names no terminal that can (unset, dumb or unknown). vt100 can, and its
    # terminfo entry comes with ncurses-base, which .ci/run installs.
    process = subprocess.Popen(command, cwd=setting.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace", env={**os.environ, "TERM": "vt100"})
    lines = []
    for line in process.stdout:
        if progress is None or not progress(line, process.pid):
            lines.append(line)
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{path.name}: ngspice took {usage.ru_utime + usage.ru_stime:.1f} s of CPU "
          f"({usage.ru_utime:.1f} s user, {usage.ru_stime:.1f} s system)", flush=True)
    output = "".join(lines)
    log = setting.folder / f"{name}.log"
    log.write_text(output)
    if process.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {process.returncode}")
    return check_log(log)


def check_log(path):
    """The text of an ngspice log that ran an analysis without an error or a transient operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    output = path.read_text(errors="replace")
    check_output(path.stem, output)
    return output


def check_output(name, output, returncode=0):
    if returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {returncode}")
    for pattern in (FAILURE, FALLBACK_FAILED):
        if match := pattern.search(output):
            line = output[output.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
            raise MeasureError(f"{name}: ngspice said: {line}")
    if not ANALYSIS.search(output):
        raise MeasureError(f"{name}: the log shows no analysis, so it is cut short or not ngspice's")

    # A transient fallback counts only where the deck checked it and the point had settled
    started = len(re.findall(r"starting source stepping", output, re.I))
    completed = len(re.findall(r"source stepping completed", output, re.I))
    if FALLBACK_USED.search(output) or started != completed:
        drifts = DRIFT.findall(output)
        if not drifts:
            raise MeasureError(f"{name}: an operating point came from ngspice's transient fallback, unchecked")
        try:
            values = [float(value) for value in drifts]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name}: op_drift_uv is not a number: {drifts}")
        worst = max(values)
        if not worst <= DRIFT_LIMIT_UV:
            raise MeasureError(f"{name}: a fallback operating point moved {worst:.4g} uV when repeated, "
                               f"over {DRIFT_LIMIT_UV} uV: it had not settled")


def checked_op(nodes=WATCHED):
    """Control lines: an operating point, then the same point with a fallback twice as long, keeping
    the largest change of the nodes in the variable op_drift (uV). A point found by iteration or
    source stepping repeats exactly; a fallback repeats only if it had settled."""
    lines = ["optran 1 0 1 100n 200u 0", "op"]
    for k, node in enumerate(nodes):
        lines += [f"let check{k} = {node}", f'set check{k} = "$&check{k}"']
    terms = " + ".join(f"abs({node} - $check{k})" for k, node in enumerate(nodes))
    lines += ["optran 1 0 1 100n 400u 0", "op", f"let drift = ({terms}) * 1e6", "let worst = $op_drift",
              "let worst = (worst + drift + abs(worst - drift)) / 2", 'set op_drift = "$&worst"',
              "optran 1 0 1 100n 200u 0"]
    return lines


def printed(output, *names):
    """The values that the deck printed as 'name = number'; a missing name raises."""
    found = {key.lower(): float(value) for key, value in PRINTED.findall(output)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def code_bits(code):
    """Six trim levels, MSB first, of a code 0..63."""
    if not 0 <= code <= 63 or code != int(code):
        raise MeasureError(f"trim code {code} is not 0..63")
    return [(int(code) >> bit) & 1 for bit in range(5, -1, -1)]


IP = ("xip vdd vddd 0 vref clk rst_n ready p4 p3 p2 p1 p0\n"
      "+ lclk lrst_n lcmp ldead lcal leq lsl_en lt5 lt4 lt3 lt2 lt1 lt0 lready ortab_ip")


def static_inputs(code=32):
    """Static inputs of the transient benches through 1 kOhm: PTAT code 10000, RUN, and a trim code."""
    levels = code_bits(code)
    return [
        "rp4 p4 vdd 1k", "rp3 p3 0 1k", "rp2 p2 0 1k", "rp1 p1 0 1k", "rp0 p0 0 1k",
        "rclk clk 0 1k", "rrst rst_n 0 1k", "rrdy lready 0 1k",
        "rcal lcal 0 1k", "req leq 0 1k", "rsl lsl_en 0 1k",
        *(f"rt{bit} lt{bit} {'vddd' if level else '0'} 1k" for bit, level in zip(range(5, -1, -1), levels)),
    ]


def held_code(setting):
    """The trim code that start-up and wake hold: 32 (100000), or the run's parameter trim."""
    try:
        code = float(setting.get("trim", 32))
    except ValueError:
        raise MeasureError(f"SIGNOFF_TRIM is not a number: {setting.get('trim')!r}") from None
    code_bits(code)
    return int(code)


def running_state(setting, code):
    """Deck body: the same die in RUN at a trim code, by DC operating points at codes 100000 and code.

    Prints offset_raw_mv (the die's fingerprint at code 100000), and the running state at the code:
    vref_dc, residual_dc_mv and supply_dc_ua (the analog supply alone; the kit cells sit on vddd).
    """
    levels = code_bits(code)
    lines = [
        IP,
        f"vdd vdd 0 dc {setting.vdd}",
        f"vddd vddd 0 dc {setting.vddd}",
        "cload vref 0 10p",
        f"vp4 p4 0 dc {setting.vdd}",
        "vp3 p3 0 dc 0", "vp2 p2 0 dc 0", "vp1 p1 0 dc 0", "vp0 p0 0 dc 0",
        "vclk clk 0 dc 0", "vrst rst_n 0 dc 0", "vrdy lready 0 dc 0",
        "vcal lcal 0 dc 0", "veq leq 0 dc 0", "vsl lsl_en 0 dc 0",
        f"vt5 lt5 0 dc {setting.vddd}",
        *(f"vt{bit} lt{bit} 0 dc 0" for bit in range(4, -1, -1)),
        f".nodeset v(xip.xtop.vg)={setting.vdd - 0.48:.3f} v(xip.xtop.na)=0.27 v(xip.xtop.nb)=0.27",
        ".nodeset v(xip.xtop.ld1)=0.33 v(xip.xtop.ld2)=0.33 v(xip.xtop.s2in)=0.33",
        ".control",
        "set op_drift = 0",
        *checked_op(),
        "let offset_raw_mv = (v(xip.xtop.nb) - v(xip.xtop.na)) * 1000",
        "print offset_raw_mv",
        *(f"alter vt{bit} dc = {level * setting.vddd}" for bit, level in zip(range(5, -1, -1), levels)),
        *checked_op(),
        "let vref_dc = v(vref)",
        "let residual_dc_mv = abs(v(xip.xtop.nb) - v(xip.xtop.na)) * 1000",
        "let supply_dc_ua = -i(vdd) * 1e6",
        "let op_drift_uv = $op_drift",
        "print vref_dc residual_dc_mv supply_dc_ua op_drift_uv",
        ".endc",
    ]
    return "\n".join(lines)


def check_running(vref, supply_ua):
    """The DC solution must be the running reference, not the zero-current state."""
    if not 0.25 < vref < 0.7 or supply_ua < 5:
        raise MeasureError(f"the DC solution is not the running state: vref {vref:.4f} V, supply {supply_ua:.2f} uA")
