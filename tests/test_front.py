from pathlib import Path

import numpy as np
import pytest

from measure import deck, front, waves

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.2
FIN = 1e9


def edges(lengths, first=30.3e-9, period=1 / FIN):
    """Rising edges from first, each run of lengths input periods after the one before."""
    return first + period * np.concatenate(([0.0], np.cumsum(lengths)))


def modes(q2=(2,) * 12, q3=(3,) * 12, c02=(4,) * 6, c03=(6,) * 6):
    return {"q2": edges(q2), "q3": edges(q3), "c02": edges(c02), "c03": edges(c03)}


# period lists

def test_exact_divide_by_3():
    values = front.periods(edges([3] * 10), 30e-9, FIN)
    assert np.allclose(values, 3.0, atol=1e-9)
    assert front.exact(values, 3, 10)
    assert front.period_error(values, 3, 10) == pytest.approx(0.0, abs=1e-9)
    assert not front.exact(values, 2, 10)
    assert not front.exact(front.periods(edges([6] * 10), 30e-9, FIN), 3, 10)


def test_glitch_that_keeps_the_sum_fails():
    for lengths in ([3, 3, 2, 4, 3, 3, 3, 3, 3, 3], [3] * 9 + [1.5, 1.5], [4.5, 1.5] + [3] * 8):
        values = front.periods(edges(lengths), 30e-9, FIN)
        assert sum(values) == pytest.approx(sum(lengths))
        assert not front.exact(values, 3, 10)
        assert front.period_error(values, 3, 10) >= 1.0


def test_too_few_periods_fail_with_a_whole_period_of_error():
    values = front.periods(edges([3] * 9), 30e-9, FIN)
    assert not front.exact(values, 3, 10)
    assert front.period_error(values, 3, 10) == 3
    assert front.period_error([], 2, 10) == 2


def test_edges_before_settling_are_not_judged():
    early = np.concatenate(([20e-9, 21e-9, 25e-9], edges([3] * 10)))
    assert front.exact(front.periods(early, 30e-9, FIN), 3, 10)
    assert not front.exact(front.periods(early, 0.0, FIN), 3, 10)


def test_both_modes_and_their_first_stages():
    figures = front.judge_edges(modes(), FIN)
    assert figures == {"div2_ok": 1, "c0_half_div2_ok": 1, "div3_ok": 1, "c0_half_div3_ok": 1,
                       "modes_ok": 2, "worst_period_error": pytest.approx(0.0, abs=1e-9)}


def test_swapped_modes_fail_both():
    swapped = modes(q2=(3,) * 12, q3=(2,) * 12, c02=(6,) * 6, c03=(4,) * 6)
    figures = front.judge_edges(swapped, FIN)
    assert figures["modes_ok"] == 0
    assert figures["div2_ok"] == figures["div3_ok"] == 0
    assert figures["worst_period_error"] == pytest.approx(1.0)


def test_stage_that_does_not_halve_fails_its_mode():
    figures = front.judge_edges(modes(c03=(3,) * 12), FIN)
    assert figures["div3_ok"] == 1
    assert figures["c0_half_div3_ok"] == 0
    assert figures["modes_ok"] == 1


def test_worst_error_in_either_mode():
    small, large = [2.1] + [2] * 11, [3.3] + [3] * 11
    figures = front.judge_edges(modes(q2=small, q3=large), FIN)
    assert figures["worst_period_error"] == pytest.approx(0.3)
    assert figures["modes_ok"] == 1
    figures = front.judge_edges(modes(q2=[2.3] + [2] * 11, q3=[3.1] + [3] * 11), FIN)
    assert figures["worst_period_error"] == pytest.approx(0.3)
    assert figures["modes_ok"] == 1


def test_missing_edges_raise():
    incomplete = modes()
    del incomplete["c03"]
    with pytest.raises(waves.MeasureError):
        front.judge_edges(incomplete, FIN)


# tables

def test_table_known_answer():
    table = waves.read_table(CASES / "front_modes.txt")
    figures = front.judge(table, FIN, VDD)
    assert figures["modes_ok"] == 2
    assert figures["worst_period_error"] == pytest.approx(0.0, abs=1e-6)


def test_table_at_twice_the_frequency_fails():
    table = waves.read_table(CASES / "front_modes.txt")
    assert front.judge(table, 2 * FIN, VDD)["modes_ok"] == 0
    assert front.judge(table, 0.5 * FIN, VDD)["modes_ok"] == 0


def test_table_with_modes_swapped_fails():
    table = waves.read_table(CASES / "front_modes.txt")
    swapped = dict(table, **{"v(q2)": table["v(q3)"], "v(q3)": table["v(q2)"]})
    figures = front.judge(swapped, FIN, VDD)
    assert figures["div2_ok"] == figures["div3_ok"] == 0


def test_table_is_judged_on_rising_edges():
    # one q3 pulse in the case ends early, which moves a falling edge alone
    table = waves.read_table(CASES / "front_modes.txt")
    falling = waves.crossings(table["time"], table["v(q3)"], VDD / 2, "fall")
    assert np.ptp(np.diff(falling[falling > 30e-9])) == pytest.approx(1e-9)
    inverted = dict(table, **{"v(q3)": VDD - table["v(q3)"]})
    figures = front.judge(inverted, FIN, VDD)
    assert figures["div3_ok"] == 0
    assert figures["worst_period_error"] == pytest.approx(0.5)


def test_table_with_a_stopped_output_fails():
    table = waves.read_table(CASES / "front_modes.txt")
    stopped = dict(table, **{"v(q3)": np.where(table["time"] > 40e-9, 0.0, table["v(q3)"])})
    figures = front.judge(stopped, FIN, VDD)
    assert figures["div3_ok"] == 0
    assert figures["worst_period_error"] == 3


def test_garbled_missing_or_short_table_raises():
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "front_garbled.txt")
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "front_absent.txt")
    table = waves.read_table(CASES / "front_modes.txt")
    with pytest.raises(waves.MeasureError):
        front.judge({name: table[name] for name in table if name != "v(c02)"}, FIN, VDD)
    early = table["time"] <= 20e-9
    with pytest.raises(waves.MeasureError):
        front.judge({name: table[name][early] for name in table}, FIN, VDD)


# sweep

def counted(limit):
    calls = []

    def divides(ghz):
        calls.append(ghz)
        return ghz <= limit
    return divides, calls


def test_sweep_brackets_the_limit_with_a_fixed_count():
    divides, calls = counted(1.87)
    passed, failed = front.sweep(divides)
    assert passed <= 1.87 < failed
    assert failed - passed == pytest.approx(front.STEP_GHZ / 2 ** front.BISECTIONS)
    assert calls[:5] == pytest.approx([1.1, 1.35, 1.6, 1.85, 2.1])
    assert len(calls) == 5 + front.BISECTIONS


def test_sweep_failing_at_the_first_frequency_stays_below_it():
    divides, calls = counted(0.8)
    passed, failed = front.sweep(divides)
    assert passed <= 0.8 < failed < 1.1
    assert calls[:2] == [1.1, 0.5]
    divides, _ = counted(0.3)
    with pytest.raises(waves.MeasureError):
        front.sweep(divides)


def test_sweep_stops_at_the_first_failure():
    passes = {1.1, 1.35, 1.85, 2.1}
    passed, failed = front.sweep(lambda ghz: round(ghz, 4) in passes)
    assert 1.35 <= passed < failed <= 1.6


def test_sweep_without_a_failure_reports_its_top():
    divides, calls = counted(10.0)
    passed, failed = front.sweep(divides)
    assert passed == pytest.approx(1.1 + front.STEPS * front.STEP_GHZ)
    assert failed is None
    assert len(calls) == front.STEPS + 1


# deck

def test_deck_fills_its_frequency():
    lines = deck.fill(ROOT / front.DECK, "header.spice", "cells.spice", ROOT, {"fin": "2.5e9"})
    assert ".param fin=2.5e9" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_settling_and_counts_match_the_deck():
    text = (ROOT / front.DECK).read_text()
    assert f"ge {front.SETTLE_NS:g}e-9" in text
    assert text.count(f"td={front.SETTLE_NS:g}n") == 4
    assert f"let tolerance = {front.TOLERANCE:g}" in text
    assert f"if count lt {front.PRESCALER_PERIODS + 1}" in text
    assert f"if count lt {front.STAGE_PERIODS + 1}" in text
