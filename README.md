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
| integrator | analog/integrator.spice | six 21 um MIM units on INT, 5.4 pF |
| packet | analog/packet.spice | two 21 um MIM units (1.8 pF) precharged from VREF and discharged through a pfet_01v8_lvt cascode whose replica sits at VS; PKT register and non-overlapping phases |
| hold | analog/hold.spice | two 21 um MIM units (1.8 pF) and a delayed sampling switch |
| decision_comparator | analog/decision_comparator.spice | PMOS StrongARM with set-reset latch, INT against VTH at the rising edge |
| residue_comparator | analog/residue_comparator.spice | low-noise PMOS StrongARM with set-reset latch, HOLD against RAMP at the falling edge |
| ramp | analog/ramp.spice | 5 uA res_high_po string with VS, VTH and 208 taps of 1.2 mV, the section from VS to VREF in 233 tap units, two-level NMOS multiplexer |
| photocount_core | analog/photocount_core.spice | the analog top level with estimated wire loads |
| controller | rtl/controller.sv | packet count, conversion timing, residue read and code arithmetic, RES and reset synchronizers |
| layout | layout/photocount_layout.py | klayout.db drawing of the six cells of the core |

## 2 Ports and timing

The IP has the ports below. The bench drives every input through a source impedance and with real edges.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |
| VREF | input | 1.2 V reference for the packets and the ramp string, about 7.4 uA at full scale |
| IBIAS | input | 1 uA bias current into the IP |
| IN | analog | photodiode cathode, held at PDCOM |
| PDCOM | input | photodiode anode, the zero-bias reference, tied to VSS on the board |
| CLK | input | 5 MHz clock, 50 % duty |
| RST_N | input | asynchronous reset, active low |
| CODE[15:0] | output | signed code of the last complete conversion |
| VALID | output | high for one clock when a new code is on CODE, once per conversion |
| OVR | output | a packet in every clock, or a residue on the first or last tap |

A conversion is 250 clocks. A decision is taken at each rising edge of CLK, registered as PKT at the falling edge, and a packet is delivered while CLK is low. SAMPLE is high in the last clock of a conversion, and the residue is read one tap a clock in the first 208 clocks of the next. RES passes one flip-flop before the residue sum, so a code appears 209 clocks after the end of its conversion. Every read evaluates all 208 taps, so the kick that the reads leave on HOLD is the same in every conversion and cancels. RST_N is asserted asynchronously and released through a two-flop synchronizer. The first code after reset has no start residue and is not flagged valid. RST_N must stay low for at least 6 us after power-up, so that packets bring INT into its window while SAMPLE keeps HOLD on it.

## 3 Results

The figures below come from `signoff sim` runs of the benches on the schematic (every analog block as transistors, no layout yet) at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance). Each gives the worst corner, or the spread over corners. Rows held by the specification come first, then the project's own rows from the plan and its design review. The noise figure is an estimate from .noise and kT/C, as ngspice has no periodic noise analysis, and the model rows come from the Python error model with parameters from block simulations at the same corner.

| Row | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Photodiode bias, highest, mean + 3 sigma | +/-40 mV | 24.8 mV | bias, ff_hot, 30 mismatch samples, schematic |
| Photodiode bias, lowest, mean - 3 sigma | +/-40 mV | -24.0 mV | bias, ff_hot, 30 mismatch samples, schematic |
| Injection efficiency at 5 nA | at least 96 % | 100.27 % | bias, ss_cold, schematic |
| Loop phase margin at 2 nA, 50 nA, 2 uA | at least 55 deg | 69.8 deg | loop, ss_cold at 2 uA, schematic |
| Input-referred noise at 10 nA (estimate) | at most 12,000 e- | 6,646 to 9,112 e- | noise, ff_hot worst, schematic |
| Deviation from a best-fit line, 10 nA to 2 uA | at most 0.5 % FS | 0.09 to 0.22 % FS | model, ss_cold worst, model |
| Supply current at 2 uA, logic included | at most 40 uA | 16.8 uA (core 11.0, controller cells 5.8); VREF 7.2 uA apart | supply, tt, schematic and kit cells |
| Code of a 500 nA conversion, typical | +/-1 % | -0.01 % (code 2896, 46 packets of 552 fC) | converter, tt, schematic with the controller in d_cosim |
| Code of a 500 nA conversion | +/-1 % | +0.00 % (ss_cold, 598 fC packets), +0.12 % (ff_hot, 510 fC) | converter, schematic |
| Model against the extracted converter | at most 1 % | not built | open |
| Controller bench failures, reset unknowns | 0, 0 | 0, 0 (17 codes checked) | controller, Icarus |
| Controller setup and hold slack, 5 % derate | at least 0 ns | 92.6 ns, 0.12 ns | flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty |
| Controller routing violations | 0 | 0 | flow |
| Dynamic range (stretch) | at least 80 dB | 89.2 dB | model, ff_hot worst, model |
| Fine-step DNL with mismatch (stretch) | +/-0.5 LSB | 0.24 LSB | model, tt, 10 mismatch samples, model |

The project's own rows, from the plan's budgets and the design review:

| Row | Limit | Result | Bench, corner |
|---|---|---|---|
| Packet charge (DR-2) | at least 440 fC | 525 to 620 fC | packet, ff_hot to ss_cold |
| Back-to-back packet (DR-1) | +/-0.5 % | -0.16 % | packet, ff_hot |
| Cascode gate (DR-2, DR-13) | at least 0.1 V | 0.28 V | packet, ss_cold |
| Plate stop against VS (DR-14) | +/-15 mV | -13.3 to +9.8 mV | packet |
| Packet at INT 0.60 V against 0.25 V | +/-1.2 % | -2.3 to -2.4 %, missed and open | packet |
| Runt charge (DR-15) | at most 1 fC | 0.0003 fC | packet, ff_hot |
| Packets transferred less counted (DR-5) | +/-0.05 | -0.0007 | packet, ss_cold |
| Amplifier gain (DR-8) | 12 to 20 | 12.6 to 18.9 | bias |
| Front end supply | at most 7 uA | 6.05 uA | bias, tt |
| Front end noise | at most 3,000 e- | 2,781 e- | noise, ss_cold |
| Decision and residue delay | at most 50 ns | 17.7 ns, 37.7 ns | comparator, ss_cold |
| Kickback left on INT and HOLD | at most 300 uV | 72 uV, 145 uV | comparator, ff_hot |
| Residue comparator noise (estimate) | at most 100 uV | 122 uV, missed and open | noise, ff_hot |
| VS, VTH, ramp step | 0.88-0.92 V, 0.38-0.42 V, 1.15-1.25 mV | 0.900 V, 0.400 V, 1.191-1.211 mV | ramp |
| RAMP settling at a decision (DR-12) | at most 0.25 steps | 0.22 steps | ramp, ss_cold |
| INT over a 2 uA run (DR-3) | 0.25 to 0.60 V | 0.252 to 0.450 V | converter at 2 uA, ff_hot to ss_cold |
| Residue reads at 500 nA and 2 uA (DR-4) | taps 1 to 207 | 52 to 164 | converter |
| Residue reads against HOLD | at most 2 steps | 1.9 to 3.1 steps at 500 nA, missed and open | converter |
| Packets transferred less counted (DR-5) | +/-0.5 | 0 | converter, every corner |
| Code against 64 x count + reads | +/-0.5 | 0 at tt and ss_cold, -1 at ff_hot, missed and open | converter |
| CPU time of a whole-converter run (DR-6) | at most 900 s | 2,340 to 2,950 s, missed and open | converter |

The converter and supply figures come from the converter and supply benches of a whole `signoff run` made before the last change of the converter's measurement script; the script as committed was rerun on the waveforms of those runs and of earlier runs of the same deck, which gave the same codes. The converter's packet is taken from INT's own steps, with C_INT from the droop between packets.

The plot below shows one run of the converter bench at tt and 500 nA on the schematic, with the controller in d_cosim: INT between packets, HOLD after each sample, and RAMP stepping one tap a clock through each residue read. The bumps on HOLD and RAMP where RAMP crosses HOLD are the residue comparator's kickback near its threshold, which the residue tracking row measures.

![converter run at tt](doc/converter_tt.png)

## 4 Use

The project needs the machine's tools: ngspice 45 with d_cosim for Icarus, Icarus Verilog, Yosys, the stock OpenROAD flow, Magic, Netgen, KLayout with its Python module (`PYTHON_EXE`, by default /opt/eda/bin/python3), the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges the project; its last line decides, and only `SIGNOFF PASS` is signed off. Python packages (numpy, scipy, pytest, matplotlib) are installed by `make setup`.

Run the whole converter at the typical corner on its default 500 nA input, printing the code and the other figures of the run:

    make setup converter

Run the tests: the unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then the list of open items:

    make setup test

`.ci/run` does the second on a fresh machine. Items not met or not built yet are listed, with their reasons, in `signoff/pending`, which the tests print. `make layout` draws the six cells into build/gds, `make layout-png` redraws doc/layout.png, and `make crossings` runs the block benches at the corner crossings outside CI.

## 5 Layout

The frontend, integrator, packet, hold and both comparators are drawn by one klayout.db script, layout/photocount_layout.py, which CI runs from source before sign-off. Each drawn cell has a configuration of its own in signoff/ that runs KLayout's and Magic's DRC, Magic's extraction with Netgen's LVS, and one row on that block alone at the three corners, and photocount.toml simulates the extracted cells in every bench. The ramp stays a schematic. Input pairs are interleaved along one row with dummies at the row ends, the mirror, tail and bias units are interleaved, and the replica's two fingers sit between groups of the cascode's. C_P, C_INT and C_HOLD are arrays of one 21 um MIM unit, each with a ring of dummy units.

The cells have the areas below (bounding boxes, from the LVS check of each cell's configuration).

| Cell | Area (um2) | Row of its own configuration |
|---|---|---|
| frontend | 2,974 | loop phase margin at 2 nA, 50 nA and 2 uA |
| decision_comparator | 1,753 | clock to output at 1 mV |
| residue_comparator | 2,445 | clock to output at 1 mV |
| integrator | 11,564 | capacitance on INT |
| hold | 9,831 | HOLD settled to INT in a sampling clock |
| packet | 22,225 | packet charge |

![the six drawn cells](doc/layout.png)

## 6 Repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the core's top level |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the measurement code of the command benches, the controller's d_cosim wrapper and its self-checking bench |
| flow/ | the controller's settings and timing script for the stock OpenROAD flow |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| scripts/ | set-up, the flow run, the netlist conversion for the supply bench and the plots |
| tests/ | unit tests, and planted faults under tests/faults/ |
| layout/ | the klayout.db script that draws the six cells |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | design review, design notes, crossing record and plots |
