cell_decision_comparator: delay of the drawn decision comparator at 1 mV
* ------------------------------------------------------------------------------
* cell_decision_comparator.sp: clock-to-output delay at 1 mV overdrive
* ------------------------------------------------------------------------------
.param coarse=1 fine=0 step=0 shift=0

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VCLK  CLKS  0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
RCLK  CLKS  CLK 1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The first run ramps INP - INN slowly through zero to find the offset, and
* the second ramps it ten times slower about that estimate. The third run
* steps it by 1 mV about the offset, after a decision edge.
VRMP  RMP   0 PWL(0 -20m 1u -20m 17u 20m)
VFIN  FIN   0 PWL(0 -1m 1u -1m 9u 1m)
VSTP  STP   0 PWL(0 -1m 0.905u -1m 0.906u 1m 1.305u 1m 1.306u -1m)

* threshold tap on INP, about 5 pF of MIM
EVTH  VTHS  0 VOL='0.4 + coarse*v(RMP) + fine*(shift + v(FIN)) + step*(shift + v(STP))'
RVTH  VTHS  VTH 10k
XCV1  VTH   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCV2  VTH   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCV3  VTH   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCV4  VTH   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCV5  VTH   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCV6  VTH   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* INT on INN, six 21 um MIM units behind 10 kOhm
VINT  INTS  0 0.4
RINT  INTS  INT 10k
XCI1  INT   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCI2  INT   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCI3  INT   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCI4  INT   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCI5  INT   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCI6  INT   0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* ------------------------------------------------------------------------------
* Comparator and register input
* ------------------------------------------------------------------------------
XDEC  CLK VTH INT DEC VDD 0 decision_comparator
CDEC  DEC   0 5f

* Gear with a 0.25 ns step: trapezoidal steps of 1 ns misjudge the latch race
.option method=gear
.save v(RMP) v(FIN) v(VDD) v(CLK) v(VTH) v(INT) v(DEC)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Offset: slow ramp, then a ten times slower one
* ------------------------------------------------------------------------------
tran 0.25n 17.1u
let half = v(vdd)[0]/2
* midpoint between the last 0 and the first 1 decision
meas tran flip WHEN v(dec)=$&half RISE=1 FROM=1.05u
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
meas tran flip_fine WHEN v(dec)=$&half RISE=1 FROM=1.05u
let middle = flip_fine - 100n
meas tran fine_at FIND v(fin) AT=$&middle
let offset = v(vth) - v(int)
meas tran offset_v FIND offset AT=$&middle
let offset_mv = 1000*offset_v
echo "offset_mv = $&offset_mv"
let centre = $coarse_value + fine_at

* ------------------------------------------------------------------------------
* Delay: 1 mV steps about the offset
* ------------------------------------------------------------------------------
alterparam fine=0
alterparam step=1
alterparam shift=$&centre
reset
tran 0.25n 1.8u
let half = v(vdd)[0]/2
meas tran clk1 WHEN v(clk)=$&half RISE=1 FROM=1.05u
meas tran out1 WHEN v(dec)=$&half RISE=1 FROM=1.05u
meas tran clk0 WHEN v(clk)=$&half RISE=1 FROM=1.45u
meas tran out0 WHEN v(dec)=$&half FALL=1 FROM=1.45u
let delay_ns = 1e9*max(out0 - clk0, out1 - clk1)
echo "delay_ns = $&delay_ns"
.endc
.end
