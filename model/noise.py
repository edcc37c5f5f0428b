"""Loop phase noise by source."""
import math

import numpy as np

from model import loop
from model.params import LoopParams


def responses(p: LoopParams, band, ratio, frequency):
    """H = G/(1+G) and E = 1/(1+G) of the loop, with its delay and the V-to-I pole."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g = loop.open_loop(p, band, ratio, s, loop.loop_delay(p, band, ratio))
    return g / (1 + g), 1 / (1 + g)


def vco_pole(p: LoopParams, frequency):
    """The V-to-I pole, which control-voltage noise passes on its way to the ring."""
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / p.vco_pole_hz)


def output_phase(p: LoopParams, band, ratio, frequency, pump_a2=None, control_v2=None,
                 ring_fm_hz2=None, ring_phase_rad2=None):
    """One-sided phase noise at the ring's output, rad^2/Hz, for each source given.

    pump_a2: the pump's current noise, one side's equivalent (A^2/Hz), referred to the
    reference as 2 pi / Icp and passed by N H. control_v2: noise of Vd (V^2/Hz), through the
    V-to-I pole and the ring's 2 pi Kvco / s, high-passed by E. ring_fm_hz2: frequency noise
    of the ring (Hz^2/Hz), integrated as 1/f and high-passed by E. ring_phase_rad2: the free
    ring's own phase noise, high-passed by E."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(frequency <= 0):
        raise ValueError("phase noise needs two positive frequencies or more")
    low, high = responses(p, band, ratio, frequency)
    result = {}
    given = {"pump": pump_a2, "control": control_v2, "ring_fm": ring_fm_hz2,
             "ring_phase": ring_phase_rad2}
    for name, spectrum in given.items():
        if spectrum is None:
            continue
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != frequency.shape or not np.all(np.isfinite(spectrum)) \
                or np.any(spectrum < 0):
            raise ValueError(f"the {name} spectrum needs one finite, non-negative value a frequency")
        if name == "pump":
            gain = ratio * np.abs(low) * 2 * math.pi / p.icp_a
        elif name == "control":
            gain = p.kvco_hz_per_v[band] / frequency * np.abs(vco_pole(p, frequency) * high)
        elif name == "ring_fm":
            gain = np.abs(high) / frequency
        else:
            gain = np.abs(high)
        result[name] = gain ** 2 * spectrum
    return result


def integrated_phase(frequency, spectrum, f_low, f_high):
    """Integral of a one-sided spectrum over [f_low, f_high], trapezoidal in log frequency.

    Between points the spectrum is taken as a power of frequency, so that 1/f^2 and
    1/f^3 slopes integrate exactly on a coarse grid."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise ValueError("the integral needs one spectrum value a frequency, two or more")
    if np.any(np.diff(frequency) <= 0) or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("the integral needs rising frequencies and finite, non-negative values")
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9) or f_high <= f_low:
        raise ValueError("the integration range lies outside the spectrum")
    inside = (frequency > f_low) & (frequency < f_high)
    grid = np.concatenate(([f_low], frequency[inside], [f_high]))
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(spectrum, floor)))
    values = np.exp(logs)
    total = 0.0
    for (f0, f1), (s0, s1) in zip(zip(grid, grid[1:]), zip(values, values[1:])):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, spectrum, f_low, f_high, carrier_hz):
    """RMS jitter in seconds of a one-sided phase spectrum (rad^2/Hz) over [f_low, f_high]."""
    return math.sqrt(integrated_phase(frequency, spectrum, f_low, f_high)) / (2 * math.pi * carrier_hz)


def ring_phase(frequency, sensitivity, white_a2, flicker_a2_hz, nodes):
    """Free-running phase noise of the ring from its impulse sensitivity, rad^2/Hz by part.

    sensitivity: phase shift per unit charge into one node (rad/C) at each of M points of
    the cycle. white_a2: the white noise current into that node at those points (A^2/Hz).
    flicker_a2_hz: the flicker noise current into it at 1 Hz (A^2, falling as 1/f), one row
    of M points a device. White noise adds over the cycle; each device's flicker moves slowly
    and adds with the cycle's mean of the sensitivity times its own noise amplitude. `nodes`
    equal, uncorrelated nodes add in power."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white_a2 = np.asarray(white_a2, dtype=float)
    flicker_a2_hz = np.atleast_2d(np.asarray(flicker_a2_hz, dtype=float))
    if sensitivity.ndim != 1 or sensitivity.size < 4 or white_a2.shape != sensitivity.shape \
            or flicker_a2_hz.shape[1] != sensitivity.size:
        raise ValueError("the ring's sensitivity and noise need four points of the cycle or more")
    if np.any(white_a2 < 0) or np.any(flicker_a2_hz < 0) or not np.all(np.isfinite(sensitivity)):
        raise ValueError("noise currents cannot be negative, nor a sensitivity infinite")
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    white = np.mean(sensitivity ** 2 * white_a2)
    flicker = np.sum(np.mean(sensitivity[None, :] * np.sqrt(flicker_a2_hz), axis=1) ** 2)
    return {"white": nodes * white / omega ** 2,
            "flicker": nodes * flicker / (omega / (2 * np.pi)) / omega ** 2}


def spot_dbc(frequency, spectrum, at_hz):
    """L(f) = S(f)/2 in dBc/Hz at one offset, from a one-sided phase spectrum (rad^2/Hz),
    taken as a power of frequency between its points."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise ValueError("the spot noise needs one spectrum value a frequency, two or more")
    if np.any(np.diff(frequency) <= 0) or np.any(spectrum <= 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("the spot noise needs rising frequencies and finite, positive values")
    if not frequency[0] * (1 - 1e-9) <= at_hz <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{at_hz:g} Hz lies outside the spectrum")
    level = np.interp(math.log(at_hz), np.log(frequency), np.log(spectrum))
    return 10 * level / math.log(10) - 10 * math.log10(2)


def ring_fom(l_dbc, f0_hz, power_w, offset_hz=1e6):
    """The oscillator's figure of merit, dBc/Hz:
    FoM = L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    for name, value in (("f0", f0_hz), ("power", power_w), ("offset", offset_hz)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"the figure of merit needs a positive {name}, not {value!r}")
    if not math.isfinite(l_dbc):
        raise ValueError("the figure of merit needs a finite L(f)")
    return l_dbc - 20 * math.log10(f0_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)
