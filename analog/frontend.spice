* ------------------------------------------------------------------------------
* frontend.spice: buffered direct-injection front end
* ------------------------------------------------------------------------------
.subckt frontend IN PDCOM INT IBIAS NBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 5 x 1/2 at 1 uA, so a single 1/2 mirrors 0.2 uA into each sink of the
* packet's stop
XMBIAS1 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS2 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS3 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS4 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS5 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ties the diode's drain to its gate, because two ports cannot share one
* net. It carries no DC current, so its few kOhm cost nothing.
XRBIAS IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=2

* 5 x 1/2: 1 uA into the PMOS diode
XMSINK1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK2 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK3 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK4 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK5 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 4/2 at 1 uA, the tail unit
XMPBIAS PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* 4 x 4/2: 4 uA tail, separate units so that their mismatch averages
XMTAIL1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL4 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, well on the tail
* 30/0.25: 11 mV offset at 3 sigma, short for a gain near 16
XMINP MIRROR PDCOM TAIL TAIL sky130_fd_pr__pfet_01v8 w=30 l=0.25
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
XMINN GATE IN TAIL TAIL sky130_fd_pr__pfet_01v8 w=30 l=0.25
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror load
* 14/1 at 2 uA: balanced output at the injection gate near 60 nA
XMLOADD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XMLOADO GATE MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* 1/1: 28 uS or less at 2 uA, gate near 0.65 V at ss_cold
XMINJ INT GATE IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends frontend
