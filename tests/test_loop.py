import numpy as np
import pytest

from measure import loop, waves

PERIOD = 1 / loop.REFERENCE_HZ


def edges_with(lengths, start=0.0):
    return start + np.concatenate([[0.0], np.cumsum(lengths)])


def test_frequency_error_exact():
    assert loop.frequency_error_pct(edges_with([PERIOD] * 12)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("place", [0, -1])
def test_frequency_error_worst_in_either_order(place):
    lengths = [PERIOD] * 12
    lengths[place] = PERIOD * 1.001
    lengths[4 if place == -1 else -2] = PERIOD * 1.0002
    assert loop.frequency_error_pct(edges_with(lengths), cycles=12) == pytest.approx(0.0999, rel=1e-3)


def test_frequency_error_only_last_cycles():
    lengths = [PERIOD * 1.5] + [PERIOD * 1.0005] * 10
    assert loop.frequency_error_pct(edges_with(lengths)) == pytest.approx(0.05, rel=1e-2)


def test_frequency_error_too_few():
    with pytest.raises(waves.MeasureError):
        loop.frequency_error_pct(edges_with([PERIOD] * 5))


def test_settle_time():
    lengths = [PERIOD * 1.01] * 20 + [PERIOD] * 30
    edges = edges_with(lengths)
    assert loop.settle_time(edges, 0.0) == pytest.approx(20 * PERIOD * 1.01, rel=1e-9)
    assert loop.settle_time(edges_with([PERIOD] * 30), 0.0) == 0.0


def test_settle_time_unsettled():
    with pytest.raises(waves.MeasureError):
        loop.settle_time(edges_with([PERIOD] * 10 + [PERIOD * 1.01]), 0.0)


def test_power_sign_and_value():
    time = np.linspace(0, 1e-6, 101)
    delivered = -np.full_like(time, 2e-3)
    assert loop.mean_power(time, delivered, 1.2, 0.5e-6, 1e-6) == pytest.approx(2.4e-3)
    assert loop.mean_power(time, -delivered, 1.2, 0.5e-6, 1e-6) == pytest.approx(-2.4e-3)


def test_power_window_outside():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waves.MeasureError):
        loop.mean_power(time, time, 1.2, 0.5e-6, 2e-6)


def test_reference_step_is_a_delay():
    text = loop.reference_pwl(10e-9, 100e-9, 1.2, step_at=50e-9, step=1e-9)
    values = [float(word) for word in text.split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [time for time, level in points if level == 0.0][1::2]
    assert pytest.approx(rises[:3]) == [10e-9, 30e-9, 51e-9]
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_rusage():
    text = "Transient analysis time = 12.5\nAccepted timepoints = 4321\n"
    assert loop.rusage(text) == (4321, 12.5)
    with pytest.raises(waves.MeasureError):
        loop.rusage("Total analysis time (seconds) = 3\n")


def test_choose_band():
    table = 1.6e9 / (1 + np.arange(32) / 20)
    band, seen = loop.choose_band(lambda code: table[code], 1.0e9)
    assert band == int(np.argmin(np.abs(table - 1.0e9)))
    assert len(seen) <= 7


def test_control_for():
    assert loop.control_for(1.0e9, [(0.6, 0.95e9), (0.7, 1.0e9)]) == pytest.approx(0.7)
    assert loop.control_for(1.0e9, [(0.7, 1.0e9), (0.6, 0.95e9)]) == pytest.approx(0.7)
    with pytest.raises(waves.MeasureError):
        loop.control_for(1.0e9, [(0.6, 1.05e9), (0.7, 1.0e9)])


def test_ratio_code():
    assert loop.ratio_code(20) == (10, 0)
    assert loop.ratio_code(11) == (5, 1)
    with pytest.raises(waves.MeasureError):
        loop.ratio_code(21)
