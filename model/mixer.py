import math

import numpy as np

from tools.measure import MeasureError

# Currents and voltages are differential (P side less N side) unless a name says per side,
# and impedances are per side.

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 100.0


def conversion_gain(gm_eff, eta_q, z_if):
    """G = (2/pi) gm_eff eta_q Z_IF, IF volts per RF volt at the pins."""
    return (2 / math.pi) * gm_eff * eta_q * z_if


def db20(ratio):
    if not ratio > 0:
        raise MeasureError(f"a gain of {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def eta_q(i_if_channel, i_cc):
    """Share of the ideal commutated current (2/pi of the RF current through Cc) that the
    switch channels deliver to the IF."""
    return abs(i_if_channel) / ((2 / math.pi) * abs(i_cc))


def tone(samples, step, frequency):
    """Complex amplitude of one tone in evenly spaced samples that span whole periods of it."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    periods = count * step * frequency
    if count < 8 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"{count} samples of {step} s do not span whole periods of {frequency} Hz")
    phase = np.exp(-2j * np.pi * frequency * step * np.arange(count))
    return 2 * np.sum(samples * phase) / count


def windowed_tone(samples, step, frequency):
    """Complex amplitude of one tone through a Hann window over whole periods of the record.
    Tones two or more bins away leak nothing into it, and a slow drift little."""
    samples = np.asarray(samples, dtype=float)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(samples)) / len(samples))
    return tone(samples * window, step, frequency) / np.mean(window)


def resample(time, values, start, step, count):
    """Values interpolated onto start + k step, k < count, inside the simulated span."""
    time = np.asarray(time, dtype=float)
    grid = start + step * np.arange(count)
    if len(time) < 2 or grid[0] < time[0] - step * 1e-3 or grid[-1] > time[-1] + step * 1e-3:
        raise MeasureError(f"the run does not cover {grid[0]:.4g} to {grid[-1]:.4g} s")
    return np.interp(grid, time, np.asarray(values, dtype=float))


def frozen_phases(count):
    """LO phases over half a period, evenly spaced in time, for frozen-state averages."""
    return [math.pi * (k + 0.5) / count for k in range(count)]


def frozen_gate_drive(amplitude, phase):
    """Differential gate voltage of a frozen LO phase, from the gate amplitude with the LO running."""
    return amplitude * math.cos(phase)


def time_average(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to average")
    return sum(values) / len(values)


def impedance_from_admittances(admittances):
    """Per-side IF impedance of a switching quad: the inverse of the time-averaged admittance."""
    return 1 / time_average(admittances)


def quasi_static_eta(if_transfers, phases, gm_eff):
    """eta_q if the quad followed the LO at once: the LO fundamental of the frozen-phase IF
    current per RF volt, sampled evenly over half a period (the other half is its negative),
    over (2/pi) gm_eff."""
    fundamental = 2 * time_average(x * math.cos(phase) for x, phase in zip(if_transfers, phases))
    return abs(fundamental) / 2 / ((2 / math.pi) * gm_eff)


def steering(i_if_channel, i_switched):
    """Share of a pair's current through the switch whose drain is IFP, from the IF current
    over the current entering the switch pairs: -1 is none, +1 is all."""
    return (1 + (i_if_channel / i_switched).real) / 2


def quad_states(per_phase):
    """The frozen phases nearest the balanced state and farthest from it, by steering."""
    if not per_phase:
        raise MeasureError("no frozen phases")
    balanced = min(per_phase, key=lambda state: abs(state["steering"] - 0.5))
    switched = max(per_phase, key=lambda state: abs(state["steering"] - 0.5))
    return balanced, switched


def division(i_switched, i_cc):
    """Share of the RF current through Cc that enters the switch channels."""
    return abs(i_switched) / abs(i_cc)


def two_tone_coefficients(amplitudes, fundamentals, intermods):
    """a1 and a3 of y = a1 x + a3 x^3 from the output amplitudes of two equal tones at two or
    more input amplitudes A: the fundamental is |a1 A + (9/4) a3 A^3| and the IM3 is
    (3/4) |a3| A^3. |a3| is the geometric mean over the amplitudes; a1 and the sign of a3
    come from a straight-line fit of fundamental / A against A^2."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or len(set(amplitudes)) != len(amplitudes):
        raise MeasureError("the fit needs two or more different tone amplitudes")
    if min(fundamentals) <= 0 or min(intermods) <= 0:
        raise MeasureError("tone amplitudes must be positive")
    a3_size = float(np.exp(np.mean(np.log(np.asarray(intermods) / (0.75 * amplitudes**3)))))
    slope, a1 = np.polyfit(amplitudes**2, np.asarray(fundamentals) / amplitudes, 1)
    return float(a1), math.copysign(a3_size, slope / 2.25 if a1 > 0 else -slope)


def worst_tones(tones):
    """The smaller fundamental and the larger IM3 of a two-tone spectrum, keyed by frequency:
    tones 160 and 200 MHz, IM3 at 120 and 240 MHz."""
    return min(tones[160e6], tones[200e6]), max(tones[120e6], tones[240e6])


def im3_slope(amplitudes, intermods):
    """dB of IM3 per dB of input between the smallest and largest amplitude; 3 for a cubic."""
    low, high = np.argmin(amplitudes), np.argmax(amplitudes)
    return math.log(intermods[high] / intermods[low]) / math.log(amplitudes[high] / amplitudes[low])


def intercept_amplitude(a1, a3):
    """Input amplitude per tone at which the extrapolated IM3 equals the fundamental."""
    return math.sqrt(4 / 3 * abs(a1 / a3))


def emf_dbm(amplitude_per_side):
    """Available power in dBm of a tone whose EMF is this amplitude on each side, 180 degrees
    apart, behind 50 ohm on each side."""
    emf_rms = 2 * amplitude_per_side / math.sqrt(2)
    return 10 * math.log10(emf_rms**2 / (4 * SOURCE_OHM) / 1e-3)


def source_noise_density():
    """Differential EMF noise density of the two 50 ohm source halves at 290 K, V^2/Hz."""
    return 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM


def noise_figure_dsb(if_gain, rf_transfer, rf_added, if_added, harmonic_weight=1 / 9):
    """DSB noise figure in dB.

    if_gain:       IF volts per volt of Cc current at the LO's fundamental, Z_IF eta_q (2/pi)
    rf_transfer:   |Cc current / source EMF|^2 at (f_LO + f_IF, f_LO - f_IF, 3 f_LO + f_IF, 3 f_LO - f_IF)
    rf_added:      Cc current noise of the RF-side devices at the same four frequencies, A^2/Hz
    if_added:      IF output noise of every other device, time-averaged over frozen phases, V^2/Hz
    The third LO harmonic converts with harmonic_weight of the fundamental's power (1/9 for
    hard switching); the source's noise there counts as added noise."""
    source = source_noise_density()
    weights = [1, 1, harmonic_weight, harmonic_weight]
    wanted = if_gain**2 * source * (rf_transfer[0] + rf_transfer[1])
    total = if_gain**2 * sum(w * (added + source * transfer)
                             for w, added, transfer in zip(weights, rf_added, rf_transfer)) + if_added
    if not wanted > 0 or not total > 0:
        raise MeasureError("the noise densities are not positive")
    return 10 * math.log10(total / wanted)


def pelgrom_sigma(coefficient_um, width_m, length_m):
    """Mismatch of one device, the kit's coefficient over the root of its area in um^2."""
    return coefficient_um / math.sqrt(width_m * length_m * 1e12)


def offset_sigma(sensitivities, sigmas):
    """Root sum of each device's threshold sigma times the IF offset's sensitivity to it."""
    if len(sensitivities) != len(sigmas) or not sigmas:
        raise MeasureError("one sensitivity for each device is needed")
    return math.sqrt(sum((s * sigma) ** 2 for s, sigma in zip(sensitivities, sigmas)))


def worst(values, lowest=True):
    """The lowest (or highest) of named values, as (name, value)."""
    items = list(values.items())
    if not items:
        raise MeasureError("no values to choose from")
    pick = min if lowest else max
    return pick(items, key=lambda item: item[1])
