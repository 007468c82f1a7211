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


@pytest.mark.parametrize("polarity, first", [(1, 21), (0, 27)])
def test_codes_follow_the_schedule(polarity, first):
    text = dutymon.codes(1e9, 0.45, polarity)
    _, decisions = dutymon.schedule(0.45, polarity)
    assert len(decisions) == dutymon.WINDOW
    # the code of each decision is on the pins from the rising edge before its falling edge to the next
    for code, cycle in decisions:
        for at in (dutymon.edge(cycle - 1) + 1e-9, dutymon.edge(cycle) - 1e-9):
            bits = [pwl_levels(text, f"code{bit}", at) for bit in range(6)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == code
            assert pwl_levels(text, "pol", at) == polarity
            assert pwl_levels(text, "en", at) == 1
    assert [code for code, _ in decisions] == list(range(first, first + 17))
    # pol is held for the whole run, and en falls after the low conversion only
    assert pwl_levels(text, "pol", 0.0) == polarity
    after = dutymon.edge(dutymon.SETTLE_CYCLES + dutymon.WINDOW) + 1e-9
    assert pwl_levels(text, "en", after) == polarity
    assert dutymon.stop_time(polarity) == pytest.approx(dutymon.edge(decisions[-1][1] + (0 if polarity else 2)) + 0.5e-9)


def test_filter_starts_at_the_set_level():
    # the filter follows the inverse of the asked polarity
    assert ".ic v(xdut.filter_mid)={0.55*vdd} v(xdut.filter)={0.55*vdd}" in dutymon.codes(1e9, 0.45, 1)
    assert ".ic v(xdut.filter_mid)={0.45*vdd} v(xdut.filter)={0.45*vdd}" in dutymon.codes(1e9, 0.45, 0)


def test_first_decision_after_the_settling_cycles():
    changes, decisions = dutymon.schedule(0.5, 1)
    # the first code is held from cycle 0 and decided on the falling edge of the last settling cycle,
    # read at the next rising edge, which also sets the next code
    settle = dutymon.SETTLE_CYCLES
    assert changes[0][0] == 0 and changes[1][0] == settle + 1
    assert decisions[0][1] == settle + 1 and decisions[1][1] == settle + 2
    with pytest.raises(waves.MeasureError):
        dutymon.schedule(0.5, 2)


def test_settling_from_the_filter_time_constant():
    # 100 ns from 3 codes to 0.05 of a code is 409 ns, so 21 reference periods
    assert dutymon.SETTLE_CYCLES == 21
    assert 3.0 * np.exp(-dutymon.SETTLE_CYCLES * 20e-9 / 100e-9) <= 0.05
    assert 3.0 * np.exp(-(dutymon.SETTLE_CYCLES - 1) * 20e-9 / 100e-9) > 0.05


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


def synthetic_table(duty, polarity, code, frequency=1e9, current=-50e-6, off_current=-1e-7, drift=0.0):
    """A bench table of one conversion: a clock of the given duty, cmp as a monitor that reaches code
    gives it, a supply current, and a filter at the level that the code stands for, drifting by drift
    codes across the run."""
    _, decisions = dutymon.schedule(duty, polarity)
    stop = dutymon.stop_time(polarity)
    time, clock = square(duty, 1 / frequency, int(stop * frequency) + 1)
    reads = {cycle: int(decided <= code) for decided, cycle in decisions}
    marks = sorted(reads)
    decided = [dutymon.edge(cycle) - dutymon.REFERENCE_PERIOD / 2 + 1e-9 for cycle in marks]
    grid = np.unique(np.concatenate([time, decided, np.array(decided) - 1e-12, [stop]]))
    clock = np.interp(grid, time, clock)
    compare = np.zeros_like(grid)
    for cycle, start in zip(marks, decided):
        compare[grid >= start] = VDD * reads[cycle]
    end = dutymon.edge(dutymon.SETTLE_CYCLES + dutymon.WINDOW) + 1e-9
    supply = np.where(grid < end, current, off_current)
    level = VDD * (1 - (code + 0.5) / 64) + drift * VDD / 64 * grid / stop
    return {"time": grid, "v(clk)": clock, "v(cmp)": compare, "i(vdd)": supply, "v(xdut.filter)": level}


def test_judge_known_answer():
    high = dutymon.judge(synthetic_table(0.45, 1, 28), 0.45, 1, VDD)
    low = dutymon.judge(synthetic_table(0.45, 0, 34), 0.45, 0, VDD)
    assert high["codes"][0] == 28 and low["codes"][0] == 34
    assert "power_w" not in high
    assert low["power_w"] == pytest.approx(60e-6, rel=1e-6)
    assert low["off_power_w"] == pytest.approx(0.12e-6, rel=1e-6)
    result = dutymon.combine(high, low)
    assert result["reading_pct"] == pytest.approx(100 * (64 + 28 - 34) / 128)
    assert result["measured_pct"] == pytest.approx(45.0, abs=1e-3)
    assert result["filter_pct"] == pytest.approx(100 * (64 + 28.5 - 34.5) / 128)


def test_judge_swapped_codes_read_the_other_side():
    high = dutymon.judge(synthetic_table(0.45, 1, 34), 0.45, 1, VDD)
    low = dutymon.judge(synthetic_table(0.45, 0, 28), 0.45, 0, VDD)
    assert dutymon.combine(high, low)["reading_pct"] == pytest.approx(100 * (64 + 34 - 28) / 128)


def test_judge_missing_column_fails():
    table = synthetic_table(0.45, 1, 28)
    del table["v(cmp)"]
    with pytest.raises(waves.MeasureError):
        dutymon.judge(table, 0.45, 1, VDD)


def test_judge_short_run_fails():
    table = synthetic_table(0.45, 0, 34)
    keep = table["time"] < dutymon.stop_time(0) - 30e-9
    with pytest.raises(waves.MeasureError):
        dutymon.judge({name: values[keep] for name, values in table.items()}, 0.45, 0, VDD)


def test_judge_reading_off_the_window_fails():
    with pytest.raises(waves.MeasureError):
        dutymon.judge(synthetic_table(0.45, 1, 45), 0.45, 1, VDD)


@pytest.mark.parametrize("drift", [1.0, -1.0])
def test_unsettled_filter_fails(drift):
    # the window spans 16 of the run's 38 periods, so a drift of one code across the run moves it by 0.42
    with pytest.raises(waves.MeasureError, match="settled"):
        dutymon.judge(synthetic_table(0.45, 1, 28, drift=drift), 0.45, 1, VDD)
    small = dutymon.judge(synthetic_table(0.45, 1, 28, drift=drift / 10), 0.45, 1, VDD)
    assert abs(small["drift_codes"]) == pytest.approx(abs(drift) / 10 * 16 / (dutymon.stop_time(1) / 20e-9), rel=0.05)


def test_garbled_and_missing_tables_fail():
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "garbled.txt")
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "missing.txt")


def test_a_stopped_run_is_run_once_more(tmp_path, monkeypatch, capsys):
    calls = []

    def run(setup, source, name, settings=None, files=None):
        calls.append(dict(settings or {}))
        if len(calls) == 1:
            raise waves.MeasureError(f"{name}: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 3.7e-07")
        table = synthetic_table(0.45, 1, 28)
        lines = ["time v(clk) v(cmp) i(vdd) v(xdut.filter)"]
        lines += [" ".join(f"{table[column][row]:.9e}" for column in ("time", "v(clk)", "v(cmp)", "i(vdd)", "v(xdut.filter)"))
                  for row in range(len(table["time"]))]
        (Path(setup["dir"]) / "dutymon.txt").write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(dutymon.deck, "run", run)
    found = dutymon.run_conversion({"dir": str(tmp_path), "vdd": VDD}, "high", 1e9, 0.45, 1)
    assert found["codes"][0] == 28
    assert calls == [{}, {"steps": dutymon.RETRY_STEPS}]
    # the note names the stop without ngspice's own words, which mark a log as failed
    note = capsys.readouterr().err
    assert "3.7e-07 s" in note and "Timestep too small" not in note and "failed" not in note


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = []

    def run(setup, source, name, settings=None, files=None):
        calls.append(name)
        raise waves.MeasureError(f"{name}: ngspice failed: exit 1")

    monkeypatch.setattr(dutymon.deck, "run", run)
    with pytest.raises(waves.MeasureError, match="exit 1"):
        dutymon.run_conversion({"dir": str(tmp_path), "vdd": VDD}, "high", 1e9, 0.45, 1)
    assert len(calls) == 1
