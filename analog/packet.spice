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

.subckt packet CLK DEC INT VREF VS VSD VMID NBIAS PKT VDD VSS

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

* cascode
* 12 x 0.5/1, separate instances so that each finger draws its own mismatch.
* L = 1 keeps the gate charge small, so VCG recovers from each transfer.
XCAS1  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS2  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS3  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS4  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS5  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS6  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS7  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS8  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS9  MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS10 MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS11 MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAS12 MID  VCG   TOP  TOP  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stacked cascode
* 12 x 0.5/1 like the cascode. It holds the cascode's drain near VMID, so
* that INT hardly moves the stop. MID near 0.7 V leaves the cascode 0.2 V
* and the stacked one 0.1 V at INT 0.60 V.
XSTK1  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK2  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK3  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK4  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK5  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK6  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK7  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK8  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK9  DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK10 DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK11 DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTK12 DRN  VCG2  MID  MID  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* series switch
* 2/0.15: passes the packet at INT 0.60 V and ss_cold
XSER INT  SER   DRN  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Cascode gate
* ==============================================================================
* The diode sets VCG where the cascode would stop the plate at VSD. The stop
* amplifier compares the plate with VS and moves VSD by its output current,
* so the stop error shrinks by the loop gain. VSD and VMID come from the
* string's own divider of its long unit (the ramp block), about 82 kOhm at
* VSD, which is the stop amplifier's load and sets the loop gain.

* diode
* 16 x 0.5/1 at 0.6 uA: the cascode's finger and density at 0.45 uA, the stop
* current that ends the plate near VS with the loop's gain. 16 fingers keep
* its mismatch against the cascode near 6 mV.
XDIO1  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO2  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO3  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO4  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO5  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO6  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO7  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO8  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO9  VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO10 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO11 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO12 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO13 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO14 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO15 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIO16 VCG  VCG   VSD  VSD  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3 x 1/2: 3 x 0.2 uA from the 1 uA bias diode
XSNK1  VCG  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK2  VCG  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK3  VCG  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stacked cascode's gate
* 12 x 0.5/1 at 0.4 uA from VMID: near the stacked cascode's density at the
* stop, so that MID ends near VMID
XDIG1  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG2  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG3  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG4  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG5  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG6  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG7  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG8  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG9  VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG10 VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG11 VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIG12 VCG2 VCG2  VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 x 1/2: 2 x 0.2 uA
XSNK4  VCG2 NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK5  VCG2 NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 x 12 um MIM, about 300 fF: holds VCG2 against the stacked cascode's
* channel charge at each transfer's start
XCG2 VCG2  VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Stop amplifier
* ------------------------------------------------------------------------------

* tail
* 18 x 1/2 from the bias diode, 3.6 uA: loop gain 2.2 to 3 into 82 kOhm. It
* sets only the gain, so the fingers share one mismatch draw.
XTAIL TAIL NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18

* pair
* 4/0.5, 2 um2: little load on its gates, offset removed by the auto-zero
XGA    X    G1    TAIL VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB    PM   VB    TAIL VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror into the output
* 4/1: the output sits near VSD, 0.65 V or more below VDD at every corner
XPMD   PM   PM    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMO   X    PM    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* auto-zero
* While the plate precharges, the input capacitor holds VS on its left plate
* and the pair's null on its right, and VB holds VSD. During the transfer the
* left plate follows TOP, so the pair compares TOP with VS with no DC path to
* either net.
* 7 x 7 um MIM, about 100 fF each: 0.2 mV of kT/C on each
XCAZ G1    L     sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCVB VB    VSS   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 0.42/0.35 lvt, wells on VREF: settle 100 fF in a few ns. XSAZ and XSVB
* match, so that their charge injection cancels across the pair.
XSL1 L     PREN    VS   VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2 L     SERREQN TOP  VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSAZ G1    PREN    X    VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVB VB    PREN    VSD  VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOUT X    SERREQN VSD  VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends packet
