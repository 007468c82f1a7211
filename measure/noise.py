"""Noise bench: an estimate of the loop's random jitter at 1.0 GHz, integrated from 10 kHz to 25 MHz.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is
an estimate built from simulated sensitivities and device noise, never from the jitter of a transient.
The ring's phase noise comes from measure.noise_ring. The pump's noise current comes from .noise at
the lock point, scaled by the time that its switches are on. The filter adds its resistor's thermal
noise, the divider and PFD an edge jitter estimate, and the reference an assumed crystal floor.
Each is shaped by the loop fitted at the corner, and the output phase noise is integrated.
"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

from measure import fit as fitting
from measure import noise_ring, transfer, waves

ROOT = Path(__file__).resolve().parent.parent
PUMP_DECK = ROOT / "benches/noise_pump.sp"

TARGET_HZ = 1.0e9
REFERENCE_HZ = 50e6
RATIO = 20
LOW_HZ = 10e3
HIGH_HZ = 25e6
GRID_POINTS = 400
BOLTZMANN = 1.380649e-23
# a typical crystal oscillator's phase noise floor at the reference, an assumption
REFERENCE_FLOOR_DBC = -150.0
RING_OFFSET_HZ = 1e6
SOURCES = ("vco", "pump", "filter", "divider", "reference")


# spectra and jitter

def dbc_to_density(level_dbc):
    """One-sided phase noise density (rad^2/Hz) of a single-sideband level in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, float) / 10)


def density_to_dbc(density):
    return 10 * np.log10(np.asarray(density, float) / 2)


def check_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise waves.MeasureError("a spectrum needs two or more points with one density each")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise waves.MeasureError("a spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise waves.MeasureError("a spectrum's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise waves.MeasureError("a spectrum's density must be positive")
    return frequency, density


def log_interp(frequency, density, at):
    """Density at the frequencies at, on straight lines between the points in log-log."""
    frequency, density = check_spectrum(frequency, density)
    at = np.asarray(at, float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise waves.MeasureError(f"asked from {at.min():.4g} to {at.max():.4g} Hz of a spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def integrate(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a density over [low, high], taken as a power law between adjacent points."""
    frequency, density = check_spectrum(frequency, density)
    if not low < high:
        raise waves.MeasureError("the band's low end must be below its high end")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    values = log_interp(frequency, density, edges)
    f1, f2, s1, s2 = edges[:-1], edges[1:], values[:-1], values[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    near = np.abs(slope + 1) < 1e-9
    power = np.where(near, 0.0, slope + 1)
    safe = np.where(near, 1.0, power)
    pieces = np.where(near, s1 * f1 * np.log(f2 / f1), s1 * f1 / safe * ((f2 / f1) ** power - 1))
    return float(np.sum(pieces))


def jitter_ps(variance, carrier=TARGET_HZ):
    """rms jitter in ps of an output phase variance in rad^2 at the carrier."""
    if not variance >= 0 or not math.isfinite(variance):
        raise waves.MeasureError(f"phase variance {variance!r} is not a finite non-negative number")
    return math.sqrt(variance) / (2 * math.pi * carrier) * 1e12


def fom_db(level_dbc, carrier, power_w, offset=RING_OFFSET_HZ):
    """Oscillator figure of merit in dB from its phase noise at offset, its frequency and its power."""
    if not power_w > 0 or not carrier > 0 or not offset > 0 or not math.isfinite(level_dbc):
        raise waves.MeasureError(f"no figure of merit for {level_dbc!r} dBc/Hz at {carrier!r} Hz and {power_w!r} W")
    return -level_dbc + 20 * math.log10(carrier / offset) - 10 * math.log10(power_w / 1e-3)


def shares(variances):
    """Each source's part of the total variance, in percent."""
    if not variances:
        raise waves.MeasureError("no source to share")
    for name, value in variances.items():
        if not math.isfinite(value) or value < 0:
            raise waves.MeasureError(f"source {name} has variance {value!r}")
    total = sum(variances.values())
    if not total > 0:
        raise waves.MeasureError("the sources add to no variance")
    return {name: value / total * 100 for name, value in variances.items()}


def largest(parts):
    """Name and value of the largest entry."""
    if not parts:
        raise waves.MeasureError("nothing to rank")
    name = max(parts, key=lambda key: parts[key])
    return name, parts[name]


# loop shaping

def loop_shapes(fit, band, vctrl, frequency, ratio=RATIO):
    """Squared magnitudes of the fitted loop's transfers from each noise input to the output phase.

    The inputs are the oscillator's own phase (rad), a phase at the PFD (rad at the reference, for the
    reference and the divider), the pump's noise current (A) and the noise voltage in series with the
    filter resistor (V).
    """
    shapes = {
        "vco": transfer.oscillator_to_output(fit, ratio, band, vctrl, frequency),
        "pfd": transfer.reference_to_output(fit, ratio, band, vctrl, frequency),
        "pump": transfer.pump_to_output(fit, ratio, band, vctrl, frequency),
        "filter": transfer.resistor_to_output(fit, ratio, band, vctrl, frequency),
    }
    shapes = {name: np.abs(np.asarray(value, complex)) ** 2 for name, value in shapes.items()}
    for name, value in shapes.items():
        if value.shape != np.shape(frequency) or not np.all(np.isfinite(value)):
            raise waves.MeasureError(f"the loop's {name} transfer is not a finite value at each frequency")
    return shapes


# sources at their inputs

def resistor_density(resistance, temperature_c):
    """Thermal noise voltage density (V^2/Hz) of a resistor."""
    if resistance <= 0 or temperature_c < -273.15:
        raise waves.MeasureError("a resistor's noise needs a positive resistance and temperature")
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def pump_density(white, flicker, duty):
    """Mean noise current density (A^2/Hz) of a pump on for a duty share of each reference period.

    White noise is cut by the duty, since it is sampled only while the switches are on. Flicker
    changes little within one on-time, so its low-frequency part is cut by the duty squared.
    """
    if not 0 < duty < 1:
        raise waves.MeasureError(f"pump duty {duty!r} is not between 0 and 1")
    return duty * np.asarray(white, float) + duty ** 2 * np.asarray(flicker, float)


def edge_density(jitter_s, reference=REFERENCE_HZ):
    """One-sided phase density (rad^2/Hz at the reference) of white edge jitter, one edge a period."""
    if not jitter_s >= 0:
        raise waves.MeasureError(f"edge jitter {jitter_s!r} is negative")
    return 2 * (2 * math.pi * reference * jitter_s) ** 2 / reference


def accumulation(phase_density, offset, carrier):
    """Jitter accumulation rate (s, variance over time) of white frequency noise seen at one offset."""
    return phase_density * (2 * math.pi * offset) ** 2 / (2 * (2 * math.pi * carrier) ** 2)


# pump noise run

def pump_noise(folder, vctrl):
    lines = [f".param vctrl={vctrl:.6f}"]
    noise_ring.check_solver(noise_ring.run_deck(PUMP_DECK, folder, "noise_pump_run.spice", lines, minutes=5))
    names, values = noise_ring.read_raw(Path(folder) / "noise_pump.raw")
    if "frequency" not in names:
        raise waves.MeasureError("the pump's noise plot has no frequency")
    devices = sorted({name[len("onoise_n."):].split(".")[0] + "." + name[len("onoise_n."):].split(".")[1]
                      for name in names if name.startswith(("onoise_n.xpump.", "onoise_n.xbias."))})
    if not any(device.startswith("xpump.") for device in devices):
        raise waves.MeasureError("the pump's noise plot has no pump device")
    frequency, white, flicker = noise_ring.device_noise(names, values, devices)
    return frequency, sum(white.values()), sum(flicker.values())


# the bench

def budget(spectra, shapes, frequency):
    """Output phase density of each source and its integrated variance over the band."""
    output, variances = {}, {}
    for name, (density, shape) in spectra.items():
        output[name] = np.asarray(density, float) * shapes[shape]
        variances[name] = integrate(frequency, output[name])
    return output, variances


def main():
    corner = waves.corner()
    folder = Path(corner["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    noise_ring.setup(corner, folder)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    def seconds():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    ring = noise_ring.vco_phase_noise(corner, folder, log)
    band, vctrl = ring["band"], ring["vctrl"]
    spent = [("ring", seconds())]

    fitted = fitting.check(fitting.fit_blocks(corner, folder / "fit", bands=[band]))
    spent.append(("fit", seconds()))
    grid = np.geomspace(LOW_HZ, HIGH_HZ, GRID_POINTS)
    shapes = loop_shapes(fitted, band, vctrl, grid)

    vco = log_interp(ring["offsets"], ring["phase_noise"], grid)
    pump_frequency, pump_white, pump_flicker = pump_noise(folder, vctrl)
    duty = fitted["pfd_reset_s"] * REFERENCE_HZ
    pump = log_interp(pump_frequency, pump_density(pump_white, pump_flicker, duty), grid)
    resistor = np.full(len(grid), resistor_density(fitted["r_ohm"], corner["temp"]))
    # the divider's and PFD's gates are taken to add jitter at the rate of the ring's own stages per unit of delay
    stages = np.sum(ring["per_device"][ring["local"]], axis=0)
    rate = accumulation(float(log_interp(ring["offsets"], stages, [HIGH_HZ])[0]), HIGH_HZ, ring["frequency"])
    edge = math.sqrt(rate * (fitted["divider_delay_s"] + 2 * fitted["pfd_delay_s"]))
    divider = np.full(len(grid), edge_density(edge))
    reference = np.full(len(grid), float(dbc_to_density(REFERENCE_FLOOR_DBC)))

    spectra = {"vco": (vco, "vco"), "pump": (pump, "pump"), "filter": (resistor, "filter"),
               "divider": (divider, "pfd"), "reference": (reference, "pfd")}
    output, variances = budget(spectra, shapes, grid)
    total = sum(variances.values())
    np.savetxt(folder / "noise_budget.txt", np.column_stack([grid, vco] + [output[name] for name in SOURCES]),
               header="offset_hz free_vco_rad2_hz " + " ".join(f"{name}_rad2_hz" for name in SOURCES))

    print("noise budget: an estimate from simulated sensitivities and device noise, not random jitter seen in a transient", flush=True)
    waves.report("jitter_ps", jitter_ps(total))
    for name, value in shares(variances).items():
        waves.report(f"share_{name}_pct", value)
    level = float(density_to_dbc(log_interp(ring["offsets"], ring["phase_noise"], [RING_OFFSET_HZ])[0]))
    waves.report("vco_1mhz_dbc", level)
    waves.report("ring_power_mw", ring["power_w"] * 1e3)
    waves.report("ring_fom_db", fom_db(level, ring["frequency"], ring["power_w"]))
    for name, value in ring["groups"].items():
        waves.report(f"share_{name}_pct", value)
    waves.report("ring_ghz", ring["frequency"] / 1e9)
    waves.report("band", band)
    waves.report("vctrl_v", vctrl)
    waves.report("pump_duty_pct", duty * 100)
    waves.report("edge_jitter_fs", edge * 1e15)
    _, predicted, measured = ring["slope"]
    waves.report("slope_check_pct", (measured / predicted - 1) * 100)
    spent.append(("budget", seconds()))
    waves.report("cpu_s", seconds())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu {used.ru_utime + used.ru_stime:.1f} s")
    log("cpu seconds at the end of " + ", ".join(f"{name} {value:.1f}" for name, value in spent))
    log("wall seconds of the fit, its blocks side by side: " + ", ".join(f"{name} {value:.1f}" for name, value in fitted["seconds"].items()))
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "noise bench", errors=(KeyError, ValueError,))
