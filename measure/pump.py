"""Reference spur bench: PFD, pump and filter at both ends of the control window, with the oscillator gain measured in the same run."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import deck, waves
from measure.mondiv import mean_power

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 1.0e9
WINDOW_MARGIN = 0.35
BANDS = 32

KVCO_STEP = 0.04
# 50 steps a cycle up to 1.25 GHz; the faster bands are only ranked in the search
VCO_STEP = 16e-12
SEARCH_RUN = (16e-9, 6e-9)
GAIN_RUN = (26e-9, 8e-9)

CLOCK_START = 0.5e-9
CLOCK_EDGE = 100e-12
SEARCH_CYCLES = 6
RIPPLE_CYCLES = 8
SETTLE_CYCLES = 2
SAMPLE_LEAD = 1e-9
FIRST_SKEWS = (-10e-12, 10e-12)
DRIFT_TOLERANCE = 3e-6
SEARCH_LIMIT = 5
PERIODIC_TOLERANCE = 0.05

GAIN_DECK = "benches/pump_gain.sp"
SWEEP_DECK = "benches/pump_sweep.sp"
RIPPLE_DECK = "benches/pump_ripple.sp"

def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def definitions(text):
    """Ports and body lines of every subcircuit in a netlist, by name; of a name defined twice, the last."""
    found = {}
    for name, bodies in waves.netlist_parts(text)[0].items():
        head, *body, _ = bodies[-1]
        found[name] = ([word for word in head.lower().split()[2:] if "=" not in word], body)
    return found


def terminals(words):
    """The node words of a device or instance line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    if kind in "rclvi":
        return words[1:3]
    if kind == "m":
        return words[1:5]
    raise waves.MeasureError(f"no terminals known for device {words[0]}")


def flattened(found, name, seen=()):
    """Body of a subcircuit with the instances of the netlist's own subcircuits expanded, named as ngspice names them."""
    if name in seen:
        raise waves.MeasureError(f"subcircuit {name} contains itself")
    body = found[name][1]
    lines = []
    for line in body:
        words = line.split()
        inner = words[-1].lower() if words[0][0].lower() == "x" else None
        if inner not in found:
            lines.append(line)
            continue
        nodes = terminals(words)
        inner_ports = found[inner][0]
        if len(nodes) != len(inner_ports) or len(words) != len(nodes) + 2:
            raise waves.MeasureError(f"instance {words[0]} of {inner} does not match its {len(inner_ports)} ports")
        mapping = dict(zip(inner_ports, nodes))
        for device in flattened(found, inner, (*seen, name)):
            parts = device.split()
            count = len(terminals(parts))
            renamed = [mapping.get(node.lower(), node if node == "0" else f"{words[0]}.{node}") for node in parts[1:1 + count]]
            lines.append(" ".join([f"{words[0]}.{parts[0]}", *renamed, *parts[1 + count:]]))
    return lines


def subcircuit(text, name):
    """Ports and device lines of one subcircuit in a netlist, continuation lines joined and comments dropped.

    Instances of the netlist's own subcircuits are expanded, with devices and inner nets named as
    ngspice names them (xinput.xnct, xinput.vc), so a caller sees every device of the cell.
    """
    found = definitions(text)
    if name not in found:
        raise waves.MeasureError(f"the netlist has no complete subcircuit {name}")
    return found[name][0], flattened(found, name)


# oscillator gain

def bits(band):
    return [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]


def ring_frequencies(corner, folder, band, points, run):
    """Frequency at each control voltage; run gives the stop time and the settling left out."""
    stop, settle = run
    settings = {f"band{index}": high for index, high in zip((4, 3, 2, 1, 0), bits(band))}
    settings.update(step=f"{VCO_STEP:g}", stop=f"{stop:g}")
    found = []
    for index, point in enumerate(points):
        settings["vcontrol"] = f"{point:g}"
        deck.run(corner, GAIN_DECK, f"gain_{band}_{len(points)}_{index}.sp", settings, minutes=5)
        table = waves.read_table(folder / "pump_gain.txt")
        found.append(waves.frequency(table["time"], table["v(clk_int)"], corner["vdd"] / 2, start=settle, least=4))
    return found


def gain_points(low, high, step=KVCO_STEP):
    """Control voltages of the two gain pairs, one pair about each end of the window."""
    return [low - step / 2, low + step / 2, high - step / 2, high + step / 2]


def gain_pair(points, found):
    """Oscillator gain in Hz/V about each end of the window, from the frequencies at the four gain points."""
    if len(points) != 4 or len(found) != 4:
        raise waves.MeasureError(f"{len(found)} frequencies at {len(points)} points, four of each needed")
    gains = tuple((found[index + 1] - found[index]) / (points[index + 1] - points[index]) for index in (0, 2))
    if min(gains) <= 0:
        raise waves.MeasureError(f"frequency does not rise with vctrl ({', '.join(f'{value:.4g}' for value in found)} Hz)")
    return gains


def vco_gain(corner, folder):
    vdd = corner["vdd"]
    measured = {}

    def at_vmid(band):
        if band not in measured:
            measured[band] = ring_frequencies(corner, folder, band, [vdd / 2], SEARCH_RUN)[0]
        return measured[band]

    band, _ = waves.nearest_band(at_vmid, TARGET_HZ, BANDS)
    points = gain_points(*window(vdd))
    found = ring_frequencies(corner, folder, band, points, GAIN_RUN)
    return band, measured[band], gain_pair(points, found)


# pump currents

def current_table(path):
    table = waves.read_table(path)
    scale = next((name for name in table if name != "i(vforce)"), None)
    if scale is None or "i(vforce)" not in table:
        raise waves.MeasureError(f"{path}: no sweep and current columns")
    return table[scale], table["i(vforce)"]


def current_figures(vctrl, up, dn, vdd):
    """Up and dn currents at the window ends and at vmid (vdd/2), their mean at vmid, and the worst mismatch.

    The mismatch is the largest |up - dn| over the sweep points inside the window, in percent of the mean
    of the two at that point.
    """
    vctrl, up, dn = np.asarray(vctrl, float), np.asarray(up, float), -np.asarray(dn, float)
    low, high = window(vdd)
    if vctrl[0] > low + 1e-3 or vctrl[-1] < high - 1e-3:
        raise waves.MeasureError(f"the sweep covers {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, not the window {low:.3f} to {high:.3f} V")
    inside = (vctrl >= low - 1e-3) & (vctrl <= high + 1e-3)
    if np.any(up[inside] <= 0) or np.any(dn[inside] <= 0):
        raise waves.MeasureError("pump current has the wrong sign or is absent")
    figures = {}
    for name, point in (("low", low), ("mid", vdd / 2), ("high", high)):
        figures[f"up_{name}"] = float(np.interp(point, vctrl, up))
        figures[f"dn_{name}"] = float(np.interp(point, vctrl, dn))
    figures["icp"] = (figures["up_mid"] + figures["dn_mid"]) / 2
    share = np.abs(up[inside] - dn[inside]) / ((up[inside] + dn[inside]) / 2)
    figures["mismatch_pct"] = float(np.max(share) * 100)
    return figures


def pump_currents(corner, folder):
    tables = []
    for name, up_on in (("up", 1), ("dn", 0)):
        deck.run(corner, SWEEP_DECK, f"sweep_{name}.sp", {"up_on": up_on}, minutes=5)
        (folder / "pump_sweep.txt").replace(folder / f"sweep_{name}.txt")
        tables.append(current_table(folder / f"sweep_{name}.txt"))
    (vctrl, up), (vctrl_dn, dn) = tables
    if len(vctrl) != len(vctrl_dn) or not np.allclose(vctrl, vctrl_dn):
        raise waves.MeasureError("the up and dn sweeps do not share their points")
    return current_figures(vctrl, up, dn, corner["vdd"])


# ripple

def run_pump(corner, folder, start, skew, cycles, name):
    if CLOCK_START + skew < 0:
        raise waves.MeasureError(f"a skew of {skew * 1e12:.1f} ps puts the first div edge before the run")
    settings = {"vstart": f"{start:g}", "skew": f"{skew:.6g}", "cycles": cycles}
    deck.run(corner, RIPPLE_DECK, f"{name}.sp", settings, minutes=5)
    (folder / "pump_ripple.txt").replace(folder / f"{name}.txt")
    return waves.read_table(folder / f"{name}.txt")


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?")


def si(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise waves.MeasureError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def filter_ratio(netlist):
    """Capacitance on vctrl over that on the filter's inner node, from the cap_cmim areas of the filter subcircuit."""
    ports, body = subcircuit(Path(netlist).read_text(), "filter")
    area = {}
    for line in body:
        words = line.lower().split()
        if "cap_cmim" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plate = next(node for node in words[1:3] if node != ports[1])
        area[plate] = area.get(plate, 0.0) + si(values["w"]) * si(values["l"])
    inner = [node for node in area if node != ports[0]]
    if ports[0] not in area or len(inner) != 1:
        raise waves.MeasureError("the filter is not one capacitor on vctrl and one behind the resistor")
    return area[ports[0]] / area[inner[0]]


def samples(time, value, cycles):
    """Values just before each reference edge, from the settled cycles on."""
    moments = CLOCK_START + np.arange(SETTLE_CYCLES, cycles + 1) * PERIOD - SAMPLE_LEAD
    if moments[-1] > time[-1]:
        raise waves.MeasureError("the run ends before its last sample")
    return np.interp(moments, time, value)


def drift(time, vctrl, inner, ratio, cycles):
    """Net charge a reference cycle, as the change of vctrl (V) that it gives once shared between both capacitors.

    The stored charge is used, not vctrl alone, because a PFD that starts with one output asserted dumps charge
    into the small capacitor, and its share into the large one looks like drift for several cycles.
    """
    charge = (samples(time, inner, cycles) + ratio * samples(time, vctrl, cycles)) / (1 + ratio)
    return float(np.polyfit(np.arange(len(charge)), charge, 1)[0])


def input_skew(table, vdd, count):
    """Mean div-minus-ref delay at the PFD inputs over the last count edges."""
    ref = waves.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    div = waves.crossings(table["time"], table["v(div)"], vdd / 2, "rise")
    if len(ref) < count or len(div) < count:
        raise waves.MeasureError(f"{len(ref)} ref and {len(div)} div edges, fewer than {count}")
    return float(np.mean(div[-count:] - ref[-count:]))


def charge_slope(x0, y0, x1, y1):
    """Change of the net charge a cycle with the div delay, which must be positive."""
    slope = (y1 - y0) / (x1 - x0)
    if not slope > 0:
        raise waves.MeasureError(f"net charge does not rise with the div delay ({y0:.3g} then {y1:.3g})")
    return slope


def fundamental(time, value, start, period=PERIOD, points=2000):
    """Amplitude of the first Fourier component over one period, after removing the straight drift across it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or start + period > time[-1]:
        raise waves.MeasureError("the period lies outside the run")
    grid = start + np.arange(points) * period / points
    wave = np.interp(grid, time, value)
    end = np.interp(start + period, time, value)
    wave = wave - (wave[0] + (end - wave[0]) * np.arange(points) / points)
    return float(2 * np.abs(np.mean(wave * np.exp(-2j * np.pi * np.arange(points) / points))))


def spur_dbc(kvco, amplitude, reference=REFERENCE_HZ):
    """Narrow-band FM sideband of a sinusoidal control ripple, in dB below the carrier."""
    if kvco <= 0 or amplitude <= 0:
        raise waves.MeasureError("spur needs a positive gain and ripple")
    return 20 * np.log10(kvco * amplitude / (2 * reference))


def ripple(corner, folder, start, label):
    """Ripple amplitude at the skew where the net charge a cycle is zero, that skew at the PFD inputs, and the
    pump's supply power over the last cycle, as in lock."""
    vdd = corner["vdd"]
    ratio = filter_ratio(corner["netlist"])
    count = 0

    def run(skew, cycles):
        nonlocal count
        table = run_pump(corner, folder, start, skew, cycles, f"{label}_{count}")
        count += 1
        return table, drift(table["time"], table["v(vctrl)"], table["v(xfilter.nz)"], ratio, cycles)

    x0, x1 = FIRST_SKEWS
    y0, y1 = run(x0, SEARCH_CYCLES)[1], run(x1, SEARCH_CYCLES)[1]
    slope = charge_slope(x0, y0, x1, y1)
    skew = x1 - y1 / slope
    # later steps keep the first slope, because runs a picosecond apart turn the
    # numerical noise (about 2 uV a cycle) into a wild secant
    for _ in range(SEARCH_LIMIT):
        table, residual = run(skew, RIPPLE_CYCLES)
        if abs(residual) < DRIFT_TOLERANCE:
            break
        skew -= residual / slope
    else:
        raise waves.MeasureError(f"{label} end: offset search did not converge in {SEARCH_LIMIT} steps")

    end = CLOCK_START + RIPPLE_CYCLES * PERIOD - SAMPLE_LEAD
    last = fundamental(table["time"], table["v(vctrl)"], end - PERIOD)
    before = fundamental(table["time"], table["v(vctrl)"], end - 2 * PERIOD)
    if abs(last - before) > PERIODIC_TOLERANCE * last:
        raise waves.MeasureError(f"{label} end: ripple not periodic ({before:.3g} then {last:.3g} V)")
    offset = input_skew(table, vdd, RIPPLE_CYCLES - SETTLE_CYCLES)
    if "i(vpump)" not in table:
        raise waves.MeasureError("the ripple table has no pump supply current")
    power = mean_power(table["time"], table["i(vpump)"], end - PERIOD, end, vdd)
    print(f"{label} end from {start:.3f} V: {count} runs, source skew {skew * 1e12:.2f} ps, "
          f"residual drift {residual * 1e6:.2f} uV a cycle", file=sys.stderr)
    return last, offset, power


def worst_end(low, high):
    """The larger of two spurs and which end gave it."""
    return (low, "low") if low >= high else (high, "high")


def worst_offset(low, high):
    """The static offset of larger size, with its sign."""
    return low if abs(low) >= abs(high) else high


def main():
    corner = deck.corner()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]

    # The oscillator gain and the two ends' ripple are independent, so each runs side by side in a
    # folder of its own; the pump sweeps follow the gain in its folder.
    low, high = window(vdd)

    def gain_and_currents(part):
        return vco_gain(part, Path(part["dir"])), pump_currents(part, Path(part["dir"]))

    parts = {name: dict(corner, dir=str(folder / name)) for name in ("gain", "low", "high")}
    for part in parts.values():
        Path(part["dir"]).mkdir(exist_ok=True)
    with ThreadPoolExecutor(len(parts)) as pool:
        gain = pool.submit(gain_and_currents, parts["gain"])
        ends = [pool.submit(ripple, parts[name], Path(parts[name]["dir"]), start, name) for name, start in (("low", low), ("high", high))]
    (band, frequency, (kvco_low, kvco_high)), currents = gain.result()
    (amplitude_low, offset_low, power_low), (amplitude_high, offset_high, power_high) = (end.result() for end in ends)

    spur_low = spur_dbc(kvco_low, amplitude_low)
    spur_high = spur_dbc(kvco_high, amplitude_high)
    spur, end = worst_end(spur_low, spur_high)
    offset = worst_offset(offset_low, offset_high)

    waves.report("spur_dbc", spur)
    waves.report("spur_low_dbc", spur_low)
    waves.report("spur_high_dbc", spur_high)
    waves.report("offset_ps", offset * 1e12)
    waves.report("icp_ua", currents["icp"] * 1e6)
    waves.report("mismatch_pct", currents["mismatch_pct"])
    for end_name in ("low", "mid", "high"):
        waves.report(f"up_{end_name}_ua", currents[f"up_{end_name}"] * 1e6)
        waves.report(f"dn_{end_name}_ua", currents[f"dn_{end_name}"] * 1e6)
    waves.report("band", band)
    waves.report("vmid_ghz", frequency / 1e9)
    waves.report("kvco_low_mhz_v", kvco_low / 1e6)
    waves.report("kvco_high_mhz_v", kvco_high / 1e6)
    waves.report("ripple_low_uv", amplitude_low * 1e6)
    waves.report("ripple_high_uv", amplitude_high * 1e6)
    waves.report("power_low_uw", power_low * 1e6)
    waves.report("power_high_uw", power_high * 1e6)
    waves.report("power_uw", worst_end(power_low, power_high)[0] * 1e6)
    waves.report("cpu_s", waves.cpu_seconds())
    print(f"worse end {end}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "pump bench")
