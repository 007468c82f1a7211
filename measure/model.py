"""Model bench: the blocks fitted at the corner, then the loop model around the logic in Icarus."""

import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import fit as blocks
from measure import transfer, waves

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
LOCK_PCT = 0.1
HOLD = 1e-6
MONITOR_CYCLES = 256
MONITOR_DIVIDE = 8
RATIOS = range(10, 21)
DR3_RATIOS = (10, 20)
DR3_POSITIONS = 16
DRIFT_COLD, DRIFT_HOT = -40.0, 125.0
RELOCK_RATIO = 20
CORNER_RATIOS = (10, 20)
# the far-edge case's lock point lies this far inside the band's frequency at the window edge
FAR_EDGE_MARGIN = 0.01

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["fanclk_params.sv", "fanclk_pfd.sv", "fanclk_pump.sv", "fanclk_vco.sv", "fanclk_divider.sv",
         "fanclk_mondiv.sv", "fanclk_dutymon.sv", "fanclk_model.sv"]


# icarus

def model_sources():
    return [ROOT / "model" / name for name in MODEL]


def compile_model(folder, params, top, sources):
    """iverilog on the model, the given sources and the parameter file; returns the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    if not params.is_file():
        raise waves.MeasureError(f"{params}: no parameter file")
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), f'-DFANCLK_PARAMS="{params}"', "-s", top,
               "-o", str(output), *map(str, model_sources()), *map(str, sources)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise waves.MeasureError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise waves.MeasureError("iverilog ran past 5 minutes") from None
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise waves.MeasureError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()[:400]}")
    return output


def run_vvp(program, folder, arguments, minutes=20):
    """vvp on a compiled model; an ERROR line or a missing $finish fails the run."""
    folder = Path(folder).resolve()
    try:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise waves.MeasureError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise waves.MeasureError(f"{Path(program).name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / (Path(program).stem + ".log")).write_text(text)
    errors = [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL")) or "fatal" in line.lower()]
    if done.returncode != 0 or errors or "$finish called" not in text:
        raise waves.MeasureError(f"{Path(program).name} failed: {errors[0] if errors else 'exit ' + str(done.returncode)}")
    return text


def partial_params(fit, path, title):
    """A parameter file from a fit that may lack bands: each missing band copies its nearest fitted
    band, which serves a run that stays in one band."""
    fitted = sorted(fit["oscillator"])
    whole = dict(fit)
    whole["oscillator"] = {band: fit["oscillator"][min(fitted, key=lambda b: abs(b - band))]
                           for band in range(blocks.BANDS)}
    return blocks.write_params(whole, path, title)


# phase step

def events(path):
    """Lines of an event log as (kind, words)."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"{path}: no event log")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words:
            found.append((words[0], words[1:]))
    return found


def phase_step_table(path):
    """ref and div rising edges and vctrl samples, in seconds and volts, from tb_phase_step's log."""
    ref, div, samples, ended = [], [], [], False
    try:
        for kind, words in events(path):
            if kind == "ref":
                ref.append(float(words[0]) * 1e-9)
            elif kind == "div":
                div.append(float(words[0]) * 1e-9)
            elif kind == "vctrl":
                samples.append((float(words[0]) * 1e-9, float(words[1])))
            elif kind == "end":
                ended = True
    except (IndexError, ValueError):
        raise waves.MeasureError(f"{path}: unparsed line") from None
    if not ended or len(div) < 2 or not ref or not samples:
        raise waves.MeasureError(f"{path}: the run did not finish with edges and vctrl")
    samples = np.array(samples)
    return np.array(ref), np.array(div), samples[:, 0], samples[:, 1]


def phase_step(fit, folder, ratio, band, vctrl, first_div_edge, step, stop):
    """The model from the transistor loop's preset: band, vctrl on both filter capacitors, PFD and
    pump idle, the ring starting at phase zero, and the reference starting step after the first
    divided edge. Times are moved so that the first divided edge falls at first_div_edge, and the
    run ends at stop on that time axis.

    Returns {"ref": ..., "div": ... (rising edges, s), "time": ..., "vctrl": ... (s, V)}."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = partial_params(fit, folder / "fanclk_params.svh", f"phase step at corner {fit.get('corner', 'unnamed')}")
    program = compile_model(folder, params, "tb_phase_step", [ROOT / "model" / "tb_phase_step.sv"])
    first = ratio / blocks.frequency(fit, band, vctrl)
    length = stop - first_div_edge + first + 2 * PERIOD
    log = folder / "phase_step.txt"
    run_vvp(program, folder, [f"+ratio={ratio}", f"+band={band}", f"+vctrl={vctrl:.9f}", f"+step_ns={step * 1e9:.9f}",
                              f"+stop_ns={length * 1e9:.6f}", f"+log={log}"])
    ref, div, sample_time, sample_v = phase_step_table(log)
    shift = first_div_edge - div[0]
    keep = lambda times: times[times + shift <= stop] + shift
    inside = sample_time + shift <= stop
    return {"ref": keep(ref), "div": keep(div), "time": sample_time[inside] + shift, "vctrl": sample_v[inside]}


# scenario log

def cases(path):
    """Scenario log: {case: {write, ratio, div, lock, vctrl, search, end, recovered, start}} and the
    monitor, cold start and drift lines. recovered is (time, lock, busy, searches) at the end of the
    watch that follows a drift case, or None; start is (band, vctrl) where a case logs the state that
    it starts from, or None; a drift line is (time, lock, cycles out of lock, least and largest
    vctrl) over a ramp."""
    found, current, monitors, starts, drifted = {}, None, [], [], []
    try:
        for kind, words in events(path):
            if kind == "case":
                current = {"write": None, "ratio": None, "div": [], "lock": [], "vctrl": [], "search": [],
                           "end": None, "recovered": None, "start": None}
                found[words[0]] = current
            elif kind == "write" and current is not None and current["end"] is None:
                current["write"], current["ratio"] = float(words[0]) * 1e-9, int(words[1])
            elif kind == "div" and current is not None:
                current["div"].append(float(words[0]) * 1e-9)
            elif kind == "lock" and current is not None:
                current["lock"].append((float(words[0]) * 1e-9, int(words[1])))
            elif kind == "vctrl" and current is not None:
                current["vctrl"].append((float(words[0]) * 1e-9, float(words[1])))
            elif kind == "search" and current is not None:
                current["search"].append(float(words[0]) * 1e-9)
            elif kind == "start" and current is not None:
                current["start"] = (int(words[0]), float(words[1]))
            elif kind == "recovered":
                if words[0] not in found or found[words[0]]["end"] is None:
                    raise waves.MeasureError(f"{path}: recovery of {words[0]}, which has not ended")
                found[words[0]]["recovered"] = (float(words[1]) * 1e-9, int(words[2]), int(words[3]), int(words[4]))
            elif kind == "end" and current is not None:
                current["end"] = float(words[0]) * 1e-9
                current = None
            elif kind == "monitor":
                monitors.append((int(words[0]), int(words[1]), int(words[2]), float(words[3]) * 1e-9))
            elif kind == "cold_start":
                starts.append((float(words[0]) * 1e-9, int(words[1])))
            elif kind == "drifted":
                drifted.append((float(words[0]) * 1e-9, int(words[1]), int(words[2]), float(words[3]), float(words[4])))
    except (IndexError, ValueError):
        raise waves.MeasureError(f"{path}: unparsed line") from None
    for name, case in found.items():
        if case["write"] is None or case["end"] is None:
            raise waves.MeasureError(f"{path}: case {name} has no write or no end")
    return found, monitors, starts, drifted


def bands_run(path):
    """Every band that the logic drove, from the band lines of an event log."""
    try:
        return {int(words[0]) for kind, words in events(path) if kind == "band"}
    except (IndexError, ValueError):
        raise waves.MeasureError(f"{path}: unparsed band line") from None


def check_bands(used, measured):
    """The model may only have run bands that the fit measured."""
    missing = sorted(set(used) - set(measured))
    if missing:
        raise waves.MeasureError(f"the model ran band {', '.join(map(str, missing))}, which the fit left out")
    if not used:
        raise waves.MeasureError("the event log names no band")


def lock_held_from(lock, start, initial=0):
    """Time from which the lock flag stays asserted to the end, or None; initial is its level at start."""
    level, since = initial, start if initial else None
    for moment, value in sorted(lock):
        if moment < start:
            level, since = value, (start if value else None)
            continue
        if value and not level:
            since = moment
        elif not value:
            since = None
        level = value
    return since if level else None


def frequency_settled_from(div, start, limit=LOCK_PCT, period=PERIOD):
    """End of the last divided period after start whose frequency is outside the limit; start if none.
    None when the last period is outside."""
    div = np.asarray(div, float)
    div = div[div >= start]
    if len(div) < 3:
        return None
    error = np.abs(np.diff(div) - period) / period * 100
    outside = np.nonzero(error > limit)[0]
    if not len(outside):
        return float(start)
    if outside[-1] == len(error) - 1:
        return None
    return float(div[outside[-1] + 1])


def relock_time(case, hold=HOLD):
    """Seconds from the RATIO write to frequency within 0.1% with the lock flag asserted, both held
    to the end of the case, which must leave hold after it; None if it did not relock."""
    start = case["write"]
    locked = lock_held_from(case["lock"], start, initial=lock_level_before(case))
    settled = frequency_settled_from(case["div"], start)
    if locked is None or settled is None:
        return None
    moment = max(locked, settled)
    if case["end"] - moment < hold:
        return None
    return moment - start


def lock_level_before(case):
    """Lock flag at the write: a case starts with the flag as its first event left it, or low."""
    before = [value for moment, value in case["lock"] if moment < case["write"]]
    return before[-1] if before else 0


def relock_figure(case):
    """relock time in us, or the length of the case when the loop did not relock within it."""
    found = relock_time(case)
    if found is None:
        return (case["end"] - case["write"]) * 1e6, False
    return found * 1e6, True


def monitor_error_pct(monitors, ratios=RATIOS):
    """Worst monitor reading against the true frequency, in percent, over every ratio.

    A count of mon_clk over 256 reference cycles reads count x 8 x 50 MHz / 256; the true frequency
    is the ring edges over the time that they span in the same window."""
    seen = {}
    for ratio, count, edges, span in monitors:
        if span <= 0 or edges <= 0:
            raise waves.MeasureError(f"ratio {ratio}: no ring edges in the monitor window")
        reading = count * MONITOR_DIVIDE * REFERENCE_HZ / MONITOR_CYCLES
        truth = edges / span
        seen[ratio] = abs(reading - truth) / truth * 100
    missing = [ratio for ratio in ratios if ratio not in seen]
    if missing:
        raise waves.MeasureError(f"no monitor reading at ratio {', '.join(map(str, missing))}")
    worst = max(seen, key=seen.get)
    return seen[worst], worst


def vctrl_inside(case, moment, window):
    """Every vctrl sample from moment to the end of the case lies inside the window."""
    low, high = window
    values = [v for t, v in case["vctrl"] if t >= moment]
    if not values:
        return False
    return low <= min(values) and max(values) <= high


def dr3_failures(found, window, ratios=DR3_RATIOS, positions=DR3_POSITIONS):
    """Cases dr3_* that did not search, did not relock, or whose vctrl left the window after relocking.

    Every ratio must have run exactly its positions, and no other ratio may have run."""
    failures, names = [], sorted(name for name in found if name.startswith("dr3_"))
    counts = {ratio: sum(found[name]["ratio"] == ratio for name in names) for ratio in ratios}
    if len(names) != len(ratios) * positions or any(count != positions for count in counts.values()):
        raise waves.MeasureError(f"dr3 cases ran {len(names)} times ({counts}), not {positions} at each of ratios {ratios}")
    for name in names:
        case = found[name]
        moment = relock_time(case)
        searched = any(time >= case["write"] for time in case["search"])
        if not searched or moment is None or not vctrl_inside(case, case["write"] + moment, window):
            failures.append(name)
    return failures, len(names)


def drift_figure(case, ramp, window):
    """relock_drift figure of one drift case, in us, and whether it counts as relocked.

    ramp is the case's drift line. A drift that took vctrl out of the window, or lock away, at the
    ratio in use has left the pull range, and the refill that follows a loss replaces the stale table
    that the case is about. Such a case, like one that did not relock or relocked with vctrl outside
    the window, takes the length of its run."""
    _, held, lost, low, high = ramp
    length = (case["end"] - case["write"]) * 1e6
    if lost or not held or low < window[0] or high > window[1]:
        return length, False
    moment = relock_time(case)
    if moment is None or not vctrl_inside(case, case["write"] + moment, window):
        return length, False
    return moment * 1e6, True


def recovery(case):
    """Seconds from the write to lock with busy low, and whether the loop got there. The watch after
    a drift case starts at its end, so a case that relocked within its run counts its relock time. A
    case that hangs is not recovered, and one that was not watched fails."""
    if case["recovered"] is None:
        raise waves.MeasureError("a drift case has no recovery line")
    moment, lock, busy, _ = case["recovered"]
    recovered = bool(lock) and not busy
    relocked = relock_time(case)
    if recovered and relocked is not None:
        return relocked, True
    return moment - case["write"], recovered


def far_edge_figure(case, edge, window, tolerance=1e-3):
    """relock_far_edge figure in us and whether the loop relocked with vctrl inside the window. The
    case must have started in the planned band from the planned edge, or it tested something else."""
    if case["start"] is None:
        raise waves.MeasureError("the far-edge case logged no start")
    band, vctrl = case["start"]
    if band != edge["band"] or abs(vctrl - edge["start"]) > tolerance:
        raise waves.MeasureError(f"the far-edge case started in band {band} at {vctrl:.4f} V, "
                                 f"not band {edge['band']} at {edge['start']:.4f} V")
    moment = relock_time(case)
    if moment is None or not vctrl_inside(case, case["write"] + moment, window):
        return (case["end"] - case["write"]) * 1e6, False
    return moment * 1e6, True


# supply drop

SUPPLY_FALL = 100e-9
SUPPLY_SETTLE_CYCLES = 150
SUPPLY_WATCH_CYCLES = 300
# least span from the start of the drop to the end of the case, for the loop to settle
SUPPLY_WATCH_LEAST = 5e-6
# largest difference between the pushing run's frequency at vdd and the fitted table there
PUSHING_TABLE_TOLERANCE = 0.02
# The logic drops lock after four comparisons in a row with late high.
LOSS_CYCLES = 4


def supply_drop_table(path):
    """tb_supply_drop's log as {"drop": (time, supply, pushing), "dropped": (time, supply), "lock": [(time, level)],
    "cal": [(time, level)], "div": [...], "ref": [(time, late, vctrl)], "status": (lock, lol), "end": time}, in
    seconds and volts."""
    found = {"drop": None, "dropped": None, "lock": [], "cal": [], "div": [], "ref": [], "status": None, "end": None}
    try:
        for kind, words in events(path):
            if kind == "drop":
                found["drop"] = (float(words[0]) * 1e-9, float(words[1]), float(words[2]))
            elif kind == "dropped":
                found["dropped"] = (float(words[0]) * 1e-9, float(words[1]))
            elif kind in ("lock", "cal"):
                found[kind].append((float(words[0]) * 1e-9, int(words[1])))
            elif kind == "div":
                found["div"].append(float(words[0]) * 1e-9)
            elif kind == "ref":
                found["ref"].append((float(words[0]) * 1e-9, int(words[1]), float(words[2])))
            elif kind == "status":
                found["status"] = (int(words[1]), int(words[2]))
            elif kind == "end":
                found["end"] = float(words[0]) * 1e-9
            elif kind not in ("corner", "band", "locked"):
                raise waves.MeasureError(f"{path}: unknown line {kind}")
    except (IndexError, ValueError):
        raise waves.MeasureError(f"{path}: unparsed line") from None
    missing = [name for name in ("drop", "dropped", "status", "end") if found[name] is None]
    missing += [name for name in ("div", "ref", "lock") if not found[name]]
    if missing:
        raise waves.MeasureError(f"{path}: no {', '.join(missing)} line")
    return found


def longest_run(flags):
    """Most True values in a row."""
    most = count = 0
    for flag in flags:
        count = count + 1 if flag else 0
        most = max(most, count)
    return most


def supply_drop_figures(table, drop, pushing, least=SUPPLY_WATCH_LEAST):
    """Judgement of the supply drop: the lock flag held from the start of the drop to the end, and
    lol clear at the end, each that fails counting one. The run must have dropped the supply by drop
    with the pushing asked for, and watched at least least after the start of the drop.

    Over the span from the start to the end, or to cal rising where the logic opens the loop, it also
    gives the largest reference-to-divider skew (s), the comparisons with late high, the most of them
    in a row, the time from the start to divided periods held within 0.1% (None if the last one is
    outside or the loop opened), and vctrl before the drop and at the end of the span. lost_s is the
    time from the start to the first drop of the lock flag, None if it never dropped."""
    start, supply, used = table["drop"]
    if abs(used - pushing) > 1e-6 * max(1.0, abs(pushing)):
        raise waves.MeasureError(f"the drop ran with a pushing of {used:g} per volt, not {pushing:g}")
    if abs(supply - table["dropped"][1] - drop) > 1e-6:
        raise waves.MeasureError(f"the supply fell from {supply:.4f} to {table['dropped'][1]:.4f} V, not by {drop:g} V")
    if table["end"] - start < least:
        raise waves.MeasureError(f"the case ends {(table['end'] - start) * 1e6:.2f} us after the drop, under {least * 1e6:g} us")
    held = lock_held_from(table["lock"], start) == start
    lol = bool(table["status"][1])

    opened = next((time for time, level in table["cal"] if time >= start and level), None)
    stop = table["end"] if opened is None else opened
    edges = [(time, late, vctrl) for time, late, vctrl in table["ref"] if start <= time <= stop]
    div = np.asarray(table["div"], float)
    div = div[div <= stop + PERIOD / 2]
    if not edges or len(div) < 2:
        raise waves.MeasureError("no reference or divided edges after the drop")
    reference = np.array([time for time, _, _ in edges])
    nearest = np.clip(np.searchsorted(div, reference), 1, len(div) - 1)
    nearest = np.where(np.abs(div[nearest - 1] - reference) < np.abs(div[nearest] - reference), nearest - 1, nearest)
    skews = reference - div[nearest]
    lates = [bool(late) for _, late, _ in edges]
    before = [vctrl for time, _, vctrl in table["ref"] if time < start]
    settled = frequency_settled_from(div, start) if opened is None else None
    return {
        "failures": int(not held) + int(lol),
        "held": held,
        "lol": lol,
        "phase_s": float(np.max(np.abs(skews))),
        "late": sum(lates),
        "late_run": longest_run(lates),
        "settle_s": None if settled is None else settled - start,
        "vctrl_before": before[-1] if before else None,
        "vctrl_after": edges[-1][2],
        "lost_s": next((time - start for time, level in table["lock"] if time >= start and not level), None),
        "opened_s": None if opened is None else opened - start,
    }


def drop_note(found, drop=blocks.SUPPLY_DROP):
    """One line on the supply drop for the bench's log."""
    if found["held"]:
        lock = "lock held"
    elif found["lost_s"] is None:
        lock = "lock not asserted when the drop began"
    else:
        lock = f"lock lost {found['lost_s'] * 1e6:.2f} us after the drop began"
    if found["opened_s"] is not None:
        settled = f"the logic opened the loop {found['opened_s'] * 1e6:.2f} us after the drop began"
    elif found["settle_s"] is None:
        settled = f"periods not back within {LOCK_PCT}% by the end"
    else:
        settled = f"periods within {LOCK_PCT}% {found['settle_s'] * 1e6:.2f} us after the drop began"
    parts = [lock, f"lol {'set' if found['lol'] else 'clear'}",
             f"{found['late']} comparisons with late high, at most {found['late_run']} in a row (lock drops at {LOSS_CYCLES})",
             f"largest skew {found['phase_s'] * 1e9:.3f} ns", settled]
    if found["vctrl_before"] is not None:
        parts.append(f"vctrl {found['vctrl_before']:.4f} V before and {found['vctrl_after']:.4f} V at the end")
    return f"supply drop of {drop * 1e3:g} mV in {SUPPLY_FALL * 1e9:g} ns at ratio 20: " + ", ".join(parts)


def supply_drop(program, folder, pushing, drop=blocks.SUPPLY_DROP):
    """tb_supply_drop with the given pushing, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "supply_drop.txt"
    run_vvp(program, folder, [f"+pushing={pushing:.9g}", f"+drop_v={drop:.9g}", f"+fall_ns={SUPPLY_FALL * 1e9:.6f}",
                              f"+settle={SUPPLY_SETTLE_CYCLES}", f"+watch={SUPPLY_WATCH_CYCLES}", f"+log={log}"])
    return supply_drop_figures(supply_drop_table(log), drop, pushing), log


def worst(values):
    """Largest value and its index."""
    if not values:
        raise waves.MeasureError("nothing to pick a worst from")
    index = max(range(len(values)), key=lambda i: values[i])
    return values[index], index


# plan

def dr3_scales(fit, ratio, positions=DR3_POSITIONS):
    """Scales that place the target at positions evenly inside one band step: the band at or above
    the target at vmid, and the next slower band."""
    target = ratio * REFERENCE_HZ
    middle = fit["vmid"]
    above = [band for band in sorted(fit["oscillator"]) if blocks.frequency(fit, band, middle) >= target]
    band = max(above) if above else 0
    if band + 1 not in fit["oscillator"]:
        band -= 1
    fast, slow = blocks.frequency(fit, band, middle), blocks.frequency(fit, band + 1, middle)
    return [target / (fast ** (1 - x) * slow ** x) for x in (np.arange(positions) + 0.5) / positions]


def far_edge(fit, ratio=RELOCK_RATIO, margin=FAR_EDGE_MARGIN):
    """The table step to ratio that starts at the far edge of the window with the least loop gain.

    The candidates are the band that the search keeps for ratio at vmid and its two neighbours,
    each with its lock point where the band's frequency lies margin inside its frequency at one
    edge of the window, which the ring's scale puts at the target. The case takes the candidate
    whose loop gain (Icp times Kvco/f) at the lock point is least, and starts vctrl at the other
    edge. search_scale makes the band's own vmid frequency the target, so that a search keeps it."""
    target = ratio * REFERENCE_HZ
    low, high = fit["window"]
    centre = blocks.nearest_band(fit, target)
    found = []
    for band in (centre - 1, centre, centre + 1):
        if band not in fit["oscillator"]:
            continue
        for edge, start, inside in ((high, low, 1 / (1 + margin)), (low, high, 1 + margin)):
            hz = blocks.frequency(fit, band, edge) * inside
            vctrl = blocks.control_for(fit, band, hz)
            per_volt = blocks.kvco_per_v(fit, band, vctrl)
            gain = blocks.pump_current(fit, vctrl) * per_volt
            found.append({"gain": gain, "band": band, "scale": target / hz, "vctrl": vctrl, "start": start,
                          "kvco_per_v": per_volt, "search_scale": target / blocks.frequency(fit, band, fit["vmid"])})
    if not found:
        raise waves.MeasureError(f"no band near ratio {ratio} for the far-edge case")
    return min(found, key=lambda case: case["gain"])


def plan(fit, drift, edge):
    lines = [f"dr3 {ratio} {scale:.9f}" for ratio in DR3_RATIOS for scale in dr3_scales(fit, ratio)]
    lines += [f"drift {drift:.9f}", f"drift {1 / drift:.9f}"]
    lines.append(f"far_edge {edge['band']} {edge['search_scale']:.9f} {edge['scale']:.9f} {edge['start']:.6f}")
    return "\n".join(lines) + "\n"


# drift

def header_at(corner, temp, folder):
    """A copy of the corner's header at another temperature, and the corner that uses it."""
    text = Path(corner["header"]).read_text()
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise waves.MeasureError(f"{corner['header']}: {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{temp:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return dict(corner, header=str(path), temp=temp)


def ring_drift(corner, folder, band, period):
    """Ring frequency at the band and vmid (cal high) at the hot end over that at the cold end;
    period is the ring's period at the corner's own temperature, which sets the runs' holds."""
    folder = Path(folder)
    ends = [(header_at(corner, temp, folder / name), folder / name) for temp, name in ((DRIFT_COLD, "cold"), (DRIFT_HOT, "hot"))]
    # the two runs are independent, so they run side by side
    with ThreadPoolExecutor(2) as pool:
        cold, hot = pool.map(lambda end: blocks.ring_at_vmid(*end, band, period), ends)
    return hot / cold


# bench

def cpu_seconds(start):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime - start


def main():
    corner = waves.corner()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds(0.0)

    fit = blocks.fit_blocks(corner, folder / "fit", span=(min(RATIOS) * REFERENCE_HZ, max(RATIOS) * REFERENCE_HZ))
    stages = [("fit", cpu_seconds(start))]
    params = blocks.write_params(fit, folder / "fanclk_params.svh",
                                 f"fanclk model parameters at corner {corner['corner']} ({corner['process']}, "
                                 f"{corner['vdd']:g} V, {corner['temp']:g} C)")
    print(f"parameter file {params}", file=sys.stderr)

    margins = {ratio: transfer.phase_margin(fit, ratio) for ratio in CORNER_RATIOS}
    band_20, vctrl_20 = blocks.preset(fit, RELOCK_RATIO * REFERENCE_HZ)
    drift = ring_drift(corner, folder / "drift", band_20, 1 / blocks.frequency(fit, band_20, fit["vmid"]))
    stages.append(("drift", cpu_seconds(start)))
    table_hz = blocks.frequency(fit, band_20, vctrl_20)
    pushed = blocks.supply_pushing(corner, folder / "supply", band_20, vctrl_20, 1 / table_hz)
    pushing = pushed["pushing_per_v"]
    if abs(pushed["supply_hz"][0] / table_hz - 1) > PUSHING_TABLE_TOLERANCE:
        raise waves.MeasureError(f"the pushing run gave {pushed['supply_hz'][0] / 1e9:.4f} GHz at vdd where the "
                                 f"fitted table gives {table_hz / 1e9:.4f} GHz")
    stages.append(("pushing", cpu_seconds(start)))

    edge = far_edge(fit)
    (folder / "plan.txt").write_text(plan(fit, drift, edge))
    shared = [*sorted((ROOT / "rtl").glob("*.sv")), ROOT / "tb" / "system.sv"]
    program = compile_model(folder / "bench", params, "tb_model_bench", [*shared, ROOT / "model" / "tb_model_bench.sv"])
    dropping = compile_model(folder / "supply_drop", params, "tb_supply_drop", [*shared, ROOT / "model" / "tb_supply_drop.sv"])
    stages.append(("compile", cpu_seconds(start)))
    log = folder / "bench" / "events.txt"
    # the scenarios and the supply drop are separate runs of one thread each, so they run side by side
    with ThreadPoolExecutor(2) as pool:
        scenarios = pool.submit(run_vvp, program, folder / "bench", [f"+plan={folder / 'plan.txt'}", f"+log={log}"])
        drop_job = pool.submit(supply_drop, dropping, folder / "supply_drop", pushing)
    scenarios.result()
    dropped, drop_log = drop_job.result()
    found, monitors, starts, drifted = cases(log)
    check_bands(bands_run(log) | bands_run(drop_log), fit["oscillator_measured"])
    stages.append(("icarus", cpu_seconds(start)))

    relock_16_20, ok_16_20 = relock_figure(found["relock_16_20"])
    relock_10_20, ok_10_20 = relock_figure(found["relock_10_20"])
    monitor, monitor_ratio = monitor_error_pct(monitors)
    failures, tried = dr3_failures(found, fit["window"])
    drift_names = sorted(name for name in found if name.startswith("drift_"))
    if len(drift_names) != 2 or len(drifted) != 2:
        raise waves.MeasureError(f"{len(drift_names)} drift cases and {len(drifted)} drift ramps ran, not two")
    drift_figures = [drift_figure(found[name], ramp, fit["window"]) for name, ramp in zip(drift_names, drifted)]
    relock_drift, drift_index = worst([value for value, _ in drift_figures])
    recoveries = [recovery(found[name]) for name in drift_names]
    drift_searches = [found[name]["recovered"][3] for name in drift_names]
    relock_far_edge, ok_far_edge = far_edge_figure(found["relock_far_edge"], edge, fit["window"])

    points = transfer.operating_points(fit)
    per_volt = [point[2] for point in points]
    waves.report("relock_16_20_us", relock_16_20)
    waves.report("relock_10_20_us", relock_10_20)
    waves.report("pm_n10_deg", margins[10][0])
    waves.report("pm_n20_deg", margins[20][0])
    waves.report("monitor_error_pct", monitor)
    waves.report("dr3_failures", len(failures))
    waves.report("dr3_cases", tried)
    waves.report("relock_drift_us", relock_drift)
    waves.report("relock_far_edge_us", relock_far_edge)
    waves.report("drift_pct", (drift - 1) * 100)
    waves.report("drift_unlocked_cycles", max(ramp[2] for ramp in drifted))
    waves.report("drift_hangs", sum(not recovered for _, recovered in recoveries))
    waves.report("drift_recovery_us", max(seconds for seconds, _ in recoveries) * 1e6)
    waves.report("drift_searches", max(drift_searches))
    waves.report("icp_ua", blocks.pump_current(fit, fit["vmid"]) * 1e6)
    waves.report("kvco_min_per_v", min(per_volt))
    waves.report("kvco_max_per_v", max(per_volt))
    waves.report("r_kohm", fit["r_ohm"] / 1e3)
    waves.report("c1_pf", fit["c1_f"] * 1e12)
    waves.report("c2_pf", fit["c2_f"] * 1e12)
    for ratio in CORNER_RATIOS:
        band, vctrl = blocks.preset(fit, ratio * REFERENCE_HZ)
        waves.report(f"bandwidth_n{ratio}_mhz", transfer.bandwidth_hz(fit, ratio, band, vctrl) / 1e6)
    waves.report("pfd_reset_ps", fit["pfd_reset_s"] * 1e12)
    waves.report("late_window_ns", fit["late_window_s"] * 1e9)
    waves.report("divider_delay_ps", fit["divider_delay_s"] * 1e12)
    waves.report("pushing_pct_per_v", pushing * 100)
    waves.report("supply_drop_failures", dropped["failures"])
    waves.report("supply_drop_phase_ns", dropped["phase_s"] * 1e9)
    waves.report("supply_drop_late", dropped["late"])
    waves.report("supply_drop_late_run", dropped["late_run"])
    if dropped["settle_s"] is not None:
        waves.report("supply_drop_settle_us", dropped["settle_s"] * 1e6)
    waves.report("cpu_s", cpu_seconds(start))

    notes = [f"least margin at N = {ratio}: {m[0]:.2f} deg, band {m[1]}, vctrl {m[2]:.3f} V, crossover {m[3] / 1e6:.2f} MHz"
             for ratio, m in margins.items()]
    notes.append("cpu seconds at the end of " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in stages))
    notes.append("wall seconds of the fit, its blocks side by side: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in fit["seconds"].items()))
    left = sorted(set(range(blocks.BANDS)) - set(fit["oscillator_measured"]))
    notes.append(f"oscillator fit: bands left out and filled, none of them run by the model: {', '.join(map(str, left)) or 'none'}")
    notes.append("oscillator fit: vmid at the end of each profiled band's walk against its first, "
                 + ", ".join(f"band {band} {share * 100:+.4f}%" for band, share in fit["oscillator_returns"].items()))
    notes.append(f"far-edge case: band {edge['band']}, lock point {edge['vctrl']:.3f} V with Kvco/f {edge['kvco_per_v']:.3f} per volt "
                 f"and Icp {blocks.pump_current(fit, edge['vctrl']) * 1e6:.1f} uA, start {edge['start']:.3f} V, "
                 f"scale {edge['scale']:.4f} (search at {edge['search_scale']:.4f}), "
                 f"{'relocked' if ok_far_edge else 'not relocked within its run, or vctrl left the window'}")
    notes.append(f"monitor worst at ratio {monitor_ratio}")
    notes.append(f"pushing at band {band_20}, vctrl {vctrl_20:.3f} V: "
                 + ", ".join(f"{hz / 1e9:.5f} GHz at {volts:.3f} V" for volts, hz in zip(pushed["supply_v"], pushed["supply_hz"]))
                 + f", {pushing * 100:+.2f}% per volt; the fitted table gives {table_hz / 1e9:.5f} GHz at vdd")
    notes.append(drop_note(dropped))
    notes.append(f"drift {DRIFT_COLD:g} to {DRIFT_HOT:g} C at band {band_20}: x{drift:.5f}; worst drift case {drift_index}")
    notes += [f"{name}: relock {value:.2f} us{'' if relocked else ' (not relocked, or the drift left the pull range)'}, "
              f"lock held with busy low {seconds * 1e6:.2f} us after the write: {'yes' if recovered else 'no'}, "
              f"{searches} searches"
              for name, (value, relocked), (seconds, recovered), searches
              in zip(drift_names, drift_figures, recoveries, drift_searches)]
    if not ok_16_20 or not ok_10_20:
        notes.append("a relock case did not relock within its run; its figure is the run's length")
    if failures:
        notes.append("dr3 failures: " + ", ".join(failures))
    notes += [f"cold start locked at {t * 1e6:.2f} us after {cycles} cycles" for t, cycles in starts]
    notes += [f"drifted ring at {t * 1e6:.2f} us, lock {held}, {lost} cycles out of lock and vctrl {low:.3f} to {high:.3f} V "
              f"during the drift" for t, held, lost, low, high in drifted]
    print("\n".join(notes), file=sys.stderr)
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "model bench", errors=(KeyError, ValueError,))
