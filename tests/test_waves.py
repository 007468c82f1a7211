import os
import numpy as np
import pytest

from measure import waves


def square(frequency, duty=0.5, stop=100e-9, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.2, 0.0)


def test_frequency_known():
    time, value = square(1.0e9)
    assert waves.frequency(time, value, 0.6) == pytest.approx(1.0e9, rel=1e-4)
    time, value = square(0.5e9)
    assert waves.frequency(time, value, 0.6) == pytest.approx(0.5e9, rel=1e-4)


def test_edges_not_swapped():
    time, value = square(1.0e9, duty=0.3, delay=0.25e-9)
    rise = waves.crossings(time, value, 0.6, "rise")
    fall = waves.crossings(time, value, 0.6, "fall")
    assert (fall[0] - rise[0]) == pytest.approx(0.3e-9, abs=2e-12)


def test_interpolation():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert waves.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_window_too_short():
    time, value = square(1.0e9, stop=2.5e-9)
    with pytest.raises(waves.MeasureError):
        waves.frequency(time, value, 0.6, least=4)


def test_bad_edge():
    with pytest.raises(waves.MeasureError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(out)\n 0 0\n 1e-9 1.2\n 2e-9 0\n")
    table = waves.read_table(good)
    assert list(table) == ["time", "v(out)"]
    assert table["v(out)"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", ["", "time v(out)\n0 0\n", "time v(out)\n0 0\n1 x\n", "time v(out)\n0 0 1\n1 1 1\n", "time v\n0 nan\n1 1\n"])
def test_table_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_table(path)


def test_table_missing(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "absent.txt")


def test_corner_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(waves.MeasureError):
        waves.corner()


HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.temp 125
"""


def test_crossed_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = waves.crossed_header(header, "bcs", tmp_path).read_text()
    assert ".lib /kit/models/cornerRES.lib res_bcs" in text
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in text
    assert "mos_ss" in text and "wcs" not in text


@pytest.mark.parametrize("passives", ["nokit", "WCS", ""])
def test_crossed_header_bad_name(tmp_path, passives):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(waves.MeasureError):
        waves.crossed_header(header, passives, tmp_path)


def test_crossed_header_without_passives(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""))
    with pytest.raises(waves.MeasureError):
        waves.crossed_header(header, "bcs", tmp_path)


def test_corner_with_passives(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in (("corner", "slow"), ("process", "ss"), ("vdd", "1.14"), ("temp", "-40"), ("header", str(header)), ("netlist", "cells.spice"), ("dir", str(tmp_path)), ("passives", "bcs")):
        monkeypatch.setenv("SIGNOFF_" + name.upper(), value)
    found = waves.corner()
    assert found["passives"] == "bcs"
    assert "res_bcs" in open(found["header"]).read()


@pytest.mark.parametrize("target", [1.0e9, 0.7e9, 1.37e9])
def test_nearest_band(target):
    table = 1.6e9 / (1 + np.arange(32) / 20)
    band, seen = waves.nearest_band(lambda code: table[code], target)
    assert band == int(np.argmin(np.abs(table - target)))
    assert len(seen) <= 7


@pytest.mark.parametrize("bands", [32, 31, 5, 2])
def test_nearest_band_ahead_matches_the_bisection(bands):
    rng = np.random.default_rng(7)
    for _ in range(200):
        table = np.sort(rng.uniform(0.3e9, 2.0e9, bands))[::-1]
        target = rng.uniform(0.2e9, 2.1e9)
        asked = []

        def many(wanted):
            asked.append(list(wanted))
            return [table[band] for band in wanted]

        band, seen, rounds = waves.nearest_band_ahead(many, target, bands)
        expected, plain = waves.nearest_band(lambda code: table[code], target, bands)
        assert band == expected
        assert set(plain) <= set(seen) and all(seen[code] == table[code] for code in seen)
        # no band is run twice, and 32 bands take three rounds where the bisection takes five runs,
        # or four where the last pair holds an end band that no halving measured
        assert sum(map(len, asked)) == len(seen) and rounds == len(asked)
        if bands == 32:
            assert rounds <= (4 if band in (0, 1, bands - 2, bands - 1) else 3)


def test_nearest_band_ahead_failure_ahead_counts_only_where_needed():
    table = 1.6e9 / (1 + np.arange(32) / 20)

    def many(wanted):
        # the slow bands give too few edges in a short run, as band 23 does at the slow corner
        return [waves.MeasureError(f"band {band} too slow") if table[band] < 0.8e9 else table[band] for band in wanted]

    # target 1.4 GHz: the halvings stay among the fast bands, though band 23 was run ahead and failed
    band, seen, _ = waves.nearest_band_ahead(many, 1.4e9)
    assert band == waves.nearest_band(lambda code: table[code], 1.4e9)[0]
    assert 23 not in seen
    # target 0.75 GHz: the halvings need a slow band, which fails as the bisection would
    with pytest.raises(waves.MeasureError):
        waves.nearest_band_ahead(many, 0.75e9)


def test_nearest_band_ahead_short_answer_fails():
    with pytest.raises(waves.MeasureError):
        waves.nearest_band_ahead(lambda wanted: [1e9], 1e9)


def test_nearest_band_ends():
    table = 1.6e9 / (1 + np.arange(32) / 20)
    assert waves.nearest_band(lambda code: table[code], 2.0e9)[0] == 0
    assert waves.nearest_band(lambda code: table[code], 0.1e9)[0] == 31


def test_control_for_either_order():
    assert waves.control_for(1.0e9, [(0.6, 0.95e9), (0.7, 1.0e9)]) == pytest.approx(0.7)
    assert waves.control_for(1.0e9, [(0.7, 1.0e9), (0.6, 0.95e9)]) == pytest.approx(0.7)
    assert waves.control_for(0.9e9, [(0.6, 0.95e9), (0.7, 1.0e9)]) == pytest.approx(0.5)


@pytest.mark.parametrize("points", [[(0.6, 1.05e9), (0.7, 1.0e9)], [(0.6, 1.0e9), (0.7, 1.0e9)], [(0.6, 0.9e9), (0.6, 1.0e9)]])
def test_control_for_fails_without_a_rising_slope(points):
    with pytest.raises(waves.MeasureError):
        waves.control_for(1.0e9, points)


def fake_ngspice(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    tool = bin_folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def test_ngspice_relative_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'test -f "$2" && echo "read $2"\n')
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text("* deck\n")
    monkeypatch.chdir(tmp_path)
    text = waves.ngspice("deck.sp", "run")
    assert text.startswith("read ") and text.strip().endswith("run/deck.sp")
    assert (tmp_path / "run" / "deck.log").exists()


@pytest.mark.parametrize("script", ["echo 'Error: no such model'\n", "exit 3\n", "echo 'doAnalyses: TRAN:  Timestep too small'\n"])
def test_ngspice_failure_raises(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    (tmp_path / "deck.sp").write_text("* deck\n")
    with pytest.raises(waves.MeasureError):
        waves.ngspice("deck.sp", tmp_path)
