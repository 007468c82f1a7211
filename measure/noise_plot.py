"""Draws doc/plots/phase_noise.png, the output phase noise by source, from the typical corner's noise_budget.txt of a signoff run of the noise bench."""

import sys
from pathlib import Path

import numpy as np

from measure import noise, waves

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/fanclk/spec/noise/typ/noise_budget.txt"
OUT = ROOT / "doc/plots/phase_noise.png"
STYLE = {"vco": "C0", "pump": "C1", "filter": "C2", "divider": "C3", "reference": "C4"}


def read_budget(path):
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"{path}: no such budget table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise waves.MeasureError(f"{path}: no header line")
    names = lines[0].lstrip("# ").split()
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise waves.MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.shape[1] != len(names):
        raise waves.MeasureError(f"{path}: rows do not match the {len(names)} names")
    return {name: rows[:, index] for index, name in enumerate(names)}


def draw(path=TABLE, out=OUT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_budget(path)
    offset = table["offset_hz"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(offset, noise.density_to_dbc(table["free_vco_rad2_hz"]), color="0.6", lw=1, ls="--", label="ring, free running")
    total = sum(table[f"{name}_rad2_hz"] for name in noise.SOURCES)
    axes.semilogx(offset, noise.density_to_dbc(total), color="0.75", lw=4, label="total")
    for name in noise.SOURCES:
        axes.semilogx(offset, noise.density_to_dbc(table[f"{name}_rad2_hz"]), color=STYLE[name], lw=1, label=name)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", lw=0.3)
    axes.set_xlabel("offset from 1.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("output phase noise by source, typical corner (extracted ring, estimated)", fontsize=9)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return out


if __name__ == "__main__":
    try:
        print(draw(*(Path(arg) for arg in sys.argv[1:3])))
    except waves.MeasureError as error:
        print(f"noise plot: {error}", file=sys.stderr)
        sys.exit(1)
