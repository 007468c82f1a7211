"""Prints the band and control sources of benches/vco.sp, which are pasted into the deck from this output."""

START_NS = 6.0
EDGE_NS = 0.4
LEVELS = ["{lo}", "{mid-0.17}", "{mid}", "{mid+0.17}", "{hi}"]


def hold_ns(band):
    """Each level is held long enough for 1.5 slow-corner periods after settling, with 15% to spare."""
    return 4.0 + 0.145 * band


def band_starts():
    starts = [START_NS]
    for band in range(32):
        starts.append(starts[-1] + len(LEVELS) * hold_ns(band))
    return starts


def source(name, node, points, per_line):
    rows = [points[index:index + per_line] for index in range(0, len(points), per_line)]
    lines = []
    for number, row in enumerate(rows):
        body = " ".join(f"{time} {value}" for time, value in row)
        lines.append(("+ " if number else f"{name} {node} 0 pwl(") + body)
    lines[-1] += ")"
    return "\n".join(lines)


def main():
    starts = band_starts()
    end = starts[32]
    stop = end + 8.0
    control = [("0", "0.3"), (f"{START_NS - EDGE_NS:.3f}n", "0.3")]
    for band in range(32):
        order = LEVELS if band % 2 == 0 else LEVELS[::-1]
        for index, level in enumerate(order):
            begin = starts[band] + index * hold_ns(band)
            finish = stop if band == 31 and index == 4 else begin + hold_ns(band) - EDGE_NS
            control += [(f"{begin:.3f}n", level), (f"{finish:.3f}n", level)]
    print(source("vc", "vsrc", control, 6))
    for bit in range(5):
        points = [("0", "0")]
        for band in range(1, 33):
            old = (band - 1) >> bit & 1
            new = (band >> bit & 1) if band < 32 else 0
            if old != new:
                time = starts[band]
                points += [(f"{time - EDGE_NS / 2:.3f}n", "{vdd}" if old else "0"), (f"{time + EDGE_NS / 2:.3f}n", "{vdd}" if new else "0")]
        print(source(f"vb{bit}", f"s{bit}", points, 8))
    print(f"* cal {end:.3f} stop {stop:.3f}")


if __name__ == "__main__":
    main()
