# ------------------------------------------------------------------------------
# test_noise.py: known answers of the noise estimate
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from noise import ELECTRON, budget, window_variance  # noqa: E402
from simulation import SimulationError, mim_capacitance  # noqa: E402


def test_white_shot_noise_gives_poisson_charge():
    frequency = np.logspace(0, 9, 20000)
    current = 10e-9
    density = np.full_like(frequency, math.sqrt(2 * ELECTRON * current))
    variance = window_variance(frequency, density, 50e-6)
    assert variance == pytest.approx(ELECTRON * current * 50e-6, rel=2e-3)
    assert window_variance(frequency, 2 * density, 50e-6) == pytest.approx(4 * variance)


def test_spectrum_must_be_a_rising_finite_table():
    with pytest.raises(SimulationError):
        window_variance([10.0, 1.0], [1.0, 1.0], 50e-6)
    with pytest.raises(SimulationError):
        window_variance([1.0, 10.0], [1.0, float("nan")], 50e-6)


NETLIST = """
.subckt packet CLK DEC INT VREF VS NBIAS PKT VDD VSS
XCP1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=15
XCP2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=30
+ l=15
XM1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=21 w=21
.ends packet
.subckt hold INT SAMPLE HOLD VDD VSS
XCH1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=40 m=1
.ends hold
"""


def test_capacitors_are_read_from_their_own_subcircuit():
    assert mim_capacitance(NETLIST, "packet", "TOP") == pytest.approx(1.8e-12)
    assert mim_capacitance(NETLIST, "packet", "top") == pytest.approx(1.8e-12)
    assert mim_capacitance(NETLIST, "hold", "HOLD") == pytest.approx(2.0e-12)
    with pytest.raises(SimulationError):
        mim_capacitance(NETLIST, "hold", "TOP")
    with pytest.raises(SimulationError):
        mim_capacitance(NETLIST, "ramp", "RAMP")


def test_budget_matches_the_plan_and_orders_its_parts():
    parts = budget(27, (3000 * ELECTRON) ** 2, 100e-6, packet=1.8e-12, hold=2e-12, integrator=5e-12, ramp=0.85e-12,
                   stop=[100e-15, 100e-15])
    assert parts["frontend_e"] == pytest.approx(3000)
    assert parts["comparator_e"] == pytest.approx(6180, rel=0.01)
    assert parts["ramp_e"] == pytest.approx(4310, rel=0.02)
    assert parts["total_e"] == pytest.approx(math.sqrt(sum(v ** 2 for k, v in parts.items() if k != "total_e")))
    quieter = budget(27, (3000 * ELECTRON) ** 2, 50e-6, packet=1.8e-12, hold=2e-12, integrator=5e-12, ramp=0.85e-12,
                   stop=[100e-15, 100e-15])
    assert quieter["total_e"] < parts["total_e"]


def test_stop_adds_the_kt_over_c_of_both_samples_to_every_packet():
    packets = 10e-9 * 50e-6 / (1.8e-12 * 0.3)
    parts = budget(27, 0.0, 0.0, packet=1.8e-12, hold=2e-12, integrator=5e-12, ramp=0.85e-12,
                   stop=[100e-15, 100e-15])
    assert parts["stop_e"] / math.sqrt(packets) == pytest.approx(3240, rel=0.01)
