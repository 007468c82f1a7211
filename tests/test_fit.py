import math
from pathlib import Path

import numpy as np
import pytest

from measure import fit, waves

ROOT = Path(__file__).parent.parent


def sweep():
    return np.logspace(4, np.log10(2e8), 45)


# filter

def test_filter_values_known():
    r, c1, c2, residual = fit.filter_values(sweep(), fit.filter_admittance(sweep(), 8.4e3, 38e-12, 1.6e-12))
    assert r == pytest.approx(8.4e3, rel=1e-4)
    assert c1 == pytest.approx(38e-12, rel=1e-4)
    assert c2 == pytest.approx(1.6e-12, rel=1e-4)
    assert residual < 1e-4


def test_filter_values_half_resistor():
    r, c1, c2, _ = fit.filter_values(sweep(), fit.filter_admittance(sweep(), 4.2e3, 38e-12, 1.6e-12))
    assert r == pytest.approx(4.2e3, rel=1e-4)
    assert c1 == pytest.approx(38e-12, rel=1e-4)


def test_filter_values_not_a_filter():
    y = fit.filter_admittance(sweep(), 8.4e3, 38e-12, 1.6e-12) + 1 / 20e3
    with pytest.raises(waves.MeasureError):
        fit.filter_values(sweep(), y)


@pytest.mark.parametrize("frequency", [np.logspace(4, 8, 5), np.logspace(8, 4, 20)])
def test_filter_values_garbled_sweep(frequency):
    with pytest.raises(waves.MeasureError):
        fit.filter_values(frequency, fit.filter_admittance(frequency, 8.4e3, 38e-12, 1.6e-12))


def test_node_load():
    f = sweep()
    assert fit.node_load(f, 2j * np.pi * f * 95e-15) == pytest.approx(95e-15, rel=1e-9)
    with pytest.raises(waves.MeasureError):
        fit.node_load(f, -2j * np.pi * f * 95e-15)


# pump

def pump_sweeps(vdd=1.2, up=60e-6, dn=58e-6):
    v = np.linspace(0, vdd, fit.PUMP_POINTS)
    cal_v = np.array([0.55, 0.6, 0.65])
    return v, np.full_like(v, up), v, np.full_like(v, -dn), cal_v, -(cal_v - 0.6) / 8e3


def test_pump_figures_known():
    found = fit.pump_figures(1.2, 0.6, *pump_sweeps())
    assert found["pump"]["up_a"][12] == pytest.approx(60e-6)
    assert found["pump"]["dn_a"][12] == pytest.approx(58e-6)
    assert found["cal_ohm"] == pytest.approx(8e3, rel=1e-9)
    assert found["window"] == (0.35, pytest.approx(0.85))
    assert fit.pump_current(found, 0.6) == pytest.approx(59e-6)


def test_pump_figures_swapped_sign():
    v, up, v2, dn, cal_v, cal = pump_sweeps()
    with pytest.raises(waves.MeasureError):
        fit.pump_figures(1.2, 0.6, v, dn, v2, up, cal_v, cal)


def test_pump_figures_cal_pushing_away():
    v, up, v2, dn, cal_v, cal = pump_sweeps()
    with pytest.raises(waves.MeasureError):
        fit.pump_figures(1.2, 0.6, v, up, v2, dn, cal_v, -cal)


def test_pump_figures_short_sweep():
    v, up, v2, dn, cal_v, cal = pump_sweeps()
    with pytest.raises(waves.MeasureError):
        fit.pump_figures(1.2, 0.6, v[:-1], up[:-1], v2[:-1], dn[:-1], cal_v, cal)


def test_operating_point_garbled(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("supply\n1.2\n")
    with pytest.raises(waves.MeasureError):
        fit.operating_point(path)
    with pytest.raises(waves.MeasureError):
        fit.operating_point(tmp_path / "missing.txt")


# oscillator table and lookups

def linear_fit(per_volt=0.5, vdd=1.2):
    """Every band linear in vctrl with Kvco/f = per_volt at vmid, band b at 1.5 GHz / (1 + b / 8)."""
    found = fit.nominal(vdd)
    levels = fit.osc_levels(vdd)
    for band in range(fit.BANDS):
        middle = 1.5e9 / (1 + band / 8)
        found["oscillator"][band] = {"vctrl": levels, "hz": [middle * (1 + per_volt * (v - vdd / 2)) for v in levels]}
    return found


def test_frequency_and_kvco():
    found = linear_fit()
    assert fit.frequency(found, 0, 0.6) == pytest.approx(1.5e9)
    assert fit.frequency(found, 0, 0.7) == pytest.approx(1.5e9 * 1.05)
    assert fit.kvco_per_v(found, 0, 0.6) == pytest.approx(0.5)
    assert fit.kvco_per_v(found, 0, 0.7) == pytest.approx(0.5 / 1.05)
    assert fit.frequency(found, 8, 1.15) == pytest.approx(0.75e9 * (1 + 0.5 * 0.55))


def test_preset():
    found = linear_fit()
    band, vctrl = fit.preset(found, 1.0e9)
    assert band == 4
    assert fit.frequency(found, band, vctrl) == pytest.approx(1.0e9, rel=1e-9)
    assert vctrl == pytest.approx(0.6, abs=1e-9)
    band, vctrl = fit.preset(found, 0.95e9)
    assert band == 5
    assert vctrl == pytest.approx(0.6 + (0.95 / 1.5 * 13 / 8 - 1) / 0.5, rel=1e-9)


def test_preset_outside_window():
    found = linear_fit(per_volt=0.05)
    with pytest.raises(waves.MeasureError):
        fit.preset(found, 1.05e9)


def test_check_missing_and_garbled():
    found = linear_fit()
    del found["r_ohm"]
    with pytest.raises(waves.MeasureError):
        fit.check(found)
    found = linear_fit()
    found["c1_f"] = float("nan")
    with pytest.raises(waves.MeasureError):
        fit.check(found)
    found = linear_fit()
    found["oscillator"][3]["hz"][2] = -1.0
    with pytest.raises(waves.MeasureError):
        fit.check(found)


def test_fill_profiles_separable():
    truth = linear_fit()
    middle = fit.OSC_POINTS // 2
    table = {band: {"vctrl": list(entry["vctrl"]), "hz": list(entry["hz"])} for band, entry in truth["oscillator"].items()}
    for band in table:
        if band not in fit.profile_bands(list(range(fit.BANDS))):
            table[band]["hz"] = [0.0 if i != middle else hz for i, hz in enumerate(table[band]["hz"])]
    filled = fit.fill_profiles(table, middle)
    for band in range(fit.BANDS):
        assert filled[band]["hz"] == pytest.approx(truth["oscillator"][band]["hz"], rel=1e-9)


def test_fill_profiles_interpolates_shape():
    levels = [0.1, 0.6, 1.1]
    table = {0: {"vctrl": levels, "hz": [1.0e9, 2.0e9, 3.0e9]},
             1: {"vctrl": levels, "hz": [0.0, 1.0e9, 0.0]},
             2: {"vctrl": levels, "hz": [0.25e9, 0.5e9, 0.625e9]}}
    filled = fit.fill_profiles(table, 1)
    # band 1 lies halfway in ln f between the others, so its shape is the mean of theirs
    assert filled[1]["hz"][0] == pytest.approx(1.0e9 * math.exp((math.log(0.5) + math.log(0.5)) / 2))
    assert filled[1]["hz"][2] == pytest.approx(1.0e9 * math.exp((math.log(1.5) + math.log(1.25)) / 2))


def square_wave(period, start=0.0, stop=20e-9, points=20001, delay=0.0):
    time = np.linspace(start, stop, points)
    return time, np.where(((time - start - delay) % period) < period / 2, 1.2, 0.0)


def chirp(time, rate):
    """A clock whose frequency rises from 1 GHz by rate (Hz/s)."""
    phase = 1e9 * time + rate * time ** 2 / 2
    return np.where(phase % 1 < 0.5, 1.2, 0.0)


def test_level_frequency_known():
    time, ring = square_wave(1.0e-9)
    _, clock = square_wave(1.0e-9, delay=0.3e-9)
    assert fit.level_frequency(time, ring, clock, 1.2, 0.0, 20e-9) == pytest.approx(1.0e9, rel=1e-3)
    assert fit.level_frequency(time, ring, clock, 1.2, 0.0, 20e-9, judged=True) == pytest.approx(1.0e9, rel=1e-3)


def test_level_frequency_judged_unsettled():
    # 0.1% a nanosecond: the last two periods differ from the two before by about 0.2%
    time = np.linspace(0, 20e-9, 200001)
    ring = chirp(time, 1e15)
    assert fit.level_frequency(time, ring, ring, 1.2, 5e-9, 20e-9) > 1.0e9
    with pytest.raises(waves.MeasureError, match="not settled"):
        fit.level_frequency(time, ring, ring, 1.2, 5e-9, 20e-9, judged=True)


def test_level_frequency_judged_within_tolerance():
    time = np.linspace(0, 20e-9, 200001)
    ring = chirp(time, 2e13)
    assert fit.level_frequency(time, ring, ring, 1.2, 5e-9, 20e-9, judged=True) == pytest.approx(1.0e9, rel=1e-3)


def test_level_frequency_missing_clock_edge():
    time, ring = square_wave(1.0e-9)
    _, clock = square_wave(1.0e-9, delay=0.3e-9)
    clock[(time > 18.1e-9) & (time < 18.9e-9)] = 0.0
    with pytest.raises(waves.MeasureError, match="clk_int"):
        fit.level_frequency(time, ring, clock, 1.2, 0.0, 20e-9)


def test_level_frequency_clock_level_with_ring():
    # buffer edges 5 ps after and before the ring's in turn are one edge a period, not two
    time, ring = square_wave(1.0e-9, delay=0.1e-9)
    clock = np.zeros_like(time)
    for cycle in range(-1, 21):
        rise = cycle * 1.0e-9 + (0.105e-9 if cycle % 2 == 0 else 0.095e-9)
        clock[(time >= rise) & (time < rise + 0.5e-9)] = 1.2
    assert fit.level_frequency(time, ring, clock, 1.2, 0.0, 20e-9) == pytest.approx(1.0e9, rel=1e-3)


def test_level_frequency_clock_glitch():
    time, ring = square_wave(1.0e-9)
    _, clock = square_wave(1.0e-9, delay=0.3e-9)
    for start in (17.35e-9, 18.35e-9, 19.35e-9):
        clock[(time > start) & (time < start + 0.1e-9)] = 0.0
    with pytest.raises(waves.MeasureError, match="2 rising edges"):
        fit.level_frequency(time, ring, clock, 1.2, 0.0, 20e-9)


def test_level_frequency_clock_two_thirds_of_a_period_late():
    # the inverting buffer at a slow band just after a band change: the ring starts at 34.1 ns and
    # clk_int rises half a period and 0.45 ns after each ring edge
    period, begin = 3.05e-9, 34.1e-9
    time, ring = square_wave(period, stop=40e-9, points=400001, delay=begin)
    _, clock = square_wave(period, stop=40e-9, points=400001, delay=begin + period / 2 + 0.45e-9)
    ring[time < begin] = 0.0
    clock[time < begin + period / 2 + 0.45e-9] = 0.0
    assert fit.level_frequency(time, ring, clock, 1.2, 20e-9, 40e-9) == pytest.approx(1 / period, rel=1e-3)


@pytest.mark.parametrize("clock_period", [2.0e-9, 0.5e-9])
def test_clock_count_half_and_double_rate(clock_period):
    # ring periods of 1 ns from 10 to 14 ns; the clock's edges start 0.3 ns after the ring's
    edges = 0.3e-9 + clock_period * np.arange(80)
    assert fit.clock_count(edges, 10e-9, 14e-9, 4) == (2 if clock_period > 1e-9 else 8)


def test_clock_count_known_and_dead():
    edges = 0.3e-9 + 1e-9 * np.arange(40)
    assert fit.clock_count(edges, 10e-9, 14e-9, 4) == 4
    assert fit.clock_count(edges[:5], 10e-9, 14e-9, 4) == 0
    assert fit.clock_count(np.array([]), 10e-9, 14e-9, 4) == 0
    # a missing edge at the start of the span
    assert fit.clock_count(np.delete(edges, 10), 10e-9, 14e-9, 4) != 4


def test_level_frequency_too_few_edges():
    time, ring = square_wave(25e-9)
    with pytest.raises(waves.MeasureError):
        fit.level_frequency(time, ring, ring, 1.2, 0.0, 20e-9)


def test_hold_times_follow_the_probe():
    ends = {(0, 0.1): 0.8e-9, (0, 1.1): 0.5e-9, (31, 0.1): 3.2e-9, (31, 1.1): 2.0e-9}
    levels = [0.1, 0.6, 1.1]
    assert fit.period_guess(0, 0.1, levels, ends) == pytest.approx(0.8e-9)
    assert fit.period_guess(31, 1.1, levels, ends) == pytest.approx(2.0e-9)
    assert fit.period_guess(31, 0.6, levels, ends) == pytest.approx(2.6e-9)
    assert fit.period_guess(15.5, 0.1, levels, ends) == pytest.approx(2.0e-9)
    single = {(7, 0.1): 1.2e-9, (7, 1.1): 0.8e-9}
    assert fit.period_guess(7, 0.6, levels, single) == pytest.approx(1.0e-9)


@pytest.mark.parametrize("previous, band, released", [(0, 1, 0), (1, 2, 1), (3, 4, 3), (7, 8, 7), (15, 16, 15),
                                                      (31, 0, 31), (16, 15, 16), (6, 5, 2), (5, 6, 1)])
def test_release_settle_counts_the_plates_released(previous, band, released):
    expected = next(wait for units, wait in fit.RELEASE_SETTLE if released <= units)
    assert fit.release_settle(previous, band) == expected


def test_release_settle_grows_with_the_plates():
    waits = [fit.release_settle(units, 0) for units in (0, 1, 3, 7, 15, 31)]
    assert waits == sorted(waits)
    assert waits[-1] > 5 * waits[0]
    # rising band codes release a few plates at a time, falling ones their largest plate
    assert fit.release_settle(15, 16) < fit.release_settle(16, 15)


def test_walk_returns_to_vmid():
    middle = fit.OSC_POINTS // 2
    assert fit.walk(False) == [middle]
    order = fit.walk(True)
    assert order[0] == order[-1] == middle
    assert sorted(order[:-1]) == list(range(fit.OSC_POINTS))


def constant_guess(band, level):
    return 1e-9


def test_band_schedule_waits_for_each_change():
    levels = fit.osc_levels(1.2)
    schedule, judged, settled = fit.band_schedule([6, 7, 8], [8], levels, constant_guess)
    assert [band for band, *_ in schedule] == [6, 7] + [8] * (fit.OSC_POINTS + 1)
    assert judged == [0, 1, 2]
    holds = [stop - start for _, _, start, stop in schedule]
    periods = fit.HOLD_MARGIN * 1e-9
    # a start counts every off plate (band 6 leaves 25 units off), 6 to 7 adds a plate, 7 to 8 releases 7 units
    assert holds[0] == pytest.approx(fit.START + fit.release_settle(31, 6) + periods * (2 * fit.JUDGED_PERIODS + 1))
    assert holds[1] == pytest.approx(fit.release_settle(6, 7) + periods * (2 * fit.JUDGED_PERIODS + 1))
    assert holds[2] == pytest.approx(fit.release_settle(7, 8) + periods * (2 * fit.JUDGED_PERIODS + 1))
    assert fit.release_settle(7, 8) > fit.release_settle(6, 7)
    # the walk then waits only for vctrl, most for the jump from the top level to the bottom one,
    # and the return to vmid waits for the filtered gate
    jump = fit.SETTLE + fit.SETTLE_PER_VOLT * (levels[-1] - levels[0])
    assert max(holds[3:-1]) == pytest.approx(jump + periods * (fit.PERIODS + 1))
    assert holds[-1] == pytest.approx(fit.RETURN_SETTLE + periods * (fit.PERIODS + 1))
    assert fit.RETURN_SETTLE > jump
    assert all(b[2] == a[3] for a, b in zip(schedule, schedule[1:]))
    assert schedule[0][2] == 0.0
    # each point is measured only after its wait
    assert settled[0] == pytest.approx(fit.START + fit.release_settle(31, 6))
    assert settled[2] - schedule[2][2] == pytest.approx(fit.release_settle(7, 8))


def test_probe_goes_from_the_fastest_band_to_the_slowest():
    levels = fit.osc_levels(1.2)
    probe = fit.probe_schedule(0, 31, levels)
    assert [(band, level) for band, level, _, _ in probe] == [(0, levels[0]), (0, levels[-1]), (31, levels[-1]), (31, levels[0])]
    assert probe[0][3] == pytest.approx(fit.START + fit.PROBE_BOTTOM_HOLD)
    assert probe[1][3] - probe[1][2] == pytest.approx(fit.PROBE_TOP_HOLD)
    assert probe[-1][3] - probe[-1][2] == pytest.approx(fit.PROBE_BOTTOM_HOLD)
    assert [(band, level) for band, level, _, _ in fit.probe_schedule(9, 9, levels)] == [(9, levels[0]), (9, levels[-1])]


def one_band_stubs(monkeypatch, chosen, slip=None):
    """Block fits from the first-cut values and an oscillator whose band chosen runs 1.0 GHz at
    0.6 V, 3% slower a band; the oscillator runs are recorded. slip moves the first judged vmid of
    a profiled band by that share, as a ring that had not settled."""
    first_cut = fit.nominal()
    runs = []

    def oscillator_run(corner, folder, schedule, step, cal=False, judged=(), settled=None):
        runs.append((list(schedule), step, list(judged), settled))
        found = [1e9 * (1 + 0.5 * (level - 0.6)) * 0.97 ** (band - chosen) for band, level, _, _ in schedule]
        if slip is not None and judged:
            found[judged[-1]] *= 1 + slip
        return found

    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: None)
    monkeypatch.setattr(fit, "oscillator_run", oscillator_run)
    monkeypatch.setattr(fit, "pump_fit", lambda corner, folder: {key: first_cut[key] for key in ("vdd", "vmid", "window", "pump", "cal_ohm")})
    monkeypatch.setattr(fit, "filter_fit", lambda corner, folder: {key: first_cut[key] for key in ("r_ohm", "c1_f", "c2_f", "c_load_f")})
    monkeypatch.setattr(fit, "pfd_fit", lambda corner, folder: {key: first_cut[key] for key in ("pfd_delay_s", "pfd_reset_s", "late_up_s", "late_dn_s", "late_window_s")})
    monkeypatch.setattr(fit, "divider_fit", lambda corner, folder, band, vctrl, ratio, hz: runs.append(("divider", band, vctrl, ratio, hz)) or {"divider_delay_s": 0.4e-9})
    return runs


@pytest.mark.parametrize("chosen", [0, 7, 31])
def test_fit_blocks_one_band(monkeypatch, tmp_path, chosen):
    runs = one_band_stubs(monkeypatch, chosen)
    found = fit.fit_blocks({"corner": "typ", "process": "tt", "temp": 27.0, "vdd": 1.2}, tmp_path, bands=[chosen])
    levels = fit.osc_levels(1.2)
    assert sorted(found["oscillator"]) == [chosen]
    assert found["oscillator"][chosen]["hz"] == pytest.approx([1e9 * (1 + 0.5 * (v - 0.6)) for v in levels], rel=1e-12)
    (probe, _, _, _), (schedule, step, judged, settled), divider = runs
    assert divider == ("divider", chosen, pytest.approx(0.6, abs=1e-9), 10, 1e9)
    assert [(band, level) for band, level, _, _ in probe] == [(chosen, levels[0]), (chosen, levels[-1])]
    assert all(start < begin < stop for (_, _, start, stop), begin in zip(schedule, settled))
    assert [level for _, level, _, _ in schedule] == [levels[index] for index in fit.walk(True)]
    assert judged == [0]
    # each level holds its periods, one more and a margin, the time step is a 60th of the fastest period
    for band, level, start, stop in schedule[1:]:
        assert (fit.PERIODS + 1) * fit.HOLD_MARGIN / (1e9 * (1 + 0.5 * (level - 0.6))) < stop - start < fit.release_settle(31, 0)
    assert step == pytest.approx(1 / (1e9 * (1 + 0.5 * (levels[-1] - 0.6))) / fit.STEPS_A_CYCLE)
    assert set(found["seconds"]) == {"pump", "filter", "pfd", "oscillator", "divider"}


@pytest.mark.parametrize("ratio, band", [(20, 0), (10, 23)])
def test_fit_blocks_divider_at_the_ratio(monkeypatch, tmp_path, ratio, band):
    runs = one_band_stubs(monkeypatch, 0)
    hz = ratio * 50e6
    fit.fit_blocks({"corner": "typ", "process": "tt", "temp": 27.0, "vdd": 1.2}, tmp_path, ratio=ratio, hz=hz)
    # 3% slower a band, so 0.97^23 of 1.0 GHz is the band nearest 0.5 GHz at vmid
    scale = 0.97 ** band
    assert runs[-1] == ("divider", band, pytest.approx(0.6 + 2 * (hz / (1e9 * scale) - 1), abs=1e-6), ratio, hz)


@pytest.mark.parametrize("ratio", [9, 21, 12.0])
def test_fit_blocks_refuses_a_ratio(monkeypatch, tmp_path, ratio):
    runs = one_band_stubs(monkeypatch, 0)
    with pytest.raises(waves.MeasureError):
        fit.fit_blocks({"corner": "typ", "process": "tt", "temp": 27.0, "vdd": 1.2}, tmp_path, ratio=ratio, hz=1e9)
    assert runs == []


def test_fit_groups_in_rising_order(monkeypatch, tmp_path):
    runs = one_band_stubs(monkeypatch, 0)
    found = fit.oscillator_fit({"vdd": 1.2}, tmp_path)
    groups = [[band for band, *_ in schedule] for schedule, _, _, _ in runs[1:]]
    assert len(groups) == fit.BANDS // fit.GROUP
    for group in groups:
        assert group == sorted(group)
    assert sorted(found["oscillator"]) == list(range(fit.BANDS))
    assert found["oscillator_profiled"] == fit.profile_bands(list(range(fit.BANDS)))


def test_measured_bands_follow_the_span():
    guesses = {band: 2.0e9 * 0.95 ** band for band in range(fit.BANDS)}
    full = fit.profile_bands(list(range(fit.BANDS)))
    assert fit.measured_bands(list(range(fit.BANDS)), full, None, guesses.get) == list(range(fit.BANDS))
    chosen = fit.measured_bands(list(range(fit.BANDS)), full, (0.5e9, 1.0e9), guesses.get)
    inside = [band for band, hz in guesses.items() if 0.5e9 / fit.SPAN_MARGIN <= hz <= 1.0e9 * fit.SPAN_MARGIN]
    assert chosen == sorted(set(full) | set(inside))
    # 2.0 GHz x 0.95^b lies within the span and its margin from band 10 on, so 1 to 9 but 4 and 8 are left out
    assert [band for band in range(fit.BANDS) if band not in chosen] == [1, 2, 3, 5, 6, 7, 9]


def test_fill_bands_interpolates_in_log_frequency():
    levels = [0.1, 0.6, 1.1]
    table = {band: {"vctrl": levels, "hz": [0.0, 1e9 * 0.9 ** band, 0.0]} for band in range(5)}
    filled = fit.fill_bands(table, [0, 4], 1)
    assert [filled[band]["hz"][1] for band in range(5)] == pytest.approx([1e9 * 0.9 ** band for band in range(5)], rel=1e-12)
    assert filled[2]["hz"][0] == 0.0
    with pytest.raises(waves.MeasureError):
        fit.fill_bands({band: {"vctrl": levels, "hz": [0.0, 1e9, 0.0]} for band in range(5)}, [0, 3], 1)


def test_fit_leaves_out_bands_outside_the_span(monkeypatch, tmp_path):
    runs = one_band_stubs(monkeypatch, 6)
    span = (0.6e9, 0.9e9)
    found = fit.oscillator_fit({"vdd": 1.2}, tmp_path, span=span)
    levels, middle = fit.osc_levels(1.2), fit.OSC_POINTS // 2
    # the choice follows the probe's guess of each band's vmid frequency
    ends = {(band, level): 1 / hz for (band, level, _, _), hz in zip(runs[0][0], [
        1e9 * (1 + 0.5 * (level - 0.6)) * 0.97 ** (band - 6) for band, level, _, _ in runs[0][0]])}
    expected = fit.measured_bands(list(range(fit.BANDS)), fit.profile_bands(list(range(fit.BANDS))), span,
                                  lambda band: 1 / fit.period_guess(band, levels[middle], levels, ends))
    assert found["oscillator_measured"] == expected
    left = [band for band in range(fit.BANDS) if band not in expected]
    assert left and set(fit.profile_bands(list(range(fit.BANDS)))) <= set(expected)
    measured = {band for schedule, _, _, _ in runs[1:] for band, *_ in schedule}
    assert measured == set(expected)
    # the stub's bands are 3% apart, so the filled bands come out exact
    for band in left:
        assert found["oscillator"][band]["hz"][middle] == pytest.approx(1e9 * 0.97 ** (band - 6), rel=1e-9)
    for schedule, _, _, _ in runs[1:]:
        assert len({band // fit.GROUP for band, *_ in schedule}) == 1


def test_ring_at_vmid_waits_for_the_start(monkeypatch, tmp_path):
    calls = []

    def oscillator_run(corner, folder, schedule, step, cal=False, judged=(), settled=None):
        calls.append((schedule, step, cal, judged, settled))
        return [1.0e9]

    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: None)
    monkeypatch.setattr(fit, "oscillator_run", oscillator_run)
    assert fit.ring_at_vmid({"vdd": 1.2}, tmp_path, 6, 1e-9) == 1.0e9
    (schedule, step, cal, judged, settled), = calls
    # band 6 leaves plates 0, 3 and 4 off, 25 units, so the start waits as long as the largest release
    wait = fit.START + fit.release_settle(31, 6)
    assert fit.release_settle(31, 6) == fit.RELEASE_SETTLE[-1][1]
    assert cal and judged == (0,) and settled == [wait]
    assert schedule == [(6, 0.6, 0.0, pytest.approx(wait + fit.HOLD_MARGIN * (2 * fit.JUDGED_PERIODS + 1) * 1e-9))]
    assert step == pytest.approx(1e-9 / fit.STEPS_A_CYCLE)


@pytest.mark.parametrize("slip", [1e-3, -1e-3])
def test_fit_fails_when_vmid_does_not_come_back(monkeypatch, tmp_path, slip):
    one_band_stubs(monkeypatch, 7, slip=slip)
    with pytest.raises(waves.MeasureError, match="had not settled"):
        fit.oscillator_fit({"vdd": 1.2}, tmp_path, bands=[7])


def test_fit_takes_vmid_from_the_end_of_the_walk(monkeypatch, tmp_path):
    one_band_stubs(monkeypatch, 7, slip=1e-4)
    found = fit.oscillator_fit({"vdd": 1.2}, tmp_path, bands=[7])
    assert found["oscillator"][7]["hz"][fit.OSC_POINTS // 2] == pytest.approx(1e9, rel=1e-12)
    assert found["oscillator_returns"][7] == pytest.approx(1 / (1 + 1e-4) - 1)


# phase detector

def test_late_bracket_both_orders():
    errors = [0.5e-9, -0.8e-9, 1.1e-9, 1.4e-9]
    flags = [False, False, True, True]
    assert fit.late_bracket(errors, flags) == (pytest.approx(0.8e-9), pytest.approx(1.1e-9))
    assert fit.late_bracket(errors[::-1], flags[::-1]) == (pytest.approx(0.8e-9), pytest.approx(1.1e-9))


@pytest.mark.parametrize("flags", [[False, True, False, True], [False] * 4, [True] * 4])
def test_late_bracket_bad(flags):
    with pytest.raises(waves.MeasureError):
        fit.late_bracket([0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9], flags)


def pfd_table(errors, delay=0.4e-9, reset=0.2e-9, window=1.0e-9):
    """Edges of an ideal PFD at 1 ps resolution: up and dn set delay after their input edges and
    clear delay after the reset, which follows the later edge by reset; late after each comparison."""
    step = 1e-12
    stop = 2e-9 + len(errors) * fit.PFD_PERIOD
    time = np.arange(0, stop, step)
    signals = {name: np.zeros_like(time) for name in ("ref", "div", "up", "dn", "late")}
    late = 0.0
    for index, error in enumerate(errors):
        rise = 2e-9 + index * fit.PFD_PERIOD
        edges = {"ref": rise, "div": rise + error}
        clear = max(edges.values()) + reset
        for name, edge in edges.items():
            signals[name][(time >= edge) & (time < edge + fit.PFD_PERIOD / 2)] = 1.2
        signals["up"][(time >= edges["ref"] + delay) & (time < clear + delay)] = 1.2
        signals["dn"][(time >= edges["div"] + delay) & (time < clear + delay)] = 1.2
        signals["late"][time >= clear + delay] = late
        late = 1.2 if abs(error) > window else 0.0
        signals["late"][time >= clear + delay] = late
    table = {"time": time}
    table.update({f"v({name})": value for name, value in signals.items()})
    return table


def test_comparisons_known():
    errors = [0.0, 0.0, 0.3e-9, -1.3e-9]
    found = fit.comparisons(pfd_table(errors), 1.2, len(errors))
    assert len(found) == 3
    assert found[0]["error"] == pytest.approx(0.0, abs=2e-12)
    assert found[0]["up"][1] - found[0]["up"][0] == pytest.approx(0.2e-9, abs=2e-12)
    assert found[0]["up"][0] - found[0]["ref"] == pytest.approx(0.4e-9, abs=2e-12)
    assert found[1]["error"] == pytest.approx(0.3e-9, abs=2e-12)
    assert found[1]["up"][1] - found[1]["up"][0] == pytest.approx(0.5e-9, abs=2e-12)
    assert not found[1]["late"]
    assert found[2]["late"]
    assert found[2]["dn"][1] - found[2]["dn"][0] == pytest.approx(1.5e-9, abs=2e-12)


def test_comparisons_missing_pulse():
    table = pfd_table([0.0, 0.0, 0.3e-9])
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        fit.comparisons(table, 1.2, 3)


# divider

def test_divider_delay_known():
    clock = np.arange(200) * 1e-9 + 0.1e-9
    prescaled = clock[::2] + 0.15e-9
    divided = prescaled[9::10] + 0.25e-9
    assert fit.divider_delay(clock, prescaled, divided, 20) == pytest.approx(0.4e-9, rel=1e-9)


def divided_run(folder, ratio, hz, delay, vdd=1.2):
    """The table of a divider run at ratio with the ring at hz: the prescaler edge 0.15 ns after
    clk_int and the divided edge delay less that after the prescaler's."""
    period = 1 / hz
    time = np.arange(0, 80e-9, period / 50)
    clock = 1e-9 + period * np.arange(int(78e-9 / period))
    p, s = divmod(ratio, 2)
    # a pulse-swallowing count: s periods of 3 and p - s - 1 of 2, then the prescaler edge that ends the count
    prescaled, index = [], 0
    while index < len(clock):
        for width in [3] * s + [2] * (p - s):
            if index < len(clock):
                prescaled.append(clock[index] + 0.15e-9)
            index += width
    prescaled = np.array(prescaled)
    divided = prescaled[p - 1::p] + delay - 0.15e-9

    def square(edges, width):
        level = np.zeros_like(time)
        for edge in edges:
            level[(time >= edge) & (time < edge + width)] = vdd
        return level

    columns = [time, square(clock, period / 2), square(prescaled, period), square(divided, ratio * period / 2)]
    rows = ["time v(clk_int) v(xdiv.q) v(div)"] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    (Path(folder) / "model_divider.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("ratio, hz", [(10, 0.5e9), (15, 0.75e9), (20, 1e9), (10, 1e9)])
def test_divider_fit_at_the_ratio(monkeypatch, tmp_path, ratio, hz):
    asked = []

    def run_deck(name, folder, values=None, minutes=20):
        asked.append(values)
        divided_run(folder, ratio, hz, 0.5e-9)

    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: None)
    monkeypatch.setattr(fit, "run_deck", run_deck)
    found = fit.divider_fit({"vdd": 1.2}, tmp_path, 6, 0.6, ratio, hz)
    # the square waves cross half supply a step after each edge
    step = 1 / (fit.DIVIDER_STEPS_A_CYCLE * hz)
    assert found["divider_delay_s"] == pytest.approx(0.5e-9, abs=step)
    values = "\n".join(asked[0])
    p, s = divmod(ratio, 2)
    assert all(f".param p_level{bit}={1.2 * (p >> bit & 1):g}" in values for bit in range(4))
    assert f".param s_level={1.2 * s:g}" in values
    assert f"let step = {step:.6e}" in values
    assert f"let stop = {fit.DIVIDER_START + 3.3 * ratio / hz:.6e}" in values


def test_divider_fit_at_another_ratio_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: None)
    monkeypatch.setattr(fit, "run_deck", lambda name, folder, values=None, minutes=20: divided_run(folder, 10, 1e9, 0.5e-9))
    with pytest.raises(waves.MeasureError, match="not 20"):
        fit.divider_fit({"vdd": 1.2}, tmp_path, 6, 0.6, 20, 1e9)


def test_divider_fit_garbled_table(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: None)
    monkeypatch.setattr(fit, "run_deck", lambda name, folder, values=None, minutes=20: (Path(folder) / "model_divider.txt").write_text("time v(clk_int)\n0 0\n1e-9 1.2\n"))
    with pytest.raises(waves.MeasureError, match="no column"):
        fit.divider_fit({"vdd": 1.2}, tmp_path, 6, 0.6, 10, 0.5e9)


def test_divider_delay_wrong_count():
    clock = np.arange(200) * 1e-9 + 0.1e-9
    prescaled = clock[::2] + 0.15e-9
    divided = prescaled[9::9] + 0.25e-9
    with pytest.raises(waves.MeasureError):
        fit.divider_delay(clock, prescaled, divided, 20)


# parameter file

def test_write_params(tmp_path):
    path = fit.write_params(fit.nominal(), tmp_path / "params.svh", "test")
    text = path.read_text()
    assert text.splitlines()[0] == "// generated by measure/fit.py: test"
    assert "real r_ohm = 8.400000000e+03;" in text
    assert "real osc_hz [0:31][0:8]" in text


def test_write_params_missing_band(tmp_path):
    found = fit.nominal()
    del found["oscillator"][31]
    with pytest.raises(waves.MeasureError):
        fit.write_params(found, tmp_path / "params.svh", "test")


def test_nominal_file_is_current(tmp_path):
    lines = (ROOT / "model" / "fanclk_nominal.svh").read_text().splitlines()
    assert lines[0].startswith("// generated by measure/fit.py")
    fresh = fit.write_params(fit.nominal(), tmp_path / "nominal.svh", lines[0].split(": ", 1)[1])
    assert fresh.read_text().splitlines() == lines


# supply pushing

def test_pushing_known():
    # 1.0 GHz at 1.2 V and 0.952 GHz at 1.14 V is 4.8% in 60 mV
    assert fit.pushing((1.2, 1.14), (1.0e9, 0.952e9)) == pytest.approx(0.8, rel=1e-9)


def test_pushing_swapped_sign():
    # a ring that speeds up as its supply falls pushes the other way
    assert fit.pushing((1.2, 1.14), (0.952e9, 1.0e9)) == pytest.approx(-0.8 / 0.952, rel=1e-9)
    # the figure is taken against the first supply's frequency, so both in the other order keep the sign
    assert fit.pushing((1.14, 1.2), (0.952e9, 1.0e9)) == pytest.approx(0.8 / 0.952, rel=1e-9)


@pytest.mark.parametrize("supplies, frequencies", [((1.2, 1.2), (1.0e9, 0.952e9)), ((1.2, 1.14), (1.0e9, 0.0)),
                                                   ((1.2, 1.14), (float("nan"), 0.952e9)), ((1.2, float("inf")), (1.0e9, 0.952e9))])
def test_pushing_garbled(supplies, frequencies):
    with pytest.raises(waves.MeasureError):
        fit.pushing(supplies, frequencies)


def supply_table(path, period, stop=80e-9, points=16001):
    # sine waves, whose crossings interpolate to well under the 0.03% that a settled level allows
    time = np.linspace(0.0, stop, points)
    ring = 0.6 + 0.6 * np.sin(2 * np.pi * time / period)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * (time / period - 0.3))
    lines = ["time v(ring) v(clk_int)"] + [f"{t:.9e} {r:g} {c:g}" for t, r, c in zip(time, ring, clock)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_supply_table_frequency(tmp_path):
    supply_table(tmp_path / "model_supply.txt", 1.05e-9)
    assert fit.supply_table_frequency(tmp_path / "model_supply.txt", 1.14, 60e-9, 80e-9) == pytest.approx(1 / 1.05e-9, rel=1e-4)


def test_supply_table_frequency_missing_or_garbled(tmp_path):
    with pytest.raises(waves.MeasureError):
        fit.supply_table_frequency(tmp_path / "model_supply.txt", 1.2, 60e-9, 80e-9)
    (tmp_path / "model_supply.txt").write_text("time v(ring) v(clk_int)\n0 0 0\n1e-9 1.2 x\n2e-9 0 0\n")
    with pytest.raises(waves.MeasureError):
        fit.supply_table_frequency(tmp_path / "model_supply.txt", 1.2, 0.0, 2e-9)
    (tmp_path / "model_supply.txt").write_text("time v(ring)\n0 0\n1e-9 1.2\n2e-9 0\n")
    with pytest.raises(waves.MeasureError, match="clk_int"):
        fit.supply_table_frequency(tmp_path / "model_supply.txt", 1.2, 0.0, 2e-9)


def pushing_stubs(monkeypatch, per_volt=0.8, garble=None):
    """A ring that runs 1.0 GHz at 1.2 V and per_volt of that less a volt lower; each run's values are
    recorded. garble names a supply whose run leaves a broken table."""
    runs = []

    def run_deck(name, folder, values=None, minutes=20):
        assert name == "model_supply"
        supply = float(next(line for line in values if line.startswith(".param supply=")).split("=")[1])
        runs.append((supply, list(values)))
        stop = float(next(line for line in values if line.startswith("let stop")).split("=")[1])
        if garble is not None and abs(supply - garble) < 1e-9:
            (Path(folder) / "model_supply.txt").write_text("time v(ring) v(clk_int)\n0 0 0\n")
            return ""
        supply_table(Path(folder) / "model_supply.txt", 1 / (1e9 * (1 - per_volt * (1.2 - supply))), stop=stop)
        return ""

    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: Path(folder).mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(fit, "run_deck", run_deck)
    return runs


def test_supply_pushing_known(monkeypatch, tmp_path):
    runs = pushing_stubs(monkeypatch)
    found = fit.supply_pushing({"vdd": 1.2}, tmp_path, 6, 0.585, 1e-9)
    assert found["pushing_per_v"] == pytest.approx(0.8, rel=1e-3)
    assert found["supply_v"] == pytest.approx((1.2, 1.14))
    assert found["supply_hz"] == pytest.approx((1.0e9, 0.952e9), rel=1e-4)
    assert sorted(supply for supply, _ in runs) == pytest.approx([1.14, 1.2])
    for _, values in runs:
        # band 6 is 00110 on the corner's vdd, whatever the ring's supply, and vctrl is held
        assert [line for line in values if line.startswith("vband")] == [
            "vband4 band4_src 0 0", "vband3 band3_src 0 0", "vband2 band2_src 0 1.2", "vband1 band1_src 0 1.2", "vband0 band0_src 0 0"]
        assert "vctl vctl_src 0 0.585000" in values
        assert "let step = 1.666667e-11" in values


def test_supply_pushing_small_ring(monkeypatch, tmp_path):
    pushing_stubs(monkeypatch, per_volt=0.2)
    assert fit.supply_pushing({"vdd": 1.2}, tmp_path, 6, 0.585, 1e-9)["pushing_per_v"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("garble", [1.2, 1.14])
def test_supply_pushing_broken_run(monkeypatch, tmp_path, garble):
    pushing_stubs(monkeypatch, garble=garble)
    with pytest.raises(waves.MeasureError):
        fit.supply_pushing({"vdd": 1.2}, tmp_path, 6, 0.585, 1e-9)
