"""Measures the controller's supply charge per event on transistors and writes benches/ctrl_draw.spice.

The ctrl testbench runs the synthesised netlist beside the co-simulated model under four
decision patterns at each corner. The leakage comes from the pattern with no strobe, and
the charge of a strobe, of a changed gear bit and of a changed port bit from the three
clocked patterns, whose event counts the model reports.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# the locked corners, by the kit's lv NMOS corner parameter and the temperature
CORNERS = {
    "tt": {"ctl": 1.2080, "temp": 27, "vdd": 0.75},
    "slow_cold": {"ctl": 0.4939, "temp": 0, "vdd": 0.70},
    "fast_hot": {"ctl": 1.4310, "temp": 70, "vdd": 0.80},
}
IDLE, QUIET, ALTERNATE, BUSY = 1, 2, 3, 4
EVENT_TIME = 20e-9
WINDOW = 2e-6
FIGURE = re.compile(r"(\w+)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:,|$)")


def read_runs(output):
    runs = {}
    for line in output.splitlines():
        head, _, figures = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[0] != "ctrl":
            continue
        pattern = re.search(r"pattern=(\d+)", head)
        if pattern is None:
            continue
        values = {name: float(value) for name, value in FIGURE.findall(figures)}
        runs[(words[1], int(pattern[1]))] = values
    return runs


def fit(runs, corner):
    vdd = CORNERS[corner]["vdd"]
    try:
        idle = runs[(corner, IDLE)]
        clocked = [runs[(corner, pattern)] for pattern in (QUIET, ALTERNATE, BUSY)]
    except KeyError as missing:
        raise SystemExit(f"ctrl_draw: no ctrl run for {missing} in the output")

    # power = vdd^2 (g + sum of C n / window)
    leak = idle["p_uw"] * 1e-6 / vdd**2
    counts = np.array([[run["strobes"], run["gear_bits"], run["port_bits"]] for run in clocked])
    energy = np.array([run["p_uw"] * 1e-6 * WINDOW - idle["p_uw"] * 1e-6 * WINDOW for run in clocked])
    charges = np.linalg.solve(counts, energy / vdd**2)
    if np.any(charges < 0):
        raise SystemExit(f"ctrl_draw: negative charge at {corner}: {charges}")
    return leak, charges


def draw_file(table):
    lines = [
        "* weald_ctrl_draw",
        "* Written by scripts/ctrl_draw.py (make ctrl-draw) from the ctrl testbench on transistors.",
        "* The controller's supply current as the co-simulated model's events ask for it: a",
        "* conductance for leakage, and per strobe, per changed gear bit and per changed port bit",
        "* the capacitance whose charge at VDD the synthesised netlist took. A corner that is not in",
        "* the table raises NODRAW, which the testbenches treat as a failed run.",
        ".subckt weald_ctrl_draw VDD VSS WINDOW GEAR0 GEAR1 PORT0 PORT1 PORT2 PORT3 NODRAW",
        f".param event_time={EVENT_TIME:.3g}",
        "bgear gear VSS v=v(GEAR0) + 2*v(GEAR1)",
        "bport port VSS v=v(PORT0) + 2*v(PORT1) + 4*v(PORT2) + 8*v(PORT3)",
    ]
    terms = []
    for name, (leak, charges) in table.items():
        corner = CORNERS[name]
        lines.append(f"* {name}")
        lines.append(f".param {name}_match={{abs(sg13g2_lv_nmos_ctl - {corner['ctl']}) < 0.01}}")
        lines.append(f".param {name}_leak={leak:.4e} {name}_strobe={charges[0]:.4e} "
                     f"{name}_gear={charges[1]:.4e} {name}_port={charges[2]:.4e}")
        terms.append((f"({name}_match && abs(temper - {corner['temp']}) < 0.5)", name))

    lines.append("vdraw VDD supply 0")
    lines.append("* The draw is zero at the operating point and comes in from 10 to 14 ns, before the first")
    lines.append("* strobe can end, so that the operating point is the circuit's alone: with the leakage in it,")
    lines.append("* conv at slow_cold, 3:1, 0.30 V found no operating point (doc/notes/top-operating-point-draw.md).")
    lines.append("vdraw_on draw_on VSS pwl(0 0 10n 0 14n 1)")
    current = "+ 0"
    for condition, name in reversed(terms):
        current = (f"+ {condition} ? {name}_leak + ({name}_strobe + {name}_gear*v(gear)"
                   f" + {name}_port*v(port))*v(WINDOW)/event_time :\n{current}")
    lines.append("bdraw supply VSS i=v(draw_on)*v(supply)*(")
    lines.extend(current.splitlines())
    lines.append("+ )")
    known = " || ".join(condition for condition, _ in terms)
    lines.append(f"bknown known VSS v=({known}) ? 1 : 0")
    lines.append("bnodraw VSS NODRAW i=v(known) > 0.5 ? 0 : 2u")
    lines.append(".ends weald_ctrl_draw")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/weald.toml")
    parser.add_argument("--out", default="build/ctrl_draw")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--draw", default="benches/ctrl_draw.spice")
    parser.add_argument("--blank", action="store_true", help="write a table of zeros, to start from")
    parser.add_argument("--read", help="the saved output of an earlier signoff sim in place of a new one")
    args = parser.parse_args()

    if args.blank:
        Path(args.draw).write_text(draw_file({name: (0.0, np.zeros(3)) for name in CORNERS}))
        return

    if args.read:
        output = Path(args.read).read_text()
    else:
        command = ["signoff", "sim", args.config, "ctrl", "--corner", ",".join(CORNERS),
                   "--at", f"pattern={IDLE},{QUIET},{ALTERNATE},{BUSY}", "-j", str(args.jobs), "--out", args.out]
        # The run exits non-zero while the table is stale, because the ctrl_draw_model row then
        # misses, so a run counts as failed only where it gave no figures.
        result = subprocess.run(command, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        output = result.stdout
    runs = read_runs(output)
    table = {name: fit(runs, name) for name in CORNERS}
    Path(args.draw).write_text(draw_file(table))
    for name, (leak, charges) in table.items():
        vdd = CORNERS[name]["vdd"]
        print(f"{name}: leakage {leak * vdd**2 * 1e9:.1f} nW, strobe {charges[0] * vdd * 1e15:.1f} fC, "
              f"gear bit {charges[1] * vdd * 1e15:.1f} fC, port bit {charges[2] * vdd * 1e15:.1f} fC")


if __name__ == "__main__":
    main()
