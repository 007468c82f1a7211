"""Oscillator bench: range, band overlap, gain, pull margin, history and drift of the ring, with its real bias and output buffer."""

import os
import resource
import shutil
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import deck, waves
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "benches/vco.sp"
DRIFT_DECK = ROOT / "benches/vco_drift.sp"
START_DECK = ROOT / "benches/vco_start.sp"
PUSH_DECK = ROOT / "benches/vco_push.sp"
DRIVERS = ROOT / "benches/drivers.spice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
WORKERS = 2

TABLE = "vco_sweep.txt"
BANDS = 32
CAL = 32
WINDOW_EDGE = 0.35
SPAN = 0.17
KVCO_POINTS = 3
MIDDLE = 2
TARGET_HZ = 1.0e9

REFERENCE_HZ = 50e6
SEARCH_REFERENCE_CYCLES = 32
MONITOR_DIVIDE = 8
RATIOS = (10, 20)

GROUP_BANDS = 8
# chains through the three low bits of a group of eight bands, each change turning bits on only
CHAINS = ((0, 1, 3, 7), (2, 6), (4, 5))
RETURN_BANDS = (16, 15, 7)
HISTORY_BANDS = (15, 7)
CAL_BAND = 7
SEARCH_SETTLE = 2 / REFERENCE_HZ

LEAST_STEPS = 50
STEP_MARGIN = 1.1
RIPPLE = 0.015
LEVEL_TOLERANCE = 0.01
CAL_TOLERANCE = 0.03
CONTROL_EDGE = 0.4e-9
LOGIC_EDGE = 0.1e-9

PROBE_HOLD = 20e-9
PROBE_STEP = 6e-12
PROBE_SLOW_HOLD = 40e-9
# 55 steps a cycle of band 31 at the high window edge at every corner (0.59 GHz at fast)
PROBE_SLOW_STEP = 30e-12
PROBE_TRIES = 3
PROBE_PERIODS = 3
SETTLED_SHARE = 0.005
# near the history figure's resolution, tighter than the probe's own settling
BAND_SHARE = 0.001

SETTLE_MARGIN = 1.5
LEAST_SETTLE = 1e-9
HOLD_PERIODS = 1.5
PERIOD_MARGIN = 1.2
GUARD = 0.3e-9
SWEEP_TRIES = 2

SUPPLY_LOW = 1.14
SUPPLY_HIGH = 1.26
PUSH_TRIES = 2

COLD = -40.0
HOT = 125.0
DRIFT_PERIODS = 6
DRIFT_TRIES = 2

RAMP_SLOW = 10e-6
RAMP_FAST = 10e-9
ENABLE_AT = 1e-6
START_STOP = 20e-6
START_STEP = 20e-9
START_TAIL = 0.1
LEAST_BIAS_UA = 5.0
BIAS_AGREEMENT = 0.02
VMID_TOLERANCE = 0.05

Window = namedtuple("Window", "code level start stop settle")


def levels(vdd):
    """Control levels of each band: the low window edge, the gain points about vmid and the high edge."""
    middle = vdd / 2
    gain = list(middle + np.linspace(-SPAN, SPAN, KVCO_POINTS))
    return [WINDOW_EDGE] + gain + [vdd - WINDOW_EDGE]


# schedules

def period(probe, code, level, vdd):
    """Estimated period of a band at a control level from the probe's periods.

    The period is taken as linear in the code, since the bank adds one unit capacitor a code, and
    every band is taken to shorten across the window as band 31 does.
    """
    shrink = probe["slow_high"] / probe["slow"]
    share = (level - WINDOW_EDGE) / (vdd - 2 * WINDOW_EDGE)
    fast_low = probe["fast_high"] / shrink
    low = fast_low + (probe["slow"] - fast_low) * min(code, BANDS - 1) / (BANDS - 1)
    return low * (1 + (shrink - 1) * share)


def probe_windows(targets, holds):
    """Each (code, level) target held for its own hold, from the start of the run."""
    windows, now = [], 0.0
    for (code, level), hold in zip(targets, holds, strict=True):
        windows.append(Window(code, level, now, now + hold, 0.0))
        now += hold
    return windows


def released(before, after):
    """True when the change from band before to band after turns off a bank bit."""
    return bool(before % CAL & ~(after % CAL))


def band_wait(before, after, probe, least=0.0):
    """Least wait after a change from band before to band after.

    A bit that turns on is pulled down by its strong switch, and the wait follows the probe's settling
    after the same kind of change, with margin. A bit that turns off leaves its plates to the weak
    pull-ups, which can take tens of ns to set them, so only the return pass makes that change, and it
    waits least, the band search's own settling time, to see what the search sees.
    """
    if before is None or before % CAL == after % CAL:
        return 0.0
    if released(before, after):
        if not least:
            raise MeasureError(f"the change from band {before} to {after} turns a bit off in a run that does not wait for it")
        return least
    return SETTLE_MARGIN * probe["engage"]


def step_key(before, after):
    return round(before, 3), round(after, 3)


def control_wait(before, after, probe):
    """The probe's settling time after the same control step, or nothing for a step it did not make."""
    if before is None or abs(after - before) < LEVEL_TOLERANCE:
        return 0.0
    return probe["steps"].get(step_key(before, after), 0.0)


def chains(vdd):
    """The sweep's runs, each a list of (code, level) visits, up in every other band and down in the rest.

    Each run is a chain of bands within a group of eight in which every band change only turns bank
    bits on, so no window waits for a released plate. A run starts from its operating point, where
    the off plates are already set.
    """
    order = levels(vdd)
    runs = []
    for first in range(0, BANDS, GROUP_BANDS):
        for chain in CHAINS:
            visits = []
            for index, offset in enumerate(chain):
                visits += [(first + offset, level) for level in (order if index % 2 == 0 else order[::-1])]
            runs.append(visits)
    return runs


def return_pass(vdd):
    """Bands revisited at vmid, each entered from a band above it, then CAL_BAND with cal high and vctrl at the low edge.

    Codes from CAL up are bands with cal high. Bands 15 and 7 turn off the plates of bits 4 and 3
    here, and turn on bits only in the sweep. Band 16 leads into them.
    """
    return [(code, vdd / 2) for code in RETURN_BANDS] + [(CAL + CAL_BAND, WINDOW_EDGE)]


def timed(visits, vdd, probe, stretch=1.0, least=0.0):
    """Windows for a run's visits.

    Each window settles for the probe's settling time after its 0.35 V control step, twice the
    largest step of the sweep, or after the same step at the slow end where the probe made it, for
    one more period where the band changes, and for the ring's start-up in the first window. The
    first window of a band waits at least as long as the probe's ring took to settle after the same
    kind of band change, with margin, and no window entered by a change of band or cal waits less
    than least. It then holds 1.5 estimated periods with 20% to spare.
    """
    windows, now, last, before = [], 0.0, None, None
    for code, level in visits:
        cycle = period(probe, code % CAL, level, vdd)
        settle = max(LEAST_SETTLE, probe["settle"], control_wait(before, level, probe))
        lead = settle + (cycle if code != last else 0.0) + (SETTLE_MARGIN * probe["start"] if not windows else 0.0)
        lead = max(lead, band_wait(last, code, probe, least), least if last is not None and code != last else 0.0)
        hold = lead + stretch * HOLD_PERIODS * PERIOD_MARGIN * cycle + GUARD
        windows.append(Window(code, level, now, now + hold, lead))
        now += hold
        last, before = code, level
    return windows


def step_cap(windows, vdd, probe):
    """The largest time step that keeps LEAST_STEPS steps in the shortest estimated period of a run."""
    shortest = min(period(probe, window.code % CAL, window.level, vdd) for window in windows)
    return shortest / (LEAST_STEPS * STEP_MARGIN)


def pwl(name, node, points, per_line=6):
    rows = [points[index:index + per_line] for index in range(0, len(points), per_line)]
    lines = []
    for number, row in enumerate(rows):
        body = " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in row)
        lines.append(("+ " if number else f"{name} {node} 0 pwl(") + body)
    lines[-1] += ")"
    return "\n".join(lines)


def stepped(windows, value, edge):
    """PWL points that hold value(window) over each window and move to the next over edge."""
    points = [(0.0, value(windows[0]))]
    for before, after in zip(windows[:-1], windows[1:]):
        if value(after) != value(before):
            points += [(after.start, value(before)), (after.start + edge, value(after))]
    points.append((windows[-1].stop, value(windows[-1])))
    return points


def schedule_text(windows, vdd, tmax, title):
    """The sources and run parameters that benches/vco.sp includes."""
    stop = windows[-1].stop
    lines = [f"* {title}", f".param tstep={tmax:.4e} tstop={stop:.5e} tmax={tmax:.4e}"]
    lines += [f".csparam {name}={{{name}}}" for name in ("tstep", "tstop", "tmax")]
    lines.append(pwl("vc", "vsrc", stepped(windows, lambda window: window.level, CONTROL_EDGE)))
    for bit in range(5):
        lines.append(pwl(f"vb{bit}", f"s{bit}", stepped(windows, lambda window: vdd * (window.code % CAL >> bit & 1), LOGIC_EDGE)))
    lines.append(pwl("vcal", "calsrc", stepped(windows, lambda window: vdd * (window.code >= CAL), LOGIC_EDGE)))
    return "\n".join(lines) + "\n"


# edges

def columns(table, *names):
    for name in names:
        if name not in table:
            raise MeasureError(f"table has no column {name}")
    return [table[name] for name in names]


def periods_between(time, out, vdd, begin, end):
    """Periods, duration and time steps inside [begin, end], rising and falling edges pooled."""
    count, duration, inside = 0, 0.0, 0
    for edge in ("rise", "fall"):
        found = waves.crossings(time, out, vdd / 2, edge)
        found = found[(found >= begin) & (found <= end)]
        if len(found) >= 2:
            count += len(found) - 1
            duration += found[-1] - found[0]
            inside += np.count_nonzero((time >= found[0]) & (time <= found[-1]))
    return count, duration, inside


def settled(time, out, vdd, begin, end, least=PROBE_PERIODS, share=SETTLED_SHARE):
    """Settled frequency over the second half of [begin, end], the time from begin until every period is within share of it, and time steps a cycle."""
    edges = waves.crossings(time, out, vdd / 2, "rise")
    edges = edges[(edges >= begin) & (edges <= end)]
    late = edges[edges >= (begin + end) / 2]
    if len(late) < least + 1:
        raise MeasureError(f"{max(len(late) - 1, 0)} periods in the settled half of {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    cycle = (late[-1] - late[0]) / (len(late) - 1)
    off = np.nonzero(np.abs(np.diff(edges) / cycle - 1) > share)[0]
    if len(off) and edges[off[-1] + 1] >= late[0]:
        raise MeasureError(f"periods still move in the second half of {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    since = edges[off[-1] + 1] - begin if len(off) else 0.0
    count, _, inside = periods_between(time, out, vdd, late[0], late[-1])
    return 1 / cycle, since, inside / max(count, 1)


# sweep

def sweep(table, windows, vdd):
    """Frequency in each window, as a list of (code, vctrl, frequency, steps a cycle)."""
    time, out, vctrl, code = columns(table, "time", "v(out)", "v(vctrl)", "code")
    if time[-1] < windows[-1].stop - GUARD:
        raise MeasureError(f"sweep table ends at {time[-1] * 1e9:.1f} ns, the schedule at {windows[-1].stop * 1e9:.1f} ns")
    points = []
    for window in windows:
        begin, end = window.start + window.settle, window.stop - GUARD
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"band {window.code} at {window.level:.3f} V: no samples after settling")
        if np.max(np.abs(vctrl[inside] - window.level)) > RIPPLE:
            raise MeasureError(f"band {window.code}: vctrl is not at {window.level:.3f} V after settling")
        found = np.rint(code[inside])
        if np.any(np.abs(code[inside] - found) > 0.01) or np.any(found != window.code):
            raise MeasureError(f"band {window.code} at {window.level:.3f} V: the band code read back is not {window.code}")
        count, duration, steps = periods_between(time, out, vdd, begin, end)
        if count < 1:
            raise MeasureError(f"band {window.code} at {window.level:.3f} V: no whole period after settling")
        points.append((window.code, float(np.mean(vctrl[inside])), count / duration, steps / count))
    return points


def curves(points, vdd):
    """Per band, the (vctrl, frequency) rows at the five levels, from the sweep's points."""
    expected = levels(vdd)
    table = {}
    for code, level, value, _ in points:
        if not 0 <= code < BANDS:
            raise MeasureError(f"code {code} is not a band of the sweep")
        table.setdefault(code, []).append((level, value))
    bands = {}
    for code in range(BANDS):
        found = table.get(code, [])
        row = []
        for target in expected:
            near = [(level, value) for level, value in found if abs(level - target) <= LEVEL_TOLERANCE]
            if len(near) != 1:
                raise MeasureError(f"band {code}: {len(near)} runs at {target:.3f} V")
            row.append(near[0])
        if len(found) != len(expected):
            raise MeasureError(f"band {code}: {len(found)} runs, {len(expected)} expected")
        bands[code] = np.array(row)
    return bands


def returned(points, vdd):
    """The return pass's vmid frequency of each band, and the frequency of CAL_BAND with cal high."""
    revisits, calibrated = {}, []
    for code, level, value, _ in points:
        if code == CAL + CAL_BAND:
            calibrated.append(value)
        elif abs(level - vdd / 2) <= LEVEL_TOLERANCE and code not in revisits:
            revisits[code] = value
        else:
            raise MeasureError(f"return pass: band {code} at {level:.3f} V is not a single vmid visit")
    if set(revisits) != set(RETURN_BANDS):
        raise MeasureError(f"return pass visited bands {sorted(revisits)}, not {sorted(RETURN_BANDS)}")
    if len(calibrated) != 1:
        raise MeasureError(f"{len(calibrated)} runs of band {CAL_BAND} with cal high")
    return revisits, calibrated[0]


def cal_error_pct(bands, calibrated, code=CAL_BAND):
    """A band with cal high against the same band at vmid, in percent.

    A ring whose cal switch follows vctrl runs nearer its 0.35 V frequency, since the cal window holds
    vctrl at the low window edge, and fails.
    """
    middle, low = bands[code][MIDDLE, 1], bands[code][0, 1]
    if abs(calibrated - low) <= abs(calibrated - middle):
        raise MeasureError(f"cal high gives {calibrated / 1e9:.4f} GHz, nearer band {code} at 0.35 V ({low / 1e9:.4f} GHz) than at vmid ({middle / 1e9:.4f} GHz)")
    return (calibrated / middle - 1) * 100


# figures

def gain(row):
    """Fitted Kvco/f over the points about vmid, and the largest deviation of d ln f / d vctrl from it, in percent.

    The local gain is the slope of the parabola through the points, taken at every point, so a
    curvature shows at the ends of the span rather than averaged over each half.
    """
    level, value = row[1:-1, 0], np.log(row[1:-1, 1])
    slope = np.polyfit(level, value, 1)[0]
    if slope <= 0:
        raise MeasureError(f"frequency falls with vctrl (fitted slope {slope:.3g} per volt)")
    local = np.polyval(np.polyder(np.polyfit(level, value, 2)), level)
    return slope, float(np.max(np.abs(local - slope)) / slope * 100)


def local_gains(row):
    """d ln f / d vctrl between each pair of neighbouring levels, from the low window edge to the high."""
    return np.diff(np.log(row[:, 1])) / np.diff(row[:, 0])


def search_count_pct(frequency):
    """One count of the band search as a share of the frequency, at the ratio that the band serves.

    The search counts mon_clk, the ring divided by 8, over 32 reference cycles, so the target count
    is 4N. N is the ratio whose N x 50 MHz lies nearest the band, held to 10 to 20.
    """
    ratio = int(np.clip(np.rint(frequency / REFERENCE_HZ), *RATIOS))
    return 100 / (SEARCH_REFERENCE_CYCLES * ratio / MONITOR_DIVIDE)


def pull_margins(bands):
    """Pull margin of each band and side, as {(band, side): percent}.

    The reach from f(b, vmid) to the frequency at that edge of the window, less half the step to the
    vmid frequency of the adjacent band on that side (band b - 1 above, band b + 1 below, and the one
    neighbour for bands 0 and 31), less one search count, as shares of f(b, vmid).
    """
    middle = np.array([bands[code][MIDDLE, 1] for code in range(BANDS)])
    found = {}
    for code in range(BANDS):
        low, high = bands[code][0, 1], bands[code][-1, 1]
        faster = code - 1 if code > 0 else code + 1
        slower = code + 1 if code < BANDS - 1 else code - 1
        count = search_count_pct(middle[code])
        for side, reach, neighbour in (("up", high - middle[code], faster), ("down", middle[code] - low, slower)):
            step = abs(middle[neighbour] - middle[code])
            found[(code, side)] = (reach - step / 2) / middle[code] * 100 - count
    return found


def figures(bands, fhigh):
    """The figures of the band curves and the highest frequency."""
    low = np.array([bands[code][0, 1] for code in range(BANDS)])
    top = np.array([bands[code][-1, 1] for code in range(BANDS)])
    middle = np.array([bands[code][MIDDLE, 1] for code in range(BANDS)])
    if np.any(top <= low):
        raise MeasureError("a band's frequency does not rise across the window")
    span = top - low
    overlap = []
    for code in range(BANDS - 1):
        shared = min(top[code], top[code + 1]) - max(low[code], low[code + 1])
        overlap.append(shared / min(span[code], span[code + 1]) * 100)
    step = np.abs(np.diff(middle)) / np.minimum(middle[:-1], middle[1:]) * 100
    slopes, spreads = zip(*(gain(bands[code]) for code in range(BANDS)))
    local = np.concatenate([local_gains(bands[code]) for code in range(BANDS)])
    return {
        "fmin_ghz": float(low.min()) / 1e9,
        "fmax_ghz": float(top.max()) / 1e9,
        "overlap_pct": float(min(overlap)),
        "step_max_pct": float(step.max()),
        "kvco_spread_pct": float(max(spreads)),
        "kvco_per_v": float(slopes[target_band(bands)]),
        "kvco_min_per_v": float(local.min()),
        "kvco_max_per_v": float(local.max()),
        "pull_margin_pct": float(min(pull_margins(bands).values())),
        "fhigh_ghz": fhigh / 1e9,
    }


def target_band(bands, target=TARGET_HZ):
    """The band whose vmid frequency lies nearest target."""
    middle = np.array([bands[code][MIDDLE, 1] for code in range(BANDS)])
    return int(np.argmin(np.abs(middle - target)))


def history_pct(bands, revisits):
    """Largest difference of a band's vmid frequency between the sweep and the return pass, as a share of the sweep's."""
    if not revisits:
        raise MeasureError("the return pass measured no band")
    return max(abs(value / bands[code][MIDDLE, 1] - 1) * 100 for code, value in revisits.items())


def drift_pct(cold, own, hot):
    """Frequency change from -40 C to 125 C as a share of the frequency at the corner's temperature."""
    if min(cold, own, hot) <= 0:
        raise MeasureError("a drift run has no frequency")
    return abs(hot - cold) / own * 100


def power_mw(time, out, current, vdd):
    """Mean supply power over the whole periods of the settled second half of a run."""
    edges = waves.crossings(time, out, vdd / 2, "rise")
    edges = edges[edges >= time[-1] / 2]
    if len(edges) < PROBE_PERIODS + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} periods for the power, fewer than {PROBE_PERIODS}")
    inside = (time >= edges[0]) & (time <= edges[-1])
    drawn = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return abs(drawn) * vdd * 1e3


# bias start-up

def start_figures(table, vdd):
    """bias_starts (1 when all three cases reach the same current and vmid), ib_cp in uA and the start time after the enable edge."""
    names = ("i(vcpslow)", "i(vcpfast)", "i(vcpedge)")
    time, *currents = columns(table, "time", *names)
    middles = columns(table, "v(midslow)", "v(midfast)", "v(midedge)")
    (enable,) = columns(table, "v(enedge)")
    tail = time >= time[-1] * (1 - START_TAIL)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("start-up table has no samples in its last tenth")
    finals = np.array([np.mean(current[tail]) for current in currents]) * 1e6
    mids = np.array([np.mean(middle[tail]) for middle in middles])
    starts = bool(np.all(finals >= LEAST_BIAS_UA)
                  and np.ptp(finals) <= BIAS_AGREEMENT * np.max(finals)
                  and np.all(np.abs(mids / (vdd / 2) - 1) <= VMID_TOLERANCE))
    rising = waves.crossings(time, enable, vdd / 2, "rise")
    if len(rising) != 1:
        raise MeasureError(f"the enable edge crossed {len(rising)} times, once expected")
    reached = np.nonzero((time > rising[0]) & (currents[2] * 1e6 >= 0.9 * finals[2]))[0]
    since = time[reached[0]] - rising[0] if len(reached) and finals[2] > 0 else float("nan")
    return {"bias_starts": int(starts), "ib_cp_ua": float(finals[2]), "bias_start_us": since * 1e6}, finals, mids


# runs

def prepare(folder):
    """A run folder with the drivers and a start-up file, so that its decks also run by hand."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    osdi = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {osdi / name}.osdi" for name in OSDI]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    shutil.copyfile(DRIVERS, folder / "drivers.spice")
    return folder


def run(setup, folder, source, name, include, text, minutes=20):
    """Write the deck's own include file, place the deck with the corner's models and cells, and run it."""
    (folder / include).write_text(text)
    lines = deck.fill(source, setup["header"], setup["netlist"], folder)
    (folder / name).write_text("\n".join(lines) + "\n")
    return waves.ngspice(name, folder, minutes=minutes)


def probe_run(setup, folder, targets, holds, step, title, shares=None):
    """Settled frequency, settling time and time steps a cycle of each target, held for its hold; retried longer or finer.

    A target is settled when every period is within its share of the settled one.
    """
    vdd = setup["vdd"]
    holds, shares = list(holds), list(shares or [SETTLED_SHARE] * len(targets))
    for attempt in range(PROBE_TRIES):
        windows = probe_windows(targets, holds)
        run(setup, folder, SWEEP_DECK, "vco_probe.sp", "vco_schedule.spice", schedule_text(windows, vdd, step, title))
        time, out = columns(waves.read_table(folder / TABLE), "time", "v(out)")
        try:
            found = [settled(time, out, vdd, window.start, window.stop, share=share) for window, share in zip(windows, shares, strict=True)]
        except MeasureError as error:
            print(f"vco {title}: {error}; holding each level twice as long", flush=True)
            holds = [2 * hold for hold in holds]
            continue
        fewest = min(steps for *_, steps in found)
        if fewest >= LEAST_STEPS:
            return found
        print(f"vco {title}: {fewest:.0f} time steps a cycle; tightening the step cap", flush=True)
        step *= fewest / (LEAST_STEPS * STEP_MARGIN)
    raise MeasureError(f"{title}: no settled ring in {PROBE_TRIES} runs")


def control_targets(vdd):
    """The slow probe's control steps on band 31: up through the sweep's levels and back down.

    Each step is timed on its own, since a step into vmid can settle several times slower than one
    at the window edges, where the fast probe makes its step.
    """
    order = levels(vdd)
    return [(BANDS - 1, level) for level in order + order[-2::-1]]


def band_targets():
    """The slow probe's band change at the low window edge, bit 4 turned on, which leads into its control steps on band 31."""
    return [(BANDS // 2 - 1, WINDOW_EDGE), (BANDS - 1, WINDOW_EDGE)]


def control_settling(visits, times):
    """Settling time after each control step of the probe, as {(level before, level after): seconds}."""
    if len(times) != len(visits) - 1 or not times:
        raise MeasureError(f"{len(times)} settling times for {len(visits) - 1} control steps")
    found = {}
    for (before, low), (after, high), since in zip(visits[:-1], visits[1:], times):
        if before != after or abs(high - low) < LEVEL_TOLERANCE:
            raise MeasureError(f"probe target {after} at {high:.3f} V is not a control step")
        if not np.isfinite(since) or since < 0:
            raise MeasureError(f"settling time {since} after the step from {low:.3f} to {high:.3f} V")
        key = step_key(low, high)
        found[key] = max(found.get(key, 0.0), since)
    return found


def probe(setup, folder):
    """Start-up and settling times, the highest frequency and the periods of bands 0 and 31, from two short runs of the sweep deck.

    Band 0 runs on a step fine enough for any ring of this kit, and band 31 on a coarser step with
    longer holds, since its period is not known yet. The slow run starts in band 15, turns bit 4 on
    and steps band 31 through the sweep's levels, and times the ring's settling after the change and
    each step.
    """
    vdd = setup["vdd"]
    fast_targets = [(0, vdd), (0, vdd - WINDOW_EDGE)]
    changes, steps = band_targets(), control_targets(vdd)
    if changes[-1] != steps[0]:
        raise MeasureError("the probe's band change does not lead into its control steps")
    slow_targets = changes[:-1] + steps
    slow_shares = [SETTLED_SHARE] + [BAND_SHARE] * (len(slow_targets) - 1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        fast = pool.submit(probe_run, setup, prepare(folder / "probe_fast"), fast_targets, [PROBE_HOLD] * 2, PROBE_STEP, "fast probe",
                           [SETTLED_SHARE, BAND_SHARE])
        slow = pool.submit(probe_run, setup, prepare(folder / "probe_slow"), slow_targets, [PROBE_SLOW_HOLD] * len(slow_targets),
                           PROBE_SLOW_STEP, "slow probe", slow_shares)
        (fhigh, start, _), (fast_high, settle, _) = fast.result()
        timed_slow = slow.result()
    values, times = [value for value, *_ in timed_slow], [since for _, since, _ in timed_slow]
    first = len(changes) - 1
    found = {"fhigh": fhigh, "start": start, "settle": settle, "fast_high": 1 / fast_high,
             "slow_high": 1 / values[first + len(steps) // 2], "slow": 1 / values[first + len(steps) - 1]}
    found["steps"] = control_settling(steps, times[first + 1:])
    found.update(band_settling(changes, times[1:first + 1]))
    print("vco probe: highest {:.4f} GHz; band 0 at the high window edge {:.4f} GHz; band 31 at the high and low edges {:.4f} and {:.4f} GHz; "
          "start-up {:.2f} ns, control step {:.2f} ns".format(
              fhigh / 1e9, 1 / found["fast_high"] / 1e9, 1 / found["slow_high"] / 1e9, 1 / found["slow"] / 1e9, start * 1e9, settle * 1e9), flush=True)
    print("vco probe: band 31 settles in {} ns after the steps {}; band changes settle in {:.2f} ns with a bit turned on".format(
        ", ".join(f"{since * 1e9:.1f}" for since in found["steps"].values()),
        ", ".join(f"{low:.2f} to {high:.2f} V" for low, high in found["steps"]), found["engage"] * 1e9), flush=True)
    return found


def band_settling(visits, times):
    """The longest settling time after the probe's band changes, each of which turns bits on only.

    visits are the probe's (code, level) targets from the one before the first change, and times the
    settling time of each target after it.
    """
    if len(times) != len(visits) - 1 or not times:
        raise MeasureError(f"{len(times)} settling times for {len(visits) - 1} band changes")
    for (before, _), (after, _), since in zip(visits[:-1], visits[1:], times):
        if before % CAL == after % CAL:
            raise MeasureError(f"probe target {after} does not change the band")
        if released(before, after):
            raise MeasureError(f"probe target {after} turns a bit off, which the sweep never does")
        if not np.isfinite(since) or since < 0:
            raise MeasureError(f"settling time {since} after the change from band {before} to {after}")
    return {"engage": max(times)}


def sweep_run(setup, folder, visits, found, title, least=0.0):
    """One run of the sweep deck over visits, in its own folder; retried with a finer step or longer holds."""
    vdd, stretch = setup["vdd"], 1.0
    windows = timed(visits, vdd, found, least=least)
    tmax = step_cap(windows, vdd, found)
    for attempt in range(SWEEP_TRIES):
        run(setup, folder, SWEEP_DECK, "vco_sweep.sp", "vco_schedule.spice", schedule_text(windows, vdd, tmax, title))
        try:
            points = sweep(waves.read_table(folder / TABLE), windows, vdd)
        except MeasureError as error:
            print(f"vco {title}: {error}; holding each level twice as long", flush=True)
            stretch *= 2
            windows = timed(visits, vdd, found, stretch, least)
            continue
        fewest = min(steps for *_, steps in points)
        if fewest >= LEAST_STEPS:
            print(f"vco {title}: {len(points)} windows, {windows[-1].stop * 1e9:.0f} ns, step cap {tmax * 1e12:.1f} ps, "
                  f"at least {fewest:.0f} time steps a cycle", flush=True)
            return points
        print(f"vco {title}: {fewest:.0f} time steps a cycle in one window; tightening the step cap", flush=True)
        tmax *= fewest / (LEAST_STEPS * STEP_MARGIN)
    raise MeasureError(f"{title}: no clean run in {SWEEP_TRIES} tries")


def write_points(path, points):
    """The sweep's frequencies, for plots and for reading by hand."""
    lines = ["code vctrl frequency steps"] + [f"{code} {level:.5f} {value:.6e} {steps:.1f}" for code, level, value, steps in points]
    path.write_text("\n".join(lines) + "\n")


def own_run(temperature):
    """The drift run that reads the corner's own temperature: a run of its own, or the end of the range that it is at."""
    for name, end in (("cold", COLD), ("hot", HOT)):
        if abs(temperature - end) < 1e-6:
            return name
    return "own"


def drift_run(setup, folder, code, cycle, start):
    """Frequencies of one band with cal high at -40 C, the corner's temperature and 125 C, and the power of the ring and bias together and
    of the bias alone at the corner's temperature."""
    vdd = setup["vdd"]
    bits = " ".join(f"bit{bit}={code >> bit & 1}" for bit in range(5))
    own = own_run(setup["temp"])
    stop = 2 * (SETTLE_MARGIN * start + DRIFT_PERIODS * PERIOD_MARGIN * cycle)
    tmax = cycle / (LEAST_STEPS * STEP_MARGIN)
    for attempt in range(DRIFT_TRIES):
        text = "\n".join([
            "* drift run setup",
            f".param {bits}",
            f".param tstep={tmax:.4e} tstop={stop:.5e} tmax={tmax:.4e} cold={COLD:g} own={setup['temp']:g} hot={HOT:g}",
            f".param ownrun={int(own == 'own')}",
            *[f".csparam {name}={{{name}}}" for name in ("tstep", "tstop", "tmax", "cold", "own", "hot", "ownrun")],
        ]) + "\n"
        run(setup, folder, DRIFT_DECK, "vco_drift.sp", "vco_drift_setup.spice", text)
        try:
            found = {}
            for name in dict.fromkeys(("cold", own, "hot")):
                table = waves.read_table(folder / f"vco_drift_{name}.txt")
                time, out, ring, bias = columns(table, "time", "v(out)", "i(vring)", "i(vbias)")
                value, _, steps = settled(time, out, vdd, 0.0, time[-1])
                if steps < LEAST_STEPS:
                    raise MeasureError(f"{steps:.0f} time steps a cycle in the {name} drift run")
                found[name] = value
                if name == own:
                    power = power_mw(time, out, ring + bias, vdd), power_mw(time, out, bias, vdd)
            return (found["cold"], found[own], found["hot"]), power
        except MeasureError as error:
            print(f"vco drift: {error}; running twice as long", flush=True)
            stop *= 2
            tmax /= 1.5
    raise MeasureError(f"no settled drift runs in {DRIFT_TRIES} tries")


def pushing_pct(low, high, own, low_v=SUPPLY_LOW, high_v=SUPPLY_HIGH):
    """Frequency change from the low to the high supply as a share of the frequency at the corner's own supply, in percent per volt."""
    if not all(np.isfinite(value) and value > 0 for value in (low, high, own)):
        raise MeasureError(f"a pushing run has no frequency ({low!r}, {high!r}, {own!r})")
    if not high_v > low_v:
        raise MeasureError(f"the supply steps from {low_v} to {high_v} V")
    return (high - low) / own / (high_v - low_v) * 100


def push_frequencies(folder, levels=(SUPPLY_LOW, SUPPLY_HIGH)):
    """Settled frequency and least time steps a cycle of the low and the high supply run."""
    found, fewest = [], np.inf
    for name, level in zip(("low", "high"), levels, strict=True):
        time, out = columns(waves.read_table(Path(folder) / f"vco_push_{name}.txt"), "time", "v(out)")
        value, _, steps = settled(time, out, level, 0.0, time[-1])
        found.append(value)
        fewest = min(fewest, steps)
    return found[0], found[1], fewest


def push_run(setup, folder, code, cycle, start):
    """Frequencies of one band at vctrl = vdd / 2 with the ring, bias and buffer at 1.14 and at 1.26 V."""
    vdd = setup["vdd"]
    ties = [f"vbit{bit} bit{bit} {'sup' if code >> bit & 1 else '0'} 0" for bit in range(5)]
    stop = 2 * (SETTLE_MARGIN * start + DRIFT_PERIODS * PERIOD_MARGIN * cycle)
    tmax = cycle / (LEAST_STEPS * STEP_MARGIN)
    for attempt in range(PUSH_TRIES):
        text = "\n".join([
            "* pushing run setup",
            *ties,
            f".param low={SUPPLY_LOW:g} high={SUPPLY_HIGH:g} vcontrol={vdd / 2:.6g}",
            f".param tstep={tmax:.4e} tstop={stop:.5e} tmax={tmax:.4e}",
            *[f".csparam {name}={{{name}}}" for name in ("high", "tstep", "tstop", "tmax")],
        ]) + "\n"
        run(setup, folder, PUSH_DECK, "vco_push.sp", "vco_push_setup.spice", text)
        try:
            low, high, fewest = push_frequencies(folder)
            if fewest < LEAST_STEPS:
                raise MeasureError(f"{fewest:.0f} time steps a cycle in a pushing run")
            return low, high
        except MeasureError as error:
            print(f"vco pushing: {error}; running twice as long", flush=True)
            stop *= 2
            tmax /= 1.5
    raise MeasureError(f"no settled pushing runs in {PUSH_TRIES} tries")


def start_run(setup, folder):
    text = "\n".join([
        "* start-up setup",
        f".param ramp_slow={RAMP_SLOW:.4e} ramp_fast={RAMP_FAST:.4e} enable={ENABLE_AT:.4e}",
        f".param tstep={START_STEP:.4e} tstop={START_STOP:.4e} tmax={START_STEP:.4e}",
        *[f".csparam {name}={{{name}}}" for name in ("tstep", "tstop", "tmax")],
    ]) + "\n"
    run(setup, folder, START_DECK, "vco_start.sp", "vco_start_setup.spice", text)
    found, finals, mids = start_figures(waves.read_table(folder / "vco_start.txt"), setup["vdd"])
    print("vco bias start: ib_cp {} uA, vmid {} V after the slow ramp, the fast ramp and the enable edge".format(
        ", ".join(f"{value:.3f}" for value in finals), ", ".join(f"{value:.4f}" for value in mids)), flush=True)
    return found


def simulator_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    setup = deck.corner()
    folder = prepare(Path(setup["dir"]).resolve())
    vdd = setup["vdd"]
    results = start_run(setup, folder)
    stages = [("bias start", simulator_seconds())]
    found = probe(setup, folder)
    stages.append(("probe", simulator_seconds()))

    # the return pass holds each band it enters for the band search's own settling time before it counts
    runs = [(visits, f"sweep {index}", 0.0) for index, visits in enumerate(chains(vdd))] + [(return_pass(vdd), "return pass", SEARCH_SETTLE)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(sweep_run, setup, prepare(folder / title.replace(" ", "_")), visits, found, title, least) for visits, title, least in runs]
        try:
            done = [job.result() for job in jobs]
        except MeasureError:
            for job in jobs:
                job.cancel()
            raise
    stages.append(("sweep", simulator_seconds()))
    points = [point for part in done[:-1] for point in part]
    write_points(folder / "vco_points.txt", points)
    write_points(folder / "vco_return.txt", done[-1])
    bands = curves(points, vdd)
    revisits, calibrated = returned(done[-1], vdd)
    results.update(figures(bands, found["fhigh"]))
    results["cal_error_pct"] = cal_error_pct(bands, calibrated)
    results["history_pct"] = history_pct(bands, {code: revisits[code] for code in HISTORY_BANDS})
    print("vco return pass: vmid frequency against the sweep's, " + ", ".join(
        f"band {code} {(value / bands[code][MIDDLE, 1] - 1) * 100:+.2f}%" for code, value in revisits.items()), flush=True)

    code = target_band(bands)
    (cold, own, hot), (power, bias) = drift_run(setup, folder, code, 1 / bands[code][MIDDLE, 1], found["start"])
    middle = bands[code][MIDDLE, 1]
    if abs(own / middle - 1) > abs(results["cal_error_pct"]) / 100 + CAL_TOLERANCE:
        raise MeasureError(f"drift run at the corner's temperature gives {own / 1e9:.4f} GHz, the sweep {middle / 1e9:.4f} GHz in band {code}")
    print(f"vco drift: band {code}, {cold / 1e9:.4f} GHz at {COLD:g} C, {own / 1e9:.4f} GHz at {setup['temp']:g} C, "
          f"{hot / 1e9:.4f} GHz at {HOT:g} C", flush=True)
    stages.append(("drift", simulator_seconds()))
    results["drift_pct"] = drift_pct(cold, own, hot)
    results["drift_headroom_pct"] = results["pull_margin_pct"] - results["drift_pct"]
    low, high = push_run(setup, folder, code, 1 / middle, found["start"])
    # the corner's own frequency, read off the line through the two runs, must be the sweep's
    between = low + (high - low) * (vdd - SUPPLY_LOW) / (SUPPLY_HIGH - SUPPLY_LOW)
    if abs(between / middle - 1) > CAL_TOLERANCE:
        raise MeasureError(f"pushing runs give {between / 1e9:.4f} GHz at {vdd:g} V, the sweep {middle / 1e9:.4f} GHz in band {code}")
    print(f"vco pushing: band {code} at {vdd / 2:.3f} V, {low / 1e9:.4f} GHz at {SUPPLY_LOW:g} V, {high / 1e9:.4f} GHz at {SUPPLY_HIGH:g} V", flush=True)
    stages.append(("pushing", simulator_seconds()))
    results["pushing_pct_per_v"] = pushing_pct(low, high, middle)
    results["power_mw"] = power
    results["bias_uw"] = bias * 1e3
    print("vco cpu: " + ", ".join(f"{name} {now - before:.1f} s" for (_, before), (name, now) in zip([("", 0.0)] + stages[:-1], stages)), flush=True)
    results["cpu_s"] = stages[-1][1]
    for name, value in results.items():
        waves.report(name, value)


if __name__ == "__main__":
    waves.run_bench(main, "vco")
