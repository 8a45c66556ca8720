# ------------------------------------------------------------------------------
# simulation.py: deck runner and node capacitances for command benches
# ------------------------------------------------------------------------------
"""Runs whole decks in a signoff run folder and reads what they print."""

import os
import re
import subprocess

MIM_DENSITY = 2e-15
INJECTED = 0.5e-12
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(Exception):
    """A simulation failed or did not print what was asked of it."""


def run_deck_usage(folder, name, text):
    """Run a whole deck in the folder, failing on any ngspice error, with its CPU seconds.

    The CPU time is the ngspice child's own user plus system time, taken from
    the operating system when the child is reaped, because ngspice's analysis
    time is elapsed time and other simulations may run in threads beside it.
    """
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as stream:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as stream:
        log = stream.read()
    if child.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|failed!", log):
        raise SimulationError(f"ngspice failed on {name}; see {os.path.join(folder, name)}.log")
    return log, usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text):
    """Run a whole deck in the folder, and fail on any ngspice error."""
    return run_deck_usage(folder, name, text)[0]


def printed(log, name):
    """The one value printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationError(f"no single {name} in the log")
    return float(found[0])


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text):
    """A SPICE number with its scale letter, as in 500n or 2u."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", text.lower())
    if not match:
        raise SimulationError(f"not a number: {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def command_paths():
    """The run folder, the corner's header and the cells that signoff gives a command bench."""
    paths = [os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    if not all(paths):
        raise SimulationError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return paths


def kit_cells():
    """The kit's SPICE netlist of its hd logic cells."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)


def mim_capacitance(netlist, subcircuit, node):
    """Sum of the MIM units whose top plate is node inside one subcircuit, at the kit's nominal density.

    Extracted cells name their devices anew and keep their shorted dummies,
    so the units are found by the net on their top plate.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\b(.*?)^\.ends", netlist)
    if not body:
        raise SimulationError(f"the netlist has no subcircuit {subcircuit}")
    total = 0.0
    for line in body[1].replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) < 3 or "cap_mim" not in line or words[1].lower() != node.lower():
            continue
        size = dict(re.findall(r"(?i)\b(w|l|m|mult)\s*=\s*([0-9.eE+-]+)", line))
        size = {key.lower(): float(value) for key, value in size.items()}
        if "w" not in size or "l" not in size:
            raise SimulationError(f"{words[0]} in {subcircuit} has no w and l")
        total += MIM_DENSITY * size["w"] * size["l"] * size.get("m", 1) * size.get("mult", 1)
    if total == 0:
        raise SimulationError(f"no MIM unit on {node} in {subcircuit}")
    return total


# ==============================================================================
# Node capacitances
# ==============================================================================

def capacitance_deck(header, netlist, kit):
    """The core with its clock stopped, and 0.5 pC put onto INT twice.

    The first charge lands with SAMPLE high, on INT and HOLD together, the
    second with the hold open, on INT alone. Each is read from INT's step,
    less the drift of the 350 ns before it.
    """
    selects = " ".join(["vdd"] + ["0"] * 12 + ["vdd"] + ["0"] * 15)
    return f"""capacitance of INT and HOLD
.include {header}
.include {netlist}
.include {kit}
.include {os.path.dirname(os.path.abspath(__file__))}/../analog/photocount_core.spice
Vdd    vdd    0 {{vdd}}
Vref   vref   0 {{vref}}
Ibias  vdd    ibias 1u
Rsh    in     0 350meg
Cpd    in     0 20p

* Three clocks with INT above VTH leave PKT low, then the clock stops low.
Vclk   clks   0 pwl(0 0 0.1u 0 0.101u {{vdd}} 0.2u {{vdd}} 0.201u 0 0.3u 0 0.301u {{vdd}}
+ 0.4u {{vdd}} 0.401u 0 0.5u 0 0.501u {{vdd}} 0.6u {{vdd}} 0.601u 0)
Rclk   clks   clk 100
Vsam   sams   0 pwl(0 {{vdd}} 2.0u {{vdd}} 2.001u 0)
Rsam   sams   sample 1k
Iinj   0      xcore.int pwl(0 0 1.0u 0 1.001u 1u 1.5u 1u 1.501u 0 2.5u 0 2.501u 1u 3.0u 1u 3.001u 0)
xcore  in 0 ibias vref clk sample 0 {selects} pkt res vdd 0 photocount_core
.ic v(xcore.int)=0.5 v(xcore.hold)=0.5

.control
set num_threads=1
save v(xcore.int) v(pkt)
tran 1n 3.5u
meas tran both_a  find v(xcore.int) at=0.6u
meas tran both_b  find v(xcore.int) at=0.95u
meas tran both_c  find v(xcore.int) at=1.6u
meas tran alone_a find v(xcore.int) at=2.1u
meas tran alone_b find v(xcore.int) at=2.45u
meas tran alone_c find v(xcore.int) at=3.1u
meas tran pkt_top max v(pkt) from=0.7u to=3.5u
let both_step = both_c - both_b - (both_b - both_a) * 0.65 / 0.35
let alone_step = alone_c - alone_b - (alone_b - alone_a) * 0.65 / 0.35
let c_sum_pf = {INJECTED} / both_step * 1e12
let c_int_pf = {INJECTED} / alone_step * 1e12
let pkt_peak = pkt_top
print c_sum_pf c_int_pf pkt_peak
.endc
.end
"""


def node_capacitances(folder, header, netlist, kit):
    """C_INT and C_HOLD with the parasitics of the core, in F, from a transient at this corner."""
    log = run_deck(folder, "capacitance", capacitance_deck(header, netlist, kit))
    if printed(log, "pkt_peak") > 0.2:
        raise SimulationError("PKT rose while the capacitances were measured")
    both = printed(log, "c_sum_pf") * 1e-12
    alone = printed(log, "c_int_pf") * 1e-12
    if not 0 < alone < both:
        raise SimulationError(f"C_INT {alone} and C_INT + C_HOLD {both} are not ordered")
    return alone, both - alone
