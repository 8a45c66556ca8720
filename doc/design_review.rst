========================================
photocount design review
========================================

1 Scope
=======

The plan of photocount was reviewed before any design work by reviewers who had
no part in it and who worked concrete cases through it. The findings are DR-1 to
DR-16 below, and cases R2-1 and R2-2 come from a second reading of the plan.
DR-17 to DR-26 come from the review of the first build, which reran the whole
sign-off and read the converter's waveforms. DR-27 to DR-30 come from the review
of the coarse-fine read, the conversion-time modes and the shortened runs, and
DR-31 to DR-34 from the review of the packet's stop set by feedback. Each
row gives the failing case, its severity, the fix taken into the design and the
test or run whose figure would move if the fault came back. A figure named
``bench.name`` is printed by that bench and held by the sign-off row in
brackets.

2 Findings
==========

The table lists every finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 27 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The packet was re-armed from a string tap, which then carried the
       whole photocurrent; back-to-back packets at 2 uA came out 3 to 5 %
       short and the curve bent by about 1 % of full scale.
     - serious
     - The top plate is precharged from VREF itself; the string feeds only
       the replica's DC current.
     - ``packet.q_b2b_pct`` (packet_back_to_back, +/-0.5 %) and
       ``packet.vs_v``, every corner.
   * - DR-2
     - A cascode gate on VSS stops the plate near 0.85 V or higher, so the
       packet falls to about 300 fC, below one full-scale clock.
     - serious
     - Stop level VS near 0.9 V, gate at least 0.1 V above VSS, n-wells on
       the sources, C_P near 1.8 pF.
     - ``packet.q_single_fc`` (packet_charge, at least 440 fC) and
       ``packet.vcg_v`` (cascode_gate, at least 0.1 V), every corner.
   * - DR-3
     - With VTH at 0.25 V, INT fell 1.5 clocks below it at 2 uA, under the
       injection transistor's 0.15 V headroom.
     - serious
     - VTH near 0.40 V and an INT window of 0.25 to 0.60 V.
     - ``converter.int_min_v`` and ``converter.int_max_v`` over a 2 uA run
       (int_window_low, int_window_high), every corner, and the decision
       comparator's offset over 10 mismatch samples against the window's
       margin (decision_offset_mismatch).
   * - DR-4
     - A 140-tap ramp clipped ordinary conversions, since a packet moves
       the residue 90 steps on INT alone.
     - serious
     - 208 taps; the read still ends 41 clocks before the next sample.
     - ``converter.tap_min`` and ``converter.tap_max`` at 500 nA and 2 uA
       (residue_range_low, residue_range_high), every corner.
   * - DR-5
     - PKT registered and used at the same edge let a runt move uncounted
       charge about 50 times a conversion.
     - serious
     - Non-overlapping phases from the registered PKT, generated inside the
       packet block.
     - ``packet.count_error`` (packet_count) with alternating decisions, and
       ``converter.count_error`` over a whole conversion, every corner.
   * - DR-6
     - A tree multiplexer and the controller as kit cells made the longest
       runs overrun the CI time.
     - serious
     - Two-level multiplexer with one-hot selects; the supply current is
       the core's in the converter bench's 2 uA run with d_cosim plus the
       controller's cells over a short window run beside it.
     - ``converter.iterations`` (converter_iterations, at most 450,000 Newton
       iterations of a judged run, the plan's 900 s at 2 ms an iteration),
       with ``converter.cpu_s`` printed beside it.
   * - DR-7
     - VALID marked only changed codes, so a host missed repeated codes.
     - minor
     - VALID pulses once per conversion.
     - Controller bench: one VALID per conversion, none for the first code
       after reset (controller_failures).
   * - DR-8
     - An amplifier gain of 10 left 23 to 31 mV of bias error; a gain of 30
       needed about 900 MHz.
     - minor
     - Gain 12 to 20, injection transistor at 30 uS or less at 2 uA.
     - ``bias.high_mv``, ``bias.low_mv`` (bias_high, bias_low) and
       ``loop.pm_deg`` (phase_margin).
   * - DR-9
     - The quantization floor was counted once although each code holds two
       readings.
     - minor
     - Floor of one step over the square root of 6.
     - ``model.dr_db`` (dynamic_range), from the noise estimate and the
       quantization of two readings.
   * - DR-10
     - HOLD started at 0 V and pulled INT down at the first sample after
       power-up.
     - minor
     - SAMPLE is high while RST_N is low, so HOLD tracks INT.
     - Controller bench (SAMPLE high during reset), and the converter run
       from power-up.
   * - DR-11
     - The controller's current was underestimated.
     - minor
     - 13 uA budget.
     - ``supply.idd_logic_ua`` from the controller's cells.
   * - DR-12
     - Returning RAMP from the last tap took 56 to 85 ns of settling at
       ss_cold, so the first taps of a read were wrong.
     - minor
     - The multiplexer rests on tap 128, the first coarse tap, between
       reads (tap 0 before the coarse-fine read).
     - ``ramp.settle_own_steps`` (ramp_settling, at most 0.25 steps), and the
       controller bench (the tap of every clock of every read).
   * - DR-13
     - pfet_01v8 needs a gate below VSS for a 0.9 V stop level.
     - serious
     - pfet_01v8_lvt, L of 1 um, for the cascode and its replica.
     - ``packet.vcg_v`` (cascode_gate) at ss_cold and ff_hot.
   * - DR-14
     - A 1:1 replica left the plate 45 to 52 mV above VS in subthreshold.
     - serious
     - A cascode several times the replica's W/L.
     - ``packet.plate_end_mv`` (plate_stop) and ``packet.q_per_ns_pct``,
       every corner.
   * - DR-15
     - The old PKT lasted one clock-to-output delay into a transfer enable
       and moved about 4 fC uncounted.
     - minor
     - The enable's clock path is delayed beyond the register's
       clock-to-output delay, and the phases are non-overlapping.
     - ``packet.runt_fc`` (runt_charge) and ``packet.count_error``
       (packet_count) at ss_cold and ff_hot.
   * - DR-16
     - A pruned binary tree still kept about 590 MOSFETs.
     - minor
     - Two-level multiplexer: 208 fine and 13 coarse switches.
     - ``converter.iterations`` (converter_iterations).
   * - R2-1
     - The agreement row has no lower limit, so a signed figure of -20 %
       passes; the model's INL and DNL figures likewise.
     - serious
     - converter.agreement_pct, model.inl_pct and model.dnl_lsb are defined as
       magnitudes (the largest absolute deviation).
     - ``model.inl_pct``, ``model.dnl_lsb`` and ``converter.agreement_pct``
       are magnitudes, and their tests feed errors of both signs.
   * - R2-2
     - A residue read at half its true scale, or stuck, still passes the
       1 % conversion row at 500 nA.
     - serious
     - Each residue read is compared with the simulated HOLD voltage on the
       tap scale.
     - ``converter.residue_err_steps`` (residue_tracking, at most 2 steps
       after the common offset), every corner.
   * - DR-17
     - At reltol 2e-3 the residue comparator decided 13 to 34 of the 208
       evaluations of a read wrongly, with up to 68 mV of overdrive.
     - serious
     - The converter deck runs at reltol 1e-4 with device bypass, since
       1e-3 still left decisions wrong at 10 to 12 mV of overdrive, and it
       ends at the first valid code after reset (about 62 us with the
       coarse-fine read, 13 us at 2 uA, where only the start read is
       judged).
     - ``converter.wrong_decisions``, every decision of both comparators
       after reset against its simulated inputs beyond 10 mV, at every
       corner at 500 nA and 2 uA and at tt at 10 nA (wrong_decisions,
       wrong_decisions_fullscale, wrong_decisions_dark, and in the 25 us
       mode and the power-up run at tt); the iterations of every run
       (converter_iterations).
   * - DR-18
     - 64 taps of 1.20 mV on about 6.7 pF held 515 fC against a 552 fC
       packet, a jump of 4.6 codes at every count step.
     - serious
     - C_P, C_INT and C_HOLD use one 21 um MIM unit (2, 6 and 2 units), and
       the string's section from VS to VREF is 233 tap units, set for the
       drawn packet's plate parasitics.
     - ``model.seam_lsb`` at every corner, within 0.64 at tt (seam), with
       the packet, the taps and C_INT + C_HOLD from simulations at the
       corner.
   * - DR-19
     - The model's fine-step DNL divided one tap by a 64th of the packet,
       so a ratio error e printed as e and not as the 64 e seam, and it took
       C_INT and C_HOLD from drawn area at nominal density.
     - serious
     - ``model.dnl_lsb`` is the larger of the fine transfer's worst rise
       over one LSB (a sweep in quarter LSBs across four count steps with
       unquantized residues) and the widest or narrowest tap. C_INT and
       C_HOLD come from a transient of the core at the corner.
     - Unit test: a 1 % ratio error prints 0.64 LSB as seam and as DNL.
       ``model.c_int_pf`` and ``model.c_hold_pf`` printed at every corner.
   * - DR-20
     - The plate's stop error spreads over corners and mismatch, about one
       code of seam for every 4.7 mV.
     - serious
     - The seam is printed at every corner. Each cascode and replica finger
       is an instance of its own, so that each draws its own mismatch.
     - ``model.seam_lsb`` at every corner; packet_charge_mismatch and
       plate_stop_mismatch with 10 samples a corner.
   * - DR-25
     - At ss, 1.62 V and 70 C the plate ended 15.96 mV from VS against the
       row's 15 mV on the schematic, and 15.84 mV on the drawn packet.
     - minor
     - Kept as a crossing and listed as open (corner_crossings).
     - ``make crossings`` (the crossing record).
   * - DR-26
     - At 10 nA the converter's measurement found too few packets to size
       one, so the converter had never been judged below about 100 nA.
     - minor
     - Transfers are counted from INT plus its share of HOLD, so the
       clocks that sample count too, and the packet is sized over every
       clock after reset. A run with fewer than two packets is judged on
       its count, arithmetic, reads and decisions.
     - converter_count_dark, converter_arithmetic_dark,
       residue_range_low_dark, residue_range_high_dark and
       wrong_decisions_dark at 10 nA, at tt.
   * - DR-21
     - RES comes from a latch that can resolve at the edge that takes it,
       and it entered the eight-bit residue sum directly. A late RES taken
       by some bits of the sum and not others can move a read by up to 128
       taps.
     - serious
     - RES passes one flip-flop before any other register. The sum runs one
       clock behind REN, so the code appears one clock later.
     - Controller bench: the crossing tap of four reads resolves at the
       rising edge, is taken high in some and low in others, and each read
       must enter both of its codes with the same value; VALID one clock
       after the last evaluation (controller_failures). The flow's timing
       script fails unless RES reaches exactly one register.
   * - DR-22
     - Each residue evaluation kicks HOLD, 0.8 to 1.6 mV over a read. A
       read stopped at its crossing would make that kick depend on the
       residue, an error of up to one step.
     - serious
     - Every read makes exactly 36 evaluations, 4 coarse and 32 window
       taps, at fixed clocks (208 taps in order before the coarse-fine
       read).
     - Controller bench: the REN-high clocks of every read and the tap of
       each clock are checked (controller_failures).
   * - DR-23
     - RST_N released within the recovery time of some registers and not
       others kept SAMPLE high through clock 0 while the count and the read
       started, so the first valid code came out 64 high.
     - minor
     - RST_N asserts at once and is released through a two-flop
       synchronizer that resets every other register. SAMPLE stays high in
       reset.
     - Controller bench: two releases at the rising edge, the read must
       start at the edge that opens the hold, and every code checked
       (controller_failures); recovery and removal timed by the flow
       (controller_setup_slack, controller_hold_slack).
   * - DR-24
     - The constraint file took RES and PKT at the falling edge, although
       RES settles up to 38 ns later at ss_cold.
     - minor
     - RES arrives half a period plus the residue comparator's 50 ns limit
       after the rising edge, PKT half a period plus 5 ns, and RST_N is a
       false path into the synchronizer.
     - ``flow.setup_slack_ns`` and ``flow.hold_slack_ns``
       (controller_setup_slack, controller_hold_slack) at the slow and fast
       Liberty corners.
   * - DR-27
     - RAMP settles as one pole and leaves 0.32 (tt) to 0.46 (ss_cold) of
       a one-tap step at a decision, so a coarse walk of 16-tap steps builds
       a lag beyond the window's 8 taps of redundancy and a read can be
       wrong by up to 6 codes without OVR.
     - serious
     - The coarse phase is a four-step successive approximation from the
       resting tap 128, and each coarse decision is made 500 ns after its
       tap was selected, within 2 taps of a 64-tap jump at ss_cold.
     - ``ramp.coarse_settle_taps`` (ramp_coarse_settling, at most 2 taps)
       and ``ramp.coarse_wrong`` with HOLD 9 to 14 taps beside a coarse tap
       that RAMP has just reached (ramp_coarse_decisions, 0), every corner;
       ``converter.reads_outside`` (reads_outside, 0) in every converter
       run.
   * - DR-28
     - The first window taps were read while RAMP still settled from a jump
       of up to 200 taps, a window against a string end reached taps that do
       not exist, and a HOLD outside a window in the middle read as a valid
       residue.
     - serious
     - The multiplexer jumps to 12 taps below the window and steps one tap
       a clock with REN low, so the first counted tap is 2.5 us from the
       jump and on the same staircase as the rest (4 taps and 900 ns left
       0.34 step at ss_cold, because part of each jump returns slowly
       through VTH's filter on the string, design note 6.1). The window is
       clamped to the string's ends, and a window with no tap or every tap
       below HOLD flags OVR. The read takes 61 clocks.
     - ``ramp.window_settle_steps`` (ramp_window_settling, at most 0.1
       step, every corner); controller bench cases with HOLD below and
       above the window and at both string ends, each flagged
       (controller_failures); ``controller.read_clocks`` (read_clocks, at
       most 64).
   * - DR-29
     - A MODE synchronizer reset with every other register would count the
       first valid code after reset in the 50 us mode whatever MODE says,
       and a change from 01 to 10 with skewed bits could run one conversion
       at a third length.
     - serious
     - MODE passes two flops that are not reset, and a third holds the
       previous sample; a length is loaded at a conversion boundary only
       when the two agree.
     - Controller bench: reset released with MODE at 1 and at 2, the clock
       count of the first valid code checked; MODE changed within a
       conversion, at a boundary edge and with its bits one clock apart in
       both directions (controller_failures). The flow's timing script
       fails unless each MODE bit reaches exactly one flip-flop's D pin.
   * - DR-30
     - A short 2 uA run from INT at 0 V would measure the power-up climb of
       20 to 25 clocks, not full-scale operation.
     - serious
     - Judged runs start with INT and HOLD at 0.40 V, the operating point
       solved with them held. INT's extremes and the supply current are
       taken from INT's first fall through VTH, the current over whole
       packet-pattern periods. Power-up from 0 V runs once at tt and 2 uA
       with a 6 us reset.
     - ``converter.climb_us`` (powerup_climb, at most 6 us),
       wrong_decisions_powerup and reads_outside_powerup at tt;
       int_window_low and int_window_high at 2 uA; ``converter.idd_ua``
       (supply_current).
   * - DR-31
     - An amplifier alone on VCG drives the cascode's gate to its floor for
       the whole discharge and stops the plate only after taking it below
       VS, 7 to 17 % of the packet at ss_cold.
     - serious
     - A diode of 16 fingers at 0.6 uA holds VCG through the transfer, fed
       from its own divider of the string's long unit (VSD), and an
       auto-zeroed transconductor steers a bounded current into VSD. A
       stacked cascode on its own decoupled bias holds the cascode's drain.
     - ``packet.plate_end_mv`` (plate_stop, every corner, and
       plate_stop_mismatch, 10 samples); ``packet.q_int_pct``
       (packet_int_dependence); ``packet.q_b2b_pct``
       (packet_back_to_back); ``packet.vcg_v`` (cascode_gate).
   * - DR-32
     - The stop's loop changes its pole through every transfer, and a gain
       of 10 that does not ring needs 23 to 38 uA.
     - serious
     - A loop gain of 2.2 to 3.0 from a 3.6 uA tail into about 82 kOhm.
     - ``packet.loop_start_pm_deg``, ``packet.loop_stop_pm_deg`` and
       ``packet.loop_tenth_pm_deg`` (stop_loop_margin_start, _stop and
       _tenth, at least 76 degrees at every corner);
       ``packet.vcg_over_mv`` (cascode_gate_overshoot).
   * - DR-33
     - A single-stage amplifier cannot reach the cascode's gate level of
       0.27 V at ss_cold and 1.62 V.
     - serious
     - The transconductor steers current into the diode-anchored node VSD,
       at 0.9 to 1.0 V, never into VCG.
     - ``packet.gm_nstop_mv`` (stop_amplifier_low_room) and
       ``packet.gm_proom_mv`` (stop_amplifier_high_room), every corner.
   * - DR-34
     - A pair large enough for a 1.3 mV offset loads VS and TOP with about
       0.6 pF and 0.1 to 0.2 pF.
     - serious
     - A pair of 4/0.5 a device, auto-zeroed on 100 fF while the plate
       precharges. TOP reaches it through a 100 fF capacitor whose far plate
       sits on VS only during precharge, so VS carries no pair during the
       transfer.
     - ``packet.vs_stop_mv`` (vs_at_stop); ``noise.stop_e`` in
       ``noise.total_e`` (noise); plate_stop_mismatch.
   * - DOC-1
     - Powered under light with CLK stopped, IN and INT start below VSS; the
       first valid codes after a 6 us reset carry OVR.
     - minor
     - Datasheet 6.1 states the start that the reset holds from.
     - None; documents only.
