* ------------------------------------------------------------------------------
* photocount_core.spice: analog top level of the converter
* ------------------------------------------------------------------------------
.subckt photocount_core IN PDCOM IBIAS VREF CLK SAMPLE REN
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ PKT RES VDD VSS

* Signal path
xfrontend   IN PDCOM INT IBIAS NBIAS VDD VSS frontend
xintegrator INT VSS integrator
xpacket     CLK DEC INT VREF VS VSD VMID NBIAS PKT VDD VSS packet
xhold       INT SAMPLE HOLD VDD VSS hold

* Comparators
xdecision   CLK VTH INT DEC VDD VSS decision_comparator
xresidue    CLK REN HOLD RAMP RES VDD VSS residue_comparator

* Reference string and multiplexer
xramp       VREF VS VSD VMID VTH RAMP
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ VDD VSS ramp

* Estimated wire loads between blocks
* INT and the clock run across the whole core; the selects are short stubs
* from the logic edge to the multiplexer.
CwINT    INT    VSS 40f
CwIN     IN     VSS 20f
CwCLK    CLK    VSS 40f
CwDEC    DEC    VSS 5f
CwPKT    PKT    VSS 10f
CwVS     VS     VSS 15f
CwVSD    VSD    VSS 15f
CwVMID   VMID   VSS 15f
CwVTH    VTH    VSS 15f
CwNBIAS  NBIAS  VSS 15f
CwHOLD   HOLD   VSS 10f
CwRAMP   RAMP   VSS 15f
CwRES    RES    VSS 5f
CwSAMPLE SAMPLE VSS 10f
CwREN    REN    VSS 5f
CwC0      C0     VSS 5f
CwC1      C1     VSS 5f
CwC2      C2     VSS 5f
CwC3      C3     VSS 5f
CwC4      C4     VSS 5f
CwC5      C5     VSS 5f
CwC6      C6     VSS 5f
CwC7      C7     VSS 5f
CwC8      C8     VSS 5f
CwC9      C9     VSS 5f
CwC10     C10    VSS 5f
CwC11     C11    VSS 5f
CwC12     C12    VSS 5f
CwF0      F0     VSS 5f
CwF1      F1     VSS 5f
CwF2      F2     VSS 5f
CwF3      F3     VSS 5f
CwF4      F4     VSS 5f
CwF5      F5     VSS 5f
CwF6      F6     VSS 5f
CwF7      F7     VSS 5f
CwF8      F8     VSS 5f
CwF9      F9     VSS 5f
CwF10     F10    VSS 5f
CwF11     F11    VSS 5f
CwF12     F12    VSS 5f
CwF13     F13    VSS 5f
CwF14     F14    VSS 5f
CwF15     F15    VSS 5f
.ends photocount_core
