"""Block fits kept by the content of what they simulate, so that a bench whose fit another bench has
already run at the same corner reads it in place of running it again.

A fit is kept under a fingerprint of everything that its runs read: the fit's name and arguments,
the corner's model header, the text of its decks, every subcircuit that the decks instantiate and
all that those instantiate in turn (from the run's cells, the parent cells and the bench drivers),
the netlists' lines outside any subcircuit, the source of the fitting code and the simulator's
version. A change to any of those gives another fingerprint, and so a fresh run; a change to a
cell that the decks do not reach leaves the fingerprint alone. A kept fit that can't be read is run
again. The store is build/fit_store, which nothing commits.
"""

import hashlib
import os
import pickle
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from measure import waves

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "fit_store"
LIBRARIES = ("spice/divider.spice", "spice/fanclk.spice", "benches/drivers.spice")
CODE = ("measure/fit.py", "measure/waves.py", "measure/fitstore.py")
INCLUDE = re.compile(r"^\.(include|inc|lib)\s+(\S+)", re.I)

_version = None


def instances(lines):
    """Names of the subcircuits that instance lines call: an x line's last word without an equals sign."""
    names = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.append(plain[-1].lower())
    return names


def closure(decks, libraries):
    """Text of every subcircuit that the decks reach through the libraries, in a fixed order; both are
    given as the (subcircuits, top-level lines) of waves.netlist_parts."""
    defined = {}
    for subcircuits, _ in libraries:
        for name, bodies in subcircuits.items():
            defined.setdefault(name, []).extend(bodies)
    waiting = []
    for subcircuits, top in decks:
        waiting += instances(top) + [inner for bodies in subcircuits.values() for body in bodies for inner in instances(body)]
    reached = {}
    while waiting:
        name = waiting.pop()
        if name in reached or name not in defined:
            continue
        reached[name] = defined[name]
        waiting += [inner for body in defined[name] for inner in instances(body)]
    return "\n".join(f"{name}\n" + "\n".join("\n".join(body) for body in reached[name]) for name in sorted(reached))


def included(text, folder, seen=()):
    """Text of the files that a netlist includes outside the kit: the kit's models are fixed, so only
    their paths count, and they are in the text already."""
    kit = os.environ.get("PDK_ROOT")
    found = []
    for line in waves.logical_lines(text):
        match = INCLUDE.match(line)
        if not match:
            continue
        path = Path(match[2].strip("'\""))
        path = path if path.is_absolute() else Path(folder) / path
        if (kit and str(path.resolve()).startswith(str(Path(kit).resolve()))) or path.resolve() in seen:
            continue
        if not path.is_file():
            raise waves.MeasureError(f"{path}: an included file is missing")
        inner = path.read_text()
        found += [f"{path.name}\n{inner}", *included(inner, path.parent, (*seen, path.resolve()))]
    return found


def simulator():
    """ngspice's version line, read once a process."""
    global _version
    if _version is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise waves.MeasureError(f"ngspice -v did not run: {error}") from None
        _version = (done.stdout + done.stderr).strip()
    return _version


def fingerprint(kind, corner, decks, arguments, root=ROOT, version=None):
    """Hex digest of all that a fit of this kind with these arguments reads at this corner."""
    root = Path(root)
    for key in ("header", "netlist"):
        if not Path(corner[key]).is_file():
            raise waves.MeasureError(f"{corner[key]}: the corner's {key} is missing")
    header = Path(corner["header"]).read_text()
    netlists = [Path(corner["netlist"]).read_text()] + [(root / path).read_text() for path in LIBRARIES]
    deck_texts = [(root / "benches" / f"{deck}.sp").read_text() for deck in decks]
    for deck, text in zip(decks, deck_texts):
        # a fit deck reads the corner file, which the fingerprint covers, and its values, which the fit's
        # arguments and code set; any other file that it read would go unseen
        for line in waves.logical_lines(text):
            match = INCLUDE.match(line)
            if match and match[2].strip("'\"") not in ("model_corner.spice", f"{deck}_values.spice"):
                raise waves.MeasureError(f"benches/{deck}.sp includes {match[2]}, which the fit store can't fingerprint")
    parsed = [waves.netlist_parts(text) for text in netlists]
    digest = hashlib.sha256()
    pieces = [kind, repr(arguments), repr({key: corner.get(key) for key in ("corner", "process", "vdd", "temp", "passives")}),
              header, *included(header, Path(corner["header"]).parent), *deck_texts,
              closure([waves.netlist_parts(text) for text in deck_texts], parsed), *["\n".join(top) for _, top in parsed],
              *included(netlists[0], Path(corner["netlist"]).parent),
              *[(root / path).read_text() for path in CODE], version if version is not None else simulator()]
    for piece in pieces:
        digest.update(len(piece.encode()).to_bytes(8, "little") + piece.encode())
    return digest.hexdigest()


def kept(kind, corner, decks, arguments, run, store=STORE, root=ROOT, version=None):
    """run() at this corner, or the fit that an earlier run with the same fingerprint kept."""
    path = Path(store) / f"{kind}-{fingerprint(kind, corner, decks, arguments, root, version)[:40]}.pickle"
    if path.is_file():
        try:
            with open(path, "rb") as handle:
                found = pickle.load(handle)
            sys.stderr.write(f"fit {kind}: kept from an earlier run with the same fingerprint ({path.name})\n")
            return found
        except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ValueError) as error:
            sys.stderr.write(f"fit {kind}: the kept fit {path.name} can't be read ({error}), so it runs again\n")
    found = run()
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{kind}-", delete=False) as handle:
        pickle.dump(found, handle)
    os.replace(handle.name, path)
    return found
