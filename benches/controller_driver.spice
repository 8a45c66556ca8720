* ------------------------------------------------------------------------------
* controller_driver.spice: output inverter of a controller line
* ------------------------------------------------------------------------------
.subckt controller_driver A Y VDD VSS
* 1.0/0.15 and 0.5/0.15: a 1x logic drive into about 20 fF of select line
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends controller_driver
