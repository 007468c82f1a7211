"""Reference spur bench: PFD, pump and filter at both ends of the control window, with the oscillator gain measured in the same run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from measure import waves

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

SWEEP_STEP = 0.01

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
VCO_INPUT = ("xcalp", "xcaln", "xtvn", "xtvp", "xtmn", "xtmp", "xnct", "xrct", "xpbd", "xpin")


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}.osdi" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def head(corner, title):
    return [title, f".include {corner['header']}", f".include {corner['netlist']}", ".options method=trap", "vsup vdd 0 {vdd}"]


def level(name, high):
    """A static logic input through 1 kohm, as from a logic driver."""
    value = "{vdd}" if high else "0"
    return [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 1k"]


def buffer(name, source, node):
    """Two kit inverters between a bench source and the input it drives."""
    return [
        f"xbp1_{name} {name}_mid {source} vdd vdd sg13_lv_pmos w=2u l=0.13u",
        f"xbn1_{name} {name}_mid {source} 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"xbp2_{name} {node} {name}_mid vdd vdd sg13_lv_pmos w=2u l=0.13u",
        f"xbn2_{name} {node} {name}_mid 0 0 sg13_lv_nmos w=1u l=0.13u",
    ]


def core(cal_high):
    """Bias and pump come first in every deck, so that a mismatch seed gives them the same draws everywhere."""
    return level("en", True) + level("cal", cal_high) + [
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump",
    ]


def subcircuit(text, name):
    """Ports and device lines of one subcircuit in a netlist, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for device in lines[index + 1:]:
                if device.lower().startswith(".ends"):
                    return ports, body
                body.append(device)
    raise waves.MeasureError(f"the netlist has no complete subcircuit {name}")


def input_copy(text, name, devices, nodes, prefix):
    """Named devices of a subcircuit, copied with its ports tied to bench nodes and its inner nets renamed."""
    ports, body = subcircuit(text, name)
    found = {line.split()[0].lower(): line.split() for line in body}
    copy = []
    for device in devices:
        if device not in found:
            raise waves.MeasureError(f"subcircuit {name} has no device {device}")
        words = found[device]
        last = next(index for index, word in enumerate(words) if index > 0 and word.lower() in KIT_DEVICES)
        renamed = []
        for word in words[1:last]:
            if word.lower() in ports:
                if word.lower() not in nodes:
                    raise waves.MeasureError(f"{name}.{device} reaches port {word}, which the copy does not drive")
                renamed.append(nodes[word.lower()])
            else:
                renamed.append(f"{prefix}_{word}")
        copy.append(" ".join([f"{words[0]}_{prefix}", *renamed, *words[last:]]))
    return copy


def vco_load(netlist):
    """The oscillator's control input and bias diode, as the pump and the bias generator see them."""
    text = Path(netlist).read_text()
    nodes = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vmid": "vmid", "cal": "vcocal", "ib_vco": "ib_vco"}
    return level("vcocal", False) + input_copy(text, "vco", VCO_INPUT, nodes, "load")


def control(steps):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps, ".endc", ".end"]


# oscillator gain

def bits(band):
    return [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]


def vco_deck(corner, band, points, stop):
    lines = head(corner, f"oscillator gain, band {band}") + core(True)
    for index, high in zip((4, 3, 2, 1, 0), bits(band)):
        lines += level(f"band{index}", high)
    lines += level("vcocal", False)
    lines += [
        f"vctl vctl_src 0 {points[0]:g}",
        "rctl vctl_src vcoctl 1k",
        "xfilter vctrl 0 filter",
        "xvco vdd 0 vcoctl vmid vcocal band4 band3 band2 band1 band0 ib_vco ring vco",
        "xbuf vdd 0 ring clk_out clk_int outbuf",
        "cclk clk_out 0 200f",
        "cint clk_int 0 20f",
        "* the forced ring node keeps the start off the ring's metastable point",
        ".ic v(ring)=0",
    ]
    steps = []
    for index, point in enumerate(points):
        steps += [f"alter vctl dc={point:g}", f"tran {VCO_STEP:g} {stop:g} 0 {VCO_STEP:g}", f"wrdata vco_{band}_{len(points)}_{index}.txt v(clk_int)"]
    return lines + control(steps)


def ring_frequencies(corner, folder, band, points, run):
    """Frequency at each control voltage; run gives the stop time and the settling left out."""
    stop, settle = run
    deck = folder / f"vco_{band}_{len(points)}.sp"
    deck.write_text("\n".join(vco_deck(corner, band, points, stop)) + "\n")
    waves.ngspice(deck.name, folder, minutes=5)
    found = []
    for index in range(len(points)):
        table = waves.read_table(folder / f"vco_{band}_{len(points)}_{index}.txt")
        found.append(waves.frequency(table["time"], table["v(clk_int)"], corner["vdd"] / 2, start=settle, least=4))
    return found


def nearest_band(frequency_of, target=TARGET_HZ, bands=BANDS):
    """Band whose frequency is nearest the target, for frequency falling with the band code."""
    if frequency_of(0) < target:
        return 0
    code, bit = 0, bands // 2
    while bit:
        if code + bit < bands and frequency_of(code + bit) >= target:
            code += bit
        bit //= 2
    if code == bands - 1:
        return code
    above, below = frequency_of(code), frequency_of(code + 1)
    return code if above - target <= target - below else code + 1


def vco_gain(corner, folder):
    vdd = corner["vdd"]
    measured = {}

    def at_vmid(band):
        if band not in measured:
            measured[band] = ring_frequencies(corner, folder, band, [vdd / 2], SEARCH_RUN)[0]
        return measured[band]

    band = nearest_band(at_vmid)
    low, high = window(vdd)
    points = [low - KVCO_STEP / 2, low + KVCO_STEP / 2, high - KVCO_STEP / 2, high + KVCO_STEP / 2]
    found = ring_frequencies(corner, folder, band, points, GAIN_RUN)
    gains = ((found[1] - found[0]) / KVCO_STEP, (found[3] - found[2]) / KVCO_STEP)
    if min(gains) <= 0:
        raise waves.MeasureError(f"band {band}: frequency does not rise with vctrl ({found})")
    return band, measured[band], gains


# pump currents

def sweep_deck(corner):
    low, high = window(corner["vdd"])
    lines = head(corner, "pump currents across the window") + core(False)
    lines += level("up", True) + level("upb", False) + level("dn", False) + level("dnb", True)
    lines += vco_load(corner["netlist"]) + ["vforce vctrl 0 0.6"]
    steps = [
        f"dc vforce {low:g} {high + SWEEP_STEP / 2:g} {SWEEP_STEP:g}",
        "wrdata sweep_up.txt i(vforce)",
        "alter vup dc=0", f"alter vupb dc={corner['vdd']:g}", f"alter vdn dc={corner['vdd']:g}", "alter vdnb dc=0",
        f"dc vforce {low:g} {high + SWEEP_STEP / 2:g} {SWEEP_STEP:g}",
        "wrdata sweep_dn.txt i(vforce)",
    ]
    return lines + control(steps)


def current_table(path):
    table = waves.read_table(path)
    scale = next((name for name in table if name != "i(vforce)"), None)
    if scale is None or "i(vforce)" not in table:
        raise waves.MeasureError(f"{path}: no sweep and current columns")
    return table[scale], table["i(vforce)"]


def current_figures(vctrl, up, dn, vdd):
    """Mean pump current at vdd/2 and the worst up/dn mismatch in percent of their mean."""
    vctrl, up, dn = np.asarray(vctrl, float), np.asarray(up, float), -np.asarray(dn, float)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise waves.MeasureError("pump current has the wrong sign or is absent")
    if not vctrl[0] <= vdd / 2 <= vctrl[-1]:
        raise waves.MeasureError("the sweep does not reach vdd/2")
    mean = (np.interp(vdd / 2, vctrl, up) + np.interp(vdd / 2, vctrl, dn)) / 2
    worst = float(np.max(np.abs(up - dn) / ((up + dn) / 2)) * 100)
    return float(mean), worst


def pump_currents(corner, folder):
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(sweep_deck(corner)) + "\n")
    waves.ngspice(deck.name, folder, minutes=5)
    vctrl, up = current_table(folder / "sweep_up.txt")
    vctrl_dn, dn = current_table(folder / "sweep_dn.txt")
    if len(vctrl) != len(vctrl_dn) or not np.allclose(vctrl, vctrl_dn):
        raise waves.MeasureError("the up and dn sweeps do not share their points")
    return current_figures(vctrl, up, dn, corner["vdd"])


# ripple

def pump_deck(corner, start, skew, cycles, name):
    vdd = corner["vdd"]
    if CLOCK_START + skew < 0:
        raise waves.MeasureError(f"a skew of {skew * 1e12:.1f} ps puts the first div edge before the run")
    high = PERIOD / 2 - CLOCK_EDGE
    lines = head(corner, f"pump ripple from {start:.3f} v, skew {skew * 1e12:.2f} ps") + core(False)
    lines += [
        "xpfd vdd 0 ref div up upb dn dnb late pfd",
        "xfilter vctrl 0 filter",
        *vco_load(corner["netlist"]),
        "xlatep lateb late vdd vdd sg13_lv_pmos w=0.5u l=0.13u",
        "xlaten lateb late 0 0 sg13_lv_nmos w=0.3u l=0.13u",
        f"vref ref_src 0 pulse(0 {vdd:g} {CLOCK_START:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} {PERIOD:g})",
        f"vdiv div_src 0 pulse(0 {vdd:g} {CLOCK_START + skew:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} {PERIOD:g})",
        *buffer("ref", "ref_src", "ref"),
        *buffer("div", "div_src", "div"),
        "* wire load estimate",
        "cwref ref 0 5f",
        "cwdiv div 0 5f",
        "* the operating point can leave one PFD output asserted, which drives the replica node to a rail and",
        "* upsets the mirror gates for ten cycles; holding it and clocking early keeps that out of the search",
        f".ic v(vctrl)={start:g} v(xfilter.nz)={start:g} v(xpump.rep)={start:g}",
        "* the default reltol loses about 1 fC a cycle, which moves the offset by 20 ps",
        ".options reltol=1e-4",
    ]
    stop = CLOCK_START + cycles * PERIOD
    return lines + control([f"tran 5p {stop:g} 0 200p", f"wrdata {name}.txt v(vctrl) v(xfilter.nz) v(ref) v(div)"])


def run_pump(corner, folder, start, skew, cycles, name):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(pump_deck(corner, start, skew, cycles, name)) + "\n")
    waves.ngspice(deck.name, folder, minutes=5)
    return waves.read_table(folder / f"{name}.txt")


def si(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise waves.MeasureError(f"{text!r} is not a number") from None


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
    if len(charge) < 3:
        raise waves.MeasureError("fewer than three settled cycles")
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
    """Ripple amplitude at the skew where the net charge a cycle is zero, and that skew at the PFD inputs."""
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
    print(f"{label} end from {start:.3f} V: {count} runs, source skew {skew * 1e12:.2f} ps, "
          f"residual drift {residual * 1e6:.2f} uV a cycle", file=sys.stderr)
    return last, offset


def worst_end(low, high):
    """The larger of two spurs and which end gave it."""
    return (low, "low") if low >= high else (high, "high")


def main():
    corner = waves.corner()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    vdd = corner["vdd"]

    band, frequency, (kvco_low, kvco_high) = vco_gain(corner, folder)
    icp, worst_mismatch = pump_currents(corner, folder)
    low, high = window(vdd)
    amplitude_low, offset_low = ripple(corner, folder, low, "low")
    amplitude_high, offset_high = ripple(corner, folder, high, "high")

    spur_low = spur_dbc(kvco_low, amplitude_low)
    spur_high = spur_dbc(kvco_high, amplitude_high)
    spur, end = worst_end(spur_low, spur_high)
    offset = offset_low if abs(offset_low) >= abs(offset_high) else offset_high

    waves.report("spur_dbc", spur)
    waves.report("spur_low_dbc", spur_low)
    waves.report("spur_high_dbc", spur_high)
    waves.report("offset_ps", offset * 1e12)
    waves.report("icp_ua", icp * 1e6)
    waves.report("mismatch_pct", worst_mismatch)
    waves.report("band", band)
    waves.report("vmid_ghz", frequency / 1e9)
    waves.report("kvco_low_mhz_v", kvco_low / 1e6)
    waves.report("kvco_high_mhz_v", kvco_high / 1e6)
    waves.report("ripple_low_uv", amplitude_low * 1e6)
    waves.report("ripple_high_uv", amplitude_high * 1e6)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worse end {end}; ngspice cpu {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.MeasureError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
