"""Waveform and loop-gain measurements of the ORTAB benches."""

import cmath
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that can't be made: the bench must fail, not print a number."""


def read_columns(path, columns):
    """Rows of numbers from an ngspice wrdata file, as an array with the given column count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: holds fewer than two rows")
    return np.array(rows)


def settle_time(time, value, final, tolerance=0.01):
    """First time after which the value stays within tolerance * |final| of final to the end."""
    time, value = np.asarray(time), np.asarray(value)
    band = tolerance * abs(final)
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasureError(f"ends at {value[-1]:.6g}, outside {final:.6g} +- {band:.3g}: it never settles")
    if not outside.any():
        return float(time[0])
    last = np.flatnonzero(outside)[-1]
    return float(time[last + 1])


def end_error_pct(end, running):
    """|end - running| / running in %, where running is the running state's Vref (positive)."""
    if not (math.isfinite(end) and math.isfinite(running)) or running <= 0:
        raise MeasureError(f"can't compare {end!r} with a running state of {running!r}")
    return abs(end - running) / running * 100


def core_share_pct(drop_mv, running_drop_mv):
    """The core's current as % of its running current, from the drop across R2 (vref's tap less na),
    with its sign: a drop of the wrong sign is no current the core can carry."""
    if not (math.isfinite(drop_mv) and math.isfinite(running_drop_mv)) or running_drop_mv <= 0:
        raise MeasureError(f"can't compare a drop of {drop_mv!r} mV with a running drop of {running_drop_mv!r} mV")
    return drop_mv / running_drop_mv * 100


def settled(time, value, final, tolerance=0.01):
    """settle_time, or None with a printed reason when the value never reaches final."""
    try:
        return settle_time(time, value, final, tolerance)
    except MeasureError as error:
        print(f"vref never reached the running state: {error}")
        return None


def rise_time(time, value, threshold):
    """First time the value crosses threshold upwards, interpolated."""
    time, value = np.asarray(time), np.asarray(value)
    above = value >= threshold
    if above[0]:
        return float(time[0])
    if not above.any():
        raise MeasureError(f"never reaches {threshold:.6g}")
    k = int(np.argmax(above))
    fraction = (threshold - value[k - 1]) / (value[k] - value[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def average(time, value, start, stop):
    """Mean over [start, stop] by the trapezoid rule."""
    time, value = np.asarray(time), np.asarray(value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} lies outside {time[0]:.6g}..{time[-1]:.6g}")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def _window(time, value, start, stop):
    """Time and value as arrays, with start..stop checked to lie in the run and to hold samples."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError(f"time and value differ in shape or hold fewer than two points: {time.shape}, {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("time or value holds a number that is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} lies outside {time[0]:.6g}..{time[-1]:.6g}")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} holds fewer than two points")
    return time, value, inside


def step_response(time, value, start, stop, band, before=1e-6):
    """Response of a settled value to a disturbance that starts at start, judged up to stop.

    The reference is the mean over the `before` ahead of start. Returns the peak deviation from it,
    with its sign, and the time from start until the value stays within band of it up to stop."""
    time, value, inside = _window(time, value, start, stop)
    reference = average(time, value, start - before, start)
    deviation = value[inside] - reference
    peak = float(deviation[np.argmax(np.abs(deviation))])
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(f"still {deviation[-1]:.4g} off at {stop:.6g}, outside +-{band:.3g}: it never settles")
    if not outside.any():
        return peak, 0.0
    last = np.flatnonzero(outside)[-1]
    return peak, float(time[inside][last + 1] - start)


def worst_step(time, value, windows, band, before=1e-6):
    """Largest peak deviation (magnitude) and longest settling over several disturbances, each
    given as its (start, stop) window."""
    if not windows:
        raise MeasureError("no disturbance to judge")
    results = [step_response(time, value, start, stop, band, before) for start, stop in windows]
    return max(abs(peak) for peak, _ in results), max(settle for _, settle in results)


def crossings(time, value, threshold, start, stop):
    """Rising and falling crossings of value through threshold (a number, or an array on the same
    time points, such as half a moving supply) within start..stop, counted from the level at start."""
    time, value, inside = _window(time, value, start, stop)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), value.shape)
    if not np.all(np.isfinite(threshold)):
        raise MeasureError("threshold holds a number that is not finite")
    high = (value > threshold)[inside].astype(int)
    steps = np.diff(high)
    return int((steps > 0).sum()), int((steps < 0).sum())


def extra_edges(time, value, threshold, start, stop):
    """Edges of a flag within start..stop beyond the one rise it should make: every fall, and every
    rise after the first."""
    rises, falls = crossings(time, value, threshold, start, stop)
    return falls + max(rises - 1, 0)


def first_crossing(time, value, threshold, start, rising):
    """Time of the first crossing after start through threshold (a number or an array), upwards or
    downwards, interpolated."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("fewer than two time points")
    time, value, inside = _window(time, value, start, float(time[-1]))
    difference = value - np.broadcast_to(np.asarray(threshold, dtype=float), value.shape)
    if not np.all(np.isfinite(difference)):
        raise MeasureError("threshold holds a number that is not finite")
    sign = 1 if rising else -1
    beyond = sign * difference > 0
    first = np.flatnonzero(inside)[0]
    candidates = np.flatnonzero(beyond[first + 1:] & ~beyond[first:-1]) + first + 1
    if candidates.size == 0:
        raise MeasureError(f"no {'rise' if rising else 'fall'} after {start:.6g}")
    k = int(candidates[0])
    fraction = difference[k - 1] / (difference[k - 1] - difference[k])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def ready_while_lost(time, vref, ready, threshold, reference, band, start, stop):
    """Time within start..stop during which ready is above threshold (a number or an array) while
    vref is more than band (a fraction) away from reference, summed over the samples' intervals."""
    time, vref, inside = _window(time, vref, start, stop)
    ready = np.asarray(ready, dtype=float)
    if ready.shape != time.shape:
        raise MeasureError(f"ready has {ready.shape} points against {time.shape} of time")
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), ready.shape)
    if not (np.all(np.isfinite(ready)) and np.all(np.isfinite(threshold))):
        raise MeasureError("ready or its threshold holds a number that is not finite")
    if not (np.isfinite(reference) and reference > 0 and 0 < band < 1):
        raise MeasureError(f"reference {reference!r} or band {band!r} is out of range")
    bad = (ready > threshold) & (np.abs(vref - reference) > band * reference)
    span = np.diff(time[inside])
    return float(np.sum(span * bad[inside][:-1]))


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of a Tian probe.

    Run 1 drives the probe's series source (AC 1), run 2 its shunt current source (AC 1). v is the
    voltage at the probe's node, i the current through its series source.
    """
    v1, i1, v2, i2 = (np.asarray(part, dtype=complex) for part in (v_voltage, i_voltage, v_current, i_current))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margins(frequency, gain):
    """Phase margin (deg), gain margin (dB) and crossover (Hz) of a loop gain T(f) that starts positive."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency column must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, not above 1")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain starts negative: the probe is the wrong way round or the loop is positive")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.flatnonzero(magnitude < 1)
    if not len(below):
        raise MeasureError("the loop gain never falls below 1 in the swept range")
    k = int(below[0])
    weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + weight * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase_at = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    phase_margin = 180 + phase_at
    turned = np.flatnonzero(phase <= -180)
    if not len(turned):
        gain_margin = -20 * math.log10(magnitude[-1])
    else:
        j = int(turned[0])
        step = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
        level = math.log(magnitude[j - 1]) + step * (math.log(magnitude[j]) - math.log(magnitude[j - 1]))
        gain_margin = -20 * level / math.log(10)
    return float(phase_margin), float(gain_margin), float(crossover)


def dc_gain_db(frequency, gain, flat_db=0.5):
    """|T| at the lowest frequency, in dB, once T is flat over the decade above it."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency column must rise")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain starts negative: the probe is the wrong way round or the loop is positive")
    decade = np.flatnonzero(frequency >= 10 * frequency[0])
    if not len(decade):
        raise MeasureError("the sweep covers less than a decade")
    level = 20 * math.log10(abs(gain[0]))
    droop = level - 20 * math.log10(abs(gain[decade[0]]))
    if abs(droop) > flat_db:
        raise MeasureError(f"the loop gain moves {droop:.2f} dB over the first decade: the sweep starts above its first pole")
    return float(level)


def two_pole(frequency, dc_gain, pole1, pole2):
    """T(f) = A0 / ((1 + jf/p1)(1 + jf/p2)), for tests and hand checks."""
    return [dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]


def two_pole_phase_margin(dc_gain, pole1, pole2):
    """Closed form of the two-pole loop's phase margin, by bisection on |T| = 1."""
    low, high = pole1, pole1 * dc_gain * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], dc_gain, pole1, pole2)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole([low], dc_gain, pole1, pole2)[0]))
