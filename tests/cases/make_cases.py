"""Writes the meter's test waveforms in this folder, in the layout of ngspice's wrdata."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
PERIOD = 500e-9
HEADER = " ".join(["time", "v(clk)", "v(vin)", "i(vmeter_in)", "v(vout)", "i(vmeter_out)"])


def clock(time):
    """0.75 V, rising over 25 ns from a tenth of the period, falling likewise from 0.6."""
    phase = (time / PERIOD) % 1.0
    rise = np.clip((phase - 0.1) / 0.05, 0.0, 1.0)
    fall = np.clip((phase - 0.6) / 0.05, 0.0, 1.0)
    return 0.75 * (rise - fall)


def divider(cycles=130, points=40):
    """1 V across two equal 500 Ohm resistors, with a sine of 10 mV on the whole string."""
    time = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    vout = 0.5 + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    vin = 2 * vout
    current = vin / 1000.0
    return np.column_stack([time, clock(time), vin, current, vout, current])


def capacitor_ramp(cycles=130, points=40, capacitance=500e-12, load=37.5e3):
    """An ideal converter charging 500 pF from 0.74 to 0.76 V while it feeds 37.5 kOhm.

    The output ammeter carries the load current alone, and every joule that enters at the
    input reaches the output node, so the efficiency of the load is below 100% by exactly
    the energy stored in the capacitor over the window.
    """
    time = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    vout = 0.74 + 0.02 * time / time[-1]
    charge = capacitance * 0.02 / time[-1]
    vin = np.full_like(time, 0.30)
    iin = vout * (vout / load + charge) / vin
    return np.column_stack([time, clock(time), vin, iin, vout, vout / load])


def late_first_fire(cycles=130, points=40, first=8.0e-6):
    """The divider with a fired column: no group fires until the period that starts at 8 us,
    then one 50 ns firing a period, its rise a quarter of the way through the clock's low
    phase (half swing at 8.1125 us)."""
    data = divider(cycles, points)
    time = data[:, 0]
    phase = (time / PERIOD) % 1.0
    pulse = np.clip((phase - 0.2) / 0.05, 0.0, 1.0) - np.clip((phase - 0.3) / 0.05, 0.0, 1.0)
    fired = np.where(time >= first, 0.75 * pulse, 0.0)
    return np.column_stack([data, fired])


def write(name, data, cut=None, header=HEADER):
    text = header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data) + "\n"
    if cut is not None:
        text = text[:cut]
    (HERE / name).write_text(text)


def main():
    data = divider()
    write("divider.dat", data)

    swapped = data.copy()
    swapped[:, 3] *= -1
    write("divider_swapped_sign.dat", swapped)

    # cut in the middle of a line, inside the measured cycles
    whole = (HERE / "divider.dat").read_text()
    write("divider_truncated.dat", data, cut=int(len(whole) * 0.6) + 37)

    write("capacitor_ramp.dat", capacitor_ramp())

    write("late_first_fire.dat", late_first_fire(), header=HEADER + " fired")

    garbled = (HERE / "divider.dat").read_text().splitlines()
    garbled[3000] = garbled[3000].replace("e-", "x-", 1)
    (HERE / "divider_garbled.dat").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
