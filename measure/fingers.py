"""Extracted netlist with the parallel fingers of every transistor joined into one multiplied device.

Magic extracts each finger as a device of its own, which makes the drawn ring some ten times as
many PSP instances as its schematic and its runs five times as slow. Fingers of one model, length and
finger width that share gate, bulk and both diffusion nets become one finger with m set to their
count, and with each diffusion net's mean area and perimeter, so that the kit's model sums the same
currents and charges. ng is not used: the model's multi-finger form takes some 10% less gate
capacitance than the same fingers apart. Every other line, the parasitic capacitors included, is
kept as it is.

    python3 -m measure.fingers EXTRACTED OUT
"""

import re
import sys
from pathlib import Path

from measure import waves

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise waves.MeasureError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def joined_lines(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise waves.MeasureError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def finger(line):
    """(name, drain, gate, source, bulk, model, geometry) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[5].lower() not in TRANSISTORS:
        return None
    settings = {}
    for word in words[6:]:
        if "=" not in word:
            raise waves.MeasureError(f"unreadable transistor parameter {word!r} in: {line}")
        key, text = word.split("=", 1)
        settings[key.lower()] = text
    if settings.get("ng", "1") != "1" or settings.get("m", "1") != "1":
        raise waves.MeasureError(f"a finger with ng or m already set: {line}")
    missing = [key for key in GEOMETRY if key not in settings]
    if missing:
        raise waves.MeasureError(f"{words[0]} has no {', '.join(missing)}")
    geometry = {key: value(settings[key]) for key in GEOMETRY}
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), geometry


def merged(fingers):
    """One multiplied finger for a group of parallel fingers, diffusion areas kept with their own nets."""
    name, drain, gate, source, bulk, model, _ = fingers[0]
    totals = {key: 0.0 for key in ("ad", "pd", "as", "ps")}
    for _, finger_drain, _, _, _, _, geometry in fingers:
        same = finger_drain == drain
        totals["ad"] += geometry["ad"] if same else geometry["as"]
        totals["pd"] += geometry["pd"] if same else geometry["ps"]
        totals["as"] += geometry["as"] if same else geometry["ad"]
        totals["ps"] += geometry["ps"] if same else geometry["pd"]
    count = len(fingers)
    width, length = fingers[0][6]["w"], fingers[0][6]["l"]
    words = [name, drain, gate, source, bulk, model, *(f"{key}={totals[key] / count:.9g}" for key in ("ad", "pd", "as", "ps")),
             f"w={width:.9g}", f"l={length:.9g}", f"m={count}", "pre_layout=0"]
    return " ".join(words)


def merge(text):
    """The netlist text with parallel fingers joined; the count of transistor lines before and after."""
    lines = joined_lines(text)
    groups, order, out = {}, [], []
    for line in lines:
        found = finger(line)
        if found is None:
            out.append(line)
            continue
        _, drain, gate, source, bulk, model, geometry = found
        key = (model, gate, bulk, frozenset((drain, source)), round(geometry["l"] * 1e12), round(geometry["w"] * 1e12))
        if key not in groups:
            groups[key] = []
            order.append((key, len(out)))
            out.append(None)
        groups[key].append(found)
    if not groups:
        raise waves.MeasureError("the netlist has no transistor")
    for key, index in order:
        out[index] = merged(groups[key])
    count = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", count, len(groups)


def main(arguments):
    if len(arguments) != 2:
        raise waves.MeasureError("usage: python3 -m measure.fingers EXTRACTED OUT")
    source, target = (Path(argument) for argument in arguments)
    if not source.is_file():
        raise waves.MeasureError(f"{source}: no such netlist")
    text, before, after = merge(source.read_text())
    Path(target).write_text(f"* written by measure/fingers.py from {source.name}: {before} fingers joined into {after} devices\n" + text)
    print(f"{source}: {before} fingers joined into {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    waves.run_bench(lambda: main(sys.argv[1:]), "fingers")
