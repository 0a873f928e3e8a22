import sys

import numpy as np

from tools.measure import MeasureError, finite, run_folder

STATES = {"balanced": 0, "one pair on": 1}
FORMS = {"floating": 0, "grounded": 1}


def return_ratio(driver_volts, load_volts, driver_current):
    """T from a unit series voltage probe (node voltages on either side) and a unit current probe into the load side.

    driver_current is the share of the injected current that flows through the series probe into the driver.
    """
    voltage_gain = -driver_volts / load_volts
    current_gain = driver_current / (1 - driver_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """The worst margin over every downward unity crossing, and the crossover frequency it belongs to."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs two or more rising frequencies")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # Start the phase in (-270, 90] degrees, so a loop that feeds back positively at low
    # frequency starts near -180 and reports a margin near or below zero.
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    worst = None
    for index in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        crossing = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    return worst


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 2:
        raise MeasureError(f"{path.name}: expected {columns} columns and two or more rows, found {table.shape}")
    return table


def case(folder, state, form):
    voltages = read_table(folder / f"voltage{state}{form}.txt", 5)
    currents = read_table(folder / f"current{state}{form}.txt", 3)
    if voltages.shape[0] != currents.shape[0] or not np.allclose(voltages[:, 0], currents[:, 0]):
        raise MeasureError(f"the two probe runs of case {state}-{form} swept different frequencies")
    driver = voltages[:, 1] + 1j * voltages[:, 2]
    load = voltages[:, 3] + 1j * voltages[:, 4]
    current = currents[:, 1] + 1j * currents[:, 2]
    gain = return_ratio(driver, load, current)
    margin, crossing = phase_margin(voltages[:, 0], gain)
    return finite(margin, "phase margin"), crossing, 20 * np.log10(abs(gain[0]))


def main():
    folder = run_folder()
    results = {(state, form): case(folder, state, form) for state in STATES.values() for form in FORMS.values()}
    worst = min(results, key=lambda key: results[key][0])
    print(f"phase_margin_deg = {results[worst][0]:.3f}")
    print(f"pm_floating_deg = {min(results[key][0] for key in results if key[1] == FORMS['floating']):.3f}")
    print(f"pm_grounded_deg = {min(results[key][0] for key in results if key[1] == FORMS['grounded']):.3f}")
    print(f"crossover_mhz = {results[worst][1] / 1e6:.3f}")
    print(f"loop_gain_db = {min(result[2] for result in results.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tian: {error}")
