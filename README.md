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
| ramp | analog/ramp.spice | 5 uA res_high_po string with VS, VTH and 208 taps of 1.2 mV, the section from VS to VREF in 230 tap units, a divider of 62 long units for the packet's stop diodes (VSD, VMID), two-level NMOS multiplexer |
| photocount_core | analog/photocount_core.spice | the analog top level with estimated wire loads |
| controller | rtl/controller.sv | packet count, conversion timing and modes, coarse-fine residue read and code arithmetic, RES, MODE and reset synchronizers |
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
| MODE[1:0] | input | conversion time: 00 and 11 give 50 us (250 clocks), 01 gives 25 us (125), 10 gives 100 us (500) |
| CODE[15:0] | output | signed code of the last complete conversion |
| VALID | output | high for one clock when a new code is on CODE, once per conversion |
| OVR | output | a packet in every clock, or a read with HOLD outside its window |

A conversion is 250 clocks in the default mode. A decision is taken at each rising edge of CLK, registered as PKT at the falling edge, and a packet is delivered while CLK is low. SAMPLE is high in the last clock of a conversion, and the residue is read in the first 61 clocks of the next. The read makes 36 evaluations: four coarse decisions, 500 ns after each select change, find the group of 16 taps that holds HOLD by successive approximation from the resting tap 128, and a window of 32 consecutive taps, from 8 taps below that group and clamped to the string's ends, gives the residue as its first tap plus the window taps below HOLD. The multiplexer jumps to 12 taps below the window and walks up one tap a clock with REN low, so the part of the jump that returns slowly through VTH's filter on the string has settled and every counted window tap is read on the same staircase. RES passes one flip-flop before the residue sum, and a code appears 61 clocks after the end of its conversion. Every read makes the same evaluations, so the kick that the reads leave on HOLD is the same in every conversion and cancels. MODE passes a two-flop synchronizer that is not reset, and a new conversion length is loaded at a conversion boundary only when two successive samples agree. RST_N is asserted asynchronously and released through a two-flop synchronizer. The first code after reset has no start residue and is not flagged valid, so the first valid code comes 3 + N + 61 clocks after the release of RST_N (314 clocks, 62.8 us, in the default mode). RST_N must stay low for at least 6 us after power-up, so that packets bring INT into its window while SAMPLE keeps HOLD on it.

Above full scale a packet is requested in every clock, and every code whose count saturated or one of whose reads found HOLD outside its window carries OVR, with VALID pulsing as usual. A reversed photodiode current cuts the injection transistor off, so the code reads 0 within +/-1, as in the dark, and is not flagged. RST_N pulsed low in a conversion or a read clears CODE, VALID and OVR at once, and the next code after the start read is valid. The controller's testbench checks each of these cases, and the datasheet, doc/datasheet.rst, gives the behaviour in full with the electrical characteristics, curves and application notes.

## 3 Results

The figures below come from `.ci/run` on a clean clone of commit b370cc7 on 2026-12-22 (run C, CI=true, empty HOME), which ran `signoff run` on each configuration at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance). The frontend, integrator, packet, hold and both comparators are simulated as extracted from their layout (capacitance only), the ramp and the core's top level as schematics, and the controller in d_cosim. The converter bench's 2 uA run at tt adds the controller as kit cells over a window of its read for the supply current. The noise figure is an estimate from .noise and kT/C, as ngspice has no periodic noise analysis, and the model rows come from the Python error model with parameters from block simulations at the same corner. Each result gives the worst corner, or the spread over corners. Run C ended in SIGNOFF PASS for each of the six drawn cells and SIGNOFF OPEN for photocount, with 62 of its 69 specification items passed, every failing item on signoff/pending, the three planted faults caught and 39 unit tests passed.

The rows of the specification are met as follows.

| Row | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Photodiode bias, highest, mean + 3 sigma | +/-40 mV | 21.0 mV | bias, 30 mismatch samples a corner, extracted |
| Photodiode bias, lowest, mean - 3 sigma | +/-40 mV | -21.5 mV | bias, 30 mismatch samples a corner, extracted |
| Injection efficiency at 5 nA | at least 96 % | 100.3 % or more | bias, extracted |
| Loop phase margin at 2 nA, 50 nA, 2 uA | at least 55 deg | 62.5 deg | loop, ss_cold at 2 uA, extracted |
| Input-referred noise at 10 nA (estimate) | at most 12,000 e- | 7,954 to 8,756 e- | noise, ff_hot worst, extracted |
| Deviation from a best-fit line, 10 nA to 2 uA | at most 0.5 % FS | 0.090 to 0.132 % FS | model, ff_hot worst, model |
| Supply current at 2 uA, logic included | at most 40 uA | 19.7 uA (core 11.6, controller cells 8.1); VREF 7.1 uA apart | converter at 2 uA, tt, extracted and kit cells |
| Code of a 500 nA conversion, typical | +/-1 % | +0.089 % (code 2,857, 45 packets of 560.5 fC), no wrong decision | converter, tt, extracted, controller in d_cosim |
| Code of a 500 nA conversion | +/-1 % | +0.010 % (ss_cold, code 2,620, 610.8 fC packets), +0.045 % (ff_hot, 3,127, 511.9 fC), no wrong decision | converter, extracted |
| Model against the whole converter at 500 nA | at most 1 % | 0.32 % (tt, model 2,848), 0.23 % (ss_cold, 2,626), 0.80 % (ff_hot, 3,102) | converter, which runs the model beside its 500 nA run, extracted cells |
| Controller bench failures, reset unknowns | 0, 0 | 0, 0 (106,886 checks, 356 codes, with the coarse-fine read, mode, over-range, reversed-current and reset cases) | controller, Icarus |
| Controller setup and hold slack, 5 % derate | at least 0 ns | 49.9 ns, 0.12 ns | flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty |
| Controller routing violations | 0 | 0 | flow |
| Dynamic range (stretch) | at least 80 dB | 87.4 dB | model, ss_cold worst, model |
| Fine-step DNL with mismatch (stretch) | +/-0.5 LSB | 2.35 to 7.93 LSB, missed | model, tt, 10 mismatch samples, model |

The project's own rows, from the plan's budgets and the design review, are met as follows.

| Row | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Packet charge (DR-2) | at least 440 fC | 550 to 643 fC; 558 to 627 fC over 10 samples at tt | packet, extracted |
| Back-to-back packet (DR-1) | +/-0.5 % | -0.52 %, missed and open | packet, ff_hot, extracted |
| Cascode gate (DR-2, DR-13) | at least 0.1 V | 0.28 V | packet, ss_cold, extracted |
| Plate stop against VS (DR-14) | +/-15 mV | -14.8 to +9.1 mV; -17.1 to +16.8 mV over 10 samples at tt, missed and open | packet, extracted |
| Packet at INT 0.60 V against 0.25 V | +/-1.2 % | -3.0 to -3.1 %, missed and open | packet, extracted |
| Runt charge (DR-15), packets transferred less counted (DR-5) | 1 fC, +/-0.05 | 0.0025 fC, 0.0009 | packet, extracted |
| Amplifier gain (DR-8), front end supply | 12 to 20, at most 7 uA | 14.8 to 19.8, 6.1 uA | bias, extracted |
| Front end noise | at most 3,000 e- | 2,862 e- | noise, ff_hot, extracted |
| Decision and residue delay | at most 50 ns | 29.4 ns, 47.7 ns | comparator, ss_cold, extracted |
| Kickback left on INT and HOLD | at most 300 uV | 71 uV, 205 uV | comparator, extracted |
| Decision comparator offset with mismatch (DR-3) | +/-25 mV, every sample | -6.9 to +13.6 mV over 10 samples at tt | comparator, extracted |
| Residue comparator noise (estimate) | at most 100 uV | 111 uV, missed and open | noise, ff_hot, extracted |
| VS, VTH, ramp step | 0.88-0.92 V, 0.38-0.42 V, 1.15-1.25 mV | 0.904-0.910 V, 0.402-0.405 V, 1.203-1.216 mV | ramp |
| RAMP settling at a one-tap decision (DR-12) | at most 0.25 steps | 0.46 steps, missed and open | ramp, ss_cold, extracted residue comparator |
| RAMP at a coarse decision, 500 ns after a 64-tap jump (DR-27) | at most 2 taps | 1.67 taps | ramp, ss_cold |
| Largest jump into a window, at its first counted tap (DR-28) | at most 0.1 step | 0.049 step | ramp, ss_cold |
| Coarse decisions with HOLD 9 to 14 taps beside the tap (DR-27) | 0 wrong | 0 of 36 | ramp, every corner |
| Clocks from a conversion's end to its code (DR-27, DR-28) | at most 64 | 61 | controller |
| Seam, 64 x the ratio error (DR-18) | +/-0.64 LSB at tt | 0.003 LSB at tt; -2.51 at ss_cold, +2.82 at ff_hot, -3.65 to +4.23 over 10 samples at tt (printed) | model, model |
| Lowest and highest INT at 2 uA, from INT's first fall through VTH (DR-3, DR-30) | 0.25 V, 0.60 V | 0.278 V, 0.439 V | converter at 2 uA, extracted |
| Comparator decisions against their inputs beyond 10 mV (DR-17) | 0 | 0 in every run | converter at 500 nA and 2 uA, and at tt 10 nA, the 25 us mode and power-up, extracted |
| Reads with HOLD outside their window (DR-28) | 0 | 0 in every run | converter, extracted |
| Residue reads against HOLD | at most 2 steps | 0.22 (ss_cold) to 0.64 (ff_hot) steps | converter at 500 nA, extracted |
| Packets transferred less counted, code arithmetic | +/-0.5 | 0 and 0 | converter at 500 nA and 10 nA, extracted |
| Code of a 500 nA conversion in the 25 us mode (DR-29) | +/-1 % | +0.034 % (code 1,428) | converter, tt, extracted |
| INT's first fall through VTH from 0 V at 2 uA (DR-30) | at most 6 us | 4.27 us | converter power-up run, tt, extracted |
| Newton iterations of a whole-converter run (DR-6, DR-30) | at most 450,000 | 549,866 to 587,626 at 500 nA and 491,623 at 10 nA, missed and open; 366,153 in the 25 us mode, 172,640 to 188,940 at 2 uA | converter, extracted |

The seam is met at tt, where the ratio of the packet to 64 residue steps is set. It moves to -2.51 and +2.82 LSB at the other corners because the plate's stop level against VS does not cancel in the ratio (0.1 LSB for every 0.5 mV), and the model's fine transfer shows 2.35 to 7.93 LSB of DNL where the count changes, from the packet's dependence on INT and the stop's mismatch. Both wait for the packet's stop set by feedback (design note 2.8, signoff/pending). The converter's code sits 0.01 to 0.09 % above the charge balance reckoned with the packet that the bench sizes from INT's own steps. At tt the 10 nA and 500 nA runs put about 0.6 codes of that on the converter, an offset of each conversion of which about half is accounted for by charge that INT loses in every clock, the read's kicks and the hold's switch, and the rest on the bench's packet sizing (design note 6.3).

`.ci/run` on a clean clone of b370cc7 (CI=true, empty HOME) took 32 minutes 9 seconds of wall time and 222 minutes of CPU (user plus system time of every process it started) on this 8-core machine, with two whole-converter runs outside CI (the 100 us mode and the over-range run) beside it at the lowest priority. The nine whole-converter runs made 3,327,352 Newton iterations in all, at about 2.3 ms of CPU an iteration (the converter bench's own CPU time over its iterations, 2.16 to 2.36 ms in every run). The seven runs of the kinds that the clean-clone run of 2d76d31 also made (500 nA and 2 uA at each corner, 10 nA at tt) made 2,728,823 against that run's 6.4 million, and the 25 us mode and the power-up run add 598,529. The longest runs, 500 nA at ss_cold and at tt, took 1,352 and 1,235 s of CPU. On a 2-core machine the 222 CPU minutes alone would take about 111 minutes, so such a machine is close to CI's limit, although a run's CPU time per iteration falls when fewer runs share the machine (about 1.3 ms with five at once here).

| Run at tt unless named | Newton iterations | Timepoints | CPU (s) |
|---|---|---|---|
| 500 nA, tt, ss_cold, ff_hot | 559,475, 587,626, 549,866 | 170,064, 176,440, 166,894 | 1,235, 1,352, 1,262 |
| 10 nA | 491,623 | 151,176 | 1,161 |
| 25 us mode, 500 nA | 366,153 | 111,282 | 848 |
| 2 uA, tt, ss_cold, ff_hot | 178,653, 188,940, 172,640 | 53,436, 55,935, 51,886 | 400, 409, 395 |
| 2 uA from power-up | 232,376 | 69,451 | 533 |

`make converter-100us` ran the whole converter in the 100 us mode at 500 nA at tt once, outside CI, on commit 832c5d2 (whose converter, cells and controller are those of run C), at the lowest priority beside run C. The first valid code was 5,711 from 89 packets of 560.6 fC, +0.047 % from its input charge, with the count and the code arithmetic exact, every read inside its window and no wrong decision among 635. The run made 945,292 Newton iterations in 1,735 s of CPU. `make` reports an error for it, because the run also misses the iteration rows, whose limit is set for a 50 us conversion.

`make overrange` ran the whole converter at tt on the extracted cells once, outside CI, on commit 76d3561: 3.5 uA, beyond the 2.76 uA that one packet a clock balances, until the end of the first conversion, then 500 nA until the fourth code. INT fell to -0.463 V during the overload and was back above 0.25 V 5.3 us after the step. The codes were 16,000 with OVR (a packet in every clock), 4,416 with OVR and 2,870 with OVR, and then 2,856 without OVR, +0.053 % from its input charge, with the count and the code arithmetic exact. The third code still carries OVR because HOLD keeps the overload's sample through the next conversion and gives that charge back to INT at the sample after it, which puts the third code's start read below tap 0 (design note 6.4). No decision of 1,243 was wrong. The run made 1,977,321 Newton iterations in 2,708 s of CPU.

The corner crossings (slow and fast at 1.62 V and 70 C, and passives against transistors) were run on the drawn cells with `make crossings` before the coarse-fine read and are recorded in doc/crossings.rst. Four rows are missed there: plate_stop (15.84 mV at ss, 1.62 V, 70 C), and packet_back_to_back, packet_int_dependence and ramp_settling, which are open at the signed-off corners too.

The open items of signoff/pending, with their figures in run C, are listed below.

| Row | Run C figure | Limit | Why it is open |
|---|---|---|---|
| packet_back_to_back | -0.524 % at ff_hot | +/-0.5 % | coupling from TOP and VSS onto the cascode gate in the drawn packet (design note 4.2) |
| plate_stop_mismatch | -17.07 to +16.83 mV, 10 samples at tt | +/-15 mV | cascode and replica mismatch of about 10 mV sigma (design note 4.3) |
| packet_int_dependence | -3.03 to -3.11 % | +/-1.2 % | the cascode's stop level follows its drain (design notes 2.7 and 4.2); the stop set by feedback of design note 2.8 is not yet drawn |
| comparator_noise | 111.1 uV at ff_hot | at most 100 uV | traded against the residue delay and RAMP settling in three attempts (design note 4.4) |
| ramp_settling | 0.464 steps at ss_cold | at most 0.25 steps | the drawn residue comparator's input wiring loads the multiplexer (design note 4.7) |
| converter_iterations | 549,866 to 587,626 | at most 450,000 | a judged code needs a whole conversion and its read, about 1,750 iterations a clock (design note 6.2) |
| converter_iterations_dark | 491,623 | at most 450,000 | as converter_iterations |

The plot below shows the converter run at tt and 500 nA on the extracted cells, with the controller in d_cosim, from reset to the first valid code: INT between packets, HOLD after each sample, and RAMP through the four coarse decisions and the walk into the window of each read.

![converter run at tt](doc/converter_tt.png)

## 4 Use

The project needs the machine's tools: ngspice 45 with d_cosim for Icarus, Icarus Verilog, Yosys, the stock OpenROAD flow, Magic, Netgen, KLayout with its Python module (`PYTHON_EXE`, by default /opt/eda/bin/python3), the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges the project; its last line decides, and only `SIGNOFF PASS` is signed off. Python packages (numpy, scipy, pytest, matplotlib) are installed by `make setup`.

Run the whole converter at the typical corner on its default 500 nA input, in the 50 us mode, printing the code and the other figures of the run:

    make setup converter

The run makes 559,475 Newton iterations, about 21 minutes of one core at the 2.2 ms an iteration of run C (section 3), in which eight runs shared the machine, and about 12 minutes at the 1.3 ms of a machine shared by five. It passes on the controller's progress lines (each conversion's start and each code, with its simulated time) while it goes. Its exit status is that of `signoff sim`, which is 1 whenever a row of the run is missed, pending or not. The run's Newton iterations stay above the 450,000 of row converter_iterations (signoff/pending), so `make converter` ends in a make error even when the conversion itself is met. Read the rows it prints, and `signoff run` for the verdict.

Run the tests: the unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then the list of open items:

    make setup test

`.ci/run` does the second on a fresh machine. Items not met or not built yet are listed, with their reasons, in `signoff/pending`, which the tests print. `make layout` draws the six cells into build/gds, `make layout-png` redraws doc/layout.png, `make plots` redraws the datasheet's model, noise and packet curves, `make crossings` runs the block benches at the corner crossings on the drawn cells, `make converter-100us` runs the converter in the 100 us mode at 500 nA at tt, and `make overrange` runs the whole converter at 3.5 uA, beyond full scale, at tt and then at 500 nA until a code without OVR. The last three take tens of minutes to hours and are kept out of CI.

## 5 Layout

The frontend, integrator, packet, hold and both comparators are drawn by one klayout.db script, layout/photocount_layout.py, which CI runs from source before sign-off. Each drawn cell has a configuration of its own in signoff/ that runs KLayout's and Magic's DRC, Magic's extraction with Netgen's LVS, and one row on that block alone at the three corners, and photocount.toml simulates the extracted cells in every bench. The ramp stays a schematic. Input pairs are interleaved along one row with dummies at the row ends, and the mirror, tail and bias units are interleaved. The packet is drawn in five strip rows beside its MIM array: the cascode's fingers in groups between those of its diode, the stacked cascode's either side of the series switch between its diode's, and the stop amplifier's pair split ABBA between dummies with its two inputs at one span and VSS between them. The strip rows of the hold and packet take each net's track from a table written in the script beside the cell, with the reason where matching or coupling sets a place; the finger rows still pack their tracks by a left-edge search. C_P, C_INT and C_HOLD are arrays of one 21 um MIM unit, each with a ring of dummy units.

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
| scripts/ | set-up, the flow run, the netlist conversion for the converter bench's supply window and the plots |
| tests/ | unit tests, and planted faults under tests/faults/ |
| layout/ | the klayout.db script that draws the six cells |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | datasheet, design review, design notes, crossing record and plots |
