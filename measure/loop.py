"""Closed-loop bench: the model's phase-step response at the corner, then the whole transistor loop at
N = 20, or at the ratio given with --ratio."""

import argparse
import importlib
import math
import re
import resource
import shutil
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import waves
from measure.fit import CAL_HOLD, PARENTS as fit_parents

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 20
BANDS = 32
WINDOW_MARGIN = 0.35
PHASE_STEP = 1e-9

LOCK_PCT = 0.1
HOLD_PERIODS = 16
PHASE_CYCLES = 10
LATE_CYCLES = 16
KICK_CYCLES = 10
AGREEMENT_CYCLES = 40

# oscillator runs in periods of the target; the band search only ranks the bands
STEPS_PER_CYCLE = 50
SEARCH_PERIODS = 20
OSCILLATOR_PERIODS = 40
PRESET_TOLERANCE = 2e-4
PRESET_REFINEMENTS = 2
REST_RUN = 20e-9
START_RUN = 30e-9
EDGE = 50e-12
STEP_TOLERANCE = 5e-12
PRESET_TOLERANCE_V = 1e-3
MODEL_CYCLES = 100
SETTLE_MARGIN = 1.5
# keeps a slow corner's run inside the bench's minutes, about twice the agreement's cycles
LONGEST_CYCLES = 80

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PARENTS = (*fit_parents, "benches/drivers.spice")
TOP = "fanclk"

# the analog top's instances that each state run holds, copied from the top
RING_BLOCKS = ("xbias", "xvco", "xbuf", "xdiv", "xmon")
REST_BLOCKS = ("xbias", "xpfd", "xpump", "xfilter")

# the analog top's blocks whose nodes each state run gives, and the top's nets and ports that it gives
# them; the nets that only those blocks reach are added from the top itself
RING_STATE = (("xbias.", "xvco.", "xbuf.", "xdiv.", "xmon."), ("ring", "clk_int", "div", "vmid", "ib_vco"), ("clk_out", "mon_clk"))
REST_STATE = (("xpfd.", "xpump.", "xfilter."), ("up", "upb", "dn", "dnb", "vctrl", "ib_cp"), ("late",))


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def ratio_code(ratio):
    if not 10 <= ratio <= 20:
        raise waves.MeasureError(f"ratio {ratio} is outside 10 to 20")
    return ratio // 2, ratio % 2


def target_hz(ratio):
    ratio_code(ratio)
    return ratio * REFERENCE_HZ


def search_run(ratio):
    return SEARCH_PERIODS / target_hz(ratio)


def oscillator_run(ratio):
    return OSCILLATOR_PERIODS / target_hz(ratio)


def code_params(band, ratio=RATIO):
    p, s = ratio_code(ratio)
    names = [f"bit{index}" for index in range(4, -1, -1)] + [f"pbit{index}" for index in range(3, -1, -1)] + ["sbit"]
    return dict(zip(names, bits(band, 5) + bits(p, 4) + [s]))


def param_lines(values):
    return [".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())]


def write_setup(corner, folder):
    """loop_setup.spice, and the blocks files of the two state runs, copied from the analog top that the
    closed loop simulates. Returns the names that the ring and rest states give."""
    folder = Path(folder)
    netlists = [Path(corner["netlist"]).resolve()] + [ROOT / path for path in PARENTS]
    includes = [f".include {path}" for path in [Path(corner["header"]).resolve()] + netlists]
    (folder / "loop_setup.spice").write_text(run_text(includes))

    ports, body = analog_top([path.read_text() for path in netlists])
    outside = top_connection((BENCHES / "loop.sp").read_text(), len(ports))
    names = []
    for run, blocks, (prefixes, nets, named_ports) in (("oscillator", RING_BLOCKS, RING_STATE), ("preset", REST_BLOCKS, REST_STATE)):
        lines = [f"* the analog top's {' '.join(blocks)} and their wire loads, from subcircuit {TOP}"]
        (folder / f"loop_{run}_blocks.spice").write_text(run_text(lines + top_blocks(ports, body, outside, blocks)))
        owned = own_nets(ports, body, [prefix.rstrip(".") for prefix in prefixes])
        names.append((prefixes, tuple(dict.fromkeys(nets + tuple(owned))), named_ports))
    return names


# the analog top

def analog_top(texts):
    """Ports and body lines of the one definition of the analog top among the netlists' texts."""
    found = [body for text in texts for body in waves.netlist_parts(text)[0].get(TOP, [])]
    if len(found) != 1:
        raise waves.MeasureError(f"{len(found)} definitions of the analog top {TOP}, not one")
    header, *body, _ = found[0]
    return [word.lower() for word in header.split()[2:] if "=" not in word], body


def top_connection(deck, count):
    """The closed loop's nets on the top's ports, in order, from the deck's xtop line."""
    lines = [line for line in waves.netlist_parts(deck)[1] if line.split()[0].lower() == "xtop"]
    if len(lines) != 1:
        raise waves.MeasureError(f"the loop deck has {len(lines)} xtop lines, not one")
    words = [word.lower() for word in lines[0].split()[1:] if "=" not in word]
    if words[-1:] != [TOP] or len(words) - 1 != count:
        raise waves.MeasureError(f"the loop deck's xtop is not {TOP} on its {count} ports")
    return words[:-1]


def element_nodes(line):
    """Instance name and nodes of an instance, capacitor or resistor line."""
    words = line.lower().split()
    if words[0][0] == "x":
        return words[0], [word for word in words[1:] if "=" not in word][:-1]
    if words[0][0] in "cr" and len(words) >= 4:
        return words[0], words[1:3]
    raise waves.MeasureError(f"a line of the analog top that a state run can't place: {line}")


def top_blocks(ports, body, outside, blocks):
    """Lines of the top's named instances and of the wire loads whose nets all lie on them, with the
    top's ports renamed to the closed loop's nets outside it; a missing instance fails."""
    renamed = dict(zip(ports, outside))
    elements = [(line, *element_nodes(line)) for line in body]
    chosen = {name: (line, nodes) for line, name, nodes in elements if name in blocks}
    missing = [name for name in blocks if name not in chosen]
    if missing:
        raise waves.MeasureError(f"the analog top has no {' '.join(missing)}")
    reached = {node for _, nodes in chosen.values() for node in nodes}
    loads = [(line, nodes) for line, name, nodes in elements if name[0] != "x" and set(nodes) <= reached]
    lines = []
    for line, nodes in [chosen[name] for name in blocks] + loads:
        words = line.split()
        for index, node in enumerate(nodes, start=1):
            words[index] = renamed.get(node, node)
        lines.append(" ".join(words))
    return lines


def own_nets(ports, body, blocks):
    """The top's inner nets that only the named instances reach."""
    reach = {}
    for line in body:
        name, nodes = element_nodes(line)
        if name[0] == "x":
            for node in nodes:
                reach.setdefault(node, set()).add(name)
    return sorted(net for net, names in reach.items() if net not in ports and names <= set(blocks))


def run_text(lines):
    return "* written by measure/loop.py for this run\n" + "\n".join(lines) + "\n"


def run_deck(name, folder, lines, minutes, keep=None):
    """Write NAME_run.spice and run benches/NAME.sp in folder; keep renames its table and log so a later run leaves them."""
    folder = Path(folder)
    (folder / f"{name}_run.spice").write_text(run_text(lines))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = waves.ngspice(str(BENCHES / f"{name}.sp"), folder, minutes=minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = waves.read_table(folder / f"{name}.txt")
    if keep:
        for suffix in (".txt", ".log", "_run.spice"):
            (folder / f"{name}{suffix}").replace(folder / f"{keep}{suffix}")
    return table, text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# preset band and control voltage

def oscillator_values(band, vctrl, ratio=RATIO, stop=None):
    stop = oscillator_run(ratio) if stop is None else stop
    return param_lines({**code_params(band, ratio), "vctrl": vctrl, "step": 1 / (STEPS_PER_CYCLE * target_hz(ratio)), "stop": stop,
                        "cal_hold": CAL_HOLD})


def oscillator_measured(table, vdd, stop):
    """clk_int's frequency over the second half of an oscillator run's periods after cal falls."""
    return waves.frequency(table["time"], table["v(clk_int)"], vdd / 2, start=CAL_HOLD + stop / 2, least=5)


def oscillator_frequency(folder, band, vctrl, vdd, ratio=RATIO, stop=None):
    """An oscillator run at band and vctrl, and its clk_int frequency."""
    stop = oscillator_run(ratio) if stop is None else stop
    table, _, _ = run_deck("loop_oscillator", folder, oscillator_values(band, vctrl, ratio, stop), minutes=20)
    frequency = oscillator_measured(table, vdd, stop)
    print(f"oscillator band {band}, vctrl {vctrl:.4f} V: {frequency / 1e9:.5f} GHz", flush=True)
    return frequency


def ring_state(folder, band, vctrl, vdd, ratio=RATIO, names=RING_STATE):
    """The oscillator's frequency and its every node at the end of a run, the running state that the closed loop starts from.

    The preset's last run is used again when it was made at this band and vctrl, as it usually is.
    """
    folder = Path(folder)
    written = folder / "loop_oscillator_run.spice"
    if written.is_file() and written.read_text() == run_text(oscillator_values(band, vctrl, ratio)) and (folder / "loop_oscillator_state.txt").is_file():
        table = waves.read_table(folder / "loop_oscillator.txt")
        frequency = oscillator_measured(table, vdd, oscillator_run(ratio))
    else:
        frequency = oscillator_frequency(folder, band, vctrl, vdd, ratio)
    return frequency, top_state(waves.read_table(folder / "loop_oscillator_state.txt"), *names)


def side_runs(folder, vdd, calls, ratio=RATIO):
    """clk_int's frequency for each (band, vctrl, stop), the runs side by side, each in a folder of its own
    under the run folder with the run folder's setup. A run that fails gives its MeasureError in place of
    a frequency, for the caller to raise where it needs that run."""
    folder = Path(folder)

    def one(numbered):
        index, (band, vctrl, stop) = numbered
        side = folder / f"side_{index}"
        side.mkdir(exist_ok=True)
        for name in ("loop_setup.spice", "loop_oscillator_blocks.spice"):
            shutil.copy(folder / name, side / name)
        try:
            return oscillator_frequency(side, band, vctrl, vdd, ratio, stop)
        except waves.MeasureError as error:
            print(f"oscillator band {band}, vctrl {vctrl:.4f} V, run ahead: {error}", flush=True)
            return error

    with ThreadPoolExecutor(len(calls)) as pool:
        return list(pool.map(one, enumerate(calls)))


def preset(folder, vdd, measure=None, chosen=None, measure_many=None, ratio=RATIO):
    """Band and vctrl for the ratio's target on the corner's own oscillator, refined by secant steps.

    The band is chosen on short runs, which only rank the bands, and the control voltage on longer
    ones; chosen(band) is called as soon as the band is known. The band search runs the middle of
    each halving and both middles that can follow it side by side (measure_many, a list of (band,
    vctrl, stop) in and their frequencies out), and the first refinement runs the middle and both
    of its neighbours, so the preset waits for fewer runs than it makes; the choices are those of
    the one-at-a-time search. The secant steps run in the run folder, one at a time.
    """
    target, search, run = target_hz(ratio), search_run(ratio), oscillator_run(ratio)
    if measure is None:
        measure = lambda band, vctrl, stop=run: oscillator_frequency(folder, band, vctrl, vdd, ratio, stop)
        measure_many = measure_many or (lambda calls: side_runs(folder, vdd, calls, ratio))
    measure_many = measure_many or (lambda calls: [measure(*call) for call in calls])
    middle = vdd / 2
    band, _, _ = waves.nearest_band_ahead(lambda codes: measure_many([(code, middle, search) for code in codes]), target, BANDS)
    if chosen is not None:
        chosen(band)
    at_middle, above, below = measure_many([(band, level, run) for level in (middle, middle + 0.1, middle - 0.1)])
    seen = {band: needed(at_middle)}
    offset = 0.1 if seen[band] < target else -0.1
    points = [(middle, seen[band]), (middle + offset, needed(above if offset > 0 else below))]
    for _ in range(PRESET_REFINEMENTS + 1):
        vctrl = waves.control_for(target, points[-2:])
        if not WINDOW_MARGIN <= vctrl <= vdd - WINDOW_MARGIN:
            raise waves.MeasureError(f"band {band} needs vctrl {vctrl:.3f} V for {target / 1e9:g} GHz, outside the control window")
        points.append((vctrl, measure(band, vctrl, run)))
        if abs(points[-1][1] / target - 1) <= PRESET_TOLERANCE:
            break
    vctrl, frequency = min(points[2:], key=lambda point: abs(point[1] - target))
    return band, vctrl, frequency


def needed(found):
    """A frequency of measure_many that the preset uses: the error of its run is raised here."""
    if isinstance(found, waves.MeasureError):
        raise found
    return found


# preset state

def top_state(table, blocks, nets, ports):
    """Final voltages of a state run, named as the nodes of the closed loop; device-internal nodes are left out."""
    state = {}
    for name, values in table.items():
        if "#" in name or name.startswith("n."):
            continue
        if name.startswith(blocks) or name in nets:
            state[f"xtop.{name}"] = float(values[-1])
        elif name in ports:
            state[name] = float(values[-1])
    missing = [name for name in nets if f"xtop.{name}" not in state] + [name for name in ports if name not in state]
    missing += [block.rstrip(".") for block in blocks if not any(name.startswith("xtop." + block) for name in state)]
    if missing:
        raise waves.MeasureError(f"the state run holds no {' '.join(missing)}")
    return state


def buffer_delay(table, vdd):
    """Delay of the reference buffer at the pfd's input, from the rest run's one edge."""
    raw = waves.crossings(table["time"], table["v(ref_raw)"], vdd / 2, "rise")
    buffered = waves.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    if len(raw) != 1 or len(buffered) != 1:
        raise waves.MeasureError(f"the rest run's reference has {len(raw)} and {len(buffered)} rising edges, not one")
    return float(buffered[0] - raw[0])


def rest_run(folder, vctrl, div_high, vdd, names=REST_STATE):
    values = {"vctrl": vctrl, "divlevel": int(div_high), "step": 10e-12, "stop": REST_RUN}
    table, _, _ = run_deck("loop_preset", folder, param_lines(values), minutes=5)
    return top_state(table, *names), buffer_delay(waves.read_table(Path(folder) / "loop_preset_edge.txt"), vdd)


def ic_lines(state, per_line=4):
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    return [".ic " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def initial_solution(text):
    """Node voltages of ngspice's initial transient solution, as printed in its log."""
    match = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n[ \t-]+\n(.*?)(?:\n[ \t]*\n|\Z)", text, re.S)
    if not match:
        raise waves.MeasureError("the log holds no initial transient solution")
    solution = {}
    for line in match[1].splitlines():
        words = line.split()
        if len(words) != 2:
            raise waves.MeasureError(f"unparsed line in the initial solution: {line!r}")
        try:
            solution[words[0].lower()] = float(words[1])
        except ValueError:
            raise waves.MeasureError(f"unparsed line in the initial solution: {line!r}") from None
    return solution


def check_preset(solution, state, tolerance=PRESET_TOLERANCE_V):
    """Every preset node is in the closed loop and starts at its preset voltage."""
    missing = sorted(name for name in state if name not in solution)
    if missing:
        raise waves.MeasureError(f"{len(missing)} preset nodes are not in the closed loop, such as {missing[0]}")
    wrong = sorted(name for name in state if abs(solution[name] - state[name]) > tolerance)
    if wrong:
        name = wrong[0]
        raise waves.MeasureError(f"{len(wrong)} nodes start away from their preset, such as {name} at {solution[name]:.4f} V against {state[name]:.4f} V")


# reference

def reference_source(target, delay, stop, vdd, edge=EDGE):
    """The reference PWL, placed so that its edges reach the pfd (after the buffer's delay) at target plus whole periods."""
    points = [(0.0, 0.0)]
    rise = target - delay - edge / 2
    if rise <= 0:
        raise waves.MeasureError(f"the first reference edge would start at {rise * 1e9:.3f} ns")
    while rise < stop:
        for time, level in ((rise, 0.0), (rise + edge, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + edge, 0.0)):
            points.append((time, level))
        rise += PERIOD
    words = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref ref_raw 0 pwl({words})"


def held_reference():
    return "vref ref_raw 0 0"


# loop runs

def loop_lines(band, vctrl, state, reference, step, stop, ratio=RATIO, drop=None):
    """The loop run's file; drop, where given, is the (start, fall time, depth) of a fall of the loop's supply."""
    start, fall, depth = (stop, EDGE, 0.0) if drop is None else drop
    values = {**code_params(band, ratio), "step": step, "stop": stop, "drop_at": start, "drop_fall": fall, "drop": depth}
    return param_lines(values) + [f"* preset at vctrl {vctrl:.6f} V"] + ic_lines(state) + [reference]


def first_edge(table, vdd):
    edges = waves.crossings(table["time"], table["v(xtop.div)"], vdd / 2, "rise")
    if not len(edges):
        raise waves.MeasureError(f"the divider gave no edge in the first {START_RUN * 1e9:g} ns")
    return float(edges[0])


def start_run(folder, band, vctrl, vdd, step, ring, ratio=RATIO, names=REST_STATE):
    """The ring's running state, the pfd and pump at rest with div at its level there, and the first divided edge.

    The loop runs with the reference held low until that edge; the preset is checked against its initial solution.
    """
    rest, delay = rest_run(folder, vctrl, ring["xtop.div"] > vdd / 2, vdd, names)
    state = {**ring, **rest}
    table, text, _ = run_deck("loop", folder, loop_lines(band, vctrl, state, held_reference(), step, START_RUN, ratio), minutes=20, keep="loop_start")
    check_preset(initial_solution(text), state)
    return state, delay, first_edge(table, vdd)


# figures

def rising(table, name, vdd):
    return waves.crossings(table["time"], table[name], vdd / 2, "rise")


def cycle_skews(reference, divided, first, end=math.inf, period=PERIOD):
    """Reference edges from first on, and each one's skew to its nearest divided edge (reference minus divided).

    A cycle with no divided edge within half a period, or two cycles on one divided edge, fails.
    Reference edges within half a period of end are left out.
    """
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    reference = reference[(reference >= first) & (reference + period / 2 <= end)]
    if not len(reference) or not len(divided):
        raise waves.MeasureError("no reference or no divided edge to compare")
    nearest = np.abs(reference[:, None] - divided[None, :]).argmin(axis=1)
    skews = reference - divided[nearest]
    missing = np.nonzero(np.abs(skews) >= period / 2)[0]
    if len(missing):
        raise waves.MeasureError(f"cycle {missing[0]} at {reference[missing[0]] * 1e6:.4f} us has no divided edge within half a period")
    shared = np.nonzero(np.diff(nearest) == 0)[0]
    if len(shared):
        raise waves.MeasureError(f"cycles {shared[0]} and {shared[0] + 1} fall on one divided edge")
    return reference, skews


def frequency_error_pct(divided, start, limit=LOCK_PCT, hold=HOLD_PERIODS, reference=REFERENCE_HZ):
    """Largest error of the divided periods after settling, and the settling time from start.

    Settling ends with the last period outside the limit. With fewer than hold periods after it, the figure
    is the largest error of the last hold periods, which holds that period, so a run that ends too soon fails.
    """
    divided = np.asarray(divided, float)
    divided = divided[divided >= start]
    if len(divided) < hold + 1:
        raise waves.MeasureError(f"{len(divided) - 1} divided periods, fewer than {hold}")
    error = np.abs(1 / np.diff(divided) / reference - 1) * 100
    outside = np.nonzero(error > limit)[0]
    after = outside[-1] + 1 if len(outside) else 0
    settle = divided[after] - start
    held = error[after:] if len(error) - after >= hold else error[-hold:]
    return float(np.max(held)), float(settle)


def phase_error_ps(skews, cycles=PHASE_CYCLES):
    if len(skews) < cycles:
        raise waves.MeasureError(f"{len(skews)} compared cycles, fewer than {cycles}")
    return float(np.max(np.abs(skews[-cycles:]))) * 1e12


def late_count(time, late, reference, vdd, cycles=LATE_CYCLES):
    """Comparisons with late high among the last cycles; late is sampled on each reference rising edge after the first."""
    samples = np.interp(np.asarray(reference, float)[1:], time, late)
    if len(samples) < cycles:
        raise waves.MeasureError(f"{len(samples)} late samples, fewer than {cycles}")
    return int(np.count_nonzero(samples[-cycles:] > vdd / 2))


def vctrl_kick_mv(time, vctrl, start, stop, step=PHASE_STEP):
    """Peak deviation of vctrl from its value at start over [start, stop], positive when it slows the ring for a late reference."""
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if not time[0] <= start < stop <= time[-1]:
        raise waves.MeasureError("the vctrl window lies outside the run")
    inside = (time >= start) & (time <= stop)
    deviation = vctrl[inside] - np.interp(start, time, vctrl)
    peak = deviation[np.argmax(np.abs(deviation))]
    return float(-np.sign(step) * peak * 1e3)


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop]; current is the source current, negative while the supply delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 3 or time[0] > start or time[-1] < stop:
        raise waves.MeasureError("the power window lies outside the run")
    energy = np.trapezoid(-current[inside], time[inside]) * vdd
    return float(energy / (time[inside][-1] - time[inside][0]))


def agreement_pct(model, transistors, step=PHASE_STEP, cycles=AGREEMENT_CYCLES):
    """Largest difference of the per-cycle skews over the first cycles, as a share of the phase step."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if len(model) < cycles or len(transistors) < cycles:
        raise waves.MeasureError(f"{len(model)} model and {len(transistors)} transistor cycles, fewer than {cycles}")
    return float(np.max(np.abs(model[:cycles] - transistors[:cycles])) / abs(step) * 100)


def rusage(text):
    """Accepted time points from ngspice's rusage output."""
    steps = re.findall(r"(?m)^Accepted timepoints\s*=\s*(\d+)", text)
    if not steps:
        raise waves.MeasureError("ngspice printed no accepted time points")
    return int(steps[-1])


def lock_figures(table, vdd, stop):
    """The lock figures of one run; the first divided edge opens the first comparison, and the phase step is its skew."""
    time = table["time"]
    reference, divided = rising(table, "v(ref)", vdd), rising(table, "v(xtop.div)", vdd)
    if not len(divided):
        raise waves.MeasureError("the divider gave no edge")
    first = divided[0]
    compared, skews = cycle_skews(reference, divided, first, end=stop)
    if len(compared) <= max(KICK_CYCLES, LATE_CYCLES, HOLD_PERIODS):
        raise waves.MeasureError(f"{len(compared)} compared cycles, too few for the lock figures")
    error, settle = frequency_error_pct(divided, first)
    figures = {
        "step_ps": skews[0] * 1e12,
        "freq_error_pct": error,
        "settle_us": settle * 1e6,
        "phase_error_ps": phase_error_ps(skews),
        "late_count": late_count(time, table["v(late)"], compared, vdd),
        "vctrl_kick_mv": vctrl_kick_mv(time, table["v(xtop.vctrl)"], first, compared[KICK_CYCLES]),
        "power_mw": mean_power(time, table["i(vsup)"], vdd, compared[-1 - HOLD_PERIODS], compared[-1]) * 1e3,
    }
    return figures, compared, skews


# model

def model_response(result):
    """The model's (reference edges, divided edges, time, vctrl), from its mapping of ref, div, time and vctrl."""
    names = ("ref", "div", "time", "vctrl")
    if not isinstance(result, dict):
        raise waves.MeasureError("the model's phase step gives no mapping")
    missing = [name for name in names if name not in result]
    if missing:
        raise waves.MeasureError(f"the model's phase step gives no {', '.join(missing)}")
    reference, divided, time, vctrl = (np.asarray(result[name], float) for name in names)
    if len(time) != len(vctrl) or len(time) < 2 or not all(np.all(np.isfinite(values)) for values in (reference, divided, time, vctrl)):
        raise waves.MeasureError("the model's vctrl does not match its time, or a value is not finite")
    return reference, divided, time, vctrl


def model_fit(corner, folder, band, ratio=RATIO):
    """The block fits that the model step needs, in the run folder's model folder."""
    fit = importlib.import_module("measure.fit")
    folder = Path(folder) / "model"
    folder.mkdir(exist_ok=True)
    return fit.fit_blocks(corner, folder, bands=[band], ratio=ratio, hz=target_hz(ratio))


def run_model(corner, folder, band, vctrl, first, fitted=None, ratio=RATIO):
    """The model's phase step; fitted, where given, returns the fits of a model_fit that the bench started earlier."""
    model = importlib.import_module("measure.model")
    fitted = model_fit(corner, folder, band, ratio) if fitted is None else fitted()
    stop = first + PHASE_STEP + MODEL_CYCLES * PERIOD
    return model_response(model.phase_step(fitted, Path(folder) / "model", ratio, band, vctrl, first, PHASE_STEP, stop))


def loop_stop(first, model_settle=None):
    """End of the transistor run: the agreement's cycles, or the model's settling with margin and the hold, whichever is longer."""
    cycles = AGREEMENT_CYCLES + 1
    if model_settle is not None:
        cycles = min(max(cycles, math.ceil(model_settle * SETTLE_MARGIN / PERIOD) + HOLD_PERIODS + 1), LONGEST_CYCLES)
    return first + PHASE_STEP + (cycles + 0.5) * PERIOD


def model_step(corner, folder, band, vctrl, first, fitted=None, ratio=RATIO):
    """The model's response and its settling time, or the reason why it did not run."""
    try:
        model = run_model(corner, folder, band, vctrl, first, fitted, ratio)
        _, settle = frequency_error_pct(model[1], model[1][0])
    except Exception as error:
        where = traceback.extract_tb(error.__traceback__)[-1]
        return None, None, f"the model did not run: {type(error).__name__} at {Path(where.filename).name}:{where.lineno}: {error}"
    return model, settle, None


def model_agreement(model, compared, skews, folder):
    """agreement_pct against the transistors' skews; the model's tables are written on the transistors' time."""
    reference, divided, time, vctrl = model
    model_compared, model_skews = cycle_skews(reference, divided, divided[0], end=time[-1])
    shift = compared[0] - skews[0] - divided[0]
    write_table(Path(folder) / "model_skew.txt", ["cycle", "time", "skew"], [np.arange(len(model_skews)), model_compared + shift, model_skews])
    write_table(Path(folder) / "model_vctrl.txt", ["time", "vctrl"], [time + shift, vctrl])
    return agreement_pct(model_skews, skews)


def write_table(path, names, columns):
    rows = np.column_stack([np.asarray(column, float) for column in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop")
    parser.add_argument("--ratio", type=int, default=RATIO, help=f"divider ratio N from 10 to 20, {RATIO} unless given")
    ratio = parser.parse_args(argv).ratio
    ratio_code(ratio)
    return ratio


def main(argv=None):
    ratio = arguments(sys.argv[1:] if argv is None else argv)
    corner = waves.corner()
    folder = Path(corner["dir"])
    vdd = corner["vdd"]
    waves.report("ratio", ratio)
    ring_names, rest_names = write_setup(corner, folder)
    failures = []

    # band and vctrl on the corner's own oscillator; the model's block fits need only the band, so
    # they run beside the rest of the preset and the start runs
    background, fitting = ThreadPoolExecutor(1), {}

    def chosen(band):
        started = time.monotonic()
        fitting["job"] = background.submit(lambda: (model_fit(corner, folder, band, ratio), time.monotonic() - started))

    band, vctrl, frequency = preset(folder, vdd, chosen=chosen, ratio=ratio)
    waves.report("preset_band", band)
    waves.report("preset_vctrl_v", vctrl)
    waves.report("preset_ghz", frequency / 1e9)
    step = 1 / (STEPS_PER_CYCLE * frequency)

    # the running ring, the pfd and pump at rest, and the first divided edge
    frequency, ring = ring_state(folder, band, vctrl, vdd, ratio, ring_names)
    waves.report("ring_ghz", frequency / 1e9)
    state, delay, first = start_run(folder, band, vctrl, vdd, step, ring, ratio, rest_names)
    waves.report("preset_nodes", len(state))
    waves.report("first_div_ns", first * 1e9)

    # the model from the same preset and step
    before = time.monotonic()
    model, model_settle, failure = model_step(corner, folder, band, vctrl, first, lambda: fitting["job"].result()[0], ratio)
    background.shutdown()
    if "job" in fitting and fitting["job"].exception() is None:
        waves.report("model_fit_s", fitting["job"].result()[1])
    waves.report("model_wait_s", time.monotonic() - before)
    failures += [failure] if failure else []

    # the whole transistor loop
    stop = loop_stop(first, model_settle)
    reference = reference_source(first + PHASE_STEP, delay, stop, vdd)
    table, text, seconds = run_deck("loop", folder, loop_lines(band, vctrl, state, reference, step, stop, ratio), minutes=40)
    check_preset(initial_solution(text), state)
    waves.report("loop_steps", rusage(text))
    waves.report("loop_cpu_s", seconds)

    figures, compared, skews = lock_figures(table, vdd, stop)
    if abs(figures["step_ps"] * 1e-12 - PHASE_STEP) > STEP_TOLERANCE:
        failures.append(f"the phase step reached the pfd as {figures['step_ps']:.1f} ps")
    for name, value in figures.items():
        waves.report(name, value)
    write_table(folder / "loop_skew.txt", ["cycle", "time", "skew"], [np.arange(len(skews)), compared, skews])
    grid = np.arange(0.0, table["time"][-1], PERIOD / 80)
    write_table(folder / "loop_vctrl.txt", ["time", "vctrl"], [grid, np.interp(grid, table["time"], table["v(xtop.vctrl)"])])

    # agreement with the model
    if model is not None:
        try:
            waves.report("agreement_pct", model_agreement(model, compared, skews, folder))
        except waves.MeasureError as error:
            failures.append(f"no agreement figure: {error}")

    waves.report("bench_cpu_s", waves.cpu_seconds())
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    waves.run_bench(main, "loop bench")
