"""Post script of the behavioural loop: lock and settling from the divided edges."""

import os
import sys
from pathlib import Path

from measure import loop, waves


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
    table = waves.read_table(folder / "behavioural_loop.txt")
    if vdd is None:
        vdd = float(max(table["v(div)"]))
    edges = waves.crossings(table["time"], table["v(div)"], vdd / 2, "rise")
    waves.report("freq_error_pct", loop.frequency_error_pct(edges))
    waves.report("settle_us", loop.settle_time(edges, 2e-9) * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.MeasureError, KeyError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        sys.exit(1)
