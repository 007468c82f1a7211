import tomllib

import numpy as np
import pytest

from measure import loop, supply, waves

PERIOD = supply.loop.PERIOD
VDD = 1.2
FIRST = 10e-9
# the drop starts 5 ns before the reference edge of cycle 30
DROP_AT = FIRST + 30 * PERIOD - 5e-9
STOP = FIRST + 70 * PERIOD + 2e-9
EDGE = 50e-12


def pulses(rises, level=VDD):
    """Breakpoints of a clock that rises at each time and falls half a period later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, level), (rise + PERIOD / 2 - EDGE / 2, level),
                   (rise + PERIOD / 2 + EDGE / 2, 0.0)]
    return points


def sampled(time, points):
    where, value = zip(*points)
    return np.interp(time, where, value)


def bump(cycles=15, peak=2.0e-9):
    """Skews of the cycles from the drop on: a half sine of the given peak, with the divided edge late."""
    return [-peak * np.sin(np.pi * j / cycles) for j in range(cycles + 1)]


def drop_table(skews=None, late=(), late_before=(), fall=0.06):
    """A run's table: the reference from FIRST on, divided edges trailing it by the skews given for the
    cycles from 30 on, late high around the reference edge of each listed cycle after the drop (and of
    those listed before it), vctrl rising by 88 mV over the first 15 cycles after the drop, and the supply
    falling by fall over 100 ns from DROP_AT."""
    skews = bump() if skews is None else skews
    time = np.arange(0.0, STOP, 5e-12)
    cycles = np.arange(72)
    reference = FIRST + cycles * PERIOD
    shift = np.zeros(len(cycles))
    shift[30:30 + len(skews)] = skews
    divided = reference - shift
    lates = [reference[30 + j] for j in late] + [reference[j] for j in late_before]
    late_points = [(0.0, 0.0)] + [point for moment in sorted(lates)
                                  for point in ((moment - 5e-9, 0.0), (moment - 4.9e-9, VDD), (moment + 5e-9, VDD), (moment + 5.1e-9, 0.0))]
    late_points.append((STOP, 0.0))
    vctrl = np.interp(time, [0.0, DROP_AT, DROP_AT + 15 * PERIOD, STOP], [0.585, 0.585, 0.673, 0.673])
    vdd = np.interp(time, [0.0, DROP_AT, DROP_AT + 100e-9, STOP], [VDD, VDD, VDD - fall, VDD - fall])
    return {"time": time, "v(ref)": sampled(time, pulses(reference)), "v(xtop.div)": sampled(time, pulses(divided)),
            "v(xtop.vctrl)": vctrl, "v(late)": sampled(time, late_points), "v(vdd)": vdd, "i(vsup)": -np.ones(len(time)) * 1e-3}


def figures(table):
    found, _, _ = supply.drop_figures(table, VDD, FIRST, DROP_AT, STOP)
    return found


def test_drop_known():
    found = figures(drop_table(late=range(3, 9)))
    assert found["phase_ns"] == pytest.approx(2.0 * np.sin(7 * np.pi / 15), abs=1e-3)
    assert found["late"] == 6 and found["late_run"] == 6
    # the last period that the bump stretches ends on the divided edge of cycle 45
    assert found["settle_us"] == pytest.approx((15 * PERIOD + 5e-9) * 1e6, abs=1e-5)
    assert found["phase_before_ps"] == pytest.approx(0.0, abs=0.5) and found["late_before"] == 0
    assert found["error_before_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["phase_end_ps"] == pytest.approx(0.0, abs=0.5)
    assert found["vctrl_before_v"] == pytest.approx(0.585) and found["vctrl_end_v"] == pytest.approx(0.673)
    assert found["supply_high_v"] == pytest.approx(1.2) and found["supply_low_v"] == pytest.approx(1.14)


def test_drop_phase_either_sign():
    assert figures(drop_table(skews=bump(peak=-1.5e-9)))["phase_ns"] == pytest.approx(1.5 * np.sin(7 * np.pi / 15), abs=1e-3)


@pytest.mark.parametrize("late, count, most", [((3, 4, 8, 9, 10, 11, 12, 13), 8, 6), ((3, 4, 5, 6, 7, 8, 12, 13), 8, 6)])
def test_drop_late_run_either_order(late, count, most):
    found = figures(drop_table(late=late))
    assert found["late"] == count and found["late_run"] == most


def test_drop_late_before_counted():
    assert figures(drop_table(late_before=(25, 27)))["late_before"] == 2


def test_drop_not_settled_at_the_end():
    # the skew still moving over the last cycles leaves no settling time
    found = figures(drop_table(skews=bump(cycles=39)))
    assert found["settle_us"] is None


def test_drop_without_the_drop_fails():
    with pytest.raises(waves.MeasureError, match="supply"):
        figures(drop_table(fall=0.0))


def test_drop_missing_column():
    table = drop_table()
    del table["v(vdd)"]
    with pytest.raises(waves.MeasureError, match="v\\(vdd\\)"):
        figures(table)


def test_drop_lines():
    lines = loop.loop_lines(6, 0.6, {}, "vref ref_raw 0 0", 1e-11, 2e-6, 20, (1.5e-6, supply.FALL, supply.SUPPLY_DROP))
    assert "drop_at=1.5e-06 drop_fall=1e-07 drop=0.06" in lines[0]
    held = loop.loop_lines(6, 0.6, {}, "vref ref_raw 0 0", 1e-11, 2e-6, 20)
    assert "drop_at=2e-06" in held[0] and held[0].endswith("drop=0")


def test_configuration_has_one_bench_and_no_rows():
    data = tomllib.loads(supply.configuration())
    loop = next(bench for bench in tomllib.loads(open(supply.CONFIG).read())["bench"] if bench["name"] == "loop")
    assert [bench["name"] for bench in data["bench"]] == ["supply_drop"]
    assert data["bench"][0]["cell"] == loop["cell"] and data["bench"][0]["command"] == "python3 -m measure.supply"
    assert "spec" not in data and "fault" not in data and "include" not in data
    assert {corner["name"] for corner in data["corner"]} == {"typ", "slow", "fast"}


def test_configuration_without_a_loop_bench(tmp_path):
    path = tmp_path / "other.toml"
    path.write_text('kind = "models"\n\n[[bench]]\nname = "vco"\ncommand = "true"\n')
    with pytest.raises(waves.MeasureError, match="loop"):
        supply.configuration(str(path))
