"""Duty-cycle monitor bench: the reading that the logic's search would reach at points of frequency and duty cycle.

The argument codes writes the deck's include for the first point, which a run by hand uses.
"""

import sys
from pathlib import Path

import numpy as np

from measure import deck, waves

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 1e-9
CODE_DELAY = 0.2e-9
EDGE = 50e-12
SETTLE_CYCLES = 32
WINDOW = 17
BITS = 6
FIRST_TRIAL = 32
OFF_CYCLES = 2
# a decision is read only at a clean logic level
LEVEL_MARGIN = 0.2

# (clock frequency, duty cycle set by the source); the first one is the deck's default
# Both ends of the duty range are run at 1.0 GHz, where a skew in the clock path costs the most.
# A fifth point would take the bench past 300 CPU seconds a corner.
POINTS = [(1.0e9, 0.40), (1.0e9, 0.60), (0.75e9, 0.55), (0.5e9, 0.45)]
POWER_HZ = 1.0e9
# a mismatch sample runs one point, where the clock path's skews weigh most
MISMATCH_POINTS = [(1.0e9, 0.40)]

DECK = "benches/dutymon.sp"
CODES = "benches/dutymon_codes.spice"


# schedule

def edge(cycle):
    """Rising edge of the reference source at the start of a cycle."""
    return FIRST_EDGE + cycle * REFERENCE_PERIOD


def conversion_start(index):
    return index * (SETTLE_CYCLES + WINDOW)


def window(centre):
    """The 17 codes centred on centre."""
    low = int(centre) - WINDOW // 2
    if low < 0 or low + WINDOW > 2 ** BITS:
        raise waves.MeasureError(f"a window around code {centre} leaves the codes 0 to {2 ** BITS - 1}")
    return list(range(low, low + WINDOW))


def ideal_codes(duty):
    """Window centres: the codes nearest the filtered voltage with pol high and with pol low."""
    if not 0.0 < duty < 1.0:
        raise waves.MeasureError(f"duty cycle {duty} is outside 0 to 1")
    return int(round(2 ** BITS * duty)), int(round(2 ** BITS * (1.0 - duty)))


def schedule(duty):
    """Changes of pol, the code and en as (cycle, pol, code, en), and each decision as (polarity, code, cycle read).

    pol rises at cycle 0 with the first code of the high window, which is held for the 32 settling
    cycles; the code then steps once a cycle. The low conversion follows in the same way, and en
    falls after its last decision.
    """
    changes, decisions = [], []
    for index, (polarity, centre) in enumerate(zip((1, 0), ideal_codes(duty))):
        start = conversion_start(index)
        codes = window(centre)
        changes.append((start, polarity, codes[0], 1))
        for step, code in enumerate(codes):
            cycle = start + SETTLE_CYCLES + step
            if step:
                changes.append((cycle, polarity, code, 1))
            decisions.append((polarity, code, cycle + 1))
    end = conversion_start(2)
    changes.append((end, 0, changes[-1][2], 0))
    return changes, decisions


def stop_time():
    return edge(conversion_start(2) + OFF_CYCLES) + 0.5e-9


def pwl(levels, name):
    """A pwl source and its 1 kohm driver resistance for one pin, from (cycle, level) pairs."""
    points = [(0.0, levels[0][1])]
    for cycle, level in levels:
        if level != points[-1][1]:
            time = edge(cycle) + CODE_DELAY
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {name} 1k"]


def codes(frequency, duty):
    changes, _ = schedule(duty)
    # pol is low before the first change, so the high conversion starts with a pol edge
    pins = {"pol": [(-1, 0)] + [(cycle, pol) for cycle, pol, _, _ in changes], "en": [(-1, 1)] + [(cycle, en) for cycle, _, _, en in changes]}
    for bit in reversed(range(BITS)):
        pins[f"code{bit}"] = [(-1, (changes[0][2] >> bit) & 1)] + [(cycle, (code >> bit) & 1) for cycle, _, code, _ in changes]
    lines = [f"* {frequency / 1e9:g} ghz and {100 * duty:g} %, written by measure.dutymon",
             f".param freq={frequency:.6e} duty={duty:.6g} stop={stop_time():.6e}"]
    for name, levels in pins.items():
        lines += pwl(levels, name)
    return "\n".join(lines) + "\n"


# search

def search(decisions, codes):
    """The code that the logic's 6-bit search reaches, and the codes that it visits.

    decisions[i] is cmp read at codes[i], a window of consecutive codes. Below the window cmp is taken
    as high and above it as low, which needs the window's first decision high and its last low.
    """
    if len(decisions) != WINDOW or len(codes) != WINDOW or list(codes) != list(range(codes[0], codes[0] + WINDOW)):
        raise waves.MeasureError(f"the decisions do not cover one window of {WINDOW} consecutive codes")
    if any(decision not in (0, 1) for decision in decisions):
        raise waves.MeasureError("a decision is not 0 or 1")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise waves.MeasureError(f"the reading is outside the window {codes[0]} to {codes[-1]}: cmp reads {decisions[0]} at the first code and {decisions[-1]} at the last")
    table = dict(zip(codes, decisions))
    code, mask, visited = FIRST_TRIAL, FIRST_TRIAL, []
    while mask:
        visited.append(code)
        decision = table.get(code, 1 if code < codes[0] else 0)
        kept = code if decision else code & ~mask
        mask >>= 1
        code = kept | mask
    if not codes[0] <= kept <= codes[-1]:
        raise waves.MeasureError(f"the search ends at code {kept}, outside the window {codes[0]} to {codes[-1]}")
    return kept, visited


def reading_pct(high_code, low_code):
    """The logic's reading, 64 + kH - kL in units of 1/128, as a duty cycle in percent."""
    return 100.0 * (2 ** BITS + high_code - low_code) / 2 ** (BITS + 1)


def worst(errors):
    """The error of largest size, with its sign."""
    errors = list(errors)
    if not errors:
        raise waves.MeasureError("no point was measured")
    return max(errors, key=abs)


# waveforms

def columns(table, *names):
    for name in names:
        if name not in table:
            raise waves.MeasureError(f"table has no {name}")
    return [np.asarray(table[name], float) for name in names]


def duty_cycle(time, clock, level, start, stop):
    """Share of the whole periods between start and stop that clock spends above level."""
    rising = waves.crossings(time, clock, level, "rise")
    falling = waves.crossings(time, clock, level, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 3:
        raise waves.MeasureError(f"{len(rising)} rising clock edges between {start:.3e} and {stop:.3e} s, at least 3 needed")
    high = 0.0
    for first, last in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < last)]
        if len(inside) != 1:
            raise waves.MeasureError(f"{len(inside)} falling clock edges in the period at {first:.4e} s")
        high += inside[0] - first
    return high / (rising[-1] - rising[0])


def logic_level(time, value, at, vdd):
    """0 or 1 for value at time at; a level between the margins raises."""
    level = float(np.interp(at, time, value)) / vdd
    if level <= LEVEL_MARGIN:
        return 0
    if level >= 1.0 - LEVEL_MARGIN:
        return 1
    raise waves.MeasureError(f"cmp is at {level * vdd:.3f} V at {at:.4e} s, not a logic level")


def mean_power(time, current, clock, vdd, start, stop):
    """Supply power over the whole clock periods between start and stop."""
    rising = waves.crossings(time, clock, vdd / 2, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 2:
        raise waves.MeasureError(f"no whole clock period between {start:.3e} and {stop:.3e} s")
    inside = (time > rising[0]) & (time < rising[-1])
    grid = np.concatenate(([rising[0]], time[inside], [rising[-1]]))
    # ngspice gives a source's current flowing in at its positive node
    return -vdd * np.trapezoid(np.interp(grid, time, current), grid) / (rising[-1] - rising[0])


def filter_reading_pct(time, level, decisions, vdd):
    """The reading that the filter's mean level at the decisions gives, before the comparator and the codes.

    The filter follows the inverse of the asked polarity, so its level is (1 - duty) vdd with pol high
    and duty vdd with pol low.
    """
    levels = {polarity: np.mean([np.interp(edge(cycle) - REFERENCE_PERIOD / 2, time, level) for pol, _, cycle in decisions if pol == polarity]) for polarity in (1, 0)}
    return 100.0 * (1.0 - levels[1] / vdd + levels[0] / vdd) / 2


def judge(table, duty, vdd):
    """Codes, reading and duty cycle measured on clk for one point's table, and its powers."""
    time, clock, compare, current, level = columns(table, "time", "v(clk)", "v(cmp)", "i(vdd)", "v(xdut.filter)")
    if time[-1] < stop_time() - 1e-9:
        raise waves.MeasureError(f"the run ends at {time[-1]:.4e} s, before {stop_time():.4e} s")
    _, decisions = schedule(duty)
    found = {}
    for polarity in (1, 0):
        reads = [(code, logic_level(time, compare, edge(cycle), vdd)) for pol, code, cycle in decisions if pol == polarity]
        found[polarity] = search([bit for _, bit in reads], [code for code, _ in reads]) + ("".join(str(bit) for _, bit in reads),)
    measured = duty_cycle(time, clock, vdd / 2, edge(0), edge(decisions[-1][2]))
    low_window = conversion_start(1) + SETTLE_CYCLES
    return {
        "high": found[1], "low": found[0], "measured_pct": 100.0 * measured,
        "reading_pct": reading_pct(found[1][0], found[0][0]),
        "filter_pct": filter_reading_pct(time, level, decisions, vdd),
        "power_w": mean_power(time, current, clock, vdd, edge(low_window), edge(low_window + WINDOW)),
        "off_power_w": mean_power(time, current, clock, vdd, edge(conversion_start(2) + 1), edge(conversion_start(2) + OFF_CYCLES)),
    }


# runs

def run_point(setup, frequency, duty):
    folder = Path(setup["dir"]).resolve()
    name = f"point_{frequency / 1e9:g}ghz_{100 * duty:g}".replace(".", "p")
    (folder / f"{name}_codes.spice").write_text(codes(frequency, duty))
    start = waves.cpu_seconds()
    deck.run(setup, DECK, f"{name}.sp", files={CODES: folder / f"{name}_codes.spice"})
    (folder / "dutymon.txt").replace(folder / f"{name}.txt")
    result = judge(waves.read_table(folder / f"{name}.txt"), duty, setup["vdd"])
    result["cpu_s"] = waves.cpu_seconds() - start
    return result


def measure(setup, points=POINTS):
    results = []
    for frequency, duty in points:
        result = run_point(setup, frequency, duty)
        error = result["reading_pct"] - result["measured_pct"]
        print(f"{frequency / 1e9:g} GHz, {100 * duty:g} % set: {result['measured_pct']:.3f} % on clk, reading {result['reading_pct']:.3f} %, "
              f"error {error:+.3f} points, filter {result['filter_pct'] - result['measured_pct']:+.3f}; kH {result['high'][0]} from {result['high'][2]}, kL {result['low'][0]} from {result['low'][2]}; "
              f"{1e6 * result['power_w']:.2f} uW, off {1e6 * result['off_power_w']:.4f} uW, {result['cpu_s']:.0f} CPU s", file=sys.stderr, flush=True)
        results.append((frequency, error, result))
    power = [result["power_w"] for frequency, _, result in results if frequency == POWER_HZ]
    if not power:
        raise waves.MeasureError(f"no point at {POWER_HZ / 1e9:g} GHz for the power")
    return {
        "duty_error_pct": abs(worst(error for _, error, _ in results)),
        "power_uw": 1e6 * max(power),
        "off_power_uw": 1e6 * max(result["off_power_w"] for _, _, result in results),
        "cpu_s": sum(result["cpu_s"] for _, _, result in results),
    }


def main(arguments):
    if arguments == ["codes"]:
        Path(CODES).write_text(codes(*POINTS[0]))
        return 0
    if arguments not in ([], ["mismatch"]):
        raise waves.MeasureError("usage: python3 -m measure.dutymon [codes | mismatch]")
    figures = measure(deck.corner(), MISMATCH_POINTS if arguments else POINTS)
    for name in ("duty_error_pct", "power_uw", "off_power_uw", "cpu_s"):
        waves.report(name, figures[name])
    return 0


if __name__ == "__main__":
    waves.run_bench(lambda: main(sys.argv[1:]), "dutymon")
