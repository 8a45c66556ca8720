photocount packet cell bench: single packet charge
* ------------------------------------------------------------------------------
* cell_packet.sp: charge of a single packet into INT
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and bias
* ==============================================================================

VDDB  vddb 0 {vdd}
VDDP  vddp 0 {vdd}
VREFP vrefp 0 {vref}

RREF vrefp vref 100

* bias diode, same as the front end: 5 x 1/2 at 1 uA
IBIAS vddb nbias 1u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
Cwnb nbias 0 20f $ estimated wire

* VS as the ramp string's tap: 3/4 of VREF behind the string's 45 kOhm
VVS  vss 0 {0.75*vref}
RVS  vss vs 45k
Cwvs vs 0 20f $ estimated wire

* Stop divider, a stand-in for the string's: 11, 11 and 40 units of the
* 0.69/18.08 unit, each drawn as one resistor of the same resistance
XRD1 vrefp vsd  0 sky130_fd_pr__res_high_po w=0.69 l=210.23
XRD2 vsd   vmid 0 sky130_fd_pr__res_high_po w=0.69 l=210.23
XRD3 vmid  0    0 sky130_fd_pr__res_high_po w=0.69 l=767.47
Cwvsd  vsd  0 15f $ estimated wire
Cwvmid vmid 0 15f $ estimated wire

* ==============================================================================
* Clock and decision
* ==============================================================================

* 5 MHz, rising edges at 20 ns + 200 ns n
VCLK  clks 0 PULSE(0 {vdd} 19.5n 1n 1n 99n 200n)
RCLK  clks clkr 1k
XBUF1 clkr 0 0 vddb vddb clkb sky130_fd_sc_hd__inv_2
XBUF2 clkb 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2
Cwclk clk 0 10f $ estimated wire

* one decision, 5 ns after the rising edge of clock 2
VDEC decs 0 PWL(0 0 425n 0 426n {vdd} 625n {vdd} 626n 0)
RDEC decs dec 1k
Cwdec dec 0 5f $ estimated wire

* ==============================================================================
* Packet and INT
* ==============================================================================

XPKT clk dec int vref vs vsd vmid nbias pkt vddp 0 packet
Cwpkt pkt 0 10f $ estimated wire
XLOAD pkt 0 0 vddb vddb pktl sky130_fd_sc_hd__inv_1

* The integrator is six kit MIM units on INT. The hold switch stays open in
* this bench, so the hold adds no capacitance to INT and is left out.
XCI  int 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21 m=6
Cwint int 0 20f $ estimated wire
RINT int intv 1k
VINT intv 0 0.40

* register starts cleared
.ic v(xpkt.xreg.a)=0 v(xpkt.xreg.b)=1.5

* ==============================================================================
* Run and figures
* ==============================================================================

.control
set num_threads=1
save i(vint) v(vs) v(xpkt.top) v(xpkt.vcg)
tran 0.1n 900n 0 1n

* charge of the window 50 ns after a rising edge to 50 ns after the next
let q2 = 1e30
let vcg = 1e30
let top3 = 1e30
let vs3 = 1e30
meas tran q2   integ i(vint) from=470n to=670n
meas tran vcg  find v(xpkt.vcg) at=510n
meas tran top3 find v(xpkt.top) at=620n
meas tran vs3  find v(vs) at=620n
if abs(q2) gt 1e29 or abs(vcg) gt 1e29 or abs(top3) gt 1e29 or abs(vs3) gt 1e29
  echo "error: packet window not measured"
else
  let q_single_fc = q2*1e15
  let vcg_v = vcg
  let plate_end_mv = 1000*(top3-vs3)
  echo "q_single_fc = $&q_single_fc"
  echo "vcg_v = $&vcg_v"
  echo "plate_end_mv = $&plate_end_mv"
end
.endc

.end
