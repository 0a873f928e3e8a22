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


def worst_tones(tones, frequencies=(120e6, 160e6, 200e6, 240e6)):
    """The smaller fundamental and the larger IM3 of a two-tone spectrum, keyed by frequency;
    frequencies are the lower IM3, the two tones and the upper IM3."""
    im3_low, low, high, im3_high = frequencies
    return min(tones[low], tones[high]), max(tones[im3_low], tones[im3_high])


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


# BLOCK EQUIVALENTS

def norton(open_x, test_x):
    """Per-side Norton equivalent at X from the transconductor's AC deck: open_x, the
    differential X voltage per volt of differential EMF with X open; test_x, the differential
    X voltage for 1 A into XP and out of XN. Returns (short-circuit current per side per
    volt of EMF, output impedance per side)."""
    impedance = test_x / 2
    if impedance == 0:
        raise MeasureError("the shared drain has no output impedance")
    return (open_x / 2) / impedance, impedance


def loaded_drain(open_x, open_pin, test_x, test_pin, y_load):
    """Current into the load at X and the pin voltage, both differential per volt of EMF,
    when each X carries the load admittance y_load per side: X falls to its open voltage over
    (1 + Z_out Y_L), and the load's current, a test current of -Y_L v_X, moves the pins by
    the reverse transfer of the test run."""
    current, impedance = norton(open_x, test_x)
    v_x = (open_x / 2) / (1 + impedance * y_load)
    return 2 * y_load * v_x, open_pin - y_load * v_x * test_pin


def gm_eff(open_x, open_pin, test_x, test_pin, y_load):
    """RF current into Cc per volt at the pins, both differential."""
    i_cc, v_pin = loaded_drain(open_x, open_pin, test_x, test_pin, y_load)
    if v_pin == 0:
        raise MeasureError("no RF voltage at the pins")
    return abs(i_cc / v_pin)


def parallel_rc(admittance, frequency):
    """R and C in parallel with this admittance at this frequency; both must be positive."""
    if not admittance.real > 0 or not admittance.imag > 0:
        raise MeasureError(f"an admittance of {admittance:.4g} S at {frequency / 1e6:.0f} MHz is no R || C")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def interpolate(frequencies, values, frequency):
    """Linear interpolation of complex or real values on rising frequencies, inside them."""
    frequencies = np.real(np.asarray(frequencies)).astype(float)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("interpolation needs two or more rising frequencies")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency / 1e6:.1f} MHz lies outside {frequencies[0] / 1e6:.1f} to "
                           f"{frequencies[-1] / 1e6:.1f} MHz")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(frequency, frequencies, values.real) + 1j * np.interp(frequency, frequencies, values.imag))
    return float(np.interp(frequency, frequencies, values))


# LINEARITY OF THE CASCADE

def cascade_intercept(first, second):
    """Input intercept amplitude of two blocks in cascade, each intercept referred to the RF
    input through the gains ahead of it.

    With x the EMF, the transconductor gives i = a1 x + a3 x^3 and the quad v = b1 i + b3 i^3,
    so v = a1 b1 x + (a3 b1 + b3 a1^3) x^3 + ...  Each block's intercept referred to the input
    is A1^2 = (4/3)|a1/a3| and A2^2 = (4/3)|b1/b3| / |a1|^2, the second through the Norton
    current per volt of EMF, and the cascade's is

        1 / A^2 = 1 / A1^2 + 1 / A2^2

    with the third-order terms added in phase, which bounds the intercept from below."""
    if not first > 0 or not second > 0:
        raise MeasureError("intercepts must be positive")
    return 1 / math.sqrt(1 / first**2 + 1 / second**2)


def emf_of_dbm(power_dbm):
    """EMF amplitude per side of a differential source behind 50 ohm a side with this
    available power, the inverse of emf_dbm."""
    return math.sqrt(10 ** (power_dbm / 10) * 1e-3 * 4 * SOURCE_OHM) * math.sqrt(2) / 2


def compression_point(powers_dbm, gains_db, drop_db=1.0):
    """Input power at which the gain first falls drop_db under its value at the lowest power,
    interpolated linearly in dB between the two levels around it; None when no level falls
    that far."""
    order = np.argsort(powers_dbm)
    powers = np.asarray(powers_dbm, dtype=float)[order]
    gains = np.asarray(gains_db, dtype=float)[order]
    if len(powers) < 2 or len(set(powers)) != len(powers):
        raise MeasureError("the compression needs two or more different input powers")
    drops = gains[0] - gains
    for i in range(1, len(powers)):
        if drops[i] >= drop_db:
            share = (drop_db - drops[i - 1]) / (drops[i] - drops[i - 1])
            return float(powers[i - 1] + share * (powers[i] - powers[i - 1]))
    return None


def largest(values):
    """The value of the largest magnitude, as (name, value)."""
    items = list(values.items())
    if not items:
        raise MeasureError("no values to choose from")
    return max(items, key=lambda item: abs(item[1]))
