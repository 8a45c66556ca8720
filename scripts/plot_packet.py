#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_packet.py: packet charge against INT
# ------------------------------------------------------------------------------
"""Usage: plot_packet.py RUN_FOLDER WORK_FOLDER OUT.png TITLE

RUN_FOLDER is the folder of one corner of a signoff sim run whose cells
include packet, integrator and hold (header.spice and cells.spice).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from simulation import SimulationError, kit_cells, printed, run_deck  # noqa: E402

LEVELS = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60]
START_CLOCK = 2
FIRST_CLOCK = 5
SPACING = 3
INT_TARGET_PCT = 1.2

# ------------------------------------------------------------------------------
# Deck, times in ns
# ------------------------------------------------------------------------------
PERIOD = 200
EDGE = 20


def edge(clock):
    return EDGE + PERIOD * clock


def clocks():
    return [FIRST_CLOCK + SPACING * index for index in range(len(LEVELS))]


def decision_source():
    points = ["0 0"]
    for clock in [START_CLOCK] + clocks():
        start = edge(clock) + 5
        points.append(f"{start}n 0 {start + 1}n {{vdd}} {start + PERIOD}n {{vdd}} {start + PERIOD + 1}n 0")
    return "VDEC decs 0 PWL(" + "\n+ ".join(points) + ")"


def int_source():
    points = ["0 0.40"]
    level = 0.40
    for clock, next_level in zip(clocks(), LEVELS):
        step = edge(clock - 1) + 45
        points.append(f"{step}n {level:.2f} {step + 10}n {next_level:.2f}")
        level = next_level
    return "VINT intv 0 PWL(" + "\n+ ".join(points) + ")"


def measures():
    lines = []
    for index, clock in enumerate([START_CLOCK] + clocks()):
        lines.append(f"meas tran q{index} integ i(vint) from={edge(clock) + 50}n to={edge(clock + 1) + 50}n")
    for index in range(len(LEVELS) + 1):
        lines.append(f"let packet_fc_{index} = q{index}*1e15")
        lines.append(f"print packet_fc_{index}")
    return "\n".join(lines)


def deck(header, netlist):
    stop = edge(clocks()[-1] + 1) + 100
    return f"""photocount packet against INT
.include {header}
.include {netlist}
.include {kit_cells()}

* supplies, bias and the VS and stop divider stand-ins of the packet bench
VDDB  vddb  0 {{vdd}}
VDDP  vddp  0 {{vdd}}
VREFP vrefp 0 {{vref}}
VREFS vrefs 0 {{vref}}
RREF  vrefp vref 100
IBIAS vddb nbias 1u
XNB   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
Cwnb  nbias 0 20f
XRT   vrefs vs 0 sky130_fd_pr__res_high_po w=0.35 l=54.5
XRB   vs 0 0 sky130_fd_pr__res_high_po w=0.35 l=179.6
Cwvs  vs 0 20f
XRD1  vrefs vsd  0 sky130_fd_pr__res_high_po w=0.69 l=210.23
XRD2  vsd   vmid 0 sky130_fd_pr__res_high_po w=0.69 l=191.02
XRD3  vmid  0    0 sky130_fd_pr__res_high_po w=0.69 l=786.69
Cwvsd vsd 0 15f
Cwvmd vmid 0 15f

* clock and single decisions, INT stepped in the quiet clock before each
VCLK  clks 0 PULSE(0 {{vdd}} 19.5n 1n 1n 99n 200n)
RCLK  clks clkr 1k
XBUF1 clkr 0 0 vddb vddb clkb sky130_fd_sc_hd__inv_2
XBUF2 clkb 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2
Cwclk clk 0 10f
{decision_source()}
RDEC  decs dec 1k
Cwdec dec 0 5f

* packet, integrator and hold
XPKT  clk dec int vref vs vsd vmid nbias pkt vddp 0 packet
Cwpkt pkt 0 10f
XLOAD pkt 0 0 vddb vddb pktl sky130_fd_sc_hd__inv_1
XINT  int 0 integrator
XHLD  int samp hold vddb 0 hold
RSAMP samp 0 1k
Cwint int 0 20f
RINT  int intv 1k
{int_source()}

.control
set num_threads=1
save i(vint)
tran 0.1n {stop}n 0 1n
{measures()}
.endc
.end
"""


def simulate(run_folder, work_folder):
    run_folder = os.path.abspath(run_folder)
    work_folder = os.path.abspath(work_folder)
    os.makedirs(work_folder, exist_ok=True)
    text = deck(os.path.join(run_folder, "header.spice"), os.path.join(run_folder, "cells.spice"))
    log = run_deck(work_folder, "packet_int", text)
    charges = [printed(log, f"packet_fc_{index}") for index in range(len(LEVELS) + 1)]
    if not all(300 < charge < 900 for charge in charges):
        raise SimulationError(f"packet charges out of reason: {charges}")
    return charges[0], np.array(charges[1:])


def plot(charges, out, title):
    levels = np.array(LEVELS)
    reference = charges[0]
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(levels, charges, "o-", lw=1.0, ms=4)
    axes.set_xlabel("INT (V)")
    axes.set_ylabel("packet charge (fC)")
    axes.grid(alpha=0.3)

    percent = axes.secondary_yaxis("right", functions=(lambda q: 100 * (q / reference - 1),
                                                       lambda p: reference * (1 + p / 100)))
    percent.set_ylabel("against the packet at 0.25 V (%)")
    for target in (-INT_TARGET_PCT, INT_TARGET_PCT):
        axes.axhline(reference * (1 + target / 100), color="r", ls="--", lw=0.8)
    axes.text(0.6, reference * (1 - INT_TARGET_PCT / 100), "target at 0.60 V ", color="r",
              fontsize=7, ha="right", va="bottom")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        start, charges = simulate(argv[1], argv[2])
    except (SimulationError, OSError, ValueError) as error:
        print(f"plot_packet: {error}", file=sys.stderr)
        return 1
    print(f"plot_packet: first packet at INT 0.40 V = {start:.5g} fC")
    for level, charge in zip(LEVELS, charges):
        print(f"plot_packet: INT {level:.2f} V  packet = {charge:.5g} fC")
    print(f"plot_packet: 0.60 V against 0.25 V = {100 * (charges[-1] / charges[0] - 1):.3g} %")
    plot(charges, argv[3], argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
