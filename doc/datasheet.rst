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
VREF           input      1.2 V reference for the packets and the ramp string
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
Reset at power-up     RST_N low for at least 6 us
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
00     50 us       250        16,208        11,400          314 clocks (62.8 us)
01     25 us       125        8,208         5,700           189 clocks (37.8 us)
10     100 us      500        32,208        22,800          564 clocks (112.8 us)
11     50 us       250        16,208        11,400          314 clocks (62.8 us)
=====  ==========  =========  ============  ==============  ===========================

The code at 2 uA is 64 N times the photocharge of a clock over the packet
(400 fC against 560 fC at tt). The largest code is 64 N plus the 208 taps of a
read and needs a count saturated by an input above full scale.

The controller meets its timing as shown below. The figures come from the
clean-clone sign-off run (run C in section 4).

==================================  =========  ============  ================================================
Row                                 Limit      Result        Bench and conditions
==================================  =========  ============  ================================================
Setup slack, 5 % derate             >= 0 ns    49.8 ns       flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty
Hold slack, 5 % derate              >= 0 ns    0.11 ns       flow, ss_n40C_1v60 and ff_n40C_1v95 Liberty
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

The figures come from the runs listed below. The frontend, integrator, packet,
hold and both comparators are simulated as extracted from their layout
(capacitance only), and the ramp and the core's top level as schematics.

===  ===========================================================  ========  ===========  ==========================================
Run  Command                                                      Commit    Corners      View
===  ===========================================================  ========  ===========  ==========================================
C    ``.ci/run`` on a clean clone, 2026-12-22, reported in        b370cc7   all three    extracted cells, controller in d_cosim
     *photocount*, section 3 (Results)
N    ``signoff sim signoff/photocount.toml noise --corner tt       d760759   tt           extracted cells
     --samples 0 -j 1`` (``make plots``)
P    ``signoff sim signoff/photocount.toml packet --corner tt      d760759   tt           extracted cells
     --samples 0 -j 1``, run once outside ``make plots``
===  ===========================================================  ========  ===========  ==========================================

Runs N and P were made for the curves of section 5. The drawn cells and the
noise and packet benches print the same figures at d760759 and b370cc7 (run C
gives 8,133 e- at tt, as run N, and the packet figures of run P).

The rows of the specification are given below. Each figure names its run in
parentheses, and its corner where the run names one. An empty column means that
no run gives that figure.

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
     - 21.0 (C)
     - -40 to 40
     - mV
     - bias, 30 mismatch samples a corner, worst of three corners, extracted
   * - Photodiode bias, lowest over 2 nA to 2 uA, mean - 3 sigma
     - -21.5 (C)
     -
     -
     - -40 to 40
     - mV
     - bias, 30 mismatch samples a corner, worst of three corners, extracted
   * - Injection efficiency at 5 nA
     - 100.3 (C)
     -
     -
     - >= 96
     - %
     - bias, lowest of three corners, extracted
   * - Loop phase margin at 2 nA, 50 nA and 2 uA
     - 62.5 (C, ss_cold)
     -
     -
     - >= 55
     - deg
     - loop, lowest at 2 uA, extracted
   * - Input-referred noise at 10 nA, estimate without shot noise and ramp quantization
     - 7,954 (C)
     - 8,133 (N, tt)
     - 8,756 (C, ff_hot)
     - <= 12,000
     - e- rms
     - noise, extracted
   * - Deviation from a best-fit line, 10 nA to 2 uA
     - 0.090 (C, ss_cold)
     - 0.106 (C, tt)
     - 0.132 (C, ff_hot)
     - <= 0.5
     - % FS
     - model
   * - Supply current at 1.8 V with 2 uA input, logic included
     -
     - 19.7 (C, tt)
     -
     - <= 40
     - uA
     - converter at 2 uA, tt only, extracted cells and the controller as kit cells (core 11.6 uA over 66 clocks, controller 8.1 uA)
   * - VREF current with 2 uA input
     -
     - 7.1 (C, tt)
     -
     -
     - uA
     - converter at 2 uA, tt only, extracted
   * - Code of a 500 nA conversion against its input charge
     - +0.010 (C, ss_cold)
     - +0.089 (C, tt)
     - +0.045 (C, ff_hot)
     - -1 to 1
     - %
     - converter, extracted, controller in d_cosim
   * - Model against the whole converter at 500 nA
     - 0.23 (C, ss_cold)
     - 0.32 (C, tt)
     - 0.80 (C, ff_hot)
     - <= 1
     - %
     - converter with the model beside it, model codes 2,626, 2,848 and 3,102 against 2,620, 2,857 and 3,127
   * - Dynamic range (stretch)
     - 87.4 (C, ss_cold)
     - 88.3 (C, tt)
     - 89.2 (C, ff_hot)
     - >= 80
     - dB
     - model
   * - Fine-step DNL with mismatch (stretch)
     - 2.35 (C, tt)
     -
     - 7.93 (C, tt)
     - -0.5 to 0.5
     - LSB
     - model, 10 mismatch samples at tt, missed

The code has an offset of about +0.6 codes a conversion at tt, independent of
the input current. It is the intercept of the code against the input charge
through the 10 nA and 500 nA runs of run C, with the quantization of the two
reads taken out. About half of it is charge that INT loses in every clock,
the kicks of each read and the hold's switch, and the rest is not yet accounted
for (*photocount design notes*, section 6.3). The photodiode node settling after reset, which moves it by
under 0.01 codes, is ruled out. Gain and offset are untrimmed, as the
specification allows.

Two rows are stretch goals of the specification and gate nothing. The fine-step
DNL is missed because the packet shrinks as INT rises (section 5.3), which
moves the code where the count changes. This is recorded in *photocount design
notes*, section 4.5.

The three conversion times trade resolution against time, as listed below.
The figures come from the model bench of run C at the three corners, with its
parameters from block simulations of the extracted cells, and each cell gives
the spread over the corners. The noise is the estimate of one code at 10 nA,
with the front end's share taken over each mode's own window from the spectrum
of the noise estimate, and the dynamic range is the full scale of the mode
over that noise.

=====  ===========  ===================  ===================  =========================
MODE   Conversion   Deviation from a     Dynamic range (dB)   Noise at 10 nA, estimate
                    best-fit line (% FS)                      (e- rms)
=====  ===========  ===================  ===================  =========================
01     25 us        0.132 to 0.149       81.4 to 83.2         7,893 to 8,687
00     50 us        0.090 to 0.132       87.4 to 89.2         7,954 to 8,756
10     100 us       0.091 to 0.127       93.4 to 95.2         8,027 to 8,838
=====  ===========  ===================  ===================  =========================

The whole converter was run in the 25 us mode at 500 nA at tt in run C: the
code was 1,428, +0.034 % from its input charge, with no wrong decision. The
100 us mode was run once outside CI with ``make converter-100us`` at tt on
the extracted cells (commit 832c5d2, whose converter, cells and controller are
those of run C): the code was 5,711 from 89 packets, +0.047 % from its input
charge, with no wrong decision.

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
     - 550 (C)
     - 596.7 (P, tt)
     - 643 (C)
     - >= 440
     - fC
     - packet, extracted
   * - Packet at INT 0.60 V against 0.25 V
     - -3.1 (C)
     - -3.03 (P, tt)
     - -3.0 (C)
     - -1.2 to 1.2
     - %
     - packet, extracted, missed
   * - Back-to-back packet against a single packet
     - -0.52 (C, ff_hot)
     - -0.49 (P, tt)
     -
     - -0.5 to 0.5
     - %
     - packet, extracted, missed at ff_hot
   * - Plate stop against VS
     - -14.8 (C)
     - -2.5 (P, tt)
     - +9.1 (C)
     - -15 to 15
     - mV
     - packet, extracted
   * - Stop level VS
     - 0.904 (C)
     -
     - 0.910 (C)
     - 0.88 to 0.92
     - V
     - ramp, schematic
   * - Decision threshold VTH
     - 0.402 (C)
     -
     - 0.405 (C)
     - 0.38 to 0.42
     - V
     - ramp, schematic
   * - Ramp step
     - 1.203 (C)
     -
     - 1.216 (C)
     - 1.15 to 1.25
     - mV
     - ramp, schematic
   * - C_INT with the core's parasitics
     -
     - 5.48 (C and N, tt)
     -
     -
     - pF
     - transient of the core in the noise bench, extracted
   * - C_HOLD with the core's parasitics
     -
     - 1.83 (C and N, tt)
     -
     -
     - pF
     - transient of the core in the noise bench, extracted
   * - Front-end supply with its bias, 2 uA input
     -
     - 6.1 (C, tt)
     -
     - <= 7
     - uA
     - bias, tt only, extracted
   * - Front-end share of the noise at 10 nA
     -
     - 2,851 (N, tt)
     - 2,862 (C, ff_hot)
     - <= 3,000
     - e- rms
     - noise, extracted
   * - Residue comparator noise, estimate
     -
     - 81.7 (N, tt)
     - 111 (C, ff_hot)
     - <= 100
     - uV rms
     - noise, extracted, missed at ff_hot
   * - Decision comparator delay at 1 mV
     -
     -
     - 29.4 (C, ss_cold)
     - <= 50
     - ns
     - comparator, extracted
   * - Residue comparator delay at 1 mV
     -
     -
     - 47.7 (C, ss_cold)
     - <= 50
     - ns
     - comparator, extracted
   * - Lowest INT over a 2 uA run
     - 0.278 (C, ff_hot)
     -
     -
     - >= 0.25
     - V
     - converter at 2 uA, lowest of three corners, extracted
   * - Highest INT over a 2 uA run
     -
     -
     - 0.439 (C, ss_cold)
     - <= 0.60
     - V
     - converter at 2 uA, highest of three corners, extracted
   * - RAMP settling at a residue decision
     -
     -
     - 0.46 (C, ss_cold)
     - <= 0.25
     - steps
     - ramp with the extracted residue comparator, missed

5 Typical performance curves
============================

5.1 Transfer curve and linearity
--------------------------------

.. figure:: transfer_tt.png
   :width: 90 %

   Code and deviation from a best-fit line against the input current, from
   the model bench at tt of run C, with its parameters taken from block
   simulations of the extracted cells. The dashed lines are the 0.5 % FS
   limit.

5.2 Noise against input current
-------------------------------

.. figure:: noise_tt.png
   :width: 90 %

   Noise estimate of one code against the input current at tt on the extracted
   cells. The front end's .noise deck of the noise bench was run at each
   current with the header and cells of run N, and the readout parts (hold,
   residue comparator and ramp), C_INT and C_HOLD were taken from run N. At
   10 nA this gives the total of run N (8,133 e-), which the generator checks.
   The dashed line is the shot noise of the input itself, which the estimate
   leaves out.

5.3 Packet against INT
----------------------

.. figure:: packet_int_tt.png
   :width: 90 %

   Charge of single packets with INT held at 0.25 to 0.60 V, at tt on the
   extracted packet, integrator and hold. The deck is written by its
   generator from the circuit of the packet bench and run with the header and
   cells of the model bench at tt on commit d6b70ec. The dashed lines are the 1.2 % target for the packet at
   0.60 V against 0.25 V. The packet bench of run P gives -3.03 % at tt, and
   this deck -2.99 %.

5.4 Converter run
-----------------

.. figure:: converter_tt.png
   :width: 90 %

   INT, HOLD, RAMP and SAMPLE from reset to the first valid code at 500 nA,
   from the converter bench at tt on the extracted cells with the controller
   in d_cosim (``signoff sim signoff/photocount.toml converter --corner tt``
   on commit 832c5d2, whose converter, cells and controller are those of run
   C, and which gave run C's code of 2,857). The run starts at INT = HOLD =
   0.40 V. The two reads show the four coarse decisions and the walk into
   the 32-tap window. The plot is made again with ``make converter``,
   followed by ``python3 scripts/plot_converter.py`` with the converter.dat
   that the run leaves in its run folder, the output file and a title.

5.5 Layout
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
INT while the packets bring INT into its window. From INT at 0 V and 2 uA, the
slowest case, INT first fell through VTH 4.27 us after power-up in the
converter bench's power-up run at tt on the extracted cells (row
powerup_climb, at most 6 us), and that run's first read and every decision
were right. The first code after reset is not flagged valid, because it has no
start residue. MODE may be tied or changed at any time, because it is
synchronized and a new length takes effect only at a conversion boundary.

6.2 Photodiode
--------------

The photodiode is connected with its cathode on IN and its anode on PDCOM, and
PDCOM is tied to VSS on the board. The front end holds IN at PDCOM, so the
diode works at zero bias. The benches that drive IN model the diode as a
current source in parallel with 350 MOhm and 20 pF.

6.3 VREF
--------

VREF must be 1.2 V. It feeds the ramp string (about 5 uA) and recharges the
packet capacitor, so its current rises with the input current. It drew 7.1 uA
at 2 uA input and tt (converter bench, 2 uA run, run C).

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

One whole-converter run beyond full scale is made by ``make overrange``
(3.5 uA at tt on the extracted cells until the end of the first conversion,
then 500 nA until the fourth code, outside CI, commit 76d3561). INT fell to
-0.463 V during the overload and was back above 0.25 V 5.3 us after the
input returned. The codes were 16,000, 4,416 and 2,870, each with OVR, and
then 2,856 without OVR, +0.053 % from its input charge with the count and
the code arithmetic exact. HOLD keeps the overload's sample through the next
conversion and gives that charge back to INT at the following sample, so the
first code without OVR is the fourth after the overload began. No decision of
1,243 was wrong.
