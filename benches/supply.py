#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply.py: supply current at 2 uA, analog core and controller cells
# ------------------------------------------------------------------------------
"""Two transistor-level runs, added.

The analog core runs a whole conversion at 2 uA with the controller in
d_cosim. The controller, synthesised to kit cells, runs alone over a short
window of its reading phase, in which every register that counts also
toggles, and that window's current stands for the whole conversion.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simulation import SimulationError, command_paths, kit_cells, printed, run_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONTROLLER_CELLS = os.path.join(ROOT, "build", "rtl", "controller_cells.spice")
COSIM = os.path.join(ROOT, "build", "rtl", "controller_cosim.vvp")
FULL_SCALE = "2u"
START, STOP = 6.3e-6, 56.3e-6


def core_deck(converter, header, netlist, kit):
    """The converter deck at full scale over one conversion, measuring the core's supply."""
    lines = converter.split("\n")[1:]
    text = "\n".join(lines)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    text = text.replace(".include ../analog/photocount_core.spice", f".include {ROOT}/analog/photocount_core.spice")
    text = text.replace(".include controller_driver.spice", f".include {ROOT}/benches/controller_driver.spice")
    text = text.replace('sim_args=["$ROOT/build/rtl/controller_cosim.vvp"]', 'sim_args=["./controller_cosim.vvp"]')
    if "./controller_cosim.vvp" not in text:
        raise SimulationError("the converter deck no longer names the controller's d_cosim file as expected")
    return f"""supply: analog core at {FULL_SCALE}
.include {header}
.include {netlist}
.include {kit}
{text}
.param iph={FULL_SCALE}
.control
set num_threads=1
save i(vdda) i(vref) v(clk)
tran 2n {STOP * 1e6 + 0.2:g}u 0 10n
meas tran core_a avg i(vdda) from={START:g} to={STOP:g}
meas tran ref_a avg i(vref) from={START:g} to={STOP:g}
let idd_core_ua = -1e6*core_a
let iref_ua = -1e6*ref_a
print idd_core_ua iref_ua
.endc
.end
"""


def logic_deck(header, kit):
    """The controller's cells from reset into a residue read, with a packet in three clocks of four."""
    selects = " ".join(f"sel_coarse_{i}" for i in range(13)) + " " + " ".join(f"sel_fine_{i}" for i in range(16))
    code = " ".join(f"code_{i}" for i in range(16))
    loads = "\n".join(f"Cl{name} {name} 0 5f" for name in (selects + " " + code + " sample ren valid ovr").split())
    return f"""supply: controller cells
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
Xctl clk rst_n pkt res sample ren {selects} {code} valid ovr vdd 0 controller_cells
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


def main():
    try:
        folder, header, netlist = command_paths()
        for needed in (CONTROLLER_CELLS, COSIM):
            if not os.path.exists(needed):
                raise SimulationError(f"{needed} is not built; run make rtl")
        link = os.path.join(folder, "controller_cosim.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(COSIM, link)
        with open(os.path.join(ROOT, "benches", "converter.sp")) as stream:
            converter = stream.read()
        kit = kit_cells()
        core = run_deck(folder, "core", core_deck(converter, header, netlist, kit))
        logic = run_deck(folder, "logic", logic_deck(header, kit))
        core_ua, ref_ua, logic_ua = printed(core, "idd_core_ua"), printed(core, "iref_ua"), printed(logic, "idd_logic_ua")
    except (SimulationError, OSError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"idd_core_ua = {core_ua:.4g}")
    print(f"idd_logic_ua = {logic_ua:.4g}")
    print(f"idd_ua = {core_ua + logic_ua:.4g}")
    print(f"iref_ua = {ref_ua:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
