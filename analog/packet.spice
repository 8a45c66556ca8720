* ------------------------------------------------------------------------------
* packet.spice: charge packet, PKT register and phase drivers
* ------------------------------------------------------------------------------

* ==============================================================================
* Logic cells
* ==============================================================================

.subckt packet_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends packet_inv

* 0.42/2: about 1 ns a stage at tt
.subckt packet_inv_slow A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends packet_inv_slow

.subckt packet_nand3 A B C Y VDD VSS
* three-high stack
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends packet_nand3

.subckt packet_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two-high stack
XP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 Y B N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends packet_nor2

* static master-slave register, loads on the rising edge of CKN
.subckt packet_dff D CKP CKN Q VDD VSS
* master, open while CKP is high
XNMI A CKP D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPMI A CKN D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIM1 A AB VDD VSS packet_inv
XIM2 AB AF VDD VSS packet_inv
XNMF A CKN AF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPMF A CKP AF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CKP is low
XNSI B CKN AB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSI B CKP AB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS1 B BB VDD VSS packet_inv
XIS2 BB BF VDD VSS packet_inv
XNSF B CKP BF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSF B CKN BF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XIQ B Q VDD VSS packet_inv
.ends packet_dff

* ==============================================================================
* Packet
* ==============================================================================

.subckt packet CLK DEC INT VREF VS NBIAS PKT VDD VSS

* clock
XICK1 CLK     CKN             VDD VSS packet_inv
XICK2 CKN     CKP             VDD VSS packet_inv

* register, PKT valid from the falling edge
XREG  DEC     CKP     CKN  PKT VDD VSS packet_dff

* Enable delay on the falling edge only. CKNS must rise well after PKT has
* settled at every corner, else an old PKT opens a runt transfer.
XID1  CKN     CKD1            VDD VSS packet_inv_slow
XID2  CKD1    CKNS            VDD VSS packet_inv_slow

* transfer enable
XEN   PKT     CKN     CKNS ENN VDD VSS packet_nand3
XIEN  ENN     EN              VDD VSS packet_inv

* Non-overlapping phases. Each NOR senses the other switch's driven gate through
* four extra inverters, so a switch closes only after the other has opened.
XNPR  EN      SERF    PRE     VDD VSS packet_nor2
XIPR  PRE     PREN            VDD VSS packet_inv
XIPF1 PREN    PREF1           VDD VSS packet_inv
XIPF2 PREF1   PREF2           VDD VSS packet_inv
XIPF3 PREF2   PREF3           VDD VSS packet_inv
XIPF4 PREF3   PREF4           VDD VSS packet_inv
XIPF5 PREF4   PREF            VDD VSS packet_inv
XNSE  ENN     PREF    SERREQ  VDD VSS packet_nor2
XISE1 SERREQ  SERREQN         VDD VSS packet_inv
XISE2 SERREQN SER             VDD VSS packet_inv
XISF1 SER     SERF1           VDD VSS packet_inv
XISF2 SERF1   SERF2           VDD VSS packet_inv
XISF3 SERF2   SERF3           VDD VSS packet_inv
XISF4 SERF3   SERF            VDD VSS packet_inv

* packet capacitor, 2 x 21 um x 21 um, about 1.8 pF
XCP1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCP2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* precharge switch
* 2/0.35 lvt: settles 1.8 pF from VREF in a few ns, well on VREF
XPRE TOP  PREN  VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate replica
* 2 x 0.5/1: 0.2 uA near threshold at VS, gate 0.27 V or more. Separate
* instances, so that each finger draws its own mismatch.
XREP1 VCG  VCG   VS   VS   sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XREP2 VCG  VCG   VS   VS   sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/2: 1:5 of the 1 uA bias diode
XMIR VCG  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode and series switch
* 12 x 0.5/1: 6 x the replica, plate ends near VS after the transfer.
* The ratio is 6, not 3.4, because the tail runs in moderate inversion. L = 1
* keeps the gate charge small, so VCG recovers from each transfer within a clock.
XCAS1  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS2  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS3  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS4  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS5  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS6  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS7  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS8  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS9  DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS10 DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS11 DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS12 DRN  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/0.15: passes the packet at INT 0.60 V and ss_cold
XSER INT  SER   DRN  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends packet
