import math

import numpy as np
import pytest

from measure import fit, transfer, waves

R, C1, C2 = 8.4e3, 38e-12, 1.6e-12
ICP = 60e-6


def loop_fit(per_volt=(0.5, 0.5), pfd_delay=0.0, divider_delay=0.0):
    """Two bands, each with a constant Kvco/f: f = f0 exp(k (v - vmid)) sampled at the table levels
    is not linear, so the table is made linear in v with the slope k f0 about vmid."""
    found = fit.nominal()
    found.update({"r_ohm": R, "c1_f": C1, "c2_f": C2, "c_load_f": 0.0,
                  "pfd_delay_s": pfd_delay, "divider_delay_s": divider_delay})
    levels = fit.osc_levels(1.2)
    found["oscillator"] = {}
    for band, k in enumerate(per_volt):
        found["oscillator"][band] = {"vctrl": levels, "hz": [1e9 * (1 + k * (v - 0.6)) for v in levels]}
    vctrl = fit.pump_levels(1.2)
    found["pump"] = {"vctrl": vctrl, "up_a": [ICP] * len(vctrl), "dn_a": [ICP] * len(vctrl)}
    return found


def textbook():
    """Crossover placed at the geometric mean of the zero and the pole, where the filter's phase
    lead is largest: there |Z| = b / (wc Ct) with b = sqrt(wp / wz), and the margin is
    atan(b) - atan(1 / b) less the delay's phase wc tau."""
    total = C1 + C2
    wz = 1 / (R * C1)
    wp = total / (R * C1 * C2)
    wc = math.sqrt(wz * wp)
    b = math.sqrt(wp / wz)
    ratio = 20
    kvco = wc ** 2 * total * ratio / (ICP * b)
    return ratio, kvco, wc, b


@pytest.mark.parametrize("pfd_delay, divider_delay", [(0.0, 0.0), (0.4e-9, 0.4e-9)])
def test_textbook_margin(pfd_delay, divider_delay):
    ratio, kvco, wc, b = textbook()
    tau = 0.5 / transfer.REFERENCE_HZ + pfd_delay + divider_delay
    expected = math.degrees(math.atan(b) - math.atan(1 / b) - wc * tau)
    degrees, crossing = transfer.margin_deg(loop_fit(pfd_delay=pfd_delay, divider_delay=divider_delay), ratio, kvco, ICP)
    assert crossing == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert degrees == pytest.approx(expected, abs=1e-6)
    # the numbers for the first-cut filter: b = 4.975, 67.27 degrees of lead, 8.93 degrees of delay
    if pfd_delay == 0:
        assert degrees == pytest.approx(58.34, abs=0.01)


def test_margin_moves_with_the_resistor():
    ratio, kvco, _, _ = textbook()
    whole, _ = transfer.margin_deg(loop_fit(), ratio, kvco, ICP)
    half = loop_fit()
    half["r_ohm"] = R / 2
    halved, _ = transfer.margin_deg(half, ratio, kvco, ICP)
    assert halved < whole - 5


def test_phase_margin_worst_band_in_both_orders():
    ratio = 20
    for order in ((0.5, 1.2), (1.2, 0.5)):
        found = loop_fit(per_volt=order)
        degrees, band, vctrl, _ = transfer.phase_margin(found, ratio)
        strong = order.index(1.2)
        assert band == strong
        # the largest Kvco/f of the linear table sits at the low end of the window
        assert vctrl == pytest.approx(0.35)
        per_volt = 1.2 / (1 + 1.2 * (0.35 - 0.6))
        expected, _ = transfer.margin_deg(found, ratio, per_volt * ratio * transfer.REFERENCE_HZ, ICP)
        assert degrees == pytest.approx(expected)


def test_phase_margin_same_at_both_ratios():
    found = loop_fit(per_volt=(0.5, 0.7))
    assert transfer.phase_margin_deg(found, 10) == pytest.approx(transfer.phase_margin_deg(found, 20))


def test_open_loop_value():
    found = loop_fit()
    f = 1e6
    s = 2j * math.pi * f
    z = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
    kvco = 0.5 * 20 * transfer.REFERENCE_HZ
    expected = ICP * z * kvco * np.exp(-s * 10e-9) / (20 * s)
    assert transfer.open_loop(found, 20, 0, 0.6, f) == pytest.approx(expected, rel=1e-9)


def test_no_gain_fails():
    with pytest.raises(waves.MeasureError):
        transfer.margin_deg(loop_fit(), 20, 0.0, ICP)
    with pytest.raises(waves.MeasureError):
        transfer.margin_deg(loop_fit(), 20, -1e8, ICP)


def test_missing_key_fails():
    found = loop_fit()
    del found["c2_f"]
    with pytest.raises(KeyError):
        transfer.phase_margin(found, 20)


def test_closed_loop_limits():
    found = loop_fit()
    low, high = 1e3, 1e9
    assert abs(transfer.reference_to_output(found, 20, 0, 0.6, low)) == pytest.approx(20, rel=1e-3)
    assert abs(transfer.reference_to_output(found, 20, 0, 0.6, high)) < 0.1
    assert abs(transfer.oscillator_to_output(found, 20, 0, 0.6, low)) < 1e-3
    assert abs(transfer.oscillator_to_output(found, 20, 0, 0.6, high)) == pytest.approx(1, rel=1e-3)
    # pump noise in band is the reference's: 2 pi N / Icp radians per ampere
    assert abs(transfer.pump_to_output(found, 20, 0, 0.6, low)) == pytest.approx(2 * math.pi * 20 / ICP, rel=1e-3)
    assert abs(transfer.resistor_to_output(found, 20, 0, 0.6, low)) < abs(transfer.resistor_to_output(found, 20, 0, 0.6, 2e6))


def test_arrays():
    found = loop_fit()
    values = transfer.open_loop(found, 20, 0, 0.6, np.array([1e5, 1e6, 1e7]))
    assert values.shape == (3,)
    assert abs(values[0]) > abs(values[1]) > abs(values[2])
