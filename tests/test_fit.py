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


def square_wave(period, start=0.0, stop=20e-9, points=20001):
    time = np.linspace(start, stop, points)
    return time, np.where(((time - start) % period) < period / 2, 1.2, 0.0)


def test_level_frequency_known():
    time, clock = square_wave(1.0e-9)
    assert fit.level_frequency(time, clock, 1.2, 0.0, 20e-9) == pytest.approx(1.0e9, rel=1e-3)


def test_level_frequency_unsettled():
    time = np.linspace(0, 20e-9, 20001)
    phase = 1e9 * time + 2e16 * time ** 2
    clock = np.where(phase % 1 < 0.5, 1.2, 0.0)
    with pytest.raises(waves.MeasureError):
        fit.level_frequency(time, clock, 1.2, 5e-9, 20e-9)


def test_level_frequency_too_few_edges():
    time, clock = square_wave(8e-9)
    with pytest.raises(waves.MeasureError):
        fit.level_frequency(time, clock, 1.2, 0.0, 20e-9)


def test_hold_times_follow_the_probe():
    ends = {(0, 0.1): 0.8e-9, (0, 1.1): 0.5e-9, (31, 0.1): 3.2e-9, (31, 1.1): 2.0e-9}
    levels = [0.1, 0.6, 1.1]
    assert fit.period_guess(0, 0.1, levels, ends) == pytest.approx(0.8e-9)
    assert fit.period_guess(31, 1.1, levels, ends) == pytest.approx(2.0e-9)
    assert fit.period_guess(31, 0.6, levels, ends) == pytest.approx(2.6e-9)
    assert fit.period_guess(15.5, 0.1, levels, ends) == pytest.approx(2.0e-9)
    single = {(7, 0.1): 1.2e-9, (7, 1.1): 0.8e-9}
    assert fit.period_guess(7, 0.6, levels, single) == pytest.approx(1.0e-9)


def one_band_stubs(monkeypatch, chosen):
    """Block fits from the first-cut values and an oscillator whose band chosen runs 1.0 GHz at
    0.6 V, 3% slower a band; the oscillator runs are recorded."""
    first_cut = fit.nominal()
    runs = []

    def oscillator_run(corner, folder, schedule, step, cal=False):
        runs.append((list(schedule), step))
        return [1e9 * (1 + 0.5 * (level - 0.6)) * 0.97 ** (band - chosen) for band, level, _, _ in schedule]

    monkeypatch.setattr(fit, "corner_file", lambda corner, folder: None)
    monkeypatch.setattr(fit, "oscillator_run", oscillator_run)
    monkeypatch.setattr(fit, "pump_fit", lambda corner, folder: {key: first_cut[key] for key in ("vdd", "vmid", "window", "pump", "cal_ohm")})
    monkeypatch.setattr(fit, "filter_fit", lambda corner, folder: {key: first_cut[key] for key in ("r_ohm", "c1_f", "c2_f", "c_load_f")})
    monkeypatch.setattr(fit, "pfd_fit", lambda corner, folder: {key: first_cut[key] for key in ("pfd_delay_s", "pfd_reset_s", "late_up_s", "late_dn_s", "late_window_s")})
    monkeypatch.setattr(fit, "divider_fit", lambda corner, folder, band, vctrl, hz: {"divider_delay_s": 0.4e-9})
    return runs


@pytest.mark.parametrize("chosen", [0, 7, 31])
def test_fit_blocks_one_band(monkeypatch, tmp_path, chosen):
    runs = one_band_stubs(monkeypatch, chosen)
    found = fit.fit_blocks({"corner": "typ", "process": "tt", "temp": 27.0, "vdd": 1.2}, tmp_path, bands=[chosen])
    levels = fit.osc_levels(1.2)
    assert sorted(found["oscillator"]) == [chosen]
    assert found["oscillator"][chosen]["hz"] == pytest.approx([1e9 * (1 + 0.5 * (v - 0.6)) for v in levels], rel=1e-12)
    probe, (schedule, step) = runs
    assert [(band, level) for band, level, _, _ in probe[0]] == [(chosen, levels[0]), (chosen, levels[-1])]
    assert [level for _, level, _, _ in schedule] == levels
    # each level holds three periods and a margin, the time step is a 60th of the fastest period
    for band, level, start, stop in schedule[1:]:
        assert 3 * fit.HOLD_MARGIN / (1e9 * (1 + 0.5 * (level - 0.6))) < stop - start < fit.BAND_SETTLE
    # the band's first level and every probe point wait for the bank to settle
    assert schedule[0][3] - schedule[0][2] > fit.START + fit.BAND_SETTLE
    assert all(stop - start == pytest.approx(fit.PROBE_HOLD + fit.BAND_SETTLE) for _, _, start, stop in probe[0][1:])
    assert step == pytest.approx(1 / (1e9 * (1 + 0.5 * (levels[-1] - 0.6))) / fit.STEPS_A_CYCLE)


def test_band_settle_after_each_band_change(monkeypatch, tmp_path):
    runs = one_band_stubs(monkeypatch, 7)
    fit.oscillator_fit({"vdd": 1.2}, tmp_path, bands=[6, 7, 8])
    schedule = runs[1][0]
    waited = [band for index, (band, _, start, stop) in enumerate(schedule)
              if stop - start > fit.BAND_SETTLE and (index == 0 or schedule[index - 1][0] != band)]
    assert waited == [6, 7, 8]
    assert sum(stop - start > fit.BAND_SETTLE for _, _, start, stop in schedule) == 3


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
