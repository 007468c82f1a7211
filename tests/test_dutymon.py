import re
from pathlib import Path

import numpy as np
import pytest

from measure import dutymon, waves

CASES = Path(__file__).parent / "cases" / "dutymon"
VDD = 1.2


def search_cases(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append(line.split())
    return rows


def window_of(first, text):
    decisions = [int(bit) if bit in "01" else bit for bit in text]
    return decisions, list(range(int(first), int(first) + len(text)))


# search

@pytest.mark.parametrize("first, text, expected", search_cases("search.txt"))
def test_search_known_answers(first, text, expected):
    decisions, codes = window_of(first, text)
    kept, visited = dutymon.search(decisions, codes)
    assert kept == int(expected)
    assert len(visited) == 6 and visited[0] == 32


def test_search_visits_the_logic_codes():
    decisions, codes = window_of(20, "11111111000000000")
    assert dutymon.search(decisions, codes) == (27, [32, 16, 24, 28, 26, 27])


@pytest.mark.parametrize("first, text", search_cases("search_outside.txt"))
def test_reading_outside_the_window_fails(first, text):
    decisions, codes = window_of(first, text)
    with pytest.raises(waves.MeasureError):
        dutymon.search(decisions, codes)


def test_window_must_be_consecutive():
    decisions, codes = window_of(20, "11111111000000000")
    codes[9] += 1
    with pytest.raises(waves.MeasureError):
        dutymon.search(decisions, codes)
    with pytest.raises(waves.MeasureError):
        dutymon.search(decisions[:3], codes[:3])


def test_reading_from_the_two_codes():
    assert dutymon.reading_pct(38, 25) == pytest.approx(60.15625)
    assert dutymon.reading_pct(25, 38) == pytest.approx(39.84375)
    assert dutymon.reading_pct(32, 32) == pytest.approx(50.0)
    # one code on either conversion moves the reading by 1/128
    assert dutymon.reading_pct(33, 32) - dutymon.reading_pct(32, 32) == pytest.approx(100 / 128)


def test_ideal_codes_and_windows():
    assert dutymon.ideal_codes(0.45) == (29, 35)
    assert dutymon.ideal_codes(0.6) == (38, 26)
    assert dutymon.window(29) == list(range(21, 38))
    with pytest.raises(waves.MeasureError):
        dutymon.window(60)
    with pytest.raises(waves.MeasureError):
        dutymon.ideal_codes(1.2)


def test_worst_error_in_both_orders():
    assert dutymon.worst([0.5, -1.2, 0.9]) == -1.2
    assert dutymon.worst([0.9, -1.2, 0.5]) == -1.2
    assert dutymon.worst([1.2, -0.5]) == 1.2
    assert dutymon.worst([-0.5, 1.2]) == 1.2
    with pytest.raises(waves.MeasureError):
        dutymon.worst([])


# bench sources

def pwl_levels(text, name, times):
    """Levels (0 or 1) of one pin's pwl source in a codes file at the given times."""
    match = re.search(rf"(?m)^v{name} {name}_src 0 pwl\((.*)\)$", text)
    assert match, name
    words = match[1].split()
    points = np.array([float(words[index]) for index in range(0, len(words), 2)])
    levels = np.array([1.0 if words[index] == "{vdd}" else 0.0 for index in range(1, len(words), 2)])
    return np.interp(times, points, levels)


def test_codes_follow_the_schedule():
    text = dutymon.codes(1e9, 0.45)
    _, decisions = dutymon.schedule(0.45)
    assert len(decisions) == 2 * dutymon.WINDOW
    # the code of each decision is on the pins from the rising edge before its falling edge to the next
    for polarity, code, cycle in decisions:
        for at in (dutymon.edge(cycle - 1) + 1e-9, dutymon.edge(cycle) - 1e-9):
            bits = [pwl_levels(text, f"code{bit}", at) for bit in range(6)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == code
            assert pwl_levels(text, "pol", at) == polarity
            assert pwl_levels(text, "en", at) == 1
    assert [code for polarity, code, _ in decisions if polarity == 1] == list(range(21, 38))
    assert [code for polarity, code, _ in decisions if polarity == 0] == list(range(27, 44))
    # pol rises at the first edge, and falls 32 + 17 cycles later
    assert pwl_levels(text, "pol", dutymon.edge(0) - 1e-9) == 0
    assert pwl_levels(text, "pol", dutymon.edge(0) + 1e-9) == 1
    assert pwl_levels(text, "pol", dutymon.edge(49) - 1e-9) == 1
    assert pwl_levels(text, "pol", dutymon.edge(49) + 1e-9) == 0
    assert pwl_levels(text, "en", dutymon.edge(98) + 1e-9) == 0


def test_first_decision_after_32_settling_cycles():
    changes, decisions = dutymon.schedule(0.5)
    # the first code is held from cycle 0 and decided on the falling edge of cycle 32, read at the
    # rising edge of cycle 33, which also sets the next code
    assert changes[0][0] == 0 and changes[1][0] == 33
    assert decisions[0][2] == 33 and decisions[1][2] == 34


# waveforms

def square(duty, period=1e-9, periods=40, edge=50e-12, start=0.2e-9):
    """A trapezoid clock crossing vdd/2 at the share duty of each period."""
    points = []
    for index in range(periods):
        rise = start + index * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    time, value = np.array(points).T
    return time, value


def test_duty_cycle_known_answer():
    time, value = square(0.4)
    assert dutymon.duty_cycle(time, value, VDD / 2, 0.0, 40e-9) == pytest.approx(0.4, abs=1e-6)
    # the inverse clock reads the other share, so a swapped edge is caught
    assert dutymon.duty_cycle(time, VDD - value, VDD / 2, 0.0, 40e-9) == pytest.approx(0.6, abs=1e-6)


def test_duty_cycle_needs_periods():
    time, value = square(0.4, periods=2)
    with pytest.raises(waves.MeasureError):
        dutymon.duty_cycle(time, value, VDD / 2, 0.0, 40e-9)


def test_logic_level():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.6, 1.2])
    assert dutymon.logic_level(time, value, 0.1e-9, VDD) == 0
    assert dutymon.logic_level(time, value, 1.95e-9, VDD) == 1
    with pytest.raises(waves.MeasureError):
        dutymon.logic_level(time, value, 1e-9, VDD)


def synthetic_table(duty, high_code, low_code, frequency=1e9, current=-50e-6, off_current=-1e-7):
    """A bench table: a clock of the given duty, cmp as a monitor with the given codes gives it, a supply current."""
    _, decisions = dutymon.schedule(duty)
    stop = dutymon.stop_time()
    time, clock = square(duty, 1 / frequency, int(stop * frequency) + 1)
    reads = {}
    for polarity, code, cycle in decisions:
        reads[cycle] = int(code <= (high_code if polarity else low_code))
    marks = sorted(reads)
    decided = [dutymon.edge(cycle) - dutymon.REFERENCE_PERIOD / 2 + 1e-9 for cycle in marks]
    grid = np.unique(np.concatenate([time, decided, np.array(decided) - 1e-12, [stop]]))
    clock = np.interp(grid, time, clock)
    compare = np.zeros_like(grid)
    for cycle, start in zip(marks, decided):
        compare[grid >= start] = VDD * reads[cycle]
    supply = np.where(grid < dutymon.edge(dutymon.conversion_start(2)) + 1e-9, current, off_current)
    # a settled filter at the levels that the two codes stand for
    level = np.where(grid < dutymon.edge(dutymon.conversion_start(1)), VDD * (1 - (high_code + 0.5) / 64), VDD * (1 - (low_code + 0.5) / 64))
    return {"time": grid, "v(clk)": clock, "v(cmp)": compare, "i(vdd)": supply, "v(xdut.filter)": level}


def test_judge_known_answer():
    result = dutymon.judge(synthetic_table(0.45, 28, 34), 0.45, VDD)
    assert result["high"][0] == 28 and result["low"][0] == 34
    assert result["reading_pct"] == pytest.approx(100 * (64 + 28 - 34) / 128)
    assert result["measured_pct"] == pytest.approx(45.0, abs=1e-3)
    assert result["power_w"] == pytest.approx(60e-6, rel=1e-6)
    assert result["off_power_w"] == pytest.approx(0.12e-6, rel=1e-6)
    assert result["filter_pct"] == pytest.approx(100 * (64 + 28.5 - 34.5) / 128)


def test_judge_swapped_codes_read_the_other_side():
    result = dutymon.judge(synthetic_table(0.45, 34, 28), 0.45, VDD)
    assert result["reading_pct"] == pytest.approx(100 * (64 + 34 - 28) / 128)


def test_judge_missing_column_fails():
    table = synthetic_table(0.45, 28, 34)
    del table["v(cmp)"]
    with pytest.raises(waves.MeasureError):
        dutymon.judge(table, 0.45, VDD)


def test_judge_short_run_fails():
    table = synthetic_table(0.45, 28, 34)
    keep = table["time"] < 1e-6
    with pytest.raises(waves.MeasureError):
        dutymon.judge({name: values[keep] for name, values in table.items()}, 0.45, VDD)


def test_judge_reading_off_the_window_fails():
    with pytest.raises(waves.MeasureError):
        dutymon.judge(synthetic_table(0.45, 45, 34), 0.45, VDD)


def test_garbled_and_missing_tables_fail():
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "garbled.txt")
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "missing.txt")
