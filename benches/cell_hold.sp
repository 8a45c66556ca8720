photocount hold bench: HOLD settling over one sampling clock
* ------------------------------------------------------------------------------
* cell_hold.sp: HOLD settling after a 0.35 V move of INT
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================

VDD vdd 0 {vdd}

* ==============================================================================
* INT and SAMPLE
* ==============================================================================

* INT from 0.25 V to 0.60 V and back, through 1 kOhm onto the integrator's
* 5.4 pF of kit MIM
VINT intv 0 PWL(0 0.25 300n 0.25 310n 0.60 700n 0.60 710n 0.25)
RINT intv int 1k
XCI int 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21 m=6

* SAMPLE high for one 200 ns clock: a first sample at 0.25 V, then one after
* each move of INT
VSAMP samps 0 PULSE(0 {vdd} 19.5n 1n 1n 199n 400n 3)
RSAMP samps sample 1k
Cwsamp sample 0 5f $ estimated wire

XHLD int sample hold vdd 0 hold

* ==============================================================================
* Run and figures
* ==============================================================================

.control
set num_threads=1
save v(int) v(hold)
tran 0.1n 1100n 0 0.5n

* error at the falling edge of SAMPLE, 200 ns after its rise
let hold_high = -1
let hold_low = -1
let int_high = -1
let int_low = -1
let held_high = -1
let held_low = -1
meas tran hold_high find v(hold) at=620n
meas tran hold_low  find v(hold) at=1020n
meas tran int_high  find v(int) at=620n
meas tran int_low   find v(int) at=1020n

* held level once the switch has opened
meas tran held_high find v(hold) at=660n
meas tran held_low  find v(hold) at=1060n
if hold_high lt 0 or hold_low lt 0 or int_high lt 0 or int_low lt 0 or held_high lt 0 or held_low lt 0
  echo "error: HOLD or INT not measured"
else
  let high_uv = 1e6*(hold_high - int_high)
  let low_uv = 1e6*(hold_low - int_low)
  let settle_uv = max(abs(high_uv), abs(low_uv))
  echo "settle_uv = $&settle_uv"
  echo "high_uv = $&high_uv"
  echo "low_uv = $&low_uv"
  let step_high_uv = 1e6*(held_high - int_high)
  let step_low_uv = 1e6*(held_low - int_low)
  echo "step_high_uv = $&step_high_uv"
  echo "step_low_uv = $&step_low_uv"
end
.endc

.end
