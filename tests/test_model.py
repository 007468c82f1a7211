import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import fit, model, waves

CASES = Path(__file__).parent / "cases"
WINDOW = (0.35, 0.85)


def divided(start, slow, length, slow_period=20.5e-9):
    """Divided edges from start: slow periods of slow_period, then 20 ns periods up to length."""
    edges, t = [], start
    for _ in range(slow):
        t += slow_period
        edges.append(t)
    while t < start + length:
        t += model.PERIOD
        edges.append(t)
    return edges


def case(lock, slow=10, length=4e-6, vctrl=0.6, ratio=20, searched=True):
    write = 1e-6
    return {"write": write, "ratio": ratio, "div": divided(write, slow, length), "lock": lock,
            "vctrl": [(write + k * model.PERIOD, vctrl) for k in range(200)],
            "search": [write + model.PERIOD] if searched else [], "end": write + length, "recovered": None}


# relock arithmetic

def test_relock_lock_later_than_frequency():
    found = case([(1.02e-6, 0), (1.46e-6, 1)])
    # ten 20.5 ns periods end 205 ns after the write; lock follows at 460 ns
    assert model.relock_time(found) == pytest.approx(0.46e-6, rel=1e-9)


def test_relock_frequency_later_than_lock():
    found = case([(1.02e-6, 0), (1.1e-6, 1)], slow=30)
    assert model.relock_time(found) == pytest.approx(30 * 20.5e-9, rel=1e-9)


def test_relock_lock_dropped_and_regained():
    found = case([(1.02e-6, 0), (1.3e-6, 1), (1.5e-6, 0), (2.0e-6, 1)])
    assert model.relock_time(found) == pytest.approx(1.0e-6, rel=1e-9)


def test_relock_lock_lost_at_end():
    assert model.relock_time(case([(1.02e-6, 0), (1.3e-6, 1), (4.5e-6, 0)])) is None


def test_relock_never_locked():
    assert model.relock_time(case([(1.02e-6, 0)])) is None


def test_relock_held_too_short():
    assert model.relock_time(case([(1.02e-6, 0), (4.6e-6, 1)])) is None


def test_relock_lock_held_through_the_write():
    # a flag that never dropped counts from the write; the frequency then decides
    found = case([(0.5e-6, 1)])
    assert model.relock_time(found) == pytest.approx(10 * 20.5e-9, rel=1e-9)


def test_relock_frequency_wrong_at_the_end():
    found = case([(1.02e-6, 0), (1.3e-6, 1)])
    found["div"][-1] += 1e-9
    assert model.relock_time(found) is None


def test_relock_figure_when_not_relocked():
    value, relocked = model.relock_figure(case([(1.02e-6, 0)]))
    assert not relocked
    assert value == pytest.approx(4.0)


def test_frequency_limit_is_a_tenth_of_a_percent():
    write = 0.0
    inside = [write + 10e-9] + list(write + 10e-9 + np.cumsum([model.PERIOD * 1.0009] * 50))
    outside = [write + 10e-9] + list(write + 10e-9 + np.cumsum([model.PERIOD * 1.0011] * 49 + [model.PERIOD]))
    assert model.frequency_settled_from(inside, write) == pytest.approx(write)
    assert model.frequency_settled_from(outside, write) == pytest.approx(outside[-2])


# monitor

def test_monitor_exact_and_one_count():
    monitors = [(ratio, 32 * ratio, 256 * ratio, 5.12e-6) for ratio in model.RATIOS]
    assert model.monitor_error_pct(monitors)[0] == pytest.approx(0.0, abs=1e-12)
    monitors[0] = (10, 321, 2560, 5.12e-6)
    error, ratio = model.monitor_error_pct(monitors)
    assert ratio == 10
    assert error == pytest.approx(100 / 320, rel=1e-9)


@pytest.mark.parametrize("place", [0, -1])
def test_monitor_worst_in_either_order(place):
    monitors = [(ratio, 32 * ratio, 256 * ratio, 5.12e-6) for ratio in model.RATIOS]
    big = monitors[place][0]
    monitors[place] = (big, 32 * big - 1, 256 * big, 5.12e-6)
    small = monitors[5][0]
    monitors[5] = (small, 32 * small, 256 * small + 1, 5.12e-6)
    error, ratio = model.monitor_error_pct(monitors)
    assert ratio == big
    assert error == pytest.approx(100 / (32 * big), rel=1e-9)


def test_monitor_true_frequency_from_edges():
    # the ring 0.2% fast reads 0.2% low against its own frequency
    monitors = [(ratio, 32 * ratio, 256 * ratio, 5.12e-6) for ratio in model.RATIOS]
    monitors[3] = (13, 416, round(3328 * 1.002), 5.12e-6)
    error, ratio = model.monitor_error_pct(monitors)
    assert ratio == 13
    assert error == pytest.approx((1 - 3328 / round(3328 * 1.002)) * 100, rel=1e-6)


def test_monitor_missing_ratio():
    with pytest.raises(waves.MeasureError):
        model.monitor_error_pct([(ratio, 32 * ratio, 256 * ratio, 5.12e-6) for ratio in range(10, 20)])


def test_monitor_empty_window():
    monitors = [(ratio, 32 * ratio, 256 * ratio, 5.12e-6) for ratio in model.RATIOS]
    monitors[2] = (12, 384, 0, 0.0)
    with pytest.raises(waves.MeasureError):
        model.monitor_error_pct(monitors)


# dr3 and worst picks

def dr3_cases(positions=2):
    """Locked dr3 cases at ratios 10 and 20, each search followed by lock at 1.46 us."""
    return {f"dr3_{ratio}_{index}": case([(1.02e-6, 0), (1.46e-6, 1)], ratio=ratio)
            for ratio in (10, 20) for index in range(positions)}


def test_dr3_failures():
    found = dr3_cases()
    found["dr3_10_1"] = case([(1.02e-6, 0), (1.46e-6, 1)], vctrl=0.3, ratio=10)
    found["dr3_20_0"] = case([(1.02e-6, 0)])
    found["dr3_20_1"] = case([(1.02e-6, 0), (1.46e-6, 1)], vctrl=0.9)
    found["relock_16_20"] = case([(1.02e-6, 0)])
    failures, tried = model.dr3_failures(found, WINDOW, positions=2)
    assert tried == 4
    assert failures == ["dr3_10_1", "dr3_20_0", "dr3_20_1"]


def test_dr3_without_a_search_fails():
    found = dr3_cases()
    found["dr3_20_1"] = case([(1.02e-6, 0), (1.46e-6, 1)], searched=False)
    assert model.dr3_failures(found, WINDOW, positions=2)[0] == ["dr3_20_1"]


@pytest.mark.parametrize("drop", ["dr3_10_0", "dr3_20_1"])
def test_dr3_short_plan_fails(drop):
    found = dr3_cases()
    del found[drop]
    with pytest.raises(waves.MeasureError):
        model.dr3_failures(found, WINDOW, positions=2)


def test_dr3_other_ratio_fails():
    found = dr3_cases()
    found["dr3_20_1"]["ratio"] = 16
    with pytest.raises(waves.MeasureError):
        model.dr3_failures(found, WINDOW, positions=2)


def test_dr3_none_ran():
    with pytest.raises(waves.MeasureError):
        model.dr3_failures({"relock_16_20": case([])}, WINDOW)


# drift

HELD_RAMP = (0.9e-6, 1, 0, 0.52, 0.61)


def test_drift_figure_relocked():
    value, relocked = model.drift_figure(case([(1.02e-6, 0), (1.46e-6, 1)]), HELD_RAMP, WINDOW)
    assert relocked and value == pytest.approx(0.46)


@pytest.mark.parametrize("ramp", [(0.9e-6, 1, 3, 0.52, 0.61), (0.9e-6, 0, 0, 0.52, 0.61),
                                  (0.9e-6, 1, 0, 0.31, 0.61), (0.9e-6, 1, 0, 0.52, 0.88)])
def test_drift_figure_ramp_out_of_the_pull_range(ramp):
    # lock lost, or vctrl outside the window, during the drift: even a quick relock is not the figure
    value, relocked = model.drift_figure(case([(1.02e-6, 0), (1.46e-6, 1)]), ramp, WINDOW)
    assert not relocked and value == pytest.approx(4.0)


@pytest.mark.parametrize("vctrl", [0.3, 0.9])
def test_drift_figure_relocked_outside_the_window(vctrl):
    value, relocked = model.drift_figure(case([(1.02e-6, 0), (1.46e-6, 1)], vctrl=vctrl), HELD_RAMP, WINDOW)
    assert not relocked and value == pytest.approx(4.0)


def test_drift_figure_not_relocked():
    value, relocked = model.drift_figure(case([(1.02e-6, 0)]), HELD_RAMP, WINDOW)
    assert not relocked and value == pytest.approx(4.0)


@pytest.mark.parametrize("line, expected", [((41e-6, 1, 0, 11), True), ((41e-6, 0, 1, 11), False),
                                            ((41e-6, 1, 1, 11), False), ((41e-6, 0, 0, 0), False)])
def test_recovery(line, expected):
    found = case([(1.02e-6, 0)])
    found["recovered"] = line
    seconds, recovered = model.recovery(found)
    assert seconds == pytest.approx(40e-6)
    assert recovered is expected


def test_recovery_of_a_relocked_case():
    found = case([(1.02e-6, 0), (1.46e-6, 1)])
    found["recovered"] = (5e-6, 1, 0, 0)
    assert model.recovery(found) == (pytest.approx(0.46e-6), True)


def test_recovery_missing():
    with pytest.raises(waves.MeasureError):
        model.recovery(case([(1.02e-6, 0)]))


@pytest.mark.parametrize("values, expected", [([0.5, 1.9, 0.7], (1.9, 1)), ([1.9, 0.5], (1.9, 0)), ([0.5, 1.9], (1.9, 1))])
def test_worst_both_orders(values, expected):
    assert model.worst(values) == expected


def test_worst_empty():
    with pytest.raises(waves.MeasureError):
        model.worst([])


def test_dr3_scales_span_one_step():
    found = fit.nominal()
    target = 20 * model.REFERENCE_HZ
    scales = model.dr3_scales(found, 20, positions=4)
    # the first-cut bands 6 and 7 run at 1.031 and 0.967 GHz at vmid
    fast = fit.frequency(found, 6, found["vmid"])
    slow = fit.frequency(found, 7, found["vmid"])
    assert fast >= target > slow
    placed = [np.log(target / (scale * slow)) / np.log(fast / slow) for scale in scales]
    assert placed == pytest.approx([0.875, 0.625, 0.375, 0.125])


def uneven_fit(ratio_20_above=1.0005e9):
    """Bands with steps of 9% and 3% in turn at vmid; one band lies just above 1.0 GHz."""
    found = fit.nominal()
    middle, levels, hz = found["vmid"], fit.osc_levels(found["vdd"]), 1.75e9
    centres = []
    for band in range(fit.BANDS):
        centres.append(hz)
        hz /= 1.09 if band % 2 == 0 else 1.03
    shift = ratio_20_above / min(centres, key=lambda value: abs(value - ratio_20_above))
    for band, centre in enumerate(centres):
        found["oscillator"][band] = {"vctrl": levels, "hz": [centre * shift * (1 + 0.5 * (v - middle)) for v in levels]}
    return found


@pytest.mark.parametrize("ratio", [10, 20])
def test_dr3_scales_sixteen_points_across_the_bracket(ratio):
    found = uneven_fit()
    target = ratio * model.REFERENCE_HZ
    middle = found["vmid"]
    speeds = {band: fit.frequency(found, band, middle) for band in range(fit.BANDS)}
    fast = min(value for value in speeds.values() if value >= target)
    slow = max(value for value in speeds.values() if value < target)
    scales = model.dr3_scales(found, ratio)
    assert len(scales) == model.DR3_POSITIONS == 16
    for scale in scales:
        # the scaled ring keeps the same two bands on either side of the target
        assert scale * fast >= target > scale * slow
    placed = [np.log(target / (scale * slow)) / np.log(fast / slow) for scale in scales]
    assert placed == pytest.approx([1 - (k + 0.5) / 16 for k in range(16)], abs=1e-9)


def test_dr3_scales_band_at_the_target():
    # band 9 sits 0.05% above 1.0 GHz, so it is the faster of the pair, and the step below it is 3%
    found = uneven_fit()
    scales = model.dr3_scales(found, 20)
    assert fit.frequency(found, 9, found["vmid"]) == pytest.approx(1.0005e9)
    assert max(scales) / min(scales) == pytest.approx(1.03 ** (15 / 16), rel=1e-9)
    assert max(scales) * 1.0005e9 / 1.03 < 1.0e9


# far-edge case

def shaped_fit(slopes):
    """Bands 3% apart at vmid whose Kvco/f is slopes[band] below vmid and twice that above, and a
    pump whose current falls to half at the top of the window."""
    found = fit.nominal()
    middle, levels = found["vmid"], fit.osc_levels(found["vdd"])
    for band in range(fit.BANDS):
        below, above = slopes.get(band, 0.5), 2 * slopes.get(band, 0.5)
        centre = 1.0e9 * 0.97 ** (band - 6)
        found["oscillator"][band] = {"vctrl": levels, "hz": [centre * float(np.exp((below if v < middle else above) * (v - middle)))
                                                            for v in levels]}
    vctrl = found["pump"]["vctrl"]
    found["pump"]["up_a"] = [60e-6 if v < 0.85 else 30e-6 for v in vctrl]
    found["pump"]["dn_a"] = list(found["pump"]["up_a"])
    return found


def test_far_edge_least_gain_band_and_side():
    # band 6 runs at 1.0 GHz at vmid; band 5's slope below vmid is the least of the three
    found = shaped_fit({5: 0.2, 6: 0.5, 7: 0.4})
    edge = model.far_edge(found)
    assert fit.nearest_band(found, 1e9) == 6
    assert edge["band"] == 5 and edge["start"] == pytest.approx(0.85)
    # the lock point lies 1% inside the band's frequency at the low edge, and the scale puts it at 1.0 GHz
    assert fit.frequency(found, 5, edge["vctrl"]) == pytest.approx(1.01 * fit.frequency(found, 5, 0.35), rel=1e-9)
    assert edge["scale"] * fit.frequency(found, 5, edge["vctrl"]) == pytest.approx(1e9, rel=1e-9)
    assert edge["search_scale"] * fit.frequency(found, 5, found["vmid"]) == pytest.approx(1e9, rel=1e-9)
    assert edge["kvco_per_v"] == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("slopes, band", [({5: 0.6, 6: 0.5, 7: 0.35}, 7), ({5: 0.35, 6: 0.5, 7: 0.6}, 5)])
def test_far_edge_picks_the_least_in_either_order(slopes, band):
    assert model.far_edge(shaped_fit(slopes))["band"] == band


def test_far_edge_counts_the_pump_current():
    # above vmid the slope is twice that below, so the low edge has the least gain with an even pump
    found = shaped_fit({})
    vctrl = found["pump"]["vctrl"]
    found["pump"]["up_a"] = [60e-6] * len(vctrl)
    found["pump"]["dn_a"] = list(found["pump"]["up_a"])
    assert model.far_edge(found)["start"] == pytest.approx(0.85)
    # a pump that gives a sixth of its current near the top of the window moves it there
    found["pump"]["up_a"] = [60e-6 if v < 0.75 else 10e-6 for v in vctrl]
    found["pump"]["dn_a"] = list(found["pump"]["up_a"])
    assert model.far_edge(found)["start"] == pytest.approx(0.35)


def test_plan_has_the_far_edge_line():
    found = fit.nominal()
    edge = model.far_edge(found)
    lines = model.plan(found, 1.0145, edge).splitlines()
    assert lines[-1].split()[:2] == ["far_edge", str(edge["band"])]
    assert [float(word) for word in lines[-1].split()[2:]] == pytest.approx([edge["search_scale"], edge["scale"], edge["start"]], rel=1e-6)
    assert sum(line.startswith("dr3 ") for line in lines) == 2 * model.DR3_POSITIONS


def far_case(band=5, start=0.35, relock=1.2e-6, vctrl=0.82):
    found = case([(1e-6 + relock, 1)], slow=5, vctrl=vctrl)
    found["start"] = (band, start)
    return found


def test_far_edge_figure():
    edge = {"band": 5, "start": 0.35}
    value, relocked = model.far_edge_figure(far_case(), edge, WINDOW)
    assert relocked and value == pytest.approx(1.2)


@pytest.mark.parametrize("band, start", [(6, 0.35), (5, 0.85), (5, 0.36)])
def test_far_edge_figure_wrong_start_fails(band, start):
    with pytest.raises(waves.MeasureError):
        model.far_edge_figure(far_case(band=band, start=start), {"band": 5, "start": 0.35}, WINDOW)


def test_far_edge_figure_without_a_start_fails():
    found = far_case()
    found["start"] = None
    with pytest.raises(waves.MeasureError):
        model.far_edge_figure(found, {"band": 5, "start": 0.35}, WINDOW)


@pytest.mark.parametrize("vctrl", [0.86, 0.34])
def test_far_edge_figure_outside_the_window(vctrl):
    value, relocked = model.far_edge_figure(far_case(vctrl=vctrl), {"band": 5, "start": 0.35}, WINDOW)
    assert not relocked and value == pytest.approx(4.0)


# logs

def events_text(tmp_path):
    lines = ["corner nominal", "cold_start 39790.000000 1980", "case relock_16_20", "write 41810.000000 20",
             "lock 41830.000000 0", "start 5 0.350000"]
    lines += [f"div {t * 1e9:.6f}" for t in divided(41810e-9, 10, 4e-6)]
    lines += ["lock 42270.000000 1", "vctrl 41830.000000 0.600000", "search 41850.000000", "end 45810.000000",
              "recovered relock_16_20 45830.000000 1 0 1",
              "monitor 10 320 2560 5120.000000 52", "drifted 50000.000000 1 0 0.512000 0.604000", "done 46000.000000"]
    path = tmp_path / "events.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cases_parse(tmp_path):
    found, monitors, starts, drifted = model.cases(events_text(tmp_path))
    relock = found["relock_16_20"]
    assert relock["ratio"] == 20
    assert relock["write"] == pytest.approx(41.81e-6)
    assert model.relock_time(relock) == pytest.approx(0.46e-6, rel=1e-6)
    assert monitors == [(10, 320, 2560, pytest.approx(5.12e-6))]
    assert starts == [(pytest.approx(39.79e-6), 1980)]
    assert drifted == [(pytest.approx(50e-6), 1, 0, pytest.approx(0.512), pytest.approx(0.604))]
    assert relock["search"] == [pytest.approx(41.85e-6)]
    assert relock["recovered"] == (pytest.approx(45.83e-6), 1, 0, 1)
    assert model.recovery(relock) == (pytest.approx(0.46e-6), True)
    assert relock["start"] == (5, pytest.approx(0.35))


def test_bands_run(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("band 16\ncase relock_16_20\nband 8\nband 12\nband 8\nend 1.0\n")
    assert model.bands_run(path) == {8, 12, 16}
    model.check_bands({8, 12, 16}, range(4, 20))
    with pytest.raises(waves.MeasureError, match="band 3"):
        model.check_bands({3, 8}, range(4, 20))
    with pytest.raises(waves.MeasureError):
        model.check_bands(set(), range(32))
    path.write_text("band x\n")
    with pytest.raises(waves.MeasureError):
        model.bands_run(path)


def test_cases_short_start_line(tmp_path):
    path = events_text(tmp_path)
    path.write_text(path.read_text().replace("start 5 0.350000", "start 5"))
    with pytest.raises(waves.MeasureError):
        model.cases(path)


def test_cases_short_drift_line(tmp_path):
    path = events_text(tmp_path)
    path.write_text(path.read_text().replace("drifted 50000.000000 1 0 0.512000 0.604000", "drifted 50000.000000 1 0"))
    with pytest.raises(waves.MeasureError):
        model.cases(path)


def test_cases_recovery_of_an_unknown_case(tmp_path):
    path = events_text(tmp_path)
    path.write_text(path.read_text().replace("recovered relock_16_20", "recovered drift_0"))
    with pytest.raises(waves.MeasureError):
        model.cases(path)


@pytest.mark.parametrize("name", ["model_events_garbled.txt", "model_events_unended.txt", "missing.txt"])
def test_cases_bad_logs(name):
    with pytest.raises(waves.MeasureError):
        model.cases(CASES / name)


def test_phase_step_table():
    ref, div, time, vctrl = model.phase_step_table(CASES / "model_phase_step.txt")
    assert list(div) == pytest.approx([25e-9, 45.188825e-9])
    assert list(ref) == pytest.approx([26e-9, 46e-9])
    assert len(time) == len(vctrl) == 59


def test_phase_step_table_unfinished(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("\n".join((CASES / "model_phase_step.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(waves.MeasureError):
        model.phase_step_table(path)


def test_header_at(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    corner = {"header": str(header), "temp": 27.0}
    cold = model.header_at(corner, -40, tmp_path)
    assert ".temp -40" in Path(cold["header"]).read_text()
    assert cold["temp"] == -40
    header.write_text(".lib models mos_tt\n.temp 27\n.temp 30\n")
    with pytest.raises(waves.MeasureError):
        model.header_at(corner, -40, tmp_path)


# the model in icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="icarus is not installed")


@needs_icarus
def test_phase_step_corrects_the_step(tmp_path):
    found = fit.nominal()
    band, vctrl = fit.preset(found, 20 * model.REFERENCE_HZ)
    run = model.phase_step(found, tmp_path, 20, band, vctrl, 30e-9, 1e-9, 1e-6)
    skew = run["div"][:10] - run["ref"][:10]
    assert run["div"][0] == pytest.approx(30e-9)
    assert skew[0] == pytest.approx(-1e-9, abs=1e-15)
    # the divided clock leads, so dn pulls vctrl down and the lead shrinks
    assert min(run["vctrl"][run["time"] < 100e-9]) < vctrl - 1e-3
    assert abs(skew[5]) < 0.3e-9
    assert run["time"][-1] <= 1e-6


@needs_icarus
def test_preset_in_lock_stays(tmp_path):
    found = fit.nominal()
    band, vctrl = fit.preset(found, 10 * model.REFERENCE_HZ)
    run = model.phase_step(found, tmp_path, 10, band, vctrl, 0.0, 0.0, 0.5e-6)
    # equal up and dn pulses at zero error leave vctrl and the ring at the table's frequency
    assert np.diff(run["div"]) == pytest.approx(model.PERIOD, abs=1e-15)
    assert run["vctrl"] == pytest.approx(vctrl, abs=1e-9)


@needs_icarus
def test_filter_solution_after_the_first_pulse(tmp_path):
    found = fit.nominal()
    band, vctrl = fit.preset(found, 20 * model.REFERENCE_HZ)
    run = model.phase_step(found, tmp_path, 20, band, vctrl, 30e-9, 1e-9, 60e-9)
    # dn alone runs from the first divided edge to the first reference edge at 60 uA; up and dn then
    # overlap for the reset delay with equal currents, which adds no charge
    begin = run["div"][0] + found["pfd_delay_s"]
    end = run["ref"][0] + found["pfd_delay_s"]
    c1, c2, r, current = found["c1_f"], found["c2_f"] + found["c_load_f"], found["r_ohm"], -60e-6
    tau = r * c1 * c2 / (c1 + c2)
    charge = (c1 + c2) * vctrl + current * (end - begin)
    spread = current * tau / c2 * (1 - np.exp(-(end - begin) / tau))
    pick = (run["time"] > end + 1e-9) & (run["time"] < run["div"][1])
    for moment, value in zip(run["time"][pick], run["vctrl"][pick]):
        expected = (charge + c1 * spread * np.exp(-(moment - end) / tau)) / (c1 + c2)
        assert value == pytest.approx(expected, abs=2e-6)


# supply drop

def drop_log(tmp_path, lock=(), lol=0, late=(), skew=0.0, cal=(), supply=(1.2, 1.14), pushing=0.8, watch=300, name="drop.txt"):
    """A tb_supply_drop log: 20 cycles before a drop at 10 us and watch cycles after it. The divided
    edges trail the reference by skew (s) over the 50 cycles from the drop, late is high at the
    listed cycles after the drop, and lock and cal carry (cycle after the drop, level) changes."""
    start = 10e-6
    lines = ["corner typ", "band 6", "locked 9.000000 1980", f"lock {(start - 20 * model.PERIOD) * 1e9:.6f} 1"]
    for cycle in range(-20, watch):
        moment = start + cycle * model.PERIOD
        lines.append(f"ref {moment * 1e9:.6f} {int(cycle in late)} {0.585 if cycle < 0 else 0.66:.6f}")
        lines.append(f"div {(moment - (skew if 0 <= cycle < 50 else 0.0) + 1e-12) * 1e9:.6f}")
        if cycle == 0:
            lines.append(f"drop {moment * 1e9:.6f} {supply[0]:.6f} {pushing:.6f}")
        if cycle == 5:
            lines.append(f"dropped {(moment + 1e-9) * 1e9:.6f} {supply[1]:.6f}")
        lines += [f"lock {(moment + 1e-9) * 1e9:.6f} {level}" for when, level in lock if when == cycle]
        lines += [f"cal {(moment + 1e-9) * 1e9:.6f} {level}" for when, level in cal if when == cycle]
    end = start + watch * model.PERIOD
    lines += [f"status {end * 1e9:.6f} {int(not lock or lock[-1][1])} {lol}", f"end {end * 1e9:.6f}"]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_figures(tmp_path, **settings):
    return model.supply_drop_figures(model.supply_drop_table(drop_log(tmp_path, **settings)), 0.06, 0.8)


def test_supply_drop_held(tmp_path):
    found = drop_figures(tmp_path, skew=0.6e-9)
    assert found["failures"] == 0 and found["held"] and not found["lol"]
    assert found["phase_s"] == pytest.approx(0.6e-9, abs=2e-12)
    assert found["late"] == 0 and found["late_run"] == 0 and found["lost_s"] is None
    assert found["vctrl_before"] == pytest.approx(0.585) and found["vctrl_after"] == pytest.approx(0.66)


def test_supply_drop_lock_dropped(tmp_path):
    found = drop_figures(tmp_path, lock=[(12, 0), (40, 1)], late=range(8, 34), skew=2.6e-9)
    assert found["failures"] == 1 and not found["held"] and not found["lol"]
    assert found["late"] == 26 and found["late_run"] == 26
    assert found["lost_s"] == pytest.approx(12 * model.PERIOD + 1e-9)
    assert found["phase_s"] == pytest.approx(2.6e-9, abs=2e-12)


def test_supply_drop_note(tmp_path):
    assert "lock held, lol clear" in model.drop_note(drop_figures(tmp_path))
    note = model.drop_note(drop_figures(tmp_path, lock=[(12, 0)], lol=1, cal=[(30, 1)], late=range(8, 300)))
    assert "lock lost 0.24 us after the drop began, lol set" in note and "opened the loop 0.60 us" in note


def test_supply_drop_lol_set(tmp_path):
    assert drop_figures(tmp_path, lol=1)["failures"] == 1


def test_supply_drop_both(tmp_path):
    found = drop_figures(tmp_path, lock=[(12, 0)], lol=1, late=range(8, 300))
    assert found["failures"] == 2 and found["lost_s"] is not None


def test_supply_drop_lock_low_at_the_drop(tmp_path):
    path = drop_log(tmp_path)
    path.write_text(path.read_text().replace(f"lock {(10e-6 - 20 * model.PERIOD) * 1e9:.6f} 1", f"lock {(10e-6 - 20 * model.PERIOD) * 1e9:.6f} 0"))
    found = model.supply_drop_figures(model.supply_drop_table(path), 0.06, 0.8)
    assert not found["held"] and found["failures"] == 1 and found["lost_s"] is None


@pytest.mark.parametrize("runs, most", [([range(3, 5), range(10, 16)], 6), ([range(3, 9), range(10, 12)], 6)])
def test_supply_drop_late_run_either_order(tmp_path, runs, most):
    found = drop_figures(tmp_path, late=[cycle for run in runs for cycle in run])
    assert found["late"] == sum(len(run) for run in runs) and found["late_run"] == most


def test_supply_drop_stops_where_the_loop_opens(tmp_path):
    # late after cal rises belongs to a search, not to the loop's response
    found = drop_figures(tmp_path, lock=[(12, 0)], lol=1, cal=[(30, 1)], late=range(8, 300))
    assert found["late"] == 23
    assert found["settle_s"] is None


def test_supply_drop_settles(tmp_path):
    path = drop_log(tmp_path)
    lines = path.read_text().splitlines()
    # divided periods 0.2% long for the ten after the drop, then exact
    divs = [index for index, line in enumerate(lines) if line.startswith("div ")]
    shift = 0.0
    for cycle, index in enumerate(divs[20:31]):
        lines[index] = f"div {float(lines[index].split()[1]) + shift:.6f}"
        shift += 0.04 if cycle < 10 else 0.0
    for index in divs[31:]:
        lines[index] = f"div {float(lines[index].split()[1]) + shift:.6f}"
    path.write_text("\n".join(lines) + "\n")
    found = model.supply_drop_figures(model.supply_drop_table(path), 0.06, 0.8)
    # the last long period ends on the tenth divided edge after the one at the drop
    assert found["settle_s"] == pytest.approx(10 * model.PERIOD + 0.4e-9 + 1e-12, abs=1e-13)


@pytest.mark.parametrize("settings, match", [({"supply": (1.2, 1.17)}, "fell"), ({"pushing": 0.4}, "pushing"),
                                             ({"watch": 200}, "ends")])
def test_supply_drop_other_run_fails(tmp_path, settings, match):
    with pytest.raises(waves.MeasureError, match=match):
        drop_figures(tmp_path, **settings)


@pytest.mark.parametrize("kind", ["status", "drop", "end", "dropped"])
def test_supply_drop_missing_line(tmp_path, kind):
    path = drop_log(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(kind + " ")) + "\n")
    with pytest.raises(waves.MeasureError):
        model.supply_drop_table(path)


@pytest.mark.parametrize("old, new", [("status", "status 1.0"), ("ref", "ref x"), ("corner", "bogus")])
def test_supply_drop_garbled_line(tmp_path, old, new):
    path = drop_log(tmp_path)
    lines = path.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(old + " "))
    lines[index] = new
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        model.supply_drop_table(path)


def test_supply_drop_no_log(tmp_path):
    with pytest.raises(waves.MeasureError):
        model.supply_drop_table(tmp_path / "missing.txt")


@needs_icarus
def test_supply_drop_planted_pushing_loses_lock(tmp_path):
    # the first-cut loop holds lock up to a pushing near 0.2 per volt; 1.0 per volt must lose it
    params = fit.write_params(fit.nominal(), tmp_path / "params.svh", "first-cut design values")
    program = model.compile_model(tmp_path, params, "tb_supply_drop", [*sorted((model.ROOT / "rtl").glob("*.sv")),
                                  model.ROOT / "tb" / "system.sv", model.ROOT / "model" / "tb_supply_drop.sv"])
    found, _ = model.supply_drop(program, tmp_path / "drop", 1.0)
    assert found["failures"] == 2 and not found["held"] and found["lol"]
    assert found["late_run"] >= model.LOSS_CYCLES and found["phase_s"] > 1e-9
    # the loop stays closed, and the ring 6% slow takes vctrl up by 0.06 / 0.5 V at Kvco/f of 0.5 per volt
    assert found["opened_s"] is None
    assert found["vctrl_after"] - found["vctrl_before"] == pytest.approx(0.12, rel=0.1)
