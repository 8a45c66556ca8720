* comparator.sp: offset, delay, kickback and current of both comparators

.param phase=0 dec_shift=0 res_shift=0

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VDDD  VDDD  0 {vdd}
VDDR  VDDR  0 {vdd}
VCLK  CLKS  0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
RCLK  CLKS  CLK 1k
* estimated wire
CwCLK CLK   0 20f
* EN rises after the operating point, so that both cores start in reset
VEN   ENS   0 PWL(0 0 40n 0 41n {vdd})
REN   ENS   EN 1k
* estimated wire
CwEN  EN    0 10f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The first run ramps INP - INN slowly through zero to find the offsets, over
* +/-30 mV so that the offsets of mismatch samples are inside it, in steps of
* 0.5 mV a decision. The second run toggles it by 1 mV about each offset,
* after a decision edge.
* INT and HOLD are held through 1 GOhm, so they float over a run as in the core.
VRMP  RMP   0 PWL(0 -30m 1u -30m 25u 30m)
VSTPD STPD  0 PWL(0 -1m 0.905u -1m 0.906u 1m 1.305u 1m 1.306u -1m)
VSTPR STPR  0 PWL(0 -1m 1.005u -1m 1.006u 1m 1.405u 1m 1.406u -1m)

* decision comparator: INP on the VTH tap, INN on INT
* The tap source is stiffer than the string, so that the step settles.
EVTH  VTHS  0 VOL='0.4 + (1 - phase)*v(RMP) + phase*(dec_shift + v(STPD))'
RVTH  VTHS  VTH 10k
* tap decoupling in the ramp
CVTH  VTH   0 5p
VINT  INTS  0 0.4
RINT  INTS  INT 1g
XINT  INT   0 integrator
* estimated wire
CwINT INT   0 0.5p

* residue comparator: INP on HOLD, INN on a tap with its decoupling
VHLD  HOLDS 0 0.5
RHLD  HOLDS HOLD 1g
* hold capacitor and switch drain
CHOLD HOLD  0 2p
ETAP  TAPS  0 VOL='0.5 - (1 - phase)*v(RMP) - phase*(res_shift + v(STPR))'
RTAP  TAPS  RAMP 44k
* ramp decoupling and multiplexer
CTAP  RAMP  0 1p

* ------------------------------------------------------------------------------
* Comparators and their loads
* ------------------------------------------------------------------------------
XDEC  CLK VTH INT DEC VDDD 0 decision_comparator
XRES  CLK EN HOLD RAMP RES VDDR 0 residue_comparator
* estimated wire and register input
CwDEC DEC   0 10f
CwRES RES   0 10f

* Gear with a 0.25 ns step: trapezoidal steps of 1 ns misjudge the latch race
.option method=gear
.save v(RMP) v(VDDD) v(CLK) v(VTH) v(INT) v(HOLD) v(RAMP) v(DEC) v(RES) i(VDDD) i(VDDR)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Offset: slow ramp
* ------------------------------------------------------------------------------
tran 0.25n 25.1u
let half = v(vddd)[0]/2
* midpoint between the last 0 and the first 1 decision
meas tran dec_flip WHEN v(dec)=$&half RISE=1 FROM=1.05u
meas tran res_flip WHEN v(res)=$&half RISE=1 FROM=1.05u
let dec_mid = dec_flip - 100n
let res_mid = res_flip - 100n
let dec_in = v(vth) - v(int)
let res_in = v(hold) - v(ramp)
meas tran dec_dif FIND dec_in AT=$&dec_mid
meas tran res_dif FIND res_in AT=$&res_mid
* the sources' value at the flip centres the steps, since INT and HOLD float
meas tran dec_src FIND v(rmp) AT=$&dec_mid
meas tran res_src FIND v(rmp) AT=$&res_mid
let dec_offset_mv = 1000*dec_dif
let res_offset_mv = 1000*res_dif
echo "dec_offset_mv = $&dec_offset_mv"
echo "res_offset_mv = $&res_offset_mv"

* ------------------------------------------------------------------------------
* Delay, kickback and current: 1 mV steps about the offsets
* ------------------------------------------------------------------------------
alterparam phase=1
alterparam dec_shift=$&dec_src
alterparam res_shift=$&res_src
reset
tran 0.25n 1.8u
let half = v(vddd)[0]/2

* delay, either direction
meas tran dec_clk1 WHEN v(clk)=$&half RISE=1 FROM=1.05u
meas tran dec_out1 WHEN v(dec)=$&half RISE=1 FROM=1.05u
meas tran dec_clk0 WHEN v(clk)=$&half RISE=1 FROM=1.45u
meas tran dec_out0 WHEN v(dec)=$&half FALL=1 FROM=1.45u
meas tran res_clk1 WHEN v(clk)=$&half FALL=1 FROM=1.15u
meas tran res_out1 WHEN v(res)=$&half RISE=1 FROM=1.15u
meas tran res_clk0 WHEN v(clk)=$&half FALL=1 FROM=1.55u
meas tran res_out0 WHEN v(res)=$&half FALL=1 FROM=1.55u
let dec_delay_ns = 1e9*max(dec_out0 - dec_clk0, dec_out1 - dec_clk1)
let res_delay_ns = 1e9*max(res_out0 - res_clk0, res_out1 - res_clk1)

* kickback left at the end of the evaluation phase, and its peak, either outcome
meas tran dec_int1a FIND v(int) AT=1.098u
meas tran dec_int1b FIND v(int) AT=1.195u
meas tran dec_int1h MAX v(int) FROM=1.1u TO=1.195u
meas tran dec_int1l MIN v(int) FROM=1.1u TO=1.195u
meas tran dec_int0a FIND v(int) AT=1.498u
meas tran dec_int0b FIND v(int) AT=1.595u
meas tran dec_int0h MAX v(int) FROM=1.5u TO=1.595u
meas tran dec_int0l MIN v(int) FROM=1.5u TO=1.595u
meas tran res_hold1a FIND v(hold) AT=1.199u
meas tran res_hold1b FIND v(hold) AT=1.296u
meas tran res_hold1h MAX v(hold) FROM=1.201u TO=1.296u
meas tran res_hold1l MIN v(hold) FROM=1.201u TO=1.296u
meas tran res_hold0a FIND v(hold) AT=1.599u
meas tran res_hold0b FIND v(hold) AT=1.696u
meas tran res_hold0h MAX v(hold) FROM=1.601u TO=1.696u
meas tran res_hold0l MIN v(hold) FROM=1.601u TO=1.696u
let dec_kick_uv = 1e6*max(abs(dec_int0b - dec_int0a), abs(dec_int1b - dec_int1a))
let res_kick_uv = 1e6*max(abs(res_hold0b - res_hold0a), abs(res_hold1b - res_hold1a))
* Net kick of a whole clock on HOLD, signed, for the model
* HOLD is taken at the same phase a clock apart, so the charge that the
* reset gives back is counted as well.
meas tran res_cycle1 FIND v(hold) AT=1.399u
meas tran res_cycle0 FIND v(hold) AT=1.799u
let res_kick_high_uv = 1e6*(res_cycle1 - res_hold1a)
let res_kick_low_uv = 1e6*(res_cycle0 - res_hold0a)
let dec_peak0 = max(abs(dec_int0h - dec_int0a), abs(dec_int0l - dec_int0a))
let dec_peak1 = max(abs(dec_int1h - dec_int1a), abs(dec_int1l - dec_int1a))
let res_peak0 = max(abs(res_hold0h - res_hold0a), abs(res_hold0l - res_hold0a))
let res_peak1 = max(abs(res_hold1h - res_hold1a), abs(res_hold1l - res_hold1a))
let dec_kick_peak_uv = 1e6*max(dec_peak0, dec_peak1)
let res_kick_peak_uv = 1e6*max(res_peak0, res_peak1)

* supply current over four clocks, EN high
meas tran dec_iavg AVG i(VDDD) FROM=0.4u TO=1.2u
meas tran res_iavg AVG i(VDDR) FROM=0.4u TO=1.2u
let dec_idd_ua = -1e6*dec_iavg
let res_idd_ua = -1e6*res_iavg
let idd_ua = dec_idd_ua + res_idd_ua

echo "dec_delay_ns = $&dec_delay_ns"
echo "dec_kick_uv = $&dec_kick_uv"
echo "res_delay_ns = $&res_delay_ns"
echo "res_kick_uv = $&res_kick_uv"
echo "res_kick_high_uv = $&res_kick_high_uv"
echo "res_kick_low_uv = $&res_kick_low_uv"
echo "dec_kick_peak_uv = $&dec_kick_peak_uv"
echo "res_kick_peak_uv = $&res_kick_peak_uv"
echo "dec_idd_ua = $&dec_idd_ua"
echo "res_idd_ua = $&res_idd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
