photocount packet bench: packet charge, back-to-back, runt, count and the stop loop
* ------------------------------------------------------------------------------
* packet.sp: packet charge and timing over a decision pattern
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and bias
* ==============================================================================

* packet supply apart, for its current
VDDB  vddb 0 {vdd}
VDDP  vddp 0 {vdd}
VREFP vrefp 0 {vref}
VREFS vrefs 0 {vref}

RREF vrefp vref 100

* bias diode, same as the front end: 5 x 1/2 at 1 uA
IBIAS vddb nbias 1u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
Cwnb nbias 0 20f $ estimated wire

* VS tap, a stand-in for the ramp string: 55 kOhm over 175 kOhm, 5.2 uA, the
* string's ratio and source resistance at VS
XRT vrefs vst 0 sky130_fd_pr__res_high_po w=0.35 l=55.6
XRB vst 0 0 sky130_fd_pr__res_high_po w=0.35 l=179.6
* VS pin current, for the reference budget
VVSM vst vs 0
Cwvs vs 0 20f $ estimated wire

* Stop divider, a stand-in for the string's: 11, 10 and 41 units of the
* 0.69/18.08 unit, each drawn as one resistor of the same resistance
XRD1 vrefs vsd  0 sky130_fd_pr__res_high_po w=0.69 l=210.23
XRD2 vsd   vmid 0 sky130_fd_pr__res_high_po w=0.69 l=191.02
XRD3 vmid  0    0 sky130_fd_pr__res_high_po w=0.69 l=786.69
Cwvsd  vsd  0 15f $ estimated wire
Cwvmid vmid 0 15f $ estimated wire

* ==============================================================================
* Clock and decisions
* ==============================================================================

* 5 MHz, rising edges at 20 ns + 200 ns n. The series source delays the last
* rising edge by 10 ns, which widens the last transfer window.
VCLK  clks clkx PULSE(0 {vdd} 19.5n 1n 1n 99n 200n)
VSTR  clkx 0 PWL(0 0 6219.5n 0 6220.5n {-vdd} 6229.5n {-vdd} 6230.5n 0)
RCLK  clks clkr 1k
XBUF1 clkr 0 0 vddb vddb clkb sky130_fd_sc_hd__inv_2
XBUF2 clkb 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2
Cwclk clk 0 10f $ estimated wire

* Decisions 5 ns after each rising edge, by clock:
* 0-4 single, 5-8 back-to-back, 11-20 alternating, 21-23 quiet,
* 24 at INT 0.25 V, 27 at INT 0.60 V, 30 with the wider window.
VDEC decs 0 PWL(0 0
+ 425n 0 426n {vdd}   625n {vdd}  626n 0
+ 1025n 0 1026n {vdd} 1825n {vdd} 1826n 0
+ 2225n 0 2226n {vdd} 2425n {vdd} 2426n 0
+ 2625n 0 2626n {vdd} 2825n {vdd} 2826n 0
+ 3025n 0 3026n {vdd} 3225n {vdd} 3226n 0
+ 3425n 0 3426n {vdd} 3625n {vdd} 3626n 0
+ 3825n 0 3826n {vdd} 4025n {vdd} 4026n 0
+ 4825n 0 4826n {vdd} 5025n {vdd} 5026n 0
+ 5425n 0 5426n {vdd} 5625n {vdd} 5626n 0
+ 6025n 0 6026n {vdd} 6235n {vdd} 6236n 0)
RDEC decs dec 1k
Cwdec dec 0 5f $ estimated wire

* ==============================================================================
* Packet, integrator and hold
* ==============================================================================

XPKT clk dec int vref vs vsd vmid nbias pkt vddp 0 packet
Cwpkt pkt 0 10f $ estimated wire
XLOAD pkt 0 0 vddb vddb pktl sky130_fd_sc_hd__inv_1

* The packet is measured as the charge into VINT. RINT and the integrator
* settle in 5 ns, so each 200 ns window holds its whole packet.
XINT int 0 integrator
XHLD int samp hold vddb 0 hold
RSAMP samp 0 1k
Cwint int 0 20f $ estimated wire
RINT int intv 1k
VINT intv 0 PWL(0 0.40 4570n 0.40 4580n 0.25 5170n 0.25 5180n 0.60 5770n 0.60 5780n 0.40)

* ==============================================================================
* Loop fixture
* ==============================================================================
* Idle through the transient. Afterwards PKT is forced high with CLK low, so the
* cell sits in its transfer, and a current into TOP sets the cascode's current.
* The pair's gates are held at their auto-zeroed levels, and an AC test on VB
* closes through the loop onto G1. With h = v(G1) / v(VB) the loop gain is
* h / (1 - h), as both gates act on the pair alike.
VPKF  pkf  0 {vdd}
RPKF  pkf  xpkt.xreg.a 1e15
ITOP  0    xpkt.top 0
VTOPF topf 0 {vref}
RTOPF topf xpkt.top 1e15
VBF   vbf  0 DC 0.9 AC 1
RVBF  vbf  xpkt.vb 1e15
VG1F  g1f  0 0.9
RG1F  g1f  xpkt.g1 1e15

* register starts cleared
.ic v(xpkt.xreg.a)=0 v(xpkt.xreg.b)=1.5

* ==============================================================================
* Run and figures
* ==============================================================================

.control
set num_threads=1
save i(vint) i(vrefp) i(vvsm) i(vddp) v(vddp) v(vs) v(pkt) v(xpkt.top) v(xpkt.vcg)
+ v(vsd) v(xpkt.g1) v(xpkt.x) v(xpkt.tail) v(vbf) i(vtopf)
tran 0.1n 6300n 0 1n

* charge per window, 50 ns after a rising edge to 50 ns after the next
meas tran q2  integ i(vint) from=470n  to=670n
meas tran q3  integ i(vint) from=670n  to=870n
meas tran q6  integ i(vint) from=1270n to=1470n
meas tran q7  integ i(vint) from=1470n to=1670n
meas tran q8  integ i(vint) from=1670n to=1870n
meas tran q9  integ i(vint) from=1870n to=2070n
meas tran q12 integ i(vint) from=2470n to=2670n
meas tran q14 integ i(vint) from=2870n to=3070n
meas tran q16 integ i(vint) from=3270n to=3470n
meas tran q18 integ i(vint) from=3670n to=3870n
meas tran q20 integ i(vint) from=4070n to=4270n
meas tran q24 integ i(vint) from=4870n to=5070n
meas tran q27 integ i(vint) from=5470n to=5670n
meas tran q30 integ i(vint) from=6070n to=6280n
meas tran qalt integ i(vint) from=2270n to=4270n

* PKT at the rising edges that close clocks 11 to 20
meas tran p12 find v(pkt) at=2420n
meas tran p13 find v(pkt) at=2620n
meas tran p14 find v(pkt) at=2820n
meas tran p15 find v(pkt) at=3020n
meas tran p16 find v(pkt) at=3220n
meas tran p17 find v(pkt) at=3420n
meas tran p18 find v(pkt) at=3620n
meas tran p19 find v(pkt) at=3820n
meas tran p20 find v(pkt) at=4020n
meas tran p21 find v(pkt) at=4220n

* levels
meas tran vcg   find v(xpkt.vcg) at=510n
meas tran top3  find v(xpkt.top) at=620n
meas tran vs3   find v(vs) at=620n
meas tran vsavg avg v(vs) from=0 to=6300n
meas tran vddv  avg v(vddp) from=0 to=6300n
meas tran iddp  avg i(vddp) from=0 to=6300n
meas tran irefp avg i(vrefp) from=0 to=6300n
meas tran ivsm  avg i(vvsm) from=0 to=6300n

* clock 2's transfer: VS, VCG and the stop amplifier's output
meas tran vsrest  find v(vs) at=510n
meas tran vslow   min v(vs) from=520n to=720n
meas tran vshigh  max v(vs) from=520n to=720n
meas tran vcgrest find v(xpkt.vcg) at=510n
meas tran vcglow  min v(xpkt.vcg) from=520n to=619n
meas tran tlow    min_at v(xpkt.vcg) from=520n to=619n
* Both are maxima over simulated points, so that a VCG still rising at the
* transfer's end gives an overshoot of exactly 0. Precharge lifts VCG after
* 620 ns through the cascode's gate, which is not the loop's.
meas tran vcgend  max v(xpkt.vcg) from=617n to=619n
meas tran vcghigh max v(xpkt.vcg) from=tlow to=619n
let nspan = v(xpkt.x)-v(xpkt.tail)
let pspan = v(vddp)-v(xpkt.x)
meas tran nroom   min nspan from=520n to=619n
meas tran proom   min pspan from=520n to=619n
meas tran nstop   find nspan at=618n
meas tran vsdrest find v(vsd) at=510n
meas tran g1rest  find v(xpkt.g1) at=510n

* figures
let q_single_fc = q2*1e15
let q_b2b_pct = 100*(q6-q2)/q2
if abs(q7-q2) > abs(q6-q2)
  let q_b2b_pct = 100*(q7-q2)/q2
end
if abs(q8-q2) > abs(q_b2b_pct*q2/100)
  let q_b2b_pct = 100*(q8-q2)/q2
end
let vcg_v = vcg
let plate_end_mv = 1000*(top3-vs3)
let q_int_pct = 100*(q27-q24)/q24
let q_per_ns_pct = 100*(q30-q2)/q2/10
let runt = vector(7)
let runt[0] = abs(q3)
let runt[1] = abs(q9)
let runt[2] = abs(q12)
let runt[3] = abs(q14)
let runt[4] = abs(q16)
let runt[5] = abs(q18)
let runt[6] = abs(q20)
let runt_fc = 1e15*vecmax(runt)
let counted = 0
foreach sample $&p12 $&p13 $&p14 $&p15 $&p16 $&p17 $&p18 $&p19 $&p20 $&p21
  if $sample > vddv/2
    let counted = counted + 1
  end
end
let count_error = qalt/q2 - counted
let vs_v = vsavg
let idd_ua = -1e6*iddp
let iref_ua = 1e6*(ivsm-irefp)
let vs_stop_mv = 1000*(vs3-vsrest)
let vs_kick_mv = 1000*(vshigh-vsrest)
if vsrest-vslow > vshigh-vsrest
  let vs_kick_mv = 1000*(vslow-vsrest)
end
let vcg_dip_mv = 1000*(vcglow-vcgrest)
let vcg_over_mv = 1000*(vcghigh-vcgend)
let gm_nroom_mv = 1000*nroom
let gm_proom_mv = 1000*proom
let gm_nstop_mv = 1000*nstop

print q_single_fc
print q_b2b_pct
print vcg_v
print plate_end_mv
print q_int_pct
print q_per_ns_pct
print runt_fc
print count_error
print vs_v
print idd_ua
print iref_ua
print vs_stop_mv
print vs_kick_mv
print vcg_dip_mv
print vcg_over_mv
print gm_nroom_mv
print gm_proom_mv
print gm_nstop_mv

* loop at the transfer's start (TOP at VREF), at the stop (TOP at VS) and at
* a tenth of the stop current
set vsrest = "$&vsrest"
set g1rest = "$&g1rest"
set vsdrest = "$&vsdrest"
alter rpkf = 100
alter vbf dc = $vsdrest
alter rvbf = 1
alter vg1f dc = $g1rest
alter rg1f = 1e10
alter rtopf = 1
op
let istart = -i(vtopf)
set istart = "$&istart"
alter vtopf dc = $vsrest
op
let istop = -i(vtopf)
set istop = "$&istop"
let itenth = istop/10
set itenth = "$&itenth"
alter rtopf = 1e15
alter itop dc = $istart
ac dec 20 1k 1g
let ratio = v(xpkt.g1)/v(vbf)
let gain = abs(ratio/(1-ratio))
let phase = 180/pi*cph(ratio/(1-ratio))
meas ac lowgain find gain at=10k
meas ac crossover when gain=1 fall=1
meas ac crossphase find phase at=crossover
set start_gain = "$&lowgain"
set start_hz = "$&crossover"
set start_deg = "$&crossphase"

alter itop dc = $istop
ac dec 20 1k 1g
let ratio = v(xpkt.g1)/v(vbf)
let gain = abs(ratio/(1-ratio))
let phase = 180/pi*cph(ratio/(1-ratio))
meas ac lowgain find gain at=10k
meas ac crossover when gain=1 fall=1
meas ac crossphase find phase at=crossover
set stop_gain = "$&lowgain"
set stop_hz = "$&crossover"
set stop_deg = "$&crossphase"

alter itop dc = $itenth
ac dec 20 1k 1g
let ratio = v(xpkt.g1)/v(vbf)
let gain = abs(ratio/(1-ratio))
let phase = 180/pi*cph(ratio/(1-ratio))
meas ac lowgain find gain at=10k
meas ac crossover when gain=1 fall=1
meas ac crossphase find phase at=crossover
set tenth_gain = "$&lowgain"
set tenth_hz = "$&crossover"
set tenth_deg = "$&crossphase"

let loop_start_gain = $start_gain
let loop_start_mhz = 1e-6*$start_hz
let loop_start_pm_deg = 180+$start_deg
let loop_stop_gain = $stop_gain
let loop_stop_mhz = 1e-6*$stop_hz
let loop_stop_pm_deg = 180+$stop_deg
let loop_tenth_gain = $tenth_gain
let loop_tenth_mhz = 1e-6*$tenth_hz
let loop_tenth_pm_deg = 180+$tenth_deg
let i_start_ua = 1e6*$istart
let i_stop_ua = 1e6*$istop
print i_start_ua
print i_stop_ua
print loop_start_gain
print loop_start_mhz
print loop_start_pm_deg
print loop_stop_gain
print loop_stop_mhz
print loop_stop_pm_deg
print loop_tenth_gain
print loop_tenth_mhz
print loop_tenth_pm_deg
.endc

.end
