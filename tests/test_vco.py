import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import vco
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.2
GAIN = 0.5
TOP = 2.0e9
UNIT = 0.15


def model(code, level, curve=0.0, gain=GAIN):
    offset = level - VDD / 2
    return TOP * np.exp(gain * offset + curve * offset**2) / (1 + UNIT * code)


def band_curves(curve=None, scale=None, gain=None):
    curve, scale, gain = curve or {}, scale or {}, gain or {}
    bands = {}
    for code in range(vco.BANDS):
        row = [(level, model(code, level, curve.get(code, 0.0), gain.get(code, GAIN)) * scale.get(code, 1.0)) for level in vco.levels(VDD)]
        bands[code] = np.array(row)
    return bands, model(0, VDD)


def expected_overlap(code):
    low = model(code, vco.WINDOW_EDGE)
    high_next = model(code + 1, VDD - vco.WINDOW_EDGE)
    span_next = high_next - model(code + 1, vco.WINDOW_EDGE)
    return (high_next - low) / span_next * 100


def step_pct(first, second):
    return abs(first - second) / min(first, second) * 100


# schedules

def test_levels_cover_window_and_gain_span():
    found = vco.levels(1.14)
    assert found == pytest.approx([0.35, 0.40, 0.57, 0.74, 0.79])


PROBE = {"fhigh": 2.0e9, "start": 6e-9, "settle": 2e-9, "fast_high": 0.5e-9, "slow_high": 2.0e-9, "slow": 3.0e-9,
         "release": 30e-9, "engage": 3e-9, "steps": {}}


def test_period_estimate_from_probe():
    assert vco.period(PROBE, 0, VDD - 0.35, VDD) == pytest.approx(0.5e-9)
    assert vco.period(PROBE, 31, 0.35, VDD) == pytest.approx(3.0e-9)
    assert vco.period(PROBE, 31, VDD - 0.35, VDD) == pytest.approx(2.0e-9)
    assert vco.period(PROBE, 0, 0.35, VDD) == pytest.approx(0.75e-9)


def test_chains_visit_every_band_and_level_once_turning_bits_on_only():
    runs = vco.chains(VDD)
    visits = [visit for run in runs for visit in run]
    assert sorted(visits) == sorted((code, level) for code in range(vco.BANDS) for level in vco.levels(VDD))
    for run in runs:
        assert run[0] == (run[0][0], vco.WINDOW_EDGE)
        assert len({code // vco.GROUP_BANDS for code, _ in run}) == 1
        for before, after in zip(run[:-1], run[1:]):
            if before[0] != after[0]:
                assert not vco.released(before[0], after[0]) and after[1] == before[1]


def sweep_entries():
    """The band each band is entered from in the sweep, None where it opens a run."""
    entered = {}
    for run in vco.chains(VDD):
        entered[run[0][0]] = None
        for before, after in zip(run[:-1], run[1:]):
            if before[0] != after[0]:
                entered[after[0]] = before[0]
    return entered


def test_return_pass_enters_each_band_from_above_and_ends_with_cal():
    visits = vco.return_pass(VDD)
    codes = [code for code, _ in visits[:-1]]
    assert codes == sorted(codes, reverse=True)
    assert all(level == pytest.approx(VDD / 2) for _, level in visits[:-1])
    assert visits[-1] == (vco.CAL + vco.CAL_BAND, vco.WINDOW_EDGE)
    entered = sweep_entries()
    assert [code for code in codes if entered[code] is not None and entered[code] < code] == list(vco.HISTORY_BANDS)
    assert [after for before, after in zip(codes[:-1], codes[1:]) if vco.released(before, after)] == list(vco.HISTORY_BANDS)


def test_windows_are_contiguous_and_hold_their_periods():
    visits = vco.chains(VDD)[3]
    windows = vco.timed(visits, VDD, PROBE)
    assert windows[0].start == 0
    for before, after in zip(windows[:-1], windows[1:]):
        assert after.start == pytest.approx(before.stop)
    first, second = windows[0], windows[1]
    cycle = vco.period(PROBE, first.code, first.level, VDD)
    assert first.settle == pytest.approx(PROBE["settle"] + cycle + vco.SETTLE_MARGIN * PROBE["start"])
    assert second.settle == pytest.approx(PROBE["settle"])
    cycle = vco.period(PROBE, second.code, second.level, VDD)
    assert second.stop - second.start - second.settle - vco.GUARD == pytest.approx(1.8 * cycle)
    longer = vco.timed(visits, VDD, PROBE, stretch=2.0)
    assert longer[1].stop - longer[1].start - longer[1].settle - vco.GUARD == pytest.approx(3.6 * cycle)
    held = vco.timed(visits, VDD, PROBE, least=40e-9)
    entered = [5, 10, 15]
    assert [window.settle for window in held[1:]] == pytest.approx(
        [40e-9 if index in entered else windows[index].settle for index in range(1, len(visits))])
    assert held[0].settle == pytest.approx(windows[0].settle)


@pytest.mark.parametrize("before, after, wait", [(8, 9, 4.5e-9), (24, 31, 4.5e-9), (7, 7 + vco.CAL, 0.0), (None, 12, 0.0)])
def test_band_wait_follows_the_kind_of_change(before, after, wait):
    assert vco.band_wait(before, after, PROBE) == pytest.approx(wait)
    assert vco.band_wait(before, after, PROBE, 40e-9) == pytest.approx(wait)


@pytest.mark.parametrize("before, after", [(9, 10), (16, 15), (15, 16), (15, 7)])
def test_a_released_plate_waits_only_where_the_run_says(before, after):
    assert vco.band_wait(before, after, PROBE, 40e-9) == pytest.approx(40e-9)
    with pytest.raises(MeasureError):
        vco.band_wait(before, after, PROBE)


def test_first_window_of_a_band_waits_for_the_band_change():
    windows = vco.timed(vco.chains(VDD)[3], VDD, PROBE)
    entered = {window.code: window for window in windows[::-1]}
    assert [entered[code].settle for code in (9, 11, 15)] == pytest.approx([vco.SETTLE_MARGIN * PROBE["engage"]] * 3)
    later = [window for window in windows[1:] if window not in entered.values()]
    assert [window.settle for window in later] == pytest.approx([PROBE["settle"]] * len(later))
    with pytest.raises(MeasureError):
        vco.timed([(9, 0.6), (10, 0.6)], VDD, PROBE)
    passed = vco.timed(vco.return_pass(VDD), VDD, PROBE, least=vco.SEARCH_SETTLE)
    assert [window.settle for window in passed[1:]] == pytest.approx([vco.SEARCH_SETTLE] * 3)
    assert passed[0].settle < vco.SEARCH_SETTLE


def test_control_step_waits_as_long_as_the_probe_step():
    probe = dict(PROBE, steps={(0.43, 0.6): 12e-9, (0.6, 0.43): 0.5e-9})
    windows = vco.timed(vco.chains(VDD)[3], VDD, probe)
    up = [window.settle for before, window in zip(windows[:-1], windows[1:]) if vco.step_key(before.level, window.level) == (0.43, 0.6)]
    down = [window.settle for before, window in zip(windows[:-1], windows[1:]) if vco.step_key(before.level, window.level) == (0.6, 0.43)]
    assert up == pytest.approx([12e-9] * 2)
    assert down == pytest.approx([PROBE["settle"]] * 2)


def test_step_cap_follows_the_fastest_window():
    windows = vco.timed(vco.chains(VDD)[0], VDD, PROBE)
    assert vco.step_cap(windows, VDD, PROBE) == pytest.approx(0.5e-9 / (vco.LEAST_STEPS * vco.STEP_MARGIN))
    windows = vco.timed(vco.chains(VDD)[-1], VDD, PROBE)
    assert vco.step_cap(windows, VDD, PROBE) > 2 * 0.5e-9 / (vco.LEAST_STEPS * vco.STEP_MARGIN)


def test_schedule_sources_follow_the_windows():
    windows = vco.probe_windows([(5, 0.35), (5, 0.43), (6, 0.43), (vco.CAL + 4, 0.35)], [5e-9] * 4)
    text = vco.schedule_text(windows, VDD, 10e-12, "test")
    assert "tmax=1.0000e-11" in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert set(lines) == {"vc", "vb0", "vb1", "vb2", "vb3", "vb4", "vcal"}
    assert vco.stepped(windows, lambda window: window.code % vco.CAL & 1, 1e-10) == [
        (0.0, 1), (windows[2].start, 1), (windows[2].start + 1e-10, 0), (windows[3].stop, 0)]
    assert vco.stepped(windows, lambda window: window.code % vco.CAL >> 2 & 1, 1e-10) == [
        (0.0, 1), (windows[3].stop, 1)]
    assert vco.stepped(windows, lambda window: window.code >= vco.CAL, 1e-10)[-3:] == [
        (windows[3].start, False), (windows[3].start + 1e-10, True), (windows[3].stop, True)]


# probe

def probe_table(path, changes, stop):
    time, out = chirp(changes, stop)
    np.savetxt(path, np.column_stack([time, out]), header="time v(out)", comments="")


PROBE_TARGETS = vco.band_targets() + [(31, 0.85)]
PROBE_HOLDS = [40e-9, 200e-9, 40e-9]
PROBE_SHARES = [vco.SETTLED_SHARE] + [vco.BAND_SHARE] * 2


@pytest.mark.parametrize("on", [12e-9, 60e-9])
def test_probe_times_the_band_change(monkeypatch, tmp_path, on):
    """Band 15 starts, band 31 settles on after bit 4 turns on, then steps up."""
    changes = [(0.0, 0.55e9), (10e-9, 0.5e9), (40e-9, 0.25e9), (40e-9 + on, 0.22e9), (240e-9, 0.33e9), (243e-9, 0.30e9)]

    def ring(setup, folder, *_):
        probe_table(folder / vco.TABLE, changes, 280e-9)

    monkeypatch.setattr(vco, "run", ring)
    found = vco.probe_run({"vdd": VDD}, tmp_path, PROBE_TARGETS, PROBE_HOLDS, 25e-12, "test", PROBE_SHARES)
    assert [value for value, *_ in found] == pytest.approx([0.5e9, 0.22e9, 0.30e9], rel=1e-3)
    times = vco.band_settling(PROBE_TARGETS[:2], [found[1][1]])
    assert times == {"engage": pytest.approx(on, abs=4.6e-9)}


def probe_ring(folder, targets, holds, values, delays):
    """A probe table whose ring runs 3% fast for delays[i] after the start of target i, then at values[i]."""
    changes, now = [], 0.0
    for hold, value, delay in zip(holds, values, delays):
        changes += [(now, value * 1.03), (now + delay, value)]
        now += hold
    probe_table(folder / vco.TABLE, changes, now)


def test_probe_known_answer(monkeypatch, tmp_path):
    """Band 0 settles to 0.3% 2 ns after its step and fully after 6 ns. Band 31 settles 5 ns after bit 4 turns on, 9 ns after the
    step from 0.43 to 0.6 V and 2 ns after the others."""
    steps = vco.control_targets(VDD)
    slow_values = [0.80e9, 0.40e9, 0.42e9, 0.50e9, 0.58e9, 0.60e9, 0.58e9, 0.50e9, 0.42e9, 0.40e9]
    slow_delays = [8e-9, 5e-9, 2e-9, 9e-9] + [2e-9] * 6

    def ring(setup, folder, *_):
        if folder.name == "probe_fast":
            hold = vco.PROBE_HOLD
            changes = [(0.0, 1.7e9), (5e-9, 1.6e9), (hold, 1.55e9), (hold + 2e-9, 1.5e9 * 1.003), (hold + 6e-9, 1.5e9)]
            probe_table(folder / vco.TABLE, changes, 2 * hold)
        else:
            targets = vco.band_targets()[:-1] + steps
            probe_ring(folder, targets, [vco.PROBE_SLOW_HOLD] * len(targets), slow_values, slow_delays)

    monkeypatch.setattr(vco, "run", ring)
    found = vco.probe({"vdd": VDD}, tmp_path)
    assert found["fhigh"] == pytest.approx(1.6e9, rel=1e-3)
    assert 1 / found["fast_high"] == pytest.approx(1.5e9, rel=1e-3)
    assert 1 / found["slow_high"] == pytest.approx(0.60e9, rel=1e-3)
    assert 1 / found["slow"] == pytest.approx(0.40e9, rel=1e-3)
    assert found["start"] == pytest.approx(5e-9, abs=0.7e-9)
    assert found["settle"] == pytest.approx(6e-9, abs=0.7e-9)
    # a period of band 31 is the resolution, 2.5 ns at 0.4 GHz
    assert found["steps"][(0.43, 0.6)] == pytest.approx(9e-9, abs=2.5e-9)
    assert found["steps"][(0.6, 0.43)] == pytest.approx(2e-9, abs=2.5e-9)
    assert len(found["steps"]) == 8
    assert "release" not in found
    assert found["engage"] == pytest.approx(5e-9, abs=2.5e-9)


def test_control_settling_keeps_the_longest_of_each_step():
    visits = [(31, 0.35), (31, 0.6), (31, 0.35), (31, 0.6)]
    assert vco.control_settling(visits, [3e-9, 1e-9, 7e-9]) == pytest.approx({(0.35, 0.6): 7e-9, (0.6, 0.35): 1e-9})
    assert vco.control_settling(visits, [7e-9, 1e-9, 3e-9]) == pytest.approx({(0.35, 0.6): 7e-9, (0.6, 0.35): 1e-9})


@pytest.mark.parametrize("spoil", ["count", "nan", "band", "level"])
def test_control_settling_rejects_a_garbled_probe(spoil):
    visits, times = vco.control_targets(VDD), [2e-9] * 8
    if spoil == "count":
        times = times[:-1]
    elif spoil == "nan":
        times[3] = float("nan")
    elif spoil == "band":
        visits = visits[:4] + [(15, visits[4][1])] + visits[5:]
    else:
        visits = visits[:4] + [visits[3]] + visits[5:]
    with pytest.raises(MeasureError):
        vco.control_settling(visits, times)


@pytest.mark.parametrize("spoil", ["count", "nan", "negative", "no change", "turned off"])
def test_band_settling_rejects_a_garbled_probe(spoil):
    visits, times = vco.band_targets() + [(29, 0.35)], [3e-9, 4e-9]
    if spoil == "count":
        times = times[:-1]
    elif spoil == "nan":
        times[1] = float("nan")
    elif spoil == "negative":
        times[0] = -1e-9
    elif spoil == "no change":
        visits = [visits[0], visits[0], visits[1]]
    else:
        visits = visits[::-1]
    with pytest.raises(MeasureError):
        vco.band_settling(visits, times)


@pytest.mark.parametrize("table", ["missing", "garbled"])
def test_probe_without_a_readable_table_fails(monkeypatch, tmp_path, table):
    def ring(setup, folder, *_):
        if table == "garbled":
            (folder / vco.TABLE).write_text((CASES / "vco_garbled.txt").read_text())

    monkeypatch.setattr(vco, "run", ring)
    with pytest.raises(MeasureError):
        vco.probe_run({"vdd": VDD}, tmp_path, PROBE_TARGETS, PROBE_HOLDS, 25e-12, "test")


# edges and windows

def segments_table(segments, per_cycle=64):
    """A sweep table from (code, vctrl, frequency, seconds) segments, joined by 0.4 ns control ramps."""
    times, outs, levels, codes = [], [], [], []
    now, phase, last = 0.0, 0.0, segments[0][1]
    for code, level, value, seconds in segments:
        time = now + np.arange(0, seconds, 1 / (value * per_cycle))
        ramp = np.clip((time - now) / 0.4e-9, 0, 1)
        times.append(time)
        outs.append(VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase + value * (time - now))))
        levels.append(last + (level - last) * ramp)
        codes.append(np.full(len(time), float(code)))
        phase += value * seconds
        now += seconds
        last = level
    return {"time": np.concatenate(times), "v(out)": np.concatenate(outs), "v(vctrl)": np.concatenate(levels), "code": np.concatenate(codes)}


def windows_of(segments, settle=1e-9):
    windows, now = [], 0.0
    for code, level, _, seconds in segments:
        windows.append(vco.Window(code, level, now, now + seconds, settle))
        now += seconds
    return windows


SEGMENTS = [(0, 0.85, 1.9e9, 6e-9), (0, 0.77, 1.7e9, 6e-9), (1, 0.77, 0.8e9, 6e-9), (vco.CAL + 7, 0.35, 0.6e9, 8e-9)]


def test_sweep_recovers_frequencies():
    points = vco.sweep(segments_table(SEGMENTS), windows_of(SEGMENTS), VDD)
    assert [code for code, *_ in points] == [0, 0, 1, vco.CAL + 7]
    for (_, level, value, _), (_, found_level, found_value, steps) in zip(SEGMENTS, points):
        assert found_level == pytest.approx(level, abs=1e-3)
        assert found_value == pytest.approx(value, rel=1e-3)
        assert steps == pytest.approx(64, rel=0.05)


@pytest.mark.parametrize("spoil", ["short", "code", "half code", "vctrl", "column", "early end"])
def test_sweep_rejects_bad_windows(spoil):
    segments = list(SEGMENTS)
    table = segments_table(segments)
    windows = windows_of(segments)
    if spoil == "short":
        windows[2] = windows[2]._replace(settle=windows[2].stop - windows[2].start - 1.2e-9)
    elif spoil == "code":
        windows[1] = windows[1]._replace(code=3)
    elif spoil == "half code":
        table["code"] = table["code"] + 0.5
    elif spoil == "vctrl":
        windows[1] = windows[1]._replace(level=0.6)
    elif spoil == "column":
        del table["v(vctrl)"]
    else:
        keep = table["time"] < 20e-9
        table = {name: value[keep] for name, value in table.items()}
    with pytest.raises(MeasureError):
        vco.sweep(table, windows, VDD)


def chirp(changes, stop, per_cycle=100):
    """A sine whose frequency steps at the given (time, frequency) changes."""
    time = np.arange(0, stop, 1 / (max(value for _, value in changes) * per_cycle))
    rate = np.zeros_like(time)
    for start, value in changes:
        rate[time >= start] = value
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    return time, VDD / 2 - VDD / 2 * np.cos(2 * np.pi * phase)


def test_settled_frequency_and_settling_time():
    time, out = chirp([(0.0, 1.5e9), (5e-9, 1.0e9)], 40e-9)
    value, since, steps = vco.settled(time, out, VDD, 0.0, 40e-9)
    assert value == pytest.approx(1.0e9, rel=1e-3)
    assert since == pytest.approx(5e-9, abs=1.1e-9)
    assert steps == pytest.approx(150, rel=0.05)


def test_settling_time_at_the_band_share():
    time, out = chirp([(0.0, 1.5e9), (5e-9, 1.003e9), (15e-9, 1.0e9)], 60e-9)
    assert vco.settled(time, out, VDD, 0.0, 60e-9)[1] == pytest.approx(5e-9, abs=1.1e-9)
    assert vco.settled(time, out, VDD, 0.0, 60e-9, share=vco.BAND_SHARE)[1] == pytest.approx(15e-9, abs=1.1e-9)


def test_settled_rejects_a_ring_still_moving_or_too_slow():
    time, out = chirp([(0.0, 1.5e9), (30e-9, 1.0e9)], 40e-9)
    with pytest.raises(MeasureError):
        vco.settled(time, out, VDD, 0.0, 40e-9)
    time, out = chirp([(0.0, 0.2e9)], 20e-9)
    with pytest.raises(MeasureError):
        vco.settled(time, out, VDD, 0.0, 20e-9)


# band curves

def sweep_points(bands):
    return [(code, level, value, 60.0) for code, row in bands.items() for level, value in row]


def test_curves_need_every_level_once():
    bands, _ = band_curves()
    points = sweep_points(bands)
    found = vco.curves(points, VDD)
    assert np.allclose(found[17], bands[17])
    with pytest.raises(MeasureError):
        vco.curves([point for point in points if not (point[0] == 17 and point[1] == 0.35)], VDD)
    with pytest.raises(MeasureError):
        vco.curves(points + [(17, 0.35, 1e9, 60.0)], VDD)
    with pytest.raises(MeasureError):
        vco.curves(points + [(17, 1.0, 1e9, 60.0)], VDD)
    with pytest.raises(MeasureError):
        vco.curves(points + [(vco.CAL, 0.35, 1e9, 60.0)], VDD)


def test_return_pass_and_cal_read_back():
    points = [(code, VDD / 2, model(code, VDD / 2), 60.0) for code in vco.RETURN_BANDS] + [(vco.CAL + vco.CAL_BAND, 0.35, 1.2e9, 60.0)]
    revisits, calibrated = vco.returned(points, VDD)
    assert revisits[15] == pytest.approx(model(15, VDD / 2))
    assert calibrated == pytest.approx(1.2e9)
    with pytest.raises(MeasureError):
        vco.returned(points[1:], VDD)
    with pytest.raises(MeasureError):
        vco.returned(points[:-1], VDD)
    with pytest.raises(MeasureError):
        vco.returned(points[:1] + [(15, 0.35, 1e9, 60.0)] + points[1:], VDD)
    with pytest.raises(MeasureError):
        vco.returned(points[:-1] + [(vco.CAL, 0.35, 1.2e9, 60.0)], VDD)


@pytest.mark.parametrize("ratio", [1.0, 1.037, 0.96])
def test_cal_error_against_vmid(ratio):
    bands, _ = band_curves()
    assert vco.cal_error_pct(bands, model(vco.CAL_BAND, VDD / 2) * ratio) == pytest.approx((ratio - 1) * 100)
    assert vco.cal_error_pct(bands, model(3, VDD / 2) * ratio, 3) == pytest.approx((ratio - 1) * 100)


@pytest.mark.parametrize("level", [0.35, 0.43])
def test_cal_that_follows_vctrl_fails(level):
    bands, _ = band_curves()
    with pytest.raises(MeasureError):
        vco.cal_error_pct(bands, model(vco.CAL_BAND, level))


# figures

def test_figures_known_answer():
    bands, high = band_curves()
    found = vco.figures(bands, high)
    assert found["fmin_ghz"] == pytest.approx(model(31, 0.35) / 1e9, rel=1e-9)
    assert found["fmax_ghz"] == pytest.approx(model(0, 0.85) / 1e9, rel=1e-9)
    assert found["fhigh_ghz"] == pytest.approx(model(0, VDD) / 1e9, rel=1e-9)
    assert found["kvco_per_v"] == pytest.approx(GAIN, rel=1e-6)
    assert found["kvco_min_per_v"] == pytest.approx(GAIN, rel=1e-6)
    assert found["kvco_max_per_v"] == pytest.approx(GAIN, rel=1e-6)
    assert found["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert found["overlap_pct"] == pytest.approx(expected_overlap(0), rel=1e-6)
    assert found["step_max_pct"] == pytest.approx(UNIT * 100, rel=1e-6)


@pytest.mark.parametrize("slow, fast", [(12, 20), (20, 12)])
def test_range_extremes_in_middle_bands(slow, fast):
    bands, high = band_curves(scale={slow: 0.4, fast: 5.0})
    found = vco.figures(bands, high)
    assert found["fmin_ghz"] == pytest.approx(0.4 * model(slow, 0.35) / 1e9, rel=1e-9)
    assert found["fmax_ghz"] == pytest.approx(5.0 * model(fast, 0.85) / 1e9, rel=1e-9)


@pytest.mark.parametrize("larger, smaller", [(9, 22), (22, 9)])
def test_largest_step_in_a_middle_band(larger, smaller):
    bands, high = band_curves(scale={larger: 1.4, smaller: 1.2})
    middle = {code: bands[code][vco.MIDDLE, 1] for code in range(vco.BANDS)}
    expected = max(step_pct(middle[larger - 1], middle[larger]), step_pct(middle[larger], middle[larger + 1]))
    found = vco.figures(bands, high)["step_max_pct"]
    assert found == pytest.approx(expected, rel=1e-9)
    assert found > 30


@pytest.mark.parametrize("steep, flat", [(5, 27), (27, 5)])
def test_local_gain_least_and_largest(steep, flat):
    bands, high = band_curves(gain={steep: 1.4 * GAIN, flat: 0.6 * GAIN})
    found = vco.figures(bands, high)
    assert found["kvco_max_per_v"] == pytest.approx(1.4 * GAIN, rel=1e-6)
    assert found["kvco_min_per_v"] == pytest.approx(0.6 * GAIN, rel=1e-6)


def test_local_gain_from_curvature_at_the_window_edges():
    curve = 0.3
    bands, high = band_curves({code: curve for code in range(vco.BANDS)})
    found = vco.figures(bands, high)
    edges = 0.25 + 0.17
    assert found["kvco_max_per_v"] == pytest.approx(GAIN + curve * edges, rel=1e-6)
    assert found["kvco_min_per_v"] == pytest.approx(GAIN - curve * edges, rel=1e-6)
    assert found["kvco_spread_pct"] == pytest.approx(2 * curve * vco.SPAN / GAIN * 100, rel=1e-6)
    assert found["kvco_per_v"] == pytest.approx(GAIN, rel=1e-6)


@pytest.mark.parametrize("worse, better", [(3, 25), (25, 3)])
def test_gain_spread_takes_worst_band(worse, better):
    bands, high = band_curves({worse: 0.4, better: 0.1})
    assert vco.figures(bands, high)["kvco_spread_pct"] == pytest.approx(2 * 0.4 * vco.SPAN / GAIN * 100, rel=1e-6)


@pytest.mark.parametrize("worse, milder", [(6, 20), (20, 6)])
def test_overlap_takes_worst_pair(worse, milder):
    bands, high = band_curves(scale={worse: 0.85, milder: 0.9})
    found = vco.figures(bands, high)
    low = bands[worse - 1][0, 1]
    top, bottom = bands[worse][-1, 1], bands[worse][0, 1]
    assert found["overlap_pct"] == pytest.approx((top - low) / (top - bottom) * 100, rel=1e-9)


def test_gap_between_bands_is_negative():
    bands, high = band_curves(scale={code: 0.7 for code in range(16, vco.BANDS)})
    assert vco.figures(bands, high)["overlap_pct"] < 0


def test_falling_gain_fails():
    bands, high = band_curves()
    bands[4][:, 1] = bands[4][::-1, 1]
    with pytest.raises(MeasureError):
        vco.figures(bands, high)


def test_gain_falling_about_vmid_fails():
    bands, high = band_curves()
    bands[9][1:-1, 1] = bands[9][-2:0:-1, 1]
    with pytest.raises(MeasureError):
        vco.figures(bands, high)


@pytest.mark.parametrize("frequency, count", [(1.0e9, 1.25), (0.5e9, 2.5), (0.8e9, 100 / 64), (2.0e9, 1.25), (0.3e9, 2.5)])
def test_search_count_at_the_band_ratio(frequency, count):
    assert vco.search_count_pct(frequency) == pytest.approx(count)


def pull_table(reaches):
    """Bands 2% apart at vmid, reaching 10% down and 12% up, with some reaches set by (band, side)."""
    bands = {}
    for code in range(vco.BANDS):
        middle = 1.0e9 * 0.98**code
        down = reaches.get((code, "down"), 10.0) / 100
        up = reaches.get((code, "up"), 12.0) / 100
        row = [middle * (1 - down), middle * (1 - down / 2), middle, middle * (1 + up / 2), middle * (1 + up)]
        bands[code] = np.column_stack([vco.levels(VDD), row])
    return bands


@pytest.mark.parametrize("down, up, expected", [(4.0, 6.0, 4 - 1 - 100 / 64), (6.0, 4.0, 4 - (1 / 0.98 - 1) * 50 - 100 / 48)])
def test_pull_margin_known_answer(down, up, expected):
    bands = pull_table({(10, "down"): down, (25, "up"): up})
    margins = vco.pull_margins(bands)
    assert margins[(10, "down")] == pytest.approx(down - 1 - 100 / 64)
    assert margins[(25, "up")] == pytest.approx(up - (1 / 0.98 - 1) * 50 - 100 / 48)
    assert vco.figures(bands, 2e9)["pull_margin_pct"] == pytest.approx(expected)


def test_pull_margin_of_the_end_bands_uses_their_one_neighbour():
    margins = vco.pull_margins(pull_table({}))
    assert margins[(0, "up")] == pytest.approx(12 - 1 - 1.25)
    assert margins[(31, "down")] == pytest.approx(10 - (1 / 0.98 - 1) * 50 - 100 / 44)


@pytest.mark.parametrize("cold, hot", [(0.95e9, 1.03e9), (1.03e9, 0.95e9)])
def test_drift_known_answer(cold, hot):
    assert vco.drift_pct(cold, 1.0e9, hot) == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        vco.drift_pct(cold, 0.0, hot)


@pytest.mark.parametrize("temperature, name", [(27.0, "own"), (125.0, "hot"), (-40.0, "cold"), (-39.0, "own")])
def test_drift_runs_each_temperature_once(temperature, name):
    assert vco.own_run(temperature) == name


def drift_table(path, frequency, stop=40e-9, step=5e-12):
    time = np.arange(0, stop, step)
    out = VDD / 2 + 0.5 * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, out, np.full_like(time, -1e-3), np.full_like(time, -50e-6)]),
               header="time v(out) i(vring) i(vbias)", comments="")


@pytest.mark.parametrize("temperature, written", [(125.0, ("cold", "hot")), (27.0, ("cold", "own", "hot"))])
def test_drift_run_reads_the_corner_temperature_from_its_own_run(monkeypatch, tmp_path, temperature, written):
    texts = []
    frequencies = {"cold": 0.97e9, "own": 1.0e9, "hot": 1.02e9}

    def ring(setup, folder, source, name, include, text, minutes=20):
        texts.append(text)
        for run in written:
            drift_table(folder / f"vco_drift_{run}.txt", frequencies[run])

    monkeypatch.setattr(vco, "run", ring)
    (cold, own, hot), (power, bias) = vco.drift_run({"vdd": VDD, "temp": temperature}, tmp_path, 6, 1e-9, 2e-9)
    assert (cold, hot) == (pytest.approx(0.97e9, rel=1e-4), pytest.approx(1.02e9, rel=1e-4))
    assert own == pytest.approx(frequencies[written[1]], rel=1e-4)
    assert (power, bias) == (pytest.approx(1.26, rel=1e-3), pytest.approx(0.06, rel=1e-3))
    assert f".param ownrun={int(len(written) == 3)}" in texts[0].splitlines()


def test_drift_run_without_the_own_run_fails(monkeypatch, tmp_path):
    def ring(setup, folder, *_, **__):
        for run in ("cold", "hot"):
            drift_table(folder / f"vco_drift_{run}.txt", 1e9)

    monkeypatch.setattr(vco, "run", ring)
    with pytest.raises(MeasureError):
        vco.drift_run({"vdd": VDD, "temp": 27.0}, tmp_path, 6, 1e-9, 2e-9)


@pytest.mark.parametrize("first, second", [(1.01, 0.97), (0.97, 1.01)])
def test_history_takes_the_largest_difference(first, second):
    bands, _ = band_curves()
    revisits = {23: bands[23][vco.MIDDLE, 1] * first, 15: bands[15][vco.MIDDLE, 1] * second}
    assert vco.history_pct(bands, revisits) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        vco.history_pct(bands, {})


def test_target_band_nearest_one_gigahertz():
    bands, _ = band_curves()
    middle = [model(code, VDD / 2) for code in range(vco.BANDS)]
    assert vco.target_band(bands) == int(np.argmin(np.abs(np.array(middle) - 1e9)))
    assert vco.target_band(bands, 0.5e9) == int(np.argmin(np.abs(np.array(middle) - 0.5e9)))


def test_power_over_whole_periods():
    time, out = chirp([(0.0, 1.0e9)], 20.3e-9, per_cycle=200)
    current = -2e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1.0e9 * time))
    assert vco.power_mw(time, out, current, VDD) == pytest.approx(2.4, rel=1e-3)
    with pytest.raises(MeasureError):
        vco.power_mw(time[:500], out[:500], current[:500], VDD)


# bias start-up

def start_table(finals=(10e-6, 10e-6, 10e-6), middle=0.6):
    time = np.linspace(0, 20e-6, 2001)
    enable = np.where(time >= 1e-6, VDD, 0.0)
    table = {"time": time, "v(enedge)": enable}
    for name, final in zip(("slow", "fast", "edge"), finals):
        table[f"i(vcp{name})"] = final * np.clip((time - 1e-6) / 2e-6, 0, 1)
        table[f"v(mid{name})"] = np.full_like(time, middle)
    return table


def test_start_figures_known_answer():
    found, finals, mids = vco.start_figures(start_table(), VDD)
    assert found["bias_starts"] == 1
    assert found["ib_cp_ua"] == pytest.approx(10.0)
    assert found["bias_start_us"] == pytest.approx(1.8, abs=0.02)
    assert finals == pytest.approx([10.0] * 3)


@pytest.mark.parametrize("finals, middle", [((10e-6, 0.0, 10e-6), 0.6), ((10e-6, 10e-6, 12e-6), 0.6), ((10e-6, 10e-6, 10e-6), 0.5)])
def test_start_figures_catch_a_stuck_or_unequal_bias(finals, middle):
    assert vco.start_figures(start_table(finals, middle), VDD)[0]["bias_starts"] == 0


def test_start_figures_need_every_column():
    table = start_table()
    del table["v(midfast)"]
    with pytest.raises(MeasureError):
        vco.start_figures(table, VDD)


# inputs

def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "vco_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / vco.TABLE)


def test_missing_kit_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_") and name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "measure.vco"], cwd=Path(__file__).parent.parent, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr


# pushing

def push_table(path, frequency, level, stop=40e-9, step=5e-12):
    time = np.arange(0, stop, step)
    out = level / 2 + 0.4 * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, out]), header="time v(out)", comments="")


def test_pushing_by_hand():
    # 0.95 to 1.05 GHz over 0.12 V at 1.0 GHz is 0.1 / 0.12 V, 83.3 %/V
    assert vco.pushing_pct(0.95e9, 1.05e9, 1.0e9) == pytest.approx(83.333, rel=1e-4)
    assert vco.pushing_pct(0.95e9, 1.05e9, 0.5e9) == pytest.approx(166.667, rel=1e-4)
    assert vco.pushing_pct(0.999e9, 1.011e9, 1.0e9, 1.2, 1.26) == pytest.approx(20.0, rel=1e-4)


def test_pushing_keeps_its_sign():
    assert vco.pushing_pct(1.05e9, 0.95e9, 1.0e9) == pytest.approx(-83.333, rel=1e-4)
    assert vco.pushing_pct(1.0e9, 1.0e9, 1.0e9) == 0.0


@pytest.mark.parametrize("low, high, own, low_v, high_v", [
    (0.0, 1e9, 1e9, 1.14, 1.26), (1e9, -1e9, 1e9, 1.14, 1.26), (1e9, 1e9, float("nan"), 1.14, 1.26), (1e9, 1e9, 1e9, 1.26, 1.14)])
def test_pushing_refuses_bad_runs(low, high, own, low_v, high_v):
    with pytest.raises(MeasureError):
        vco.pushing_pct(low, high, own, low_v, high_v)


def test_push_run_ties_the_band_and_reads_both_levels(monkeypatch, tmp_path):
    texts = []

    def ring(setup, folder, source, name, include, text, minutes=20):
        texts.append(text)
        push_table(folder / "vco_push_low.txt", 0.98e9, vco.SUPPLY_LOW)
        push_table(folder / "vco_push_high.txt", 1.01e9, vco.SUPPLY_HIGH)

    monkeypatch.setattr(vco, "run", ring)
    low, high = vco.push_run({"vdd": VDD}, tmp_path, 5, 1e-9, 2e-9)
    assert (low, high) == (pytest.approx(0.98e9, rel=1e-4), pytest.approx(1.01e9, rel=1e-4))
    lines = texts[0].splitlines()
    assert {"vbit0 bit0 sup 0", "vbit1 bit1 0 0", "vbit2 bit2 sup 0", "vbit3 bit3 0 0", "vbit4 bit4 0 0"} <= set(lines)
    assert any(line.startswith(".param low=1.14 high=1.26 vcontrol=0.6") for line in lines)


def test_push_frequencies_fail_on_a_garbled_or_missing_run(tmp_path):
    push_table(tmp_path / "vco_push_low.txt", 0.98e9, vco.SUPPLY_LOW)
    with pytest.raises(MeasureError):
        vco.push_frequencies(tmp_path)
    (tmp_path / "vco_push_high.txt").write_text((CASES / "vco_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        vco.push_frequencies(tmp_path)
    push_table(tmp_path / "vco_push_high.txt", 1.01e9, vco.SUPPLY_HIGH, stop=2e-9)
    with pytest.raises(MeasureError):
        vco.push_frequencies(tmp_path)
