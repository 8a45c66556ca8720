cell_residue_comparator: delay of the drawn residue comparator at 1 mV
* ------------------------------------------------------------------------------
* cell_residue_comparator.sp: clock-to-output delay at 1 mV overdrive
* ------------------------------------------------------------------------------
.param coarse=1 fine=0 step=0 shift=0

* ------------------------------------------------------------------------------
* Supply, clock and enable
* ------------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VCLK  CLKS  0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
RCLK  CLKS  CLK 1k
* EN rises after the operating point, so that the core starts in reset
VEN   ENS   0 PWL(0 0 40n 0 41n {vdd})
REN   ENS   EN 1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The first run ramps INP - INN slowly through zero to find the offset, and
* the second ramps it ten times slower about that estimate. The third run
* steps it by 1 mV about the offset, after a decision edge.
VRMP  RMP   0 PWL(0 -20m 1u -20m 17u 20m)
VFIN  FIN   0 PWL(0 -1m 1u -1m 9u 1m)
VSTP  STP   0 PWL(0 -1m 1.005u -1m 1.006u 1m 1.405u 1m 1.406u -1m)

* HOLD on INP, two 21 um MIM units behind 10 kOhm
VHLD  HOLDS 0 0.5
RHLD  HOLDS HOLD 10k
XCH1  HOLD  0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCH2  HOLD  0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* ramp tap on INN through the string's resistance, one 21 um MIM unit
ETAP  TAPS  0 VOL='0.5 - coarse*v(RMP) - fine*(shift + v(FIN)) - step*(shift + v(STP))'
RTAP  TAPS  RAMP 44k
XCT1  RAMP  0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* ------------------------------------------------------------------------------
* Comparator and register input
* ------------------------------------------------------------------------------
XRES  CLK EN HOLD RAMP RES VDD 0 residue_comparator
CRES  RES   0 5f

* Gear with a 0.25 ns step: trapezoidal steps of 1 ns misjudge the latch race
.option method=gear
.save v(RMP) v(FIN) v(VDD) v(CLK) v(HOLD) v(RAMP) v(RES)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Offset: slow ramp, then a ten times slower one
* ------------------------------------------------------------------------------
tran 0.25n 17.1u
let half = v(vdd)[0]/2
* midpoint between the last 0 and the first 1 decision
meas tran flip WHEN v(res)=$&half RISE=1 FROM=1.15u
let middle = flip - 100n
meas tran coarse_at FIND v(rmp) AT=$&middle

alterparam coarse=0
alterparam fine=1
* A set variable outlives the plot, which the next run replaces.
set coarse_value = $&coarse_at
alterparam shift=$coarse_value
reset
tran 0.25n 9.1u
let half = v(vdd)[0]/2
meas tran flip_fine WHEN v(res)=$&half RISE=1 FROM=1.15u
let middle = flip_fine - 100n
meas tran fine_at FIND v(fin) AT=$&middle
let offset = v(hold) - v(ramp)
meas tran offset_v FIND offset AT=$&middle
let offset_mv = 1000*offset_v
echo "offset_mv = $&offset_mv"
let centre = $coarse_value + fine_at

* ------------------------------------------------------------------------------
* Delay: 1 mV steps about the offset, from the falling clock edge
* ------------------------------------------------------------------------------
alterparam fine=0
alterparam step=1
alterparam shift=$&centre
reset
tran 0.25n 1.8u
let half = v(vdd)[0]/2
meas tran clk1 WHEN v(clk)=$&half FALL=1 FROM=1.15u
meas tran out1 WHEN v(res)=$&half RISE=1 FROM=1.15u
meas tran clk0 WHEN v(clk)=$&half FALL=1 FROM=1.55u
meas tran out0 WHEN v(res)=$&half FALL=1 FROM=1.55u
let delay_ns = 1e9*max(out0 - clk0, out1 - clk1)
echo "delay_ns = $&delay_ns"
.endc
.end
