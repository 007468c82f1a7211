"""Prescaler power bench, with the drawn cell's wiring copied onto the always-powered copy.

The power-off saving compares the prescaler with a copy of it whose second flop is never powered
off. Once the prescaler is drawn, its extracted netlist carries the wiring capacitance, so the copy
gets the very same capacitors; otherwise the saving would credit the copy with the wires it lacks.
"""

import re
from pathlib import Path

from measure import deck, waves

DECK = "benches/prescaler.sp"
WIRES = "benches/prescaler_wires.spice"
SUBCIRCUIT = re.compile(r"(?ims)^\.subckt\s+prescaler\s.*?^\.ends\b")
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def wires(netlist_text):
    """The capacitor lines of the prescaler subcircuit, renamed cw0, cw1 and so on."""
    match = SUBCIRCUIT.search(netlist_text)
    if not match:
        raise waves.MeasureError("the netlist has no prescaler subcircuit")
    lines = []
    for line in match[0].splitlines():
        if not line[:1].lower() == "c":
            continue
        capacitor = CAPACITOR.match(line.strip())
        if not capacitor:
            raise waves.MeasureError(f"unreadable capacitor in the prescaler: {line.strip()}")
        a, b, value = capacitor.groups()
        lines.append(f"cw{len(lines)} {a} {b} {value}")
    return lines


def main():
    setup = deck.corner()
    lines = wires(Path(setup["netlist"]).read_text())
    path = Path(setup["dir"]) / "prescaler_wires.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* wiring of the drawn prescaler\n" + "\n".join(lines) + "\n")
    print(f"copied {len(lines)} wiring capacitors onto the always-powered prescaler")
    for name, value in deck.figures(deck.run(setup, DECK, "run.sp", files={WIRES: path})):
        waves.report(name, value)
    waves.report("cpu_s", waves.cpu_seconds())
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "prescaler bench")
