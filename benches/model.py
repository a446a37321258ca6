#!/usr/bin/env python3
"""Real-number model of Vref against the transistors of the whole IP."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_columns  # noqa: E402
from rundeck import IP, ROOT, Setting, checked_op, code_bits, deck, printed, run  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
I_REF = 5e-6
STEP_UP = 1.25
STEP_DOWN = 0.8
SUPPLIES = [1.2, 1.08, 1.32]
STEP_CODES = [24, 40]
CODES = [32, 0, 63]
PTAT = 16
COLD = -20.0
HOT = 85.0
STEPS = 4


def pins(supply, vddd, code, ptat=PTAT):
    """alter lines for the supplies, PTAT pins and trim pins."""
    lines = [f"alter vdd dc = {supply}", f"alter vddd dc = {vddd}"]
    lines += [f"alter vp{bit} dc = {((ptat >> bit) & 1) * supply}" for bit in range(5)]
    lines += [f"alter vt{bit} dc = {level * vddd}" for bit, level in zip(range(5, -1, -1), code_bits(code))]
    return lines


def ip_sources(setting):
    return [
        IP,
        f"vdd vdd 0 dc {setting.vdd}",
        f"vddd vddd 0 dc {setting.vddd}",
        "cload vref 0 10p",
        *(f"vp{bit} p{bit} 0 dc 0" for bit in range(5)),
        "vclk clk 0 dc 0", "vrst rst_n 0 dc 0", "vrdy lready 0 dc 0",
        "vcal lcal 0 dc 0", "veq leq 0 dc 0", "vsl lsl_en 0 dc 0",
        *(f"vt{bit} lt{bit} 0 dc 0" for bit in range(6)),
        f".nodeset v(xip.xtop.vg)={setting.vdd - 0.51:.3f} v(xip.xtop.na)=0.27 v(xip.xtop.nb)=0.27",
        ".nodeset v(xip.xtop.ld1)=0.33 v(xip.xtop.ld2)=0.33 v(xip.xtop.s2in)=0.33",
    ]


def grid_body(setting):
    """The whole IP in RUN at every supply and code, swept from 27 C to both ends of the range."""
    lines = [*ip_sources(setting), ".control", "set op_drift = 0", "set wr_singlescale"]
    for supply in SUPPLIES:
        vddd = supply * setting.vddd / setting.vdd
        for code in CODES:
            lines += pins(supply, vddd, code)
            lines += checked_op()
            for end in (COLD, HOT):
                step = (end - 27.0) / STEPS
                lines += [f"dc temp 27 {end:g} {step:g}",
                          f"wrdata model_grid_{supply * 100:.0f}_{code}_{'cold' if end < 27 else 'hot'}.txt"
                          " v(vref) v(xip.xtop.na) v(xip.xtop.nb)"]
    lines += ["let op_drift_uv = $op_drift", "print op_drift_uv", ".endc"]
    return "\n".join(lines)



def core_body(setting):
    """Three extracted cores with their sources off (vg at vdd), each fed a current into the top of R2
    (D1) and into nb (R1 and D2): i_ref, STEP_UP and STEP_DOWN times i_ref, swept from 27 C outward."""
    lines = [f"vdd vdd 0 dc {setting.vdd}"]
    for name, amps in (("a", I_REF), ("b", I_REF * STEP_UP), ("c", I_REF * STEP_DOWN)):
        taps = " ".join(f"t{k}{name}" for k in range(32))
        lines += [
            f"xcore{name} vdd 0 vdd 0 0 na{name} nb{name} 0 0 vbn{name} {taps} ortab_core",
            f"itop{name} 0 t31{name} dc {amps:g}",
            f"inb{name} 0 nb{name} dc {amps:g}",
        ]
    lines += [".control", "set wr_singlescale"]
    for end in (COLD, HOT):
        step = (end - 27.0) / 8
        lines += [f"dc temp 27 {end:g} {step:g}",
                  f"wrdata model_core_{'cold' if end < 27 else 'hot'}.txt v(t31a) v(naa) v(nba) v(t31b) v(nab) v(nbb) v(t31c) v(nac) v(nbc)"]
    lines.append(".endc")
    return "\n".join(lines)


def trim_body(setting):
    """The whole IP in RUN at 27 C, codes 24 and 40 at three supplies: trim step, offset and line."""
    lines = [*ip_sources(setting), ".control", "set op_drift = 0", "set wr_singlescale", "option temp = 27"]
    for supply in SUPPLIES:
        vddd = supply * setting.vddd / setting.vdd
        for code in STEP_CODES:
            label = f"{supply * 100:.0f}_{code}"
            lines += pins(supply, vddd, code)
            lines += checked_op()
            lines += [f"let e_{label} = (v(xip.xtop.nb) - v(xip.xtop.na)) * 1000",
                      f"let vref_{label} = v(vref)", f"print e_{label} vref_{label}"]

    # Step over temperature at the nominal supply
    for code in STEP_CODES:
        lines += pins(SUPPLIES[0], setting.vddd, code)
        lines += checked_op()
        for end in (COLD, HOT):
            lines += [f"dc temp 27 {end:g} {(end - 27.0) / STEPS:g}",
                      f"wrdata model_step_{code}_{'cold' if end < 27 else 'hot'}.txt v(xip.xtop.na) v(xip.xtop.nb)"]
    lines += ["let op_drift_uv = $op_drift", "print op_drift_uv", ".endc"]
    return "\n".join(lines)


def sweep(folder, stem, columns):
    """One sweep from both runs outward, in rising temperature, 27 C once."""
    cold = read_columns(folder / f"{stem}_cold.txt", columns)
    hot = read_columns(folder / f"{stem}_hot.txt", columns)
    for part, end in ((cold, COLD), (hot, HOT)):
        if abs(part[0, 0] - 27.0) > 1e-6 or abs(part[-1, 0] - end) > 1e-6:
            raise MeasureError(f"{stem}: the sweep runs {part[0, 0]:g}..{part[-1, 0]:g} C, not 27..{end:g} C")
    return np.vstack([cold[::-1], hot[1:]])


def thermal(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius) + KELVIN)


def line_fit(x, y):
    """Slope and value at x = 0 of a straight line, and the largest residual."""
    slope, value = np.polyfit(x, y, 1)
    return float(slope), float(value), float(np.max(np.abs(np.polyval([slope, value], x) - y)))


def core_params(table):
    """DTMOST and resistor figures from the core sweeps (columns temp, then t31, na, nb at i_ref, at
    STEP_UP and at STEP_DOWN times i_ref). V_D(I) about i_ref is VT (n x + q x^2), x = ln(I/i_ref)."""
    temp = table[:, 0]
    dt = temp - 27.0
    t31a, naa, nba, t31b, nab, nbb, t31c, nac, nbc = (table[:, k] for k in range(1, 10))
    at_ref = int(np.argmin(np.abs(dt)))
    unit = (t31a - naa) / (85 * I_REF)
    r_tc2, r_tc1, r_unit = np.polyfit(dt, unit, 2)
    vd2a = nba - 25 * unit * I_REF
    vd2b = nbb - 25 * unit * I_REF * STEP_UP
    vd2c = nbc - 25 * unit * I_REF * STEP_DOWN
    vt = thermal(temp)
    up, down = math.log(STEP_UP), math.log(STEP_DOWN)

    # Ideality and its curvature in ln I from the three currents
    def ideality(low, middle, high):
        curvature = ((high - middle) / up - (low - middle) / down) / (up - down) / vt
        slope = (high - middle) / (vt * up) - curvature * up
        return slope, curvature

    slope1, curve1 = ideality(nac, naa, nab)
    slope2, curve2 = ideality(vd2c, vd2a, vd2b)
    n1_tc, n1_ref, _ = line_fit(dt, slope1)
    n2_tc, n2_ref, _ = line_fit(dt, slope2)
    nd_tc, nd_ref, _ = line_fit(dt, (naa - vd2a) / (vt * math.log(8)))

    # V_D1(i_ref, T) = vgap (1 - T/T0) + vd1_ref T/T0 - eta VT ln(T/T0), least squares in vgap, eta
    vd1_ref = float(naa[at_ref])
    ratio = (temp + KELVIN) / (27.0 + KELVIN)
    basis = np.column_stack([1 - ratio, -vt * np.log(ratio)])
    (vgap, eta), *_ = np.linalg.lstsq(basis, naa - vd1_ref * ratio, rcond=None)
    fit_vd1 = float(np.max(np.abs(basis @ [vgap, eta] + vd1_ref * ratio - naa)))
    return {
        "i_ref": I_REF, "vd1_ref": vd1_ref, "vgap": float(vgap), "eta": float(eta),
        "n1_ref": n1_ref, "n1_tc": n1_tc, "q1": float(np.mean(curve1)),
        "n2_ref": n2_ref, "n2_tc": n2_tc, "q2": float(np.mean(curve2)),
        "ndelta_ref": nd_ref, "ndelta_tc": nd_tc,
        "r_unit": float(r_unit), "r_tc1": float(r_tc1 / r_unit), "r_tc2": float(r_tc2 / r_unit),
    }, fit_vd1


def trim_params(output, folder, vdd_nom):
    """Trim step, its slopes over temperature and supply, the nominal die's offset and the line
    figures from the trim deck. The offset at code 32 is the mean of codes 24 and 40."""
    low, high = STEP_CODES
    span = high - low
    values = {}
    for supply in SUPPLIES:
        for code in STEP_CODES:
            label = f"{supply * 100:.0f}_{code}"
            values[(supply, code)] = printed(output, f"e_{label}", f"vref_{label}")
    nominal, below, above = SUPPLIES
    step = {supply: (values[(supply, high)][0] - values[(supply, low)][0]) / span for supply in SUPPLIES}
    error = {supply: (values[(supply, high)][0] + values[(supply, low)][0]) / 2 for supply in SUPPLIES}
    vref = {supply: (values[(supply, high)][1] + values[(supply, low)][1]) / 2 for supply in SUPPLIES}
    gain = (values[(nominal, high)][1] - values[(nominal, low)][1]) * 1e3 / (step[nominal] * span)
    error_line = (error[above] - error[below]) / (above - below)
    vref_line = (vref[above] - vref[below]) * 1e3 / (above - below)

    # Step over temperature, relative to 27 C
    lows = sweep(folder, f"model_step_{low}", 3)
    highs = sweep(folder, f"model_step_{high}", 3)
    steps = ((highs[:, 2] - highs[:, 1]) - (lows[:, 2] - lows[:, 1])) * 1e3 / span
    step_tc, step_27, _ = line_fit(lows[:, 0] - 27.0, steps)
    params = {
        "vdd_nom": vdd_nom,
        "step_mv": step[nominal],
        "step_tc": step_tc / step_27,
        "step_line": (step[above] - step[below]) / (above - below) / step[nominal],
        "error_line": error_line,
        "core_line": vref_line - gain * error_line,
    }
    return params, error[nominal], gain


def write_params(path, params, corner):
    lines = [f"# ORTAB model parameters at {corner}, generated by benches/model.py from block simulations"]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, params_path, points):
    """The model in Icarus at points (temp, vdd, code, ptat, cal, offset_mv, core_mv); rows of vref,
    error_mv, cmp."""
    folder = Path(folder)
    program = folder / "ortab_model_points.vvp"
    sources = [ROOT / "model/ortab_model.sv", ROOT / "model/ortab_model_points.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog: {done.stderr.strip()}")
    (folder / "model_points.txt").write_text("".join(
        f"{temp:g} {vdd:g} {code} {ptat} {cal} {offset:.9g} {core:.9g}\n"
        for temp, vdd, code, ptat, cal, offset, core in points))
    done = subprocess.run(["vvp", "-n", str(program), f"+ortab_params={params_path}",
                           f"+points={folder / 'model_points.txt'}", f"+results={folder / 'model_results.txt'}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"vvp: {(done.stdout + done.stderr).strip()}")
    rows = [line.split() for line in (folder / "model_results.txt").read_text().splitlines() if line.strip()]
    if len(rows) != len(points):
        raise MeasureError(f"the model gave {len(rows)} results for {len(points)} points")
    return [(float(vref), float(error), int(cmp)) for vref, error, cmp in rows]


def main():
    try:
        setting = Setting()
        folder = setting.folder
        vdd_nom = SUPPLIES[0]

        # Block simulations that set the parameters
        run(setting, "model_core", deck(setting, "ORTAB model bench: DTMOSTs and R1/R2 of the core", core_body(setting)))
        core, fit_vd1 = core_params(sweep(folder, "model_core", 10))
        output = run(setting, "model_trim", deck(setting, "ORTAB model bench: trim step and line at 27 C", trim_body(setting)))
        trim, offset, gain = trim_params(output, folder, vdd_nom)
        params = {**core, **trim}
        params_path = ROOT / "build/model" / f"{setting.corner or 'corner'}.params"
        write_params(params_path, params, setting.corner)
        print(f"wrote {params_path}", flush=True)

        # The whole IP over the grid
        run(setting, "model_grid", deck(setting, "ORTAB model bench: the whole IP over the grid", grid_body(setting)))
        points, measured = [], []
        for supply in SUPPLIES:
            for code in CODES:
                table = sweep(folder, f"model_grid_{supply * 100:.0f}_{code}", 4)
                for temp, vref, na, nb in table:
                    points.append((temp, supply, code, PTAT, 0, offset, 0.0))
                    measured.append((vref, (nb - na) * 1e3))
        results = run_model(folder, params_path, points)
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1

    vref_errors = [abs(model[0] - ip[0]) * 1e3 for model, ip in zip(results, measured)]
    error_errors = [abs(model[1] - ip[1]) for model, ip in zip(results, measured)]
    worst = int(np.argmax(vref_errors))
    temp, supply, code = points[worst][:3]
    print(f"worst point: {temp:g} C, {supply:g} V, code {code}: model {results[worst][0]:.6f} V, "
          f"transistors {measured[worst][0]:.6f} V")
    for name in ("vd1_ref", "vgap", "eta", "n1_ref", "ndelta_ref", "r_unit", "step_mv"):
        print(f"param {name} = {params[name]:.6g}")
    print(f"vref_err_mv = {max(vref_errors):.4g}")
    print(f"error_err_mv = {max(error_errors):.4g}")
    print(f"worst_temp_c = {temp:g}")
    print(f"worst_vdd_v = {supply:g}")
    print(f"worst_code = {code}")
    print(f"offset_nominal_mv = {offset:.4g}")
    print(f"step_uv = {params['step_mv'] * 1e3:.4g}")
    print(f"offset_gain = {gain:.4g}")
    print(f"fit_vd1_uv = {fit_vd1 * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
