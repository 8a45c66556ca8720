#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py: model bench, block simulations then the model's figures
# ------------------------------------------------------------------------------
"""Takes the model's parameters from block simulations at this corner.

The packet and its dependence on INT come from the packet bench's deck, the
taps and VTH from an operating point of the ramp with the replica's load,
C_INT and C_HOLD with the core's parasitics from a transient of the core,
and the noise of a code from the noise estimate. Every run is made here, in $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402
import simulation  # noqa: E402
import photocount_model as model  # noqa: E402

INT_SPAN = 0.35
TAPS = 208


def packet_deck(text, header, netlist, kit):
    body = "\n".join(text.split("\n")[1:])
    return f"model: packet\n.include {header}\n.include {netlist}\n.include {kit}\n{body}"


def ramp_deck(header, netlist):
    selects = " ".join(["vdd"] + ["0"] * 12 + ["vdd"] + ["0"] * 15)
    probes = " ".join(f"v(xramp.t{tap})" for tap in range(TAPS))
    return f"""model: ramp taps
.include {header}
.include {netlist}
Vdd  vdd  0 {{vdd}}
Vref vref 0 {{vref}}
Ivs  vs   0 0.2u
xramp vref vs vth ramp {selects} vdd 0 ramp
.control
set num_threads=1
op
print v(vth) v(vs) {probes}
.endc
.end
"""


def parameters(folder, header, netlist, temperature):
    kit = simulation.kit_cells()
    with open(os.path.join(ROOT, "benches", "packet.sp")) as stream:
        packet_log = simulation.run_deck(folder, "packet", packet_deck(stream.read(), header, netlist, kit))
    ramp_log = simulation.run_deck(folder, "ramp", ramp_deck(header, netlist))
    taps = np.array([simulation.printed(ramp_log, f"v(xramp.t{tap})") for tap in range(TAPS)])
    if np.any(np.diff(taps) <= 0):
        raise simulation.SimulationError("the ramp taps do not rise")
    parts = noise.estimate(folder, header, netlist, temperature)
    # The packet bench stands in its own divider for the string, so its
    # packet is scaled to the plate's swing from VREF to this string's VS.
    vref = float(os.environ["SIGNOFF_VREF"])
    plate_end = simulation.printed(packet_log, "plate_end_mv") * 1e-3
    swing = (vref - simulation.printed(ramp_log, "v(vs)") - plate_end) / (
        vref - simulation.printed(packet_log, "vs_v") - plate_end)
    return model.Parameters(
        packet=simulation.printed(packet_log, "q_single_fc") * 1e-15 * swing,
        packet_slope=simulation.printed(packet_log, "q_int_pct") / 100 / INT_SPAN,
        c_int=parts["c_int_pf"] * 1e-12,
        c_hold=parts["c_hold_pf"] * 1e-12,
        vth=simulation.printed(ramp_log, "v(vth)"),
        taps=taps,
        noise_e=parts["total_e"],
    )


def main():
    try:
        folder, header, netlist = simulation.command_paths()
        params = parameters(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
        found = model.figures(params)
    except (simulation.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"packet_fc = {params.packet * 1e15:.5g}")
    print(f"packet_slope_pct_per_v = {params.packet_slope * 100:.4g}")
    print(f"step_mv = {np.mean(np.diff(params.taps)) * 1e3:.5g}")
    print(f"noise_e = {params.noise_e:.5g}")
    print(f"c_int_pf = {params.c_int * 1e12:.5g}")
    print(f"c_hold_pf = {params.c_hold * 1e12:.5g}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
