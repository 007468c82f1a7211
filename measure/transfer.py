"""Loop transfer functions from the block fits of measure.fit.

The phase detector and pump give i = Icp * phase / (2 pi), the filter Z(s), the oscillator a
frequency Kvco * v, and the divider 1 / N, with the PFD's sampling delay exp(-sT/2) and the measured
PFD and divider delays around the loop:

    G(s) = Icp Z(s) Kvco exp(-s (T/2 + t_pfd + t_div)) / (N s),  Kvco in Hz/V, s in rad/s

Every function takes f_hz as a number or an array.
"""

import numpy as np

from measure import fit as blocks
from measure import waves

REFERENCE_HZ = 50e6
SEARCH_STEPS = 200


def filter_impedance(fit, f_hz):
    """vctrl per pump current: C2 and the node load, in parallel with R in series with C1."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    c1, c2, r = fit["c1_f"], fit["c2_f"] + fit["c_load_f"], fit["r_ohm"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def loop_delay(fit):
    return 0.5 / REFERENCE_HZ + fit["pfd_delay_s"] + fit["divider_delay_s"]


def oscillator_gain(fit, ratio, band, vctrl):
    """Kvco in Hz/V: the band's local Kvco/f at vctrl times the locked frequency N x 50 MHz."""
    return blocks.kvco_per_v(fit, band, vctrl) * ratio * REFERENCE_HZ


def gain(fit, ratio, kvco_hz_per_v, icp, f_hz):
    s = 2j * np.pi * np.asarray(f_hz, float)
    return icp * filter_impedance(fit, f_hz) * kvco_hz_per_v * np.exp(-s * loop_delay(fit)) / (ratio * s)


def open_loop(fit, ratio, band, vctrl, f_hz):
    """Open-loop gain G at the band and vctrl, with the pump current at that vctrl."""
    return gain(fit, ratio, oscillator_gain(fit, ratio, band, vctrl), blocks.pump_current(fit, vctrl), f_hz)


def crossover_hz(fit, ratio, kvco_hz_per_v, icp, low=1e3, high=1e9):
    """Frequency where |G| = 1, by bisection in log frequency; |G| falls with frequency."""
    def above(f):
        return abs(gain(fit, ratio, kvco_hz_per_v, icp, f)) > 1

    if not above(low) or above(high):
        raise waves.MeasureError(f"|G| does not cross 1 between {low:g} and {high:g} Hz")
    for _ in range(SEARCH_STEPS):
        middle = np.sqrt(low * high)
        if above(middle):
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return float(np.sqrt(low * high))


def margin_deg(fit, ratio, kvco_hz_per_v, icp):
    """Phase margin in degrees and the crossover frequency, for one oscillator gain and pump current."""
    if not kvco_hz_per_v > 0 or not icp > 0:
        raise waves.MeasureError(f"no loop gain (Kvco {kvco_hz_per_v:.3g} Hz/V, Icp {icp:.3g} A)")
    crossing = crossover_hz(fit, ratio, kvco_hz_per_v, icp)
    phase = np.degrees(np.angle(gain(fit, ratio, kvco_hz_per_v, icp, crossing)))
    return float(180 + phase), crossing


def operating_points(fit):
    """(band, vctrl, Kvco/f) at both ends of every table segment inside the control window, with
    that segment's slope: the extremes of the local Kvco/f of the piecewise-linear table."""
    low, high = fit["window"]
    points = []
    for band in sorted(fit["oscillator"]):
        levels, hz = blocks.table(fit, band)
        for i in range(len(levels) - 1):
            a, b = max(levels[i], low), min(levels[i + 1], high)
            if a >= b:
                continue
            slope = (hz[i + 1] - hz[i]) / (levels[i + 1] - levels[i])
            for v in (a, b):
                points.append((band, v, slope / blocks.frequency(fit, band, v)))
    if not points:
        raise waves.MeasureError("no table segment lies inside the control window")
    return points


def phase_margin(fit, ratio):
    """Least phase margin over every band and the whole control window: (degrees, band, vctrl,
    crossover Hz)."""
    worst = None
    for band, vctrl, per_volt in operating_points(fit):
        degrees, crossing = margin_deg(fit, ratio, per_volt * ratio * REFERENCE_HZ, blocks.pump_current(fit, vctrl))
        if worst is None or degrees < worst[0]:
            worst = (degrees, band, vctrl, crossing)
    return worst


def phase_margin_deg(fit, ratio):
    return phase_margin(fit, ratio)[0]


def bandwidth_hz(fit, ratio, band, vctrl):
    """Crossover frequency of the open loop at the band and vctrl."""
    return crossover_hz(fit, ratio, oscillator_gain(fit, ratio, band, vctrl), blocks.pump_current(fit, vctrl))


# closed loop, for the noise budget

def reference_to_output(fit, ratio, band, vctrl, f_hz):
    """Output phase per reference (or divided) phase: N G / (1 + G)."""
    g = open_loop(fit, ratio, band, vctrl, f_hz)
    return ratio * g / (1 + g)


def pump_to_output(fit, ratio, band, vctrl, f_hz):
    """Output phase in rad per pump noise current in A."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    g = open_loop(fit, ratio, band, vctrl, f_hz)
    return filter_impedance(fit, f_hz) * 2 * np.pi * oscillator_gain(fit, ratio, band, vctrl) / s / (1 + g)


def resistor_to_output(fit, ratio, band, vctrl, f_hz):
    """Output phase in rad per noise voltage in V in series with the filter resistor."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    c1, c2, r = fit["c1_f"], fit["c2_f"] + fit["c_load_f"], fit["r_ohm"]
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    g = open_loop(fit, ratio, band, vctrl, f_hz)
    return divider * 2 * np.pi * oscillator_gain(fit, ratio, band, vctrl) / s / (1 + g)


def oscillator_to_output(fit, ratio, band, vctrl, f_hz):
    """Output phase per free-running oscillator phase: 1 / (1 + G)."""
    return 1 / (1 + open_loop(fit, ratio, band, vctrl, f_hz))
