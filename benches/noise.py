#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py: input-referred noise estimate at 10 nA
# ------------------------------------------------------------------------------
"""Front end from .noise, comparator from .noise, kT/C from the netlist's capacitors.

ngspice has no periodic noise analysis, so every figure printed here is an
estimate. Each residue reading turns a voltage on INT plus HOLD into charge,
so readout noise is referred to the input through C_INT + C_HOLD.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CONVERSION = 50e-6
PHOTOCURRENT = 10e-9
STOP_SWING = 0.3
MIM_DENSITY = 2e-15
BENCHES = os.path.dirname(os.path.abspath(__file__))


class NoiseError(Exception):
    """A part of the estimate could not be made."""


def window_variance(frequency, density, period):
    """Variance of the charge that a current noise density puts into a window of length period.

    density is one-sided, in A/rtHz; the window weighs it by |sin(pi f T) / (pi f)|^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the noise spectrum is not a rising, finite table")
    weight = (period * np.sinc(frequency * period)) ** 2
    return float(np.trapezoid(density ** 2 * weight, frequency))


def mim_capacitance(netlist, subcircuit, prefix):
    """Sum of the MIM units named prefix* inside one subcircuit, at the kit's nominal density."""
    body = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\b(.*?)^\.ends", netlist)
    if not body:
        raise NoiseError(f"the netlist has no subcircuit {subcircuit}")
    total = 0.0
    for line in body[1].replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith(prefix.upper()) or "cap_mim" not in line:
            continue
        size = dict(re.findall(r"(?i)\b(w|l|m|mult)\s*=\s*([0-9.eE+-]+)", line))
        size = {key.lower(): float(value) for key, value in size.items()}
        if "w" not in size or "l" not in size:
            raise NoiseError(f"{words[0]} in {subcircuit} has no w and l")
        total += MIM_DENSITY * size["w"] * size["l"] * size.get("m", 1) * size.get("mult", 1)
    if total == 0:
        raise NoiseError(f"no MIM unit named {prefix}* in {subcircuit}")
    return total


def budget(temperature, front_variance, comparator_volts, packet, hold, integrator, ramp):
    """The parts of the estimate in electrons rms, and their root sum of squares."""
    kt = BOLTZMANN * (temperature + 273.15)
    readout = hold + integrator
    packets = PHOTOCURRENT * CONVERSION / (packet * STOP_SWING)
    parts = {
        "frontend_e": math.sqrt(front_variance),
        "packet_e": math.sqrt(2 * kt * packet * packets),
        "hold_e": math.sqrt(2 * kt / hold) * readout,
        "comparator_e": math.sqrt(2) * comparator_volts * readout,
        "ramp_e": math.sqrt(2 * kt / ramp) * readout,
    }
    parts = {name: value / ELECTRON for name, value in parts.items()}
    parts["total_e"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def run_deck(folder, name, text):
    """Run a whole deck in the folder, and fail on any ngspice error."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|failed!", log):
        raise NoiseError(f"ngspice failed on {name}; see {os.path.join(folder, name)}.log")
    return log


def printed(log, name):
    """The one value printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise NoiseError(f"no single {name} in the log")
    return float(found[0])


def command_paths():
    """The run folder, the corner's header and the cells that signoff gives a command bench."""
    paths = [os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    if not all(paths):
        raise NoiseError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return paths


def simulate(name, folder, header, netlist):
    """Run one body deck of this folder with the corner's header and the cells."""
    with open(os.path.join(BENCHES, name)) as stream:
        body = stream.read()
    text = f"noise estimate: {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
    return run_deck(folder, name.replace(".cir", ""), text)


def estimate(folder, header, netlist, temperature):
    """Every part of the estimate, from this corner's simulations and the netlist."""
    with open(netlist) as stream:
        cells = stream.read()
    simulate("noise_frontend.cir", folder, header, netlist)
    spectrum = np.loadtxt(os.path.join(folder, "frontend_noise.txt"), ndmin=2)
    front = window_variance(spectrum[:, 0], spectrum[:, 1], CONVERSION)
    comparator = printed(simulate("noise_comparator.cir", folder, header, netlist), "comparator_noise_uv") * 1e-6
    if not math.isfinite(comparator):
        raise NoiseError("the comparator deck printed no finite comparator_noise_uv")
    parts = budget(temperature, front, comparator,
                   packet=mim_capacitance(cells, "packet", "XCP"),
                   hold=mim_capacitance(cells, "hold", "XCH"),
                   integrator=mim_capacitance(cells, "integrator", "XC"),
                   ramp=mim_capacitance(cells, "ramp", "XCR"))
    return {"comparator_noise_uv": comparator * 1e6} | parts


def main():
    try:
        folder, header, netlist = command_paths()
        parts = estimate(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    except (NoiseError, OSError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("estimate: .noise of the front end and the residue comparator, kT/C of the netlist's capacitors")
    for name, value in parts.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
