"""Block fits for the loop model, measured at the corner that signoff gives.

fit_blocks(corner, folder, bands=None, span=None) runs the blocks in ngspice through the corner's
header and netlist and returns a dict of plain numbers and lists:

    vdd, vmid, window (low, high)      volts; vmid is the bias generator's, measured
    oscillator {band: {vctrl, hz}}     clk_int frequency of each band asked for, at OSC_POINTS levels
    pump {vctrl, up_a, dn_a}           up and dn current magnitudes from 0 V to vdd
    cal_ohm                            resistance that holds vctrl at vmid while cal is high
    r_ohm, c1_f, c2_f                  filter cell, from an ac run
    c_load_f                           pump output, oscillator input and wire on vctrl
    pfd_delay_s, pfd_reset_s           input edge to up or dn, and the up pulse at zero error
    late_up_s, late_dn_s, late_window_s  input phase error above which late is set, up or dn leading
    divider_delay_s                    clk_int edge to the divided edge at the PFD
    seconds {block: seconds}           wall time of each block's runs, which run side by side

nominal() gives the same dict with the first-cut design values, and write_params() the model's
include file for either.
"""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import waves
from measure.deck import PARENT_CELLS

REFERENCE_HZ = 50e6
BANDS = 32
OSC_POINTS = 9
PUMP_POINTS = 25
WINDOW_MARGIN = 0.35
# outer oscillator levels, outside the window, so that a pull-in to a rail stays on measured ground
OUTER_MARGIN = 0.1

ROOT = Path(__file__).resolve().parent.parent
PARENTS = (*PARENT_CELLS, "spice/divider.spice", "spice/fanclk.spice")

KEYS = ("vdd", "vmid", "window", "oscillator", "pump", "cal_ohm", "r_ohm", "c1_f", "c2_f", "c_load_f",
        "pfd_delay_s", "pfd_reset_s", "late_up_s", "late_dn_s", "late_window_s", "divider_delay_s")


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def osc_levels(vdd):
    """Control levels of the oscillator table: one outside each end of the window and seven inside."""
    low, high = window(vdd)
    inside = np.linspace(low, high, OSC_POINTS - 2)
    return [OUTER_MARGIN, *(float(v) for v in inside), vdd - OUTER_MARGIN]


def pump_levels(vdd):
    return [float(v) for v in np.linspace(0.0, vdd, PUMP_POINTS)]


# first-cut values

def nominal(vdd=1.2):
    """First-cut design values: 32 bands from 1.70 to 0.39 GHz at vmid with equal steps of the ring's
    load, Kvco/f of 0.5 per volt, a 60 uA pump with 0.3 V of compliance at each rail, and the
    first-cut filter. The delays are the PFD bench's figures at the typical corner and an estimate
    for the divider."""
    vmid = vdd / 2
    fastest, slowest = 1.70e9, 0.39e9
    unit = (1 / slowest - 1 / fastest) / (BANDS - 1)
    levels = osc_levels(vdd)
    oscillator = {}
    for band in range(BANDS):
        middle = 1 / (1 / fastest + band * unit)
        oscillator[band] = {"vctrl": list(levels), "hz": [middle * math.exp(0.5 * (v - vmid)) for v in levels]}
    vctrl = pump_levels(vdd)
    up = [60e-6 * min(1.0, (vdd - v) / 0.3) for v in vctrl]
    dn = [60e-6 * min(1.0, v / 0.3) for v in vctrl]
    return {
        "corner": "nominal",
        "vdd": vdd,
        "vmid": vmid,
        "window": window(vdd),
        "oscillator": oscillator,
        "pump": {"vctrl": vctrl, "up_a": up, "dn_a": dn},
        "cal_ohm": 5e3,
        "r_ohm": 8.4e3,
        "c1_f": 38e-12,
        "c2_f": 1.2e-12,
        "c_load_f": 0.1e-12,
        "pfd_delay_s": 0.39e-9,
        "pfd_reset_s": 0.21e-9,
        "late_up_s": 1.0e-9,
        "late_dn_s": 1.0e-9,
        "late_window_s": 1.0e-9,
        "divider_delay_s": 0.3e-9,
    }


# lookups

def check(fit):
    """A fit with every key, finite numbers and tables of matching lengths; anything else raises."""
    missing = [key for key in KEYS if key not in fit]
    if missing:
        raise waves.MeasureError("fit has no " + ", ".join(missing))
    for key in KEYS:
        if key in ("window", "oscillator", "pump"):
            continue
        if not isinstance(fit[key], (int, float)) or not math.isfinite(fit[key]):
            raise waves.MeasureError(f"fit {key} = {fit[key]!r} is not a finite number")
    for key in ("r_ohm", "c1_f", "c2_f", "cal_ohm", "pfd_reset_s", "late_window_s", "vdd"):
        if fit[key] <= 0:
            raise waves.MeasureError(f"fit {key} = {fit[key]!r} is not positive")
    if not fit["oscillator"]:
        raise waves.MeasureError("fit has no oscillator band")
    for band, table in fit["oscillator"].items():
        vctrl, hz = np.asarray(table["vctrl"], float), np.asarray(table["hz"], float)
        if len(vctrl) < 2 or len(vctrl) != len(hz) or np.any(np.diff(vctrl) <= 0):
            raise waves.MeasureError(f"band {band}: the vctrl and hz lists do not form a table")
        if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
            raise waves.MeasureError(f"band {band}: a frequency is not positive")
    pump = fit["pump"]
    if not len(pump["vctrl"]) == len(pump["up_a"]) == len(pump["dn_a"]) >= 2:
        raise waves.MeasureError("pump tables differ in length")
    return fit


def table(fit, band):
    if band not in fit["oscillator"]:
        raise waves.MeasureError(f"the fit has no band {band}")
    entry = fit["oscillator"][band]
    return np.asarray(entry["vctrl"], float), np.asarray(entry["hz"], float)


def segment(vctrl, levels):
    """Index i of the table segment [levels[i], levels[i + 1]] that holds vctrl, ends extended."""
    return int(np.clip(np.searchsorted(levels, vctrl, side="right") - 1, 0, len(levels) - 2))


def frequency(fit, band, vctrl):
    """Ring frequency in Hz, linear in vctrl between the table points and beyond its ends, as in the model."""
    levels, hz = table(fit, band)
    i = segment(vctrl, levels)
    return float(hz[i] + (hz[i + 1] - hz[i]) * (vctrl - levels[i]) / (levels[i + 1] - levels[i]))


def kvco_per_v(fit, band, vctrl):
    """Local Kvco/f, d ln f / d vctrl, per volt."""
    levels, hz = table(fit, band)
    i = segment(vctrl, levels)
    return float((hz[i + 1] - hz[i]) / (levels[i + 1] - levels[i]) / frequency(fit, band, vctrl))


def pump_current(fit, vctrl):
    """Mean of the up and dn current magnitudes at vctrl."""
    pump = fit["pump"]
    up = np.interp(vctrl, pump["vctrl"], pump["up_a"])
    dn = np.interp(vctrl, pump["vctrl"], pump["dn_a"])
    return float((up + dn) / 2)


def nearest_band(fit, target_hz):
    """Band whose frequency at vmid is nearest the target, as the band search keeps it."""
    return min(fit["oscillator"], key=lambda band: abs(frequency(fit, band, fit["vmid"]) - target_hz))


def control_for(fit, band, target_hz, steps=60):
    """vctrl at which the band reaches the target, by bisection across the table's span."""
    levels, _ = table(fit, band)
    low, high = levels[0], levels[-1]
    f_low, f_high = frequency(fit, band, low), frequency(fit, band, high)
    if not f_low <= target_hz <= f_high:
        raise waves.MeasureError(f"band {band} spans {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, "
                                 f"not {target_hz / 1e9:.4f} GHz")
    for _ in range(steps):
        middle = (low + high) / 2
        if frequency(fit, band, middle) < target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def preset(fit, target_hz):
    """Band and vctrl for the target: the band nearest at vmid, and the control inside the window."""
    band = nearest_band(fit, target_hz)
    vctrl = control_for(fit, band, target_hz)
    low, high = fit["window"]
    if not low <= vctrl <= high:
        raise waves.MeasureError(f"band {band} needs vctrl = {vctrl:.3f} V for {target_hz / 1e9:g} GHz, outside the window")
    return band, vctrl


# decks

def corner_file(corner, folder):
    """model_corner.spice: the corner's models, the leaf netlist, the parent cells and the bench drivers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / path}" for path in PARENTS]
    lines.append(f".include {ROOT / 'benches/drivers.spice'}")
    (folder / "model_corner.spice").write_text("\n".join(lines) + "\n")


def vectors(**values):
    """A control block that sets vectors, for the step and stop times of a deck."""
    return [".control", *(f"let {name} = {value:.6e}" for name, value in values.items()), ".endc"]


def run_deck(name, folder, values=None, minutes=20):
    """Copy benches/NAME.sp into folder beside its values file and run it there."""
    folder = Path(folder)
    if values is not None:
        (folder / f"{name}_values.spice").write_text("\n".join(values) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text((ROOT / "benches" / f"{name}.sp").read_text())
    return waves.ngspice(deck.name, folder, minutes=minutes)


def pwl(points):
    """PWL text from (time, value) steps, each step with a 50 ps edge."""
    edge = 50e-12
    pairs = [(0.0, points[0][1])]
    for time, value in points[1:]:
        if value != pairs[-1][1]:
            pairs += [(time, pairs[-1][1]), (time + edge, value)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in pairs)


# pump and vmid

def pump_fit(corner, folder):
    folder = Path(folder)
    corner_file(corner, folder)
    run_deck("model_pump", folder, vectors(points=PUMP_POINTS - 1), minutes=5)
    supply, middle = operating_point(folder / "model_pump_op.txt")
    up_v, up = sweep_table(folder / "model_pump_up.txt")
    dn_v, dn = sweep_table(folder / "model_pump_dn.txt")
    cal_v, cal = sweep_table(folder / "model_pump_cal.txt")
    return pump_figures(supply, middle, up_v, up, dn_v, dn, cal_v, cal)


def operating_point(path):
    """Supply and vmid from the one-row table that the pump deck writes."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        row = dict(zip(lines[0], map(float, lines[1])))
        return row["supply"], row["middle"]
    except (IndexError, KeyError, ValueError):
        raise waves.MeasureError(f"{path}: no supply and middle values") from None


def sweep_table(path):
    table = waves.read_table(path)
    if "i(vforce)" not in table or len(table) != 2:
        raise waves.MeasureError(f"{path}: not a sweep of i(vforce)")
    scale = next(name for name in table if name != "i(vforce)")
    return table[scale], table["i(vforce)"]


def pump_figures(supply, middle, up_v, up, dn_v, dn, cal_v, cal):
    """Pump tables, vmid and the cal hold resistance from the sweeps.

    i(vforce) is positive where the pump drives current into vctrl, so up is positive and dn
    negative; the tables hold magnitudes. The cal hold draws current out of vctrl above vmid, so
    its slope is negative and gives the resistance."""
    up_v, up, dn_v, dn = (np.asarray(x, float) for x in (up_v, up, dn_v, dn))
    if len(up_v) != PUMP_POINTS or len(dn_v) != PUMP_POINTS or not np.allclose(up_v, dn_v, atol=1e-9):
        raise waves.MeasureError(f"the pump sweeps do not share {PUMP_POINTS} points")
    if not (abs(up_v[0]) < 1e-6 and abs(up_v[-1] - supply) < 1e-3 * supply):
        raise waves.MeasureError("the pump sweep does not run from 0 V to vdd")
    low, high = window(supply)
    inside = (up_v >= low - 1e-9) & (up_v <= high + 1e-9)
    if np.any(up[inside] <= 0) or np.any(dn[inside] >= 0):
        raise waves.MeasureError("a pump current has the wrong sign inside the window")
    cal_v, cal = np.asarray(cal_v, float), np.asarray(cal, float)
    if len(cal_v) < 2:
        raise waves.MeasureError("the cal sweep has fewer than two points")
    slope = -np.polyfit(cal_v, cal, 1)[0]
    if not slope > 0:
        raise waves.MeasureError(f"cal does not hold vctrl at vmid (slope {slope:.3g} A/V)")
    if not 0.3 * supply < middle < 0.7 * supply:
        raise waves.MeasureError(f"vmid = {middle:.3f} V is far from mid-supply")
    return {
        "vdd": float(supply),
        "vmid": float(middle),
        "window": window(supply),
        "pump": {"vctrl": [float(v) for v in up_v],
                 "up_a": [float(max(i, 0.0)) for i in up],
                 "dn_a": [float(max(-i, 0.0)) for i in dn]},
        "cal_ohm": float(1 / slope),
    }


# filter

def filter_fit(corner, folder):
    folder = Path(folder)
    corner_file(corner, folder)
    run_deck("model_filter", folder, minutes=5)
    table = waves.read_table(folder / "model_filter.txt")
    for name in ("frequency", "filter_re", "filter_im", "load_re", "load_im"):
        if name not in table:
            raise waves.MeasureError(f"model_filter.txt has no column {name}")
    frequency_hz = table["frequency"]
    r, c1, c2, residual = filter_values(frequency_hz, 1 / (table["filter_re"] + 1j * table["filter_im"]))
    load = node_load(frequency_hz, 1 / (table["load_re"] + 1j * table["load_im"]))
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2, "c_load_f": load, "filter_residual": residual}


def filter_admittance(frequency_hz, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency_hz, float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def filter_values(frequency_hz, admittance, tolerance=0.02, passes=6):
    """R, C1 and C2 of C2 in parallel with R in series with C1, from the admittance of the cell.

    With C2 known, the series branch 1 / (Y - jwC2) is R + 1 / (jwC1) at every frequency, so R and
    C1 are the medians of its real part and of -1 / (w Im); C2 is then renewed from the highest
    frequency less the branch's share. The fit must describe every point within the tolerance."""
    f = np.asarray(frequency_hz, float)
    y = np.asarray(admittance, complex)
    if len(f) < 8 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(y)):
        raise waves.MeasureError("the filter table is not a rising frequency sweep")
    w = 2 * np.pi * f
    c2 = y[-1].imag / w[-1]
    r = c1 = 0.0
    for _ in range(passes):
        if not c2 > 0:
            raise waves.MeasureError(f"filter C2 = {c2:.3g} F is not positive")
        with np.errstate(divide="ignore"):
            branch = 1 / (y - 1j * w * c2)
            r = float(np.median(branch.real))
            c1 = float(np.median(-1 / (w * branch.imag)))
        if not r > 0 or not c1 > 0:
            raise waves.MeasureError(f"the filter's series branch is not a resistor and a capacitor ({r:.3g}, {c1:.3g})")
        share = 1j * w[-1] * c1 / (1 + 1j * w[-1] * r * c1)
        c2 = float((y[-1] - share).imag / w[-1])
    model = filter_admittance(f, r, c1, c2)
    residual = float(np.max(np.abs(model - y) / np.abs(y)))
    if residual > tolerance:
        raise waves.MeasureError(f"R, C1 and C2 describe the filter only within {residual * 100:.1f}%")
    return float(r), float(c1), float(c2), residual


def node_load(frequency_hz, admittance, at=10e6):
    """Capacitance on vctrl from its admittance near the loop's frequencies."""
    f = np.asarray(frequency_hz, float)
    y = np.asarray(admittance, complex)
    i = int(np.argmin(np.abs(f - at)))
    load = y[i].imag / (2 * np.pi * f[i])
    if not 0 < load < 10e-12:
        raise waves.MeasureError(f"vctrl load of {load:.3g} F")
    return float(load)


# phase detector

PFD_PERIOD = 20e-9
PFD_STEP = 50e-12
PFD_EDGE = 100e-12
PFD_ZERO_CYCLES = 3
COARSE_ERRORS = tuple(np.arange(0.5, 2.01, 0.3) * 1e-9)
FINE_POINTS = 5


def pfd_sources(errors, vdd):
    """ref and div PWL sources: ref every period, div moved by each error (positive: ref leads)."""
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    start = 2e-9
    for index, error in enumerate(errors):
        rise = start + index * PFD_PERIOD
        ref += [(rise, vdd), (rise + PFD_PERIOD / 2, 0.0)]
        div += [(rise + error, vdd), (rise + error + PFD_PERIOD / 2, 0.0)]
    stop = start + len(errors) * PFD_PERIOD
    lines = [f"vref ref_src 0 pwl({edge_pwl(ref)})", f"vdiv div_src 0 pwl({edge_pwl(div)})"]
    return lines + vectors(step=PFD_STEP, stop=stop), stop


def edge_pwl(levels):
    """PWL text for logic levels that change at the given times, with PFD_EDGE edges."""
    pairs = [levels[0]]
    for time, value in levels[1:]:
        pairs += [(time, pairs[-1][1]), (time + PFD_EDGE, value)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in pairs)


def pfd_run(corner, folder, errors):
    sources, stop = pfd_sources(errors, corner["vdd"])
    run_deck("model_pfd", folder, sources, minutes=10)
    return waves.read_table(Path(folder) / "model_pfd.txt")


def comparisons(table, vdd, count):
    """For each of count comparisons but the first: input error (div minus ref, at the PFD pins),
    up and dn rising and falling times, and late just before the next comparison. The first
    comparison only clears the state that the operating point left."""
    for name in ("time", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(late)"):
        if name not in table:
            raise waves.MeasureError(f"pfd table has no column {name}")
    time = table["time"]
    edges = {name: {edge: waves.crossings(time, table[f"v({name})"], vdd / 2, edge) for edge in ("rise", "fall")}
             for name in ("ref", "div", "up", "dn")}
    ref = edges["ref"]["rise"]
    if len(ref) != count or len(edges["div"]["rise"]) != count:
        raise waves.MeasureError(f"{len(ref)} ref and {len(edges['div']['rise'])} div edges, not {count}")
    found = []
    for index in range(1, count):
        begin = ref[index] - PFD_PERIOD / 4
        end = ref[index] + 3 * PFD_PERIOD / 4
        pulse = {}
        for name in ("up", "dn"):
            rise = [t for t in edges[name]["rise"] if begin <= t < end]
            fall = [t for t in edges[name]["fall"] if rise and rise[0] < t < end]
            if len(rise) != 1 or len(fall) != 1:
                raise waves.MeasureError(f"comparison {index}: {len(rise)} {name} rises and {len(fall)} falls, not one pulse")
            pulse[name] = (rise[0], fall[0])
        sample = min(end - PFD_PERIOD / 8, time[-1])
        late = float(np.interp(sample, time, table["v(late)"])) > vdd / 2
        found.append({"error": edges["div"]["rise"][index] - ref[index], "ref": ref[index],
                      "div": edges["div"]["rise"][index], "up": pulse["up"], "dn": pulse["dn"], "late": late})
    return found


def late_bracket(errors, flags):
    """Largest error magnitude with late low and smallest with late high; late must rise once."""
    pairs = sorted(zip(np.abs(errors), flags))
    lows = [size for size, flag in pairs if not flag]
    highs = [size for size, flag in pairs if flag]
    if not lows or not highs:
        raise waves.MeasureError("late did not both stay low and rise over the errors tried")
    if max(lows) > min(highs):
        raise waves.MeasureError(f"late is not monotonic in the error ({min(highs) * 1e9:.3f} ns high, {max(lows) * 1e9:.3f} ns low)")
    return max(lows), min(highs)


def pfd_fit(corner, folder):
    """Delay, reset width and late windows of the PFD driving the pump.

    A coarse run brackets each late window between two errors 300 ps apart, and a fine run places
    five errors inside each bracket; each window is the middle of its final bracket, within 25 ps."""
    folder = Path(folder)
    corner_file(corner, folder)
    vdd = corner["vdd"]
    coarse = [0.0] * PFD_ZERO_CYCLES + [e for size in COARSE_ERRORS for e in (size, -size)]
    found = comparisons(pfd_run(corner, folder, coarse), vdd, len(coarse))
    zero = found[:PFD_ZERO_CYCLES - 1]
    delay = np.mean([(c["up"][0] - c["ref"] + c["dn"][0] - c["div"]) / 2 for c in zero])
    reset = np.mean([(c["up"][1] - c["up"][0] + c["dn"][1] - c["dn"][0]) / 2 for c in zero])
    if not 0 < delay < 2e-9 or not 0 < reset < 2e-9:
        raise waves.MeasureError(f"pfd delay {delay:.3g} s or reset width {reset:.3g} s out of reason")
    brackets = {}
    for sign, name in ((1, "up"), (-1, "dn")):
        side = [c for c in found[PFD_ZERO_CYCLES - 1:] if np.sign(c["error"]) == -sign]
        brackets[name] = late_bracket([c["error"] for c in side], [c["late"] for c in side])
    fine = [0.0, 0.0]
    for sign, name in ((1, "up"), (-1, "dn")):
        low, high = brackets[name]
        fine += [-sign * size for size in np.linspace(low, high, FINE_POINTS + 2)[1:-1]]
    found = comparisons(pfd_run(corner, folder, fine), vdd, len(fine))
    windows = {}
    for sign, name in ((1, "up"), (-1, "dn")):
        side = [c for c in found[1:] if np.sign(c["error"]) == -sign]
        low, high = brackets[name]
        errors = [abs(c["error"]) for c in side] + [low, high]
        flags = [c["late"] for c in side] + [False, True]
        low, high = late_bracket(errors, flags)
        windows[name] = (low + high) / 2
    return {"pfd_delay_s": float(delay), "pfd_reset_s": float(reset), "late_up_s": float(windows["up"]),
            "late_dn_s": float(windows["dn"]), "late_window_s": float((windows["up"] + windows["dn"]) / 2)}


# oscillator

PROBE_STEP = 10e-12
# probe holds at the top and the bottom level, each about three periods of the slowest band
PROBE_TOP_HOLD = 10e-9
PROBE_BOTTOM_HOLD = 16e-9
# periods measured at each level, and in each of the two windows of a judged level
PERIODS = 1
JUDGED_PERIODS = 2
HOLD_MARGIN = 1.2
STEPS_A_CYCLE = 60
# A fresh start holds cal high for CAL_HOLD, so the fixed source's filtered gate settles through its
# bypass (within 0.03 mV at the slow corner), and then waits 8 ns more for the control input's switch
# to vctrl.
CAL_HOLD = 150e-9
START = CAL_HOLD + 8e-9
# settling after a change of level: the control diode's node settles with a time constant near
# 1.2 ns at the slow corner, so even the smallest step waits some 5.5 ns
SETTLE = 5.5e-9
SETTLE_PER_VOLT = 4e-9
# The walk's excursions to the window's ends move the fixed source's filtered gate through its
# drain, and the ring comes back within 0.02% of its first vmid some 30 ns after the return at the
# slow corner, so the return to vmid waits that long.
RETURN_SETTLE = 30e-9
# An off plate is pulled up by a weak device, so after a band change the ring settles for longer the
# more plate units it releases, and a fresh start counts every off plate as released. These waits
# take the ring node to 0.03% at the slow corner, where the pull-up is weakest.
RELEASE_SETTLE = ((0, 6e-9), (1, 6e-9), (3, 8e-9), (7, 16e-9), (15, 29e-9), (31, 54e-9))
GROUP = 8
PROFILE_EVERY = 4
# a band measured at vmid only is left out when its guessed vmid frequency lies further than this
# outside the span of frequencies that the caller's cases reach
SPAN_MARGIN = 1.25
# largest change between the two last windows of a band's first level, and between a profiled
# band's vmid at the start and at the end of its walk
CONVERGED = 3e-4


def band_bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def oscillator_values(schedule, vdd, step, cal=False):
    """Band and vctrl PWL sources for a schedule of (band, vctrl, start, stop)."""
    lines = [f".param cal_level={vdd if cal else 0:g}", f".param cal_hold={CAL_HOLD:.6g}"]
    for position, bit in enumerate((4, 3, 2, 1, 0)):
        levels = [(start, vdd * band_bits(band)[position]) for band, _, start, _ in schedule]
        lines.append(f"vband{bit} band{bit}_src 0 pwl({pwl(levels)})")
    lines.append(f"vctl vctl_src 0 pwl({pwl([(start, v) for _, v, start, _ in schedule])})")
    return lines + vectors(step=step, stop=schedule[-1][3])


def release_settle(previous, band):
    """Wait after a change from band previous to band, set by the plate units that it releases."""
    released = previous & ~band & (BANDS - 1)
    return next(wait for units, wait in RELEASE_SETTLE if released <= units)


def level_frequency(time, ring, clock, vdd, start, stop, judged=False):
    """Ring frequency over the last PERIODS inside [start, stop].

    clk_int must give as many rising edges as the ring over the same span, each within half a period
    of a ring edge. A judged level is
    measured over its last JUDGED_PERIODS, which must agree with the JUDGED_PERIODS before them
    within CONVERGED."""
    periods = JUDGED_PERIODS if judged else PERIODS
    edges = waves.crossings(time, ring, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    wanted = 2 * periods if judged else periods
    if len(edges) < wanted + 1:
        raise waves.MeasureError(f"{len(edges)} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                                 f"fewer than {wanted + 1}")
    last = edges[-1] - edges[-(periods + 1)]
    if judged:
        before = edges[-(periods + 1)] - edges[-(2 * periods + 1)]
        if abs(last / before - 1) > CONVERGED:
            raise waves.MeasureError(f"the ring is not settled between {start * 1e9:.2f} and {stop * 1e9:.2f} ns "
                                     f"(last periods {(last / before - 1) * 100:+.3f}% from those before)")
    count = clock_count(waves.crossings(time, clock, vdd / 2, "rise"), edges[-(periods + 1)], edges[-1], periods)
    if count != periods:
        raise waves.MeasureError(f"clk_int gave {count} rising edges for {periods} ring periods "
                                 f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(periods / last)


def clock_count(clocked, first, last, periods):
    """clk_int's rising edges over the ring's periods from first to last.

    The buffer inverts, and its delay is a fixed part of a fast band's period but not of a slow
    one's, so the count starts at the first clock edge after first and spans the same periods, less
    half a period. A clock that follows the ring edge for edge gives periods."""
    after = clocked[clocked >= first]
    if not len(after):
        return 0
    period = (last - first) / periods
    start = after[0]
    if start - first >= period:
        return 0
    return int(np.sum((clocked >= start) & (clocked <= start + last - first - period / 2)))


def oscillator_run(corner, folder, schedule, step, cal=False, judged=(), settled=None):
    """Frequency of every point of a schedule, from the edges after its settled time (its start when
    settled is None); the points listed in judged are checked for settling."""
    folder = Path(folder)
    corner_file(corner, folder)
    run_deck("model_vco", folder, oscillator_values(schedule, corner["vdd"], step, cal), minutes=20)
    table = waves.read_table(folder / "model_vco.txt")
    for name in ("v(ring)", "v(clk_int)"):
        if name not in table:
            raise waves.MeasureError(f"model_vco.txt has no {name}")
    settled = [start for _, _, start, _ in schedule] if settled is None else settled
    return [level_frequency(table["time"], table["v(ring)"], table["v(clk_int)"], corner["vdd"], begin, stop,
                            judged=index in judged)
            for index, ((_, _, _, stop), begin) in enumerate(zip(schedule, settled))]


def period_guess(band, level, levels, ends):
    """Period at (band, level), interpolated in band and level between the probe's four corners
    ends[(band, level)] of the band and level ranges."""
    bands = sorted({b for b, _ in ends})
    first, last, low, high = bands[0], bands[-1], levels[0], levels[-1]
    share = 0.0 if last == first else (band - first) / (last - first)
    at_low = ends[first, low] + share * (ends[last, low] - ends[first, low])
    at_high = ends[first, high] + share * (ends[last, high] - ends[first, high])
    return at_low + (at_high - at_low) * (level - low) / (high - low)


def probe_schedule(first, last, levels):
    """The probe: the fastest band from its start at the bottom level and then the top, and the
    slowest band at the top and then the bottom. The fastest point, which sets a run's time step,
    comes after the start has mostly settled, and going from the first band to the last only adds
    plates, which settle fast. One band gives two points."""
    points = list(dict.fromkeys([(first, levels[0]), (first, levels[-1]), (last, levels[-1]), (last, levels[0])]))
    schedule, time = [], 0.0
    for index, (band, level) in enumerate(points):
        hold = (PROBE_TOP_HOLD if level == levels[-1] else PROBE_BOTTOM_HOLD) + (START if index == 0 else 0.0)
        schedule.append((band, level, time, time + hold))
        time += hold
    return schedule


def profile_bands(bands):
    """Bands measured at every level: every PROFILE_EVERY-th band and the last; the others are
    measured at vmid only. A short request is measured whole."""
    if len(bands) <= PROFILE_EVERY:
        return list(bands)
    chosen = {band for band in bands if band % PROFILE_EVERY == 0} | {bands[0], bands[-1]}
    return sorted(chosen)


def walk(profiled):
    """Level indices in the order measured: vmid alone, or vmid up to the top, then from the bottom
    back to vmid, so that no step of vctrl is larger than the window."""
    middle = OSC_POINTS // 2
    if not profiled:
        return [middle]
    return list(range(middle, OSC_POINTS)) + list(range(middle + 1))


def band_schedule(members, full, levels, guess):
    """(band, vctrl, start, stop) points of one run over members in rising order, the indices of
    the points judged for settling (each band's first), and each point's settled time. Each point
    waits for the settling of its change of band or level and is measured only after it, over
    PERIODS held with one more and HOLD_MARGIN, or twice JUDGED_PERIODS where it is judged."""
    schedule, judged, settled, time, previous = [], [], [], 0.0, None
    for band in members:
        for position, index in enumerate(walk(band in full)):
            level = levels[index]
            if previous is None:
                wait = START + release_settle(BANDS - 1, band)
            else:
                wait = SETTLE + SETTLE_PER_VOLT * abs(level - previous[1])
                if band != previous[0]:
                    wait = max(wait, release_settle(previous[0], band))
            if position > 0 and index == OSC_POINTS // 2:
                wait = max(wait, RETURN_SETTLE)
            periods = PERIODS
            if position == 0:
                judged.append(len(schedule))
                periods = 2 * JUDGED_PERIODS
            hold = wait + HOLD_MARGIN * (periods + 1) * guess(band, level)
            schedule.append((band, level, time, time + hold))
            settled.append(time + wait)
            time += hold
            previous = (band, level)
    return schedule, judged, settled


def measured_bands(bands, full, span, vmid_guess):
    """Bands to measure: the profiled ones, and the others whose guessed vmid frequency lies within
    SPAN_MARGIN of span (low, high) in Hz; every band when span is None."""
    if span is None:
        return list(bands)
    low, high = span[0] / SPAN_MARGIN, span[1] * SPAN_MARGIN
    return sorted(set(full) | {band for band in bands if low <= vmid_guess(band) <= high})


def fill_bands(table, measured, middle_index):
    """vmid of the bands left out, interpolated in ln f against the band code between the measured
    bands on either side, so that fill_profiles then gives their other levels."""
    measured = sorted(measured)
    centres = [math.log(table[band]["hz"][middle_index]) for band in measured]
    for band in table:
        if band not in measured:
            if not measured[0] < band < measured[-1]:
                raise waves.MeasureError(f"band {band} lies outside the measured bands")
            table[band]["hz"] = [0.0] * len(table[band]["hz"])
            table[band]["hz"][middle_index] = float(math.exp(np.interp(band, measured, centres)))
    return table


def fill_profiles(table, middle_index):
    """Levels of the bands measured at vmid only, from the tuning shape ln f(v) - ln f(vmid) of the
    two profiled bands that bracket them in ln f(vmid), interpolated in ln f(vmid)."""
    profiled = [band for band in table if all(hz > 0 for hz in table[band]["hz"])]
    if len(profiled) == len(table):
        return table
    if len(profiled) < 2:
        raise waves.MeasureError("fewer than two profiled bands")
    def centre(band):
        return math.log(table[band]["hz"][middle_index])
    def shape(band):
        return np.log(table[band]["hz"]) - centre(band)
    profiled.sort(key=centre)
    for band in table:
        if band in profiled:
            continue
        if table[band]["hz"][middle_index] <= 0:
            raise waves.MeasureError(f"band {band} has no frequency at vmid")
        x = centre(band)
        upper = next((b for b in profiled if centre(b) >= x), profiled[-1])
        lower = next((b for b in reversed(profiled) if centre(b) <= x), profiled[0])
        weight = 0.0 if upper == lower else (x - centre(lower)) / (centre(upper) - centre(lower))
        weight = min(max(weight, 0.0), 1.0)
        rho = (1 - weight) * shape(lower) + weight * shape(upper)
        table[band]["hz"] = [float(math.exp(x + r)) for r in rho]
    return table


def oscillator_fit(corner, folder, bands=None, span=None):
    """Frequency of each band at OSC_POINTS levels of vctrl, in runs of the bands that share a
    block of GROUP codes, in rising order.

    Every band is measured at vmid, and the profiled bands at every level; the levels of the
    others are filled from the shapes of their profiled neighbours. With a span of frequencies
    (low, high) in Hz, the bands measured at vmid only are left out where measured_bands says,
    and filled between their measured neighbours. A probe run at the corners of the band and level
    ranges sets the hold times and each run's time step (STEPS_A_CYCLE at its fastest point).
    Rising band codes add plates more often than they release them, so most band changes settle
    in a few ns. Each band's first level must show settled periods, and a profiled band's vmid must
    come back to its first value at the end of the walk, or the fit fails."""
    folder = Path(folder)
    corner_file(corner, folder)
    vdd = corner["vdd"]
    bands = sorted(range(BANDS) if bands is None else set(bands))
    levels = osc_levels(vdd)
    middle_index = OSC_POINTS // 2
    full = profile_bands(bands)
    probe = probe_schedule(bands[0], bands[-1], levels)
    ends = {(band, level): 1 / hz for (band, level, _, _), hz in zip(probe, oscillator_run(corner, folder, probe, PROBE_STEP))}

    def guess(band, level):
        return period_guess(band, level, levels, ends)

    measured = measured_bands(bands, full, span, lambda band: 1 / guess(band, levels[middle_index]))
    table = {band: {"vctrl": list(levels), "hz": [0.0] * len(levels)} for band in bands}
    blocks = []
    for block in sorted({band // GROUP for band in measured}):
        members = [band for band in measured if band // GROUP == block]
        schedule, judged, settled = band_schedule(members, full, levels, guess)
        fastest = min(guess(band, levels[-1] if band in full else levels[middle_index]) for band in members)
        blocks.append((members, schedule, judged, settled, fastest / STEPS_A_CYCLE))

    # the blocks' runs are independent, so they run side by side
    with ThreadPoolExecutor(len(blocks)) as pool:
        jobs = [pool.submit(oscillator_run, corner, folder / f"bands_{members[0]}", schedule, step,
                            judged=judged, settled=settled)
                for members, schedule, judged, settled, step in blocks]
    runs, returns = [], {}
    for (members, schedule, judged, _, step), job in zip(blocks, jobs):
        found = job.result()
        for position, ((band, level, _, _), hz) in enumerate(zip(schedule, found)):
            index = levels.index(level)
            if band in full and index == middle_index and position in judged:
                returns[band] = hz
            table[band]["hz"][index] = hz
        runs.append((members[0], members[-1], step, schedule[-1][3]))
    for band, first in returns.items():
        back = table[band]["hz"][middle_index]
        if abs(first / back - 1) > CONVERGED:
            raise waves.MeasureError(f"band {band} gave {first / 1e9:.5f} GHz at vmid first and {back / 1e9:.5f} GHz "
                                     f"at the end of its walk, so it had not settled")
    table = fill_profiles(fill_bands(table, measured, middle_index), middle_index)
    return {"oscillator": table, "oscillator_profiled": full, "oscillator_measured": measured, "oscillator_runs": runs,
            "oscillator_returns": {band: table[band]["hz"][middle_index] / first - 1 for band, first in returns.items()}}


def ring_at_vmid(corner, folder, band, period):
    """Frequency of one band with cal high, so the ring runs at the bias generator's vmid, from a
    start; period is a guess within HOLD_MARGIN, which also sets the time step."""
    folder = Path(folder)
    corner_file(corner, folder)
    wait = START + release_settle(BANDS - 1, band)
    schedule = [(band, corner["vdd"] / 2, 0.0, wait + HOLD_MARGIN * (2 * JUDGED_PERIODS + 1) * period)]
    return oscillator_run(corner, folder, schedule, period / STEPS_A_CYCLE, cal=True, judged=(0,), settled=[wait])[0]


# divider

# Benches that span the ratios measure the divider at the shortest ratio with the ring at the top
# of the range, since the divided edge comes from the counter's last stage at every ratio; the loop
# bench measures it at its own ratio and target.
DIVIDER_RATIO = 10
DIVIDER_HZ = 1.0e9
DIVIDER_STEPS_A_CYCLE = 50
DIVIDER_START = 8e-9


def divider_fit(corner, folder, band, vctrl, ratio, hz):
    """clk_int edge to divided edge at ratio with the ring at hz, as the prescaler edge after the
    last clk_int edge before it and the counter's edge after that prescaler edge. The counter
    starts in any state, so the run holds the first divided edge and two whole periods after it."""
    folder = Path(folder)
    corner_file(corner, folder)
    vdd = corner["vdd"]
    p, s = divider_code(ratio)
    stop = DIVIDER_START + 3.3 * ratio / hz
    lines = [f".param band_level{bit}={vdd * value:g}" for bit, value in zip((4, 3, 2, 1, 0), band_bits(band))]
    lines += [f".param p_level{bit}={vdd * (p >> bit & 1):g}" for bit in (3, 2, 1, 0)]
    lines += [f".param s_level={vdd * s:g}", f".param vctl_level={vctrl:.6f}"]
    lines += vectors(step=1 / (DIVIDER_STEPS_A_CYCLE * hz), stop=stop)
    run_deck("model_divider", folder, lines, minutes=10)
    table = waves.read_table(folder / "model_divider.txt")
    for name in ("time", "v(clk_int)", "v(xdiv.q)", "v(div)"):
        if name not in table:
            raise waves.MeasureError(f"model_divider.txt has no column {name}")
    time = table["time"]
    clock = waves.crossings(time, table["v(clk_int)"], vdd / 2, "rise")
    prescaled = waves.crossings(time, table["v(xdiv.q)"], vdd / 2, "rise")
    divided = waves.crossings(time, table["v(div)"], vdd / 2, "rise")
    return {"divider_delay_s": divider_delay(clock, prescaled, divided, ratio)}


def divider_code(ratio):
    """P and S of a ratio N = 2P + S from 10 to 20."""
    if not isinstance(ratio, int) or not 10 <= ratio <= 20:
        raise waves.MeasureError(f"ratio {ratio!r} is not a whole number from 10 to 20")
    return ratio // 2, ratio % 2


def divider_delay(clock, prescaled, divided, ratio):
    """Mean delay from clock to divided edge over the divided edges after the first, through the
    prescaler edge that precedes each; the divided period must hold ratio clock periods."""
    clock, prescaled, divided = (np.asarray(x, float) for x in (clock, prescaled, divided))
    if len(divided) < 3:
        raise waves.MeasureError(f"{len(divided)} divided edges, fewer than three")
    delays = []
    for previous, edge in zip(divided[1:-1], divided[2:]):
        count = int(np.sum((clock > previous) & (clock <= edge)))
        if count != ratio:
            raise waves.MeasureError(f"a divided period holds {count} clock periods, not {ratio}")
        before = prescaled[prescaled < edge]
        if not len(before):
            raise waves.MeasureError("no prescaler edge before a divided edge")
        source = clock[clock < before[-1]]
        if not len(source):
            raise waves.MeasureError("no clock edge before a prescaler edge")
        delays.append(edge - source[-1])
    return float(np.mean(delays))


# all blocks

def fit_blocks(corner, folder, bands=None, span=None, ratio=DIVIDER_RATIO, hz=DIVIDER_HZ):
    """Every block at the corner in ngspice under folder: the pump, filter, PFD and oscillator side
    by side, then the divider at ratio in the oscillator's band for hz. bands and span go to
    oscillator_fit. seconds holds the wall time of each block's runs."""
    folder = Path(folder)
    fit = {"corner": corner["corner"], "process": corner["process"], "temp": corner["temp"], "seconds": {}}
    blocks = {"pump": lambda: pump_fit(corner, folder / "pump"),
              "filter": lambda: filter_fit(corner, folder / "filter"),
              "pfd": lambda: pfd_fit(corner, folder / "pfd"),
              "oscillator": lambda: oscillator_fit(corner, folder / "vco", bands, span)}

    def timed(name, run):
        start = time.monotonic()
        values = run()
        return name, values, time.monotonic() - start

    def add(name, values, seconds):
        fit.update(values)
        fit["seconds"][name] = seconds

    # a ratio that the divider can't take fails before the fits run
    divider_code(ratio)
    with ThreadPoolExecutor(len(blocks)) as pool:
        jobs = [pool.submit(timed, name, run) for name, run in blocks.items()]
    for job in jobs:
        add(*job.result())
    band = nearest_band(fit, hz)
    vctrl = control_for(fit, band, hz)
    add(*timed("divider", lambda: divider_fit(corner, folder / "divider", band, vctrl, ratio, hz)))
    return check(fit)


# model include file

def numbers(values):
    return ", ".join(f"{value:.9e}" for value in values)


def write_params(fit, path, title):
    """The model's parameter file; title goes on its first line after the generator's name."""
    check(fit)
    missing = [band for band in range(BANDS) if band not in fit["oscillator"]]
    if missing:
        raise waves.MeasureError(f"the model needs all {BANDS} bands; the fit lacks {len(missing)}")
    levels = np.asarray(fit["oscillator"][0]["vctrl"], float)
    if len(levels) != OSC_POINTS or any(not np.allclose(fit["oscillator"][band]["vctrl"], levels) for band in range(BANDS)):
        raise waves.MeasureError(f"the model needs {OSC_POINTS} shared oscillator levels")
    pump = fit["pump"]
    if len(pump["vctrl"]) != PUMP_POINTS:
        raise waves.MeasureError(f"the model needs {PUMP_POINTS} pump levels")
    rows = ",\n    ".join("'{" + numbers(fit["oscillator"][band]["hz"]) + "}" for band in range(BANDS))
    lines = [
        f"// generated by measure/fit.py: {title}",
        f'string corner = "{fit.get("corner", "unnamed")}";',
        f"real vdd = {fit['vdd']:.9e};",
        f"real vmid = {fit['vmid']:.9e};",
        f"real window_low = {fit['window'][0]:.9e};",
        f"real window_high = {fit['window'][1]:.9e};",
        f"real osc_v [0:{OSC_POINTS - 1}] = '{{{numbers(levels)}}};",
        f"real osc_hz [0:{BANDS - 1}][0:{OSC_POINTS - 1}] = '{{\n    {rows}}};",
        f"real pump_v [0:{PUMP_POINTS - 1}] = '{{{numbers(pump['vctrl'])}}};",
        f"real pump_up_a [0:{PUMP_POINTS - 1}] = '{{{numbers(pump['up_a'])}}};",
        f"real pump_dn_a [0:{PUMP_POINTS - 1}] = '{{{numbers(pump['dn_a'])}}};",
    ]
    for key in ("cal_ohm", "r_ohm", "c1_f", "c2_f", "c_load_f", "pfd_delay_s", "pfd_reset_s",
                "late_up_s", "late_dn_s", "divider_delay_s"):
        lines.append(f"real {key} = {fit[key]:.9e};")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# supply pushing

SUPPLY_DROP = 0.06


def supply_values(supply, band, vctrl, vdd, step, stop):
    """The ring's supply, the band levels on the corner's vdd and vctrl for benches/model_supply.sp."""
    lines = [f".param supply={supply:.6f}", f".param cal_hold={CAL_HOLD:.6g}"]
    lines += [f"vband{bit} band{bit}_src 0 {vdd * value:g}" for bit, value in zip((4, 3, 2, 1, 0), band_bits(band))]
    lines.append(f"vctl vctl_src 0 {vctrl:.6f}")
    return lines + vectors(step=step, stop=stop)


def supply_frequency(corner, folder, band, vctrl, supply, period):
    """Ring frequency at one band and vctrl with cal low and the ring on the given supply, from a
    start; period is a guess within HOLD_MARGIN, which also sets the time step."""
    folder = Path(folder)
    corner_file(corner, folder)
    wait = START + release_settle(BANDS - 1, band)
    stop = wait + HOLD_MARGIN * (2 * JUDGED_PERIODS + 1) * period
    run_deck("model_supply", folder, supply_values(supply, band, vctrl, corner["vdd"], period / STEPS_A_CYCLE, stop), minutes=10)
    return supply_table_frequency(folder / "model_supply.txt", supply, wait, stop)


def supply_table_frequency(path, supply, start, stop):
    """Settled ring frequency of a model_supply table between start and stop, judged as a band's first level."""
    table = waves.read_table(path)
    for name in ("time", "v(ring)", "v(clk_int)"):
        if name not in table:
            raise waves.MeasureError(f"{path}: no column {name}")
    return level_frequency(table["time"], table["v(ring)"], table["v(clk_int)"], supply, start, stop, judged=True)


def pushing(supplies, frequencies):
    """Fractional change of frequency per volt of supply, against the frequency at the first supply."""
    (first_v, second_v), (first_hz, second_hz) = supplies, frequencies
    if not all(math.isfinite(value) for value in (first_v, second_v, first_hz, second_hz)):
        raise waves.MeasureError("a supply or a frequency of the pushing is not finite")
    if first_hz <= 0 or second_hz <= 0:
        raise waves.MeasureError(f"the ring ran at {first_hz:.4g} and {second_hz:.4g} Hz")
    if abs(first_v - second_v) < 1e-3:
        raise waves.MeasureError(f"the supplies {first_v:g} and {second_v:g} V are not apart")
    return (first_hz - second_hz) / (first_v - second_v) / first_hz


def supply_pushing(corner, folder, band, vctrl, period, drop=SUPPLY_DROP):
    """The ring's pushing at one band and vctrl with cal low, from its frequency with the ring on
    the corner's vdd and on vdd less drop, the two runs side by side. The control levels stay on
    vdd, as the logic's do on the chip. period is the ring's period at vdd within HOLD_MARGIN."""
    folder = Path(folder)
    supplies = (corner["vdd"], corner["vdd"] - drop)
    runs = (("high", supplies[0]), ("low", supplies[1]))
    with ThreadPoolExecutor(len(runs)) as pool:
        found = list(pool.map(lambda run: supply_frequency(corner, folder / run[0], band, vctrl, run[1], period), runs))
    return {"pushing_per_v": pushing(supplies, found), "supply_v": supplies, "supply_hz": tuple(found)}


def main(argv):
    if len(argv) == 2 and argv[0] == "--nominal":
        write_params(nominal(), argv[1], "first-cut design values, python3 -m measure.fit --nominal PATH")
        return 0
    print("usage: python3 -m measure.fit --nominal PATH", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
