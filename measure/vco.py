"""Oscillator range, band overlap and gain from the vco bench sweep."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, crossings, read_table, report

TABLE = "vco_sweep.txt"
HIGH_TABLE = "vco_high.txt"
BANDS = 32
CAL = 32
CAL_TOLERANCE = 0.03
WINDOW_EDGE = 0.35
SPAN = 0.17
KVCO_POINTS = 3
LEVEL_TOLERANCE = 0.01
SETTLE = 2.0e-9
GUARD = 0.3e-9
SHORTEST_RUN = 3e-9
RIPPLE = 0.015
LEAST_STEPS = 50
GAIN_BAND_TARGET = 1.0e9


def supply(log_text=None):
    """Supply from SIGNOFF_VDD, else from the line that the deck echoes."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    found = re.search(r"vco bench supply\s+(\S+)\s+volt", log_text or "")
    if not found:
        raise MeasureError("no supply: SIGNOFF_VDD unset and no supply line in the deck output")
    return float(found[1])


def levels(vdd):
    """Control levels of each band: the two window ends and the gain points about vmid."""
    middle = vdd / 2
    gain = list(middle + np.linspace(-SPAN, SPAN, KVCO_POINTS))
    return [WINDOW_EDGE] + gain + [vdd - WINDOW_EDGE]


def runs(time, vctrl, code, targets):
    """Spans [start, stop) of samples with one band code and vctrl steady at one of the targets."""
    targets = np.asarray(targets)
    nearest = np.argmin(np.abs(vctrl[:, None] - targets[None, :]), axis=1)
    label = np.where(np.abs(vctrl - targets[nearest]) <= RIPPLE, nearest, -1)
    change = np.nonzero((np.diff(code) != 0) | (np.diff(label) != 0))[0] + 1
    bounds = np.concatenate(([0], change, [len(time)]))
    found = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if label[start] >= 0 and time[stop - 1] - time[start] >= SHORTEST_RUN:
            found.append((int(start), int(stop)))
    return found


def sweep(table, vdd):
    """Frequency of every steady run, as a list of (code, vctrl, frequency, steps a cycle).

    Rising and falling edges are pooled, so a slow band needs only 1.5 periods after settling.
    """
    for name in ("time", "v(out)", "v(vctrl)", "code"):
        if name not in table:
            raise MeasureError(f"sweep table has no column {name}")
    time, out, vctrl = table["time"], table["v(out)"], table["v(vctrl)"]
    code = np.rint(table["code"]).astype(int)
    if np.any(np.abs(table["code"] - code) > 0.01) or code.min() < 0 or code.max() >= CAL + BANDS:
        raise MeasureError("code column is not a band code with the cal bit above it")
    edges = {edge: crossings(time, out, vdd / 2, edge) for edge in ("rise", "fall")}
    points = []
    for start, stop in runs(time, vctrl, code, levels(vdd) + [vdd]):
        begin = time[start] + SETTLE
        end = time[stop - 1] - GUARD
        if end - begin <= 0:
            continue
        periods, duration, inside = 0, 0.0, 0
        for found in edges.values():
            found = found[(found >= begin) & (found <= end)]
            if len(found) >= 2:
                periods += len(found) - 1
                duration += found[-1] - found[0]
                inside += np.count_nonzero((time >= found[0]) & (time <= found[-1]))
        if periods < 1:
            raise MeasureError(f"band {code[start]} at {vctrl[start]:.3f} V: {periods} periods after settling")
        value = periods / duration
        steps = inside / periods
        steady = vctrl[start:stop][time[start:stop] >= begin]
        points.append((int(code[start]), float(np.mean(steady)), value, steps))
    return points


def curves(points, vdd):
    """Per band, the frequencies at the expected control levels; band 0 at vdd; band 0 with cal high."""
    expected = levels(vdd)
    table = {}
    high, calibrated = [], []
    for code, level, value, _ in points:
        if code == CAL:
            calibrated.append(value)
        elif code == 0 and abs(level - vdd) <= LEVEL_TOLERANCE:
            high.append(value)
        elif code < BANDS:
            table.setdefault(code, []).append((level, value))
    bands = {}
    for code in range(BANDS):
        found = table.get(code, [])
        row = []
        for target in expected:
            near = [(level, value) for level, value in found if abs(level - target) <= LEVEL_TOLERANCE]
            if len(near) != 1:
                raise MeasureError(f"band {code}: {len(near)} runs at {target:.3f} V")
            row.append(near[0])
        bands[code] = np.array(row)
    if len(high) != 1:
        raise MeasureError(f"{len(high)} runs of band 0 with vctrl at vdd")
    if len(calibrated) != 1:
        raise MeasureError(f"{len(calibrated)} runs of band 0 with cal high")
    return bands, high[0], calibrated[0]


def check_cal(bands, calibrated):
    """With cal high the ring must run as with vctrl at vmid, whatever vctrl is."""
    middle = bands[0][KVCO_POINTS // 2 + 1, 1]
    if abs(calibrated / middle - 1) > CAL_TOLERANCE:
        raise MeasureError(f"cal high gives {calibrated / 1e9:.4f} GHz, band 0 at vmid {middle / 1e9:.4f} GHz")


def gain(row):
    """Fitted Kvco/f over the points about vmid, and the largest deviation of d ln f / d vctrl from it.

    The local gain is the slope of the parabola through the points, taken at every point, so a
    curvature shows at the ends of the span rather than averaged over each half.
    """
    level, value = row[1:-1, 0], np.log(row[1:-1, 1])
    slope = np.polyfit(level, value, 1)[0]
    if slope <= 0:
        raise MeasureError(f"frequency falls with vctrl (fitted slope {slope:.3g} per volt)")
    local = np.polyval(np.polyder(np.polyfit(level, value, 2)), level)
    return slope, float(np.max(np.abs(local - slope)) / slope * 100)


def figures(bands, high):
    """The bench's figures from the band curves."""
    low = np.array([bands[code][0, 1] for code in range(BANDS)])
    top = np.array([bands[code][-1, 1] for code in range(BANDS)])
    middle = np.array([bands[code][KVCO_POINTS // 2 + 1, 1] for code in range(BANDS)])
    if np.any(top <= low):
        raise MeasureError("a band's frequency does not rise across the window")
    span = top - low
    overlap = []
    for code in range(BANDS - 1):
        shared = min(top[code], top[code + 1]) - max(low[code], low[code + 1])
        overlap.append(shared / min(span[code], span[code + 1]) * 100)
    step = np.abs(np.diff(middle)) / np.minimum(middle[:-1], middle[1:]) * 100
    slopes, spreads = zip(*(gain(bands[code]) for code in range(BANDS)))
    nearest = int(np.argmin(np.abs(middle - GAIN_BAND_TARGET)))
    return {
        "fmin_ghz": float(low.min()) / 1e9,
        "fmax_ghz": float(top.max()) / 1e9,
        "overlap_pct": float(min(overlap)),
        "max_step_pct": float(step.max()),
        "kvco_spread_pct": float(max(spreads)),
        "kvco_per_v": float(slopes[nearest]),
        "fhigh_ghz": high / 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    log = folder / "run.log"
    vdd = supply(log.read_text() if log.is_file() else None)
    points = sweep(read_table(folder / TABLE), vdd) + sweep(read_table(folder / HIGH_TABLE), vdd)
    fewest = min(steps for *_, steps in points)
    if fewest < LEAST_STEPS:
        raise MeasureError(f"{fewest:.0f} time steps a cycle in one run, fewer than {LEAST_STEPS}")
    print(f"vco sweep: {len(points)} runs, at least {fewest:.0f} time steps a cycle", flush=True)
    bands, high, calibrated = curves(points, vdd)
    check_cal(bands, calibrated)
    for name, value in figures(bands, high).items():
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
