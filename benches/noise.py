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
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simulation import (SimulationError, command_paths, kit_cells,  # noqa: E402
                        mim_capacitance, node_capacitances, printed, run_deck)

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CONVERSION = 50e-6
PHOTOCURRENT = 10e-9
STOP_SWING = 0.3
BENCHES = os.path.dirname(os.path.abspath(__file__))


def window_variance(frequency, density, period):
    """Variance of the charge that a current noise density puts into a window of length period.

    density is one-sided, in A/rtHz; the window weighs it by |sin(pi f T) / (pi f)|^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise SimulationError("the noise spectrum is not a rising, finite table")
    weight = (period * np.sinc(frequency * period)) ** 2
    return float(np.trapezoid(density ** 2 * weight, frequency))


def budget(temperature, front_variance, comparator_volts, packet, hold, integrator, ramp, stop,
           photocurrent=PHOTOCURRENT):
    """The parts of the estimate in electrons rms, and their root sum of squares.

    stop holds the two capacitors on which the stop amplifier's auto-zero
    samples its inputs. Their kT/C moves every packet's stop, and the plate
    is taken to follow it whole, which the loop's gain of about 3 makes
    about a quarter too large.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    readout = hold + integrator
    packets = photocurrent * CONVERSION / (packet * STOP_SWING)
    parts = {
        "frontend_e": math.sqrt(front_variance),
        "packet_e": math.sqrt(2 * kt * packet * packets),
        "stop_e": packet * math.sqrt(packets * sum(kt / capacitor for capacitor in stop)),
        "hold_e": math.sqrt(2 * kt / hold) * readout,
        "comparator_e": math.sqrt(2) * comparator_volts * readout,
        "ramp_e": math.sqrt(2 * kt / ramp) * readout,
    }
    parts = {name: value / ELECTRON for name, value in parts.items()}
    parts["total_e"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def simulate(name, folder, header, netlist, photocurrent=PHOTOCURRENT):
    """Run one body deck of this folder with the corner's header and the cells."""
    with open(os.path.join(BENCHES, name)) as stream:
        body = stream.read()
    text = (f"noise estimate: {name}\n.include {header}\n.include {netlist}\n"
            f".param photocurrent={photocurrent:.6g}\n{body}\n.end\n")
    return run_deck(folder, name.replace(".cir", ""), text)


def frontend_variance(folder, header, netlist, photocurrent=PHOTOCURRENT):
    """Variance of the charge that the front end's noise puts into one conversion, at one photocurrent."""
    simulate("noise_frontend.cir", folder, header, netlist, photocurrent)
    spectrum = np.loadtxt(os.path.join(folder, "frontend_noise.txt"), ndmin=2)
    return window_variance(spectrum[:, 0], spectrum[:, 1], CONVERSION)


def estimate(folder, header, netlist, temperature, photocurrent=PHOTOCURRENT):
    """Every part of the estimate, from this corner's simulations and the netlist."""
    with open(netlist) as stream:
        cells = stream.read()
    front = frontend_variance(folder, header, netlist, photocurrent)
    comparator = printed(simulate("noise_comparator.cir", folder, header, netlist), "comparator_noise_uv") * 1e-6
    if not math.isfinite(comparator):
        raise SimulationError("the comparator deck printed no finite comparator_noise_uv")
    integrator, hold = node_capacitances(folder, header, netlist, kit_cells())
    parts = budget(temperature, front, comparator,
                   packet=mim_capacitance(cells, "packet", "TOP"),
                   hold=hold, integrator=integrator,
                   ramp=mim_capacitance(cells, "ramp", "RAMP"),
                   stop=[mim_capacitance(cells, "packet", node) for node in ("G1", "VB")],
                   photocurrent=photocurrent)
    return {"comparator_noise_uv": comparator * 1e6, "c_int_pf": integrator * 1e12, "c_hold_pf": hold * 1e12} | parts


def main():
    try:
        folder, header, netlist = command_paths()
        parts = estimate(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    except (SimulationError, OSError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("estimate: .noise of the front end and the residue comparator, kT/C of the netlist's capacitors")
    print("left out: the stop amplifier's thermal noise during a transfer")
    for name, value in parts.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
