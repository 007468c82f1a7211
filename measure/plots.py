"""Plots for the datasheet, drawn from the tables that the benches leave in build/."""

import sys
from pathlib import Path

import numpy as np

from measure import loop, waves

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/fanclk/spec"
LOOP_TABLE = RUN / "loop/typ/loop.txt"
VCO_RUN = RUN / "vco/typ"
OUT = ROOT / "doc/plots"


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, out):
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return out


def lock_transient(path=LOOP_TABLE, out=OUT / "lock_transient.png"):
    plt = pyplot()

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
    return save(figure, out)


def tuning_curves(folder=VCO_RUN, out=OUT / "tuning_curves.png"):
    plt = pyplot()

    from measure import vco

    vdd = vco.supply((folder / "run.log").read_text())
    points = vco.sweep(waves.read_table(folder / vco.TABLE), vdd) + vco.sweep(waves.read_table(folder / vco.HIGH_TABLE), vdd)
    bands, _, _ = vco.curves(points, vdd)

    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for code, row in sorted(bands.items()):
        axis.plot(row[:, 0], row[:, 1] / 1e9, ".-", lw=0.7, ms=3, color=plt.cm.viridis(code / 31))
    axis.axhspan(0.5, 1.0, color="0.9")
    axis.axvline(0.35, color="0.5", lw=0.6, ls="--")
    axis.axvline(vdd - 0.35, color="0.5", lw=0.6, ls="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("oscillator bands 0 (top) to 31, typical corner (schematic)", fontsize=9)
    return save(figure, out)


def main(names):
    done = []
    for name in names or ["lock", "tuning"]:
        if name == "lock":
            done.append(lock_transient())
        elif name == "tuning":
            done.append(tuning_curves())
        else:
            raise waves.MeasureError(f"no plot named {name}")
    for path in done:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
