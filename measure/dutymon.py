"""Duty-cycle monitor bench: the reading that the logic's search would reach at points of frequency and duty cycle.

The argument codes writes the deck's include for the first point, which a run by hand uses.
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import deck, waves

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 1e-9
CODE_DELAY = 0.2e-9
EDGE = 50e-12
WINDOW = 17
BITS = 6
FIRST_TRIAL = 32
OFF_CYCLES = 2
# a decision is read only at a clean logic level
LEVEL_MARGIN = 0.2

# The filter starts at the level that the set duty cycle gives, within START_CODES of its own, and
# settles with a time constant of at most FILTER_TAU (95 ns measured at the slow corner, 77 to 85 ns
# at typ). The wait before the first code leaves SETTLED_CODES of that distance, about what 32 cycles
# from the operating point left. Once settled, the filter moves by less than 0.08 of a code across a
# window as the comparator's kick follows the codes, and judge refuses a drift of DRIFT_CODES.
FILTER_TAU = 100e-9
START_CODES = 3.0
SETTLED_CODES = 0.05
SETTLE_CYCLES = math.ceil(FILTER_TAU * math.log(START_CODES / SETTLED_CODES) / REFERENCE_PERIOD)
DRIFT_CODES = 0.25

# (clock frequency, duty cycle set by the source); the first one is the deck's default
# Both ends of the duty range are run at 1.0 GHz, where a skew in the clock path costs the most.
POINTS = [(1.0e9, 0.40), (1.0e9, 0.60), (0.75e9, 0.55), (0.5e9, 0.45)]
POWER_HZ = 1.0e9
# a mismatch sample runs one point, where the clock path's skews weigh most
MISMATCH_POINTS = [(1.0e9, 0.40)]
# the high conversion and the low one, with en low after it for the off power
POLARITIES = (1, 0)
RETRY_STEPS = 21

DECK = "benches/dutymon.sp"
CODES = "benches/dutymon_codes.spice"


# schedule

def edge(cycle):
    """Rising edge of the reference source at the start of a cycle."""
    return FIRST_EDGE + cycle * REFERENCE_PERIOD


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


def filter_start(duty, polarity):
    """The filter's level as a share of vdd for the set duty cycle: it follows the inverse of the asked polarity."""
    return 1.0 - duty if polarity else duty


def schedule(duty, polarity):
    """Changes of the code and en as (cycle, code, en), and each decision as (code, cycle read), for one polarity.

    The window's first code is held from cycle 0 for the settling cycles, and the code then steps
    once a cycle. After the low conversion en falls, for the off power.
    """
    if polarity not in POLARITIES:
        raise waves.MeasureError(f"polarity {polarity} is not 0 or 1")
    codes = window(ideal_codes(duty)[0 if polarity else 1])
    changes, decisions = [(0, codes[0], 1)], []
    for step, code in enumerate(codes):
        cycle = SETTLE_CYCLES + step
        if step:
            changes.append((cycle, code, 1))
        decisions.append((code, cycle + 1))
    if not polarity:
        changes.append((SETTLE_CYCLES + WINDOW, codes[-1], 0))
    return changes, decisions


def stop_time(polarity):
    return edge(SETTLE_CYCLES + WINDOW + (0 if polarity else OFF_CYCLES)) + 0.5e-9


def pwl(levels, name):
    """A pwl source and its 1 kohm driver resistance for one pin, from (cycle, level) pairs."""
    points = [(0.0, levels[0][1])]
    for cycle, level in levels:
        if level != points[-1][1]:
            time = edge(cycle) + CODE_DELAY
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {name} 1k"]


def codes(frequency, duty, polarity):
    changes, _ = schedule(duty, polarity)
    pins = {"pol": [(0, polarity)], "en": [(cycle, en) for cycle, _, en in changes]}
    for bit in reversed(range(BITS)):
        pins[f"code{bit}"] = [(cycle, (code >> bit) & 1) for cycle, code, _ in changes]
    level = filter_start(duty, polarity)
    lines = [f"* {frequency / 1e9:g} ghz and {100 * duty:g} %, pol {'high' if polarity else 'low'}, written by measure.dutymon",
             f".param freq={frequency:.6e} duty={duty:.6g} stop={stop_time(polarity):.6e}",
             f".ic v(xdut.filter_mid)={{{level:.6g}*vdd}} v(xdut.filter)={{{level:.6g}*vdd}}"]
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


def period_mean(time, value, stop):
    """Mean of value over the reference period that ends at stop."""
    inside = (time > stop - REFERENCE_PERIOD) & (time < stop)
    if np.sum(inside) < 2 or time[0] > stop - REFERENCE_PERIOD:
        raise waves.MeasureError(f"no samples in the reference period before {stop:.4e} s")
    grid = np.concatenate(([stop - REFERENCE_PERIOD], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / REFERENCE_PERIOD)


def judge(table, duty, polarity, vdd):
    """The code that one polarity's conversion reaches, the duty cycle measured on clk, and the filter's level.

    The filter's mean over the reference period before the first decision must be within
    DRIFT_CODES of that before the last one, so that every decision saw a settled filter. The low
    conversion also gives the enabled power over its window and the power with en low.
    """
    time, clock, compare, current, level = columns(table, "time", "v(clk)", "v(cmp)", "i(vdd)", "v(xdut.filter)")
    if time[-1] < stop_time(polarity) - 1e-9:
        raise waves.MeasureError(f"the run ends at {time[-1]:.4e} s, before {stop_time(polarity):.4e} s")
    _, decisions = schedule(duty, polarity)
    reads = [(code, logic_level(time, compare, edge(cycle), vdd)) for code, cycle in decisions]
    found = {"codes": search([bit for _, bit in reads], [code for code, _ in reads]) + ("".join(str(bit) for _, bit in reads),)}
    found["duty"] = duty_cycle(time, clock, vdd / 2, edge(0), edge(decisions[-1][1]))
    found["level"] = float(np.mean([np.interp(edge(cycle) - REFERENCE_PERIOD / 2, time, level) for _, cycle in decisions])) / vdd
    drift = (period_mean(time, level, edge(decisions[-1][1])) - period_mean(time, level, edge(decisions[0][1]))) * 2 ** BITS / vdd
    if abs(drift) > DRIFT_CODES:
        raise waves.MeasureError(f"the filter drifts by {drift:+.3f} of a code across the pol {polarity} window, more than {DRIFT_CODES}: "
                                 f"it had not settled")
    found["drift_codes"] = drift
    if not polarity:
        first = SETTLE_CYCLES
        found["power_w"] = mean_power(time, current, clock, vdd, edge(first), edge(first + WINDOW))
        found["off_power_w"] = mean_power(time, current, clock, vdd, edge(first + WINDOW + 1), edge(first + WINDOW + OFF_CYCLES))
    return found


def combine(high, low):
    """Codes, reading, duty cycle measured on clk and powers of one point from its two conversions.

    The filter reading is the one that the filter's mean levels at the decisions give, before the
    comparator and the codes.
    """
    return {
        "high": high["codes"], "low": low["codes"],
        "measured_pct": 50.0 * (high["duty"] + low["duty"]),
        "reading_pct": reading_pct(high["codes"][0], low["codes"][0]),
        "filter_pct": 50.0 * (1.0 - high["level"] + low["level"]),
        "drift_codes": max((high["drift_codes"], low["drift_codes"]), key=abs),
        "power_w": low["power_w"], "off_power_w": low["off_power_w"],
    }


# runs

def run_conversion(setup, name, frequency, duty, polarity):
    """One polarity's run in a folder of its own."""
    folder = Path(setup["dir"]).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.spice").write_text(codes(frequency, duty, polarity))
    part = dict(setup, dir=str(folder))
    try:
        deck.run(part, DECK, f"{name}.sp", files={CODES: folder / "codes.spice"})
    except waves.MeasureError as error:
        # At reltol 2e-3 a run now and then stops at a comparator decision with too small a time
        # step, on no fixed node. One more run with a slightly shorter step gets past it.
        if "timestep too small" not in str(error).lower():
            raise
        # the first run's results are dropped, and only the retry's are judged
        stopped = re.search(r"time = (\S+)", str(error))
        print(f"{name}: the run stopped on too small a time step at {stopped[1] if stopped else 'an unknown time'} s; "
              f"run again with {RETRY_STEPS} steps a clock period", file=sys.stderr, flush=True)
        deck.run(part, DECK, f"{name}_retry.sp", {"steps": RETRY_STEPS}, files={CODES: folder / "codes.spice"})
    return judge(waves.read_table(folder / "dutymon.txt"), duty, polarity, setup["vdd"])


def run_point(setup, frequency, duty):
    """Both conversions of one point, side by side."""
    name = f"point_{frequency / 1e9:g}ghz_{100 * duty:g}".replace(".", "p")
    start = waves.cpu_seconds()
    with ThreadPoolExecutor(len(POLARITIES)) as pool:
        runs = [pool.submit(run_conversion, setup, f"{name}_{'high' if polarity else 'low'}", frequency, duty, polarity)
                for polarity in POLARITIES]
    result = combine(*(run.result() for run in runs))
    result["cpu_s"] = waves.cpu_seconds() - start
    return result


def measure(setup, points=POINTS):
    results = []
    for frequency, duty in points:
        result = run_point(setup, frequency, duty)
        error = result["reading_pct"] - result["measured_pct"]
        print(f"{frequency / 1e9:g} GHz, {100 * duty:g} % set: {result['measured_pct']:.3f} % on clk, reading {result['reading_pct']:.3f} %, "
              f"error {error:+.3f} points, filter {result['filter_pct'] - result['measured_pct']:+.3f}, drift {result['drift_codes']:+.3f} codes; "
              f"kH {result['high'][0]} from {result['high'][2]}, kL {result['low'][0]} from {result['low'][2]}; "
              f"{1e6 * result['power_w']:.2f} uW, off {1e6 * result['off_power_w']:.4f} uW, {result['cpu_s']:.0f} CPU s", file=sys.stderr, flush=True)
        results.append((frequency, error, result))
    power = [result["power_w"] for frequency, _, result in results if frequency == POWER_HZ]
    if not power:
        raise waves.MeasureError(f"no point at {POWER_HZ / 1e9:g} GHz for the power")
    return {
        "duty_error_pct": abs(worst(error for _, error, _ in results)),
        "power_uw": 1e6 * max(power),
        "off_power_uw": 1e6 * max(result["off_power_w"] for _, _, result in results),
        "cpu_s": waves.cpu_seconds(),
    }


def main(arguments):
    if arguments == ["codes"]:
        Path(CODES).write_text(codes(*POINTS[0], POLARITIES[0]))
        return 0
    if arguments not in ([], ["mismatch"]):
        raise waves.MeasureError("usage: python3 -m measure.dutymon [codes | mismatch]")
    figures = measure(deck.corner(), MISMATCH_POINTS if arguments else POINTS)
    for name in ("duty_error_pct", "power_uw", "off_power_uw", "cpu_s"):
        waves.report(name, figures[name])
    return 0


if __name__ == "__main__":
    waves.run_bench(lambda: main(sys.argv[1:]), "dutymon")
