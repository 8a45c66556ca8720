# photocount

photocount is a photocurrent-to-digital converter IP for the optical heart-rate and pulse-oximetry front end of a wrist-worn SoC, on the SKY130 kit at 1.8 V. It converts up to 2 uA of photodiode current into a signed 16-bit code every 50 us, with about 14 bits of resolution. A buffered direct-injection stage holds the photodiode at zero bias and integrates its current on a MIM capacitor that is never reset. A first-order charge-balancing modulator removes a charge packet in each 5 MHz clock in which the integrator is below its threshold, and counts the packets. At the end of each conversion the residue on the integrator is sampled and read against a 208-tap res_high_po ramp while the next conversion integrates, so the code

    code = 64 x count + residue(start) - residue(end)

loses no photocurrent. The coarse count plus residue reading follows the in-pixel digital readouts of *A Low Cost, High Dynamic Range, Versatile Digital Readout Integrated Circuit Unit Cell Prototype for Infrared Imaging Applications* (section 2.3).

## 1 Block diagram

The analog core and the controller exchange PKT and RES one way, and SAMPLE, REN and the one-hot ramp selects the other.

    PDCOM --+-------------------------------------------+
            |    +----------+                           |
    IN  ----+----| frontend |---> INT (integrator) -----+--- decision_comparator ---> DEC
   (diode)       +----------+      ^     |                  (VTH from the ramp)       |
                                   |     +--- hold ---> HOLD --- residue_comparator -> RES
                          packet --+  PKT        ^                 ^                   |
                     (VREF, VS)   ^              | SAMPLE          | RAMP, C0-C12, F0-F15
                                  |              +------ controller (CLK, RST_N) <-----+
                                 DEC                     CODE[15:0], VALID, OVR

| Block | File | Contents |
|---|---|---|
| frontend | analog/frontend.spice | PMOS-input amplifier (gain 13 to 19) driving an nfet_01v8_lvt injection transistor, bias mirror from IBIAS |
| integrator | analog/integrator.spice | 4.5 pF MIM on INT |
| packet | analog/packet.spice | 1.8 pF MIM precharged from VREF and discharged through a pfet_01v8_lvt cascode whose replica sits at VS; PKT register and non-overlapping phases |
| hold | analog/hold.spice | 2 pF MIM and its delayed sampling switch |
| decision_comparator | analog/decision_comparator.spice | PMOS StrongARM with set-reset latch, INT against VTH at the rising edge |
| residue_comparator | analog/residue_comparator.spice | low-noise PMOS StrongARM with set-reset latch, HOLD against RAMP at the falling edge |
| ramp | analog/ramp.spice | 5 uA res_high_po string with VS, VTH and 208 taps of 1.2 mV, two-level NMOS multiplexer |
| photocount_core | analog/photocount_core.spice | the analog top level with estimated wire loads |
| controller | rtl/controller.sv | packet count, conversion timing, residue read and code arithmetic |

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the machine's tools: ngspice 45 with d_cosim for Icarus, Icarus Verilog, Yosys, the stock OpenROAD flow, the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges the project; its last line decides, and only `SIGNOFF PASS` is signed off. Python packages (numpy, scipy, pytest) are installed by `make setup`.

Run the whole converter at the typical corner on its default 500 nA input, printing the code and the other figures of the run:

    make setup converter

Run the tests: the unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then the list of open items:

    make setup test

`.ci/run` does the second on a fresh machine. Items not met or not built yet are listed, with their reasons, in `signoff/pending`, which the tests print.

## 4 Repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the core's top level |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the measurement code of the command benches, the controller's d_cosim wrapper and its self-checking bench |
| flow/ | the controller's settings and timing script for the stock OpenROAD flow |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| scripts/ | set-up, the flow run and the netlist conversion for the supply bench |
| tests/ | unit tests, and planted faults under tests/faults/ |
| doc/ | design review and design notes |
