* ramp.sp: string taps, step size and settling of the ramp multiplexer

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VVREF VREFS 0 {vref}
RVREF VREFS VREF 10
VCLK  CLKS  0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
RCLK  CLKS  CLK 1k
* estimated wire
CwCLK CLK   0 20f
* EN rises after the operating point, so that the comparator starts in reset
VEN   ENS   0 PWL(0 0 40n 0 41n {vdd})
REN   ENS   EN 1k
* estimated wire
CwEN  EN    0 10f

* ------------------------------------------------------------------------------
* Selects
* ------------------------------------------------------------------------------
* Tap 0 for 5 clocks, then one tap per clock up to tap 20, each change
* 2 ns after a rising edge. Every line is a 1 kOhm driver with wire load.
VC0   SC0   0 PWL(0 {vdd} 4102n {vdd} 4103n 0)
VC1   SC1   0 PWL(0 0 4102n 0 4103n {vdd})
VC2   SC2   0 0
VC3   SC3   0 0
VC4   SC4   0 0
VC5   SC5   0 0
VC6   SC6   0 0
VC7   SC7   0 0
VC8   SC8   0 0
VC9   SC9   0 0
VC10  SC10  0 0
VC11  SC11  0 0
VC12  SC12  0 0
VF0   SF0   0 PWL(0 {vdd} 1102n {vdd} 1103n 0 4102n 0 4103n {vdd} 4302n {vdd} 4303n 0)
VF1   SF1   0 PWL(0 0 1102n 0 1103n {vdd} 1302n {vdd} 1303n 0 4302n 0 4303n {vdd} 4502n {vdd} 4503n 0)
VF2   SF2   0 PWL(0 0 1302n 0 1303n {vdd} 1502n {vdd} 1503n 0 4502n 0 4503n {vdd} 4702n {vdd} 4703n 0)
VF3   SF3   0 PWL(0 0 1502n 0 1503n {vdd} 1702n {vdd} 1703n 0 4702n 0 4703n {vdd} 4902n {vdd} 4903n 0)
VF4   SF4   0 PWL(0 0 1702n 0 1703n {vdd} 1902n {vdd} 1903n 0 4902n 0 4903n {vdd})
VF5   SF5   0 PWL(0 0 1902n 0 1903n {vdd} 2102n {vdd} 2103n 0)
VF6   SF6   0 PWL(0 0 2102n 0 2103n {vdd} 2302n {vdd} 2303n 0)
VF7   SF7   0 PWL(0 0 2302n 0 2303n {vdd} 2502n {vdd} 2503n 0)
VF8   SF8   0 PWL(0 0 2502n 0 2503n {vdd} 2702n {vdd} 2703n 0)
VF9   SF9   0 PWL(0 0 2702n 0 2703n {vdd} 2902n {vdd} 2903n 0)
VF10  SF10  0 PWL(0 0 2902n 0 2903n {vdd} 3102n {vdd} 3103n 0)
VF11  SF11  0 PWL(0 0 3102n 0 3103n {vdd} 3302n {vdd} 3303n 0)
VF12  SF12  0 PWL(0 0 3302n 0 3303n {vdd} 3502n {vdd} 3503n 0)
VF13  SF13  0 PWL(0 0 3502n 0 3503n {vdd} 3702n {vdd} 3703n 0)
VF14  SF14  0 PWL(0 0 3702n 0 3703n {vdd} 3902n {vdd} 3903n 0)
VF15  SF15  0 PWL(0 0 3902n 0 3903n {vdd} 4102n {vdd} 4103n 0)
RC0   SC0   C0   1k
RC1   SC1   C1   1k
RC2   SC2   C2   1k
RC3   SC3   C3   1k
RC4   SC4   C4   1k
RC5   SC5   C5   1k
RC6   SC6   C6   1k
RC7   SC7   C7   1k
RC8   SC8   C8   1k
RC9   SC9   C9   1k
RC10  SC10  C10  1k
RC11  SC11  C11  1k
RC12  SC12  C12  1k
RF0   SF0   F0   1k
RF1   SF1   F1   1k
RF2   SF2   F2   1k
RF3   SF3   F3   1k
RF4   SF4   F4   1k
RF5   SF5   F5   1k
RF6   SF6   F6   1k
RF7   SF7   F7   1k
RF8   SF8   F8   1k
RF9   SF9   F9   1k
RF10  SF10  F10  1k
RF11  SF11  F11  1k
RF12  SF12  F12  1k
RF13  SF13  F13  1k
RF14  SF14  F14  1k
RF15  SF15  F15  1k
* estimated wire
CwC0   C0   0 10f
CwC1   C1   0 10f
CwC2   C2   0 10f
CwC3   C3   0 10f
CwC4   C4   0 10f
CwC5   C5   0 10f
CwC6   C6   0 10f
CwC7   C7   0 10f
CwC8   C8   0 10f
CwC9   C9   0 10f
CwC10  C10  0 10f
CwC11  C11  0 10f
CwC12  C12  0 10f
CwF0   F0   0 10f
CwF1   F1   0 10f
CwF2   F2   0 10f
CwF3   F3   0 10f
CwF4   F4   0 10f
CwF5   F5   0 10f
CwF6   F6   0 10f
CwF7   F7   0 10f
CwF8   F8   0 10f
CwF9   F9   0 10f
CwF10  F10  0 10f
CwF11  F11  0 10f
CwF12  F12  0 10f
CwF13  F13  0 10f
CwF14  F14  0 10f
CwF15  F15  0 10f

* ------------------------------------------------------------------------------
* Ramp and its loads
* ------------------------------------------------------------------------------
XRAMP VREF VS VSD VMID VTH RAMP
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ VDD 0 ramp
* packet stop diodes on their divider
ISD   VSD   0 0.6u
ISM   VMID  0 0.4u
* estimated wire
CwRMP RAMP  0 50f
VHLD  HOLDS 0 0.4
RHLD  HOLDS HOLD 1g
* hold capacitor and switch drain
CHOLD HOLD  0 2p
XRES  CLK EN HOLD RAMP RES VDD 0 residue_comparator
* estimated wire and register input
CwRES RES   0 10f
* HOLD is moved to each read case's level through this switch, which closes
* only in a clock without a decision. RHLD alone would take milliseconds.
VHSET HSET  0 0
SHLD  HOLDS HOLD HSET 0 holdset
.model holdset sw vt=0.9 vh=0.1 ron=1k roff=1e15

.option method=gear

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Static: taps, VTH, VS and the reference current
* ------------------------------------------------------------------------------
save all
op
let taps = vector(208)
let k = 0
while k < 208
  let taps[k] = v(xramp.t$&k)
  let k = k + 1
end
let tap0_v = taps[0]
let vth_v = v(vth)
let vs_v = v(vs)
let iref_ua = -1e6*i(vvref)
let supply = v(vdd)
let step = (taps[207] - taps[0])/207
let step_mv = 1000*step
let deviation = abs(taps[1,207] - taps[0,206] - step)
let step_max_pct = 100*vecmax(deviation)/step
let tap_list = taps

* ------------------------------------------------------------------------------
* Staircase: RAMP against its static tap, 95 ns after each select change and
* just before the next one. A read charges the RAMP decoupling at a steady rate
* through the string, so RAMP lags its taps by that rate times the string's
* time constant, at 95 ns and at 195 ns alike.
* ------------------------------------------------------------------------------
delete all
save v(ramp)
tran 0.5n 5100n
linearize v(ramp)
let worst = 0
let worst_tap = 0
let lag = 0
let own = 0
let k = 1
while k <= 20
  let index = (1102n + (k - 1)*200n + 95n)/0.5n
  let error = abs(v(ramp)[index] - op1.tap_list[k])/op1.step
  let late = index + 100n/0.5n
  let lag = max(lag, abs(v(ramp)[late] - op1.tap_list[k])/op1.step)
  let own = max(own, abs(v(ramp)[index] - v(ramp)[late])/op1.step)
  if error > worst
    let worst = error
    let worst_tap = k
  end
  let k = k + 1
end
let settle_err_steps = worst
let lag_end_steps = lag
let settle_own_steps = own

if length(v(ramp)) > 10194
  echo "tap0_v = $&op1.tap0_v"
  echo "vth_v = $&op1.vth_v"
  echo "vs_v = $&op1.vs_v"
  echo "step_mv = $&op1.step_mv"
  echo "step_max_pct = $&op1.step_max_pct"
  echo "settle_err_steps = $&settle_err_steps"
  echo "settle_worst_tap = $&worst_tap"
  echo "lag_end_steps = $&lag_end_steps"
  echo "settle_own_steps = $&settle_own_steps"
  echo "iref_ua = $&op1.iref_ua"
else
  echo "error: the staircase transient stopped early"
end

* ------------------------------------------------------------------------------
* Coarse-fine read: schedule
* ------------------------------------------------------------------------------
* Twelve coarse phases of 16 clocks, alternately on the paths 128, 64, 96, 80
* and 128, 192, 160, 176. Each step's select changes in its first clock and
* REN is high in its third. Before each step HOLD is set 9 to 14 taps from
* the step's tap, on the side the jump came from, so every decision must read
* against RAMP's lag and the path is the one that HOLD gives. The decision on
* tap 128 is left out, as no jump precedes it.
setplot op1
let phases = 12
let walk = 16*phases + 13
let clocks = walk + 29
let tap = vector(clocks)*0
let ren = vector(clocks)*0
let hset = vector(clocks)*0
let hold_level = vector(clocks)*0
let expected = vector(clocks)*0 - 1
let largest = vector(clocks)*0
let path = vector(4)
let r = 0
while r < phases
  let offset = 9 + floor(r/2)
  let base = 16*r
  let path[0] = 128
  if r % 2 > 0
    let path[1] = 192
    let path[2] = 160
    let path[3] = 176
  else
    let path[1] = 64
    let path[2] = 96
    let path[3] = 80
  end
  let j = 0
  while j < 16
    let tap[base + j] = path[floor(j/4)]
    let j = j + 1
  end
  let i = 1
  while i < 4
    let decision = base + 4*i + 2
    if path[i] > path[i - 1]
      let near = path[i] - offset
      let expected[decision] = 0
    else
      let near = path[i] + offset
      let expected[decision] = 1
    end
    let hset[decision - 3] = 1
    let hold_level[decision - 3] = op1.tap_list[near]
    let ren[decision] = 1
    let i = i + 1
  end
  let largest[base + 6] = 1
  let r = r + 1
end

* window of the last phase (176 to 140, the largest jump into a window,
* then one tap a clock to its first counted tap 152 twelve clocks later),
* and a walk from 124 to 152 with the same REN and HOLD
let j = 16
while j < 29
  let tap[16*(phases - 1) + j] = 124 + j
  let j = j + 1
end
let j = 0
while j < 29
  let tap[walk + j] = 124 + j
  let ren[walk + j] = ren[16*(phases - 1) + j]
  let hset[walk + j] = hset[16*(phases - 1) + j]
  let hold_level[walk + j] = hold_level[16*(phases - 1) + j]
  let j = j + 1
end
let window = 16*(phases - 1) + 28

* HOLD in every clock
let k = 0
while k < clocks
  if hset[k] < 0.5
    if k > 0
      let hold_level[k] = hold_level[k - 1]
    else
      let hold_level[k] = hold_level[3]
    end
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Coarse-fine read: sources
* ------------------------------------------------------------------------------
* Each source changes 2 ns after the rising edge of a clock, as the selects.
let stop = 201n + 200n*(clocks - 1)
let line = 0
while line < 31
  if line < 13
    let level = op1.supply*(floor(tap/16) eq line)
    set source = "vc$&line"
  else
    if line < 29
      let level = op1.supply*((tap - 16*floor(tap/16)) eq (line - 13))
      let fine = line - 13
      set source = "vf$&fine"
    else
      if line < 30
        let level = op1.supply*ren
        set source = "ven"
      else
        let level = hold_level
        set source = "vhld"
      end
    end
  end
  let changes = 0
  let k = 1
  while k < clocks
    if level[k] ne level[k - 1]
      let changes = changes + 1
    end
    let k = k + 1
  end
  let wave = vector(4 + 4*changes)
  let wave[0] = 0
  let wave[1] = level[0]
  let n = 2
  let k = 1
  while k < clocks
    if level[k] ne level[k - 1]
      let wave[n] = 102n + 200n*k
      let wave[n + 1] = level[k - 1]
      let wave[n + 2] = 103n + 200n*k
      let wave[n + 3] = level[k]
      let n = n + 4
    end
    let k = k + 1
  end
  let wave[n] = stop
  let wave[n + 1] = level[clocks - 1]
  alter $source pwl = wave
  let line = line + 1
end

* HOLD switch, closed from 5 ns to 150 ns of each clock that sets HOLD
let pulses = 0
let k = 0
while k < clocks
  let pulses = pulses + hset[k]
  let k = k + 1
end
let wave = vector(4 + 8*pulses)
let wave[0] = 0
let wave[1] = 0
let n = 2
let k = 0
while k < clocks
  if hset[k] > 0.5
    let wave[n] = 105n + 200n*k
    let wave[n + 1] = 0
    let wave[n + 2] = 106n + 200n*k
    let wave[n + 3] = op1.supply
    let wave[n + 4] = 250n + 200n*k
    let wave[n + 5] = op1.supply
    let wave[n + 6] = 251n + 200n*k
    let wave[n + 7] = 0
    let n = n + 8
  end
  let k = k + 1
end
let wave[n] = stop
let wave[n + 1] = 0
alter vhset pwl = wave

* ------------------------------------------------------------------------------
* Coarse-fine read: RAMP at the decisions
* ------------------------------------------------------------------------------
* RAMP and HOLD are read as the decision's clock starts to fall, before the
* comparator kicks them, and RES 1 ns before the next rising edge. The coarse
* figure takes the 64-tap steps from tap 128. The window figure is RAMP's
* error on tap 152 after the jump less its error there on the walk, in steps.
delete all
save v(ramp) v(hold) v(res)
tran 1n $&stop 0 20n
linearize v(ramp) v(hold) v(res)
let clocks = op1.clocks
let walk = op1.walk
let window = op1.window
let tap = op1.tap
let expected = op1.expected
let largest = op1.largest
let hold_level = op1.hold_level
let complete = length(v(ramp)) > 200 + 200*(clocks - 1)
let cases = 0
let wrong = 0
let misplaced = 0
let coarse = 0
let k = 0
while k < clocks
  if expected[k] > -0.5
    let index = 200 + 200*k
    let error = (v(ramp)[index] - op1.tap_list[tap[k]])/op1.step
    if largest[k] > 0.5
      let coarse = max(coarse, abs(error))
    end
    if abs(v(hold)[index] - hold_level[k]) > 0.5*op1.step
      let misplaced = misplaced + 1
    end
    let outcome = v(res)[index + 99]/op1.supply
    if expected[k] > 0.5
      if outcome < 0.8
        let wrong = wrong + 1
      end
    else
      if outcome > 0.2
        let wrong = wrong + 1
      end
    end
    let cases = cases + 1
  end
  let k = k + 1
end
let jump_error = v(ramp)[200 + 200*window] - op1.tap_list[152]
let walk_error = v(ramp)[200 + 200*(walk + 28)] - op1.tap_list[152]
let coarse_settle_taps = coarse
let window_settle_steps = abs(jump_error - walk_error)/op1.step
let coarse_wrong = wrong

if complete < 0.5
  echo "error: the read transient stopped early"
else
  if misplaced > 0.5
    echo "error: HOLD missed its level at $&misplaced of $&cases decisions"
  else
    if cases < 36
      echo "error: $&cases coarse decisions counted, not 36"
    else
      echo "coarse_settle_taps = $&coarse_settle_taps"
      echo "window_settle_steps = $&window_settle_steps"
      echo "coarse_wrong = $&coarse_wrong"
    end
  end
end
rusage all
.endc
.end
