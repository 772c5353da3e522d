"""Efficiency meter for the conv testbench.

Reads the waveform that the testbench writes, finds whole run-clock cycles, and integrates
the energy that enters at VIN and leaves at VOUT over them. With --start-after, the window
starts no earlier than the first rising clock edge after the first fire that follows that
time, which is where the testbench's first skip run ends once its output hold opens.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

COLUMNS = ("time", "v(clk)", "v(vin)", "i(vmeter_in)", "v(vout)", "i(vmeter_out)")
# the sum of the group lines, above half the clock's swing while any group fires
FIRED = "fired"


class MeterError(Exception):
    pass


@dataclass
class Reading:
    eff_pct: float
    vout_mean: float
    ripple_mv: float
    e_in_pj: float
    e_out_pj: float
    cycles: int
    skip_end_us: float = math.nan


def load(path):
    """The waveform as {column: array}; ngspice's wrdata with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeterError(f"{path}: no waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeterError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    if missing := [name for name in COLUMNS if name not in names]:
        raise MeterError(f"{path}: columns {', '.join(missing)} missing from the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeterError(f"{path}, line {number}: {len(words)} values where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeterError(f"{path}, line {number}: not a number") from None
    data = np.array(rows, dtype=float)
    if len(data) < 3 or not np.all(np.isfinite(data)):
        raise MeterError(f"{path}: too few points, or values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeterError(f"{path}: time does not rise monotonically")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_edges(time, clock, threshold=None):
    """Times at which the clock crosses half its swing (or threshold) going up, interpolated."""
    if threshold is None:
        threshold = 0.5 * (np.min(clock) + np.max(clock))
        if np.max(clock) - np.min(clock) < 0.1:
            raise MeterError("the clock does not toggle")
    above = clock >= threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[crossings]) / (clock[crossings + 1] - clock[crossings])
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def window(time, values, start, stop):
    """The samples between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return t, np.interp(t, time, values)


def first_fire(waves, after):
    """Time of the first rise of the fired column above half the clock's swing after a time."""
    if FIRED not in waves:
        raise MeterError(f"column {FIRED} missing, needed for the end of the first skip run")
    clock = waves["v(clk)"]
    time = waves["time"]
    rises = rising_edges(time, waves[FIRED], threshold=0.5 * (np.min(clock) + np.max(clock)))
    rises = rises[rises > after]
    if not len(rises):
        raise MeterError(f"no fire after {after * 1e6:.4g} us")
    return rises[0]


def measure(waves, settle=20, cycles=100, start_after=None):
    time = waves["time"]
    edges = rising_edges(time, waves["v(clk)"])
    first = settle
    skip_end = math.nan
    if start_after is not None:
        skip_end = first_fire(waves, start_after)
        first = max(settle, int(np.searchsorted(edges, skip_end)))
    if len(edges) < first + cycles + 1:
        raise MeterError(f"{len(edges)} rising clock edges, {first + cycles + 1} needed")
    start, stop = edges[first], edges[first + cycles]

    # both ammeters have their positive node on the side the current comes from
    t, vin = window(time, waves["v(vin)"], start, stop)
    _, iin = window(time, waves["i(vmeter_in)"], start, stop)
    _, vout = window(time, waves["v(vout)"], start, stop)
    _, iout = window(time, waves["i(vmeter_out)"], start, stop)
    e_in = trapezoid(vin * iin, t)
    e_out = trapezoid(vout * iout, t)
    if not e_in > 0:
        raise MeterError(f"input energy {e_in:.4g} J is not positive: check the input ammeter's sense")
    if not e_out > 0:
        raise MeterError(f"output energy {e_out:.4g} J is not positive: check the output ammeter's sense")

    inside = (time >= start) & (time <= stop)
    peak = max(np.max(waves["v(vout)"][inside]), np.max(vout))
    trough = min(np.min(waves["v(vout)"][inside]), np.min(vout))
    return Reading(eff_pct=100.0 * e_out / e_in, vout_mean=trapezoid(vout, t) / (stop - start),
                   ripple_mv=1e3 * (peak - trough), e_in_pj=1e12 * e_in, e_out_pj=1e12 * e_out, cycles=cycles,
                   skip_end_us=1e6 * skip_end)


def worst(readings):
    """The worst of several readings, figure by figure: least efficiency, largest ripple, mean farthest from 0.75 V."""
    if not readings:
        raise MeterError("no readings to compare")
    return {
        "eff_pct": min(reading.eff_pct for reading in readings),
        "ripple_mv": max(reading.ripple_mv for reading in readings),
        "vout_mean": max((reading.vout_mean for reading in readings), key=lambda value: abs(value - 0.75)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waveform", nargs="?", help="default: conv.dat in $SIGNOFF_DIR")
    parser.add_argument("--settle", type=int, default=20)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--start-after", type=float, default=None, metavar="SECONDS",
                        help="start the window after the first fire that follows this time")
    args = parser.parse_args(argv)
    path = args.waveform or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conv.dat"
    try:
        reading = measure(load(path), args.settle, args.cycles, args.start_after)
    except MeterError as error:
        print(f"meter: {error}", file=sys.stderr)
        return 1
    names = ["eff_pct", "vout_mean", "ripple_mv", "e_in_pj", "e_out_pj"]
    if args.start_after is not None:
        names.append("skip_end_us")
    for name in names:
        value = getattr(reading, name)
        if not math.isfinite(value):
            print(f"meter: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
