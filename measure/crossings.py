"""Each block's shortest bench at the crossings of the supply, temperature and passives ranges, and a table of the figures."""

import json
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/fanclk.toml"
OUT = Path("build/crossings")
KEPT = ("kind", "kit", "models", "vars", "spice", "library", "corner", "cell")
WORKERS = 2
LIMIT_MINUTES = 60

# name, corner, settings given with --at, description
CROSSINGS = [
    ("ss_cold", "slow", ["temp=-40"], "ss, 1.14 V, -40 C, wcs passives"),
    ("ff_hot", "fast", ["vdd=1.14", "temp=125"], "ff, 1.14 V, 125 C, bcs passives"),
    ("ss_bcs", "slow", ["passives=bcs"], "ss, 1.14 V, 125 C, bcs passives"),
    ("ff_wcs", "fast", ["passives=wcs"], "ff, 1.26 V, -40 C, wcs passives"),
]

# bench and the figures that the table shows
BENCHES = [
    ("pfd", ["reset_delay_ps", "late_window_ns", "late_big", "late_small", "late_dn", "late_missing"]),
    ("pump", ["mismatch_pct", "icp_ua", "up_low_ua", "dn_low_ua", "up_mid_ua", "dn_mid_ua", "up_high_ua", "dn_high_ua", "spur_dbc", "offset_ps"]),
    ("prescaler", ["saving_pct", "div2_ok"]),
    ("divider_fhigh", ["fhigh_ghz", "ratios_ok_fhigh", "mc_delay_ps", "period_ps"]),
    ("mondiv", ["fhigh_ghz", "div8_ok_fhigh", "div8_ok"]),
    ("outbuf", ["clk_out_held_low", "clk_out_min_pulse_ps", "gated_int_period_ps", "duty_out_pct", "duty_int_pct", "duty_int_2g_pct", "power_uw"]),
]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class CrossingError(RuntimeError):
    pass


def merged(path):
    """A configuration with its included files, lists joined and tables merged."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in merged(include).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            elif isinstance(value, dict):
                data[key] = {**value, **data.get(key, {})}
            else:
                data.setdefault(key, value)
    return data


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def configuration(source=CONFIG, benches=None):
    """The configuration's corners, cells and benches with none of its rows, as TOML text.

    A row with at keys of its own would add runs at other settings to every signoff sim of its bench,
    so the crossings run from this copy.
    """
    data = merged(source)
    names = benches or [bench for bench, _ in BENCHES]
    found = {bench["name"]: bench for bench in data.get("bench", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"{source} has no bench {', '.join(missing)}")
    data = {key: data[key] for key in KEPT if key in data}
    data["bench"] = [found[name] for name in names]
    lines = [f"# written by measure/crossings.py from {source}, without its rows"]
    lines += [f"{key} = {value_text(value)}" for key, value in data.items() if not isinstance(value, (dict, list))]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {value_text(item)}" for name, item in value.items()]
    for key, value in data.items():
        if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {value_text(entry)}" for name, entry in item.items()]
    return "\n".join(lines) + "\n"


def command(bench, corner, settings, folder, config=OUT / "crossings.toml"):
    line = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    for setting in settings:
        line += ["--at", setting]
    return line


def figures(folder, bench):
    """Figures that the bench printed in its one run under folder."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise CrossingError(f"{folder}: {len(logs)} command logs of bench {bench}, one expected")
    found = {}
    for line in logs[0].read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise CrossingError(f"{logs[0]}: figure {match[1]} has no number ({match[2]!r})") from None
    return found


def run(bench, crossing, out=OUT, limit=LIMIT_MINUTES * 60):
    """One bench at one crossing: its figures or the reason for none, and the CPU seconds that it took."""
    name, corner, settings, _ = crossing
    folder = Path(out) / f"{bench}_{name}"
    folder.parent.mkdir(parents=True, exist_ok=True)
    killed = threading.Event()
    with open(folder.parent / f"{bench}_{name}.log", "w") as log:
        process = subprocess.Popen(command(bench, corner, settings, folder), stdout=log, stderr=subprocess.STDOUT, start_new_session=True)

        def stop():
            killed.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(limit, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    seconds = usage.ru_utime + usage.ru_stime
    if killed.is_set():
        return None, f"stopped after {limit / 60:g} minutes", seconds
    if status != 0:
        return None, f"signoff sim exited with {os.waitstatus_to_exitcode(status)}", seconds
    try:
        return figures(folder, bench), None, seconds
    except CrossingError as error:
        return None, str(error), seconds


def cell(found, figure):
    if found is None or figure not in found:
        return "missing"
    return f"{found[figure]:.4g}"


def table(results, crossings=CROSSINGS, benches=BENCHES):
    """The results as an reStructuredText list table: a row for each figure, a column for each crossing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - figure"]
    lines += [f"     - {name}" for name, *_ in crossings]
    failures = []
    for bench, names in benches:
        for figure in names + ["cpu_s"]:
            lines += [f"   * - {bench}", f"     - {figure}"]
            for crossing in crossings:
                found, reason, seconds = results[bench, crossing[0]]
                if reason:
                    lines.append("     - failed" if figure == names[0] else "     -")
                elif figure == "cpu_s":
                    lines.append(f"     - {seconds:.0f}")
                else:
                    value = cell(found, figure)
                    lines.append(f"     - {value}")
                    if value == "missing":
                        failures.append(f"{bench} at {crossing[0]}: no figure {figure}")
    for bench, _ in benches:
        for crossing in crossings:
            reason = results[bench, crossing[0]][1]
            if reason:
                failures.append(f"{bench} at {crossing[0]}: {reason}")
    return lines, failures


def record(bench, crossing, result, out=OUT):
    found, reason, seconds = result
    path = Path(out) / f"{bench}_{crossing[0]}.json"
    path.write_text(json.dumps({"figures": found, "reason": reason, "cpu_s": seconds}) + "\n")
    return result


def recorded(bench, crossing, out=OUT):
    """The result that an earlier run left, or a reason for none."""
    path = Path(out) / f"{bench}_{crossing[0]}.json"
    if not path.is_file():
        return None, "not run", 0.0
    try:
        data = json.loads(path.read_text())
        return data["figures"], data["reason"], float(data["cpu_s"])
    except (ValueError, KeyError, TypeError):
        return None, f"{path.name} is unreadable", 0.0


def main(arguments):
    """Runs the benches named (all without a name), then tabulates every bench from the records."""
    known = [bench for bench, _ in BENCHES]
    unknown = [name for name in arguments if name not in known]
    if unknown:
        print(f"no crossing bench {', '.join(unknown)}; the benches are {', '.join(known)}", file=sys.stderr)
        return 2
    chosen = arguments or known
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "crossings.toml").write_text(configuration())
    jobs = [(bench, crossing) for bench in chosen for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda job: record(*job, run(*job)), jobs))
    results = {(bench, crossing[0]): recorded(bench, crossing) for bench in known for crossing in CROSSINGS}
    lines, failures = table(results)
    text = "\n".join(lines) + "\n"
    (OUT / "table.rst").write_text(text)
    print(text)
    for failure in failures:
        print(f"crossing failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
