"""Row tables of the datasheet from the values that signoff run leaves, one section a group of rows.

    python3 -m measure.datasheet RUN OUT SPEC_FOLDER CONFIG=VALUES...

RUN names the run in the page's opening line, OUT is the page written (doc/rows.rst), SPEC_FOLDER
holds the main configuration's bench run folders (BENCH/CORNER/command.log) for the figure
tables, and each CONFIG=VALUES pair is a configuration and the values.csv of its run.
"""

import csv
import sys
import tomllib
from pathlib import Path

from measure import waves

CORNERS = ("typ", "slow", "fast")

# what each bench simulates
SOURCES = {
    "vco": "schematic, extracted ring",
    "divider": "schematic, extracted front end",
    "divider_fhigh": "schematic, extracted ring and front end",
    "divider_start": "schematic, extracted front end",
    "mondiv": "schematic, extracted ring",
    "prescaler": "extracted",
    "outbuf": "schematic",
    "pump": "schematic, extracted ring",
    "pfd": "schematic",
    "dutymon": "schematic",
    "dutymon_mismatch": "schematic",
    "model": "model, fitted with the extracted ring and front end",
    "noise": "model, estimate, extracted ring",
    "loop": "schematic, extracted ring and front end",
    "logic": "logic and model",
    "flow": "routed logic",
    "front": "extracted",
    "front_fmax": "extracted",
    "ring": "extracted ring, schematic bias and buffer",
}

GROUPS = (
    ("specification", "Specification rows"),
    ("project", "Project rows"),
    ("stretch", "Stretch rows"),
)


def load_rows(config):
    """Every [[spec]] of a configuration and its includes, with the group it belongs to."""
    path = Path(config)
    if not path.is_file():
        raise waves.MeasureError(f"missing configuration {config}")
    try:
        top = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise waves.MeasureError(f"{config}: {error}") from error

    rows = []
    for include in [top.get("include")] if isinstance(top.get("include"), str) else top.get("include", []):
        included = Path(include)
        if not included.is_file():
            raise waves.MeasureError(f"missing include {include} of {config}")
        for spec in tomllib.loads(included.read_text()).get("spec", []):
            rows.append(dict(spec, group="stretch" if spec.get("stretch") else "specification"))
    for spec in top.get("spec", []):
        rows.append(dict(spec, group="stretch" if spec.get("stretch") else "project"))
    return rows


def load_values(path):
    """row -> {where: value} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"missing values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise waves.MeasureError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise waves.MeasureError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from error
            values.setdefault(line["row"], {})[line["where"]] = value
    if not values:
        raise waves.MeasureError(f"{path} holds no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {number(spec['min'])}{unit}"
    if "max" in spec:
        return f"at most {number(spec['max'])}{unit}"
    raise waves.MeasureError(f"row {spec.get('name')} has no limit")


def cells(found):
    """The typ, slow and fast columns, and the other points (crossings, samples) in one column."""
    corners = [number(found[corner]) if corner in found else "" for corner in CORNERS]
    samples = {where: value for where, value in found.items() if " sample " in where}
    others = [f"{where}: {number(value)}" for where, value in found.items()
              if where not in CORNERS and where not in samples]
    if samples:
        low, high = min(samples.values()), max(samples.values())
        base = next(iter(samples)).split(" sample ")[0]
        others.append(f"{base}, {len(samples)} samples: {number(low)} to {number(high)}")
    return corners, "; ".join(others)


def list_table(columns):
    """The head of a list table with these columns."""
    first, *rest = columns
    return [".. list-table::", "   :header-rows: 1", "", f"   * - {first}", *[f"     - {column}" for column in rest]]


def heading(title, columns):
    """A section title and the head of a list table with these columns."""
    return [title, "-" * len(title), "", *list_table(columns)]


def table(title, entries, values):
    lines = heading(title, ["row", "limit", *CORNERS, "other points", "bench", "from"])
    for spec in entries:
        bench = spec["figure"].split(".")[0]
        found = values.get(spec["name"])
        if found:
            corners, others = cells(found)
        else:
            corners, others = ["", "", ""], "no figure in this run"
        about = spec.get("about", spec["name"])
        lines += [f"   * - {spec['name']}: {about}", f"     - {limit(spec)}",
                  *[f"     - {cell}" for cell in corners], f"     - {others}",
                  f"     - {bench}", f"     - {SOURCES.get(bench, 'schematic')}"]
    return lines + [""]


# figures that no row holds, printed by the benches at each corner: (section, [(bench, figure, label)])
FIGURES = (
    ("Oscillator figures", [
        ("vco", "step_max_pct", "largest step between adjacent bands at vmid, %"),
        ("vco", "kvco_min_per_v", "Kvco/f, least over every band and the window, per volt"),
        ("vco", "kvco_max_per_v", "Kvco/f, largest, per volt"),
        ("vco", "drift_pct", "drift from -40 to 125 C at a fixed band, cal high, %"),
        ("vco", "fhigh_ghz", "highest frequency, band 0 with vctrl at vdd, GHz"),
        ("vco", "history_pct", "one band entered from both sides, %"),
        ("vco", "ib_cp_ua", "pump reference current ib_cp, uA"),
    ]),
    ("Loop figures", [
        ("loop", "preset_band", "preset band at the run's ratio"),
        ("loop", "preset_vctrl_v", "preset vctrl at the run's ratio, V"),
        ("loop", "loop_steps", "accepted time steps of the transistor run"),
        ("model", "icp_ua", "pump current at vmid, uA (fit)"),
        ("model", "r_kohm", "R, kohm (fit)"),
        ("model", "c1_pf", "C1, pF (fit)"),
        ("model", "c2_pf", "C2 with the vctrl load, pF (fit)"),
        ("model", "bandwidth_n10_mhz", "loop bandwidth at N = 10, MHz"),
        ("model", "bandwidth_n20_mhz", "loop bandwidth at N = 20, MHz"),
        ("model", "pfd_reset_ps", "PFD reset, ps (fit)"),
        ("model", "divider_delay_ps", "divider delay, ps (fit)"),
    ]),
    ("Power by block", [
        ("vco", "bias_uw", "bias, uW (ring at 1.0 GHz)"),
        ("vco", "power_mw", "ring and bias, mW (band for 1.0 GHz, cal high)"),
        ("outbuf", "power_uw", "output buffer, uW (1.0 GHz, 200 fF on clk_out)"),
        ("pfd", "power_uw", "PFD, uW (50 MHz, no phase error)"),
        ("pump", "power_low_uw", "pump with its reference branch, uW (in lock, vctrl 0.35 V)"),
        ("prescaler", "poweroff_uw", "prescaler, uW (ratio 20, 1.0 GHz)"),
        ("prescaler", "counter_uw", "counter, uW (ratio 20, 1.0 GHz)"),
        ("mondiv", "power_uw", "monitor divider, uW (1.0 GHz, running)"),
        ("dutymon", "power_uw", "duty-cycle monitor, uW (1.0 GHz, enabled)"),
        ("loop", "power_mw", "whole analog top in lock, mW (1.0 GHz)"),
    ]),
)


def bench_figures(folder):
    """name -> value of the "name = value" lines of a run folder's command.log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    found = {}
    for line in log.read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].isidentifier():
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise waves.MeasureError(f"{log}: {line!r} is not a figure") from None
    return found


def figure_table(title, entries, spec_folder):
    lines = heading(title, ["figure", *CORNERS, "bench"])
    for bench, name, label in entries:
        cells, ran = [], False
        for corner in CORNERS:
            found = bench_figures(Path(spec_folder) / bench / corner)
            if found is None:
                cells.append("not run")
                continue
            ran = True
            if name not in found:
                raise waves.MeasureError(f"{bench} at {corner} printed no {name}")
            cells.append(number(found[name]))
        if not ran:
            raise waves.MeasureError(f"no run folder of {bench} under {spec_folder}")
        lines += [f"   * - {label}", *[f"     - {cell}" for cell in cells], f"     - {bench}"]
    return lines + [""]


def page(run, pairs, spec_folder=None):
    lines = [f"Generated by ``python3 -m measure.datasheet`` from the values of {run}. Each figure is the bench's",
             "own print at that corner, and the last column says whether the bench simulates the schematic, the",
             "extracted ring or front end, the routed logic or the model. Other points are the crossings and the mismatch",
             "samples that a row names.", ""]
    for config, values_path in pairs:
        rows = load_rows(config)
        values = load_values(values_path)
        name = Path(config).stem
        for group, title in GROUPS:
            entries = [spec for spec in rows if spec["group"] == group]
            if entries:
                lines += table(f"{title} of {name}", entries, values)
    if spec_folder is not None:
        for title, entries in FIGURES:
            lines += figure_table(title, entries, spec_folder)
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 4 or any("=" not in pair for pair in arguments[3:]):
        raise waves.MeasureError("usage: python3 -m measure.datasheet RUN OUT SPEC_FOLDER CONFIG=VALUES...")
    run, out, spec_folder = arguments[0], Path(arguments[1]), Path(arguments[2])
    pairs = [tuple(pair.split("=", 1)) for pair in arguments[3:]]
    out.write_text(page(run, pairs, spec_folder) + "\n")
    print(out)
    return 0


if __name__ == "__main__":
    waves.run_bench(lambda: main(sys.argv[1:]), "datasheet tables")
