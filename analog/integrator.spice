* ------------------------------------------------------------------------------
* integrator.spice: integration capacitor on INT
* ------------------------------------------------------------------------------
.subckt integrator INT VSS
* 6 x 21 um x 21 um, about 5.4 pF. The unit is the packet capacitor's, so
* C_INT + C_HOLD tracks C_P over MIM density and the residue scale the packet.
XC1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC2 INT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC3 INT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC4 INT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC5 INT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC6 INT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends integrator
