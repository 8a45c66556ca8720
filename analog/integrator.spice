* ------------------------------------------------------------------------------
* integrator.spice: integration capacitor on INT
* ------------------------------------------------------------------------------
.subckt integrator INT VSS
* 4 x 24 um x 23.6 um at 2 fF/um2, about 4.5 pF; four units keep each plate square
XC1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
XC2 INT VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
XC3 INT VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
XC4 INT VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
.ends integrator
