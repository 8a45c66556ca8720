* ------------------------------------------------------------------------------
* decision_comparator.spice: clocked INT against VTH comparator
* ------------------------------------------------------------------------------
.subckt decision_comparator CLK INP INN OUT VDD VSS

* ------------------------------------------------------------------------------
* Tail and reset control
* ------------------------------------------------------------------------------
* early reset
* Once the output latch holds the new decision, DONE rises and LIVE falls for
* the rest of the phase, so the tail opens and the core resets at once. The
* pair's gate charge then returns to the inputs within nanoseconds. DONE waits
* for the latch itself, because a set or reset pulse cut short could leave it
* in its old state.
* 0.42/0.15 and 0.84/0.15: logic minimum, stacks doubled
XDP1  DA    SB    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP2  DONE  OUTB  DA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP3  DB    RB    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP4  DONE  OUT   DB  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN1  DONE  SB    DM  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN2  DONE  OUTB  DM  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN3  DM    RB    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN4  DM    OUT   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLVP  LIVE  CLK   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLVN  LIVE  DONE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAILB = not (CLK and LIVE), drives the tail and the resets
* 1.68/0.15 and 1.68/0.15: four reset gates and the tail
XTP1  TAILB CLK   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTP2  TAILB LIVE  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTN1  TAILB CLK   TM  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTN2  TM    LIVE  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* tail switch
* 0.42/0.5: a few nanoseconds of integration before the latch fires
XTAIL TAIL  TAILB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* 4/1 lvt: 0.6 V inputs still in inversion at 1.62 V, 8 mV sigma offset
XINP  XN    INP   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN  XP    INN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integration capacitors
* 5 x 5 um, about 60 fF: integration gain before the latch fires
XLOADN XN   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XLOADP XP   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch
* 1/0.15: minimum regeneration time constant at small size
XLPN  ON    OP    XN  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP  OP    ON    XP  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN  ON    OP    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP  OP    ON    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS outside evaluation and after a decision
* 1/0.15: clears the drains well inside the reset phase
XRXN  XN    TAILB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRXP  XP    TAILB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.15: minimum, output nodes are small
XRON  ON    TAILB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XROP  OP    TAILB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
* OP rises when INP > INN. The inverters also keep the core's loads equal.
* 0.42/0.15 and 0.84/0.15: logic minimum
XISP  SB    OP    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XISN  SB    OP    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP  RB    ON    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRN  RB    ON    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND pair
* 0.84/0.15: stacked pull-downs at twice the minimum
XQP1  OUT   SB    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQP2  OUT   OUTB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQN1  OUT   SB    QM  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQN2  QM    OUTB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBP1  OUTB  RB    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBP2  OUTB  OUT   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN1  OUTB  RB    BM  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN2  BM    OUT   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends decision_comparator
