"""Waveform tables from ngspice and the edge arithmetic that the benches share."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


PASSIVES = ("typ", "bcs", "wcs")


def logical_lines(text):
    """Netlist lines with continuations joined, and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def netlist_parts(text):
    """(subcircuits {name: [lines]}, top-level lines) of a netlist; a name defined twice keeps both bodies."""
    found, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"unreadable subcircuit line: {line}")
            current = words[1]
            found.setdefault(current, []).append([line])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("an .ends without its .subckt")
            found[current][-1].append(line)
            current = None
        elif current is not None:
            found[current][-1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return found, top


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated, on rising or falling edges."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is rise or fall")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None, edge="rise", least=3):
    """Mean frequency from the edges inside [start, stop]."""
    edges = crossings(time, value, level, edge)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} {edge} edges in the window, fewer than {least}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ngspice(deck, folder, minutes=30):
    """Run one deck in batch mode in folder and return its output; a failed run raises."""
    folder = Path(folder)
    path = Path(deck) if Path(deck).is_absolute() else (folder / deck).resolve()
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path.name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(text)
    bad = re.search(r"(?im)^(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*no such vector.*)$", text)
    if done.returncode != 0 or bad:
        raise MeasureError(f"{path.name}: ngspice failed: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    return text


def corner():
    """The corner that signoff gives a command bench, as a dict; a missing variable raises."""
    names = ("corner", "process", "vdd", "temp", "header", "netlist", "dir")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name.upper())]
    if missing:
        raise MeasureError("not run by signoff: no " + ", ".join("SIGNOFF_" + name.upper() for name in missing))
    found = {name: os.environ["SIGNOFF_" + name.upper()] for name in names}
    found["vdd"], found["temp"] = float(found["vdd"]), float(found["temp"])
    found["passives"] = os.environ.get("SIGNOFF_PASSIVES")
    if found["passives"]:
        found["header"] = str(crossed_header(found["header"], found["passives"], found["dir"]))
    return found


def crossed_header(header, passives, folder):
    """A copy of the corner's model header with the resistor and capacitor sections of another corner.

    Crossing rows set the parameter passives (typ, bcs or wcs) to run the devices of one corner
    against the passives of another.
    """
    if passives not in PASSIVES:
        raise MeasureError(f"passives {passives!r} is not one of {', '.join(PASSIVES)}")
    text = Path(header).read_text()
    for library, section in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        pattern = rf"(?m)^(\.lib\s+\S*{re.escape(library)}\s+){section}_\w+\s*$"
        text, count = re.subn(pattern, rf"\g<1>{section}_{passives}", text)
        if count != 1:
            raise MeasureError(f"{header}: {count} lines load {library}, not one")
    path = Path(folder) / "header_crossed.spice"
    path.write_text(text)
    print(f"passives crossed to {passives}: {path}", flush=True)
    return path


def nearest_band(frequency_of, target, bands=32):
    """Band whose frequency is nearest the target, by bisection over a frequency that falls with the band code."""
    low, high = 0, bands - 1
    seen = {}
    while high - low > 1:
        middle = (low + high) // 2
        seen[middle] = frequency_of(middle)
        if seen[middle] > target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in seen:
            seen[band] = frequency_of(band)
    return min((low, high), key=lambda band: abs(seen[band] - target)), seen


def nearest_band_ahead(frequencies_of, target, bands=32):
    """The band and frequencies that nearest_band finds, with two halvings a round: each round
    measures the middle and both middles that can follow it, side by side through
    frequencies_of(list of bands), which returns their frequencies in order. A band measured ahead
    may give a MeasureError in place of its frequency, which is raised only where the halvings come
    to need that band, as nearest_band would have raised it. Returns (band, seen, rounds)."""
    low, high = 0, bands - 1
    seen, failed, rounds = {}, {}, 0

    def ask(wanted):
        nonlocal rounds
        wanted = [band for band in dict.fromkeys(wanted) if band not in seen and band not in failed]
        if wanted:
            found = list(frequencies_of(wanted))
            if len(found) != len(wanted):
                raise MeasureError(f"{len(found)} frequencies for {len(wanted)} bands")
            for band, value in zip(wanted, found):
                (failed if isinstance(value, MeasureError) else seen)[band] = value
            rounds += 1

    def value(band):
        if band in failed:
            raise failed[band]
        return seen[band]

    while high - low > 1:
        middle = (low + high) // 2
        ask([middle] + [(a + b) // 2 for a, b in ((middle, high), (low, middle)) if b - a > 1])
        for _ in range(2):
            middle = (low + high) // 2
            if high - low <= 1 or (middle not in seen and middle not in failed):
                break
            if value(middle) > target:
                low = middle
            else:
                high = middle
    ask([band for band in (low, high)])
    return min((low, high), key=lambda band: abs(value(band) - target)), seen, rounds


def control_for(target, points):
    """Control voltage for the target by a secant through two (voltage, frequency) points."""
    (v0, f0), (v1, f1) = points
    if f1 == f0 or v1 == v0:
        raise MeasureError("the oscillator does not tune between the two points")
    slope = (f1 - f0) / (v1 - v0)
    if slope <= 0:
        raise MeasureError(f"the oscillator's frequency falls with its control ({f0 / 1e9:.4f} to {f1 / 1e9:.4f} GHz)")
    return v1 + (target - f1) / slope


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, simulators included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(call, label, errors=()):
    """Runs a bench's main from the command line: its return is the exit status, and a measurement
    error is printed and exits 1."""
    try:
        status = call()
    except (MeasureError, *errors) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)

