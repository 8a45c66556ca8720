#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# converter.py: whole-converter run and its model agreement
# ------------------------------------------------------------------------------
"""Runs the converter deck on this corner's cells, with one more run beside it.

At 500 nA the model's block simulations run in their own folder while the
converter runs, so that one bench makes both codes of the agreement without a
second whole-converter run. At full scale and the typical corner the controller,
synthesised to kit cells, runs a window of its reading phase beside it, and
the supply current is the core's over whole packet-pattern periods plus that
window's.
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
                     group_reads, int_packets, mean_over, pattern_window, read_table, residue_error,
                     selected_taps, window_residue, wrong_decisions)
from simulation import (SimulationError, command_paths, kit_cells, mim_capacitance, printed, run_deck,  # noqa: E402
                        run_deck_usage, si_value)

DEFAULT_CURRENT = "500n"
AGREEMENT_CURRENT = 500e-9
FULL_SCALE = 2e-6
CONTROLLER_CELLS = os.path.join(ROOT, "build", "rtl", "controller_cells.spice")

PERIOD = 200e-9
CODE_BITS = [f"v(code{bit})" for bit in range(15, -1, -1)]
COARSE_LINES = [f"v(c{line})" for line in range(13)]
FINE_LINES = [f"v(f{line})" for line in range(16)]
# A read makes 4 coarse and 32 window evaluations, at most 14 clocks apart,
# and reads are at least 64 clocks apart.
COARSE_STEPS = 4
WINDOW = 32
READ_GAP = 30
COLUMNS = ["v(clk)", "v(pkt)", "v(res)", "v(sample)", "v(ren)", "v(valid)", "v(ovr)", "v(xcore.int)",
           "v(xcore.hold)", "v(xcore.ramp)", "v(xcore.vth)", "v(xcore.dec)", "qin", "i(vdda)", "i(vref)",
           "v(in)"] + COARSE_LINES + FINE_LINES + CODE_BITS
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
# The bench photodiode's capacitance, as in the deck.
PHOTODIODE_C = 20e-12
# The supply is averaged over at least this many clocks after INT first
# falls through VTH.
SUPPLY_CLOCKS = 20


def transient_counts(log):
    """The transient's Newton iterations and timepoints as ngspice counts them."""
    counts = {}
    for name, key in (("iterations", "Transient iterations"), ("timepoints", "Transient timepoints")):
        found = re.findall(rf"(?m)^{key} = (\d+)\s*$", log)
        if len(found) != 1:
            raise MeasureError(f"the converter log has no single '{key}' line")
        counts[name] = int(found[0])
    return counts


def operating(wave):
    """INT's first fall through VTH, from which the modulator runs in its window."""
    time = wave["time"]
    falls = crossings(time, wave["v(xcore.int)"] - wave["v(xcore.vth)"], 0.0, rising=False)
    if not len(falls):
        raise MeasureError("INT never falls through VTH")
    return falls[0]


def supply_current(wave, edges, begin):
    """The core's and VREF's currents over whole packet-pattern periods from the first clock after begin."""
    time = wave["time"]
    clocks = edges[(edges > begin) & (edges < time[-1] - PERIOD)]
    end = pattern_window(at(time, wave["v(xcore.int)"], clocks + QUIET), SUPPLY_CLOCKS)
    core = -mean_over(time, wave["i(vdda)"], clocks[0], clocks[end])
    reference = -mean_over(time, wave["i(vref)"], clocks[0], clocks[end])
    return core, reference, end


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
    """Each whole read after reset: its residue, outside flag, held voltage and the window as compared."""
    time = wave["time"]
    evaluations = falls[(falls > start) & (at(time, wave["v(ren)"], falls) > half)]
    reads, outside, holds, windows = [], [], [], []
    for run in group_reads(evaluations[evaluations < time[-1] - PERIOD], PERIOD, COARSE_STEPS + WINDOW, READ_GAP):
        window = run[COARSE_STEPS:]
        before = window - 5e-9
        taps = selected_taps([at(time, wave[line], before) > half for line in COARSE_LINES],
                             [at(time, wave[line], before) > half for line in FINE_LINES])
        residue, out = window_residue(taps, at(time, wave["v(res)"], window + PERIOD / 2 + TAKEN) > half)
        reads.append(residue)
        outside.append(out)
        holds.append(float(at(time, wave["v(xcore.hold)"], run[0] - 5e-9)))
        windows.append((int(taps[0]), at(time, wave["v(xcore.ramp)"], before)))
    if not reads:
        raise MeasureError("no whole residue read in the run")
    return reads, outside, holds, windows


def hold_share(netlist):
    """C_HOLD over C_INT from the MIM units of the cells.

    INT plus this share of HOLD keeps its charge when the hold joins or
    leaves INT.
    """
    with open(netlist) as stream:
        cells = stream.read()
    return mim_capacitance(cells, "hold", "HOLD") / mim_capacitance(cells, "integrator", "INT")


def valid_codes(wave, half, samples):
    """Each valid code of the run by its conversion, with its OVR."""
    time = wave["time"]
    valid = crossings(time, wave["v(valid)"], half)
    owners = np.searchsorted(samples, valid) - 2
    codes = {}
    for owner, rise in zip(owners, valid):
        when = rise + 50e-9
        if when < time[-1]:
            code = bits_to_code([at(time, wave[name], when) > half for name in CODE_BITS])
            codes[int(owner)] = (code, int(at(time, wave["v(ovr)"], when) > half))
    return codes


def conversion(wave, half, edges, samples, reads, target, share):
    """Code of the target conversion against its input charge and its own packets."""
    time = wave["time"]
    pkt = at(time, wave["v(pkt)"], edges + TAKEN) > half
    start, stop = samples[target], samples[target + 1]
    closing = (edges > start) & (edges <= stop)
    counted = int(np.count_nonzero(pkt & closing))

    # Packets from INT's own steps from the conversion on. The clocks in
    # which the hold joins or leaves INT are not used to size a packet,
    # because their steps land on C_INT + C_HOLD.
    after = (edges > start - PERIOD / 2) & (edges < time[-1] - PERIOD)
    clocks = edges[after]
    flags = pkt[after][1:]
    instants = clocks + QUIET
    steps = np.diff(at(time, wave["v(xcore.int)"], instants))
    shared = steps + share * np.diff(at(time, wave["v(xcore.hold)"], instants))
    photo = np.diff(at(time, wave["qin"], instants))
    hold_edges = np.concatenate([samples, crossings(time, wave["v(sample)"], half)])
    keep = np.array([not np.any((hold_edges > begin) & (hold_edges <= end))
                     for begin, end in zip(instants[:-1], instants[1:])])

    codes = valid_codes(wave, half, samples)
    if target not in codes:
        raise MeasureError(f"no valid code of conversion {target}")
    code, flag = codes[target]
    if len(reads) < target + 2:
        raise MeasureError(f"only {len(reads)} residue reads in the run")
    figures = {
        "code": code,
        "ovr": flag,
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

        # The photodiode's own capacitance keeps the charge of any shift of IN
        # over the conversion, which the code cannot see.
        shift = float(at(time, wave["v(in)"], stop) - at(time, wave["v(in)"], start))
        figures["in_shift_mv"] = shift * 1e3
        figures["in_shift_codes"] = -64 * PHOTODIODE_C * shift / packet
    return figures


def analyse(wave, vdd, share, recovery=False, target=0):
    time = wave["time"]
    half = vdd / 2
    edges = crossings(time, wave["v(clk)"], half)
    edges = edges[edges > 5e-9]
    falls = crossings(time, wave["v(clk)"], half, rising=False)
    samples = crossings(time, wave["v(sample)"], half, rising=False)
    if not len(samples):
        raise MeasureError("no sample in the run")
    start = samples[0]

    figures = decisions(wave, half, edges, falls, start)
    reads, outside, holds, windows = residue_reads(wave, half, falls, start)
    spread, _ = residue_error([read - first for read, (first, _) in zip(reads, windows)], holds,
                              [levels for _, levels in windows])
    settled = time > operating(wave)
    figures |= {
        "int_min_v": float(wave["v(xcore.int)"][settled].min()),
        "int_max_v": float(wave["v(xcore.int)"][settled].max()),
        "tap_min": min(reads),
        "tap_max": max(reads),
        "reads_outside": sum(outside),
        "residue_err_steps": spread,
    }

    # The code is judged where the run reaches it. After an overload every
    # code is listed, and the first without OVR is judged.
    if recovery:
        codes = valid_codes(wave, half, samples)
        for owner, (code, flag) in sorted(codes.items()):
            figures[f"code_{owner}"] = code
            figures[f"ovr_{owner}"] = flag
        clean = [owner for owner, (_, flag) in sorted(codes.items()) if not flag]
        if not clean:
            raise MeasureError("no code without OVR after the overload")
        target = clean[0]
        figures["recovered_conversion"] = target
    if len(samples) >= target + 2 and len(reads) >= target + 2:
        figures |= conversion(wave, half, edges, samples, reads, target, share)
    return figures


def logic_deck(header, kit):
    """The controller's cells from reset into the coarse phase of a read, with a packet in three clocks of four.

    The pins come from the cells' own subcircuit, so that a port added to the
    controller reaches the deck: inputs are driven, other pins carry 5 fF.
    """
    with open(CONTROLLER_CELLS) as stream:
        match = re.search(r"(?im)^\.subckt\s+controller_cells\s+([^\n]*)", stream.read())
    if not match:
        raise SimulationError(f"{CONTROLLER_CELLS} has no controller_cells subcircuit")
    pins = match[1].split()
    if pins[-2:] != ["VPWR", "VGND"]:
        raise SimulationError("the controller cells do not end in VPWR VGND")
    driven = {"clk", "rst_n", "pkt", "res"}
    missing = driven - set(pins)
    if missing:
        raise SimulationError(f"the controller cells have no pin {', '.join(sorted(missing))}")
    tied = [pin for pin in pins[:-2] if pin.startswith("mode")]
    loads = "\n".join(f"Cl{pin} {pin} 0 5f" for pin in pins[:-2] if pin not in driven and pin not in tied)
    ties = "\n".join(f"Vt{pin} {pin} 0 0" for pin in tied)
    return f"""converter: controller cells at full scale
.include {header}
.include {kit}
.include {CONTROLLER_CELLS}
Vdd   vdd     0 {{vdd}}
Vclk  clk_src 0 pulse(0 {{vdd}} 0 1n 1n 99n 200n)
Rclk  clk_src clk 50
Vrst  rst_src 0 pwl(0 0 0.35u 0 0.351u {{vdd}})
Rrst  rst_src rst_n 1k
Vpkt  pkt_src 0 pulse(0 {{vdd}} 105n 1n 1n 599n 800n)
Rpkt  pkt_src pkt 1k
Vres  res_src 0 pulse(0 {{vdd}} 105n 1n 1n 199n 400n)
Rres  res_src res 1k
{ties}
Xctl {' '.join(pins[:-2])} vdd 0 controller_cells
{loads}
.control
set num_threads=1
save i(vdd)
tran 1n 2.3u 0 10n
meas tran logic_a avg i(vdd) from=1.1u to=2.3u
let idd_logic_ua = -1e6*logic_a
print idd_logic_ua
.endc
.end
"""


def deck(header, netlist, current, mode="0", powerup="0", after="0"):
    """The converter deck on this corner's header and cells, at one input current and mode."""
    with open(os.path.join(HERE, "converter.sp")) as stream:
        lines = stream.read().split("\n")
    body = "\n".join(lines[1:])
    replaced = {
        ".param iph=500n": f".param iph={current}",
        ".param mode=0": f".param mode={mode}",
        ".param powerup=0": f".param powerup={powerup}",
        ".param after=0": f".param after={after}",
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


def simulate(folder, header, netlist, current, mode, powerup, after):
    """Converter run, with the model or the controller's cells in a thread beside it."""
    cosim = os.path.join(folder, "cosim.vvp")
    if not os.path.exists(cosim):
        os.symlink(os.path.join(ROOT, "build", "rtl", "controller_cosim.vvp"), cosim)
    beside = {}
    amps = si_value(current)
    if abs(amps - AGREEMENT_CURRENT) < 1e-12 and mode == "0":
        beside["model"] = lambda: model_code(folder)
    # The supply row is judged at the typical corner alone, and the kit-cell
    # window costs several minutes of CPU, so it runs there only.
    if abs(amps - FULL_SCALE) < 1e-12 and os.environ.get("SIGNOFF_PROCESS") == "tt" and powerup == "0":
        if not os.path.exists(CONTROLLER_CELLS):
            raise SimulationError(f"{CONTROLLER_CELLS} is not built; run make rtl")
        beside["idd_logic_ua"] = lambda: printed(run_deck(folder, "logic", logic_deck(header, kit_cells())),
                                                 "idd_logic_ua")
    found, failed = {}, []

    def side(name, job):
        try:
            found[name] = job()
        except (SimulationError, OSError) as error:
            failed.append(error)

    threads = [threading.Thread(target=side, args=item) for item in beside.items()]
    for thread in threads:
        thread.start()
    try:
        log, cpu = run_deck_usage(folder, "converter", deck(header, netlist, current, mode, powerup, after))
    finally:
        for thread in threads:
            thread.join()
    if failed:
        raise failed[0]
    return log, cpu, found


def switch(text, name, largest):
    """A whole-number setting of the deck, 0 when unset, as the deck writes it."""
    value = si_value(text or "0")
    if value != int(value) or not 0 <= value <= largest:
        raise SimulationError(f"{name} = {text} is not a whole number from 0 to {largest}")
    return str(int(value))


def main():
    current = os.environ.get("SIGNOFF_IPH") or DEFAULT_CURRENT
    after = os.environ.get("SIGNOFF_AFTER") or "0"
    try:
        mode = switch(os.environ.get("SIGNOFF_MODE"), "mode", 3)
        powerup = switch(os.environ.get("SIGNOFF_POWERUP"), "powerup", 1)
        folder, header, netlist = command_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
        recovery = si_value(after) > 0
        log, cpu, beside = simulate(folder, header, netlist, current, mode, powerup, after)
        wave = read_table(os.path.join(folder, "converter.dat"), ["time"] + COLUMNS)
        figures = analyse(wave, vdd, hold_share(netlist), recovery)
        figures |= transient_counts(log)
        if powerup == "1":
            figures["climb_us"] = operating(wave) * 1e6
        figures["cpu_s"] = cpu
        if "model" in beside:
            figures["model_code"] = beside["model"]
            figures["agreement_pct"] = agreement_pct(beside["model"], figures.get("code"))
        if "idd_logic_ua" in beside:
            edges = crossings(wave["time"], wave["v(clk)"], vdd / 2)
            core, reference, clocks = supply_current(wave, edges, operating(wave))
            figures["idd_core_ua"] = core * 1e6
            figures["idd_logic_ua"] = beside["idd_logic_ua"]
            figures["idd_ua"] = core * 1e6 + beside["idd_logic_ua"]
            figures["iref_ua"] = reference * 1e6
            figures["supply_clocks"] = clocks
    except (MeasureError, SimulationError, OSError, KeyError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
