"""Oscillator range, band overlap and gain from the vco bench sweep."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, crossings, read_table, report

TABLE = "vco_sweep.txt"
BANDS = 32
WINDOW_EDGE = 0.35
SPAN = 0.17
KVCO_POINTS = 5
LEVEL_TOLERANCE = 0.01
SETTLE = 4.5e-9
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

    Rising and falling edges are pooled, so a slow band needs only two periods after settling.
    """
    for name in ("time", "v(out)", "v(vctrl)", "code"):
        if name not in table:
            raise MeasureError(f"sweep table has no column {name}")
    time, out, vctrl = table["time"], table["v(out)"], table["v(vctrl)"]
    code = np.rint(table["code"]).astype(int)
    if np.any(np.abs(table["code"] - code) > 0.01) or code.min() < 0 or code.max() >= BANDS:
        raise MeasureError("band code column is not a code from 0 to 31")
    edges = {edge: crossings(time, out, vdd / 2, edge) for edge in ("rise", "fall")}
    points = []
    for start, stop in runs(time, vctrl, code, levels(vdd) + [vdd]):
        begin = time[start] + SETTLE
        end = time[stop - 1]
        if end - begin <= 0:
            continue
        periods, duration, inside = 0, 0.0, 0
        for found in edges.values():
            found = found[(found >= begin) & (found <= end)]
            if len(found) >= 2:
                periods += len(found) - 1
                duration += found[-1] - found[0]
                inside += np.count_nonzero((time >= found[0]) & (time <= found[-1]))
        if periods < 2:
            raise MeasureError(f"band {code[start]} at {vctrl[start]:.3f} V: {periods} periods after settling")
        value = periods / duration
        steps = inside / periods
        steady = vctrl[start:stop][time[start:stop] >= begin]
        points.append((int(code[start]), float(np.mean(steady)), value, steps))
    return points


def curves(points, vdd):
    """Per band, the frequencies at the expected control levels; also band 0 at vdd."""
    expected = levels(vdd)
    table = {}
    high = None
    for code, level, value, _ in points:
        if code == 0 and abs(level - vdd) <= LEVEL_TOLERANCE:
            high = value
            continue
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
    if high is None:
        raise MeasureError("no run of band 0 with vctrl at vdd")
    return bands, high


def gain(row):
    """Fitted Kvco/f and the largest local deviation from it, over the points about vmid."""
    level, value = row[1:-1, 0], np.log(row[1:-1, 1])
    slope = np.polyfit(level, value, 1)[0]
    local = np.diff(value) / np.diff(level)
    if slope <= 0:
        raise MeasureError(f"frequency falls with vctrl (fitted slope {slope:.3g} per volt)")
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
    points = sweep(read_table(folder / TABLE), vdd)
    fewest = min(steps for *_, steps in points)
    if fewest < LEAST_STEPS:
        raise MeasureError(f"{fewest:.0f} time steps a cycle in one run, fewer than {LEAST_STEPS}")
    print(f"vco sweep: {len(points)} runs, at least {fewest:.0f} time steps a cycle", flush=True)
    bands, high = curves(points, vdd)
    for name, value in figures(bands, high).items():
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
