#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise.py: noise estimate against input current
# ------------------------------------------------------------------------------
"""Usage: plot_noise.py NOISE_RUN_FOLDER WORK_FOLDER OUT.png TITLE

NOISE_RUN_FOLDER is the tt folder of a signoff sim run of the noise bench.
"""

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import noise  # noqa: E402
from simulation import SimulationError, mim_capacitance, printed  # noqa: E402

CURRENTS = [10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6]
NOISE_LIMIT = 12000


def header_temperature(header):
    with open(header) as stream:
        found = re.findall(r"(?im)^\.temp\s+(\S+)", stream.read())
    if len(found) != 1:
        raise SimulationError(f"no single .temp in {header}")
    return float(found[0])


def sweep(run_folder, work_folder):
    run_folder = os.path.abspath(run_folder)
    work_folder = os.path.abspath(work_folder)
    header = os.path.join(run_folder, "header.spice")
    netlist = os.path.join(run_folder, "cells.spice")
    with open(os.path.join(run_folder, "command.log")) as stream:
        bench = stream.read()
    with open(netlist) as stream:
        cells = stream.read()
    temperature = header_temperature(header)
    comparator = printed(bench, "comparator_noise_uv") * 1e-6
    integrator = printed(bench, "c_int_pf") * 1e-12
    hold = printed(bench, "c_hold_pf") * 1e-12
    packet = mim_capacitance(cells, "packet", "TOP")
    ramp = mim_capacitance(cells, "ramp", "RAMP")
    stop = [mim_capacitance(cells, "packet", node) for node in ("G1", "VB")]

    # The readout parts do not depend on the current, so only the front end
    # is simulated again. C_INT and C_HOLD are taken from the bench's run.
    os.makedirs(work_folder, exist_ok=True)
    rows = []
    for current in CURRENTS:
        front = noise.frontend_variance(work_folder, header, netlist, current)
        rows.append(noise.budget(temperature, front, comparator, packet=packet, hold=hold,
                                 integrator=integrator, ramp=ramp, stop=stop, photocurrent=current))

    # The 10 nA point must give the bench's own total.
    reference = printed(bench, "total_e")
    if abs(rows[0]["total_e"] / reference - 1) > 2e-3:
        raise SimulationError(f"the sweep gives {rows[0]['total_e']:.5g} e- at 10 nA, the bench {reference:.5g}")
    return rows


def plot(rows, out, title):
    current = np.array(CURRENTS) * 1e9
    readout = [math.sqrt(row["hold_e"] ** 2 + row["comparator_e"] ** 2 + row["ramp_e"] ** 2) for row in rows]
    shot = np.sqrt(np.array(CURRENTS) * noise.CONVERSION / noise.ELECTRON)

    figure, axes = plt.subplots(figsize=(7, 4))
    axes.loglog(current, [row["total_e"] for row in rows], "o-", lw=1.2, ms=4, label="total estimate")
    axes.loglog(current, [row["frontend_e"] for row in rows], "s-", lw=0.8, ms=3, label="front end (.noise)")
    axes.loglog(current, readout, "^-", lw=0.8, ms=3, label="hold, residue comparator and ramp")
    axes.loglog(current, [row["packet_e"] for row in rows], "v-", lw=0.8, ms=3, label="packets (kT/C)")
    axes.loglog(current, [row["stop_e"] for row in rows], "^-", lw=0.8, ms=3, label="packet stop (auto-zero kT/C)")
    axes.loglog(current, shot, "k--", lw=0.8, label="input shot noise (not in the estimate)")
    axes.plot([current[0]], [NOISE_LIMIT], "rx", ms=8, label="limit at 10 nA")
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("noise of a code (e- rms)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = sweep(argv[1], argv[2])
    except (SimulationError, OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    for current, row in zip(CURRENTS, rows):
        print(f"plot_noise: {current * 1e9:6g} nA  frontend_e = {row['frontend_e']:.5g}  "
              f"packet_e = {row['packet_e']:.5g}  total_e = {row['total_e']:.5g}")
    plot(rows, argv[3], argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
