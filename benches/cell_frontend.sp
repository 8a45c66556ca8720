cell_frontend: loop phase margin of the drawn front end at iph
* ------------------------------------------------------------------------------
* cell_frontend.sp: front end loop phase margin on a MIM load
* ------------------------------------------------------------------------------
.param iph=50n

* supply and bias
vdd     VDD     0       {vdd}
ibias   VDD     IBIAS   1u

* photodiode, anode on VSS
iph     IN      0       {iph}
rpd     IN      0       350meg
cpd     IN      0       20p

* The loop closes on IN inside the cell, so the cell is run as a follower.
* PDCOM carries the AC test at 0 V DC and the return ratio is
* v(IN) / (v(PDCOM) - v(IN)), which holds while the common-mode gain is small.
vtest   PDCOM   0       dc 0 ac 1

* integration node at mid-window, loaded by six 21 um MIM units
vint    WINDOW  0       0.40
rint    WINDOW  INT     10k
XC1     INT     0       sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC2     INT     0       sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC3     INT     0       sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC4     INT     0       sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC5     INT     0       sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC6     INT     0       sky130_fd_pr__cap_mim_m3_1 w=21 l=21

xfe     IN PDCOM INT IBIAS NBIAS VDD 0 frontend

.control
set num_threads=1
save in pdcom
op
ac dec 50 1 1g

* return ratio
let ratio = v(in)/(v(pdcom) - v(in))
let magnitude = mag(ratio)
let phase = 180/pi*cph(ratio)

* margin at unity gain
meas ac crossover_hz when magnitude=1 fall=1
meas ac crossing_deg find phase at=crossover_hz
let pm_deg = 180 + crossing_deg
echo "pm_deg = $&pm_deg"
.endc

.end
