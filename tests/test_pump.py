import os
from pathlib import Path

import numpy as np
import pytest

from measure import deck, pump, waves

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


def control_wave(amplitude, slope=0.0, cycles=8, phase=0.3, step=10e-12):
    time = np.arange(0, pump.CLOCK_START + cycles * pump.PERIOD + 1e-9, step)
    cycle = (time - pump.CLOCK_START) / pump.PERIOD
    ripple = amplitude * np.cos(2 * np.pi * cycle + phase) + 0.3 * amplitude * np.cos(4 * np.pi * cycle)
    return time, 0.6 + ripple + slope * cycle


# ripple amplitude

def test_fundamental_known():
    time, value = control_wave(1e-3)
    assert pump.fundamental(time, value, pump.CLOCK_START + 3 * pump.PERIOD) == pytest.approx(1e-3, rel=1e-3)
    time, value = control_wave(2e-3)
    assert pump.fundamental(time, value, pump.CLOCK_START + 3 * pump.PERIOD) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_ignores_drift():
    time, value = control_wave(1e-3, slope=50e-6)
    assert pump.fundamental(time, value, pump.CLOCK_START + 3 * pump.PERIOD) == pytest.approx(1e-3, rel=2e-3)


def test_fundamental_outside_run():
    time, value = control_wave(1e-3, cycles=3)
    with pytest.raises(waves.MeasureError):
        pump.fundamental(time, value, pump.CLOCK_START + 3 * pump.PERIOD)


# spur

def test_spur_known():
    # 500 MHz/V and 3.557 mV at 50 MHz give a -35 dBc sideband
    assert pump.spur_dbc(500e6, 3.557e-3) == pytest.approx(-35.0, abs=0.01)
    assert pump.spur_dbc(500e6, 2 * 3.557e-3) == pytest.approx(-35.0 + 6.02, abs=0.01)


def test_spur_needs_gain_and_ripple():
    with pytest.raises(waves.MeasureError):
        pump.spur_dbc(500e6, 0.0)
    with pytest.raises(waves.MeasureError):
        pump.spur_dbc(-500e6, 1e-3)


def test_worst_end_both_orders():
    assert pump.worst_end(-60.0, -70.0) == (-60.0, "low")
    assert pump.worst_end(-70.0, -60.0) == (-60.0, "high")


def test_worst_offset_both_orders():
    assert pump.worst_offset(30e-12, -45e-12) == -45e-12
    assert pump.worst_offset(-45e-12, 30e-12) == -45e-12
    assert pump.worst_offset(52e-12, 41e-12) == 52e-12
    assert pump.worst_offset(41e-12, 52e-12) == 52e-12


# offset search

def test_drift_sign_and_size():
    time, value = control_wave(1e-3, slope=20e-6)
    assert pump.drift(time, value, value, 0.04, 8) == pytest.approx(20e-6, rel=1e-3)
    time, value = control_wave(1e-3, slope=-5e-6)
    assert pump.drift(time, value, value, 0.04, 8) == pytest.approx(-5e-6, rel=1e-3)


def test_drift_ignores_shared_charge():
    # a charge dump on the small capacitor relaxes into the large one without changing the total
    ratio = 0.04
    time, value = control_wave(1e-3, slope=2e-6)
    relax = 3e-3 * np.exp(-(time - pump.CLOCK_START) / 13e-9)
    assert pump.drift(time, value + relax, value - ratio * relax, ratio, 6) == pytest.approx(2e-6, rel=1e-3)
    assert pump.drift(time, value + relax, value + relax, ratio, 6) != pytest.approx(2e-6, rel=0.5)


def test_drift_short_run():
    time, value = control_wave(1e-3, cycles=4)
    with pytest.raises(waves.MeasureError):
        pump.drift(time, value, value, 0.04, 8)


def test_filter_ratio():
    cells = CASES / "pump_filter_cells.spice"
    assert pump.filter_ratio(cells) == pytest.approx(1.6 / 38, rel=1e-9)
    with pytest.raises(waves.MeasureError):
        pump.filter_ratio(CASES / "pump_vco_cells.spice")


def test_si():
    assert pump.si("100u") == pytest.approx(1e-4)
    assert pump.si("18e-6") == pytest.approx(18e-6)
    assert pump.si("2.5meg") == pytest.approx(2.5e6)
    assert pump.si("0.5") == pytest.approx(0.5)
    for text in ("", "u", "1e", "10x", "1.2.3u"):
        with pytest.raises(waves.MeasureError):
            pump.si(text)


def test_charge_slope():
    assert pump.charge_slope(-10e-12, -30e-6, 10e-12, 12e-6) == pytest.approx(2.1e6)
    assert pump.charge_slope(10e-12, 12e-6, -10e-12, -30e-6) == pytest.approx(2.1e6)
    with pytest.raises(waves.MeasureError):
        pump.charge_slope(-10e-12, 12e-6, 10e-12, -30e-6)
    with pytest.raises(waves.MeasureError):
        pump.charge_slope(-10e-12, 5e-6, 10e-12, 5e-6)


def test_input_skew_sign():
    time = np.arange(0, 200e-9, 5e-12)

    def clock(delay):
        return np.where(((time - pump.CLOCK_START - delay) / pump.PERIOD) % 1.0 < 0.5, 1.2, 0.0) * (time >= pump.CLOCK_START + delay)

    table = {"time": time, "v(ref)": clock(0.0), "v(div)": clock(30e-12)}
    assert pump.input_skew(table, 1.2, 6) == pytest.approx(30e-12, abs=1e-12)
    table = {"time": time, "v(ref)": clock(30e-12), "v(div)": clock(0.0)}
    assert pump.input_skew(table, 1.2, 6) == pytest.approx(-30e-12, abs=1e-12)


# oscillator gain

def test_gain_pair_known():
    # 0.8 GHz at 0.35 V rising 500 MHz/V, with a square term that makes the slope 600 MHz/V at 0.85 V
    points = pump.gain_points(0.35, 0.85)
    assert points == pytest.approx([0.33, 0.37, 0.83, 0.87])
    found = [0.8e9 + 500e6 * (v - 0.35) + 100e6 * (v - 0.35) ** 2 for v in points]
    assert pump.gain_pair(points, found) == pytest.approx((500e6, 600e6), rel=1e-9)
    half = pump.gain_points(0.35, 0.85, step=0.02)
    found = [0.8e9 + 500e6 * (v - 0.35) for v in half]
    assert pump.gain_pair(half, found) == pytest.approx((500e6, 500e6), rel=1e-9)


def test_gain_pair_swapped_or_short():
    points = pump.gain_points(0.35, 0.85)
    found = [0.8e9 + 500e6 * (v - 0.35) for v in points]
    with pytest.raises(waves.MeasureError):
        pump.gain_pair(points, found[::-1])
    with pytest.raises(waves.MeasureError):
        pump.gain_pair(points, [found[1], found[0], found[2], found[3]])
    with pytest.raises(waves.MeasureError):
        pump.gain_pair(points, found[:3])


# band choice

def test_nearest_band():
    def falling(band):
        return 1.9e9 / (1 + 0.1 * band)

    # band 8 runs at 1.056 GHz and band 9 at 1.0 GHz exactly
    assert waves.nearest_band(falling, pump.TARGET_HZ, pump.BANDS)[0] == 9
    assert waves.nearest_band(falling, 1.03e9, pump.BANDS)[0] == 8
    assert waves.nearest_band(falling, 1.01e9, pump.BANDS)[0] == 9
    assert waves.nearest_band(falling, 2.5e9, pump.BANDS)[0] == 0
    assert waves.nearest_band(falling, 0.1e9, pump.BANDS)[0] == 31


# pump currents

def test_current_figures_known():
    vctrl = np.arange(0.35, 0.8501, 0.01)
    up = 60e-6 - 8e-6 * (vctrl - 0.6)
    dn = -(60e-6 + 4e-6 * (vctrl - 0.6))
    found = pump.current_figures(vctrl, up, dn, 1.2)
    assert found["up_low"] == pytest.approx(62e-6)
    assert found["dn_low"] == pytest.approx(59e-6)
    assert found["up_mid"] == pytest.approx(60e-6)
    assert found["dn_mid"] == pytest.approx(60e-6)
    assert found["up_high"] == pytest.approx(58e-6)
    assert found["dn_high"] == pytest.approx(61e-6)
    assert found["icp"] == pytest.approx(60e-6)
    assert found["mismatch_pct"] == pytest.approx(100 * 3 / 59.5, rel=1e-6)


def test_current_figures_both_orders():
    vctrl = [0.35, 0.6, 0.85]
    found = pump.current_figures(vctrl, [60e-6, 60e-6, 57e-6], [-59e-6, -60e-6, -60e-6], 1.2)
    assert found["icp"] == pytest.approx(60e-6)
    assert found["mismatch_pct"] == pytest.approx(100 * 3 / 58.5, rel=1e-6)
    found = pump.current_figures(vctrl, [57e-6, 60e-6, 60e-6], [-60e-6, -60e-6, -59e-6], 1.2)
    assert found["mismatch_pct"] == pytest.approx(100 * 3 / 58.5, rel=1e-6)


def test_current_figures_wrong_sign():
    with pytest.raises(waves.MeasureError):
        pump.current_figures([0.35, 0.85], [60e-6, 60e-6], [60e-6, 60e-6], 1.2)


def test_current_figures_short_sweep():
    with pytest.raises(waves.MeasureError):
        pump.current_figures([0.35, 0.6, 0.75], [60e-6] * 3, [-60e-6] * 3, 1.2)
    with pytest.raises(waves.MeasureError):
        pump.current_figures([0.45, 0.6, 0.85], [60e-6] * 3, [-60e-6] * 3, 1.2)


def test_current_table_case():
    vctrl, current = pump.current_table(CASES / "pump_sweep_up.txt")
    assert list(vctrl) == pytest.approx([0.35, 0.6, 0.85])
    assert current[0] == pytest.approx(60.4e-6)


def test_current_table_garbled_or_missing(tmp_path):
    with pytest.raises(waves.MeasureError):
        pump.current_table(CASES / "pump_sweep_garbled.txt")
    with pytest.raises(waves.MeasureError):
        pump.current_table(CASES / "pump_sweep_absent.txt")
    alone = tmp_path / "alone.txt"
    alone.write_text("i(vforce)\n6.0e-05\n6.1e-05\n")
    with pytest.raises(waves.MeasureError):
        pump.current_table(alone)


def test_not_run_by_signoff_needs_the_kit(monkeypatch):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")] + ["PDK_ROOT"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(waves.MeasureError):
        pump.main()


# subcircuits

def test_subcircuit_expands_own_instances():
    ports, body = pump.subcircuit((CASES / "pump_vco_cells.spice").read_text(), "vco")
    assert ports[:3] == ["vdd", "vss", "vctrl"] and len(ports) == 12
    assert body == [
        "xinput.xnct pbias vctrl xinput.ns vss sg13_lv_nmos w=16u l=0.26u ng=8",
        "xinput.xrct xinput.ns vss 0 rppd w=0.5u l=32u b=0",
        "xinput.cw1 xinput.ns vss 2f",
        "xring out band0 vss vss sg13_lv_nmos w=1u l=0.13u",
    ]


def test_subcircuit_refuses():
    text = (CASES / "pump_vco_cells.spice").read_text()
    with pytest.raises(waves.MeasureError):
        pump.subcircuit(text, "pump")
    with pytest.raises(waves.MeasureError):
        pump.subcircuit(text.replace("xinput vdd vss vctrl pbias", "xinput vdd vss vctrl"), "vco")
    with pytest.raises(waves.MeasureError):
        pump.subcircuit(text.replace("cw1 ns vss 2f", "xloop a b c vco_input"), "vco")
    with pytest.raises(waves.MeasureError):
        pump.subcircuit(text.replace(".ends vco\n", ""), "vco")


def test_vco_bias_is_whole_in_the_oscillator():
    parent = (ROOT / "spice/vco.spice").read_text()
    _, inner = pump.subcircuit((ROOT / "spice/vco_bias.spice").read_text(), "vco_bias")
    _, oscillator = pump.subcircuit(parent, "vco")
    names = {line.split()[0] for line in inner}
    assert {"xnct", "xpcd", "xtvn", "xpin", "xrf", "xpkd"} <= names
    assert [line.split()[-1] for line in oscillator if line.split()[0].startswith("x")] == ["vco_bias", "ring"]


def test_skew_before_the_run_refused(tmp_path):
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "dir": str(tmp_path)}
    with pytest.raises(waves.MeasureError):
        pump.run_pump(corner, tmp_path, 0.35, -pump.CLOCK_START - 1e-12, 6, "low_0")


# deck order

@pytest.mark.parametrize("name", [pump.GAIN_DECK, pump.SWEEP_DECK, pump.RIPPLE_DECK])
def test_bias_and_pump_come_first(name):
    # mismatch draws follow instance order, so every deck must give bias and pump the same draws
    lines = (ROOT / name).read_text().splitlines()
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    drawn = [words[0] for words in instances if words[-1] != "bench_level" and not any("level=" in word for word in words)]
    assert drawn[:2] == ["xbias", "xpump"]


@pytest.mark.parametrize("name", [pump.GAIN_DECK, pump.SWEEP_DECK, pump.RIPPLE_DECK])
def test_decks_fill(name):
    lines = deck.fill(ROOT / name, "header.spice", "cells.spice", ROOT)
    assert lines[1].endswith("header.spice") and lines[2].endswith("cells.spice")


@pytest.mark.parametrize("name", [pump.SWEEP_DECK, pump.RIPPLE_DECK])
def test_decks_load_with_the_whole_input(name):
    ports, _ = pump.subcircuit((ROOT / "spice/vco_bias.spice").read_text(), "vco_bias")
    loads = [line.split() for line in (ROOT / name).read_text().splitlines() if line.lower().endswith(" vco_bias")]
    assert len(loads) == 1 and len(loads[0]) == len(ports) + 2


def test_mismatch_only_inside_the_window():
    vctrl = np.arange(0.30, 0.9601, 0.01)
    up = np.full_like(vctrl, 60e-6)
    dn = -np.full_like(vctrl, 60e-6)
    up[vctrl < 0.345] = 30e-6
    dn[vctrl > 0.855] = -90e-6
    found = pump.current_figures(vctrl, up, dn, 1.2)
    assert found["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    up[np.argmin(np.abs(vctrl - 0.36))] = 57e-6
    assert pump.current_figures(vctrl, up, dn, 1.2)["mismatch_pct"] == pytest.approx(100 * 3 / 58.5, rel=1e-6)
