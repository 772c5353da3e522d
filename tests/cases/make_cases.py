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


def write(name, data, cut=None):
    text = HEADER + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data) + "\n"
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

    garbled = (HERE / "divider.dat").read_text().splitlines()
    garbled[3000] = garbled[3000].replace("e-", "x-", 1)
    (HERE / "divider_garbled.dat").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
