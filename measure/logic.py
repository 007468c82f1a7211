"""Logic bench: the self-checking cases of tb/logic_bench.sv around the nominal loop model, in Icarus."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import waves

ROOT = Path(__file__).resolve().parent.parent
TOP = "logic_bench"
COMPILE_MINUTES = 2
RUN_MINUTES = 15

CASES = (
    "reset",
    "cold_start",
    "relock_auto_recal",
    "relock_manual",
    "mon_count_read",
    "mon_step",
    "refused_writes",
    "duty_reading",
    "duty_fault",
    "duty_idle",
    "stale_entry",
    "refill_on_recal",
    "flushed_search",
    "search_clock",
    "write_mid_search",
    "write_during_fill",
    "unreachable_auto_recal",
    "unreachable_manual",
    "nearer_band",
)

CASE_LINE = re.compile(r"case (\w+) (pass|fail [1-9]\d*: .+)")
X_LINE = re.compile(r"x_outputs = (\d+)")
DONE_LINE = "bench done"


def sources(root=ROOT):
    """The logic, the model's blocks and the bench, in compile order; a missing part raises."""
    groups = [
        sorted((root / "rtl").glob("*.sv")),
        sorted((root / "model").glob("fanclk_*.sv")),
        [root / "tb" / "system.sv", root / "tb" / "logic_bench.sv"],
    ]
    for group, what in zip(groups, ("rtl/*.sv", "model/fanclk_*.sv", "tb")):
        if not group or not all(path.is_file() for path in group):
            raise waves.MeasureError(f"missing sources: {what}")
    if not (root / "model" / "fanclk_nominal.svh").is_file():
        raise waves.MeasureError("missing model/fanclk_nominal.svh")
    return [path for group in groups for path in group]


def parse(text, expected=CASES):
    """Case results, unknown outputs and misses from the bench's output.

    A model ERROR line counts against the case in progress. A missing, repeated, unknown or
    garbled case line, a missing count of unknown outputs or a bench that did not finish raises.
    """
    results = {}
    reasons = {}
    errors = []
    x_outputs = None
    done = False
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("ERROR"):
            errors.append(line)
        elif line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise waves.MeasureError(f"unparsed case line: {line!r}")
            name, verdict = match[1], match[2]
            if name not in expected:
                raise waves.MeasureError(f"unknown case {name}")
            if name in results:
                raise waves.MeasureError(f"case {name} reported twice")
            passed = verdict == "pass" and not errors
            results[name] = passed
            if not passed:
                reasons[name] = verdict if verdict != "pass" else f"model: {errors[0]}"
            errors = []
        elif line.startswith("x_outputs"):
            match = X_LINE.fullmatch(line)
            if not match:
                raise waves.MeasureError(f"unparsed line: {line!r}")
            x_outputs = int(match[1])
        elif line == DONE_LINE:
            done = True
    missing = [name for name in expected if name not in results]
    if missing:
        raise waves.MeasureError("no result for case " + ", ".join(missing))
    if errors:
        raise waves.MeasureError(f"model error after the last case: {errors[0]}")
    if x_outputs is None:
        raise waves.MeasureError("no count of unknown outputs")
    if not done:
        raise waves.MeasureError("the bench did not finish")
    misses = [name for name in expected if not results[name]]
    return {
        "failures": len(misses),
        "cases": len(results),
        "x_outputs": x_outputs,
        "misses": {name: reasons[name] for name in misses},
    }


def run(command, folder, minutes, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise waves.MeasureError(f"{what} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(text)
    if done.returncode != 0:
        raise waves.MeasureError(f"{what} failed with exit {done.returncode}: {text.strip()[-500:]}")
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise waves.MeasureError(f"{tool} not found")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources()]

    start = waves.cpu_seconds()
    text = run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", TOP, "-o", "bench.vvp", *files],
               folder, COMPILE_MINUTES, "compile")
    if re.search(r"(?im)^.*\b(error|sorry)\b", text):
        raise waves.MeasureError("compile: " + text.strip()[-500:])
    text = run(["vvp", "-n", "bench.vvp"], folder, RUN_MINUTES, "run")

    result = parse(text)
    for name, reason in result["misses"].items():
        print(f"miss {name}: {reason}")
    waves.report("failures", result["failures"])
    waves.report("cases", result["cases"])
    waves.report("x_outputs", result["x_outputs"])
    waves.report("cpu_s", waves.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "logic bench")
