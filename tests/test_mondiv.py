from pathlib import Path

import numpy as np
import pytest

from measure import deck, mondiv, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def edges(lengths, period=1e-9, delay=0.3e-9):
    """Input rising edges, and an output edge after each run of lengths input periods."""
    clock = np.arange(1, sum(lengths) + 4) * period
    output, index = [clock[0] + delay], 0
    for length in lengths:
        index += length
        output.append(clock[index] + delay)
    return clock, np.array(output)


def test_divide_by_8_known_answer():
    clock, output = edges([8] * 9)
    ratios = mondiv.output_ratios(clock, output, 0.0)
    assert len(ratios) == 9
    assert np.allclose(ratios, 8.0, atol=1e-6)
    assert mondiv.divides(ratios) == 1


def test_factor_of_two_fails_both_ways():
    for length in (4, 16):
        clock, output = edges([length] * 9)
        ratios = mondiv.output_ratios(clock, output, 0.0)
        assert np.allclose(ratios, length, atol=1e-6)
        assert mondiv.divides(ratios) == 0


def test_one_wrong_period_fails_first_or_last():
    for lengths in ([7] + [8] * 8, [8] * 8 + [7], [9] + [8] * 8, [8] * 8 + [9]):
        clock, output = edges(lengths)
        assert mondiv.divides(mondiv.output_ratios(clock, output, 0.0)) == 0


def test_too_few_periods_fail():
    clock, output = edges([8] * 7)
    ratios = mondiv.output_ratios(clock, output, 0.0)
    assert len(ratios) == 7
    assert mondiv.divides(ratios) == 0


def test_periods_before_enable_are_not_judged():
    clock, output = edges([3, 5] + [8] * 8)
    assert mondiv.divides(mondiv.output_ratios(clock, output, 0.0)) == 0
    assert mondiv.divides(mondiv.output_ratios(clock, output, 8.5e-9)) == 1


def test_runt_output_fails():
    clock, output = edges([8] * 9)
    output = np.sort(np.append(output, output[4] + 0.2e-9))
    assert mondiv.divides(mondiv.output_ratios(clock, output, 0.0)) == 0


def test_delay_near_a_clock_period_still_passes():
    clock, output = edges([8] * 9, delay=0.99e-9)
    assert mondiv.divides(mondiv.output_ratios(clock, output, 0.0)) == 1


def test_missing_clock_raises():
    _, output = edges([8] * 9)
    with pytest.raises(waves.MeasureError):
        mondiv.output_ratios(np.array([]), output, 0.0)
    with pytest.raises(waves.MeasureError):
        mondiv.output_ratios(np.arange(1, 5) * 1e-9, output, 0.0)


def test_held_low_window():
    time = np.linspace(0, 10e-9, 101)
    value = np.where((time > 6e-9) & (time < 7e-9), VDD, 0.0)
    assert mondiv.held_low(time, value, 0.0, 5e-9, VDD) == 1
    assert mondiv.held_low(time, value, 0.0, 8e-9, VDD) == 0
    assert mondiv.held_low(time, 0.2 * VDD * np.ones_like(time), 0.0, 5e-9, VDD) == 0
    with pytest.raises(waves.MeasureError):
        mondiv.held_low(time, value, 20e-9, 30e-9, VDD)


def test_power_known_answer_and_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -10e-6, -50e-6)
    assert mondiv.mean_power(time, current, 6e-9, 9e-9, VDD) == pytest.approx(60e-6, rel=1e-9)
    assert mondiv.mean_power(time, current, 1e-9, 4e-9, VDD) == pytest.approx(12e-6, rel=1e-9)
    assert mondiv.mean_power(time, -current, 6e-9, 9e-9, VDD) == pytest.approx(-60e-6, rel=1e-9)
    with pytest.raises(waves.MeasureError):
        mondiv.mean_power(time, current, 9e-9, 12e-9, VDD)
    with pytest.raises(waves.MeasureError):
        mondiv.mean_power(time, current, 9e-9, 9e-9, VDD)


def test_table_known_answer():
    table = waves.read_table(CASES / "mondiv_div8.txt")
    ok, ratios, start = mondiv.judge_division(table, VDD)
    assert ok == 1
    assert start == pytest.approx(5.875e-9, abs=1e-12)
    assert len(ratios) == 9
    assert np.allclose(ratios, 8.0, atol=1e-6)
    power = mondiv.mean_power(table["time"], table["i(vdiv)"], 10e-9, 50e-9, VDD)
    assert power == pytest.approx(60e-6, rel=1e-6)


def test_table_with_clock_as_output_fails():
    table = waves.read_table(CASES / "mondiv_div8.txt")
    table["v(mon_clk)"] = table["v(clk)"]
    assert mondiv.judge_division(table, VDD)[0] == 0


def test_table_missing_column_or_enable_raises():
    table = waves.read_table(CASES / "mondiv_div8.txt")
    with pytest.raises(waves.MeasureError):
        mondiv.judge_division({name: table[name] for name in table if name != "v(mon_clk)"}, VDD)
    stuck = dict(table, **{"v(en)": np.zeros_like(table["v(en)"])})
    with pytest.raises(waves.MeasureError):
        mondiv.judge_division(stuck, VDD)
    twice = dict(table, **{"v(en)": table["v(clk)"]})
    with pytest.raises(waves.MeasureError):
        mondiv.judge_division(twice, VDD)


def test_garbled_table_raises():
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "mondiv_garbled.txt")
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "mondiv_absent.txt")


@pytest.mark.parametrize("name", [mondiv.CLOCK_DECK, mondiv.RING_DECK])
def test_decks_fill_with_their_settings(name):
    root = Path(__file__).parents[1]
    settings = {"freq": "1.1e9", "stop": "70n"} if name == mondiv.CLOCK_DECK else {"step": "6p", "stop": "90n"}
    lines = deck.fill(root / name, "header.spice", "cells.spice", root, settings)
    assert sum(line.startswith(".param") for line in lines) == 1
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_enable_times_match_the_decks():
    root = Path(__file__).parents[1]
    assert f"{mondiv.ENABLE_NS:g}n 0 {mondiv.ENABLE_NS + 0.1:g}n" in (root / mondiv.CLOCK_DECK).read_text()
    assert f"{mondiv.RING_ENABLE_NS:g}n 0 {mondiv.RING_ENABLE_NS + 0.1:g}n" in (root / mondiv.RING_DECK).read_text()


STOPPED_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
stopped_low_uw = 0.0009
stopped_high_uw = 0.0013
mon_low_v = 1.2e-07
mon_high_v = 1.2e-07
"""


def test_stopped_power_is_the_mean_of_both_clock_levels():
    assert mondiv.stopped_power(deck.figures(STOPPED_LOG)) == pytest.approx(0.0011)
    swapped = STOPPED_LOG.replace("0.0009", "x").replace("0.0013", "0.0009").replace("x", "0.0013")
    assert mondiv.stopped_power(deck.figures(swapped)) == pytest.approx(0.0011)


def test_stopped_power_needs_both_levels():
    with pytest.raises(waves.MeasureError):
        mondiv.stopped_power(deck.figures(STOPPED_LOG.replace("stopped_high_uw", "stopped_hi_uw")))
    with pytest.raises(waves.MeasureError):
        deck.figures(STOPPED_LOG.replace("0.0013", "nan?"))


def test_stopped_deck_fills():
    root = Path(__file__).parents[1]
    lines = deck.fill(root / mondiv.STOPPED_DECK, "header.spice", "cells.spice", root)
    assert sum(line.split()[-1] == "mondiv" for line in lines if line.startswith("x")) == 2


def test_ring_run_holds_the_slowest_ring():
    # 15 ns to the enable and ten output periods of eight at 1.4 GHz
    assert mondiv.ring_length(1.4e9) == pytest.approx(72.14e-9, rel=1e-3)
    assert mondiv.ring_length(2.8e9) == pytest.approx(43.57e-9, rel=1e-3)
    # the slowest band-0 ring of the oscillator bench, 1.53 GHz, fits the first run
    assert mondiv.ring_length(1.53e9) < mondiv.ring_length(mondiv.SLOWEST_GHZ * 1e9)
    root = Path(__file__).parents[1]
    assert "stop=72.2n" in (root / mondiv.RING_DECK).read_text()
