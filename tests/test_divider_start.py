from pathlib import Path

import numpy as np
import pytest

from measure import divider_start, waves

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def output_after(clock, first, ratio, count, delay=0.3e-9):
    """Output rising edges every ratio input edges from the clock edge with index first."""
    return np.array([clock[first + ratio * number] + delay for number in range(count)])


def square(time, edges, high):
    """A square wave that rises at each edge and stays high for high seconds."""
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + high)] = VDD
    return value


def table(ramp=20e-9, stop=100e-9, starts=None, step=0.05e-9, stuck=()):
    """A synthetic bench table: 1 GHz clocks and outputs that start at the given clock edge index."""
    starts = starts or {10: 25, 20: 30}
    time = np.arange(0.0, stop, step)
    found = {"time": time, "v(vdd)": np.minimum(time / ramp, 1.0) * VDD}
    clock = np.arange(1, round(stop / 1e-9)) * 1e-9
    for ratio, first in starts.items():
        found[f"v(clk{ratio})"] = square(time, clock, 0.5e-9)
        edges = [] if ratio in stuck else output_after(clock, first, ratio, (len(clock) - 1 - first) // ratio + 1)
        # high for three input periods, so a falling edge would give another start
        found[f"v(div{ratio})"] = square(time, edges, 3e-9)
    return found


def test_known_answer_from_the_ramp_end():
    clock = np.arange(1, 101) * 1e-9
    output = output_after(clock, 29, 10, 7)
    # the ramp ends at 20 ns, so edges 21 to 30 ns lie between it and the output edge at 30.3 ns
    assert divider_start.start_periods(clock, output, 10, 20e-9, room=10) == (10, True)
    assert divider_start.start_periods(clock, output, 20, 20e-9, room=10) == (80, False)


def test_early_start_is_negative():
    clock = np.arange(1, 101) * 1e-9
    output = output_after(clock, 14, 10, 9)
    assert divider_start.start_periods(clock, output, 10, 20e-9, room=10) == (-5, True)


def test_wrong_first_periods_are_skipped():
    clock = np.arange(1, 121) * 1e-9
    right = output_after(clock, 40, 10, 8)
    output = np.concatenate([[clock[21] + 0.3e-9, clock[32] + 0.3e-9], right])
    assert divider_start.start_periods(clock, output, 10, 20e-9, room=10) == (21, True)


def test_stopped_or_stuck_output_fails():
    clock = np.arange(1, 121) * 1e-9
    stopped = output_after(clock, 25, 10, 4)
    assert divider_start.start_periods(clock, stopped, 10, 20e-9, room=10) == (100, False)
    assert divider_start.start_periods(clock, np.array([]), 10, 20e-9, room=10) == (100, False)
    # right periods up to 87.3 ns, then no edge in the last 14 input periods
    clock = np.arange(1, 101) * 1e-9
    late = output_after(clock, 25, 10, 7)
    assert divider_start.start_periods(clock, late, 10, 20e-9, room=10) == (80, False)


def test_too_few_right_periods_fail():
    clock = np.arange(1, 101) * 1e-9
    output = output_after(clock, 85, 10, 2)
    assert divider_start.start_periods(clock, output, 10, 20e-9, room=10) == (80, False)


def test_short_run_fails():
    clock = np.arange(1, 60) * 1e-9
    output = output_after(clock, 25, 10, 3)
    with pytest.raises(waves.MeasureError):
        divider_start.start_periods(clock, output, 10, 20e-9)


def test_table_known_answer_on_rising_edges():
    found = divider_start.judge(table(), VDD)
    assert found == [(10, 6, True), (20, 11, True)]


def test_stuck_ratio_gets_the_whole_run():
    found = divider_start.judge(table(stuck=(20,)), VDD)
    assert found == [(10, 6, True), (20, 79, False)]


def test_worst_in_both_orders():
    assert divider_start.worst([(10, 3, True), (20, 12, True)]) == 12
    assert divider_start.worst([(10, 12, True), (20, 3, True)]) == 12
    assert divider_start.worst([(10, -2, True), (20, -5, True)]) == -2
    with pytest.raises(waves.MeasureError):
        divider_start.worst([])


def test_supply_must_ramp_from_zero_to_vdd():
    bad = table()
    bad["v(vdd)"] = bad["v(vdd)"] * 0.9
    with pytest.raises(waves.MeasureError):
        divider_start.judge(bad, VDD)
    bad = table()
    bad["v(vdd)"] = np.full_like(bad["time"], VDD)
    with pytest.raises(waves.MeasureError):
        divider_start.judge(bad, VDD)


def test_missing_or_garbled_input_fails(tmp_path):
    incomplete = table()
    del incomplete["v(div20)"]
    with pytest.raises(waves.MeasureError):
        divider_start.judge(incomplete, VDD)
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "divider_start_garbled.txt")
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / divider_start.TABLE)
