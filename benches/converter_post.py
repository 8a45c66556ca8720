#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# converter_post.py: figures of the whole-converter run
# ------------------------------------------------------------------------------
"""Reads converter.dat and run.log from $SIGNOFF_DIR and prints the figures."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, at, bits_to_code, crossings, error_pct,  # noqa: E402
                     int_packets, read_table, residue_error)

PERIOD = 200e-9
TAPS = 208
CODE_BITS = [f"v(code{bit})" for bit in range(15, -1, -1)]
COLUMNS = ["v(clk)", "v(pkt)", "v(res)", "v(sample)", "v(valid)", "v(xcore.int)", "v(xcore.hold)",
           "v(xcore.ramp)", "qpkt", "qin"] + CODE_BITS
# The controller's input bridge takes PKT and RES 0.1 ns after the clock
# crosses mid-supply; a residue decision near its threshold can resolve as
# late as that edge, so they are read just after it, as the controller does.
TAKEN = 0.2e-9
# The series switch is open 50 ns into a clock, so the packet of a clock is
# the charge into INT between those instants.
QUIET = 50e-9


def cpu_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not match:
        raise MeasureError("run.log has no analysis time")
    return float(match[1])


def analyse(wave, vdd, target=1):
    time = wave["time"]
    half = vdd / 2
    edges = crossings(time, wave["v(clk)"], half)
    samples = crossings(time, wave["v(sample)"], half, rising=False)
    if len(samples) < target + 2:
        raise MeasureError(f"only {len(samples)} samples in the run")

    # Packets, counted and transferred
    edges = edges[(edges > 5e-9) & (edges < time[-1] - PERIOD)]
    pkt = at(time, wave["v(pkt)"], edges + TAKEN) > half
    start, stop = samples[target], samples[target + 1]
    closing = (edges > start) & (edges <= stop)
    # The average packet is taken over the clocks of the conversion judged,
    # whose packets are exactly those that its code counts.
    # INT's own steps size the packets, as the switch's drain current does not
    # give the charge that stays on INT. The last clock of the conversion,
    # in which the hold shares INT, is counted but not sized.
    window = edges[(edges > start - PERIOD) & (edges <= stop)]
    inside = pkt[(edges > start - PERIOD) & (edges <= stop)]
    packet, charge = int_packets(at(time, wave["v(xcore.int)"], window[:-1] + QUIET),
                                 at(time, wave["qin"], window[:-1] + QUIET), inside[1:-1])
    counted = int(np.count_nonzero(pkt & closing))
    transferred = int(np.count_nonzero(charge > packet / 2)) + int(inside[-1])

    # Code of the target conversion
    valid = crossings(time, wave["v(valid)"], half)
    owner = np.searchsorted(samples, valid) - 2
    if target not in owner:
        raise MeasureError(f"no valid code of conversion {target}")
    when = valid[list(owner).index(target)] + 50e-9
    code = bits_to_code([at(time, wave[name], when) > half for name in CODE_BITS])
    charge_in = float(at(time, wave["qin"], stop) - at(time, wave["qin"], start))

    # Residue reads against HOLD
    reads, holds, taps = [], [], []
    for sample in samples:
        first = np.searchsorted(edges, sample - 5e-9)
        if first + TAPS + 1 >= len(edges):
            break
        steps = edges[first + 1:first + TAPS + 1]
        reads.append(int(np.count_nonzero(at(time, wave["v(res)"], steps + TAKEN) > half)))
        holds.append(float(at(time, wave["v(xcore.hold)"], edges[first] + 60e-9)))
        taps.append(at(time, wave["v(xcore.ramp)"], edges[first:first + TAPS] + 95e-9))
    spread, _ = residue_error(reads, holds, taps)
    if len(reads) < target + 2:
        raise MeasureError(f"only {len(reads)} residue reads in the run")
    arithmetic = code - (64 * counted + reads[target] - reads[target + 1])

    settled = time > samples[0]
    return {
        "error_pct": error_pct(code, charge_in, packet),
        "code": code,
        "packet_fc": packet * 1e15,
        "int_min_v": float(wave["v(xcore.int)"][settled].min()),
        "int_max_v": float(wave["v(xcore.int)"][settled].max()),
        "tap_min": min(reads),
        "tap_max": max(reads),
        "packets_counted": counted,
        "packets_transferred": transferred,
        "count_error": transferred - counted,
        "arith_error": arithmetic,
        "residue_err_steps": spread,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        wave = read_table(os.path.join(folder, "converter.dat"), ["time"] + COLUMNS)
        figures = analyse(wave, vdd)
        with open(os.path.join(folder, "run.log")) as stream:
            figures["cpu_s"] = cpu_seconds(stream.read())
    except (MeasureError, OSError) as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
