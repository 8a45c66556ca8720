bias: photodiode bias and injection efficiency, 2 nA to 2 uA
* ------------------------------------------------------------------------------
* bias.sp: photodiode bias and injection efficiency
* ------------------------------------------------------------------------------

* supply and bias
vdd     VDD     0       {vdd}
ibias   VDD     IBIAS   1u

* photodiode, anode on VSS
iph     IN      PDCOM   2n
rpd     IN      PDCOM   350meg
cpd     IN      PDCOM   20p
vpdcom  PDCOM   0       0

* integration node held at a window edge
vint    WINDOW  0       0.25
rint    WINDOW  INT     10k

xfe     IN PDCOM INT IBIAS NBIAS VDD 0 frontend
xint    INT 0 integrator
CwIN    IN      0       50f     $ estimated wire
CwINT   INT     0       100f    $ estimated wire

.control
set num_threads=1

* ------------------------------------------------------------------------------
* INT at 0.25 V
* ------------------------------------------------------------------------------
alter vint dc = 0.25
dc iph 2n 2u 3n
let bias = 1000*(v(in) - v(pdcom))
let efficiency = -100*i(vint)/"i-sweep"
meas dc efficiency_low_edge find efficiency at=5n
let high_low_edge = vecmax(bias)
let low_low_edge = vecmin(bias)

* gate, gain and supply
let last = length(bias) - 1
let gate_2n_v = v(xfe.gate)[0]
let gate_2u_v = v(xfe.gate)[last]
let gain = 1000*(gate_2u_v - gate_2n_v)/(bias[0] - bias[last])
let supply_ua = -1e6*i(vdd)[last]
print gate_2n_v gate_2u_v gain supply_ua

* ------------------------------------------------------------------------------
* INT at 0.60 V
* ------------------------------------------------------------------------------
alter vint dc = 0.60
dc iph 2n 2u 3n
let bias = 1000*(v(in) - v(pdcom))
let efficiency = -100*i(vint)/"i-sweep"
meas dc efficiency_high_edge find efficiency at=5n

* ------------------------------------------------------------------------------
* Worst of both edges
* ------------------------------------------------------------------------------
let high_mv = vecmax(bias)
let low_mv = vecmin(bias)
let efficiency_pct = efficiency_high_edge
if dc1.high_low_edge > high_mv
  let high_mv = dc1.high_low_edge
end
if dc1.low_low_edge < low_mv
  let low_mv = dc1.low_low_edge
end
if dc1.efficiency_low_edge < efficiency_pct
  let efficiency_pct = dc1.efficiency_low_edge
end
print high_mv low_mv efficiency_pct
.endc

.end
