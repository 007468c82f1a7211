from pathlib import Path

import numpy as np
import pytest

from measure import deck, divider, waves

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


def edges(ratio, periods, period=1e-9, delay=0.3e-9, skip=()):
    """Input rising edges, and output rising edges every ratio of them after a fixed delay."""
    clock = np.arange(1, ratio * periods + len(skip) + 2) * period
    output, index = [], 0
    for number in range(periods + 1):
        output.append(clock[index] + delay)
        index += ratio + (1 if number in skip else 0)
    return clock, np.array(output)


def test_counts_known_answer():
    clock, output = edges(12, 8)
    counts = divider.period_counts(clock, output, 0.0, clock[-1])
    assert counts == [12] * (len(counts))
    assert len(counts) == 6
    assert divider.ratio_ok(counts, 12)


def test_factor_of_two_fails():
    clock, output = edges(20, 8)
    counts = divider.period_counts(clock, output, 0.0, clock[-1])
    assert set(counts) == {20}
    assert not divider.ratio_ok(counts, 10)


def test_one_long_period_fails_first_or_last():
    for skip in ({2}, {6}):
        clock, output = edges(11, 9, skip=skip)
        counts = divider.period_counts(clock, output, 0.0, clock[-1])
        assert 12 in counts
        assert not divider.ratio_ok(counts, 11)


def test_settling_period_is_not_judged():
    # a wrong period that ends within the settling allowance after the change
    clock = np.arange(1, 120) * 1e-9
    output = np.array([1.3e-9, 3.3e-9] + [(5 + 13 * k) * 1e-9 + 0.3e-9 for k in range(8)])
    counts = divider.period_counts(clock, output, 0.0, clock[-1])
    assert counts == [13] * 7


def test_period_after_the_allowance_is_judged():
    # a wrong period that starts after the allowance is counted and fails
    clock = np.arange(1, 120) * 1e-9
    output = np.array([3.3e-9, 9.3e-9] + [(21 + 13 * k) * 1e-9 + 0.3e-9 for k in range(7)])
    counts = divider.period_counts(clock, output, 0.0, clock[-1])
    assert counts == [12] + [13] * 6
    assert not divider.ratio_ok(counts, 13)


def test_too_few_periods_fail():
    clock, output = edges(10, 3)
    counts = divider.period_counts(clock, output, 0.0, clock[-1])
    assert counts == [10]
    assert not divider.ratio_ok(counts, 10)


def test_table_known_answer_and_edge():
    table = waves.read_table(CASES / "divider_ratio12.txt")
    passed, log = divider.judge(table, [(12, 0.0, 108e-9), (13, 0.0, 108e-9)], 1.2)
    assert passed == 1
    assert log[0][1] and not log[1][1]
    # the output is high for 3 of every 12 periods, so the falling edge is not the one counted
    assert log[0][2] == [12] * len(log[0][2]) and len(log[0][2]) >= 6


def test_missing_or_garbled_input_fails():
    table = waves.read_table(CASES / "divider_ratio12.txt")
    del table["v(div)"]
    with pytest.raises(waves.MeasureError):
        divider.judge(table, [(12, 0.0, 108e-9)], 1.2)
    with pytest.raises(waves.MeasureError):
        waves.read_table(CASES / "divider_garbled.txt")
    with pytest.raises(waves.MeasureError):
        divider.period_counts(np.array([]), np.array([1e-9, 2e-9]), 0.0, 1e-6, 10)


def test_schedule_covers_every_ratio_and_both_codes():
    period = 1 / 1.1e9
    changes, windows, stop = divider.schedule(period)
    assert sorted(ratio for ratio, _, _ in windows) == list(range(10, 21))
    codes = [p for _, p, _ in changes]
    assert 0 in codes and 15 in codes
    assert all(b[0] > a[0] for a, b in zip(changes, changes[1:]))
    for ratio, p, s, _ in divider.SEQUENCE:
        assert 2 * p + s == ratio


def ideal_output(change, old, new, phase, period, stop):
    """Output edges of a divider that reloads at each edge, with a period in progress at the change that mixes the codes.

    The last old edge lies phase periods before the change; a reload within the allowance after it
    starts a period one input period longer than the longer ratio, and every later one is new.
    """
    edges = [change - phase * period]
    while edges[-1] < stop:
        last = edges[-1]
        if last < change:
            length = old
        elif last < change + divider.SETTLE_PERIODS * period:
            length = max(old, new) + 1
        else:
            length = new
        edges.append(last + length * period)
    return np.array(edges)


@pytest.mark.parametrize("frequency", [1.1e9, 2.65e9])
def test_schedule_leaves_the_counted_periods_at_any_phase(frequency):
    period = 1 / frequency
    _, windows, _ = divider.schedule(period)
    clock = np.arange(0, windows[-1][2] / period + 2) * period
    old = None
    for ratio, start, stop in windows:
        for phase in np.linspace(0.01, (old or ratio) - 0.01, 37):
            output = ideal_output(start, old or ratio, ratio, phase, period, stop)
            counts = divider.period_counts(clock, output, start, stop)
            assert divider.ratio_ok(counts, ratio), (ratio, phase, counts)
        old = ratio


def test_sources_follow_the_code():
    lines = divider.pwl_sources([(0.0, 5, 1), (10e-9, 10, 0)])
    source = {line.split()[0]: line for line in lines if line.startswith("v")}
    # p = 5 is 0101 and p = 10 is 1010
    assert source["vp3"].split("pwl(")[1].split()[1] == "0"
    assert source["vp2"].split("pwl(")[1].split()[1] == "{vdd}"
    assert source["vp3"].rstrip(")").split()[-1] == "{vdd}"
    assert source["vs"].split("pwl(")[1].split()[1] == "{vdd}"
    assert source["vs"].rstrip(")").split()[-1] == "0"
    assert [line.split()[1:] for line in lines if line.startswith("r")][0] == ["p3_src", "p3", "1k"]


def test_committed_codes_are_the_test_frequency():
    assert (ROOT / divider.CODES).read_text() == divider.codes(divider.TEST_GHZ * 1e9)


@pytest.mark.parametrize("name", [divider.RATIO_DECK, divider.RING_DECK])
def test_decks_fill(name, tmp_path):
    codes = tmp_path / "codes.spice"
    codes.write_text(divider.codes(2.5e9))
    files = {divider.CODES: codes} if name == divider.RATIO_DECK else {}
    lines = deck.fill(ROOT / name, "header.spice", "cells.spice", ROOT, files=files)
    assert any(line.endswith(str(codes.resolve())) for line in lines) == bool(files)
    assert not any(line.lower().startswith(".lib") for line in lines)


# modulus control timing

def control_table(delays, period=0.4e-9, step=2e-12):
    """Prescaler output rising every two periods, and mc toggling the given delays after chosen rising edges."""
    time = np.arange(0, 40 * period, step)
    rises = np.arange(1, 19) * 2 * period
    prescaled = np.where(((time / (2 * period)) % 1.0) < 0.5, 1.2, 0.0)
    level, control = 0.0, np.zeros_like(time)
    toggles = sorted((rises[2 + 3 * index] + delay) for index, delay in enumerate(delays))
    for moment in toggles:
        level = 1.2 - level
        control[time >= moment] = level
    return {"time": time, "v(xdut.q)": prescaled, "v(xdut.mc)": control}


def test_mc_delay_known_and_worst_in_both_orders():
    assert divider.mc_delay(control_table([150e-12, 150e-12]), 1.2) == pytest.approx(150e-12, abs=3e-12)
    assert divider.mc_delay(control_table([120e-12, 260e-12, 180e-12]), 1.2) == pytest.approx(260e-12, abs=3e-12)
    assert divider.mc_delay(control_table([260e-12, 120e-12, 180e-12]), 1.2) == pytest.approx(260e-12, abs=3e-12)


def test_mc_delay_needs_edges():
    with pytest.raises(waves.MeasureError):
        divider.mc_delay(control_table([150e-12]), 1.2)
    table = control_table([150e-12, 150e-12])
    del table["v(xdut.mc)"]
    with pytest.raises(waves.MeasureError):
        divider.mc_delay(table, 1.2)


def test_usage_and_corner(monkeypatch):
    with pytest.raises(waves.MeasureError):
        divider.main(["fast"])
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(waves.MeasureError):
        divider.main(["fhigh"])


def devices(text, name):
    body = text[text.index(f".subckt {name} "):]
    body = body[:body.index(f".ends {name}")]
    return {line.split()[0]: line.split("$")[0].split() for line in body.splitlines() if line.startswith(("x", "c"))}


def test_prescaler_variant_differs_only_in_the_power_off():
    root = Path(__file__).parents[1]
    cell = devices((root / "spice/prescaler.spice").read_text(), "prescaler")
    variant = devices((root / "benches/prescaler.sp").read_text(), "prescaler_always")
    assert cell.keys() == variant.keys()
    changed = [name for name in cell if cell[name] != variant[name]]
    assert changed == ["xn5f", "xp6m", "xn6f"]
    assert all(cell[name][2] == "mc" and variant[name][2] == "vdd" for name in changed)
