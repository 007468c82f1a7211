"""The ring's phase noise at 1.0 GHz, from its impulse sensitivity and the noise of its devices.

The impulse sensitivity comes from small charge kicks on each ring node in one transient of the
free-running ring. The device noise comes from .noise runs of the ring held at points of its cycle,
and the sign of each device's path into the ring nodes from an ac run of a test source across its
channel. Both combine as in Hajimiri and Lee's treatment of cyclostationary noise.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from measure import deck, waves
from measure.pump import definitions, flattened

ROOT = Path(__file__).resolve().parent.parent
RING_DECK = ROOT / "benches/noise_ring.sp"
HELD_DECK = ROOT / "benches/noise_held.sp"
DRIVERS = ROOT / "benches/drivers.spice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

TARGET_HZ = 1.0e9
BANDS = 32
STEPS_PER_CYCLE = 200
# the band search and the control probe only rank bands and aim the quiet run, so they run at the
# 50 steps a cycle that a frequency needs
SEARCH_STEPS_PER_CYCLE = 50
SEARCH_CYCLES = 24
SEARCH_SKIP = 8
RUN_DOUBLINGS = 3
QUIET_CYCLES = 100
SETTLED = 1e-4
SETTLE_MARGIN = 5
FREQUENCY_TOLERANCE = 0.005
CONTROL_PROBE = 0.1
CONTROL_STEPS = 3
CONTROL_MARGIN = 0.1

PHASES = 16
KICK_CHARGE = 1e-15
KICK_RAMP = 2e-12
KICK_FLAT = 6e-12
KICK_SPACING = 6
KICK_SKIP = 2.5
KICK_SPAN = 2.5
KICK_GUARD = 0.1
LINEAR_FACTOR = 2.0
LINEAR_TOLERANCE = 0.1
FLOOR_SHARE = 0.05
SLOPE_SHIFT = 0.005
SLOPE_TOLERANCE = 0.1
LOCAL_SHARE = 0.9

VCO_PORTS_AT = ["vdd", "0", "vctrl", "vmid", "cal", "band4", "band3", "band2", "band1", "band0", "ib_vco", "ring"]
BIAS_PORTS_AT = ["vdd", "0", "en", "ib_cp", "ib_vco", "vmid"]
RING_PORTS = ["vdd", "vss", "pfx", "pcas", "pctl", "band4", "band3", "band2", "band1", "band0", "out"]
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITORS = ("cap_cmim",)
NOISY = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
SUPPLIES = ("vdd", "vss")
FLICKER = re.compile(r"flicker|1/f")
METERS = ("vring", "vbias")

# device groups of the ring's phase noise
GROUPS = ("stage", "bank", "fixed", "control", "bias")
FIXED_GATES = ("pfx", "pcas")
CONTROL_GATES = ("pctl",)
# vco_bias stays a schematic cell, so its devices are grouped by name
BIAS_CELL_GROUPS = (
    ("fixed", r"xpin|xcal[pn]|xrf|xbfn?|xpm|xnkc?|xpkd"),
    ("control", r"xcs[pn]|xt[vm][np]|xnct|xrct|xpcd"),
)


class Ring:
    """The ring's nodes and the noisy devices of the oscillator and its bias, named as in the bench.

    The oscillator vco comes from the parent files and its cells vco_bias and ring from the netlist,
    whose ring may be the schematic or the extracted layout.
    """

    def __init__(self, netlist, parents=deck.PARENT_CELLS):
        texts = [Path(netlist).read_text()] + [(deck.ROOT / path).read_text() for path in parents]
        found = definitions("\n".join(texts).lower())
        missing = [name for name in ("vco", "vco_bias", "ring", "bias") if name not in found]
        if missing:
            raise waves.MeasureError(f"no subcircuit {', '.join(missing)} in the netlist and its parents")
        self.vco_ports, vco_cells = found["vco"][0], found["vco"][1]
        self.bias_ports = found["bias"][0]
        if len(self.vco_ports) != len(VCO_PORTS_AT) or len(self.bias_ports) != len(BIAS_PORTS_AT):
            raise waves.MeasureError("the vco or bias subcircuit does not have the ports that the noise benches drive")
        if found["ring"][0] != RING_PORTS:
            raise waves.MeasureError(f"the ring's ports are {' '.join(found['ring'][0])}, not {' '.join(RING_PORTS)}")

        ring_name, ring_nets = instance_of(vco_cells, "ring")
        cell_name, _ = instance_of(vco_cells, "vco_bias")
        ring_body = flattened(found, "ring")
        nodes = ring_nodes(ring_body, "out")
        inside = [dict(zip(RING_PORTS, ring_nets)).get(node, f"{ring_name}.{node}") for node in nodes]
        self.names = [self.net("xvco", self.vco_ports, VCO_PORTS_AT, node) for node in inside]

        groups = {f"{ring_name}.{name}": group for name, group in ring_groups(ring_body, nodes).items()}
        groups.update({f"{cell_name}.{name}": group for name, group in bias_cell_groups(flattened(found, "vco_bias")).items()})
        self.devices, self.groups = [], {}
        for instance, ports, nets, body in (("xvco", self.vco_ports, VCO_PORTS_AT, flattened(found, "vco")),
                                            ("xbias", self.bias_ports, BIAS_PORTS_AT, flattened(found, "bias"))):
            for name, first, second in channels(body):
                path = f"{instance}.{name}"
                group = "bias" if instance == "xbias" else groups.get(name)
                if group is None:
                    raise waves.MeasureError(f"device {path} falls in no noise group")
                self.devices.append((path, self.net(instance, ports, nets, first), self.net(instance, ports, nets, second)))
                self.groups[path] = group
        if not self.devices:
            raise waves.MeasureError("the oscillator and bias have no noisy device")

    @staticmethod
    def net(instance, ports, nets, node):
        node = node.lower()
        if node in ports:
            return nets[ports.index(node)]
        return f"{instance}.{node}"


def instance_of(body, cell):
    """Name and nets of the one instance of cell among a subcircuit's lines."""
    found = []
    for line in body:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if words[0][0] == "x" and plain[-1] == cell:
            found.append((words[0], plain[1:-1]))
    if len(found) != 1:
        raise waves.MeasureError(f"{len(found)} instances of {cell} in the oscillator, not one")
    return found[0]


def device_terminals(words, models):
    """Model and terminals of a device line whose model is one of models, or None for another line."""
    model = next((word for word in words[1:] if word in models), None)
    if model is None:
        return None
    count = NOISY.get(model, 2)
    nodes = words[1:words.index(model)]
    if len(nodes) != count:
        raise waves.MeasureError(f"{words[0]} has {len(nodes)} terminals, not {count}")
    return model, nodes


def channels(body):
    """Noisy devices of a flattened body, as (name, drain-side net, source-side net); a shorted channel is silent."""
    found = []
    for line in body:
        words = line.split()
        device = device_terminals(words, NOISY)
        if device is None:
            continue
        model, nodes = device
        first, second = nodes[0], nodes[2] if model in TRANSISTORS else nodes[1]
        if first != second:
            found.append((words[0], first, second))
    return found


def ring_groups(body, nodes):
    """Noise group of every transistor and capacitor of the ring leaf, from its connections.

    stage: gate and one side of the channel on ring nodes. bank: the band capacitors and the
    transistors whose channel reaches a capacitor's plate. fixed and control: the transistors gated
    by the rail sources' gates. An extracted ring lists drain and source in either order and its
    fingers one by one, so the channel's two sides are treated alike. Parasitic capacitors and
    shorted channels are left out, and any other device, or one that falls in two groups, fails.
    """
    nodes = set(nodes)
    devices, plates = [], set()
    for line in body:
        words = line.split()
        if words[0][0] == "c":
            continue
        device = device_terminals(words, (*NOISY, *CAPACITORS))
        if device is None:
            raise waves.MeasureError(f"ring device {words[0]} has no model that the noise groups know")
        model, terminals_at = device
        if model in CAPACITORS:
            ends = [node for node in terminals_at if node not in nodes]
            if len(ends) == 1 and ends[0] not in SUPPLIES:
                plates.add(ends[0])
        devices.append((words[0], model, terminals_at))

    found = {}
    for name, model, terminals_at in devices:
        if model in CAPACITORS:
            fits = ["bank"] if sum(node in nodes for node in terminals_at) == 1 else []
        elif model in TRANSISTORS:
            drain, gate, source = terminals_at[:3]
            if drain == source:
                continue
            channel = {drain, source}
            fits = [group for group, test in (("stage", gate in nodes and bool(channel & nodes)),
                                              ("bank", bool(channel & plates)),
                                              ("fixed", gate in FIXED_GATES),
                                              ("control", gate in CONTROL_GATES)) if test]
        else:
            fits = []
        if len(fits) != 1:
            raise waves.MeasureError(f"ring device {name} falls in {len(fits)} noise groups, not one")
        found[name] = fits[0]
    return found


def bias_cell_groups(body):
    """Noise group of every noisy device of vco_bias, by its name."""
    found = {}
    for name, _, _ in channels(body):
        fits = [group for group, pattern in BIAS_CELL_GROUPS if re.fullmatch(pattern, name)]
        if len(fits) != 1:
            raise waves.MeasureError(f"vco_bias device {name} falls in {len(fits)} noise groups, not one")
        found[name] = fits[0]
    return found


def ring_nodes(body, output):
    """Nodes of the inverter ring that closes on output, from the gate-to-channel links of its transistors."""
    links = {}
    for line in body:
        words = line.split()
        device = device_terminals(words, TRANSISTORS)
        if device is None:
            continue
        drain, gate, source = device[1][:3]
        for side in (drain, source):
            if side != gate and side not in SUPPLIES and gate not in SUPPLIES:
                links.setdefault(gate, set()).add(side)
    paths, seen = [[output]], {output}
    while paths:
        grown = []
        for path in paths:
            for node in sorted(links.get(path[-1], ())):
                if node == output:
                    if len(path) % 2 == 1 and len(path) >= 3:
                        return path[1:] + [output]
                elif node not in seen:
                    seen.add(node)
                    grown.append(path + [node])
        paths = grown
    raise waves.MeasureError(f"no inverter ring closes on {output} in the vco subcircuit")


# run folder

def setup(corner, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise waves.MeasureError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    includes = [corner["header"], corner["netlist"], *(deck.ROOT / path for path in deck.PARENT_CELLS), DRIVERS]
    (folder / "noise_setup.spice").write_text("".join(f".include {path}\n" for path in includes))


def run_deck(deck, folder, run_name, lines, minutes):
    folder = Path(folder).resolve()
    (folder / run_name).write_text("\n".join(lines) + "\n")
    local = folder / deck.name
    local.write_text(deck.read_text())
    return waves.ngspice(local.name, folder, minutes=minutes)


def band_params(band, vctrl):
    if not 0 <= band < BANDS:
        raise waves.MeasureError(f"band {band} is outside 0 to {BANDS - 1}")
    bits = {f"bit{index}": (band >> index) & 1 for index in range(5)}
    return [f".param {name}={value}" for name, value in bits.items()] + [f".param vctrl={vctrl:.6f}"]


# free-running ring

def ring_run(folder, ring, band, vctrl, step, stop, kicks=()):
    lines = band_params(band, vctrl) + [f".param step={step:.6g}", f".param stop={stop:.6g}"]
    lines += [".save " + " ".join(f"v({name})" for name in ring.names) + " " + " ".join(f"i({meter})" for meter in METERS)]
    lines += [kick_source(index, ring.names[node], time, charge) for index, (node, time, charge) in enumerate(kicks)]
    run_deck(RING_DECK, folder, "noise_ring_run.spice", lines, minutes=10)
    table = waves.read_table(folder / "noise_ring.txt")
    for name in ring.names:
        if name not in table:
            raise waves.MeasureError(f"the ring run wrote no v({name})")
        table[f"v({name})"] = table.pop(name)
    return table


def supply_power(table, name, vdd, since):
    """Mean power from vdd into the oscillator and its bias over the whole periods after since, in W."""
    edges = waves.crossings(table["time"], table[f"v({name})"], vdd / 2, "rise")
    edges = edges[edges >= since]
    if len(edges) < 4:
        raise waves.MeasureError(f"{len(edges)} ring edges after {since * 1e9:.1f} ns, too few for the power")
    total = 0.0
    for meter in METERS:
        column = next((key for key in (f"i({meter})", f"{meter}#branch") if key in table), None)
        if column is None:
            raise waves.MeasureError(f"the ring run wrote no current of {meter}")
        inside = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
        time, current = table["time"][inside], table[column][inside]
        total += np.trapezoid(current, time) / (time[-1] - time[0])
    if not total > 0:
        raise waves.MeasureError(f"the oscillator and bias draw {total!r} A")
    return total * vdd


def group_shares(groups, parts):
    """Each group's part of the phase noise, in percent, from every device's group and part."""
    parts = np.asarray(parts, float)
    if len(groups) != len(parts) or not len(parts):
        raise waves.MeasureError(f"{len(parts)} noise parts for {len(groups)} devices")
    if not np.all(np.isfinite(parts)) or np.any(parts < 0) or not np.sum(parts) > 0:
        raise waves.MeasureError("the devices' noise parts are not finite and positive")
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown:
        raise waves.MeasureError(f"no noise group {', '.join(unknown)}")
    found = {name: 0.0 for name in GROUPS}
    for group, part in zip(groups, parts):
        found[group] += part
    return {name: value / np.sum(parts) * 100 for name, value in found.items()}


def kick_source(index, node, time, charge):
    current = charge / (KICK_FLAT + KICK_RAMP)
    points = [(0, 0), (time, 0), (time + KICK_RAMP, current), (time + KICK_RAMP + KICK_FLAT, current),
              (time + 2 * KICK_RAMP + KICK_FLAT, 0)]
    words = " ".join(f"{t:.9e} {value:.6g}" for t, value in points)
    return f"ikick{index} 0 {node} pwl({words})"


def ring_frequency(table, name, vdd, skip):
    """Frequency from the rising edges after the first skip periods."""
    edges = waves.crossings(table["time"], table[f"v({name})"], vdd / 2, "rise")
    if len(edges) < skip + 4:
        raise waves.MeasureError(f"{len(edges)} ring periods, fewer than {skip + 4}")
    edges = edges[skip:]
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settle_time(edges, tolerance=SETTLED, tail=10):
    """End of the last period that differs from the mean of the last tail periods by more than tolerance."""
    periods = np.diff(edges)
    if len(periods) < 2 * tail:
        raise waves.MeasureError(f"{len(periods)} periods, too few to judge settling")
    final = np.mean(periods[-tail:])
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    if len(outside) and outside[-1] >= len(periods) - tail:
        raise waves.MeasureError("the ring's period is still moving at the end of the quiet run")
    return float(edges[outside[-1] + 1] if len(outside) else edges[0]), float(final)


def ring_at(folder, ring, band, vctrl, step, stop, vdd):
    """A run of the ring and its frequency; a slow band holds too few periods in a run sized for 1.0 GHz, so the run doubles until it has them."""
    for _ in range(RUN_DOUBLINGS + 1):
        table = ring_run(folder, ring, band, vctrl, step, stop)
        edges = waves.crossings(table["time"], table[f"v({ring.names[-1]})"], vdd / 2, "rise")
        if len(edges) >= SEARCH_SKIP + 4:
            return table, ring_frequency(table, ring.names[-1], vdd, SEARCH_SKIP)
        stop *= 2
    raise waves.MeasureError(f"band {band} at {vctrl:.3f} V: {len(edges)} ring periods in {stop / 2 * 1e9:.0f} ns, fewer than {SEARCH_SKIP + 4}")


def find_ring(corner, folder, ring, log):
    """Band and vctrl of 1.0 GHz, and a quiet run there: period, settled time and node waveforms."""
    vdd = corner["vdd"]
    vmid = vdd / 2
    search_step = 1 / TARGET_HZ / SEARCH_STEPS_PER_CYCLE
    search_stop = SEARCH_CYCLES / TARGET_HZ

    def at(band, vctrl, stop, step):
        return ring_at(folder, ring, band, vctrl, step, stop, vdd)

    band, seen = waves.nearest_band(lambda code: at(code, vmid, search_stop, search_step)[1], TARGET_HZ, BANDS)
    log("band search at vmid: " + ", ".join(f"{code}: {value / 1e9:.4f}" for code, value in sorted(seen.items())) + " GHz")
    points = [(vmid, seen[band])]
    probe = vmid + (CONTROL_PROBE if seen[band] < TARGET_HZ else -CONTROL_PROBE)
    points.append((probe, at(band, probe, search_stop, search_step)[1]))
    quiet_stop = QUIET_CYCLES / TARGET_HZ
    for _ in range(CONTROL_STEPS):
        vctrl = waves.control_for(TARGET_HZ, points[-2:])
        if not CONTROL_MARGIN <= vctrl <= vdd - CONTROL_MARGIN:
            raise waves.MeasureError(f"band {band} needs vctrl = {vctrl:.3f} V for 1.0 GHz")
        step = 1 / points[-1][1] / STEPS_PER_CYCLE
        table, frequency = at(band, vctrl, quiet_stop, step)
        points.append((vctrl, frequency))
        if abs(frequency / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            break
    else:
        raise waves.MeasureError(f"vctrl not found for 1.0 GHz in {CONTROL_STEPS} steps, last {frequency / 1e9:.4f} GHz")
    edges = waves.crossings(table["time"], table[f"v({ring.names[-1]})"], vdd / 2, "rise")
    settled, period = settle_time(edges)
    log(f"ring at band {band}, vctrl {vctrl:.4f} V: {1 / period / 1e9:.5f} GHz, settled after {settled * 1e9:.1f} ns")
    (folder / "noise_ring.txt").rename(folder / "noise_quiet.txt")
    return band, vctrl, period, settled, step, table


# impulse sensitivity

def kick_plan(nodes, phases=PHASES, charge=KICK_CHARGE, linear_at=(0, 0)):
    """Kicks as (node, phase in cycles, charge), one interval each; None marks an interval without a kick.

    Every node gets every phase once; one phase of one node gets a second kick of twice the charge,
    and two intervals stay empty to show the numerical floor.
    """
    plan = [None]
    for phase in range(phases):
        for node in range(nodes):
            plan.append((node, phase / phases, charge))
        if phase == phases // 2:
            plan.append(None)
            node, phase_index = linear_at
            plan.append((node, phase_index / phases, LINEAR_FACTOR * charge))
    return plan


def kick_times(plan, reference, period, spacing=KICK_SPACING):
    """Kick time of each planned interval after the reference edge, and the run's stop."""
    times = [reference + (index * spacing + (entry[1] if entry else 0.0)) * period for index, entry in enumerate(plan)]
    return times, reference + (len(plan) * spacing + 1) * period


def step_fit(series, kicks, period, skip=KICK_SKIP, span=KICK_SPAN):
    """Edge shift at each kick, from the edges just before it and those after the ring has recovered.

    series holds one array of edge times for each ring node and edge direction. Around each kick the
    edges are fitted as each series' offset, one local period and a step at the kick. The edges of
    span periods before the kick and of span periods after skip periods are used, so a slow drift of
    the period costs little. Edges just before the kick are left out too, since an edge just after it
    can be pulled ahead of it. Returns the shifts and the rms residual of all the local fits.
    """
    kicks = np.asarray(kicks, float)
    shifts, squares, count = [], 0.0, 0
    for index, kick in enumerate(kicks):
        end = kick + (skip + span) * period
        if index + 1 < len(kicks):
            end = min(end, kicks[index + 1])
        rows, times = [], []
        for number, edges in enumerate(series):
            edges = np.asarray(edges, float)
            for position, time in enumerate(edges):
                before = kick - span * period <= time < kick - KICK_GUARD * period
                after = kick + skip * period < time <= end
                if before or after:
                    offsets = np.zeros(len(series))
                    offsets[number] = 1.0
                    rows.append(np.concatenate((offsets, [position, float(after)])))
                    times.append(time)
        rows, times = np.array(rows), np.array(times)
        used = np.any(rows[:, :len(series)] != 0, axis=0) if len(rows) else np.zeros(len(series), bool)
        if len(times) < 12 or not np.any(rows[:, -1]) or np.all(rows[:, -1]):
            raise waves.MeasureError(f"kick {index} at {kick * 1e9:.3f} ns has too few edges around it")
        rows = np.concatenate((rows[:, :len(series)][:, used], rows[:, len(series):]), axis=1)
        solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
        squares += float(np.sum((rows @ solution - times) ** 2))
        count += len(times)
        shifts.append(float(solution[-1]))
    return np.array(shifts), math.sqrt(squares / count)


def kick_phases(edges, kicks, period):
    """Phase of each kick in cycles after the last rising edge of the reference node before it."""
    edges = np.asarray(edges, float)
    phases = []
    for time in kicks:
        before = edges[edges < time]
        if not len(before):
            raise waves.MeasureError("a kick comes before the first reference edge")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


def isf_stats(phases, values):
    """Cycle mean and rms of a periodic function sampled at phases in cycles, by the periodic trapezoid rule."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if len(phases) < 4 or len(phases) != len(values) or not np.all(np.isfinite(values)):
        raise waves.MeasureError("an impulse sensitivity needs four or more finite samples")
    order = np.argsort(phases % 1.0)
    x, y = phases[order] % 1.0, values[order]
    if np.any(np.diff(x) <= 0):
        raise waves.MeasureError("two samples of an impulse sensitivity share one phase")
    xs = np.concatenate((x, [x[0] + 1.0]))
    ys = np.concatenate((y, [y[0]]))
    width = np.diff(xs)
    mean = float(np.sum(width * (ys[:-1] + ys[1:]) / 2))
    square = float(np.sum(width * (ys[:-1] ** 2 + ys[1:] ** 2) / 2))
    return mean, math.sqrt(square)


def periodic_interp(phases, values, at):
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    return np.interp(np.asarray(at, float) % 1.0, np.concatenate(([x[-1] - 1], x, [x[0] + 1])),
                     np.concatenate(([y[-1]], y, [y[0]])))


def isf_from_shifts(plan, shifts, phases, frequency, nodes):
    """Phase per injected charge (rad/C) of every node at its kick phases, the floor and the linearity ratio.

    The ratio compares the kick of larger charge with the single-charge sensitivity of its node
    interpolated at its own phase, and is 1 for a linear response.
    """
    per_node = {node: ([], []) for node in range(nodes)}
    floor, larger = [], None
    for entry, shift, phase in zip(plan, shifts, phases):
        if entry is None:
            floor.append(abs(shift))
            continue
        node, _, charge = entry
        value = -2 * math.pi * frequency * shift / charge
        if charge == KICK_CHARGE:
            per_node[node][0].append(phase)
            per_node[node][1].append(value)
        else:
            larger = (node, phase, value)
    if larger is None or not floor:
        raise waves.MeasureError("the plan has no larger kick or no empty interval")
    node, phase, value = larger
    expected = float(periodic_interp(*per_node[node], [phase])[0])
    return per_node, max(floor), value / expected


def check_kicks(shifts, floor, ratio):
    largest = float(np.max(np.abs(shifts)))
    if not largest > 0 or floor > FLOOR_SHARE * largest:
        raise waves.MeasureError(f"the kicks' largest shift {largest * 1e15:.1f} fs is not clear of the floor {floor * 1e15:.1f} fs")
    if abs(ratio - 1) > LINEAR_TOLERANCE:
        raise waves.MeasureError(f"{LINEAR_FACTOR:g} times the charge gave {ratio * LINEAR_FACTOR:.3f} times the shift, so the kicks are not linear")


def measure_isf(corner, folder, ring, band, vctrl, period, settled, step, quiet, log):
    """Impulse sensitivity of every ring node from one kicked transient that repeats the quiet run's start."""
    vdd = corner["vdd"]
    reference_edges = waves.crossings(quiet["time"], quiet[f"v({ring.names[-1]})"], vdd / 2, "rise")
    later = reference_edges[reference_edges >= settled + SETTLE_MARGIN * period]
    if not len(later):
        raise waves.MeasureError("the quiet run has no settled reference edge")
    reference = float(later[0])
    own = waves.crossings(quiet["time"], quiet[f"v({ring.names[0]})"], vdd / 2, "rise")
    own_phase = ((own[own >= reference][0] - reference) / period) % 1.0
    # the larger kick goes one phase step ahead of the node's own rising edge, where its sensitivity is large
    plan = kick_plan(len(ring.names), linear_at=(0, (int(round(own_phase * PHASES)) - 1) % PHASES))
    times, stop = kick_times(plan, reference + period, period)
    kicks = [(entry[0], time, entry[2]) if entry else (0, time, 0.0) for entry, time in zip(plan, times)]
    table = ring_run(folder, ring, band, vctrl, step, stop, kicks)
    series = [waves.crossings(table["time"], table[f"v({name})"], vdd / 2, edge) for name in ring.names for edge in ("rise", "fall")]
    series = [edges[edges > reference - 0.5 * period] for edges in series]
    shifts, residual = step_fit(series, times, period)
    phases = kick_phases(series[-2], times, period)
    per_node, floor, ratio = isf_from_shifts(plan, shifts, phases, 1 / period, len(ring.names))
    check_kicks(shifts, floor, ratio)
    log(f"{sum(entry is not None for entry in plan)} kicks of {KICK_CHARGE * 1e15:g} fC in {len(plan)} intervals: largest shift {np.max(np.abs(shifts)) * 1e15:.0f} fs, "
        f"floor {floor * 1e15:.1f} fs, fit residual {residual * 1e15:.1f} fs, "
        f"{LINEAR_FACTOR:g} times the charge gave {ratio * LINEAR_FACTOR:.3f} times the shift")
    return per_node


# device noise at points of the cycle

def read_raw(path):
    """Names and real values of an ascii rawfile's first plot, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"{path.name}: no such rawfile")
    text = path.read_text()
    found = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)\s*\nVariables:\s*\n(.*?)\nValues:\s*\n(.*)", text, re.S)
    if not found:
        raise waves.MeasureError(f"{path.name}: not an ascii rawfile")
    count, points = int(found[1]), int(found[2])
    names = []
    for line in found[3].split("\n"):
        fields = line.strip("\n").split("\t")
        if len(fields) >= 3 and fields[1].strip().isdigit():
            names.append(fields[2])
    if len(names) != count:
        raise waves.MeasureError(f"{path.name}: {len(names)} variable names for {count}")
    words = found[4].split()
    if len(words) < points * (count + 1):
        raise waves.MeasureError(f"{path.name}: {len(words)} values for {points} points of {count}")
    try:
        values = np.array([float(word.split(",")[0]) for word in words[:points * (count + 1)]]).reshape(points, count + 1)
    except ValueError as error:
        raise waves.MeasureError(f"{path.name}: unparsed value ({error})") from None
    return names, values[:, 1:]


def device_noise(names, values, devices):
    """Per device, the white and flicker power densities into the held node at each frequency (A^2/Hz)."""
    if "frequency" not in names:
        raise waves.MeasureError("the noise plot has no frequency")
    frequency = values[:, names.index("frequency")]
    white, flicker = {}, {}
    for device in devices:
        prefix = f"onoise_n.{device}."
        columns = [index for index, name in enumerate(names) if name.startswith(prefix)]
        if not columns:
            raise waves.MeasureError(f"the noise plot has no entry for {device}")
        total = min(columns, key=lambda index: len(names[index]))
        parts = [index for index in columns if index != total]
        if any(not re.match(re.escape(names[total]) + r"[_ ]", names[index]) for index in parts):
            raise waves.MeasureError(f"the noise plot's entries for {device} do not share one total")
        power = values[:, total] ** 2
        slow = sum((values[:, index] ** 2 for index in parts if FLICKER.search(names[index][len(names[total]):])), np.zeros(len(frequency)))
        flicker[device] = slow
        white[device] = np.maximum(power - slow, 0.0)
    return frequency, white, flicker


def transfers(text, count, nodes):
    """Signed transfer of each test source into the held nodes, from the echoed lines of the held run."""
    found = {}
    for match in re.finditer(r"(?m)^transfer[ \t]+(\S+)((?:[ \t]+\S+)+)[ \t]*$", text):
        try:
            index = int(float(match[1]))
            row = [float(word) for word in match[2].split()]
        except ValueError:
            raise waves.MeasureError(f"unparsed transfer line: {match[0].strip()}") from None
        if len(row) != nodes:
            raise waves.MeasureError(f"transfer line {index} has {len(row)} values, not {nodes}")
        found[index] = row
    if sorted(found) != list(range(1, count + 1)):
        raise waves.MeasureError(f"{len(found)} transfer lines for {count} test sources")
    return np.array([found[index] for index in range(1, count + 1)])


def check_solver(text):
    """The log of a .noise run, which must have used the sparse solver, since KLU gives wrong noise."""
    if not re.search(r"(?i)using sparse", text) or re.search(r"(?i)using klu", text):
        raise waves.MeasureError("a noise run did not use the sparse solver")
    return text


def shared_sources(devices):
    """Net pairs of the test sources, the one that each device uses and the sign of its orientation on it.

    Devices whose channels join the same two nets share one test source, since the transfer depends
    on the nets alone; an extracted ring lists every finger apart, often with drain and source swapped.
    """
    pairs, shared, signs = {}, [], []
    for _, first, second in devices:
        if (second, first) in pairs:
            shared.append(pairs[(second, first)])
            signs.append(-1.0)
        else:
            shared.append(pairs.setdefault((first, second), len(pairs)))
            signs.append(1.0)
    return list(pairs), np.array(shared, int), np.array(signs)


def held_run(folder, ring, band, vctrl, levels, devices, label):
    lines = band_params(band, vctrl)
    for index, (name, level) in enumerate(zip(ring.names, levels), start=1):
        lines += [f"vh{index} h{index} 0 {level:.6f}", f"vs{index} h{index} {name} 0", f"hs{index} s{index} 0 vs{index} 1"]
    pairs, shared, signs = shared_sources(devices)
    for index, (first, second) in enumerate(pairs, start=1):
        lines.append(f"it{index} {first} {second} dc 0 ac 0")
    lines.append(f".csparam tests={len(pairs)}")
    text = check_solver(run_deck(HELD_DECK, folder, "noise_held_run.spice", lines, minutes=5))
    paths = [device for device, _, _ in devices]
    per_node = []
    for index in range(1, len(ring.names) + 1):
        path = folder / f"noise_held_{index}.raw"
        names, values = read_raw(path)
        per_node.append(device_noise(names, values, paths))
        path.rename(folder / f"noise_held_{label}_{index}.raw")
    frequency = per_node[0][0]
    if any(not np.allclose(entry[0], frequency) for entry in per_node):
        raise waves.MeasureError("the held nodes' noise runs have different frequencies")
    # a held source takes up what a device injects, so the injected current is the negative of its current
    paths_in = -transfers(text, len(pairs), len(ring.names))[shared] * signs[:, None]
    white = np.array([[entry[1][device] for entry in per_node] for device in paths])
    flicker = np.array([[entry[2][device] for entry in per_node] for device in paths])
    return frequency, white, flicker, paths_in


def phase_noise(sensitivity, white, flicker, signs, frequency, top):
    """One-sided phase noise (rad^2/Hz) at each frequency, and the part of each device in it.

    sensitivity is [point, node] in rad/C; white and flicker are [point, device, node, frequency] in
    A^2/Hz; signs is [point, device, node], the signed low-frequency path of each device's channel
    current into each node, of which only the sign is used here. A device's noise at low offsets reaches the phase through
    the cycle mean of its weighted path, coherently along the cycle; its white noise near the
    harmonics through the variance of that path along the cycle, taken with its noise at top (the
    frequency index nearest the carrier).
    """
    sensitivity, white, flicker, signs = (np.asarray(array, float) for array in (sensitivity, white, flicker, signs))
    direction = np.where(signs >= 0, 1.0, -1.0)[..., None]
    weight = sensitivity[:, None, :, None]
    slow_white = np.sum(weight * direction * np.sqrt(white), axis=2)
    slow_flicker = np.sum(weight * direction * np.sqrt(flicker), axis=2)
    fast = slow_white[..., top]
    per_device = (np.mean(slow_white, axis=0) ** 2 + np.mean(slow_flicker, axis=0) ** 2
                  + np.var(fast, axis=0)[:, None])
    angular = (2 * np.pi * np.asarray(frequency, float)) ** 2
    return np.sum(per_device, axis=0) / angular, per_device / angular


def frequency_slope(sensitivity, paths):
    """Predicted change of the ring's angular frequency per ampere of dc current through one device's channel.

    sensitivity is [point, node] in rad/C and paths is [point, node], the device's signed transfer into
    each held node; the cycle mean of their product is the slow term that carries the device's flicker.
    """
    return float(np.mean(np.sum(np.asarray(sensitivity, float) * np.asarray(paths, float), axis=1)))


def check_slope(predicted, measured, tolerance=SLOPE_TOLERANCE):
    if not predicted != 0 or abs(measured / predicted - 1) > tolerance:
        raise waves.MeasureError(f"the impulse sensitivity predicts {predicted / 2 / math.pi:.4g} Hz/A for the largest device, "
                                 f"the ring moved {measured / 2 / math.pi:.4g} Hz/A")


def slope_run(corner, folder, ring, band, vctrl, step, device, current, quiet_hz):
    """Angular frequency change per ampere for a dc current through one device's channel, against the quiet run."""
    _, first, second = device
    lines = band_params(band, vctrl) + [f".param step={step:.6g}", f".param stop={QUIET_CYCLES / TARGET_HZ:.6g}"]
    lines += [".save " + " ".join(f"v({name})" for name in ring.names), f"islope {first} {second} dc {current:.6g}"]
    run_deck(RING_DECK, folder, "noise_ring_run.spice", lines, minutes=10)
    table = waves.read_table(folder / "noise_ring.txt")
    if ring.names[-1] not in table:
        raise waves.MeasureError(f"the slope run wrote no v({ring.names[-1]})")
    table[f"v({ring.names[-1]})"] = table.pop(ring.names[-1])
    moved = ring_frequency(table, ring.names[-1], corner["vdd"], QUIET_CYCLES // 2)
    return 2 * math.pi * (moved - quiet_hz) / current


def local_devices(paths, share=LOCAL_SHARE):
    """Devices whose channel current reaches essentially one ring node, the ring's own stages, as opposed to its bias.

    paths is [point, device, node]; a device is local when one node takes share or more of its summed path.
    """
    weight = np.sum(np.abs(np.asarray(paths, float)), axis=0)
    total = np.sum(weight, axis=1)
    return (total > 0) & (np.max(weight, axis=1) >= share * total)


def cycle_levels(table, names, reference, period, points=PHASES):
    """Ring node voltages at points equally spaced in phase over the cycle that starts at reference."""
    moments = reference + np.arange(points) / points * period
    if moments[-1] > table["time"][-1]:
        raise waves.MeasureError("the quiet run ends inside the sampled cycle")
    return np.array([[float(np.interp(moment, table["time"], table[f"v({name})"])) for name in names] for moment in moments])


def vco_phase_noise(corner, folder, log):
    """The ring's free-running phase noise at 1.0 GHz against offset, with what it rests on."""
    ring = Ring(corner["netlist"])
    log(f"ring nodes {', '.join(ring.names)}")
    band, vctrl, period, settled, step, quiet = find_ring(corner, folder, ring, log)
    stages = [("search", waves.cpu_seconds())]
    per_node = measure_isf(corner, folder, ring, band, vctrl, period, settled, step, quiet, log)
    stages.append(("kicks", waves.cpu_seconds()))

    edges = waves.crossings(quiet["time"], quiet[f"v({ring.names[-1]})"], corner["vdd"] / 2, "rise")
    levels = cycle_levels(quiet, ring.names, float(edges[-3]), period)
    points = np.arange(PHASES) / PHASES
    sensitivity = np.array([periodic_interp(*per_node[node], points) for node in range(len(ring.names))]).T
    stats = [isf_stats(*per_node[node]) for node in range(len(ring.names))]
    for name, (mean, rms) in zip(ring.names, stats):
        log(f"impulse sensitivity of {name}: mean {mean * 1e-15:.4f}, rms {rms * 1e-15:.4f} rad/fC")

    devices = ring.devices
    collected = [held_run(folder, ring, band, vctrl, level, devices, index) for index, level in enumerate(levels)]
    stages.append(("held", waves.cpu_seconds()))
    frequency = collected[0][0]
    if any(not np.allclose(entry[0], frequency) for entry in collected):
        raise waves.MeasureError("the held runs have different frequencies")
    white, flicker, paths = (np.array([entry[part] for entry in collected]) for part in (1, 2, 3))
    top = int(np.argmin(np.abs(np.log(frequency * period))))
    total, per_device = phase_noise(sensitivity, white, flicker, paths, frequency, top)
    at_1mhz = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    ranked = np.argsort(-per_device[:, at_1mhz])
    groups = group_shares([ring.groups[device] for device, _, _ in devices], per_device[:, at_1mhz])
    power = supply_power(quiet, ring.names[-1], corner["vdd"], settled)
    log("groups at 1 MHz: " + ", ".join(f"{name} {value:.0f}%" for name, value in groups.items()))
    log("largest parts at 1 MHz: " + ", ".join(f"{devices[index][0]} {per_device[index, at_1mhz] / total[at_1mhz] * 100:.0f}%"
                                               for index in ranked[:6]))

    # the slow term is checked against the ring itself: a dc current through the largest device must move
    # the frequency as the impulse sensitivity and that device's transfers predict
    chosen = int(ranked[0])
    predicted = frequency_slope(sensitivity, paths[:, chosen, :])
    quiet_hz = ring_frequency(quiet, ring.names[-1], corner["vdd"], QUIET_CYCLES // 2)
    current = SLOPE_SHIFT * 2 * math.pi * quiet_hz / abs(predicted)
    measured = slope_run(corner, folder, ring, band, vctrl, step, devices[chosen], current, quiet_hz)
    log(f"dc check on {devices[chosen][0]}: predicted {predicted / 2 / math.pi:.4g} Hz/A, measured {measured / 2 / math.pi:.4g} Hz/A")
    check_slope(predicted, measured)
    stages.append(("slope", waves.cpu_seconds()))
    log("cpu seconds of the ring at the end of " + ", ".join(f"{name} {value:.1f}" for name, value in stages))
    return {
        "band": band, "vctrl": vctrl, "frequency": 1 / period, "offsets": frequency, "phase_noise": total,
        "isf": per_node, "isf_stats": stats, "names": ring.names, "levels": levels,
        "devices": [device for device, _, _ in devices], "per_device": per_device,
        "slope": (devices[chosen][0], predicted, measured), "local": local_devices(paths),
        "groups": groups, "power_w": power,
    }
