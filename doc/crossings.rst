========================================
photocount corner crossings
========================================

1 Crossings
===========

photocount is signed off at tt, ss_cold (ss, 1.62 V, 0 C, high resistance and
capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance).
The ranges of the specification also allow the crossings below, at which each
block's shortest bench is run once, outside CI. The first two take the slow and
the fast devices hot at the low supply. The last two set the passives against
the transistors, with resistance and capacitance both low or both high as the
kit requires. VREF is 1.2 V at every crossing.

The crossings are defined as follows.

==============  =======  =======  =====  =========================
Crossing        Process  VDD (V)  T (C)  Resistance and capacitance
==============  =======  =======  =====  =========================
ss_hot_low      ss       1.62     70     high
ff_hot_low      ff       1.62     70     low
ss_cold_rc_low  ss       1.62     0      low
ff_hot_rc_high  ff       1.98     70     high
==============  =======  =======  =====  =========================

2 Run
=====

The configuration crossings/photocount_crossings.toml includes the sign-off
configuration, so that the rows and limits are those of CI, and adds the four
crossings as corners. It is not placed in signoff/, so CI does not run it. The
run recorded here was made on 2026-12-21 from the tree of commit 78fd1c0 with
``make crossings``, which draws the six core cells into build/gds and then
executes

::

    signoff sim crossings/photocount_crossings.toml bias loop packet comparator ramp \
      --corner ss_hot_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high \
      --samples 0 -j 2 --out build/crossings

Two ngspice runs proceed side by side, each on one thread, and no mismatch is
drawn. The target took 574 s of wall time on a shared machine, including the
layout step. It exits with an error while any row is missed, as it did here,
and its figures are left in build/crossings/spec/values.csv.

The netlists of each bench are listed below. Every drawn cell is extracted by
Magic. The ramp has no layout yet and is simulated as its schematic, as is the
core's top level, which none of these benches instantiates. The packet bench
also holds the kit's inverters (sky130_fd_sc_hd__inv_2 and inv_1) as clock
buffers and PKT load, from the kit's netlist, so the tool reports its rows as
"on the schematic" although every cell of the design in it is extracted.

==========  ===========================================  =====================
Bench       Extracted cells                              Schematic or kit
==========  ===========================================  =====================
bias        frontend, integrator                         none
loop        frontend, integrator                         none
packet      packet, integrator, hold                     kit inverters
comparator  decision_comparator, residue_comparator,     none
            integrator
ramp        residue_comparator                           ramp
==========  ===========================================  =====================

3 Results
=========

3.1 Rows
--------

The rows of the five benches are given below at each crossing. The phase
margin is the lowest of 2 nA, 50 nA and 2 uA, which is at 2 uA at every
crossing. The front end's supply row is held at tt alone and is printed here
for reference. Misses are marked with an asterisk.

=====================  ==========  ===============  ==========  ==========  ==============  ==============
Row                    Bench       Limit            ss_hot_low  ff_hot_low  ss_cold_rc_low  ff_hot_rc_high
=====================  ==========  ===============  ==========  ==========  ==============  ==============
injection_efficiency   bias        >= 96 %          100.38      100.45      100.28          100.46
frontend_gain          bias        12 to 20         16.33       14.60       19.81           14.84
frontend_supply        bias        <= 7 uA          5.99        6.05        5.77            6.34
phase_margin           loop        >= 55 deg        87.3        88.8        62.5            88.2
packet_charge          packet      >= 440 fC        632.1       548.2       540.2           648.4
packet_back_to_back    packet      +/-0.5 %         -0.561 *    -0.537 *    -0.395          -0.606 *
cascode_gate           packet      >= 0.1 V         0.398       0.612       0.280           0.609
plate_stop             packet      +/-15 mV         15.84 *     -13.47      -10.71          9.17
packet_int_dependence  packet      +/-1.2 %         -3.30 *     -3.16 *     -3.04 *         -3.21 *
runt_charge            packet      <= 1 fC          0.0031      0.0012      0.0007          0.0014
packet_count           packet      +/-0.05          0.00006     -0.00005    0.00027         -0.00024
decision_delay         comparator  <= 50 ns         25.20       15.07       25.36           10.35
residue_delay          comparator  <= 50 ns         39.16       25.13       38.96           16.68
decision_kickback      comparator  <= 300 uV        65.4        75.1        69.3            57.1
residue_kickback       comparator  <= 300 uV        244.2       222.9       192.6           205.7
stop_level             ramp        0.88 to 0.92 V   0.9063      0.9097      0.9037          0.9100
threshold              ramp        0.38 to 0.42 V   0.4032      0.4047      0.4020          0.4048
ramp_step              ramp        1.15 to 1.25 mV  1.205       1.203       1.231           1.189
ramp_settling          ramp        <= 0.25 steps    0.469 *     0.336 *     0.362 *         0.315 *
=====================  ==========  ===============  ==========  ==========  ==============  ==============

Among the rows met, the front-end gain at ss_cold_rc_low (19.81 against 20)
and the ramp step at ss_cold_rc_low (1.231 mV against 1.25 mV) come closest to
their limits. The phase margin at ss_cold_rc_low and 2 uA is 62.5 deg, with a
crossover of 3.5 MHz against about 1.5 MHz at the other crossings.

3.2 Rows with mismatch samples
------------------------------

The rows bias_high, bias_low and decision_offset_mismatch are judged on
mismatch samples, so they are left out of a run without mismatch. The nominal
figures of their benches are given below. The bias figures are read against
+/-40 mV (mean plus and minus three sigma) and the decision offset against
+/-25 mV (every sample). The residue offset has no row and is given for
reference.

=========================  ==========  ==========  ==============  ==============
Figure (mV)                ss_hot_low  ff_hot_low  ss_cold_rc_low  ff_hot_rc_high
=========================  ==========  ==========  ==============  ==============
bias.high_mv               8.58        10.17       6.43            10.27
bias.low_mv                -11.41      -11.69      -7.81           -11.27
comparator.dec_offset_mv   0.64        1.37        0.53            1.28
comparator.res_offset_mv   2.50        3.45        2.11            5.18
=========================  ==========  ==========  ==============  ==============

4 Missed rows
=============

Four rows are missed at the crossings on the drawn cells, as listed below.
None is mended here. The plate stop is met at the signed-off corners, and the
other three are open there as well.

=====================  ===============  ==================  ======================
Row                    Crossing         Figure              Limit
=====================  ===============  ==================  ======================
packet_back_to_back    ss_hot_low       -0.561 %            +/-0.5 %
packet_back_to_back    ff_hot_low       -0.537 %            +/-0.5 %
packet_back_to_back    ff_hot_rc_high   -0.606 %            +/-0.5 %
plate_stop             ss_hot_low       15.84 mV            +/-15 mV (DR-25)
packet_int_dependence  every crossing   -3.04 to -3.30 %    +/-1.2 %
ramp_settling          every crossing   0.315 to 0.469      0.25 steps
=====================  ===============  ==================  ======================

The back-to-back packet is met only at ss_cold_rc_low (-0.395 %). The plate
stop is met at the other three crossings (-13.47 to 9.17 mV). The drawn
packet's plate parasitics and INT dependence are described in the design
notes, sections 2.7 and 4.2, and the RAMP settling with the drawn residue
comparator in section 4.7.

5 Earlier schematic run
=======================

The first record of the crossings was made on 2026-12-21 at commit 48c1eae,
before the residue scale and the layout changed, with every analog block as
its schematic and one ngspice at a time. It missed plate_stop at ss_hot_low
(15.96 mV) and packet_int_dependence at every crossing (-2.35 to -2.51 %). On
the drawn cells the back-to-back packet and the RAMP settling are missed as
well, the INT dependence is 0.7 to 0.8 percentage points larger, and the decision delay is
about 70 % longer while staying within its limit.
