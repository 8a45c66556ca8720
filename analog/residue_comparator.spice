* ------------------------------------------------------------------------------
* residue_comparator.spice: low-noise HOLD against RAMP comparator
* ------------------------------------------------------------------------------
.subckt residue_comparator CLK EN INP INN OUT VDD VSS

* ------------------------------------------------------------------------------
* Clock gating
* ------------------------------------------------------------------------------
* EVAL = EN and not CLK. With EN low the core stays in reset with its tail
* off, so only the NOR input toggles.
* 0.42/0.15 and 0.84/0.15: logic minimum
XENP  ENB   EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENN  ENB   EN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR of CLK and ENB
* 1.68/0.15: stacked pull-ups at twice the minimum
XNP1  NM    CLK   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNP2  EVAL  ENB   NM  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNN1  EVAL  CLK   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNN2  EVAL  ENB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
XLVP  LIVE  EVAL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLVN  LIVE  DONE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAILB = not (EVAL and LIVE), drives the tail and the resets
* 1.68/0.15 and 1.68/0.15: four reset gates and the tail
XTP1  TAILB EVAL  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTP2  TAILB LIVE  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTN1  TAILB EVAL  TM  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTN2  TM    LIVE  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* tail switch
* 2/1: limits the pair current, so the pair stays near weak inversion
XTAIL TAIL  TAILB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 8/0.5 lvt: gm/I and flicker area for the noise
XINP  XN    INP   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINN  XP    INN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integration capacitors
* 12 x 12 um, about 300 fF: integration time for the noise target
XLOADN XN   VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XLOADP XP   VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* latch
* 1/0.15: minimum regeneration time constant at small size
XLPN  ON    OP    XN  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP  OP    ON    XP  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN  ON    OP    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP  OP    ON    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS outside evaluation and after a decision
* 1/0.15: clears 300 fF well inside the reset phase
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
.ends residue_comparator
