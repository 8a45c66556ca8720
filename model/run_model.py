#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py: model bench, block simulations then the model's figures
# ------------------------------------------------------------------------------
"""Takes the model's parameters from block simulations at this corner.

The packet and its dependence on INT come from the packet bench's deck, both
comparators' offsets and the residue comparator's kicks from the comparator
bench's deck, the taps and VTH from an operating point of the ramp with the
stop diodes' divider, the injection efficiency against current from a sweep of the
front end with INT at VTH, C_INT and C_HOLD with the core's parasitics from a
transient of the core, and the noise of a code from the noise estimate. The
noise of the 125- and 500-clock codes takes the front end's spectrum over
their own windows and the packets' kT/C by their number.
Mismatch samples, which judge the fine-step DNL alone, leave the comparator
bench out. Every run is made here, in $SIGNOFF_DIR, which also receives model.json with the
parameters and the curves of the datasheet.
"""

import json
import math
import os
import re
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
TAPS = model.TAPS
# The comparator bench holds HOLD on 2 pF, so its kicks are scaled to C_HOLD.
BENCH_HOLD = 2e-12
EFFICIENCY_CURRENTS = ["5n", "10n", "20n", "50n", "100n", "200n", "500n", "1u", "2u"]
AGREEMENT_CURRENT = 500e-9


def bench_deck(name, header, netlist, kit):
    """A bench's own deck on this corner's header and cells."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as stream:
        body = "\n".join(stream.read().split("\n")[1:])
    return f"model: {name}\n.include {header}\n.include {netlist}\n.include {kit}\n{body}"


FRONTEND_BIAS = f"""IBIAS vddb ibias 1u
XFE   fein 0 feint ibias nbias vddb 0 frontend
IFE   fein 0 {AGREEMENT_CURRENT:.6g}
RFE   fein 0 350meg
CFE   fein 0 20p
VFE   feint 0 0.45
"""


def packet_on_string(text):
    """The packet bench's transient with the ramp string itself in place of its stand-in dividers.

    The packet then stops at the string's own VS, with its stop diodes on the
    string's own divider.
    """
    selects = " ".join(["vddb"] + ["0"] * 12 + ["vddb"] + ["0"] * 15)
    stand_in = re.findall(r"(?m)^XR[TB] .*\n", text)
    divider = re.findall(r"(?m)^XRD[123] .*\n", text)
    if len(stand_in) != 2 or len(divider) != 3:
        raise simulation.SimulationError("the packet bench has no two-resistor stand-in for VS and three for the stop divider")
    text = text.replace(stand_in[0], f"xramp vrefs vst vsd vmid vth_string ramp_string {selects} vddb 0 ramp\n")
    for line in stand_in[1:] + divider:
        text = text.replace(line, "")

    # NBIAS from the front end's own bias diode, as in the converter. The
    # packet's sinks and the stop amplifier's tail mirror it, and the drawn
    # front end's diode sets them about 1 to 2 % of packet apart from the
    # bench's schematic diode.
    bias = re.findall(r"(?m)^(IBIAS vddb nbias 1u\n)(XNB nbias nbias .*\n)", text)
    if len(bias) != 1:
        raise simulation.SimulationError("the packet bench has no bias diode to take from the front end")
    text = text.replace("".join(bias[0]), FRONTEND_BIAS)

    # The stop loop's AC figures are judged on the bench's own deck, and their
    # operating points on the string are not needed here.
    loop = text.find("* loop at the transfer's start")
    end = text.find(".endc", loop)
    if loop < 0 or end < 0:
        raise simulation.SimulationError("the packet bench has no loop section to leave out")
    return text[:loop] + text[end:]


def efficiency_deck(header, netlist, vth):
    points = "\n".join(f"meas dc eff_{index} find efficiency at={current}"
                       for index, current in enumerate(EFFICIENCY_CURRENTS))
    return f"""model: injection efficiency with INT at VTH
.include {header}
.include {netlist}
Vdd     vdd     0       {{vdd}}
Ibias   vdd     ibias   1u
Iph     in      pdcom   10n
Rpd     in      pdcom   350meg
Cpd     in      pdcom   20p
Vpdcom  pdcom   0       0
Vint    window  0       {vth}
Rint    window  int     10k
xfe     in pdcom int ibias nbias vdd 0 frontend
xint    int 0 integrator
CwIN    in      0       50f
CwINT   int     0       100f
.control
set num_threads=1
dc iph 5n 2.01u 5n
let efficiency = -i(vint)/"i-sweep"
{points}
.endc
.end
"""


def ramp_deck(header, netlist):
    selects = " ".join(["vdd"] + ["0"] * 12 + ["vdd"] + ["0"] * 15)
    probes = " ".join(f"v(xramp.t{tap})" for tap in range(TAPS))
    return f"""model: ramp taps
.include {header}
.include {netlist}
Vdd  vdd  0 {{vdd}}
Vref vref 0 {{vref}}
Isd  vsd  0 0.6u
Ism  vmid 0 0.4u
xramp vref vs vsd vmid vth ramp {selects} vdd 0 ramp
.control
set num_threads=1
op
print v(vth) v(vs) {probes}
.endc
.end
"""


def mode_noise(folder, parts, clocks):
    """Noise of a code of another length, in e- rms, from the estimate's own parts and spectrum."""
    length = clocks * model.PERIOD
    spectrum = np.loadtxt(os.path.join(folder, "frontend_noise.txt"), ndmin=2)
    front = noise.window_variance(spectrum[:, 0], spectrum[:, 1], length) / noise.ELECTRON ** 2
    packets = (parts["packet_e"] ** 2 + parts["stop_e"] ** 2) * length / noise.CONVERSION
    reads = sum(parts[name] ** 2 for name in ("hold_e", "comparator_e", "ramp_e"))
    return math.sqrt(front + packets + reads)


def parameters(folder, header, netlist, temperature):
    kit = simulation.kit_cells()
    packet_log = simulation.run_deck(folder, "packet", packet_on_string(bench_deck("packet", header, netlist, kit)))
    ramp_log = simulation.run_deck(folder, "ramp", ramp_deck(header, netlist))
    taps = np.array([simulation.printed(ramp_log, f"v(xramp.t{tap})") for tap in range(TAPS)])
    if np.any(np.diff(taps) <= 0):
        raise simulation.SimulationError("the ramp taps do not rise")
    vth = simulation.printed(ramp_log, "v(vth)")
    efficiency_log = simulation.run_deck(folder, "efficiency", efficiency_deck(header, netlist, vth))
    efficiency = [simulation.printed(efficiency_log, f"eff_{index}") for index in range(len(EFFICIENCY_CURRENTS))]
    if not all(0.5 < value < 1.05 for value in efficiency):
        raise simulation.SimulationError(f"injection efficiency out of reason: {efficiency}")
    parts = noise.estimate(folder, header, netlist, temperature)
    c_hold = parts["c_hold_pf"] * 1e-12

    # The estimate's own length must come back from its parts
    if abs(mode_noise(folder, parts, model.CLOCKS) / parts["total_e"] - 1) > 1e-6:
        raise simulation.SimulationError("the noise parts do not add up to the estimate's total")
    noise_by_clocks = {clocks: mode_noise(folder, parts, clocks) for clocks in (model.MODES[1], model.MODES[2])}

    # A mismatch sample judges the fine-step DNL alone, which a common
    # offset or kick does not move, so the comparator bench is left out there.
    comparator = {"dec_offset_mv": 0.0, "res_offset_mv": 0.0, "res_kick_high_uv": 0.0, "res_kick_low_uv": 0.0}
    if not os.environ.get("SIGNOFF_SEED"):
        comparator_log = simulation.run_deck(folder, "comparator", bench_deck("comparator", header, netlist, kit))
        comparator = {name: simulation.printed(comparator_log, name) for name in comparator}
    return model.Parameters(
        packet=simulation.printed(packet_log, "q_single_fc") * 1e-15,
        packet_slope=simulation.printed(packet_log, "q_int_pct") / 100 / INT_SPAN,
        c_int=parts["c_int_pf"] * 1e-12,
        c_hold=c_hold,
        vth=vth,
        taps=taps,
        decision_offset=comparator["dec_offset_mv"] * 1e-3,
        residue_offset=comparator["res_offset_mv"] * 1e-3,
        kick_high=comparator["res_kick_high_uv"] * 1e-6 * BENCH_HOLD / c_hold,
        kick_low=comparator["res_kick_low_uv"] * 1e-6 * BENCH_HOLD / c_hold,
        efficiency=(tuple(simulation.si_value(current) for current in EFFICIENCY_CURRENTS), tuple(efficiency)),
        noise_e=parts["total_e"],
        noise_by_clocks=noise_by_clocks,
    )


def curves(params, points=41):
    """Transfer and INL over the range, for the datasheet."""
    currents = np.linspace(model.LOW_END, model.FULL_SCALE, points)
    codes = model.transfer(params, currents)
    slope, offset = np.polyfit(currents, codes, 1)
    span = slope * currents.max() + offset
    return {
        "current_a": currents.tolist(),
        "code": codes.tolist(),
        "inl_pct_fs": (100 * (codes - (slope * currents + offset)) / span).tolist(),
    }


def record(folder, params, found):
    fields = {name: getattr(params, name) for name in (
        "packet", "packet_slope", "c_int", "c_hold", "vth", "decision_offset", "residue_offset",
        "kick_high", "kick_low", "noise_e")}
    fields["taps"] = params.taps.tolist()
    fields["efficiency"] = [list(part) for part in params.efficiency]
    fields["noise_by_clocks"] = params.noise_by_clocks
    with open(os.path.join(folder, "model.json"), "w") as stream:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": fields,
                   "figures": found, "curves": curves(params)}, stream, indent=1)


def main():
    try:
        folder, header, netlist = simulation.command_paths()
        params = parameters(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
        found = model.figures(params)
        found["code_500na"] = float(model.convert(params, AGREEMENT_CURRENT)[1])
        found["code_500na_25us"] = float(model.convert(params, AGREEMENT_CURRENT, clocks=model.MODES[1])[1])
        record(folder, params, found)
    except (simulation.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"packet_fc = {params.packet * 1e15:.5g}")
    print(f"packet_slope_pct_per_v = {params.packet_slope * 100:.4g}")
    print(f"step_mv = {np.mean(np.diff(params.taps)) * 1e3:.5g}")
    print(f"noise_e = {params.noise_e:.5g}")
    print(f"c_int_pf = {params.c_int * 1e12:.5g}")
    print(f"c_hold_pf = {params.c_hold * 1e12:.5g}")
    print(f"decision_offset_mv = {params.decision_offset * 1e3:.4g}")
    print(f"residue_offset_mv = {params.residue_offset * 1e3:.4g}")
    print(f"kick_high_uv = {params.kick_high * 1e6:.4g}")
    print(f"kick_low_uv = {params.kick_low * 1e6:.4g}")
    print(f"efficiency_10na_pct = {100 * params.injected(10e-9) / 10e-9:.5g}")
    print(f"efficiency_2ua_pct = {100 * params.injected(2e-6) / 2e-6:.5g}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
