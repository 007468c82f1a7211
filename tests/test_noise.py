import math
from pathlib import Path

import numpy as np
import pytest

from measure import noise, noise_ring
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


# impulse sensitivity

def sine_isf(amplitude, mean, node=0, nodes=3):
    """Phase per charge (rad/C) of a ring node whose sensitivity is a sine, one third of a cycle per node."""
    return lambda phase: amplitude * np.sin(2 * np.pi * (phase - node / nodes)) + mean


def synthetic_edges(plan, times, period, isf_of, drift=0.0):
    """Edge times of three nodes, both directions, with each kick's shift applied to every later edge.

    Each kick's shift follows its node's sensitivity at its phase after the last rising edge of the
    last node, with the shifts of the kicks before it applied. drift bends the period slowly.
    """
    count = int((times[-1] - times[0]) / period) + 20
    numbers = np.arange(count)
    base = times[0] - 2 * period + numbers * period + drift * numbers ** 2
    offsets = [(node / 3 + direction / 2) * period for node in range(3) for direction in range(2)]
    shifts = []
    for entry, time in zip(plan, times):
        reference = base + offsets[-2] + sum_before(base + offsets[-2], shifts, times)
        if entry is None:
            shifts.append(0.0)
            continue
        node, _, charge = entry
        phase = ((time - reference[reference < time][-1]) / period) % 1.0
        shifts.append(-isf_of[node](phase) * charge / (2 * np.pi / period))
    series = [base + offset + sum_before(base + offset, shifts, times) for offset in offsets]
    return series, np.array(shifts)


def sum_before(edges, shifts, times):
    total = np.zeros(len(edges))
    for shift, time in zip(shifts, times):
        total += np.where(edges + total > time, shift, 0.0)
    return total


def test_isf_stats_of_sampled_sine():
    phases = np.arange(16) / 16
    values = 3.0 * np.sin(2 * np.pi * phases) + 0.5
    mean, rms = noise_ring.isf_stats(phases, values)
    assert mean == pytest.approx(0.5, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.5 ** 2 + 3.0 ** 2 / 2), rel=2e-3)


def test_isf_stats_order_does_not_matter():
    phases = np.array([0.1, 0.4, 0.7, 0.9, 0.2])
    values = np.array([1.0, -2.0, 0.5, 3.0, 0.0])
    order = np.argsort(-phases)
    assert noise_ring.isf_stats(phases, values) == pytest.approx(noise_ring.isf_stats(phases[order], values[order]))


def test_isf_stats_rejects_repeated_phase_and_short_input():
    with pytest.raises(MeasureError):
        noise_ring.isf_stats([0.1, 0.1, 0.5, 0.7], [1, 2, 3, 4])
    with pytest.raises(MeasureError):
        noise_ring.isf_stats([0.1, 0.5], [1, 2])
    with pytest.raises(MeasureError):
        noise_ring.isf_stats([0.1, 0.3, 0.5, 0.7], [1, np.nan, 3, 4])


def test_kick_plan_covers_every_node_and_phase():
    plan = noise_ring.kick_plan(3, linear_at=(0, 5))
    kicks = [entry for entry in plan if entry is not None]
    assert len(plan) == 51 and len(kicks) == 49
    singles = {(node, phase) for node, phase, charge in kicks if charge == noise_ring.KICK_CHARGE}
    assert singles == {(node, index / 16) for node in range(3) for index in range(16)}
    larger = [entry for entry in kicks if entry[2] != noise_ring.KICK_CHARGE]
    assert larger == [(0, 5 / 16, 2 * noise_ring.KICK_CHARGE)]


def test_synthetic_ring_gives_its_sine_isf():
    period = 1e-9
    amplitude, mean = 1.8e13, -0.9e12
    isf_of = [sine_isf(amplitude, mean, node) for node in range(3)]
    plan = noise_ring.kick_plan(3, linear_at=(0, 3))
    times, _ = noise_ring.kick_times(plan, 40e-9, period)
    series, shifts = synthetic_edges(plan, times, period, isf_of, drift=2e-17)

    found, residual = noise_ring.step_fit(series, times, period)
    assert found == pytest.approx(shifts, abs=2e-15)
    phases = noise_ring.kick_phases(series[-2], times, period)
    per_node, floor, ratio = noise_ring.isf_from_shifts(plan, found, phases, 1 / period, 3)
    noise_ring.check_kicks(found, floor, ratio)
    assert ratio == pytest.approx(1.0, abs=0.02)
    for node in range(3):
        phase, value = per_node[node]
        assert value == pytest.approx(isf_of[node](np.asarray(phase)), rel=0.02, abs=2e10)
        node_mean, node_rms = noise_ring.isf_stats(phase, value)
        assert node_mean == pytest.approx(mean, rel=0.03)
        assert node_rms == pytest.approx(math.sqrt(mean ** 2 + amplitude ** 2 / 2), rel=0.01)


def test_sign_of_sensitivity_follows_the_edge_shift():
    period = 1e-9
    plan = [None, (0, 0.25, noise_ring.KICK_CHARGE), None, (0, 0.25, 2 * noise_ring.KICK_CHARGE),
            (0, 0.5, noise_ring.KICK_CHARGE), (0, 0.75, noise_ring.KICK_CHARGE), (0, 0.0, noise_ring.KICK_CHARGE)]
    shifts = np.array([0.0, -1e-12, 0.0, -2e-12, 1e-12, 0.5e-12, -0.5e-12])
    phases = np.array([0.0, 0.25, 0.0, 0.25, 0.5, 0.75, 0.0])
    per_node, _, ratio = noise_ring.isf_from_shifts(plan, shifts, phases, 1 / period, 1)
    # an earlier edge (negative shift) is a phase advance, so the sensitivity is positive
    assert per_node[0][1][0] == pytest.approx(2 * np.pi * 1e9 * 1e-12 / 1e-15)
    assert ratio == pytest.approx(1.0)


def test_kicks_that_are_not_linear_or_not_resolved_fail():
    shifts = np.array([1e-12, -2e-12])
    with pytest.raises(MeasureError):
        noise_ring.check_kicks(shifts, 0.2e-12, 1.0)
    with pytest.raises(MeasureError):
        noise_ring.check_kicks(shifts, 1e-15, 1.4)
    with pytest.raises(MeasureError):
        noise_ring.check_kicks(np.zeros(2), 0.0, 1.0)
    noise_ring.check_kicks(shifts, 1e-15, 1.05)


def test_step_fit_needs_edges_around_each_kick():
    period = 1e-9
    series = [np.arange(5) * period for _ in range(6)]
    with pytest.raises(MeasureError):
        noise_ring.step_fit(series, [20 * period], period)


def test_dc_slope_check():
    sensitivity = np.array([[1e13, 0, 0], [-1e13, 0, 0], [2e13, 0, 0], [0, 0, 0]])
    paths = np.array([[2.0, 0, 0], [1.0, 0, 0], [1.0, 0, 0], [5.0, 0, 0]])
    assert noise_ring.frequency_slope(sensitivity, paths) == pytest.approx((2e13 - 1e13 + 2e13) / 4)
    noise_ring.check_slope(7.5e12, 7.0e12)
    with pytest.raises(MeasureError):
        noise_ring.check_slope(7.5e12, -7.5e12)
    with pytest.raises(MeasureError):
        noise_ring.check_slope(7.5e12, 7.5e12 * 2 * np.pi)


def test_local_devices_reach_one_node():
    paths = np.zeros((2, 3, 3))
    paths[:, 0, 1] = [0.8, 0.9]
    paths[:, 1, :] = [[14.6, -0.9, -9.6], [-3.0, 2.0, 1.0]]
    paths[0, 2, 2] = 1.0
    paths[1, 2, 0] = 0.2
    assert list(noise_ring.local_devices(paths)) == [True, False, False]


def test_noise_runs_must_use_the_sparse_solver():
    assert noise_ring.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(MeasureError):
        noise_ring.check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(MeasureError):
        noise_ring.check_solver("")


# ring discovery and noise groups

RING_BODY = [
    "xp1 r1 out vdd vdd sg13_lv_pmos w=1u l=0.13u",
    "xn1 r1 out vss vss sg13_lv_nmos w=1u l=0.13u",
    "xp2 r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u",
    "xn2 vss r1 r2 vss sg13_lv_nmos w=1u l=0.13u",
    "xp3 out r2 vdd vdd sg13_lv_pmos w=1u l=0.13u",
    "xn3 out r2 vss vss sg13_lv_nmos w=1u l=0.13u",
    "xsw s1 band0 vss vss sg13_lv_nmos w=1u l=0.13u",
    "xc r1 s1 cap_cmim w=2u l=2u",
]


def test_ring_nodes_found_from_gates_and_either_channel_side():
    assert noise_ring.ring_nodes(RING_BODY, "out") == ["r1", "r2", "out"]
    assert noise_ring.ring_nodes(RING_BODY[:2] + RING_BODY[3:], "out") == ["r1", "r2", "out"]


def test_open_ring_fails():
    with pytest.raises(MeasureError):
        noise_ring.ring_nodes(RING_BODY[:4], "out")


def oscillator(tmp_path, ring, cells="noise_cells.spice", name="cells.spice"):
    """A netlist of the case's cells and ring, with the case's oscillator as its parent."""
    netlist = tmp_path / name
    netlist.write_text((CASES / cells).read_text() + "\n" + (CASES / ring).read_text())
    return noise_ring.Ring(netlist, parents=(CASES / "noise_vco.spice",))


SCHEMATIC_GROUPS = {
    "xvco.xring.xpf": "fixed", "xvco.xring.xpk": "fixed", "xvco.xring.xpc": "control",
    "xvco.xring.xpi1": "stage", "xvco.xring.xni1": "stage", "xvco.xring.xpi2": "stage", "xvco.xring.xni2": "stage",
    "xvco.xring.xpi3": "stage", "xvco.xring.xni3": "stage",
    "xvco.xring.xs10": "bank", "xvco.xring.xw10": "bank", "xvco.xring.xs30": "bank", "xvco.xring.xw30": "bank",
    "xvco.xvb.xpin": "fixed", "xvco.xvb.xrf": "fixed", "xvco.xvb.xbf": "fixed",
    "xvco.xvb.xnct": "control", "xvco.xvb.xrct": "control", "xbias.xn1": "bias", "xbias.xr": "bias",
}
# the extracted ring's fingers of xpf are x0 and x9, and those of xpi1 x3 and x16
EXTRACTED_GROUPS = {
    "xvco.xring.x0": "fixed", "xvco.xring.x9": "fixed", "xvco.xring.x4": "fixed", "xvco.xring.x12": "control",
    "xvco.xring.x3": "stage", "xvco.xring.x16": "stage", "xvco.xring.x6": "stage", "xvco.xring.x10": "stage",
    "xvco.xring.x1": "stage", "xvco.xring.x5": "stage", "xvco.xring.x11": "stage",
    "xvco.xring.x2": "bank", "xvco.xring.x7": "bank", "xvco.xring.x14": "bank", "xvco.xring.x15": "bank",
    **{path: group for path, group in SCHEMATIC_GROUPS.items() if not path.startswith("xvco.xring.")},
}
FINGERS = ("xvco.xring.x0", "xvco.xring.x9", "xvco.xring.x3", "xvco.xring.x16")


def test_schematic_ring_grouped_by_connection(tmp_path):
    ring = oscillator(tmp_path, "noise_ring_schematic.spice")
    assert ring.names == ["xvco.xring.r1", "xvco.xring.r2", "ring"]
    assert ring.groups == SCHEMATIC_GROUPS
    nets = {path: (first, second) for path, first, second in ring.devices}
    assert nets["xvco.xring.xpf"] == ("xvco.xring.vf", "vdd")
    assert nets["xvco.xvb.xrf"] == ("ib_vco", "xvco.pfx")
    assert nets["xbias.xr"] == ("xbias.nr", "0")


def test_extracted_ring_gives_the_schematic_groups(tmp_path):
    schematic = oscillator(tmp_path, "noise_ring_schematic.spice")
    extracted = oscillator(tmp_path, "noise_ring_extracted.spice", name="extracted.spice")
    assert extracted.names == schematic.names
    # the parasitic capacitors, the band capacitors and the shorted dummy x17 carry no channel noise
    assert extracted.groups == EXTRACTED_GROUPS
    nets = {path: (first, second) for path, first, second in extracted.devices}
    assert nets["xvco.xring.x0"] == ("vdd", "xvco.xring.vf")
    assert nets["xvco.xring.x2"] == ("xvco.xring.a_212_n96#", "0")

    # a part of one a device and of half a finger: stage 6, bank 4, fixed 5, control 3 and bias 2 of 20
    expected = {"stage": 30.0, "bank": 20.0, "fixed": 25.0, "control": 15.0, "bias": 10.0}
    for ring in (schematic, extracted):
        paths = [path for path, _, _ in ring.devices]
        parts = [0.5 if path in FINGERS else 1.0 for path in paths]
        assert noise_ring.group_shares([ring.groups[path] for path in paths], parts) == pytest.approx(expected)


def test_project_oscillator_groups_every_device(tmp_path):
    cells = Path(noise_ring.__file__).resolve().parent.parent / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{name}.spice").read_text() for name in ("bias", "vco_bias", "ring")))
    ring = noise_ring.Ring(netlist)
    assert ring.names == ["xvco.xring.r1", "xvco.xring.r2", "ring"]
    stages = sorted(path for path, group in ring.groups.items() if group == "stage")
    assert stages == [f"xvco.xring.x{kind}i{index}" for kind in "np" for index in (1, 2, 3)]
    assert ring.groups["xvco.xring.xpf"] == "fixed" and ring.groups["xvco.xring.xpc"] == "control"
    assert ring.groups["xvco.xvb.xpcd"] == "control" and ring.groups["xvco.xvb.xpkd"] == "fixed"
    assert sum(group == "bank" for group in ring.groups.values()) == 30


def test_ring_device_in_no_group_or_two_fails(tmp_path):
    text = (CASES / "noise_ring_extracted.spice").read_text()
    strays = ["X18 a_900_n40# band1 vdd vdd sg13_lv_pmos w=0.6u l=1u",
              "X18 a_640_n96# pctl vss vss sg13_lv_nmos w=0.6u l=1u",
              "X18 r1 vr vss rppd w=1u l=10u b=0",
              "X18 r1 r2 cap_cmim w=3u l=3u"]
    for stray in strays:
        (tmp_path / "stray.spice").write_text(text.replace("Cw0 ", stray + "\nCw0 "))
        with pytest.raises(MeasureError, match="x18"):
            oscillator(tmp_path, tmp_path / "stray.spice")


def test_vco_bias_device_outside_its_groups_fails(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "noise_cells.spice").read_text().replace("cw1 ", "xnew pfx pfx vss vss sg13_lv_nmos w=1u l=1u\ncw1 "))
    with pytest.raises(MeasureError, match="xnew"):
        oscillator(tmp_path, "noise_ring_schematic.spice", cells=tmp_path / "cells.spice", name="joined.spice")


def test_missing_ring_or_its_ports_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "noise_cells.spice").read_text())
    with pytest.raises(MeasureError, match="ring"):
        noise_ring.Ring(netlist, parents=(CASES / "noise_vco.spice",))
    with pytest.raises(MeasureError, match="vco"):
        noise_ring.Ring(netlist, parents=())
    text = (CASES / "noise_ring_schematic.spice").read_text().replace("band1 band0 out", "band1 out band0")
    (tmp_path / "swapped.spice").write_text(text)
    with pytest.raises(MeasureError, match="ports"):
        oscillator(tmp_path, tmp_path / "swapped.spice", name="joined.spice")


def test_parallel_devices_share_a_test_source():
    devices = [("xa", "vf", "vdd"), ("xb", "vdd", "vf"), ("xc", "r1", "vr"), ("xd", "vf", "vdd")]
    pairs, shared, signs = noise_ring.shared_sources(devices)
    assert pairs == [("vf", "vdd"), ("r1", "vr")]
    assert list(shared) == [0, 0, 1, 0] and list(signs) == [1.0, -1.0, 1.0, 1.0]


# device noise from the held runs

def test_device_noise_splits_white_and_flicker():
    names, values = noise_ring.read_raw(CASES / "noise_held.raw")
    frequency, white, flicker = noise_ring.device_noise(names, values, ["xvco.xa", "xbias.xr"])
    assert frequency == pytest.approx([1e4, 1e6])
    assert flicker["xvco.xa"] == pytest.approx([16e-24, 0.16e-24])
    assert white["xvco.xa"] == pytest.approx([9e-24, 9e-24], rel=1e-5)
    assert flicker["xbias.xr"] == pytest.approx([0.0, 0.0])
    assert white["xbias.xr"] == pytest.approx([4e-24, 4e-24])


def test_garbled_missing_or_short_rawfile_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_ring.read_raw(CASES / "noise_garbled.raw")
    with pytest.raises(MeasureError):
        noise_ring.read_raw(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    short.write_text((CASES / "noise_held.raw").read_text()[:-60])
    with pytest.raises(MeasureError):
        noise_ring.read_raw(short)
    names, values = noise_ring.read_raw(CASES / "noise_held.raw")
    with pytest.raises(MeasureError):
        noise_ring.device_noise(names, values, ["xvco.xmissing"])


def test_transfer_lines_parsed_and_checked():
    text = "transfer 1 0.5 -0.25 1E-09\nDoing analysis\ntransfer 2 -14.6 0.86 9.6\n"
    found = noise_ring.transfers(text, 2, 3)
    assert found[1] == pytest.approx([-14.6, 0.86, 9.6])
    with pytest.raises(MeasureError):
        noise_ring.transfers(text, 3, 3)
    with pytest.raises(MeasureError):
        noise_ring.transfers("transfer 1 0.5 x 1\n", 1, 3)
    with pytest.raises(MeasureError):
        noise_ring.transfers("transfer 1 0.5 1\n", 1, 3)


def test_white_noise_through_the_rms_and_flicker_through_the_mean():
    points = 16
    phase = np.arange(points) / points
    amplitude, mean = 2e13, 3e11
    sensitivity = np.zeros((points, 3))
    sensitivity[:, 0] = amplitude * np.sin(2 * np.pi * phase) + mean
    frequency = np.array([1e4, 1e6, 1e9])
    white_level, flicker_at_1hz = 4e-24, 1e-18
    white = np.zeros((points, 1, 3, 3))
    flicker = np.zeros((points, 1, 3, 3))
    white[:, 0, 0, :] = white_level
    flicker[:, 0, 0, :] = flicker_at_1hz / frequency
    paths = np.zeros((points, 1, 3))
    paths[:, 0, 0] = 1.0
    total, per_device = noise_ring.phase_noise(sensitivity, white, flicker, paths, frequency, top=2)
    rms_square = mean ** 2 + amplitude ** 2 / 2
    expected = (rms_square * white_level + mean ** 2 * flicker_at_1hz / frequency) / (2 * np.pi * frequency) ** 2
    assert total == pytest.approx(expected, rel=1e-9)
    assert per_device[0] == pytest.approx(expected, rel=1e-9)


def test_correlated_paths_add_in_amplitude():
    # one bias device injecting into two nodes at once, with paths of opposite sign and sensitivities of opposite sign
    points = 4
    sensitivity = np.tile([1e13, -1e13, 0.0], (points, 1))
    frequency = np.array([1e4, 1e9])
    white = np.zeros((points, 1, 3, 2))
    white[:, 0, :2, :] = 1e-24
    flicker = np.zeros_like(white)
    paths = np.tile([[[1.0, -1.0, 0.0]]], (points, 1, 1))
    total, _ = noise_ring.phase_noise(sensitivity, white, flicker, paths, frequency, top=1)
    assert total[0] == pytest.approx((2e13 * 1e-12) ** 2 / (2 * np.pi * 1e4) ** 2)
    paths[:, 0, 1] = 1.0
    total, _ = noise_ring.phase_noise(sensitivity, white, flicker, paths, frequency, top=1)
    assert total[0] == pytest.approx(0.0, abs=1e-30)


# spectra, integration and jitter

def test_flat_spectrum_jitter_by_hand():
    # -100 dBc/Hz is 2e-10 rad^2/Hz one-sided; over 24.99 MHz that is 4.998e-3 rad^2, or
    # 0.070697 rad, which at 1.0 GHz is 0.070697 / (2 pi 1e9) s = 11.252 ps
    frequency = np.geomspace(1e3, 1e8, 50)
    density = noise.dbc_to_density(np.full(len(frequency), -100.0))
    variance = noise.integrate(frequency, density, 10e3, 25e6)
    assert variance == pytest.approx(4.998e-3, rel=1e-6)
    assert noise.jitter_ps(variance) == pytest.approx(11.252, rel=0.01)


def test_density_and_jitter_conversions():
    assert noise.dbc_to_density(-100.0) == pytest.approx(2e-10)
    assert noise.density_to_dbc(2e-10) == pytest.approx(-100.0)
    assert noise.jitter_ps(1.0, 1e9) == pytest.approx(1e12 / (2 * np.pi * 1e9))
    assert noise.jitter_ps(4.0, 0.5e9) == pytest.approx(4 * noise.jitter_ps(1.0, 1e9))


def test_power_law_integral_is_exact():
    frequency = np.geomspace(1e4, 1e8, 9)
    density = 1e2 / frequency ** 2
    assert noise.integrate(frequency, density, 1e5, 1e7) == pytest.approx(1e2 * (1 / 1e5 - 1 / 1e7), rel=1e-12)
    density = 3e-6 / frequency
    assert noise.integrate(frequency, density, 1e5, 1e7) == pytest.approx(3e-6 * math.log(100), rel=1e-12)


def test_bad_spectra_fail():
    with pytest.raises(MeasureError):
        noise.integrate([1e4, 1e5], [1e-10, -1e-10])
    with pytest.raises(MeasureError):
        noise.integrate([1e5, 1e4], [1e-10, 1e-10])
    with pytest.raises(MeasureError):
        noise.integrate([1e4], [1e-10])
    with pytest.raises(MeasureError):
        noise.integrate([2e4, 1e8], [1e-10, 1e-10], 10e3, 25e6)
    with pytest.raises(MeasureError):
        noise.integrate([1e3, 1e8], [1e-10, np.nan])
    with pytest.raises(MeasureError):
        noise.jitter_ps(-1e-6)


def test_shares_in_both_orders():
    one = noise.shares({"vco": 3.0, "pump": 1.0})
    two = noise.shares({"pump": 1.0, "vco": 3.0})
    assert one == pytest.approx({"vco": 75.0, "pump": 25.0})
    assert two == pytest.approx(one)
    assert noise.largest(one) == ("vco", pytest.approx(75.0))
    assert noise.largest({"pump": 60.0, "vco": 40.0}) == ("pump", pytest.approx(60.0))


def test_bad_shares_fail():
    with pytest.raises(MeasureError):
        noise.shares({})
    with pytest.raises(MeasureError):
        noise.shares({"vco": -1.0, "pump": 2.0})
    with pytest.raises(MeasureError):
        noise.shares({"vco": 0.0})
    with pytest.raises(MeasureError):
        noise.shares({"vco": math.inf})


# sources and loop shaping

def test_loop_shapes_with_first_cut_values():
    from measure import fit

    nominal = fit.nominal()
    band = fit.nearest_band(nominal, 1.0e9)
    vctrl = fit.control_for(nominal, band, 1.0e9)
    icp = fit.pump_current(nominal, vctrl)
    assert icp == pytest.approx(60e-6)
    assert fit.kvco_per_v(nominal, band, vctrl) == pytest.approx(0.5, rel=0.02)
    frequency = np.array([1e3, 2e6, 1e9])
    shapes = noise.loop_shapes(nominal, band, vctrl, frequency)
    assert shapes["vco"][0] < 1e-6 and shapes["vco"][-1] == pytest.approx(1.0, rel=1e-3)
    assert shapes["pfd"][0] == pytest.approx(20 ** 2, rel=1e-3)
    assert shapes["pfd"][-1] < 1e-3
    assert shapes["pump"][0] == pytest.approx((2 * np.pi * 20 / icp) ** 2, rel=1e-3)
    # the resistor's noise voltage moves the ring by Kvco through the C2 share of the filter, less the loop's hold
    kvco_hz = fit.kvco_per_v(nominal, band, vctrl) * 1.0e9
    c1, c2, r = nominal["c1_f"], nominal["c2_f"] + nominal["c_load_f"], nominal["r_ohm"]
    s = 2j * np.pi * 1e9
    assert shapes["filter"][-1] == pytest.approx(abs(c1 / (c1 + c2 + s * r * c1 * c2) * 2 * np.pi * kvco_hz / s) ** 2, rel=1e-2)


def test_source_densities():
    assert noise.resistor_density(8.4e3, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 8.4e3)
    assert noise.pump_density(2e-24, 5e-20, 0.01) == pytest.approx(2e-26 + 5e-24)
    assert noise.edge_density(1e-12) == pytest.approx(2 * (2 * np.pi * 50e6 * 1e-12) ** 2 / 50e6)
    # white frequency noise of -100 dBc/Hz at 1 MHz from 1 GHz accumulates 2e-10 * (2 pi 1e6)^2 / (2 (2 pi 1e9)^2) s
    assert noise.accumulation(2e-10, 1e6, 1e9) == pytest.approx(1e-16)
    with pytest.raises(MeasureError):
        noise.pump_density(1e-24, 1e-20, 1.5)
    with pytest.raises(MeasureError):
        noise.resistor_density(-1.0, 27.0)
    with pytest.raises(MeasureError):
        noise.edge_density(-1e-12)


def test_budget_shares_follow_the_shaped_sources():
    frequency = np.geomspace(1e4, 25e6, 50)
    shapes = {"vco": np.ones(len(frequency)), "pfd": np.full(len(frequency), 4.0)}
    spectra = {"vco": (np.full(len(frequency), 1e-10), "vco"), "reference": (np.full(len(frequency), 1e-10), "pfd")}
    output, variances = noise.budget(spectra, shapes, frequency)
    assert noise.shares(variances) == pytest.approx({"vco": 20.0, "reference": 80.0})


class FakeRing:
    names = ["ring"]


def fake_runs(monkeypatch, frequency, stops):
    def run(folder, ring, band, vctrl, step, stop, kicks=()):
        stops.append(stop)
        time = np.arange(0, stop, 5e-12)
        return {"time": time, "v(ring)": 0.6 + 0.5 * np.sin(2 * np.pi * frequency * time)}
    monkeypatch.setattr(noise_ring, "ring_run", run)


def test_ring_run_grows_for_a_slow_band(monkeypatch):
    stops = []
    fake_runs(monkeypatch, 0.4e9, stops)
    _, frequency = noise_ring.ring_at(None, FakeRing, 20, 0.6, 5e-12, 24e-9, 1.2)
    assert frequency == pytest.approx(0.4e9, rel=1e-3)
    assert stops == [24e-9, 48e-9]


def test_ring_run_fast_band_in_one_run(monkeypatch):
    stops = []
    fake_runs(monkeypatch, 1.0e9, stops)
    _, frequency = noise_ring.ring_at(None, FakeRing, 5, 0.6, 5e-12, 24e-9, 1.2)
    assert frequency == pytest.approx(1.0e9, rel=1e-3)
    assert stops == [24e-9]


def test_ring_run_stopped_ring_fails(monkeypatch):
    stops = []
    fake_runs(monkeypatch, 0.0, stops)
    with pytest.raises(MeasureError):
        noise_ring.ring_at(None, FakeRing, 31, 0.35, 5e-12, 24e-9, 1.2)
    assert len(stops) == noise_ring.RUN_DOUBLINGS + 1


def test_find_ring_searches_coarse_and_runs_quiet_fine(monkeypatch, tmp_path):
    # bands 4% apart with band 6 at 1.0 GHz at vmid, and 0.5 of the frequency per volt
    runs = []

    def run(folder, ring, band, vctrl, step, stop, kicks=()):
        frequency = 1.0e9 * 0.96 ** (band - 6) * (1 + 0.5 * (vctrl - 0.6) + 0.01)
        runs.append((band, step, stop))
        time = np.arange(0, stop, step)
        return {"time": time, "v(ring)": 0.6 + 0.5 * np.sin(2 * np.pi * frequency * time)}

    monkeypatch.setattr(noise_ring, "ring_run", run)
    (tmp_path / "noise_ring.txt").write_text("")
    band, vctrl, period, _, step, _ = noise_ring.find_ring({"vdd": 1.2}, tmp_path, FakeRing, lambda text: None)
    assert band == 6 and 1 / period == pytest.approx(1.0e9, rel=noise_ring.FREQUENCY_TOLERANCE)
    coarse = 1 / noise_ring.TARGET_HZ / noise_ring.SEARCH_STEPS_PER_CYCLE
    searched = [entry for entry in runs if entry[2] == noise_ring.SEARCH_CYCLES / noise_ring.TARGET_HZ]
    quiet = [entry for entry in runs if entry[2] == noise_ring.QUIET_CYCLES / noise_ring.TARGET_HZ]
    assert searched and all(entry[1] == pytest.approx(coarse) for entry in searched)
    assert quiet and all(entry[1] < coarse / 3 for entry in quiet)
    assert step == pytest.approx(quiet[-1][1])


# figure of merit and noise groups

def test_figure_of_merit_by_hand():
    # -90 dBc/Hz at 1 MHz from 1.0 GHz with 1 mW is 90 + 60 - 0 dB
    assert noise.fom_db(-90.0, 1e9, 1e-3) == pytest.approx(150.0)
    assert noise.fom_db(-90.0, 1e9, 2e-3) == pytest.approx(146.990, abs=1e-3)
    assert noise.fom_db(-90.0, 0.5e9, 1e-3) == pytest.approx(143.979, abs=1e-3)
    with pytest.raises(MeasureError):
        noise.fom_db(-90.0, 1e9, 0.0)
    with pytest.raises(MeasureError):
        noise.fom_db(float("nan"), 1e9, 1e-3)


GROUPED = ["stage", "stage", "fixed", "fixed", "control", "control", "bank", "bias"]


def test_group_shares_in_both_orders():
    parts = [1.0, 1.0, 3.0, 1.0, 0.5, 1.5, 0.0, 2.0]
    found = noise_ring.group_shares(GROUPED, parts)
    assert found == pytest.approx({"stage": 20.0, "bank": 0.0, "fixed": 40.0, "control": 20.0, "bias": 20.0})
    assert noise_ring.group_shares(GROUPED[::-1], parts[::-1]) == pytest.approx(found)
    swapped = noise_ring.group_shares(GROUPED, [3.0, 1.0, 1.0, 1.0, 0.5, 1.5, 0.0, 2.0])
    assert swapped["stage"] == pytest.approx(40.0) and swapped["fixed"] == pytest.approx(20.0)


def test_group_shares_refuse_unknown_groups_and_bad_parts():
    with pytest.raises(MeasureError):
        noise_ring.group_shares(GROUPED[:-1] + ["sources"], [1.0] * 8)
    with pytest.raises(MeasureError):
        noise_ring.group_shares(GROUPED, [1.0] * 7)
    with pytest.raises(MeasureError):
        noise_ring.group_shares(GROUPED, [0.0] * 8)


def test_supply_power_of_the_free_ring():
    time = np.arange(0, 40e-9, 5e-12)
    table = {"time": time, "v(ring)": 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time),
             "i(vring)": np.full(len(time), 600e-6) + 200e-6 * np.sin(2 * np.pi * 3e9 * time), "vbias#branch": np.full(len(time), 50e-6)}
    assert noise_ring.supply_power(table, "ring", 1.2, 10e-9) == pytest.approx(0.65e-3 * 1.2, rel=1e-3)
    del table["vbias#branch"]
    with pytest.raises(MeasureError):
        noise_ring.supply_power(table, "ring", 1.2, 10e-9)
