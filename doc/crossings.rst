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
run below was made on 2026-12-21 with ``make crossings``, which executes

::

    signoff sim crossings/photocount_crossings.toml bias loop packet comparator ramp \
      --corner ss_hot_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high \
      --samples 0 --schematic -j 1 --out build/crossings

Every analog block is simulated as its schematic, with estimated wire loads and
the kit's logic cells, as of commit 48c1eae. One ngspice runs at a time and no
mismatch is drawn. The target exits with an error while any row is missed, and
its figures are left in build/crossings/spec/values.csv.

3 Results
=========

3.1 Rows
--------

The rows of the five benches are given below at each crossing. The phase
margin is the lowest of 2 nA, 50 nA and 2 uA, which is at 2 uA at every
crossing. The front end's supply row is held at tt alone and is printed here
for reference. Misses are marked with an asterisk.

=====================  ===============  ==========  ==========  ==============  ==============
Row                    Limit            ss_hot_low  ff_hot_low  ss_cold_rc_low  ff_hot_rc_high
=====================  ===============  ==========  ==========  ==============  ==============
injection_efficiency   >= 96 %          100.37      100.54      100.27          100.55
phase_margin           >= 55 deg        85.1        89.3        69.8            89.2
frontend_gain          12 to 20         16.68       12.56       18.92           12.65
frontend_supply        <= 7 uA          5.97        6.02        5.85            6.25
packet_charge          >= 440 fC        609.2       524.0       516.6           622.8
packet_back_to_back    +/-0.5 %         -0.170      -0.182      -0.125          -0.222
cascode_gate           >= 0.1 V         0.398       0.612       0.280           0.609
plate_stop             +/-15 mV         15.96 *     -12.61      -10.04          10.63
packet_int_dependence  +/-1.2 %         -2.51 *     -2.41 *     -2.35 *         -2.48 *
runt_charge            <= 1 fC          0.0023      0.0002      0.0001          0.0018
packet_count           +/-0.05          0.0000      -0.0012     -0.0005         -0.0009
decision_delay         <= 50 ns         15.27       8.39        14.35           6.05
residue_delay          <= 50 ns         30.69       18.69       30.17           12.27
decision_kickback      <= 300 uV        53.8        64.0        54.3            50.3
residue_kickback       <= 300 uV        137.4       154.4       79.6            146.8
stop_level             0.88 to 0.92 V   0.8985      0.9003      0.9032          0.8967
threshold              0.38 to 0.42 V   0.3997      0.4005      0.4018          0.3989
ramp_step              1.15 to 1.25 mV  1.195       1.191       1.230           1.172
ramp_settling          <= 0.25 steps    0.226       0.173       0.164           0.189
=====================  ===============  ==========  ==========  ==============  ==============

Among the rows met, the ramp step at ss_cold_rc_low (1.230 mV against 1.25 mV)
and the ramp settling at ss_hot_low (0.226 against 0.25 steps) come closest to
their limits.

3.2 Photodiode bias
-------------------

The bias rows hold the mean plus and minus three sigma of 30 mismatch samples,
so they are left out of a run without mismatch. The nominal figures of the bias
bench are given below, to be read against the same +/-40 mV.

============  ==========  ==========  ==============  ==============
Figure (mV)   ss_hot_low  ff_hot_low  ss_cold_rc_low  ff_hot_rc_high
============  ==========  ==========  ==============  ==============
bias.high_mv  8.55        12.14       6.45            12.26
bias.low_mv   -11.05      -12.98      -8.41           -12.70
============  ==========  ==========  ==============  ==============

4 Missed rows
=============

Two rows are missed at the crossings, as listed below. Neither is mended here.

=====================  ==============  ================  ========================
Row                    Crossing        Result            Note
=====================  ==============  ================  ========================
plate_stop             ss_hot_low      15.96 mV          limit +/-15 mV (DR-25)
packet_int_dependence  every crossing  -2.35 to -2.51 %  limit +/-1.2 %, missed
                                                         at the signed-off
                                                         corners too and open
=====================  ==============  ================  ========================

The plate stop is met at the other three crossings (-12.61 to 10.63 mV), so the
slow devices hot at the low supply are its only miss among the crossings.
