"""Runs a plain bench deck at the corner that signoff gives, passives crossing included, and passes on its figures.

The deck holds no models and no cells. Its figures are the lines that it prints with echo or print as
"name = number"; the lines that meas prints have padded columns and are left in the log. Outside signoff
the deck runs at a corner of the project's configuration, with the models taken from $PDK_ROOT.
"""

import os
import re
import sys
import tomllib
from pathlib import Path

from measure import waves

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ?(\S*)$")
FAILED_MEASURE = re.compile(r"(?im)^\s*meas\S*\s+\w+\s+(\S+).*failed!")
PASSIVES_PARAMETER = re.compile(r"(?im)^\.param\s+passives\s*=.*(\n|$)")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")

CONFIG = Path("signoff/fanclk.toml")
LIMITS = Path("signoff/fanclk.limits.toml")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
HAND_OUT = Path("build/hand")
ROOT = Path(__file__).resolve().parent.parent
# parent cells that the leaf cells need in every deck: the oscillator is its drawn ring and its bias
PARENT_CELLS = ("spice/vco.spice",)


def hand_corner(name, root=Path("."), out=HAND_OUT):
    """A corner of the project's configuration for a run by hand, with its model header and cells written under out."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise waves.MeasureError("PDK_ROOT is not set, so there are no models to run by hand")
    root = Path(root)
    with open(root / LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise waves.MeasureError(f"no corner {name}; the corners are {', '.join(corners)}")
    corner = corners[name]
    with open(root / CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(kit) / MODELS
    header = [
        f"* {name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {Path(kit) / OSDI / name}.osdi" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    cells = [(root / library["schematic"].format(cell=cell)).read_text() for cell in library["cells"]]
    (folder / "cells.spice").write_text("\n".join(cells))
    return {"corner": name, "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
            "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "dir": str(folder), "passives": None}


def corner():
    """The corner from signoff, with the passives parameter taken out of the model header, or by hand the corner in $CORNER.

    signoff writes a crossing's passives as .param passives=bcs, which ngspice cannot evaluate,
    and the crossed header keeps that line, so the copy that the decks include drops it.
    """
    if not os.environ.get("SIGNOFF_HEADER"):
        return hand_corner(os.environ.get("CORNER", "typ"))
    setup = waves.corner()
    text = Path(setup["header"]).read_text()
    kept = PASSIVES_PARAMETER.sub("", text)
    if kept != text:
        path = Path(setup["dir"]) / "header_run.spice"
        path.write_text(kept)
        setup["header"] = str(path)
    return setup


def fill(deck, header, netlist, root, settings=None, files=None):
    """Lines of the deck with the model header and the cells after its title, and its own includes made absolute.

    settings replaces the value of named .param lines, and files points named includes at files that a
    script wrote for this run. Every name given must be found in the deck.
    """
    deck = Path(deck)
    settings, files = dict(settings or {}), dict(files or {})
    if not deck.is_file():
        raise waves.MeasureError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise waves.MeasureError(f"{deck}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            raise waves.MeasureError(f"{deck}: models come from the corner, not from the deck ({line.strip()})")
        if keyword == ".include":
            if len(words) != 2:
                raise waves.MeasureError(f"{deck}: unreadable include ({line.strip()})")
            name = words[1].strip("\"'")
            path = Path(files.pop(name)) if name in files else Path(root) / name
            if not path.is_file():
                raise waves.MeasureError(f"{deck}: included file {name} is missing")
            line = f".include {path.resolve()}"
        if keyword == ".param":
            pairs = ASSIGNMENT.findall(line.split(None, 1)[1] if len(words) > 1 else "")
            if any(name in settings for name, _ in pairs):
                line = ".param " + " ".join(f"{name}={settings.pop(name, value)}" for name, value in pairs)
        body.append(line)
    if settings or files:
        raise waves.MeasureError(f"{deck}: no .param or include for {', '.join([*settings, *files])}")
    parents = [f".include {ROOT / path}" for path in PARENT_CELLS]
    return [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", *parents, *body]


def run(setup, source, name, settings=None, files=None, minutes=30):
    """Fill a deck for the corner, write it into the run folder as name and run it there; ngspice's output."""
    folder = Path(setup["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    lines = fill(source, setup["header"], setup["netlist"], Path.cwd(), settings, files)
    (folder / name).write_text("\n".join(lines) + "\n")
    return waves.ngspice(name, folder, minutes=minutes)


def figures(text):
    """Name and value of every figure line, in the order printed."""
    failed = FAILED_MEASURE.search(text)
    if failed:
        raise waves.MeasureError(f"measure {failed[1]} found no event")
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found.append((match[1], float(match[2])))
        except ValueError:
            raise waves.MeasureError(f"figure {match[1]} has no value ({match[2]!r})") from None
    if not found:
        raise waves.MeasureError("the deck printed no figure")
    return found


def main(arguments):
    if len(arguments) != 1:
        raise waves.MeasureError("usage: python3 -m measure.deck benches/NAME.sp")
    setup = corner()
    start = waves.cpu_seconds()
    for name, value in figures(run(setup, arguments[0], "run.sp")):
        waves.report(name, value)
    waves.report("cpu_s", waves.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    waves.run_bench(lambda: main(sys.argv[1:]), "deck bench")
