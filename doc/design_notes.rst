========================================
photocount design notes
========================================

Each design failure met while building photocount is kept here with its cause
and its fix, newest last within each block.

1 Front end
===========

1.1 Gain collapsed with a diode-shunted load
   A diode across the mirror output was meant to set the gain. In weak
   inversion its conductance grows exponentially with the output swing, so
   the gain fell from 22 to 5 across the photocurrent range and the bias
   error reached -37 mV. The load is now a plain mirror and the gain is set
   by the channel lengths.

1.2 Gain too high with a plain mirror
   With the input pair 0.5 to 1 um long the gain was about 30 and the phase
   margin at 2 uA only 41 to 55 degrees. The pair is now 0.25 um long, for a
   gain of 12 to 19 and a margin of 70 degrees or more.

1.3 Offset too large
   A 10/0.35 pair on a 7/0.25 load gave 7 mV of offset sigma. A 30/0.25 pair
   on a 14/1 load gives about 4 mV.

1.4 Shared mismatch and a width bin
   Devices copied with m share one mismatch draw, and a single 16/2 tail fell
   in another width bin than its 4/2 diode and gave 3.2 uA instead of 4 uA.
   Every mirror is now built from separate unit instances.

2 Packet
========

2.1 Replica and cascode in different model bins
   pfet_01v8_lvt is binned in W and L. A W = 1 replica and a W = 3.4 cascode
   fell in different bins and their currents were off by a factor of two.
   Both are now built from identical 0.5/1 fingers.

2.2 Cascode gate disturbed by each transfer
   With 7 fingers of 1/2 the cascode gate fell 100 mV at the start of a
   transfer and rose 180 mV during precharge, and recovered only at the
   replica's 0.2 uA, so back-to-back packets were 5 % short. Fingers of
   0.5/1 cut the gate charge about four times; back-to-back is now -0.15 %.

2.3 Plate ended 33 mV above VS at a ratio of 3.5
   The cascode's tail current runs in moderate inversion, not in the
   subthreshold region that the ratio of 3.4 assumed. The ratio is now 6.

2.4 Series switch beside the plate
   With the switch between the plate and the cascode, the cascode source
   jumped at turn-on, pushed its gate up 0.57 V and cut the packet to
   76 fC. The switch is back between the cascode drain and INT.

2.5 Series switch too weak
   A 0.65/0.15 switch made the packet 7.5 % smaller at INT = 0.60 V than at
   0.25 V at ss_cold. It is now 2/0.15.

2.6 Decoupling on VS
   A 1 pF capacitor on VS made back-to-back packets worse (-0.37 %), since it
   holds the disturbance longer than the string restores it. VS has no
   decoupling.

2.7 Packet depends on the INT voltage
   The packet is 2.3 to 2.5 % smaller at INT = 0.60 V than at 0.25 V at every
   corner. The cascode's stop level moves with its drain voltage by 7.4 mV
   over that range at L = 1 um. A longer cascode or a second stacked one
   cuts the dependence but disturbs the gate so much that back-to-back
   packets lose 1.5 to 7 %. In the error model this dependence alone bows
   the transfer curve by about 0.10 % of full scale, twice the 0.05 % share
   that the plan gives it, so the row packet_int_dependence (1.2 %, the
   share's worth) is missed and open. The whole linearity row is still met
   in the model, at 0.09 to 0.18 % of full scale.

   A third attempt took the cascode and its replica to 1/2 (same W/L, ratio
   6). The packet bench at tt on the schematic gave -1.89 % from INT 0.25 V
   to 0.60 V, still beyond 1.2 %, while the larger gate charge spoiled the
   rest: back-to-back packets -18.1 %, the plate 70 mV below VS and 0.08 of
   a packet moved uncounted. The 0.5/1 cascode stays, and the row stays open
   with its best figure of -2.3 % on the schematic (-3.0 to -3.1 % on the
   drawn packet, note 4.2).

2.8 Stop set by feedback
   A fourth attempt on the packet's stop follows the plan's revision of the
   stop. The replica on VS goes, and a diode of 16 lvt fingers of 0.5/1 at
   0.6 uA holds VCG. It is fed from its own divider of 62 units of the
   string's long unit (about 82 kOhm at its source node VSD), so the VS tap
   carries no DC current. An NMOS pair of 4/0.5 a device with a 3.6 uA tail
   compares TOP, coupled through 100 fF whose far plate sits on VS during
   precharge, with VSD sampled on 100 fF, and steers a bounded current into
   VSD. Steering into VCG itself pulled the undecoupled VSD down by 240 mV
   and left the plate 35 mV below VS. A second cascode of 12 fingers of
   0.5/1, its gate on its own diode from a divider tap with 300 fF, holds
   the first cascode's drain near 0.7 V. The stop current falls from 1.2 to
   about 0.48 uA and the loop gain is 2.2 to 3.0.

   The first cut held the divider inside the packet. It now sits in the
   string block beside the units it copies, and the packet takes VSD and
   VMID as inputs, so the drawn packet holds no resistors. The packet bench
   stands in for the divider with three resistors of the same resistance as
   11, 11 and 40 units.

   The packet bench on the schematic (signoff sim, tt, ss_cold and ff_hot)
   gave the packet at INT 0.60 V against 0.25 V -0.54, -0.49 and -0.61 %
   (was -2.34 to -2.43 % with the passive cascode), back-to-back -0.01,
   +0.14 and -0.11 %, the plate's stop -3.03, +0.28 and +0.09 mV, packets of
   545, 602 and 479 fC, and the plate's stop over 10 samples at tt -10.8 to
   +8.0 mV (was -13.2 to +23.1 mV). The loop's phase margin was 88 to 119
   degrees at the transfer's start, its stop and a tenth of the stop
   current, VCG did not overshoot, and VS at the stop equalled its settled
   value. At the four crossings of the crossing record every packet row
   held on the schematic, the plate's stop within -6.5 to +5.0 mV. VCG
   still dips 160 to 230 mV during the slew and the pair's sink side
   reaches its bound then. The switch on the VS side kicks VS by 8 to 20 mV
   at the transfer's edges. A whole-converter run at tt and 500 nA on the
   schematic gave code 2,883 (+0.052 %, model agreement 0.17 %) with no
   wrong decision and no read outside its window, so the kicks do not reach
   the reads.

2.9 Seam over the corners, three attempts
   With no load on the VS tap the packet section needs more units for the
   same ratio, because the current above VS is no longer 4 % larger than
   below it. On the schematic the model gave a seam of -0.65 LSB at tt with
   242 units and -0.31 LSB with 244. At 244 units the seam was -1.64 LSB at
   ss_cold and -0.40 LSB at ff_hot, a spread of 1.33 LSB against the
   1.28 LSB that the row at every corner leaves.

   Two parts make the spread. The packet's charge holds about 6 % that does
   not scale with the MIM (junctions and wiring on TOP, and the charge that
   MID and DRN take from VREF during precharge and give up at the next
   transfer), against less on C_INT and C_HOLD. That moves the ratio by
   about -0.5 % at ss_cold and +0.6 to +0.8 % at ff_hot. The plate's stop
   on the string also ends 3 to 5.5 mV higher at ss_cold and ff_hot than at
   tt. The loop's crossover at the stop is only 0.2 to 1.6 MHz, so the
   plate is still approaching in weak inversion when the transfer ends, and
   where it ends follows nVT and the cascode's speed, which the diode's
   fixed current does not track.

   A loop gain 1.5 times higher (27 tail fingers) widened the spread to
   2.1 LSB, since the stop is set by the approach, not by a static error.
   VSD one unit higher or lower, and the diode at 0.8 uA, moved the stop by
   about 10 mV at tt and left a seam spread of 1.15 to 1.68 LSB. Half as
   many stacked-cascode fingers (to cut DRN's charge) raised the stop by 12
   to 21 mV, and a 600 fF VCG2 capacitor raised the back-to-back packet to
   +0.7 to +1.5 %. The 3.6 uA tail, the diode at 0.6 uA and VSD at 11 units
   stay.

   The count of units is now held from both sides. The drawn packet is
   larger per volt than the schematic's (note 2.10), so it needs fewer
   units, and fewer units raise VS. With 230 units the ramp bench put VS at
   0.92001 V at ff_hot against the stop_level row's 0.92 V. VSD at 10.5
   units (two units in parallel) with 238 units gave VS 9 mV lower and the
   same seams, but put the packet's INT dependence at ff_hot on its 1.2 %
   limit.

   The spread then fell once the model took its packet with NBIAS from the
   drawn front end's bias diode, as the converter does (note 5.5). That
   packet is 0.9 % smaller at tt, 2 % smaller at ff_hot and unchanged at
   ss_cold, which brings the corners closer. With 234.5 units, the last one
   two units in parallel, the seam is +0.52 LSB at tt, -0.46 LSB at ss_cold
   and -0.60 LSB at ff_hot (model on the extracted cells, signoff sim), and
   VS is 0.9158 V at ff_hot, so both seam rows are met.

2.10 Drawn packet with its stop loop
   The packet is drawn in five strip rows (clock and register, phases,
   cascode with its diode, stacked cascode with its diode, stop amplifier
   with its switches) beside the plate's MIM array, 151 by 95 um against
   234 by 95 um for the single row. The extracted packet is about 7 % larger
   than the schematic's, mostly from 50 fF of wiring on TOP and 34 fF on
   MID, the stacked cascode's own wells and its track between two rows, and
   its dependence on INT doubled: -1.04 to -1.21 % over the corners against
   -0.49 to -0.61 % on the schematic, over the row's 1.2 % at ff_hot.

   A probe of the extracted deck at tt put three nearly equal parts on it.
   MID and DRN are precharged to VREF through the conducting cascodes and
   give up that charge at every transfer, DRN's in proportion to VREF less
   INT (about 7 fF, 2.4 fC over the window). MID ends 31 mV higher at INT
   0.60 V, since the stacked cascode has only 75 mV left there (1 fC). The
   plate itself ends 1.6 mV higher (3 fC), because the slower start through
   the stack leaves the approach less complete. With VMID one unit higher
   (21 units from VREF, MID about 20 mV higher) the packet falls by -1.02
   to -1.18 % over the corners and every packet row holds at the three
   corners, while the back-to-back packet at ss_cold rises from +0.22 to
   +0.35 %. Two units higher gave -1.04 to -1.19 % and +0.60 % at ss_cold.
   VMID stays at 21 units.

3 Controller and benches
========================

3.1 d_cosim pins in reverse order
   The first trial read the controller's outputs in the wrong order. The
   Icarus shim of d_cosim maps the first pin of a vector to its most
   significant bit. The wrapper's vectors are declared to match.

3.2 Output vector of 49 bits
   The Icarus shim moves at most 32 bits a port, and a third bracketed list
   on the d_cosim line is read as inout pins. The wrapper has two output
   ports (31 drive bits and 18 code bits) given in one bracketed list.

3.3 Phantom unknowns in the controller bench
   Icarus reported $isunknown of a concatenation holding a signed part as
   true while every bit was known. The bench checks each output on its own.

3.4 Kit buffers dominated the converter run
   With a kit buf_2 on each of the 31 controller lines, a stand-in core took
   four minutes for three conversions, most of it loading the buffers'
   devices. Each line now has one inverter, and the wrapper sends the lines
   inverted; the same run took 90 s.

3.5 Gate-level run bound to 0.5 ns steps
   The supply bench's controller run used tran 0.5n with no maximum step,
   which ngspice takes as the maximum, and took 13 minutes. A 10 ns maximum
   step and a shorter window bring it to a few minutes.

3.6 Packet file held its subcircuits twice
   A late edit of analog/packet.spice left the packet subcircuit closed by
   ".ends packet_inv" and followed by a second copy of every subcircuit.
   Both copies were the same circuit, so the simulations were right, but a
   change to one copy would have been simulated or not depending on which
   definition ngspice kept. The file now holds each subcircuit once.

3.7 Whole-converter run over its time budget
   Three conversions of the whole core take about 250 timepoints a clock,
   most of them at the clock edges, where the comparators regenerate and the
   packet's register and phase chains switch, and each timepoint loads about
   440 MOSFETs. With the kit's default tolerances a 10 us stretch took 224 s
   of CPU. Device bypass, KLU and slightly looser tolerances in the
   converter deck bring it to about 12 s per us, so one run still takes
   well over the 15 minutes that the plan allows. The row converter_cpu
   records it.

3.8 Comparator decisions at 1 mV depend on the simulator's tolerance
   With reltol = 1e-3 in every bench, the decision comparator at ff_hot
   took the 1 mV overdrive decision one clock late, and the delay row read
   205 ns. With reltol = 1e-4, the value it was designed with, it reads
   5 ns. The block benches keep reltol = 1e-4; only the converter deck
   loosens it for speed, where a decision near the threshold moves a packet
   by one clock and leaves the charge balance intact.

3.9 First codes after power-up clipped
   The first whole-converter runs released RST_N after 1 us. The operating
   point at power-up left INT near -0.4 V, since with no clock nothing but
   the injection transistor's junction holds it, and packets needed about
   5 us to bring INT into its window. The first sample was taken below the
   first tap, and the hold then shared that low voltage with INT at the next
   sample, so the second conversion's start residue was clipped and its code
   was 2 to 5 % off. The bench now powers up with INT and HOLD discharged
   and holds RST_N low for 6 us, during which packets settle INT and SAMPLE
   keeps HOLD on it. RST_N must be held low for at least that long after
   power-up, and the datasheet says so.

3.10 Packet taken from the reference's recharge, then from the switch
   The converter bench first sized the packet from the charge that VREF
   gives back to the plate in the clock after a transfer. That charge was 1
   to 7 % below the charge that stays on INT, more at the fast corner, so the
   500 nA codes read 1 to 6 % low against it while INT's charge balanced.
   The integral of the series switch's drain current was tried next, and at
   ff_hot it gave 780 fC a packet where INT gained 510 fC, since in the
   clocks with the large packets of note 3.11 it is not the charge that
   stays on INT. The packet is now taken from INT's own steps: C_INT comes
   from the photocharge over the droop of the clocks without a packet, and
   each clock's charge is C_INT times its step plus its photocharge,
   averaged over the conversion judged. The error is then within 0.13 % at
   every corner and at 500 nA and 2 uA.

3.11 Uneven packets
   Charge through the series switch shows most packets at 555 to 595 fC at
   tt, with single packets of 756 fC, and packets of 1.2 to 2.3 pC while the
   hold shares INT during the power-up reset. Every one of them is counted,
   so the code's charge balance holds, but the packet is not yet the fixed
   charge that the plan describes. The cause, a cascode gate or stop level
   disturbed at times, or an overlap of the switch phases, is not yet found.

3.12 RES resolving at the sampling edge
   When HOLD lies within a small fraction of a step of a tap, the residue
   comparator resolves only near the next rising edge, where the controller
   takes RES. The controller then counts that tap either way, which is
   within the residue's quantization, but a reading of RES 2 ns before the
   edge differed from the controller's by up to three taps. The bench reads
   PKT and RES 0.2 ns after the edge, as the controller's input bridge does,
   and still differs by one tap at ff_hot.

4 Residue scale, comparators and layout
=======================================

4.1 Residue scale unequal to the packet
   64 taps of 1.20 mV on C_INT + C_HOLD (about 6.7 pF) held 515 fC against
   a 552 fC packet, so the code jumped by about 4.6 codes at every count
   step. The three capacitors were sized from drawn area each on its own,
   and the string's section from VS to VREF was six long units, unlike the
   tap units. C_P, C_INT and C_HOLD are now 2, 6 and 2 units of one 21 um
   MIM, and the section is made of the tap's own 240 Ohm unit, so that MIM
   density, sheet and head resistance cancel in the ratio. The model's
   bench at tt on the schematic then printed a seam of 0.04 LSB.

4.2 Drawn packet's plate parasitics
   The drawn packet carries about 47 fF of wiring on TOP, and the packet
   grew by 4 to 5 % against the schematic, a seam of 2.1 LSB at tt. The
   string's packet section was cut from 240 to 233 units, which brings the
   seam to 0.17 LSB at tt (model bench, extracted integrator, hold and
   packet). About 4 fF of coupling between TOP and VCG in the first-cut
   layout also moves the cascode gate during a transfer. On the extracted
   packet the back-to-back packet reads -0.52 % at ff_hot against the
   row's 0.5 %, the plate stops 14.8 mV below VS at ff_hot, and the packet
   falls by 3.0 to 3.1 % from INT 0.25 V to 0.60 V (packet bench, every
   corner). A shield or a longer path between VCG and the plate is the fix
   still to be drawn.

   A redraw was tried on the branch packet-shield (commit f197799). Bench
   runs on copies of the extracted packet showed that capacitance from VCG
   to VSS costs the back-to-back packet almost as much as coupling from TOP
   (about 0.037 % and 0.048 % a femtofarad at ff_hot), so a grounded shield
   gains little. The redraw instead puts two cascode halves of six fingers
   either side of one replica group, which shortens the VCG track and cuts
   VCG's wiring from 11.8 to 8.6 fF. The back-to-back packet then reads
   -0.34, -0.32 and -0.42 % at tt, ss_cold and ff_hot, the packet charge
   falls by 0.9 %, and the cell passes its own sign-off (packet bench and
   signoff run of the packet cell). The smaller packet moves the seam at tt
   from 0.003 to -0.56 LSB (model bench, extracted cells), the cascode is no
   longer interleaved finger by finger with its replica, and the plate stop
   over 10 samples read -20.1 to +12.6 mV. The 0.89 % agreement at ff_hot
   could not be judged again within the time of this work, so the redraw was
   not taken into the design. It is to be taken with the string's packet
   section retuned for the new seam.

4.3 Copies made with m shared one mismatch draw
   The cascode (m = 12) and its replica (m = 2) each drew one mismatch
   sample, which the kit also does not scale by m, so the plate stop's
   spread over 10 samples was about 1.85 times too large (19 mV sigma at
   tt). Every finger is now an instance of its own. Even so the spread is
   near 10 mV sigma, beyond the row's 15 mV for every sample, and
   plate_stop_mismatch is open.

4.4 Residue comparator noise, three attempts
   The estimate is 122 uV at ff_hot against 100 uV. Larger integration
   loads (15 um MIM) gave 102.9 uV but a residue delay of 55.8 ns at
   ss_cold. Adding a 3/1 tail and a 12/0.5 pair gave 97.6 uV and 40.1 ns,
   but the wider pair loads RAMP, whose settling at the decision rose to
   0.35 steps at ss_cold against 0.25. A 3/1 tail with the 8/0.5 pair gave
   107.7 uV and 0.27 steps. The comparator was kept as it was, so the
   noise row stays open at 122 uV (noise bench, ff_hot, schematic). The
   total noise estimate is met at every corner.

4.5 Fine-step DNL from the packet's INT dependence
   The fine transfer of the model, with unquantized residues, jumps by 2.5
   to 3.5 LSB where the count changes, even with the seam under 0.2 LSB.
   The packet's dependence on INT (-6.7 %/V on the schematic, -8.6 %/V on
   the drawn packet) changes the charge of every packet when one more
   packet reshuffles the clock pattern. The stretch row fine_dnl is missed
   for that reason. The cure is the same as for note 2.7.

4.6 Residue decisions wrong at reltol 1e-3
   With the converter deck at reltol 1e-3 and device bypass, one read at tt
   and 500 nA decided taps between +12 and -7 mV of HOLD erratically, one
   of them wrong beyond 10 mV (converter_post on the run's waveforms). Two
   28 us windows of the same deck were run again: without bypass at 1e-3
   the same evaluation was wrong (11.9 mV) in 742 s of CPU, and at reltol
   1e-4 with bypass every evaluation was right, with a single crossing
   between +1.0 and -0.2 mV, in 795 s. The comparator is sound, and the
   converter deck runs at 1e-4.

4.7 RAMP settling with the drawn residue comparator
   With the schematic comparator RAMP settles to 0.22 steps at ss_cold at
   its decision. With the drawn comparator on it the same bench reads 0.32
   steps at tt and 0.46 at ss_cold against the row's 0.25 (ramp bench of
   the sign-off run, extracted comparator). Its input wiring and the
   shields beside the pair add capacitance on RAMP, which the multiplexer's
   switches and the string charge more slowly, and the drawn comparator's
   kickback is larger (203 uV against 145 uV at ff_hot). A shorter input route or wider fine switches are the fixes
   to try. The row is open.

4.8 Whole-converter runs on the extracted cells
   At reltol 1e-4 with the six cells extracted, one run at 500 nA to the
   first valid code took 5,243 to 5,389 s of CPU and one at 2 uA over
   58 us 3,492 to 3,854 s, against 2,230 to 2,380 s at 1e-3 on the
   schematic. The extracted capacitances add to every node that the
   comparators and the packet switch, and the tighter tolerance adds about
   20 %. The converter and supply benches were given 100 minutes a run, and
   `.ci/run` is set by these runs. The row converter_cpu is open. The
   time-out counts wall time, so a run shares its margin with whatever else
   the machine runs. A release run made beside other long runs lost its tt
   converter and supply runs to it, and the converter bench now also runs the
   model beside its 500 nA run, so both benches have 105 minutes.

4.9 Integration method and shorted dummies, no faster
   The tt converter deck of the clean-clone run of a2af0cc, cut to its
   first 20 us (reset and 14 us of counting), took 758 s of analysis time
   (note 4.10) with 45,045 accepted and 17,524 rejected timepoints, each of
   the four trial runs on a core of its own. Gear integration made
   more timepoints of the same stretch: with the shorted dummies also left
   out it took 898 s (61,506 accepted), and on its own it was stopped
   after about 950 s, beyond the whole of the first run. Leaving out the 20
   extracted dummies whose four terminals sit on one net, which carry no
   current and no charge, gave 741 s, 2 % less. Neither was taken up, and
   converter_cpu stays open. Device evaluation is about 70 % of the time
   (matrix load 3,594 s of 5,200 s in the 500 nA run), so a shorter run
   needs fewer timepoints at the clock edges, not a cheaper solver.

4.10 Analysis time is elapsed time
   The converter bench prints ngspice's total analysis time as cpu_s. The
   over-range run, made at the lowest priority beside other runs, printed
   13,567 s against about 5,000 s of CPU, so ngspice counts that time on
   the wall clock. In the clean-clone CI runs each converter run had about
   95 % of a core (ps), so their figures are within a few percent of CPU
   time, and converter_cpu is missed either way. The bench should take the
   CPU time of its ngspice run from the operating system.

5 Model
=======

5.1 Residue kick read inside the decision's own clock
   The comparator bench reads the kick on HOLD between the residue
   decision and the next reset, and prints 186 to 190 uV at tt. Taken as the
   charge a read leaves, 208 of those would move HOLD by 39 mV in every
   read, which the converter's residue tracking (0.05 to 0.35 steps) rules
   out. Most of that step is given back when the latch resets. The bench
   now also prints the net kick of a whole clock, HOLD taken at the same
   phase a clock apart (res_kick_high_uv, res_kick_low_uv), and the model
   takes that: -1.6 and +1.3 uV at tt, scaled from the bench's 2 pF to
   C_HOLD (model bench, tt, extracted cells).

5.2 Model packet above the converter's
   The model's code of one 500 nA conversion at tt was 2,818 against the
   converter's 2,859 (1.4 %, model bench of this change against the last
   sign-off run's converter). The model took the packet bench's packet,
   measured with INT held still and VS from a two-resistor stand-in, scaled
   to the string's VS, and applied it at INT before the packet landed. In
   the converter INT rises by the packet's own step, about 100 mV, while
   the packet lands, and the cascode's stop level follows INT, so every
   packet is smaller by the packet's INT dependence over that step
   (-8.9 %/V, about 0.9 %). The model now runs the packet bench's deck with
   the ramp string itself in place of the stand-in and takes the packet at
   INT after its step. The string moved the packet by 0.15 % (566.8 to
   565.9 fC). The code became 2,835 with the packet taken halfway up its
   step and 2,848 at its end (model bench, tt, extracted cells). The
   agreement rows are judged in the converter bench's own runs.

5.3 Comparator offset sweep narrower than the mismatch offsets
   The comparator bench swept its inputs over +/-5 mV. With mismatch the
   decision comparator's offset reached 13.6 mV and the residue
   comparator's 10.9 mV, so in 7 of 10 samples at tt one comparator never
   flipped, a measure failed and the run gave no figure. The sweep now
   covers +/-30 mV in 0.5 mV a decision (comparator bench, tt, 10 samples,
   extracted cells: decision offset -6.9 to +13.6 mV).

5.4 Long converter runs started last
   Runs start in the order of the rows that need them, and the locked rows
   come first. The 10 nA and 2 uA converter runs, needed only by project
   rows at the end of the list, started 40 minutes into a clean-clone run,
   which was heading for about 125 minutes against CI's 120. Their rows now
   lead the project's rows, and the model's mismatch samples leave the
   comparator bench out. The next clean-clone run took 103 minutes.

5.5 Model packet on a bias diode of its own
   With the stop loop the converter's packets were 0.8 % smaller than the
   model's at tt and 1.9 % smaller at ff_hot (model agreement 0.75 % and
   1.88 %), and by up to 2.4 % at the crossings, while every packet of a
   conversion was the same within 0.05 %. A run of the model's packet deck
   with INT free on the integrator and 500 nA drawn from it moved the
   packet by only 0.26 %, and the converter's simulator options by less
   than 0.1 %. With the drawn front end in the deck and its NBIAS on the
   packet, the packet fell by 1.0 % at tt. NBIAS is the same within 0.1 mV,
   but the packet's sinks and the stop amplifier's tail copy the drawn front
   end's diode rather than the bench's schematic one, VSD stood 2.3 mV
   higher, and the stop moved with it. The model's packet deck now takes
   NBIAS from the front end as the converter does. Its packet then matched
   the converter's within 0.1 % at tt, ss_cold and ff_hot (signoff sim of
   the model against the converter runs of commit be3b4ed). The packet
   bench keeps its own diode, so its rows judge the packet cell alone.

6 Coarse-fine read and shorter runs
===================================

6.1 Window read while RAMP still returned through VTH's filter
   The first schedule entered the window 4 taps early and counted its first
   tap 900 ns after the jump. The ramp bench then left 0.26 (tt), 0.34
   (ss_cold) and 0.17 (ff_hot) steps of the largest jump into a window at
   that tap, against 0.1 step. RAMP is not a single pole: VTH's filter
   (50 kOhm into about 5.3 pF from tap 92) takes about 5 % of every jump
   through the string and gives it back with a time constant of about
   0.5 us, while the fast pole is 72 ns at tt. A quarter of RAMP's capacitor
   still left 0.11 step at ss_cold, and RAMP's capacitor cannot go below the
   noise budget's 0.85 pF. The multiplexer now jumps to 12 taps below the
   window and walks up one tap a clock with REN low, so the read takes 61
   clocks. The same bench then gives 0.021 (tt) and 0.049 (ss_cold) steps,
   with the coarse decisions 1.34 and 1.67 taps from their settled tap and
   none of 36 wrong (`signoff sim ... ramp` at tt and ss_cold, commit 832c5d2, schematic
   ramp, extracted residue comparator). A larger resistor in VTH's filter
   would remove the tail at its source, and is left for a revision of the
   string.

6.2 Whole-converter runs cut to their rows
   This is the fourth attempt at the run's cost, after the tolerance
   (note 3.8), the shorter run (note 4.8) and the integration method (note
   4.9). The row is now held by the transient's Newton iterations
   (converter_iterations, at most 450,000), because ngspice's analysis time
   is elapsed time (note 4.10) and the shared machines differ by up to 2.2
   times for the same count. Judged runs start at INT = HOLD = 0.40 V with
   a 1 us reset, the coarse-fine read takes 61 clocks instead of 209, and
   the 2 uA runs end after the read of the residue sampled at the release.
   With the 61-clock read the tt run at 500 nA made 559,475 iterations and
   170,064 timepoints, against 1,063,435 and 325,090 before, the 10 nA run
   491,623 and the 2 uA run 178,653 (`signoff sim signoff/photocount.toml
   converter --corner tt`, commit 832c5d2). The 500 nA and 10 nA runs stay
   above the row, because a judged code needs a whole conversion of 250
   clocks and its read, about 1,750 iterations a clock.

   A 24 us window of the tt deck (reset, the read of the first residue and
   57 clocks of counting; 47,061 accepted and 18,070 rejected timepoints,
   28 %) shows where a clock's timepoints go. Of the accepted ones, 55 % lie
   in the first 20 ns after the rising edge, where the decision comparator
   regenerates and the controller's outputs change, and 32 % in the 50 ns
   after the falling edge, where PKT is registered, the packet's phases
   switch and the residue comparator regenerates. The 160 ns between them
   hold 13 %, at the 10 ns step limit. A clock with REN high takes 490
   timepoints, one without 344, and a clock with a packet 434 against 322.
   A cheaper run therefore needs fewer or softer edges in every clock, not
   a shorter read.

6.3 Code above the charge balance
   The converter's codes at 500 nA sat 0.7 to 2.3 codes above the charge
   balance in earlier runs, and the photodiode node settling after power-up
   was a candidate. The runs from INT at 0.40 V rule it out: IN moved by
   0.003 mV over the judged conversion at tt, 0.007 codes on the
   photodiode's 20 pF, and its 350 MOhm shunt carried 10 pA, 0.06 codes.
   With the quantization of both reads taken out (HOLD on each read's own
   tap scale), the tt code of run C lies 2.0 codes above the charge balance
   at 500 nA, where the bench sizes the packet from INT's own steps. The
   10 nA and 500 nA runs of the same conversion time give the code against
   the input charge as a line: its slope is a packet of 560.25 fC, 0.049 %
   below the 560.53 fC that the 500 nA run sizes from INT's steps, and its
   intercept is +0.6 codes a conversion. So about 1.4 of the 2.0 codes at
   500 nA are the bench's own packet sizing, and +0.6 codes is an offset of
   the converter. A charge budget of the 10 nA run, with C_INT = 5.48 pF and
   C_HOLD = 1.83 pF from the model's capacitance transient, explains about
   half of it. INT loses 0.0087 fC in each clock without a packet beyond its
   photocharge (246 clocks, standard error 0.0012 fC), 2.2 fC a conversion
   and +0.25 codes, from the decision comparator and the junctions on INT.
   The read's kicks take 1.65 fC from HOLD, which return to INT at the next
   sample (+0.19 codes), and the hold's switch adds 0.2 and 0.7 fC as it
   closes and opens (-0.10 codes). The sum, +0.34 codes, leaves +0.28 codes
   whose source is not yet found. The 25 us run, whose packet is sized over
   fewer clocks, fits the line within 0.5 codes.

6.4 Over-range run ended before its first clean code
   `make overrange` first ran 3.5 uA until the end of the first conversion
   and then 500 nA to the third code, on the assumption that the third code
   would be the first without OVR. All three carried OVR (16,000, 4,416 and
   2,870), with INT down to -0.463 V in the overload, every read of the
   overload below tap 0 and no wrong decision among 957 (commit 832c5d2,
   tt, extracted cells, 1,560,747 iterations). INT was back above 0.25 V
   5.3 us after the step. HOLD, though, keeps the overload's sample
   (-0.44 V) through the next conversion and gives that charge back to INT
   at the following sample, which pulls INT to 0.276 V, below tap 0 (0.292
   V), so the third code's start read lies outside the string too. The
   charge is kept, so the codes of the episode still add up, but the first
   code without OVR is the fourth. The run now goes on to the fourth code.
