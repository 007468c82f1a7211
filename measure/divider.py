"""Divider bench: every ratio from 10 to 20 at 1.1 GHz, or at the ring's highest frequency (argument fhigh).

The argument codes writes the ratios deck's include for 1.1 GHz, which a run by hand uses.
"""

import sys
from pathlib import Path

import numpy as np

from measure import deck, waves

TEST_GHZ = 1.1
LEAST_PERIODS = 2
# A code that settles this many input periods before a reload is taken whole by it, since the mc
# flop samples s one count (at most three input periods) before the reload, the counter bits take p
# at the reload, and the 1 kohm pin drivers settle in under a tenth of an input period.
SETTLE_PERIODS = 4
SLACK_PERIODS = 2
WARMUP_NS = 5.0
EDGE_PS = 50.0
# the ring starts within 9 ns at every corner of the oscillator bench
RING_RUN_NS = 25.0
RING_SETTLE_NS = 15.0

# (ratio, p, s, intermediate p code held before the final one)
SEQUENCE = [
    (10, 5, 0, None),
    (11, 5, 1, None),
    (12, 6, 0, None),
    (13, 6, 1, None),
    (14, 7, 0, None),
    (16, 8, 0, 0),
    (17, 8, 1, None),
    (15, 7, 1, 15),
    (18, 9, 0, None),
    (19, 9, 1, None),
    (20, 10, 0, None),
]


def schedule(period, sequence=SEQUENCE, warmup=WARMUP_NS * 1e-9):
    """Change times of p and s, and the window in which each ratio is judged.

    Each ratio is held for the settling allowance, one output period of the longer of the two
    ratios and one input period more (the period in progress may mix the codes), the counted periods
    and slack. An intermediate code is held for N + 4 periods of the old ratio, so that a reload
    surely loads it.
    """
    changes, windows = [], []
    time = 0.0
    previous = None
    for index, (ratio, p, s, via) in enumerate(sequence):
        if via is not None and previous is not None:
            changes.append((time, via, previous[1]))
            time += (previous[0] + 4) * period
        start = time
        changes.append((time, p, s))
        longest = max(ratio, previous[0] if previous else ratio)
        hold = (SETTLE_PERIODS + longest + 1 + LEAST_PERIODS * ratio + SLACK_PERIODS) * period + (warmup if index == 0 else 0.0)
        # an offset of a fraction of a period keeps the change at varying clock phases
        time += hold + (0.37 + 0.11 * index) * period
        stop = time
        windows.append((ratio, start + (warmup if index == 0 else 0.0), stop))
        previous = (ratio, s)
    return changes, windows, time


def pwl_sources(changes, edge=EDGE_PS * 1e-12):
    """PWL lines for p3..p0 and s, each through 1 kohm as from a logic output."""
    lines = []
    names = ["p3", "p2", "p1", "p0", "s"]
    for bit, name in enumerate(names):
        points = []
        level = None
        for time, p, s in changes:
            value = (s if name == "s" else (p >> (3 - bit)) & 1)
            drive = "{vdd}" if value else "0"
            if level is None:
                points.append((0.0, drive))
            elif drive != level:
                points.append((time, level))
                points.append((time + edge, drive))
            level = drive
        text = " ".join(f"{t:.6e} {v}" for t, v in points)
        lines.append(f"v{name} {name}_src 0 pwl({text})")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def codes(frequency):
    """The include of the ratios deck for one input frequency: its frequency, stop time and code sources."""
    changes, _, stop = schedule(1.0 / frequency)
    return "\n".join([
        f"* ratios 10 to 20 in turn at {frequency / 1e9:.6g} ghz, written by measure.divider",
        f".param freq={frequency:.6e} stop={stop:.6e}",
        *pwl_sources(changes),
    ]) + "\n"


def period_counts(clock_edges, output_edges, start, stop, settle=SETTLE_PERIODS):
    """Input edges counted in each output period that begins settle input periods or more after start."""
    clock_edges, output_edges = np.asarray(clock_edges), np.asarray(output_edges)
    if len(clock_edges) < 2:
        raise waves.MeasureError("no input clock edges")
    inside = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(inside) < 2:
        raise waves.MeasureError(f"no input clock edges between {start:.3e} and {stop:.3e} s")
    period = np.median(np.diff(inside))
    first = start + settle * period
    edges = output_edges[(output_edges >= first) & (output_edges <= stop)]
    return [int(np.sum((clock_edges > a) & (clock_edges <= b))) for a, b in zip(edges[:-1], edges[1:])]


def ratio_ok(counts, ratio, least=LEAST_PERIODS):
    return len(counts) >= least and all(count == ratio for count in counts)


def columns(table, *names):
    for name in names:
        if name not in table:
            raise waves.MeasureError(f"table has no {name}")
    return [table[name] for name in names]


def judge(table, windows, vdd):
    """Number of ratios that divide correctly, and the counts of each for the log."""
    columns(table, "time", "v(clk)", "v(div)")
    clock = waves.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
    output = waves.crossings(table["time"], table["v(div)"], vdd / 2, "rise")
    passed, log = 0, []
    for ratio, start, stop in windows:
        counts = period_counts(clock, output, start, stop)
        good = ratio_ok(counts, ratio)
        passed += good
        log.append((ratio, good, counts))
    return passed, log


def mc_delay(table, vdd):
    """Longest time from a prescaler output edge to the modulus control settling after it."""
    time, prescaled, control = columns(table, "time", "v(xdut.q)", "v(xdut.mc)")
    edges = waves.crossings(time, prescaled, vdd / 2, "rise")
    changes = np.sort(np.concatenate([waves.crossings(time, control, vdd / 2, edge) for edge in ("rise", "fall")]))
    changes = changes[changes > edges[0]] if len(edges) else changes[:0]
    if len(changes) < 2:
        raise waves.MeasureError(f"{len(changes)} mc edges after the first prescaler edge, at least 2 needed")
    before = edges[np.searchsorted(edges, changes) - 1]
    return float(np.max(changes - before))


RING_DECK = "benches/divider_ring.sp"
RATIO_DECK = "benches/divider.sp"
CODES = "benches/divider_codes.spice"


def highest_frequency(setup, folder):
    if ".subckt bias " not in Path(setup["netlist"]).read_text().lower():
        raise waves.MeasureError("the cells of this bench hold no bias")
    deck.run(setup, RING_DECK, "divider_ring.sp", {"stop": f"{RING_RUN_NS * 1e-9:.4e}"})
    table = waves.read_table(folder / "divider_ring.txt")
    return waves.frequency(table["time"], table["v(clk)"], setup["vdd"] / 2, start=RING_SETTLE_NS * 1e-9, least=10)


def run_ratios(setup, folder, name, frequency):
    _, windows, _ = schedule(1.0 / frequency)
    (folder / f"{name}_codes.spice").write_text(codes(frequency))
    deck.run(setup, RATIO_DECK, f"{name}.sp", files={CODES: folder / f"{name}_codes.spice"}, minutes=60)
    (folder / "divider.txt").replace(folder / f"{name}.txt")
    table = waves.read_table(folder / f"{name}.txt")
    passed, log = judge(table, windows, setup["vdd"])
    for ratio, good, counts in log:
        print(f"{name} ratio {ratio}: {'pass' if good else 'FAIL'}, counts {' '.join(map(str, counts))}", file=sys.stderr)
    return passed, mc_delay(table, setup["vdd"])


def main(arguments):
    if arguments == ["codes"]:
        Path(CODES).write_text(codes(TEST_GHZ * 1e9))
        return
    if arguments not in ([], ["fhigh"]):
        raise waves.MeasureError("usage: python3 -m measure.divider [fhigh | codes]")
    setup = deck.corner()
    folder = Path(setup["dir"]).resolve()

    if arguments:
        frequency = highest_frequency(setup, folder)
        passed, delay = run_ratios(setup, folder, "ratios_fhigh", frequency)
        waves.report("ratios_ok_fhigh", passed)
        waves.report("fhigh_ghz", frequency / 1e9)
    else:
        frequency = TEST_GHZ * 1e9
        passed, delay = run_ratios(setup, folder, "ratios_test", frequency)
        waves.report("ratios_ok", passed)
    waves.report("mc_delay_ps", delay * 1e12)
    waves.report("period_ps", 1e12 / frequency)
    waves.report("cpu_s", waves.cpu_seconds())


if __name__ == "__main__":
    waves.run_bench(lambda: main(sys.argv[1:]), "divider bench")
