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


def model(code, level, curve=0.0):
    offset = level - VDD / 2
    return TOP * np.exp(GAIN * offset + curve * offset**2) / (1 + UNIT * code)


def band_curves(curve=None, scale=None):
    curve = curve or {}
    scale = scale or {}
    bands = {}
    for code in range(vco.BANDS):
        row = [(level, model(code, level, curve.get(code, 0.0)) * scale.get(code, 1.0)) for level in vco.levels(VDD)]
        bands[code] = np.array(row)
    return bands, model(0, VDD)


def expected_overlap(code):
    low = model(code, vco.WINDOW_EDGE)
    high_next = model(code + 1, VDD - vco.WINDOW_EDGE)
    span_next = high_next - model(code + 1, vco.WINDOW_EDGE)
    return (high_next - low) / span_next * 100


def segments_table(segments, per_cycle=64):
    """A sweep table from (code, vctrl, frequency, seconds) segments, joined by 0.4 ns ramps."""
    times, outs, levels, codes = [], [], [], []
    now, phase, last = 0.0, 0.0, segments[0][1]
    for code, level, value, seconds in segments:
        step = 1 / (value * per_cycle)
        time = now + np.arange(0, seconds, step)
        ramp = np.clip((time - now) / 0.4e-9, 0, 1)
        times.append(time)
        outs.append(VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase + value * (time - now))))
        levels.append(last + (level - last) * ramp)
        codes.append(np.full(len(time), float(code)))
        phase += value * seconds
        now += seconds
        last = level
    return {
        "time": np.concatenate(times),
        "v(out)": np.concatenate(outs),
        "v(vctrl)": np.concatenate(levels),
        "code": np.concatenate(codes),
    }


def full_segments(cal=1.0):
    segments = []
    for code in range(vco.BANDS):
        order = vco.levels(VDD) if code % 2 == 0 else vco.levels(VDD)[::-1]
        segments += [(code, level, model(code, level), 12e-9) for level in order]
    segments.append((vco.CAL, vco.WINDOW_EDGE, model(0, VDD / 2) * cal, 12e-9))
    return segments


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_levels_cover_window_and_gain_span():
    found = vco.levels(1.14)
    assert found[0] == pytest.approx(0.35)
    assert found[-1] == pytest.approx(0.79)
    assert found[1] == pytest.approx(0.40)
    assert found[2] == pytest.approx(0.57)
    assert found[3] == pytest.approx(0.74)
    assert len(found) == 5


def test_figures_known_answer():
    bands, high = band_curves()
    found = vco.figures(bands, high)
    assert found["fmin_ghz"] == pytest.approx(model(31, 0.35) / 1e9, rel=1e-9)
    assert found["fmax_ghz"] == pytest.approx(model(0, 0.85) / 1e9, rel=1e-9)
    assert found["fhigh_ghz"] == pytest.approx(model(0, VDD) / 1e9, rel=1e-9)
    assert found["kvco_per_v"] == pytest.approx(GAIN, rel=1e-6)
    assert found["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert found["overlap_pct"] == pytest.approx(expected_overlap(0), rel=1e-6)
    assert found["max_step_pct"] == pytest.approx(UNIT * 100, rel=1e-6)


def test_gain_spread_from_curvature():
    curve = 0.3
    bands, high = band_curves({code: curve for code in range(vco.BANDS)})
    found = vco.figures(bands, high)
    assert found["kvco_spread_pct"] == pytest.approx(2 * curve * vco.SPAN / GAIN * 100, rel=1e-6)
    assert found["kvco_per_v"] == pytest.approx(GAIN, rel=1e-6)


@pytest.mark.parametrize("worse, better", [(3, 25), (25, 3)])
def test_gain_spread_takes_worst_band(worse, better):
    bands, high = band_curves({worse: 0.4, better: 0.1})
    found = vco.figures(bands, high)
    assert found["kvco_spread_pct"] == pytest.approx(2 * 0.4 * vco.SPAN / GAIN * 100, rel=1e-6)


@pytest.mark.parametrize("worse, milder", [(6, 20), (20, 6)])
def test_overlap_takes_worst_pair(worse, milder):
    bands, high = band_curves(scale={worse: 0.85, milder: 0.9})
    found = vco.figures(bands, high)
    low = bands[worse - 1][0, 1]
    top, bottom = bands[worse][-1, 1], bands[worse][0, 1]
    assert found["overlap_pct"] == pytest.approx((top - low) / (top - bottom) * 100, rel=1e-9)
    assert found["overlap_pct"] < expected_overlap(0) - 20


def test_gap_between_bands_is_negative():
    bands, high = band_curves(scale={code: 0.7 for code in range(16, vco.BANDS)})
    assert vco.figures(bands, high)["overlap_pct"] < 0


def test_falling_gain_fails():
    bands, high = band_curves()
    bands[4] = bands[4][::-1].copy()
    bands[4][:, 0] = bands[4][::-1, 0]
    with pytest.raises(MeasureError):
        vco.figures(bands, high)


def test_sweep_recovers_frequencies():
    segments = [(0, VDD, 2.2e9, 20e-9), (0, 0.35, 1.6e9, 12e-9), (0, 0.43, 1.7e9, 12e-9), (1, 0.43, 0.8e9, 12e-9)]
    points = vco.sweep(segments_table(segments), VDD)
    assert [code for code, *_ in points] == [0, 0, 0, 1]
    for (code, level, value, seconds), (found_code, found_level, found_value, steps) in zip(segments, points):
        assert found_level == pytest.approx(level, abs=1e-3)
        assert found_value == pytest.approx(value, rel=1e-3)
        assert steps == pytest.approx(64, rel=0.05)


def test_sweep_rejects_short_runs_and_bad_codes():
    table = segments_table([(0, 0.35, 0.2e9, 6e-9), (1, 0.43, 1e9, 12e-9)])
    with pytest.raises(MeasureError):
        vco.sweep(table, VDD)
    table = segments_table([(0, 0.35, 1e9, 12e-9)])
    table["code"] = table["code"] + 0.5
    with pytest.raises(MeasureError):
        vco.sweep(table, VDD)
    table = segments_table([(0, 0.35, 1e9, 12e-9)])
    del table["v(vctrl)"]
    with pytest.raises(MeasureError):
        vco.sweep(table, VDD)


def test_curves_need_every_level_band_zero_at_vdd_and_cal():
    points = [(code, level, model(code, level), 60.0) for code in range(vco.BANDS) for level in vco.levels(VDD)]
    with pytest.raises(MeasureError):
        vco.curves(points + [(vco.CAL, 0.35, model(0, VDD / 2), 60.0)], VDD)
    points.append((0, VDD, model(0, VDD), 60.0))
    with pytest.raises(MeasureError):
        vco.curves(points, VDD)
    points.append((vco.CAL, 0.35, model(0, VDD / 2), 60.0))
    bands, high, calibrated = vco.curves(points, VDD)
    assert high == pytest.approx(model(0, VDD))
    assert calibrated == pytest.approx(model(0, VDD / 2))
    with pytest.raises(MeasureError):
        vco.curves([point for point in points if not (point[0] == 17 and point[1] == 0.35)], VDD)


@pytest.mark.parametrize("ratio, good", [(1.0, True), (1.02, True), (0.96, False), (model(0, 0.35) / model(0, VDD / 2), False)])
def test_cal_must_select_vmid(ratio, good):
    bands, _ = band_curves()
    calibrated = model(0, VDD / 2) * ratio
    if good:
        vco.check_cal(bands, calibrated)
    else:
        with pytest.raises(MeasureError):
            vco.check_cal(bands, calibrated)


def test_supply_from_environment_or_log(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vco.supply("vco bench supply 1.14 volt\n") == pytest.approx(1.14)
    with pytest.raises(MeasureError):
        vco.supply("nothing here\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.26")
    assert vco.supply(None) == pytest.approx(1.26)


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "vco_garbled.txt")


def run_main(folder, vdd="1.2"):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd:
        environment["SIGNOFF_VDD"] = vdd
    root = Path(__file__).parent.parent
    return subprocess.run([sys.executable, "-m", "measure.vco"], cwd=root, env=environment, capture_output=True, text=True)


def write_run(folder, cal=1.0, per_cycle=64, high=True):
    write_table(folder / vco.TABLE, segments_table(full_segments(cal), per_cycle))
    if high:
        write_table(folder / vco.HIGH_TABLE, segments_table([(0, VDD, model(0, VDD), 14e-9)], per_cycle))


def test_main_end_to_end(tmp_path):
    write_run(tmp_path)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"fmin_ghz", "fmax_ghz", "overlap_pct", "max_step_pct", "kvco_spread_pct", "kvco_per_v", "fhigh_ghz"}
    assert float(figures["fmax_ghz"]) == pytest.approx(model(0, 0.85) / 1e9, rel=2e-3)
    assert float(figures["fmin_ghz"]) == pytest.approx(model(31, 0.35) / 1e9, rel=2e-3)
    assert float(figures["kvco_per_v"]) == pytest.approx(GAIN, rel=0.02)
    assert float(figures["overlap_pct"]) == pytest.approx(expected_overlap(0), rel=0.02)
    assert float(figures["fhigh_ghz"]) == pytest.approx(model(0, VDD) / 1e9, rel=2e-3)


def test_main_fails_without_tables_or_supply(tmp_path):
    assert run_main(tmp_path).returncode != 0
    write_run(tmp_path, high=False)
    assert run_main(tmp_path).returncode != 0
    write_run(tmp_path)
    assert run_main(tmp_path, vdd=None).returncode != 0


def test_main_fails_when_cal_follows_vctrl(tmp_path):
    write_run(tmp_path, cal=model(0, 0.35) / model(0, VDD / 2))
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "cal" in done.stderr


def test_main_fails_on_coarse_time_steps(tmp_path):
    write_run(tmp_path, per_cycle=30)
    assert run_main(tmp_path).returncode != 0
