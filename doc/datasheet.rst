========================================
photocount datasheet
========================================

1 Description
=============

photocount converts the current of a photodiode into a signed 16-bit code
every 50 us, with 2 uA full scale and about 14 bits of resolution. Two more
conversion times, 25 us and 100 us, are selected by MODE. It is built for the
optical heart-rate front end of a wrist-worn SoC on the SKY130 kit and runs
from one 1.8 V supply and a 5 MHz clock.

A buffered direct-injection front end holds the photodiode at zero bias and
integrates its current on a MIM capacitor (INT) that is never reset. A
first-order charge-balancing modulator removes a charge packet in every clock
in which INT is below its threshold, and counts the packets. At the end of a
conversion the residue on INT is sampled onto HOLD and read against a 208-tap
res_high_po ramp while the next conversion integrates. The read is coarse-fine:
four decisions find the group of 16 taps that holds HOLD, and a window of 32
consecutive taps around that group gives the residue. The code is

::

    code = 64 x count + residue(start) - residue(end)

so no photocurrent is lost between conversions, and one packet is worth 64
residue steps.

The analog core and the controller are connected as shown below.

::

    PDCOM --+---------------------------------------------+
            |    +----------+                             |
    IN  ----+----| frontend |---> INT (integrator) -------+--- decision comparator ---> DEC
   (diode)       +----------+      ^     |                     (VTH from the ramp)       |
                                   |     +--- hold ---> HOLD --- residue comparator ---> RES
                          packet --+  PKT         ^                 ^                    |
                     (VREF, VS)   ^               | SAMPLE          | RAMP, C0-C12, F0-F15
                                  |               +-- controller (CLK, RST_N, MODE) <---+
                                 DEC                      CODE[15:0], VALID, OVR

2 Ports
=======

The IP has the ports listed below.

=============  =========  ===========================================================
Port           Direction  Description
=============  =========  ===========================================================
VDD, VSS       supply     1.62 to 1.98 V, one supply for the analog core and the logic
VREF           input      1.2 V reference for the packets, the ramp string and the stop divider (section 6.3)
IBIAS          input      1 uA bias current into the IP
IN             analog     photodiode cathode, held at PDCOM
PDCOM          input      photodiode anode and zero-bias reference, tied to VSS on the board
CLK            input      5 MHz clock, 50 % duty cycle
RST_N          input      asynchronous reset, active low
MODE[1:0]      input      conversion time: 00 and 11 give 50 us, 01 gives 25 us, 10 gives 100 us
CODE[15:0]     output     signed code of the last complete conversion
VALID          output     high for one clock when a new code is on CODE
OVR            output     a packet in every clock of the conversion, or a read with HOLD outside its window
=============  =========  ===========================================================

3 Timing
========

Every event of a conversion is tied to an edge of CLK. A decision taken at a
rising edge is registered as PKT at the following falling edge, and its packet
is delivered while CLK is low. SAMPLE is high in the last clock of a
conversion, and the residue sampled there is read in the first 61 clocks of the
next conversion.

The read makes 36 evaluations, each at the falling edge of a clock with REN
high. Between reads the multiplexer rests on tap 128. Four coarse decisions
(clocks 2, 6, 10 and 14) search the group boundaries (taps 16 to 192) by
successive approximation, and each is made 500 ns after its tap was selected,
so that RAMP has settled within 2 taps of a 64-tap jump. The window then starts
8 taps below the group found (clamped to taps 0 to 31 or 176 to 207). The
multiplexer jumps to 12 taps below the window in clock 16 and steps one tap a
clock, so that the part of the jump that returns slowly through VTH's filter on
the string has settled and the 32 window taps (clocks 28 to 59) are all read on
the same one-tap staircase. The residue is the window's first tap plus the window taps
below HOLD, which is the 208-tap count whenever every decision is right, and a
window with no tap or every tap below HOLD flags OVR. Every read makes the same
evaluations, so the kick that the reads leave on HOLD is the same in every
conversion and cancels in the code.

The timing of a conversion is given below.

====================  ==========================================================
Event                 Timing
====================  ==========================================================
Conversion            250 clocks (50 us at 5 MHz), or as MODE selects
Decision              rising edge of CLK, INT against VTH
PKT                   registered at the falling edge of the same clock
Packet                delivered while CLK is low
SAMPLE                high in the last clock of each conversion
Coarse decisions      falling edges of clocks 2, 6, 10 and 14 of the next conversion
Window                32 taps, falling edges of clocks 28 to 59
RES                   taken through one flip-flop before the residue sum
Code latency          61 clocks after the end of its conversion
VALID                 high for one clock with each new code
Reset assertion       asynchronous on RST_N low
Reset release         through a two-flop synchronizer
First code            has no start residue and is not flagged valid
Reset at power-up     RST_N low for at least 6 us from INT at 0 V (section 6.1)
====================  ==========================================================

MODE sets the number of clocks of a conversion. It passes a two-flop
synchronizer that is not reset, and a new length is loaded at a conversion
boundary only when two successive samples agree, so a conversion is never
counted in two modes and the first code after reset is counted in the mode
that MODE selects. The packet, the clock and the 2 uA full scale are the same
in every mode, so only the count's range changes. The modes are listed below.
The latency from the release of RST_N to the first valid code is 3 + N + 61
clocks, measured on the controller's testbench and in the whole-converter runs
of section 4.

=====  ==========  =========  ============  ==============  ===========================
MODE   Conversion  Clocks N   Largest code  Code at 2 uA    First valid code after
                                            (tt, about)     RST_N release
=====  ==========  =========  ============  ==============  ===========================
00     50 us       250        16,208        11,100          314 clocks (62.8 us)
01     25 us       125        8,208         5,600           189 clocks (37.8 us)
10     100 us      500        32,208        22,300          564 clocks (112.8 us)
11     50 us       250        16,208        11,100          314 clocks (62.8 us)
=====  ==========  =========  ============  ==============  ===========================

The code at 2 uA is 64 N times the photocharge of a clock over the packet
(400 fC against 575 fC at tt). The largest code is 64 N plus the 208 taps of a
read and needs a count saturated by an input above full scale. The clocks to
the first valid code assume the start of section 6.1, from INT at 0 V with the
photodiode node settled; powered under light with CLK stopped, the first valid
codes carry OVR.

The controller meets its timing as shown below. The figures come from the
clean-clone sign-off run (run D in section 4).

==================================  =========  ============  ================================================
Row                                 Limit      Result        Bench and conditions
==================================  =========  ============  ================================================
Setup slack, 5 % derate             >= 0 ns    49.9 ns       flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty
Hold slack, 5 % derate              >= 0 ns    0.12 ns       flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty
Routing violations                  0          0             flow
Testbench failures                  0          0             controller, Icarus, 106,886 checks over 356 codes
Clocks from a conversion's end      <= 64      61            controller, Icarus
to its code
Outputs unknown after reset         0          0             controller, Icarus
==================================  =========  ============  ================================================

4 Electrical characteristics
============================

The specification holds every row at three corners: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, high resistance and capacitance) and ff_hot (ff, 1.98 V,
70 C, low resistance and capacitance). The conditions are VREF at 1.2 V,
IBIAS at 1 uA, CLK at 5 MHz and the photodiode of section 6.2.

The figures come from run D, ``.ci/run`` on a clean clone of commit 9e8ae54 on
2026-12-22, reported in *photocount*, section 3 (Results). The commits after
it change only the documents, their plots and the list of open items. The
frontend, integrator, packet, hold and both comparators are simulated as
extracted from their layout (capacitance only), the ramp and the core's top
level as schematics, and the controller in d_cosim.

The rows of the specification are given below. Each figure names its corner in
parentheses. An empty column means that run D gives no such figure.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 8 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Bench and view
   * - Photodiode bias, highest over 2 nA to 2 uA, mean + 3 sigma
     -
     -
     - 21.0 (ff_hot)
     - -40 to 40
     - mV
     - bias, 30 mismatch samples a corner, worst of three corners, extracted
   * - Photodiode bias, lowest over 2 nA to 2 uA, mean - 3 sigma
     - -21.5 (ff_hot)
     -
     -
     - -40 to 40
     - mV
     - bias, 30 mismatch samples a corner, worst of three corners, extracted
   * - Injection efficiency at 5 nA
     - 100.28 (ss_cold)
     - 100.35 (tt)
     -
     - >= 96
     - %
     - bias, extracted
   * - Loop phase margin at 2 nA, 50 nA and 2 uA
     - 62.5 (ss_cold)
     -
     -
     - >= 55
     - deg
     - loop, lowest at 2 uA, extracted
   * - Input-referred noise at 10 nA, estimate without shot noise and ramp quantization
     - 8,490 (ss_cold)
     - 8,708 (tt)
     - 9,366 (ff_hot)
     - <= 12,000
     - e- rms
     - noise, extracted
   * - Deviation from a best-fit line, 10 nA to 2 uA
     - 0.034 (ss_cold)
     - 0.036 (tt)
     - 0.047 (ff_hot)
     - <= 0.5
     - % FS
     - model
   * - Supply current at 1.8 V with 2 uA input, logic included
     -
     - 21.4 (tt)
     -
     - <= 40
     - uA
     - converter at 2 uA, tt only, extracted cells and the controller as kit cells (core 13.3 uA over 46 clocks, controller 8.1 uA)
   * - Code of a 500 nA conversion against its input charge
     - +0.127 (ss_cold)
     - +0.181 (tt)
     - +0.181 (tt)
     - -1 to 1
     - %
     - converter, extracted, controller in d_cosim; +0.180 at ff_hot
   * - Model against the whole converter at 500 nA
     - 0.20 (ss_cold)
     - 0.25 (tt)
     - 0.28 (ff_hot)
     - <= 1
     - %
     - converter with the model beside it, model codes 2,507, 2,790 and 3,230 against 2,502, 2,783 and 3,221
   * - Dynamic range (stretch)
     - 87.3 (ss_cold)
     - 88.2 (tt)
     - 89.0 (ff_hot)
     - >= 80
     - dB
     - model
   * - Fine-step DNL with mismatch (stretch)
     - 0.96 (tt)
     -
     - 1.94 (tt)
     - -0.5 to 0.5
     - LSB
     - model, 10 mismatch samples at tt, missed

The code has an offset of about +0.44 codes a conversion at tt. It is the
intercept of the code against the input charge through the 10 nA and 500 nA
runs at tt, with the quantization of the two reads taken out (HOLD on each
read's own tap scale, worked out from the runs' waveforms). Two runs fix a
line, and the 25 us run lies 0.40 codes below it. Its sources are not all accounted for (*photocount design notes*,
section 6.3, gives a charge budget of the circuit before the packet's stop
loop). IN moved by 0.011 to 0.030 mV over the judged 500 nA conversion, in
runs that start with the photodiode node settled, which is -0.02 to +0.07
codes, so that node's settling explains little of the offset. Gain and offset
are untrimmed, as the specification allows.

Two rows are stretch goals of the specification and gate nothing. The
fine-step DNL is missed because the model's packet still falls by 2.9 to 3.4 %
a volt of INT, which changes the packets when one more packet reshuffles the
clock pattern and so moves the code where the count changes (*photocount
design notes*, section 4.5).

The three conversion times trade resolution against time, as listed below.
The figures come from the model bench at the three corners, with its
parameters from block simulations of the extracted cells, and each cell gives
the spread over the corners. The noise is the estimate of one code at 10 nA,
with the front end's share taken over each mode's own window from the spectrum
of the noise estimate, and the dynamic range is the full scale of the mode
over that noise.

=====  ===========  ====================  ===================  =========================
MODE   Conversion   Deviation from a      Dynamic range (dB)   Noise at 10 nA, estimate
                    best-fit line (% FS)                       (e- rms)
=====  ===========  ====================  ===================  =========================
01     25 us        0.043 to 0.050        81.3 to 83.1         8,167 to 9,000
00     50 us        0.034 to 0.047        87.3 to 89.0         8,490 to 9,366
10     100 us       0.033 to 0.049        93.2 to 94.9         9,059 to 10,012
=====  ===========  ====================  ===================  =========================

The whole converter was run in the 25 us mode at 500 nA at tt: the code was
1,392, +0.242 % from its input charge, with no wrong decision. The 100 us mode
has not been run on the whole converter of this release (``make
converter-100us``).

The blocks have the characteristics below. Their targets come from the plan's
budgets and *photocount design review*, not from the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 8 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Target
     - Unit
     - Bench and view
   * - Packet charge
     - 509 (ff_hot)
     - 582 (tt)
     - 640 (ss_cold)
     - >= 440
     - fC
     - packet, extracted; 562 to 593 over 10 mismatch samples at tt
   * - Packet at INT 0.60 V against 0.25 V
     - -1.19 (ff_hot)
     - -1.03 (tt)
     -
     - -1.2 to 1.2
     - %
     - packet, extracted
   * - Back-to-back packet against a single packet
     - -0.10 (ff_hot)
     - +0.10 (tt)
     - +0.41 (ss_cold)
     - -0.5 to 0.5
     - %
     - packet, extracted
   * - Plate stop against VS
     - -4.8 (tt)
     -
     - +1.5 (ff_hot)
     - -15 to 15
     - mV
     - packet, extracted; -8.9 to +4.4 over 10 mismatch samples at tt
   * - Stop loop phase margin, lowest of the start, the stop and a tenth of the stop current
     - 86.9 (ss_cold)
     - 94.5 (tt)
     -
     - >= 76
     - deg
     - packet, extracted
   * - Stop level VS
     - 0.912 (ss_cold)
     - 0.914 (tt)
     - 0.916 (ff_hot)
     - 0.88 to 0.92
     - V
     - ramp, schematic
   * - Decision threshold VTH
     - 0.406 (ss_cold)
     - 0.407 (tt)
     - 0.407 (ff_hot)
     - 0.38 to 0.42
     - V
     - ramp, schematic
   * - Ramp step
     - 1.211 (ff_hot)
     - 1.219 (tt)
     - 1.227 (ss_cold)
     - 1.15 to 1.25
     - mV
     - ramp, schematic
   * - C_INT with the core's parasitics
     -
     - 5.48 (tt)
     -
     -
     - pF
     - transient of the core in the noise bench, extracted
   * - C_HOLD with the core's parasitics
     -
     - 1.83 (tt)
     -
     -
     - pF
     - transient of the core in the noise bench, extracted
   * - Front-end supply with its bias, 2 uA input
     -
     - 6.1 (tt)
     -
     - <= 7
     - uA
     - bias, tt only, extracted
   * - Front-end share of the noise at 10 nA
     -
     - 2,851 (tt)
     - 2,862 (ff_hot)
     - <= 3,000
     - e- rms
     - noise, extracted
   * - Residue comparator noise, estimate
     -
     - 81.7 (tt)
     - 111 (ff_hot)
     - <= 100
     - uV rms
     - noise, extracted, missed at ff_hot
   * - Decision comparator delay at 1 mV
     -
     - 15.6 (tt)
     - 29.4 (ss_cold)
     - <= 50
     - ns
     - comparator, extracted
   * - Residue comparator delay at 1 mV
     -
     - 24.0 (tt)
     - 47.7 (ss_cold)
     - <= 50
     - ns
     - comparator, extracted
   * - Lowest INT over a 2 uA run
     - 0.282 (ff_hot)
     - 0.298 (tt)
     -
     - >= 0.25
     - V
     - converter at 2 uA, extracted
   * - Highest INT over a 2 uA run
     -
     - 0.446 (tt)
     - 0.447 (ss_cold)
     - <= 0.60
     - V
     - converter at 2 uA, extracted
   * - RAMP settling at a residue decision
     -
     - 0.31 (tt)
     - 0.46 (ss_cold)
     - <= 0.25
     - steps
     - ramp with the extracted residue comparator, missed

5 Typical performance curves
============================

The curves of noise against input current and of the packet against INT are
not given for this release. Those drawn before were of the circuit before the
packet's stop loop, and ``make plots`` has not been run on this one.

5.1 Transfer curve and linearity
--------------------------------

.. figure:: transfer_tt.png
   :width: 90 %

   Code and deviation from a best-fit line against the input current, from
   the model bench at tt of run D, with its parameters taken from block
   simulations of the extracted cells. The dashed lines are the 0.5 % FS
   limit.

5.2 Converter run
-----------------

.. figure:: converter_tt.png
   :width: 90 %

   INT, HOLD, RAMP and SAMPLE from reset to the first valid code at 500 nA,
   from the converter bench at tt of run D on the extracted cells with the
   controller in d_cosim (code 2,783). The run starts at INT = HOLD =
   0.40 V. The two reads show the four coarse decisions and the walk into
   the 32-tap window. The plot is made again with ``make converter``,
   followed by ``python3 scripts/plot_converter.py`` with the converter.dat
   that the run leaves in its run folder, the output file and a title.

5.3 Layout
----------

.. figure:: layout.png
   :width: 100 %

   The six drawn cells of the core (frontend, decision comparator, residue
   comparator, integrator, hold and packet), as drawn by ``make layout`` and
   pictured by ``make layout-png``. The ramp stays a schematic.

6 Application notes
===================

6.1 Reset after power-up
------------------------

RST_N must be held low for at least 6 us after power-up. While it is low the
controller parks in the last clock of a conversion, so SAMPLE keeps HOLD on
INT while the packets bring INT into its window. From INT at 0 V with the
photodiode node settled, at 2 uA, INT first fell through VTH 4.05 us after
power-up in the converter bench's power-up run at tt on the extracted cells
(run D, row powerup_climb, at most 6 us), and that run's first read and every
decision were right. This is not the slowest start. If the IP is powered under
light while CLK is stopped, IN and INT settle below VSS, and after a 6 us reset
the first valid codes carry OVR until the packets have brought INT into its
window. The first code without OVR can still carry the settling of the
photodiode node. The first code after reset is not flagged valid, because it
has no start residue. MODE may be tied or changed at any time, because it is
synchronized and a new length takes effect only at a conversion boundary.

6.2 Photodiode
--------------

The photodiode is connected with its cathode on IN and its anode on PDCOM, and
PDCOM is tied to VSS on the board. The front end holds IN at PDCOM, so the
diode works at zero bias. The benches that drive IN model the diode as a
current source in parallel with 350 MOhm and 20 pF.

6.3 VREF
--------

VREF must be 1.2 V. It feeds the ramp string and the packet's stop divider,
and recharges the packet capacitor, so its current rises with the input
current. It drew 10.3 uA at 2 uA input and tt, averaged over 46 clocks that
close whole periods of the packet pattern (converter bench, 2 uA run, run D
in section 4).

6.4 IBIAS
---------

A current of 1 uA must be fed into IBIAS. It flows into an NMOS diode in the
front end, whose gate (NBIAS) biases the front end and the packet.

6.5 Out-of-range input and mode changes
---------------------------------------

A code is never given without a flag when the controller can tell that it is
not a measurement. The cases below are cases of the controller's testbench
(over range and recovery in every MODE value, reversed current, HOLD drifting
to the last tap, HOLD below and above its window and at both string ends, four
reset pulses, and MODE changes within a conversion, at a boundary and with its
bits one clock apart), which check CODE, VALID and OVR at every clock.

The behaviour for each kind of bad input is listed below.

==========================  =====================================================================
Input                       Behaviour
==========================  =====================================================================
Above full scale            A packet is requested in every clock. VALID pulses once per
                            conversion as usual, and OVR is high with each code whose count
                            saturated or whose start or end read found HOLD outside its
                            window. CODE is not forced to a fixed value and reads about
                            16,000 in the 50 us mode.
Return into range           Codes keep OVR while INT and HOLD recover. The first code with
                            both reads inside their windows and an unsaturated count is
                            right, and OVR is low from then on.
Exactly one packet a clock  OVR is set, because the controller cannot tell full scale from
                            over range.
Reversed current            The injection transistor cuts off and no charge reaches INT, so
                            the controller sees the same PKT and RES as in the dark. CODE
                            reads 0 within the residue quantization of +/-1 and VALID pulses.
                            OVR is raised only if HOLD drifts past the last tap.
RST_N pulsed low            CODE, VALID and OVR are cleared at once, also for a pulse shorter
                            than a clock. The conversion that was running gives no code. After
                            release the first read only takes the start residue and gives no
                            VALID, and the next code is valid.
==========================  =====================================================================

Codes that carry OVR are not measurements and should be discarded. The codes of
an over-range episode still add up to its input charge from the last good code
to the first good code after it, as long as INT stayed in its window, because
each clipped read ends one code and starts the next. An excursion within one
conversion that neither requests a packet in every clock nor clips a read
cannot be seen by the controller, and such a code is right only if INT stayed
in its window. A reversed photodiode current is not detected. While it flows
the photodiode is no longer held at zero bias (IN rises by the reversed current
over 20 pF), and the charge it stores on the photodiode is taken back from the
first codes after the current turns again. A DC sweep of the front end at tt
(schematic, -400 nA to 0) showed no current into INT, and the return was worked
out by hand, not simulated.

``make overrange`` runs the whole converter at 3.5 uA, beyond full scale,
until the end of the first conversion and then at 500 nA until a code without
OVR. It has not been run on this release. HOLD keeps the overload's sample
through the next conversion and gives that charge back to INT at the following
sample, so the first code without OVR can be the fourth after the overload
began, as in the run of the circuit before the packet's stop loop recorded in
*photocount design notes*, section 6.4.
