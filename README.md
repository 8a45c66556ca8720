# photocount

photocount is a photocurrent-to-digital converter IP for the optical heart-rate and pulse-oximetry front end of a wrist-worn SoC, on the SKY130 kit at 1.8 V. It converts up to 2 uA of photodiode current into a signed 16-bit code every 50 us, with about 14 bits of resolution, or every 25 us or 100 us as MODE selects. A buffered direct-injection stage holds the photodiode at zero bias and integrates its current on a MIM capacitor that is never reset. A first-order charge-balancing modulator removes a charge packet in each 5 MHz clock in which the integrator is below its threshold, and counts the packets. At the end of each conversion the residue on the integrator is sampled and read against a 208-tap res_high_po ramp while the next conversion integrates, first coarse and then over a window of 32 taps, so the code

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
                                  |              +-- controller (CLK, RST_N, MODE) <--+
                                 DEC                     CODE[15:0], VALID, OVR

| Block | File | Contents |
|---|---|---|
| frontend | analog/frontend.spice | PMOS-input amplifier (gain 13 to 19) driving an nfet_01v8_lvt injection transistor, bias mirror from IBIAS |
| integrator | analog/integrator.spice | six 21 um MIM units on INT, 5.4 pF |
| packet | analog/packet.spice | two 21 um MIM units (1.8 pF) precharged from VREF and discharged through two stacked pfet_01v8_lvt cascodes; the first cascode's gate sits on a diode fed from the string's divider (VSD), into which an auto-zeroed transconductor steers current until the plate reaches VS; PKT register and non-overlapping phases |
| hold | analog/hold.spice | two 21 um MIM units (1.8 pF) and a delayed sampling switch |
| decision_comparator | analog/decision_comparator.spice | PMOS StrongARM with set-reset latch, INT against VTH at the rising edge |
| residue_comparator | analog/residue_comparator.spice | low-noise PMOS StrongARM with set-reset latch, HOLD against RAMP at the falling edge |
| ramp | analog/ramp.spice | 5 uA res_high_po string with VS, VTH and 208 taps of 1.2 mV, the section from VS to VREF in 234.5 tap units, a divider of 62 long units for the packet's stop diodes (VSD, VMID), two-level NMOS multiplexer |
| photocount_core | analog/photocount_core.spice | the analog top level with estimated wire loads |
| controller | rtl/controller.sv | packet count, conversion timing and modes, coarse-fine residue read and code arithmetic, RES, MODE and reset synchronizers |
| layout | layout/photocount_layout.py | klayout.db drawing of the six cells of the core |

## 2 Ports and timing

The IP has the ports below. The bench drives every input through a source impedance and with real edges.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |
| VREF | input | 1.2 V reference for the packets, the ramp string and the packet's stop divider; its current is given in *photocount datasheet*, section 6.3 |
| IBIAS | input | 1 uA bias current into the IP |
| IN | analog | photodiode cathode, held at PDCOM |
| PDCOM | input | photodiode anode, the zero-bias reference, tied to VSS on the board |
| CLK | input | 5 MHz clock, 50 % duty |
| RST_N | input | asynchronous reset, active low |
| MODE[1:0] | input | conversion time: 00 and 11 give 50 us (250 clocks), 01 gives 25 us (125), 10 gives 100 us (500) |
| CODE[15:0] | output | signed code of the last complete conversion |
| VALID | output | high for one clock when a new code is on CODE, once per conversion |
| OVR | output | a packet in every clock, or a read with HOLD outside its window |

A conversion is 250 clocks in the default mode. A decision is taken at each rising edge of CLK, registered as PKT at the falling edge, and a packet is delivered while CLK is low. SAMPLE is high in the last clock of a conversion, and the residue is read in the first 61 clocks of the next. The read makes 36 evaluations: four coarse decisions, 500 ns after each select change, find the group of 16 taps that holds HOLD by successive approximation from the resting tap 128, and a window of 32 consecutive taps, from 8 taps below that group and clamped to the string's ends, gives the residue as its first tap plus the window taps below HOLD. The multiplexer jumps to 12 taps below the window and walks up one tap a clock with REN low, so the part of the jump that returns slowly through VTH's filter on the string has settled and every counted window tap is read on the same staircase. RES passes one flip-flop before the residue sum, and a code appears 61 clocks after the end of its conversion. Every read makes the same evaluations, so the kick that the reads leave on HOLD is the same in every conversion and cancels. MODE passes a two-flop synchronizer that is not reset, and a new conversion length is loaded at a conversion boundary only when two successive samples agree. RST_N is asserted asynchronously and released through a two-flop synchronizer. The first code after reset has no start residue and is not flagged valid, so the first valid code comes 3 + N + 61 clocks after the release of RST_N (314 clocks, 62.8 us, in the default mode). RST_N must stay low for at least 6 us after power-up, so that packets bring INT into its window while SAMPLE keeps HOLD on it. The 6 us and the 314 clocks hold from INT at 0 V with the photodiode node settled. Powered under light with CLK stopped, the IP gives its first valid codes with OVR (*photocount datasheet*, section 6.1).

Above full scale a packet is requested in every clock, and every code whose count saturated or one of whose reads found HOLD outside its window carries OVR, with VALID pulsing as usual. A reversed photodiode current cuts the injection transistor off, so the code reads 0 within +/-1, as in the dark, and is not flagged. RST_N pulsed low in a conversion or a read clears CODE, VALID and OVR at once, and the next code after the start read is valid. The controller's testbench checks each of these cases, and the datasheet, doc/datasheet.rst, gives the behaviour in full with the electrical characteristics, curves and application notes.

## 3 Results

The figures below come from `.ci/run` on a clean clone of commit 9e8ae54 on 2026-12-22 (run D, CI=true, empty HOME), which ran `signoff run` on each configuration at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance). The commits after 9e8ae54 change only the documents, their plots and the list of open items, so run D's circuit, benches and limits are those of this release. The frontend, integrator, packet, hold and both comparators are simulated as extracted from their layout (capacitance only), the ramp and the core's top level as schematics, and the controller in d_cosim. The converter bench's 2 uA run at tt adds the controller as kit cells over a window of its read for the supply current. The noise figure is an estimate from .noise and kT/C, as ngspice has no periodic noise analysis, and the model rows come from the Python error model with parameters from block simulations at the same corner. Each result gives the worst corner, or the spread over corners. Run D ended in SIGNOFF PASS for each of the six drawn cells and SIGNOFF OPEN for photocount, with 73 of its 77 specification items passed, every failing item on signoff/pending, the four planted faults caught and 40 unit tests passed.

The rows of the specification are met as follows.

| Row | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Photodiode bias, highest, mean + 3 sigma | +/-40 mV | 21.0 mV | bias, 30 mismatch samples a corner, extracted |
| Photodiode bias, lowest, mean - 3 sigma | +/-40 mV | -21.5 mV | bias, 30 mismatch samples a corner, extracted |
| Injection efficiency at 5 nA | at least 96 % | 100.28 % or more | bias, extracted |
| Loop phase margin at 2 nA, 50 nA, 2 uA | at least 55 deg | 62.5 deg | loop, ss_cold at 2 uA, extracted |
| Input-referred noise at 10 nA (estimate) | at most 12,000 e- | 8,490 to 9,366 e- | noise, ff_hot worst, extracted |
| Deviation from a best-fit line, 10 nA to 2 uA | at most 0.5 % FS | 0.034 to 0.047 % FS | model, ff_hot worst, model |
| Supply current at 2 uA, logic included | at most 40 uA | 21.4 uA (core 13.3, controller cells 8.1) | converter at 2 uA, tt, extracted and kit cells |
| Code of a 500 nA conversion, typical | +/-1 % | +0.181 % (code 2,783, 43 packets of 576.0 fC), no wrong decision | converter, tt, extracted, controller in d_cosim |
| Code of a 500 nA conversion | +/-1 % | +0.127 % (ss_cold, code 2,502, 640.3 fC packets), +0.180 % (ff_hot, 3,221, 497.6 fC), no wrong decision | converter, extracted |
| Model against the whole converter at 500 nA | at most 1 % | 0.25 % (tt, model 2,790), 0.20 % (ss_cold, 2,507), 0.28 % (ff_hot, 3,230) | converter, which runs the model beside its 500 nA run, extracted cells |
| Controller bench failures, reset unknowns | 0, 0 | 0, 0 (106,886 checks, 356 codes, with the coarse-fine read, mode, over-range, reversed-current and reset cases) | controller, Icarus |
| Controller setup and hold slack, 5 % derate | at least 0 ns | 49.9 ns, 0.12 ns | flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty |
| Controller routing violations | 0 | 0 | flow |
| Dynamic range (stretch) | at least 80 dB | 87.3 dB | model, ss_cold worst, model |
| Fine-step DNL with mismatch (stretch) | +/-0.5 LSB | 0.96 to 1.94 LSB, missed | model, tt, 10 mismatch samples, model |

The project's own rows, from the plan's budgets and the design review, are met as follows.

| Row | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Packet charge (DR-2) | at least 440 fC | 509 to 640 fC; 562 to 593 fC over 10 samples at tt | packet, extracted |
| Back-to-back packet (DR-1) | +/-0.5 % | -0.10 to +0.41 % | packet, ss_cold worst, extracted |
| Cascode gate (DR-2, DR-13) | at least 0.1 V | 0.35 V | packet, ss_cold, extracted |
| Plate stop against VS (DR-14, DR-31) | +/-15 mV | -4.8 to +1.5 mV; -8.9 to +4.4 mV over 10 samples at tt | packet, extracted |
| Packet at INT 0.60 V against 0.25 V (DR-31) | +/-1.2 % | -1.03 to -1.19 % | packet, ff_hot worst, extracted |
| Stop loop phase margin at the start, stop and a tenth of the stop current (DR-32) | at least 76 deg | 86.9, 103.7, 115.2 deg | packet, ss_cold, extracted |
| VCG overshoot in a transfer (DR-32) | at most 2 mV | 0 mV | packet, every corner, extracted |
| Stop amplifier output room, low and high (DR-33) | at least 150 mV | 591 mV (ff_hot), 698 mV (ss_cold) | packet, extracted |
| VS at the plate's stop against its settled value (DR-34) | +/-1 mV | -0.011 mV | packet, ss_cold, extracted |
| Runt charge (DR-15), packets transferred less counted (DR-5) | 1 fC, +/-0.05 | 0.0040 fC, 0.0025 | packet, ss_cold, extracted |
| Amplifier gain (DR-8), front end supply | 12 to 20, at most 7 uA | 14.8 to 19.8, 6.1 uA | bias, extracted |
| Front end noise | at most 3,000 e- | 2,862 e- | noise, ff_hot, extracted |
| Decision and residue delay | at most 50 ns | 29.4 ns, 47.7 ns | comparator, ss_cold, extracted |
| Kickback left on INT and HOLD | at most 300 uV | 71 uV, 205 uV | comparator, extracted |
| Decision comparator offset with mismatch (DR-3) | +/-25 mV, every sample | -6.9 to +13.6 mV over 10 samples at tt | comparator, extracted |
| Residue comparator noise (estimate) | at most 100 uV | 111 uV, missed and open | noise, ff_hot, extracted |
| VS, VTH, ramp step | 0.88-0.92 V, 0.38-0.42 V, 1.15-1.25 mV | 0.912-0.916 V, 0.406-0.407 V, 1.211-1.227 mV | ramp |
| RAMP settling at a one-tap decision (DR-12) | at most 0.25 steps | 0.46 steps, missed and open | ramp, ss_cold, extracted residue comparator |
| RAMP at a coarse decision, 500 ns after a 64-tap jump (DR-27) | at most 2 taps | 1.67 taps | ramp, ss_cold |
| Largest jump into a window, at its first counted tap (DR-28) | at most 0.1 step | 0.049 step | ramp, ss_cold |
| Coarse decisions with HOLD 9 to 14 taps beside the tap (DR-27) | 0 wrong | 0 of 36 | ramp, every corner |
| Clocks from a conversion's end to its code (DR-27, DR-28) | at most 64 | 61 | controller |
| Seam, 64 x the ratio error (DR-18) | +/-0.64 LSB at every corner | +0.52 LSB at tt, -0.46 at ss_cold, -0.60 at ff_hot; -1.07 to +1.76 over the 10 mismatch samples at tt (printed) | model, model |
| Lowest and highest INT at 2 uA, from INT's first fall through VTH (DR-3, DR-30) | 0.25 V, 0.60 V | 0.282 V, 0.447 V | converter at 2 uA, extracted |
| Comparator decisions against their inputs beyond 10 mV (DR-17) | 0 | 0 in every run | converter at 500 nA and 2 uA, and at tt 10 nA, the 25 us mode and power-up, extracted |
| Reads with HOLD outside their window (DR-28) | 0 | 0 in every run | converter, extracted |
| Residue reads against HOLD | at most 2 steps | 0.12 (ss_cold) to 0.55 (ff_hot) steps | converter at 500 nA, extracted |
| Packets transferred less counted, code arithmetic | +/-0.5 | 0 and 0 | converter at 500 nA and 10 nA, extracted |
| Code of a 500 nA conversion in the 25 us mode (DR-29) | +/-1 % | +0.242 % (code 1,392) | converter, tt, extracted |
| INT's first fall through VTH from 0 V at 2 uA (DR-30) | at most 6 us | 4.05 us | converter power-up run, tt, extracted |
| Newton iterations of a whole-converter run (DR-6, DR-30) | at most 450,000 | 556,578 to 587,435 at 500 nA and 490,982 at 10 nA, missed and open; 368,039 in the 25 us mode, 176,780 to 193,348 at 2 uA | converter, extracted |

The seam holds at every corner because the packet's stop is set by feedback against VS (design notes 2.8 to 2.10). The model's fine transfer still shows 0.96 to 1.94 LSB of DNL where the count changes, from the packet's remaining dependence on INT (design note 4.5), so the stretch row fine_dnl is missed. The converter's code at 500 nA sits 0.13 to 0.18 % above the charge balance reckoned with the packet that the bench sizes from INT's own steps. At tt a line through the codes of the 10 nA and 500 nA runs against their input charge, with the quantization of both reads taken out (HOLD on each read's own tap scale, worked out from run D's waveforms), has a slope that gives a packet of 574.9 fC, 0.18 % below the 576.0 fC that the 500 nA run sizes, and an intercept of +0.44 codes a conversion. About 4.9 of the 5.4 codes above the charge balance at 500 nA are thus the bench's packet sizing, and +0.44 codes is an offset of the converter. The 25 us run lies 0.40 codes below that line.

`.ci/run` on a clean clone of 9e8ae54 (CI=true, empty HOME) took 30 minutes 5 seconds of wall time and 206 minutes of CPU (user plus system time of every process it started) on this 8-core machine, with nothing else running beside it. The nine whole-converter runs made 3,356,184 Newton iterations in all, at 1.6 to 2.2 ms of CPU an iteration (the converter bench's own CPU time over its iterations). The longest runs, 500 nA at ss_cold and at tt, took 1,027 and 987 s of CPU. On a 2-core machine the 206 CPU minutes alone would take about 103 minutes, close to CI's limit of 120.

| Run at tt unless named | Newton iterations | Timepoints | CPU (s) |
|---|---|---|---|
| 500 nA, tt, ss_cold, ff_hot | 562,962, 587,435, 556,578 | 171,287, 177,173, 169,158 | 987, 1,027, 900 |
| 10 nA | 490,982 | 151,023 | 823 |
| 25 us mode, 500 nA | 368,039 | 111,973 | 602 |
| 2 uA, tt, ss_cold, ff_hot | 182,556, 193,348, 176,780 | 54,825, 57,791, 53,297 | 402, 323, 326 |
| 2 uA from power-up | 237,504 | 71,302 | 394 |

The 100 us mode (`make converter-100us`) and an input beyond full scale (`make overrange`) have not been run on the whole converter of this release. The over-range run on the circuit before the packet's stop loop is recorded in design note 6.4.

The corner crossings (slow and fast at 1.62 V and 70 C, and passives against transistors) were run on the drawn cells with `make crossings` on commit 4f41edb, whose circuit is this release's, outside CI. Three rows are missed there: packet_back_to_back (+0.92 % at ss_hot_low and +0.68 % at ff_hot_rc_high), packet_int_dependence (-1.25 to -1.54 % at every crossing but ss_cold_rc_low) and ramp_settling (0.31 to 0.47 steps at every crossing, open at the signed-off corners too). doc/crossings.rst still records the earlier run of commit 78fd1c0.

The open items of signoff/pending, with their figures in run D, are listed below.

| Item | Run D figure | Limit | Why it is open |
|---|---|---|---|
| comparator_noise | 111.1 uV at ff_hot | at most 100 uV | traded against the residue delay and RAMP settling in three attempts (design note 4.4) |
| ramp_settling | 0.460 steps at ss_cold, 0.314 at tt | at most 0.25 steps | the drawn residue comparator's input wiring loads the multiplexer (design note 4.7) |
| converter_iterations | 556,578 to 587,435 | at most 450,000 | a judged code needs a whole conversion and its read, about 1,800 iterations a clock (design note 6.2) |
| converter_iterations_dark | 490,982 | at most 450,000 | as converter_iterations |
| corner_crossings | not run in CI | the rows at every crossing | the three rows missed at the crossings above; doc/crossings.rst records the earlier run |
| datasheet_curves | not run in CI | the datasheet's noise and packet curves of this circuit | the curves of the circuit before the packet's stop loop were withdrawn, and `make plots` has not been run on this release |

The plot below shows the converter run at tt and 500 nA of run D, on the extracted cells with the controller in d_cosim, from reset to the first valid code: INT between packets, HOLD after each sample, and RAMP through the four coarse decisions and the walk into the window of each read.

![converter run at tt](doc/converter_tt.png)

## 4 Use

The project needs the machine's tools: ngspice 45 with d_cosim for Icarus, Icarus Verilog, Yosys, the stock OpenROAD flow, Magic, Netgen, KLayout with its Python module (`PYTHON_EXE`, by default /opt/eda/bin/python3), the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges the project; its last line decides, and only `SIGNOFF PASS` is signed off. Python packages (numpy, scipy, pytest, matplotlib) are installed by `make setup`.

Run the whole converter at the typical corner on its default 500 nA input, in the 50 us mode, printing the code and the other figures of the run:

    make setup converter

The run makes 562,962 Newton iterations, about 16 minutes of one core at the 1.75 ms an iteration of the same run in run D (section 3). It passes on the controller's progress lines (each conversion's start and each code, with its simulated time) while it goes. Its exit status is that of `signoff sim`, which is 1 whenever a row of the run is missed, pending or not. The run's Newton iterations stay above the 450,000 of row converter_iterations (signoff/pending), so `make converter` ends in a make error even when the conversion itself is met. Read the rows it prints, and `signoff run` for the verdict.

Run the tests: the unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then the list of open items:

    make setup test

`.ci/run` does the second on a fresh machine. Items not met or not built yet are listed, with their reasons, in `signoff/pending`, which the tests print. `make layout` draws the six cells into build/gds, `make layout-png` redraws doc/layout.png, `make plots` draws the model's transfer curve and the noise and packet curves into doc/ (the last two are withdrawn from the datasheet until drawn for this release, item datasheet_curves), `make crossings` runs the block benches at the corner crossings on the drawn cells, `make converter-100us` runs the converter in the 100 us mode at 500 nA at tt, and `make overrange` runs the whole converter at 3.5 uA, beyond full scale, at tt and then at 500 nA until a code without OVR. The last three take tens of minutes to hours and are kept out of CI.

## 5 Layout

The frontend, integrator, packet, hold and both comparators are drawn by one klayout.db script, layout/photocount_layout.py, which CI runs from source before sign-off. Each drawn cell has a configuration of its own in signoff/ that runs KLayout's and Magic's DRC, Magic's extraction with Netgen's LVS, and one row on that block alone at the three corners, and photocount.toml simulates the extracted cells in every bench. The ramp stays a schematic. Input pairs are interleaved along one row with dummies at the row ends, and the mirror, tail and bias units are interleaved. The packet is drawn in five strip rows beside its MIM array: the cascode's fingers in groups between those of its diode, the stacked cascode's either side of the series switch between its diode's, and the stop amplifier's pair split ABBA between dummies with its two inputs at one span and VSS between them. The strip rows of the hold and packet take each net's track from a table written in the script beside the cell, with the reason where matching or coupling sets a place; the finger rows still pack their tracks by a left-edge search. C_P, C_INT and C_HOLD are arrays of one 21 um MIM unit, each with a ring of dummy units.

The cells have the areas below (bounding boxes, from the LVS check of each cell's configuration in run D).

| Cell | Area (um2) | Row of its own configuration |
|---|---|---|
| frontend | 2,974 | loop phase margin at 2 nA, 50 nA and 2 uA |
| decision_comparator | 1,753 | clock to output at 1 mV |
| residue_comparator | 2,445 | clock to output at 1 mV |
| integrator | 11,564 | capacitance on INT |
| hold | 9,831 | HOLD settled to INT in a sampling clock |
| packet | 14,379 | packet charge |

![the six drawn cells](doc/layout.png)

## 6 Repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the core's top level |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the measurement code of the command benches, the controller's d_cosim wrapper and its self-checking bench |
| flow/ | the controller's settings and timing script for the stock OpenROAD flow |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| scripts/ | set-up, the flow run, the netlist conversion for the converter bench's supply window and the plots |
| tests/ | unit tests, and planted faults under tests/faults/ |
| layout/ | the klayout.db script that draws the six cells |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | datasheet, design review, design notes, crossing record and plots |
