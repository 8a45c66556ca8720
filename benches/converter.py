#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# converter.py: whole-converter run and its model agreement
# ------------------------------------------------------------------------------
"""Runs the converter deck on this corner's cells, and at 500 nA the model beside it.

The model's block simulations run in their own folder while the converter
runs, each on one thread, so that one bench makes both codes of the agreement
without a second whole-converter run.
"""

import os
import re
import subprocess
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from measure import (MeasureError, agreement_pct, at, bits_to_code, crossings, error_pct,  # noqa: E402
                     group_reads, int_packets, read_table, residue_error, wrong_decisions)
from simulation import (SimulationError, command_paths, kit_cells, mim_capacitance, printed, run_deck,  # noqa: E402
                        si_value)

DEFAULT_CURRENT = "500n"
AGREEMENT_CURRENT = 500e-9

PERIOD = 200e-9
TAPS = 208
CODE_BITS = [f"v(code{bit})" for bit in range(15, -1, -1)]
COLUMNS = ["v(clk)", "v(pkt)", "v(res)", "v(sample)", "v(ren)", "v(valid)", "v(ovr)", "v(xcore.int)",
           "v(xcore.hold)", "v(xcore.ramp)", "v(xcore.vth)", "v(xcore.dec)", "qin"] + CODE_BITS
# The controller's input bridge takes PKT and RES 0.1 ns after the clock
# crosses mid-supply; a residue decision near its threshold can resolve as
# late as that edge, so they are read just after it, as the controller does.
TAKEN = 0.2e-9
# The series switch is open 50 ns into a clock, so the packet of a clock is
# the charge into INT between those instants.
QUIET = 50e-9
# A decision is read at the end of its own half clock.
SETTLED = 95e-9
# Decisions are judged beyond the comparators' offsets and kicks.
MARGIN = 10e-3
# A packet lifts INT by 75 mV or more at every corner, and INT droops by
# less than 75 mV a clock at full scale, so a rise of 30 mV above the
# quiet droop is a transfer.
JUMP = 30e-3


def cpu_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not match:
        raise MeasureError("the converter log has no analysis time")
    return float(match[1])


def decisions(wave, half, edges, falls, start):
    """Decisions of both comparators after reset that disagree with their inputs."""
    time = wave["time"]
    rises = edges[(edges > start) & (edges < time[-1] - PERIOD)]
    overdrive = at(time, wave["v(xcore.vth)"], rises) - at(time, wave["v(xcore.int)"], rises)
    decided = at(time, wave["v(xcore.dec)"], rises + SETTLED) > half
    wrong_decision, _ = wrong_decisions(overdrive, decided, MARGIN)

    reads = falls[(falls > start) & (falls < time[-1] - PERIOD) & (at(time, wave["v(ren)"], falls) > half)]
    overdrive = at(time, wave["v(xcore.hold)"], reads) - at(time, wave["v(xcore.ramp)"], reads)
    decided = at(time, wave["v(res)"], reads + PERIOD / 2 + TAKEN) > half
    wrong_residue, _ = wrong_decisions(overdrive, decided, MARGIN)
    return {
        "wrong_decisions": wrong_decision + wrong_residue,
        "wrong_decision_comparator": wrong_decision,
        "wrong_residue_comparator": wrong_residue,
        "decisions_checked": len(rises) + len(reads),
    }


def residue_reads(wave, half, falls, start):
    """Each whole read after reset: its residue, the held voltage and the taps as compared."""
    time = wave["time"]
    evaluations = falls[(falls > start) & (at(time, wave["v(ren)"], falls) > half)]
    reads, holds, taps = [], [], []
    for run in group_reads(evaluations[evaluations < time[-1] - PERIOD], PERIOD, TAPS):
        reads.append(int(np.count_nonzero(at(time, wave["v(res)"], run + PERIOD / 2 + TAKEN) > half)))
        holds.append(float(at(time, wave["v(xcore.hold)"], run[0] - 5e-9)))
        taps.append(at(time, wave["v(xcore.ramp)"], run - 5e-9))
    if not reads:
        raise MeasureError("no whole residue read in the run")
    return reads, holds, taps


def hold_share(netlist):
    """C_HOLD over C_INT from the MIM units of the cells.

    INT plus this share of HOLD keeps its charge when the hold joins or
    leaves INT.
    """
    with open(netlist) as stream:
        cells = stream.read()
    return mim_capacitance(cells, "hold", "HOLD") / mim_capacitance(cells, "integrator", "INT")


def conversion(wave, half, edges, samples, reads, target, share):
    """Code of the target conversion against its input charge and its own packets."""
    time = wave["time"]
    pkt = at(time, wave["v(pkt)"], edges + TAKEN) > half
    start, stop = samples[target], samples[target + 1]
    closing = (edges > start) & (edges <= stop)
    counted = int(np.count_nonzero(pkt & closing))

    # Packets from INT's own steps after reset. The clocks in which the hold
    # joins or leaves INT are not used to size a packet, because their
    # steps land on C_INT + C_HOLD.
    after = (edges > samples[0] - PERIOD / 2) & (edges < time[-1] - PERIOD)
    clocks = edges[after]
    flags = pkt[after][1:]
    instants = clocks + QUIET
    steps = np.diff(at(time, wave["v(xcore.int)"], instants))
    shared = steps + share * np.diff(at(time, wave["v(xcore.hold)"], instants))
    photo = np.diff(at(time, wave["qin"], instants))
    hold_edges = np.concatenate([samples, crossings(time, wave["v(sample)"], half)])
    keep = np.array([not np.any((hold_edges > begin) & (hold_edges <= end))
                     for begin, end in zip(instants[:-1], instants[1:])])

    valid = crossings(time, wave["v(valid)"], half)
    owner = np.searchsorted(samples, valid) - 2
    if target not in owner:
        raise MeasureError(f"no valid code of conversion {target}")
    when = valid[list(owner).index(target)] + 50e-9
    code = bits_to_code([at(time, wave[name], when) > half for name in CODE_BITS])
    if len(reads) < target + 2:
        raise MeasureError(f"only {len(reads)} residue reads in the run")
    figures = {
        "code": code,
        "ovr": int(at(time, wave["v(ovr)"], when) > half),
        "packets_counted": counted,
        "arith_error": code - (64 * counted + reads[target] - reads[target + 1]),
    }

    # Transfers are told from INT's droop in clocks without a packet, so a
    # run above full scale, with a packet in every clock, has no count check.
    quiet = keep & ~flags
    if np.any(quiet):
        moved = shared - np.median(shared[quiet]) > JUMP
        inside = (clocks[1:] > start) & (clocks[1:] <= stop)
        transferred = int(np.count_nonzero(moved & inside))
        figures["packets_transferred"] = transferred
        figures["count_error"] = transferred - counted

    # The packet is sized where two packets or more landed after reset, so
    # a run with one packet a conversion is judged on its code arithmetic,
    # count and reads alone.
    if np.any(quiet) and np.count_nonzero(flags[keep]) >= 2:
        volts = np.concatenate([[0.0], np.cumsum(steps[keep])])
        charge = np.concatenate([[0.0], np.cumsum(photo[keep])])
        packet, _ = int_packets(volts, charge, flags[keep])
        charge_in = float(at(time, wave["qin"], stop) - at(time, wave["qin"], start))
        figures["packet_fc"] = packet * 1e15
        figures["error_pct"] = error_pct(code, charge_in, packet)
    return figures


def analyse(wave, vdd, share, target=0):
    time = wave["time"]
    half = vdd / 2
    edges = crossings(time, wave["v(clk)"], half)
    edges = edges[edges > 5e-9]
    falls = crossings(time, wave["v(clk)"], half, rising=False)
    samples = crossings(time, wave["v(sample)"], half, rising=False)
    if len(samples) < 2:
        raise MeasureError(f"only {len(samples)} samples in the run")
    start = samples[0]

    figures = decisions(wave, half, edges, falls, start)
    reads, holds, taps = residue_reads(wave, half, falls, start)
    spread, _ = residue_error(reads, holds, taps)
    settled = time > start
    figures |= {
        "int_min_v": float(wave["v(xcore.int)"][settled].min()),
        "int_max_v": float(wave["v(xcore.int)"][settled].max()),
        "tap_min": min(reads),
        "tap_max": max(reads),
        "residue_err_steps": spread,
    }

    # The code is judged where the run reaches it
    if len(samples) >= target + 2 and len(reads) >= target + 2:
        figures |= conversion(wave, half, edges, samples, reads, target, share)
    return figures


def deck(header, netlist, current):
    """The converter deck on this corner's header and cells, at one input current."""
    with open(os.path.join(HERE, "converter.sp")) as stream:
        lines = stream.read().split("\n")
    body = "\n".join(lines[1:])
    replaced = {
        ".param iph=500n": f".param iph={current}",
        ".include ../analog/photocount_core.spice": f".include {ROOT}/analog/photocount_core.spice",
        ".include controller_driver.spice": f".include {HERE}/controller_driver.spice",
        "$ROOT/build/rtl/controller_cosim.vvp": "./cosim.vvp",
    }
    for old, new in replaced.items():
        if old not in body:
            raise SimulationError(f"the converter deck has no {old}")
        body = body.replace(old, new)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {kit_cells()}\n{body}"


def model_code(folder):
    """The model's code of one 500 nA conversion, from its own block simulations at this corner."""
    own = os.path.join(folder, "model")
    os.makedirs(own, exist_ok=True)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run_model.py")], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": own}, capture_output=True, text=True)
    with open(os.path.join(own, "model.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"the model failed; see {own}/model.log")
    return printed(done.stdout, "code_500na")


def simulate(folder, header, netlist, current):
    """Converter run and, at the agreement current, the model in a thread beside it."""
    cosim = os.path.join(folder, "cosim.vvp")
    if not os.path.exists(cosim):
        os.symlink(os.path.join(ROOT, "build", "rtl", "controller_cosim.vvp"), cosim)
    found = {}

    def model_thread():
        try:
            found["model"] = model_code(folder)
        except (SimulationError, OSError) as error:
            found["model_error"] = error

    thread = None
    if abs(si_value(current) - AGREEMENT_CURRENT) < 1e-12:
        thread = threading.Thread(target=model_thread)
        thread.start()
    try:
        log = run_deck(folder, "converter", deck(header, netlist, current))
    finally:
        if thread:
            thread.join()
    if "model_error" in found:
        raise found["model_error"]
    return log, found.get("model")


def main():
    current = os.environ.get("SIGNOFF_IPH") or DEFAULT_CURRENT
    try:
        folder, header, netlist = command_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
        log, model = simulate(folder, header, netlist, current)
        wave = read_table(os.path.join(folder, "converter.dat"), ["time"] + COLUMNS)
        figures = analyse(wave, vdd, hold_share(netlist))
        figures["cpu_s"] = cpu_seconds(log)
        if model is not None:
            figures["model_code"] = model
            figures["agreement_pct"] = agreement_pct(model, figures.get("code"))
    except (MeasureError, SimulationError, OSError, KeyError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
