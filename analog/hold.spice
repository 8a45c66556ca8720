* ------------------------------------------------------------------------------
* hold.spice: hold capacitor and its sampling switch
* ------------------------------------------------------------------------------

* ==============================================================================
* Logic cells
* ==============================================================================

.subckt hold_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends hold_inv

* 0.42/2: about 1.5 ns a stage at tt
.subckt hold_inv_slow A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hold_inv_slow

* ==============================================================================
* Hold
* ==============================================================================

.subckt hold INT SAMPLE HOLD VDD VSS

* Switch drive delay. The switch must open after the packet series switch,
* which turns off about five gate delays after the same rising edge.
XID1 SAMPLE SD1   VDD VSS hold_inv_slow
XID2 SD1    SD2   VDD VSS hold_inv_slow
XID3 SD2    SD3   VDD VSS hold_inv_slow
XIG  SD3    GATE  VDD VSS hold_inv
XIGN GATE   GATEN VDD VSS hold_inv

* hold capacitor, 2 x 21 um x 21 um, about 1.8 pF, the packet's MIM unit
XCH1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCH2 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* switch and half-size dummy on the HOLD side
* 0.84/0.15: HOLD settles well within a clock at ss_cold and INT 0.60 V
XSW  INT  GATE  HOLD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUM HOLD GATEN HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hold
