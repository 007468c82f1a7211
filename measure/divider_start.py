"""Divider start-up bench: input periods from the end of the supply ramp to the first right output period.

A divider that never settles, or stops again, gets the whole run after the ramp as its figure. The run
must hold ROOM_PERIODS input periods ahead of the judged output periods, so that figure always lies
above the row's limit.
"""

import sys
from pathlib import Path

import numpy as np

from measure import deck, waves

DECK = "benches/divider_start.sp"
TABLE = "divider_start.txt"
RATIOS = (10, 20)
LEAST_PERIODS = 2
ROOM_PERIODS = 30
FLAT = 0.999


def ramp_end(time, supply, vdd):
    """First time the supply is within 0.1% of its final value, which must be the corner's vdd."""
    if abs(supply[-1] - vdd) > 0.01 * vdd:
        raise waves.MeasureError(f"the supply ends at {supply[-1]:.4g} V, not at the corner's {vdd:.4g} V")
    if supply[0] > 0.05 * vdd:
        raise waves.MeasureError(f"the supply starts at {supply[0]:.4g} V, not from zero")
    return float(time[np.argmax(supply >= FLAT * supply[-1])])


def signed_periods(clock_edges, start, stop):
    """Input edges after start up to stop, negative when stop comes first."""
    if stop >= start:
        return int(np.sum((clock_edges > start) & (clock_edges <= stop)))
    return -int(np.sum((clock_edges > stop) & (clock_edges <= start)))


def start_periods(clock_edges, output_edges, ratio, start, least=LEAST_PERIODS, room=ROOM_PERIODS):
    """Input periods from start to the output edge that begins the right periods lasting to the end.

    Returns the figure and whether the divider settled. A divider that has not settled, or whose
    output stops for more than one period at the end, gets every input period after start.
    """
    clock_edges, output_edges = np.asarray(clock_edges, float), np.asarray(output_edges, float)
    after = int(np.sum(clock_edges > start))
    needed = room + least * ratio + 1
    if after < needed:
        raise waves.MeasureError(f"{after} input periods after the ramp, fewer than the {needed} that ratio {ratio} needs")
    counts = [signed_periods(clock_edges, a, b) for a, b in zip(output_edges[:-1], output_edges[1:])]
    tail = int(np.sum(clock_edges > output_edges[-1])) if len(output_edges) else after
    if tail > ratio:
        return after, False
    first = len(counts)
    while first > 0 and counts[first - 1] == ratio:
        first -= 1
    if len(counts) - first < least:
        return after, False
    return signed_periods(clock_edges, start, output_edges[first]), True


def judge(table, vdd, ratios=RATIOS):
    """Start figure of each ratio as (ratio, periods, settled)."""
    for name in ["time", "v(vdd)"] + [f"v({kind}{ratio})" for ratio in ratios for kind in ("clk", "div")]:
        if name not in table:
            raise waves.MeasureError(f"table has no {name}")
    time = table["time"]
    end = ramp_end(time, table["v(vdd)"], vdd)
    found = []
    for ratio in ratios:
        clock = waves.crossings(time, table[f"v(clk{ratio})"], vdd / 2, "rise")
        output = waves.crossings(time, table[f"v(div{ratio})"], vdd / 2, "rise")
        periods, settled = start_periods(clock, output, ratio, end)
        found.append((ratio, periods, settled))
    return found


def worst(found):
    """The largest start figure of the ratios."""
    if not found:
        raise waves.MeasureError("no ratio was judged")
    return max(periods for _, periods, _ in found)


def main():
    setup = deck.corner()
    folder = Path(setup["dir"])
    start = waves.cpu_seconds()
    deck.run(setup, DECK, "divider_start.sp")
    found = judge(waves.read_table(folder / TABLE), setup["vdd"])
    for ratio, periods, settled in found:
        print(f"ratio {ratio}: {'settled' if settled else 'NOT SETTLED'}, {periods} input periods after the ramp",
              file=sys.stderr)
        waves.report(f"start_periods_{ratio}", periods)
    waves.report("start_periods", worst(found))
    waves.report("cpu_s", waves.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "divider start-up bench")
