"""Supply drop on the whole transistor loop: locked at N = 20 from the loop bench's preset, the loop's
supply falls by 60 mV in 100 ns and stays down."""

import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import crossings, loop, model, waves
from measure.fit import SUPPLY_DROP

CONFIG = "signoff/fanclk.toml"
BENCH = "supply_drop"
RATIO = 20
MINUTES = 90

SETTLE = 0.4e-6
FALL = 100e-9
AFTER = 1.3e-6
# comparisons before the drop that must show the loop settled
BEFORE_CYCLES = 16
SUPPLY_TOLERANCE = 1e-3


# configuration for signoff sim

def configuration(source=CONFIG):
    """The configuration's corners and cells with this script as its one bench and none of the rows,
    as TOML text; the bench takes the loop bench's cells."""
    data = crossings.merged(source)
    found = next((bench for bench in data.get("bench", []) if bench["name"] == "loop"), None)
    if found is None:
        raise waves.MeasureError(f"{source} has no loop bench")
    data = {key: data[key] for key in crossings.KEPT if key in data}
    data["bench"] = [{"name": BENCH, "command": "python3 -m measure.supply", "cell": found["cell"], "minutes": MINUTES}]
    lines = [f"# written by measure/supply.py from {source}, without its rows"]
    lines += [f"{key} = {crossings.value_text(value)}" for key, value in data.items() if not isinstance(value, (dict, list))]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {crossings.value_text(item)}" for name, item in value.items()]
    for key, value in data.items():
        if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {crossings.value_text(entry)}" for name, entry in item.items()]
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)
    return text


# runs

def drop_run(folder, lines, minutes=MINUTES):
    """benches/loop.sp with the supply drop in its run file; its table, log and run file are kept as supply_drop.*"""
    return loop.run_deck("loop", folder, lines, minutes, keep=BENCH)


# figures

def drop_figures(table, vdd, first, drop_at, stop, drop=SUPPLY_DROP, before=BEFORE_CYCLES):
    """Figures of the drop from a run's table: the supply before and after, the loop settled before the
    drop (largest skew and late comparisons over the last cycles before it, and the error of its
    divided periods there), and after the start of the drop the largest skew, the comparisons with
    late high and the most of them in a row, the time to divided periods held within 0.1%, the skew
    over the last cycles and vctrl's shift. A skew is reference minus divided edge."""
    for name in ("time", "v(ref)", "v(xtop.div)", "v(xtop.vctrl)", "v(late)", "v(vdd)"):
        if name not in table:
            raise waves.MeasureError(f"the run's table has no {name}")
    time = table["time"]
    high = float(np.interp(drop_at, time, table["v(vdd)"]))
    low = float(table["v(vdd)"][-1])
    if abs(high - vdd) > SUPPLY_TOLERANCE or abs(high - low - drop) > SUPPLY_TOLERANCE:
        raise waves.MeasureError(f"the supply ran from {high:.4f} to {low:.4f} V, not from {vdd:g} V down by {drop:g} V")

    reference, divided = loop.rising(table, "v(ref)", vdd), loop.rising(table, "v(xtop.div)", vdd)
    compared, skews = loop.cycle_skews(reference, divided, first, end=stop)
    ahead = compared < drop_at
    if np.count_nonzero(ahead) < before + 1 or np.count_nonzero(~ahead) < before:
        raise waves.MeasureError(f"{np.count_nonzero(ahead)} cycles before the drop and {np.count_nonzero(~ahead)} after it")
    samples = np.interp(compared, time, table["v(late)"]) > vdd / 2
    # late sampled on a reference edge belongs to the comparison before it
    late_before = int(np.count_nonzero(samples[1:][ahead[1:]][-before:]))
    late_after = samples[~ahead]

    periods = np.diff(divided[(divided > drop_at - (before + 1) * loop.PERIOD) & (divided < drop_at)])
    if len(periods) < before:
        raise waves.MeasureError(f"{len(periods)} divided periods before the drop, fewer than {before}")
    error_before = float(np.max(np.abs(periods / loop.PERIOD - 1)) * 100)
    after = divided[divided >= drop_at]
    error = np.abs(np.diff(after) / loop.PERIOD - 1) * 100
    outside = np.nonzero(error > loop.LOCK_PCT)[0]
    if len(outside) and outside[-1] >= len(error) - before:
        settle = None
    else:
        settle = float(after[outside[-1] + 1] - drop_at) if len(outside) else 0.0

    vctrl = table["v(xtop.vctrl)"]
    return {
        "supply_high_v": high,
        "supply_low_v": low,
        "phase_before_ps": float(np.max(np.abs(skews[ahead][-before:]))) * 1e12,
        "late_before": late_before,
        "error_before_pct": error_before,
        "phase_ns": float(np.max(np.abs(skews[~ahead]))) * 1e9,
        "late": int(np.count_nonzero(late_after)),
        "late_run": model.longest_run(late_after),
        "settle_us": None if settle is None else settle * 1e6,
        "phase_end_ps": float(np.max(np.abs(skews[~ahead][-10:]))) * 1e12,
        "vctrl_before_v": float(np.interp(drop_at, time, vctrl)),
        "vctrl_end_v": float(vctrl[-1]),
    }, compared, skews


def main():
    corner = waves.corner()
    folder = Path(corner["dir"])
    vdd = corner["vdd"]
    ring_names, rest_names = loop.write_setup(corner, folder)

    band, vctrl, frequency = loop.preset(folder, vdd, ratio=RATIO)
    waves.report("preset_band", band)
    waves.report("preset_vctrl_v", vctrl)
    waves.report("preset_ghz", frequency / 1e9)
    step = 1 / (loop.STEPS_PER_CYCLE * frequency)
    frequency, ring = loop.ring_state(folder, band, vctrl, vdd, RATIO, ring_names)
    state, delay, first = loop.start_run(folder, band, vctrl, vdd, step, ring, RATIO, rest_names)
    waves.report("first_div_ns", first * 1e9)

    # no phase step: the reference's edges reach the pfd on the divided edges from the first one on
    drop_at = first + SETTLE
    stop = drop_at + AFTER
    reference = loop.reference_source(first, delay, stop, vdd)
    lines = loop.loop_lines(band, vctrl, state, reference, step, stop, RATIO, (drop_at, FALL, SUPPLY_DROP))
    table, text, seconds = drop_run(folder, lines)
    loop.check_preset(loop.initial_solution(text), state)
    waves.report("drop_steps", loop.rusage(text))
    waves.report("drop_cpu_s", seconds)

    figures, compared, skews = drop_figures(table, vdd, first, drop_at, stop)
    loop.write_table(folder / "supply_drop_skew.txt", ["cycle", "time", "skew"], [np.arange(len(skews)), compared, skews])
    grid = np.arange(0.0, table["time"][-1], loop.PERIOD / 80)
    loop.write_table(folder / "supply_drop_vctrl.txt", ["time", "vctrl", "supply"],
                     [grid, np.interp(grid, table["time"], table["v(xtop.vctrl)"]), np.interp(grid, table["time"], table["v(vdd)"])])
    for name, value in figures.items():
        if value is not None:
            waves.report(f"supply_drop_{name}", value)
    waves.report("bench_cpu_s", waves.cpu_seconds())

    failures = []
    if figures["late_before"] or figures["error_before_pct"] > loop.LOCK_PCT:
        failures.append(f"the loop had not settled before the drop ({figures['late_before']} late comparisons, "
                        f"periods within {figures['error_before_pct']:.3f}%)")
    if figures["settle_us"] is None:
        failures.append(f"the divided periods were not back within {loop.LOCK_PCT}% for {BEFORE_CYCLES} periods by the end")
    print(f"supply drop of {SUPPLY_DROP * 1e3:g} mV in {FALL * 1e9:g} ns at {drop_at * 1e6:.3f} us: the logic "
          + ("would drop lock" if figures["late_run"] >= model.LOSS_CYCLES else "would hold lock")
          + f" ({figures['late_run']} comparisons in a row with late high, lock drops at {model.LOSS_CYCLES})", file=sys.stderr)
    for failure in failures:
        print(f"supply drop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--configuration"]:
        print(configuration(), end="")
    else:
        waves.run_bench(main, "supply drop bench")
