"""Monitor divider bench: divide-by-8 at 1.1 GHz and at the ring's highest frequency, and its power."""

import sys
from pathlib import Path

import numpy as np

from measure import deck, waves

CHECK_GHZ = 1.1
POWER_GHZ = 1.0
RATIO = 8
LEAST_PERIODS = 8
TOLERANCE = 0.5
ENABLE_NS = 8.0
RING_ENABLE_NS = 15.0
RING_SETTLE_NS = 10.0
FASTEST_GHZ = 3.0
# The ring run is as long as the slowest band-0 ring needs, 1.53 GHz at the slow corner in the
# oscillator bench, with margin. A slower ring is run again for its own length.
SLOWEST_GHZ = 1.4


def output_ratios(clock_edges, output_edges, start):
    """Each output period after start, in periods of the input clock measured within it."""
    clock_edges, output_edges = np.asarray(clock_edges, float), np.asarray(output_edges, float)
    if np.sum(clock_edges >= start) < 2 * RATIO:
        raise waves.MeasureError(f"{np.sum(clock_edges >= start)} input edges after {start:.3e} s")
    edges = output_edges[output_edges >= start]
    ratios = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = clock_edges[(clock_edges >= first) & (clock_edges <= last)]
        if len(inside) < 2:
            # a runt output period: count it as a short division, not as a missing clock
            ratios.append(0.0)
            continue
        local = (inside[-1] - inside[0]) / (len(inside) - 1)
        ratios.append((last - first) / local)
    return ratios


def divides(ratios, ratio=RATIO, least=LEAST_PERIODS, tolerance=TOLERANCE):
    """1 when there are at least least periods and every one is ratio input periods long."""
    ratios = list(ratios)
    return int(len(ratios) >= least and all(abs(value - ratio) < tolerance for value in ratios))


def held_low(time, value, start, stop, vdd):
    """1 when value stays below a tenth of vdd inside [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2:
        raise waves.MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return int(np.max(value[inside]) < 0.1 * vdd)


def mean_power(time, current, start, stop, vdd):
    """Supply power in W over [start, stop] from the current of a source that feeds the cell."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not stop > start:
        raise waves.MeasureError(f"empty power window {start:.3e} to {stop:.3e} s")
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2 or time[0] > start or time[-1] < stop:
        raise waves.MeasureError(f"table does not cover {start:.3e} to {stop:.3e} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    # ngspice gives a source's current flowing in at its positive node
    return -vdd * np.trapezoid(values, grid) / (stop - start)


def columns(table, *names):
    for name in names:
        if name not in table:
            raise waves.MeasureError(f"table has no {name}")
    return [table[name] for name in names]


CLOCK_DECK = "benches/mondiv.sp"
RING_DECK = "benches/mondiv_ring.sp"
STOPPED_DECK = "benches/mondiv_stopped.sp"
STOPPED_FIGURES = ("stopped_low_uw", "stopped_high_uw")


def enable_time(time, enable, vdd):
    rising = waves.crossings(time, enable, vdd / 2, "rise")
    if len(rising) != 1:
        raise waves.MeasureError(f"en rose {len(rising)} times, once expected")
    return rising[0]


def judge_division(table, vdd):
    time, clock, enable, output = columns(table, "time", "v(clk)", "v(en)", "v(mon_clk)")
    start = enable_time(time, enable, vdd)
    clock_edges = waves.crossings(time, clock, vdd / 2, "rise")
    output_edges = waves.crossings(time, output, vdd / 2, "rise")
    ratios = output_ratios(clock_edges, output_edges, start)
    return divides(ratios), ratios, start


def ring_frequency(table):
    time, node = columns(table, "time", "v(ring)")
    settled = time >= RING_SETTLE_NS * 1e-9
    if np.sum(settled) < 2:
        raise waves.MeasureError("ring run ends before it settles")
    level = 0.5 * (node[settled].max() + node[settled].min())
    return waves.frequency(time, node, level, start=RING_SETTLE_NS * 1e-9, least=20)


def run_deck(setup, source, name, settings):
    deck.run(setup, source, f"{name}.sp", settings)
    table = Path(setup["dir"]) / (Path(source).stem + ".txt")
    table.replace(Path(setup["dir"]) / f"{name}.txt")
    return waves.read_table(Path(setup["dir"]) / f"{name}.txt")


def clock_run(setup, name, frequency, stop):
    return run_deck(setup, CLOCK_DECK, name, {"freq": f"{frequency:.6e}", "stop": f"{stop:.6e}"})


def ring_length(frequency):
    """Stop time of a ring run that holds two periods more than the least judged after the enable."""
    return RING_ENABLE_NS * 1e-9 + (LEAST_PERIODS + 2) * RATIO / frequency


def ring_run(setup, stop, fastest=FASTEST_GHZ * 1e9):
    """Ring run with 50 steps a period of the fastest ring expected."""
    if ".subckt bias " not in Path(setup["netlist"]).read_text().lower():
        raise waves.MeasureError("the cells of this bench hold no bias")
    return run_deck(setup, RING_DECK, "ring", {"step": f"{1.0 / (50 * fastest):.4e}", "stop": f"{stop:.6e}"})


def stopped_power(found):
    """Mean supply power of the stopped divider in uW, over its clock held low and held high.

    The stopped divider draws only leakage from its own supply. The running clock's gate charge comes
    from the clock's driver, and the currents that it couples into the supply cancel over each
    period. In a transient they are a thousand times the leakage and leave a residue of either sign,
    so the supply is read at dc instead.
    """
    values = dict(found)
    missing = [name for name in STOPPED_FIGURES if name not in values]
    if missing:
        raise waves.MeasureError(f"the stopped run printed no {', '.join(missing)}")
    return float(np.mean([values[name] for name in STOPPED_FIGURES]))


def measure(setup):
    vdd = setup["vdd"]
    check_stop = ENABLE_NS * 1e-9 + (LEAST_PERIODS + 2) * RATIO / (CHECK_GHZ * 1e9)
    power_stop = ENABLE_NS * 1e-9 + 5 * RATIO / (POWER_GHZ * 1e9)
    ring_stop = ring_length(SLOWEST_GHZ * 1e9)
    ring = ring_run(setup, ring_stop)
    check = clock_run(setup, "check", CHECK_GHZ * 1e9, check_stop)
    power = clock_run(setup, "power", POWER_GHZ * 1e9, power_stop)

    figures = {}
    figures["div8_ok"], ratios, start = judge_division(check, vdd)
    print("1.1 GHz periods in input periods: " + " ".join(f"{value:.3f}" for value in ratios), file=sys.stderr)
    time, output, gated = columns(check, "time", "v(mon_clk)", "v(xdut.c0)")
    figures["stopped_low_ok"] = held_low(time, output, 1e-9, start, vdd)
    figures["stopped_gate_ok"] = held_low(time, gated, 1e-9, start, vdd)
    figures["stopped_power_uw"] = stopped_power(deck.figures(deck.run(setup, STOPPED_DECK, "stopped.sp")))

    time, output, current = columns(power, "time", "v(mon_clk)", "i(vdiv)")
    start = enable_time(time, columns(power, "v(en)")[0], vdd)
    edges = waves.crossings(time, output, vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < 4:
        raise waves.MeasureError(f"{len(edges)} mon_clk edges in the power run, 4 needed")
    figures["power_uw"] = 1e6 * mean_power(time, current, edges[1], edges[3], vdd)

    highest = ring_frequency(ring)
    needed = ring_length(highest)
    if highest > FASTEST_GHZ * 1e9 or needed > ring_stop:
        # the step or the length was set for another ring: run again for the measured one
        fastest = max(1.1 * highest, FASTEST_GHZ * 1e9)
        ring = ring_run(setup, max(needed, ring_stop), fastest)
        highest = ring_frequency(ring)
    figures["fhigh_ghz"] = 1e-9 * highest
    figures["div8_ok_fhigh"], ratios, _ = judge_division(ring, vdd)
    print("fhigh periods in input periods: " + " ".join(f"{value:.3f}" for value in ratios), file=sys.stderr)
    return figures


def main():
    try:
        setup = deck.corner()
        figures = measure(setup)
    except waves.MeasureError as error:
        print(f"mondiv: {error}", file=sys.stderr)
        return 1
    for name in ("div8_ok", "div8_ok_fhigh", "fhigh_ghz", "power_uw", "stopped_low_ok", "stopped_gate_ok", "stopped_power_uw"):
        waves.report(name, figures[name])
    waves.report("cpu_s", waves.cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
