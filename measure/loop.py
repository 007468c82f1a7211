"""Closed-loop bench: the oscillator at the corner, then the whole transistor loop at N = 20."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import waves

REFERENCE_HZ = 50e6
RATIO = 20
TARGET_HZ = REFERENCE_HZ * RATIO
PHASE_STEP = 1e-9
HOLD_CYCLES = 10
LOCK_PCT = 0.1
POWER_WINDOW = 0.5e-6
SLICE = 100e-9
LOOP_STOP = 2.0e-6
STEP = 20e-12

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("spice/divider.spice", "spice/fanclk.spice")


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def ratio_code(ratio):
    if not 10 <= ratio <= 20:
        raise waves.MeasureError(f"ratio {ratio} is outside 10 to 20")
    return ratio // 2, ratio % 2


def includes(corner):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    return "\n".join(lines + [f".include {ROOT / path}" for path in PARENTS])


def logic_sources(names, levels, vdd):
    """Static control bits, each through 1 kohm as from a logic driver."""
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v{name} {name}_src 0 {vdd * level:g}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def driver(name, node, vdd_node):
    """Two kit inverters between a bench source and the input it drives."""
    return [
        f"xdrvp1_{name} {name}_mid {name}_raw {vdd_node} {vdd_node} sg13_lv_pmos w=4u l=0.13u",
        f"xdrvn1_{name} {name}_mid {name}_raw 0 0 sg13_lv_nmos w=2u l=0.13u",
        f"xdrvp2_{name} {node} {name}_mid {vdd_node} {vdd_node} sg13_lv_pmos w=4u l=0.13u",
        f"xdrvn2_{name} {node} {name}_mid 0 0 sg13_lv_nmos w=2u l=0.13u",
    ]


def oscillator_deck(corner, band, vctrl, stop):
    vdd = corner["vdd"]
    p, s = ratio_code(RATIO)
    names = ["en", "cal", "band4", "band3", "band2", "band1", "band0", "p3", "p2", "p1", "p0", "s"]
    levels = [1, 0, *bits(band, 5), *bits(p, 4), s]
    lines = [f"oscillator at band {band}", includes(corner), f"vsup vdd 0 {vdd:g}", f"vctl vctrl_src 0 {vctrl:g}", "rctl vctrl_src vctrl 1k"]
    lines += logic_sources(names, levels, vdd)
    lines += [
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xvco vdd 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco",
        "xbuf vdd 0 ring clk_out clk_int outbuf",
        "xdiv vdd 0 clk_int p3 p2 p1 p0 s div divider",
        "cclk clk_out 0 200f",
        "cmon clk_int 0 8f",
        "cdiv div 0 10f",
        "* the forced ring node keeps the operating point off the ring's metastable one",
        ".ic v(ring)=0",
        f".tran {STEP:g} {stop:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata oscillator.txt v(clk_int)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillator_frequency(corner, folder, band, vctrl, stop=40e-9):
    deck = folder / "oscillator.sp"
    deck.write_text(oscillator_deck(corner, band, vctrl, stop))
    waves.ngspice(deck.name, folder, minutes=5)
    table = waves.read_table(folder / "oscillator.txt")
    return waves.frequency(table["time"], table["v(clk_int)"], corner["vdd"] / 2, start=stop / 2, least=5)


def choose_band(measure, target, bands=32):
    """Band whose frequency at the middle of the window is nearest the target; the frequency falls with the band code."""
    low, high = 0, bands - 1
    seen = {}
    while high - low > 1:
        middle = (low + high) // 2
        seen[middle] = measure(middle)
        if seen[middle] > target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in seen:
            seen[band] = measure(band)
    return min((low, high), key=lambda band: abs(seen[band] - target)), seen


def control_for(target, points):
    """Control voltage for the target from a straight line through two measured (voltage, frequency) points."""
    (v0, f0), (v1, f1) = points
    if f1 == f0:
        raise waves.MeasureError("the oscillator does not tune between the two points")
    slope = (f1 - f0) / (v1 - v0)
    if slope <= 0:
        raise waves.MeasureError("the oscillator's frequency falls with vctrl")
    return v0 + (target - f0) / slope


def reference_pwl(first_edge, stop, vdd, step_at=None, step=0.0, edge=50e-12):
    """Reference clock edges from first_edge on, every period; from step_at on, every edge is moved later by step."""
    period = 1 / REFERENCE_HZ
    points = [(0.0, 0.0)]
    rise = first_edge
    while rise < stop:
        shift = step if step_at is not None and rise >= step_at else 0.0
        for time, level in ((rise + shift, 0.0), (rise + shift + edge, vdd), (rise + shift + period / 2, vdd), (rise + shift + period / 2 + edge, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
        rise += period
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def loop_deck(corner, band, vctrl, reference, stop, save):
    vdd = corner["vdd"]
    p, s = ratio_code(RATIO)
    names = ["en", "cal", "band4", "band3", "band2", "band1", "band0", "p3", "p2", "p1", "p0", "s", "mon_en"]
    levels = [1, 0, *bits(band, 5), *bits(p, 4), s, 0]
    lines = [f"closed loop at N = {RATIO}, band {band}", includes(corner), f"vsup vdd 0 {vdd:g}", f"vbench vbench 0 {vdd:g}"]
    lines += logic_sources(names, levels, vdd)
    lines += [f"vref ref_raw 0 pwl({reference})"] if reference else ["vref ref_raw 0 0"]
    lines += driver("ref", "ref", "vbench")
    lines += [
        "xtop vdd 0 ref en cal band4 band3 band2 band1 band0 p3 p2 p1 p0 s mon_en clk_out mon_clk late fanclk",
        "cclk clk_out 0 200f",
        "cmon mon_clk 0 10f",
        "clate late 0 5f",
        f".ic v(xtop.vctrl)={vctrl:.6f} v(xtop.ring)=0",
        f".tran {STEP:g} {stop:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        f"wrdata loop.txt {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rusage(text):
    """Accepted time points and analysis seconds from ngspice's rusage output."""
    steps = re.findall(r"(?m)^Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.findall(r"(?m)^Transient analysis time\s*=\s*([\d.eE+-]+)", text)
    if not steps or not seconds:
        raise waves.MeasureError("ngspice printed no accepted time points or analysis time")
    return int(steps[-1]), float(seconds[-1])


def periods(edges):
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise waves.MeasureError("fewer than two divided edges")
    return edges[1:], np.diff(edges)


def frequency_error_pct(edges, cycles=HOLD_CYCLES, reference=REFERENCE_HZ):
    """Largest deviation of the divided frequency from the reference over the last cycles periods."""
    ends, lengths = periods(edges)
    if len(lengths) < cycles:
        raise waves.MeasureError(f"{len(lengths)} divided periods, fewer than {cycles}")
    return float(np.max(np.abs(1 / lengths[-cycles:] - reference)) / reference * 100)


def settle_time(edges, start, limit=LOCK_PCT, reference=REFERENCE_HZ):
    """Time from start to the end of the last divided period whose frequency is outside the limit."""
    ends, lengths = periods(edges)
    error = np.abs(1 / lengths - reference) / reference * 100
    outside = np.nonzero((error > limit) & (ends > start))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(ends) - 1:
        raise waves.MeasureError("the divided frequency is still outside the limit at the end of the run")
    return float(ends[outside[-1]] - start)


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop]; current is the source current, negative while the supply delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 3 or time[-1] < stop:
        raise waves.MeasureError("the power window lies outside the run")
    energy = np.trapezoid(-current[inside], time[inside]) * vdd
    return float(energy / (time[inside][-1] - time[inside][0]))


def preset(corner, folder):
    """Band and control voltage for the target, measured on the corner's own oscillator and loads."""
    vdd = corner["vdd"]
    middle = vdd / 2
    band, seen = choose_band(lambda code: oscillator_frequency(corner, folder, code, middle), TARGET_HZ)
    offset = 0.1 if seen[band] < TARGET_HZ else -0.1
    points = [(middle, seen[band]), (middle + offset, oscillator_frequency(corner, folder, band, middle + offset))]
    vctrl = control_for(TARGET_HZ, points)
    if not 0.35 <= vctrl <= vdd - 0.35:
        raise waves.MeasureError(f"band {band} needs vctrl = {vctrl:.3f} V for {TARGET_HZ / 1e9:g} GHz, outside the control window")
    return band, vctrl, oscillator_frequency(corner, folder, band, vctrl)


def slice_run(corner, folder, band, vctrl):
    """The whole transistor loop for a short slice: its cost, for planning the corner runs."""
    deck = folder / "slice.sp"
    deck.write_text(loop_deck(corner, band, vctrl, reference_pwl(10e-9, SLICE, corner["vdd"]), SLICE, ["v(xtop.div)"]))
    text = waves.ngspice(deck.name, folder, minutes=30)
    return rusage(text)


def closed_loop(corner, folder, band, vctrl):
    vdd = corner["vdd"]

    # first divided edge with the reference held low, in an otherwise identical run
    deck = folder / "start.sp"
    deck.write_text(loop_deck(corner, band, vctrl, None, 30e-9, ["v(xtop.div)"]))
    waves.ngspice(deck.name, folder, minutes=10)
    start = waves.read_table(folder / "loop.txt")
    first = waves.crossings(start["time"], start["v(xtop.div)"], vdd / 2, "rise")
    if not len(first):
        raise waves.MeasureError("the divider gave no edge in the first 30 ns")

    # the reference lags the first divided edge by the phase step
    step_at = first[0] + PHASE_STEP
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(corner, band, vctrl, reference_pwl(step_at, LOOP_STOP, vdd), LOOP_STOP, ["v(xtop.div)", "v(xtop.vctrl)", "i(vsup)"]))
    text = waves.ngspice(deck.name, folder, minutes=90)
    table = waves.read_table(folder / "loop.txt")
    edges = waves.crossings(table["time"], table["v(xtop.div)"], vdd / 2, "rise")
    steps, seconds = rusage(text)
    return {
        "freq_error_pct": frequency_error_pct(edges),
        "settle_us": settle_time(edges, step_at) * 1e6,
        "power_mw": mean_power(table["time"], table["i(vsup)"], vdd, LOOP_STOP - POWER_WINDOW, LOOP_STOP) * 1e3,
        "cpu_s": seconds,
        "steps": steps,
    }, table


def main():
    corner = waves.corner()
    folder = Path(corner["dir"])
    band, vctrl, frequency = preset(corner, folder)
    waves.report("preset_band", band)
    waves.report("preset_vctrl_v", vctrl)
    waves.report("preset_ghz", frequency / 1e9)
    steps, seconds = slice_run(corner, folder, band, vctrl)
    waves.report("slice_steps", steps)
    waves.report("slice_cpu_s", seconds)
    if corner["corner"] != "typ":
        print(f"the whole loop runs at the typical corner only; {corner['corner']} gives its 100 ns slice cost")
        return 0
    figures, _ = closed_loop(corner, folder, band, vctrl)
    for name, value in figures.items():
        waves.report(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except waves.MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
