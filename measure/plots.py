"""Plots for the datasheet, drawn from the tables that the benches leave in build/."""

import sys
from pathlib import Path

import numpy as np

from measure import loop, waves

ROOT = Path(__file__).resolve().parent.parent
LOOP_TABLE = ROOT / "build/loop/spec/loop/typ/loop.txt"
OUT = ROOT / "doc/plots"


def lock_transient(path=LOOP_TABLE, out=OUT / "lock_transient.png"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = waves.read_table(path)
    time = table["time"]
    vdd = float(np.max(table["v(xtop.div)"]))
    edges = waves.crossings(time, table["v(xtop.div)"], vdd / 2, "rise")
    ends, lengths = loop.periods(edges)
    error = (1 / lengths - loop.REFERENCE_HZ) / loop.REFERENCE_HZ * 100

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(time * 1e6, table["v(xtop.vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ends * 1e6, error, ".-", ms=3, lw=0.6)
    bottom.axhspan(-loop.LOCK_PCT, loop.LOCK_PCT, color="0.85")
    bottom.set_ylim(-2, 2)
    bottom.set_ylabel("divided frequency error (%)")
    bottom.set_xlabel("time (us)")
    top.set_title("transistor loop, N = 20, 1 ns phase step, typical corner (schematic)", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return out


def main(names):
    done = []
    for name in names or ["lock"]:
        if name == "lock":
            done.append(lock_transient())
        elif name == "tuning":
            from measure import vco

            done.append(vco.plot_tuning(OUT / "tuning_curves.png"))
        else:
            raise waves.MeasureError(f"no plot named {name}")
    for path in done:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
