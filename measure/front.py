"""Highest input frequency at which the divider front end divides exactly by 2 and by 3."""

import sys
from pathlib import Path

import numpy as np

from measure import deck, waves

DECK = "benches/front.sp"
FIRST_GHZ = 1.1
STEP_GHZ = 0.25
STEPS = 8
FLOOR_GHZ = 0.5
BISECTIONS = 4
SETTLE_NS = 30.0
TOLERANCE = 0.25
PRESCALER_PERIODS = 10
STAGE_PERIODS = 4
MODES = (2, 3)


def periods(edges, start, frequency):
    """Every period between rising edges after start, in input periods."""
    edges = np.asarray(edges, float)
    return list(np.diff(edges[edges >= start]) * frequency)


def period_error(values, ratio, least):
    """Largest distance of a period from ratio input periods.

    Fewer than least periods count as a whole output period of error, so a stopped output
    never reads as a small one.
    """
    error = max((abs(value - ratio) for value in values), default=0.0)
    return max(error, ratio) if len(values) < least else error


def exact(values, ratio, least, tolerance=TOLERANCE):
    """True when there are at least least periods and each one is ratio input periods."""
    values = list(values)
    return len(values) >= least and all(abs(value - ratio) < tolerance for value in values)


def judge_edges(edges, frequency, start=SETTLE_NS * 1e-9):
    """The deck's figures from the rising edges of q2, c02, q3 and c03 (times in s)."""
    figures = {}
    worst, modes = 0.0, 0
    for ratio in MODES:
        for name in (f"q{ratio}", f"c0{ratio}"):
            if name not in edges:
                raise waves.MeasureError(f"no edges of {name}")
        prescaled = periods(edges[f"q{ratio}"], start, frequency)
        stage = periods(edges[f"c0{ratio}"], start, frequency)
        divides = exact(prescaled, ratio, PRESCALER_PERIODS)
        toggles = exact(stage, 2 * ratio, STAGE_PERIODS)
        worst = max(worst, period_error(prescaled, ratio, PRESCALER_PERIODS))
        figures[f"div{ratio}_ok"] = int(divides)
        figures[f"c0_half_div{ratio}_ok"] = int(toggles)
        modes += int(divides and toggles)
    figures["modes_ok"] = modes
    figures["worst_period_error"] = worst
    return figures


def judge(table, frequency, vdd):
    for name in ("time", *(f"v({node}{ratio})" for ratio in MODES for node in ("q", "c0"))):
        if name not in table:
            raise waves.MeasureError(f"table has no {name}")
    edges = {f"{node}{ratio}": waves.crossings(table["time"], table[f"v({node}{ratio})"], vdd / 2, "rise")
             for ratio in MODES for node in ("q", "c0")}
    if table["time"][-1] < SETTLE_NS * 1e-9:
        raise waves.MeasureError(f"the run ends at {table['time'][-1]:.3e} s, before the edges are judged")
    return judge_edges(edges, frequency)


def sweep(divides, first=FIRST_GHZ, step=STEP_GHZ, steps=STEPS, floor=FLOOR_GHZ, bisections=BISECTIONS):
    """Highest frequency found to divide and the lowest above it found to fail, in GHz.

    divides(ghz) is true when both modes divide exactly. When first fails, the bisection runs
    down towards floor, so the figure stays below first. failed is None when the scan reached its
    top without a failure.
    """
    if divides(first):
        passed, failed = first, None
        for index in range(1, steps + 1):
            frequency = first + index * step
            if not divides(frequency):
                failed = frequency
                break
            passed = frequency
        if failed is None:
            return passed, None
    else:
        if not divides(floor):
            raise waves.MeasureError(f"neither {first:g} GHz nor {floor:g} GHz divides in both modes")
        passed, failed = floor, first
    for _ in range(bisections):
        middle = 0.5 * (passed + failed)
        if divides(middle):
            passed = middle
        else:
            failed = middle
    return passed, failed


def run_at(setup, ghz):
    """Run the deck at one input frequency and judge it."""
    folder = Path(setup["dir"])
    name = f"front_{round(ghz * 1e6)}khz"
    deck.run(setup, DECK, f"{name}.sp", {"fin": f"{ghz * 1e9:.6e}"})
    written = folder / "front.txt"
    if not written.is_file():
        raise waves.MeasureError(f"{name}.sp wrote no table")
    written.replace(folder / f"{name}.txt")
    figures = judge(waves.read_table(folder / f"{name}.txt"), ghz * 1e9, setup["vdd"])
    print(f"{ghz:.4f} GHz: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()), file=sys.stderr, flush=True)
    return figures


def main():
    setup = deck.corner()
    passed, failed = sweep(lambda ghz: run_at(setup, ghz)["modes_ok"] == len(MODES))
    if passed < FIRST_GHZ:
        print(f"{FIRST_GHZ:g} GHz fails, so fmax_ghz is the highest passing input found below it", file=sys.stderr)
    if failed is None:
        print(f"no failure up to {passed:g} GHz, so fmax_ghz is a lower bound", file=sys.stderr)
    waves.report("fmax_ghz", passed)
    if failed is not None:
        waves.report("failed_ghz", failed)
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "front bench")
