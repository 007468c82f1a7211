"""Divider bench: every ratio from 10 to 20 at 1.1 GHz and at the ring's highest frequency."""

import sys
from pathlib import Path

import numpy as np

from measure import waves

TEST_GHZ = 1.1
LEAST_PERIODS = 6
WARMUP_NS = 30.0
EDGE_PS = 50.0

# (ratio, p, s, intermediate p code held before the final one)
SEQUENCE = [
    (10, 5, 0, None),
    (11, 5, 1, None),
    (12, 6, 0, None),
    (13, 6, 1, None),
    (14, 7, 0, None),
    (16, 8, 0, 0),
    (17, 8, 1, None),
    (15, 7, 1, 15),
    (18, 9, 0, None),
    (19, 9, 1, None),
    (20, 10, 0, None),
]


def schedule(period, sequence=SEQUENCE, warmup=WARMUP_NS * 1e-9):
    """Change times of p and s, and the window in which each ratio is judged.

    Each ratio is held for 8 N + 3 input periods: one output period to settle, up to one more
    before the first counted edge, six counted periods, and slack. An intermediate code is held
    for N + 4 periods of the old ratio, so that a reload surely loads it.
    """
    changes, windows = [], []
    time = 0.0
    previous = None
    for index, (ratio, p, s, via) in enumerate(sequence):
        if via is not None and previous is not None:
            changes.append((time, via, previous[1]))
            time += (previous[0] + 4) * period
        start = time
        changes.append((time, p, s))
        hold = (8 * ratio + 3) * period + (warmup if index == 0 else 0.0)
        # an offset of a fraction of a period keeps the change at varying clock phases
        time += hold + (0.37 + 0.11 * index) * period
        stop = time
        windows.append((ratio, start + (warmup if index == 0 else 0.0), stop))
        previous = (ratio, s)
    return changes, windows, time


def pwl_sources(changes, vdd, edge=EDGE_PS * 1e-12):
    """PWL lines for p3..p0 and s, inverted because each passes a bench inverter."""
    lines = []
    names = ["p3", "p2", "p1", "p0", "s"]
    for bit, name in enumerate(names):
        points = []
        level = None
        for time, p, s in changes:
            value = (s if name == "s" else (p >> (3 - bit)) & 1)
            drive = 0.0 if value else vdd
            if level is None:
                points.append((0.0, drive))
            elif drive != level:
                points.append((time, level))
                points.append((time + edge, drive))
            level = drive
        text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        lines.append(f"v{name} {name}_src 0 pwl({text})")
        lines.append(f"xi{name} vdd_bench 0 {name}_src {name} bench_inverter")
    return lines


def period_counts(clock_edges, output_edges, start, stop, ratio):
    """Input edges counted in each output period that begins one output period after start."""
    clock_edges, output_edges = np.asarray(clock_edges), np.asarray(output_edges)
    if len(clock_edges) < 2:
        raise waves.MeasureError("no input clock edges")
    inside = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(inside) < 2:
        raise waves.MeasureError(f"no input clock edges between {start:.3e} and {stop:.3e} s")
    period = np.median(np.diff(inside))
    first = start + ratio * period
    edges = output_edges[(output_edges >= first) & (output_edges <= stop)]
    return [int(np.sum((clock_edges > a) & (clock_edges <= b))) for a, b in zip(edges[:-1], edges[1:])]


def ratio_ok(counts, ratio, least=LEAST_PERIODS):
    return len(counts) >= least and all(count == ratio for count in counts)


def judge(table, windows, vdd):
    """Number of ratios that divide correctly, and the counts of each for the log."""
    for name in ("time", "v(clk)", "v(div)"):
        if name not in table:
            raise waves.MeasureError(f"table has no {name}")
    clock = waves.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
    output = waves.crossings(table["time"], table["v(div)"], vdd / 2, "rise")
    passed, log = 0, []
    for ratio, start, stop in windows:
        counts = period_counts(clock, output, start, stop, ratio)
        good = ratio_ok(counts, ratio)
        passed += good
        log.append((ratio, good, counts))
    return passed, log


# The tspc stages leave nodes floating in dc, and the operating point fails at the slow corner
# when cold. A 100 Gohm shunt on every node settles it. It draws at most 12 pA, which droops a
# 1 fF dynamic node by 20 mV over the longest hold (two input periods at 1.1 GHz).
OPERATING_POINT = ".option rshunt=1e11"

BENCH_CELLS = """
.subckt bench_inverter vdd vss a y
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter
"""


def includes(setup):
    lines = [f".include {Path(setup['header']).resolve()}", f".include {Path(setup['netlist']).resolve()}"]
    netlist = Path(setup["netlist"]).read_text().lower()
    lines.append(f".include {Path('spice/divider.spice').resolve()}")
    if ".subckt bias " not in netlist:
        raise waves.MeasureError("the cells of this bench hold no bias")
    return lines


def vco_deck(setup, stop=40e-9):
    """Ring in band 0 with vctrl at vdd, through the output buffer."""
    return "\n".join([
        "ring highest frequency",
        *includes(setup),
        BENCH_CELLS,
        "vdd vdd 0 {vdd}",
        "ren en vdd 1k",
        "vctrl vctrl 0 {vdd}",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xpcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=1u",
        "xvco vdd 0 vctrl vmid 0 0 0 0 0 0 ib_vco ring vco",
        "xbuf vdd 0 ring clk_out clk outbuf",
        "croot clk_out 0 200f",
        "xload vdd 0 clk p3 p2 p1 p0 s div divider",
        "vp3 p3 0 {vdd}", "vp2 p2 0 0", "vp1 p1 0 {vdd}", "vp0 p0 0 0", "vs s 0 0",
        "cdiv div 0 10f",
        ".option method=trap",
        OPERATING_POINT,
        ".ic v(ring)=0 v(xvco.r1)={vdd}",
        f".tran 5p {stop:.4e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata vco.txt v(clk)",
        ".endc",
        ".end",
    ]) + "\n"


def divider_deck(setup, name, frequency, changes, stop):
    period = 1.0 / frequency
    high = 0.5 * period - EDGE_PS * 1e-12
    return "\n".join([
        f"divider ratios at {frequency / 1e9:.4g} GHz",
        *includes(setup),
        BENCH_CELLS,
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        f"vclk clk_src 0 pulse(0 {{vdd}} 0 {EDGE_PS}p {EDGE_PS}p {high:.5e} {period:.5e})",
        "xdrive vdd_bench 0 clk_src ring bench_inverter",
        "xbuf vdd_bench 0 ring clk_out clk outbuf",
        "croot clk_out 0 200f",
        *pwl_sources(changes, setup["vdd"]),
        "xdut vdd 0 clk p3 p2 p1 p0 s div divider",
        "cdiv div 0 10f",
        ".option method=trap",
        OPERATING_POINT,
        f".tran {period / 50:.4e} {stop:.4e}",
        ".control",
        "run",
        "rusage tranpoints trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(clk) v(div)",
        ".endc",
        ".end",
    ]) + "\n"


def highest_frequency(setup, folder):
    (folder / "vco.sp").write_text(vco_deck(setup))
    waves.ngspice("vco.sp", folder)
    table = waves.read_table(folder / "vco.txt")
    return waves.frequency(table["time"], table["v(clk)"], setup["vdd"] / 2, start=20e-9, least=10)


def run_ratios(setup, folder, name, frequency):
    changes, windows, stop = schedule(1.0 / frequency)
    (folder / f"{name}.sp").write_text(divider_deck(setup, name, frequency, changes, stop))
    waves.ngspice(f"{name}.sp", folder, minutes=60)
    return judge(waves.read_table(folder / f"{name}.txt"), windows, setup["vdd"])


def main():
    setup = waves.corner()
    folder = Path(setup["dir"]).resolve()

    fhigh = highest_frequency(setup, folder)
    results = {
        "ratios_ok": run_ratios(setup, folder, "ratios_test", TEST_GHZ * 1e9),
        "ratios_ok_fhigh": run_ratios(setup, folder, "ratios_fhigh", fhigh),
    }

    for name, (passed, log) in results.items():
        for ratio, good, counts in log:
            print(f"{name} ratio {ratio}: {'pass' if good else 'FAIL'}, counts {' '.join(map(str, counts))}")
    waves.report("ratios_ok", results["ratios_ok"][0])
    waves.report("ratios_ok_fhigh", results["ratios_ok_fhigh"][0])
    waves.report("fhigh_ghz", fhigh / 1e9)


if __name__ == "__main__":
    try:
        main()
    except waves.MeasureError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
