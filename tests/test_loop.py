import sys
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest

from measure import loop, waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PERIOD = loop.PERIOD
VDD = 1.2


def limits():
    """Binding bounds on the loop bench's figures, from the project's configuration and the locked limits."""
    bounds = {}
    for path in ("signoff/fanclk.toml", "signoff/fanclk.limits.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row["figure"].startswith("loop.") and not row.get("stretch"):
                bounds[row["figure"][5:]] = (row.get("min", -np.inf), row.get("max", np.inf))
    return bounds


def failed(figures):
    return sorted(name for name, (low, high) in limits().items() if name in figures and not low <= figures[name] <= high)


def wave(time, edges, width, high=VDD, ramp=10e-12):
    """A pulse train from PWL corners placed around each edge, so that its crossings fall exactly on the edges."""
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge - ramp / 2, 0.0), (edge + ramp / 2, high), (edge + width - ramp / 2, high), (edge + width + ramp / 2, 0.0)]
    corners = np.array(corners)
    return np.interp(time, corners[:, 0], corners[:, 1])


def synthetic_run(sign=1.0, offset=0.0, cycles=42, current=120e-6, late_window=1.0e-9):
    """A charge-pump loop in the phase domain, written out as the bench's table.

    sign scales the pump (1 normal, 0 dead, -1 swapped); offset is a static skew that the pump does not see.
    """
    resistance, capacitance, ripple, gain, step = 8.4e3, 38e-12, 1.6e-12, 0.65, loop.PHASE_STEP
    first = 10e-9
    reference = first + step + PERIOD * np.arange(cycles + 1)
    divided, control, errors = [first], [0.6], []
    integral = 0.6
    for index in range(cycles + 1):
        error = reference[index] - divided[index] - (offset if index else 0.0)
        errors.append(error)
        charge = -sign * current * error
        integral += charge / capacitance
        average = integral + charge * resistance / PERIOD
        divided.append(divided[-1] + PERIOD / (1 + gain * (average - 0.6)))
        control.append(integral)
    divided = np.array(divided[:-1])
    stop = reference[-1] + PERIOD / 2
    points = [(0.0, control[0])]
    for index, (edge, error) in enumerate(zip(divided, errors)):
        start, end = min(edge, edge + error), max(edge, edge + error)
        kick = control[index] - sign * current * error / ripple
        points += [(start, control[index]), (start + 5e-12, kick), (end - 5e-12, kick), (end, control[index + 1])]
    points = np.array(points)

    corners = np.concatenate([((np.concatenate([reference, divided])[:, None] + np.array([-5e-12, 5e-12])).ravel()), points[:, 0]])
    time = np.union1d(np.linspace(0, stop, 20001), corners[corners < stop])
    vctrl = np.interp(time, points[:, 0], points[:, 1])
    late_points = [(0.0, 0.0)]
    for edge, error in zip(divided, errors):
        end = max(edge, edge + error)
        late_points += [(end, late_points[-1][1]), (end + 10e-12, VDD * (abs(error) > late_window))]
    late_points = np.array(late_points)
    table = {
        "time": time,
        "v(ref)": wave(time, reference, PERIOD / 2),
        "v(xtop.div)": wave(time, divided, PERIOD / 2),
        "v(xtop.vctrl)": vctrl,
        "v(late)": np.interp(time, late_points[:, 0], late_points[:, 1]),
        "i(vsup)": np.full_like(time, -5e-3),
    }
    return table, stop


# lock judgement on whole runs

def test_good_loop_locks():
    table, stop = synthetic_run()
    figures, compared, skews = loop.lock_figures(table, VDD, stop)
    assert failed(figures) == []
    assert figures["step_ps"] == pytest.approx(1000, abs=0.5)
    assert figures["phase_error_ps"] < 20
    assert figures["vctrl_kick_mv"] == pytest.approx(75, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert len(skews) == 43 and compared[0] == pytest.approx(10e-9 + loop.PHASE_STEP, abs=1e-15)


def test_dead_loop_fails():
    table, stop = synthetic_run(sign=0.0)
    figures, _, _ = loop.lock_figures(table, VDD, stop)
    assert figures["freq_error_pct"] < 1e-6
    assert figures["phase_error_ps"] == pytest.approx(1000, abs=0.5)
    assert figures["vctrl_kick_mv"] == pytest.approx(0, abs=1e-9)
    assert failed(figures) == ["phase_error_ps", "vctrl_kick_mv"]


def test_swapped_pump_fails():
    table, stop = synthetic_run(sign=-1.0, cycles=20, current=6e-6)
    figures, _, _ = loop.lock_figures(table, VDD, stop)
    assert figures["vctrl_kick_mv"] < 0
    assert failed(figures) == ["freq_error_pct", "late_count", "phase_error_ps", "vctrl_kick_mv"]


def test_swapped_pump_slips_and_fails():
    table, stop = synthetic_run(sign=-1.0)
    with pytest.raises(waves.MeasureError, match="divided edge"):
        loop.lock_figures(table, VDD, stop)


def test_residual_skew_fails():
    table, stop = synthetic_run(offset=150e-12)
    figures, _, _ = loop.lock_figures(table, VDD, stop)
    assert figures["phase_error_ps"] == pytest.approx(150, abs=15)
    assert failed(figures) == ["phase_error_ps"]


def test_slow_loop_fails_on_settling():
    table, stop = synthetic_run(cycles=80, current=10e-6)
    figures, _, _ = loop.lock_figures(table, VDD, stop)
    assert figures["settle_us"] == pytest.approx(28 * PERIOD * 1e6, abs=0.01)
    # a third of the pump current also kicks vctrl by less than the kick row's 10 mV
    assert failed(figures) == ["settle_us", "vctrl_kick_mv"]
    table, stop = synthetic_run(cycles=80, current=30e-6)
    assert failed(loop.lock_figures(table, VDD, stop)[0]) == []


def test_late_flag_fails():
    table, stop = synthetic_run(late_window=0.0)
    figures, _, _ = loop.lock_figures(table, VDD, stop)
    assert "late_count" in failed(figures)


def test_run_too_short_for_the_hold_fails():
    table, stop = synthetic_run(cycles=17, current=20e-6)
    figures, _, _ = loop.lock_figures(table, VDD, stop)
    assert figures["freq_error_pct"] > loop.LOCK_PCT


# phase-step placement

def pwl_points(source):
    words = source[source.index("pwl(") + 4 : source.rindex(")")].split()
    values = np.array([float(word) for word in words])
    return values[::2], values[1::2]


def test_reference_reaches_the_pfd_one_step_after_the_first_divided_edge():
    first, delay = 2.56e-9, 44.5e-12
    time, level = pwl_points(loop.reference_source(first + loop.PHASE_STEP, delay, 200e-9, VDD))
    assert np.all(np.diff(time) > 0)
    raw = waves.crossings(time, level, VDD / 2, "rise")
    assert raw[0] + delay - first == pytest.approx(1e-9, abs=1e-15)
    assert np.diff(raw) == pytest.approx(np.full(len(raw) - 1, PERIOD), abs=1e-15)
    assert waves.crossings(time, level, VDD / 2, "fall")[0] - raw[0] == pytest.approx(PERIOD / 2, abs=1e-15)


def test_reference_too_early():
    with pytest.raises(waves.MeasureError):
        loop.reference_source(20e-12, 44.5e-12, 100e-9, VDD)


def test_loop_stop_follows_the_model():
    first = 2e-9
    floor = loop.loop_stop(first)
    assert floor == pytest.approx(first + loop.PHASE_STEP + 41.5 * PERIOD)
    assert loop.loop_stop(first, 0.2e-6) == floor
    assert loop.loop_stop(first, 0.6e-6) == pytest.approx(first + loop.PHASE_STEP + 62.5 * PERIOD)
    assert loop.loop_stop(first, 5e-6) == pytest.approx(first + loop.PHASE_STEP + 80.5 * PERIOD)


# per-cycle skew

def test_cycle_skews_known_answer():
    reference = 5e-9 + PERIOD * np.arange(6)
    divided = reference - np.array([1e-9, 0.5e-9, -0.2e-9, 0.0, 3e-12, -3e-12])
    compared, skews = loop.cycle_skews(reference, divided, 4e-9)
    assert skews == pytest.approx([1e-9, 0.5e-9, -0.2e-9, 0.0, 3e-12, -3e-12], abs=1e-18)
    assert compared == pytest.approx(reference)


def test_cycle_skews_leave_out_the_last_half_period():
    reference = 5e-9 + PERIOD * np.arange(6)
    compared, _ = loop.cycle_skews(reference, reference, 4e-9, end=reference[-1] + PERIOD / 4)
    assert len(compared) == 5


def test_cycle_skews_missing_cycle():
    reference = 5e-9 + PERIOD * np.arange(6)
    divided = np.delete(reference - 1e-9, 3)
    with pytest.raises(waves.MeasureError):
        loop.cycle_skews(reference, divided, 4e-9)


def test_cycle_skews_garbled():
    with pytest.raises(waves.MeasureError):
        loop.cycle_skews([], [1e-9], 0.0)


# frequency after settling

def edges_with(lengths, start=0.0):
    return start + np.concatenate([[0.0], np.cumsum(lengths)])


def test_frequency_settles():
    lengths = [PERIOD * 1.01] * 5 + [PERIOD * 1.0004] * 20
    error, settle = loop.frequency_error_pct(edges_with(lengths), 0.0)
    assert error == pytest.approx(0.04, rel=1e-3)
    assert settle == pytest.approx(5 * PERIOD * 1.01, rel=1e-9)


@pytest.mark.parametrize("place", [0, -1])
def test_frequency_worst_after_settling_in_either_order(place):
    lengths = [PERIOD * 1.002] * 3 + [PERIOD] * 20
    lengths[3 + place if place == 0 else place] = PERIOD * 1.0009
    lengths[-2 if place == 0 else 4] = PERIOD * 1.0003
    error, _ = loop.frequency_error_pct(edges_with(lengths), 0.0)
    assert error == pytest.approx(100 * (1 - 1 / 1.0009), rel=1e-6)


def test_frequency_unsettled_at_the_end():
    lengths = [PERIOD] * 30 + [PERIOD * 1.005] + [PERIOD] * 10
    error, _ = loop.frequency_error_pct(edges_with(lengths), 0.0)
    assert error == pytest.approx(0.4975, rel=1e-3)


def test_frequency_too_few_periods():
    with pytest.raises(waves.MeasureError):
        loop.frequency_error_pct(edges_with([PERIOD] * 10), 0.0)


# phase, late, kick, power

@pytest.mark.parametrize("order", [1, -1])
def test_phase_error_worst_of_the_last_cycles(order):
    skews = np.array([1e-9] + [10e-12, -60e-12, 20e-12, 5e-12, -5e-12, 0, 0, 1e-12, 2e-12, 30e-12][::order])
    assert loop.phase_error_ps(skews) == pytest.approx(60)


def test_phase_error_too_few():
    with pytest.raises(waves.MeasureError):
        loop.phase_error_ps(np.zeros(9))


@pytest.mark.parametrize("high", [2, 17])
def test_late_sampled_on_each_reference_edge(high):
    reference = 5e-9 + PERIOD * np.arange(18)
    time = np.linspace(0, reference[-1] + PERIOD, 20001)
    late = wave(time, [reference[high] - 2e-9], 4e-9)
    assert loop.late_count(time, late, reference, VDD) == 1
    assert loop.late_count(time, wave(time, [reference[0] + 2e-9], 4e-9), reference, VDD) == 0


def test_late_too_few():
    reference = PERIOD * np.arange(10)
    with pytest.raises(waves.MeasureError):
        loop.late_count(reference, np.zeros(10), reference, VDD)


@pytest.mark.parametrize("direction", [1, -1])
def test_kick_sign_and_peak(direction):
    time = np.linspace(0, 200e-9, 2001)
    vctrl = 0.6 - direction * (0.03 * np.exp(-((time - 30e-9) / 5e-9) ** 2) - 0.01 * np.exp(-((time - 80e-9) / 5e-9) ** 2))
    assert loop.vctrl_kick_mv(time, vctrl, 10e-9, 150e-9) == pytest.approx(30 * direction, rel=1e-3)
    assert loop.vctrl_kick_mv(time, vctrl, 10e-9, 150e-9, step=-1e-9) == pytest.approx(-30 * direction, rel=1e-3)


def test_kick_window_outside():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(waves.MeasureError):
        loop.vctrl_kick_mv(time, time, 50e-9, 200e-9)


def test_power_sign_and_value():
    time = np.linspace(0, 1e-6, 101)
    delivered = -np.full_like(time, 2e-3)
    assert loop.mean_power(time, delivered, 1.2, 0.5e-6, 1e-6) == pytest.approx(2.4e-3)
    assert loop.mean_power(time, -delivered, 1.2, 0.5e-6, 1e-6) == pytest.approx(-2.4e-3)


def test_power_window_outside():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waves.MeasureError):
        loop.mean_power(time, time, 1.2, 0.5e-6, 2e-6)


# agreement with the model

def test_agreement_known_answer():
    transistors = 1e-9 * np.exp(-np.arange(45) / 6.0)
    model = transistors.copy()
    model[7] += 150e-12
    model[20] -= 60e-12
    assert loop.agreement_pct(model, transistors) == pytest.approx(15.0)


@pytest.mark.parametrize("place", [2, 37])
def test_agreement_either_order(place):
    transistors = np.zeros(40)
    model = np.zeros(40)
    model[place] = 250e-12
    model[39 - place] = -100e-12
    assert loop.agreement_pct(model, transistors) == pytest.approx(25.0)
    assert loop.agreement_pct(transistors, model) == pytest.approx(25.0)


def test_agreement_only_the_first_cycles():
    model = np.zeros(60)
    model[45] = 1e-9
    assert loop.agreement_pct(model, np.zeros(60)) == pytest.approx(0.0)


@pytest.mark.parametrize("lengths", [(39, 40), (40, 39)])
def test_agreement_missing_cycles(lengths):
    with pytest.raises(waves.MeasureError):
        loop.agreement_pct(np.zeros(lengths[0]), np.zeros(lengths[1]))


def stand_in(shift=0.0):
    """Model modules that answer with the synthetic loop's edges, its skews moved by shift."""
    table, stop = synthetic_run()
    reference = waves.crossings(table["time"], table["v(ref)"], VDD / 2)
    divided = waves.crossings(table["time"], table["v(xtop.div)"], VDD / 2) - shift * (np.arange(43) > 0)
    asked = []
    fit = types.SimpleNamespace(fit_blocks=lambda corner, folder, bands, ratio, hz: asked.append((bands, ratio, hz)) or {"bands": bands})
    model = types.SimpleNamespace(phase_step=lambda fitted, folder, ratio, band, vctrl, first, step, stop: asked.append((fitted, ratio, band)) or {
        "ref": reference, "div": divided, "time": table["time"], "vctrl": table["v(xtop.vctrl)"]})
    return fit, model, table, stop, asked


def test_model_stand_in_agrees(monkeypatch, tmp_path):
    fit, model, table, stop, asked = stand_in(shift=100e-12)
    monkeypatch.setitem(sys.modules, "measure.fit", fit)
    monkeypatch.setitem(sys.modules, "measure.model", model)
    response, settle, failure = loop.model_step({}, tmp_path, 7, 0.6, 10e-9)
    assert failure is None and 0 < settle < 0.2e-6
    assert asked == [([7], 20, 1e9), ({"bands": [7]}, 20, 7)]
    figures, compared, skews = loop.lock_figures(table, VDD, stop)
    assert loop.model_agreement(response, compared, skews, tmp_path) == pytest.approx(10.0, abs=0.1)
    written = waves.read_table(tmp_path / "model_skew.txt")
    assert written["time"] == pytest.approx(compared, abs=1e-15)
    assert written["skew"][1:] == pytest.approx(skews[1:] + 100e-12, abs=1e-15)


def test_model_step_at_another_ratio(monkeypatch, tmp_path):
    fit, model, _, _, asked = stand_in()
    monkeypatch.setitem(sys.modules, "measure.fit", fit)
    monkeypatch.setitem(sys.modules, "measure.model", model)
    _, _, failure = loop.model_step({}, tmp_path, 23, 0.6, 10e-9, ratio=10)
    assert failure is None
    assert asked == [([23], 10, 0.5e9), ({"bands": [23]}, 10, 23)]


def test_model_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "measure.model", None)
    response, settle, failure = loop.model_step({}, tmp_path, 7, 0.6, 10e-9)
    assert response is None and settle is None and "did not run" in failure


def test_model_with_a_missing_cycle_fails(monkeypatch, tmp_path):
    fit, model, table, stop, _ = stand_in()
    monkeypatch.setitem(sys.modules, "measure.fit", fit)
    monkeypatch.setitem(sys.modules, "measure.model", model)
    response, _, _ = loop.model_step({}, tmp_path, 7, 0.6, 10e-9)
    reference, divided, time, vctrl = response
    figures, compared, skews = loop.lock_figures(table, VDD, stop)
    with pytest.raises(waves.MeasureError):
        loop.model_agreement((reference, np.delete(divided, 20), time, vctrl), compared, skews, tmp_path)
    with pytest.raises(waves.MeasureError):
        loop.model_agreement((reference[:30], divided[:30], time[time < reference[29] + PERIOD / 2], vctrl[time < reference[29] + PERIOD / 2]), compared, skews, tmp_path)


@pytest.mark.parametrize("result", [{"ref": [1.0], "div": [1.0], "time": [0.0, 1.0]}, ([1.0], [1.0], [0.0, 1.0], [0.6]), None,
                                    {"ref": [1.0], "div": [1.0], "time": [0.0, 1.0], "vctrl": [0.6, np.nan]},
                                    {"ref": [1.0], "div": [1.0], "time": [0.0, 1.0], "vctrl": [0.6]}])
def test_model_response_garbled(result):
    with pytest.raises(waves.MeasureError):
        loop.model_response(result)


def test_model_response():
    reference, divided, time, vctrl = loop.model_response({"ref": [1.0], "div": [0.9], "time": [0.0, 1.0], "vctrl": [0.6, 0.59]})
    assert vctrl.tolist() == [0.6, 0.59] and divided.tolist() == [0.9] and reference.tolist() == [1.0]


# preset

def test_initial_solution_and_preset():
    solution = loop.initial_solution((CASES / "loop_initial_solution.txt").read_text())
    assert solution["xtop.xpfd.xfu.mr"] == pytest.approx(-0.171419)
    assert solution["vsup#branch"] == pytest.approx(-0.000694648)
    state = {"xtop.xpfd.xfu.m1": 1.2, "xtop.up": 0.0, "late": 0.0, "xtop.vctrl": 0.60263}
    loop.check_preset(solution, state)
    with pytest.raises(waves.MeasureError, match="not in the closed loop"):
        loop.check_preset(solution, {**state, "xtop.xpfd.xfu.qq": 0.0})
    with pytest.raises(waves.MeasureError, match="away from their preset"):
        loop.check_preset(solution, {**state, "xtop.up": 1.2})


def test_initial_solution_garbled():
    text = (CASES / "loop_initial_solution.txt").read_text()
    with pytest.raises(waves.MeasureError):
        loop.initial_solution(text.replace("xtop.up                            8.51027e-08", "xtop.up 8.5e-08 extra"))
    with pytest.raises(waves.MeasureError):
        loop.initial_solution("Transient analysis time = 3\n")


def test_top_state_names():
    table = {name: np.array([0.0, value]) for name, value in [("time", 2e-8), ("xpfd.xfu.m1", 1.2), ("xpump.rep", 0.6), ("xfilter.nz", 0.6),
             ("up", 0.0), ("upb", 1.2), ("dn", 0.0), ("dnb", 1.2), ("vctrl", 0.6), ("ib_cp", 0.7), ("late", 0.0), ("ref", 0.0),
             ("ib_vco", 0.6), ("n.xpfd.xfu.xcip.nsg13_lv_pmos#gp", 0.3), ("vsup#branch", 1e-4)]}
    state = loop.top_state(table, *loop.REST_STATE)
    assert sorted(state) == ["late", "xtop.dn", "xtop.dnb", "xtop.ib_cp", "xtop.up", "xtop.upb", "xtop.vctrl", "xtop.xfilter.nz",
                             "xtop.xpfd.xfu.m1", "xtop.xpump.rep"]
    assert state["xtop.xpfd.xfu.m1"] == 1.2
    del table["xpump.rep"]
    with pytest.raises(waves.MeasureError, match="xpump"):
        loop.top_state(table, *loop.REST_STATE)
    with pytest.raises(waves.MeasureError, match="ring"):
        loop.top_state(table, *loop.RING_STATE)


def test_ic_lines():
    lines = loop.ic_lines({"xtop.up": 0.0, "late": 1.2e-7, "xtop.vctrl": 0.6026, "a": 1, "b": 2})
    assert lines == [".ic v(a)=1 v(b)=2 v(late)=1.2e-07 v(xtop.up)=0", ".ic v(xtop.vctrl)=0.6026"]


def test_preset_on_a_known_oscillator():
    def measure(band, vctrl, stop=None):
        return 1.6e9 / (1 + band / 12) * (1 + 0.5 * (vctrl - 0.6) + 0.2 * (vctrl - 0.6) ** 2)

    band, vctrl, frequency = loop.preset(None, 1.2, measure)
    assert band == 7
    assert frequency == pytest.approx(1e9, rel=loop.PRESET_TOLERANCE)
    assert measure(band, vctrl) == frequency


def test_preset_tells_the_band_before_refining():
    calls = []

    def measure(band, vctrl, stop=None):
        calls.append((band, vctrl, stop))
        return 1.6e9 / (1 + band / 12) * (1 + 0.5 * (vctrl - 0.6) + 0.2 * (vctrl - 0.6) ** 2)

    told = []
    band, _, _ = loop.preset(None, 1.2, measure, chosen=lambda band: told.append((band, len(calls))))
    searched = sum(1 for _, _, stop in calls if stop == loop.search_run(20))
    # told once, with the band that the preset returns, after the search runs and before any refinement run
    assert told == [(band, searched)] and searched < len(calls)


def oscillator(band, vctrl, stop=None):
    return 1.6e9 / (1 + band / 12) * (1 + 0.5 * (vctrl - 0.6) + 0.2 * (vctrl - 0.6) ** 2)


@pytest.mark.parametrize("slow_fails", [False, True])
def test_preset_runs_ahead_with_the_same_choice(slow_fails):
    """Runs made ahead that fail (a band too slow for a short run) do not stop the preset where it does
    not use them, and the choice is that of the one-at-a-time preset."""
    rounds = []

    def many(calls):
        rounds.append(calls)
        return [waves.MeasureError("too few edges") if slow_fails and oscillator(band, vctrl) < 0.6e9 else oscillator(band, vctrl, stop)
                for band, vctrl, stop in calls]

    assert loop.preset(None, 1.2, oscillator, measure_many=many) == loop.preset(None, 1.2, oscillator)
    # the band search and the first refinement wait for four rounds, against eight one-at-a-time runs
    assert len(rounds) <= 4 and sum(map(len, rounds)) > len(rounds)


def test_preset_needs_its_middle_run():
    def many(calls):
        return [waves.MeasureError("no edges") if stop == loop.oscillator_run(20) and vctrl == 0.6 else oscillator(band, vctrl, stop)
                for band, vctrl, stop in calls]

    with pytest.raises(waves.MeasureError):
        loop.preset(None, 1.2, oscillator, measure_many=many)


@pytest.mark.parametrize("ratio, band", [(20, 7), (10, 26)])
def test_preset_at_the_ratio(ratio, band):
    calls = []

    def measure(band, vctrl, stop=None):
        calls.append(stop)
        return oscillator(band, vctrl)

    found, vctrl, frequency = loop.preset(None, 1.2, measure, ratio=ratio)
    assert found == band
    assert frequency == pytest.approx(ratio * 50e6, rel=loop.PRESET_TOLERANCE)
    assert oscillator(band, 0.6) == pytest.approx(ratio * 50e6, rel=0.03)
    # 20 periods of the target a search run and 40 a refinement run
    assert set(calls) == {20 / (ratio * 50e6), 40 / (ratio * 50e6)}


def test_run_lengths_follow_the_target():
    assert loop.search_run(20) == pytest.approx(20e-9)
    assert loop.oscillator_run(20) == pytest.approx(40e-9)
    assert loop.search_run(10) == pytest.approx(40e-9)
    assert loop.oscillator_run(10) == pytest.approx(80e-9)
    assert "step=4e-11 stop=8e-08" in loop.oscillator_values(26, 0.6, 10)[0]
    with pytest.raises(waves.MeasureError):
        loop.search_run(22)


def test_preset_outside_the_window():
    with pytest.raises(waves.MeasureError):
        loop.preset(None, 1.2, lambda band, vctrl, stop=None: 1.6e9 / (1 + band / 12) * (1 + 0.01 * (vctrl - 0.6)))


def oscillator_files(folder, band, vctrl, frequency=1e9):
    """The tables and run file that a loop_oscillator run at band and vctrl leaves in folder."""
    time = np.linspace(0, loop.CAL_HOLD + loop.oscillator_run(20), 19001)
    clock = np.where((time * frequency) % 1 < 0.5, VDD, 0.0)
    loop.write_table(folder / "loop_oscillator.txt", ["time", "v(clk_int)"], [time, clock])
    (folder / "loop_oscillator_run.spice").write_text(loop.run_text(loop.oscillator_values(band, vctrl)))
    names = ["time", "xbias.n1", "xvco.r1", "xbuf.o1", "xdiv.q", "xmon.q", "ring", "clk_int", "div", "vmid", "ib_vco", "clk_out", "mon_clk"]
    loop.write_table(folder / "loop_oscillator_state.txt", names, [np.array([0.0, 1e-9])] + [np.array([0.1, 0.2])] * (len(names) - 1))


def test_ring_state_reuses_the_last_preset_run(monkeypatch, tmp_path):
    oscillator_files(tmp_path, 6, 0.586337)
    runs = []
    monkeypatch.setattr(loop, "oscillator_frequency", lambda folder, band, vctrl, vdd, ratio: runs.append((band, vctrl, ratio)) or 1e9)
    frequency, state = loop.ring_state(tmp_path, 6, 0.586337, VDD)
    assert runs == [] and frequency == pytest.approx(1e9, rel=1e-3)
    assert state["xtop.xvco.r1"] == 0.2 and state["clk_out"] == 0.2
    loop.ring_state(tmp_path, 6, 0.5864, VDD)
    loop.ring_state(tmp_path, 7, 0.586337, VDD)
    loop.ring_state(tmp_path, 6, 0.586337, VDD, ratio=10)
    assert runs == [(6, 0.5864, 20), (7, 0.586337, 20), (6, 0.586337, 10)]


def test_codes():
    assert loop.ratio_code(20) == (10, 0)
    assert loop.ratio_code(11) == (5, 1)
    with pytest.raises(waves.MeasureError):
        loop.ratio_code(21)
    assert loop.code_params(6) == {"bit4": 0, "bit3": 0, "bit2": 1, "bit1": 1, "bit0": 0, "pbit3": 1, "pbit2": 0, "pbit1": 1, "pbit0": 0, "sbit": 0}
    assert loop.code_params(26, 13) == {"bit4": 1, "bit3": 1, "bit2": 0, "bit1": 1, "bit0": 0, "pbit3": 0, "pbit2": 1, "pbit1": 1, "pbit0": 0, "sbit": 1}


@pytest.mark.parametrize("argv, ratio", [([], 20), (["--ratio", "10"], 10), (["--ratio", "13"], 13)])
def test_ratio_argument(argv, ratio):
    assert loop.arguments(argv) == ratio


def test_ratio_argument_refused():
    with pytest.raises(waves.MeasureError):
        loop.arguments(["--ratio", "9"])
    with pytest.raises(SystemExit):
        loop.arguments(["--ratio", "ten"])


def test_rusage():
    assert loop.rusage("Transient analysis time = 12.5\nAccepted timepoints = 4321\n") == 4321
    with pytest.raises(waves.MeasureError):
        loop.rusage("Total analysis time (seconds) = 3\n")


def test_loop_include():
    lines = loop.loop_lines(6, 0.6026, {"xtop.up": 0.0, "late": 0.0}, loop.held_reference(), 20e-12, 30e-9)
    assert lines[0] == ".param bit4=0 bit3=0 bit2=1 bit1=1 bit0=0 pbit3=1 pbit2=0 pbit1=1 pbit0=0 sbit=0 step=2e-11 stop=3e-08 drop_at=3e-08 drop_fall=5e-11 drop=0"
    assert ".ic v(late)=0 v(xtop.up)=0" in lines
    assert lines[-1] == "vref ref_raw 0 0"


def test_buffer_delay():
    time = np.linspace(0, 20e-9, 20001)
    table = {"time": time, "v(ref_raw)": wave(time, [2e-9], 10e-9), "v(ref)": wave(time, [2.0445e-9], 10e-9)}
    assert loop.buffer_delay(table, VDD) == pytest.approx(44.5e-12, abs=1e-15)
    table["v(ref)"] = wave(time, [2.0445e-9, 14e-9], 2e-9)
    with pytest.raises(waves.MeasureError, match="not one"):
        loop.buffer_delay(table, VDD)


# state runs' blocks, from the analog top

def top_parts(text=None):
    top = (ROOT / "spice/fanclk.spice").read_text() if text is None else text
    ports, body = loop.analog_top([top, (ROOT / "spice/divider.spice").read_text()])
    return ports, body, loop.top_connection((ROOT / "benches/loop.sp").read_text(), len(ports))


def test_state_blocks_from_the_top():
    ports, body, outside = top_parts()
    assert outside[:2] == ["vdd", "0"] and outside[-1] == "duty_cmp"
    assert loop.top_blocks(ports, body, outside, loop.REST_BLOCKS) == [
        "xbias vdd 0 en ib_cp ib_vco vmid bias", "xpfd vdd 0 ref div up upb dn dnb late pfd",
        "xpump vdd 0 up upb dn dnb cal ib_cp vmid vctrl pump", "xfilter vctrl 0 filter",
        "cw_vctrl vctrl 0 15f", "cw_div div 0 10f", "cw_updn1 up 0 4f", "cw_updn2 upb 0 4f", "cw_updn3 dn 0 4f",
        "cw_updn4 dnb 0 4f", "cw_vmid vmid 0 10f"]
    ring = loop.top_blocks(ports, body, outside, loop.RING_BLOCKS)
    assert ring[:5] == ["xbias vdd 0 en ib_cp ib_vco vmid bias", "xvco vdd 0 vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco",
                        "xbuf vdd 0 ring cal clk_out clk_int outbuf", "xdiv vdd 0 clk_int p3 p2 p1 p0 s div divider",
                        "xmon vdd 0 clk_int mon_en mon_clk mondiv"]
    assert sorted(ring[5:]) == ["cw_clk_int clk_int 0 12f", "cw_div div 0 10f", "cw_vctrl vctrl 0 15f", "cw_vmid vmid 0 10f"]
    assert loop.own_nets(ports, body, ["xpfd", "xpump", "xfilter"]) == ["dn", "dnb", "up", "upb"]


def test_state_blocks_follow_a_change_in_the_top():
    text = (ROOT / "spice/fanclk.spice").read_text()
    cut = text.replace("xpump vdd vss up upb dn dnb cal ib_cp vmid", "xpump vdd vss dn dnb up upb cal ib_cut vmid")
    assert cut != text
    ports, body, outside = top_parts(cut)
    assert "xpump vdd 0 dn dnb up upb cal ib_cut vmid vctrl pump" in loop.top_blocks(ports, body, outside, loop.REST_BLOCKS)
    assert loop.own_nets(ports, body, ["xpfd", "xpump", "xfilter"]) == ["dn", "dnb", "ib_cut", "up", "upb"]


def test_state_blocks_missing_or_garbled():
    text = (ROOT / "spice/fanclk.spice").read_text()
    ports, body, outside = top_parts(text.replace("xfilter vctrl vss filter\n", ""))
    with pytest.raises(waves.MeasureError, match="no xfilter"):
        loop.top_blocks(ports, body, outside, loop.REST_BLOCKS)
    with pytest.raises(waves.MeasureError, match="2 definitions"):
        loop.analog_top([text, text])
    with pytest.raises(waves.MeasureError, match="0 definitions"):
        loop.analog_top([(ROOT / "spice/divider.spice").read_text()])
    with pytest.raises(waves.MeasureError, match="can't place"):
        loop.top_blocks(*top_parts(text.replace("* wire load estimate", "vkick vctrl vss 0.1")), loop.REST_BLOCKS)
    deck = (ROOT / "benches/loop.sp").read_text()
    with pytest.raises(waves.MeasureError, match="on its"):
        loop.top_connection(deck.replace("duty_cmp fanclk", "fanclk"), len(ports))
    with pytest.raises(waves.MeasureError, match="xtop lines"):
        loop.top_connection(deck.replace("xtop vdd", "xdut vdd"), len(ports))
