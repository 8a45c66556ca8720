loop: direct-injection loop gain and phase margin at iph
* ------------------------------------------------------------------------------
* loop.sp: direct-injection loop phase margin
* ------------------------------------------------------------------------------
.param iph=50n

* supply and bias
vdd     VDD     0       {vdd}
ibias   VDD     IBIAS   1u

* photodiode, anode on VSS
iph     IN      0       {iph}
rpd     IN      0       350meg
cpd     IN      0       20p

* The loop closes on the IN net inside the cell, so it cannot be cut from
* here. The cell is run as the follower it is instead: PDCOM carries the
* AC test at 0 V DC and the return ratio is v(IN) / (v(PDCOM) - v(IN)). This
* holds while the amplifier's common-mode gain is small against its
* differential gain, and leaves the operating point untouched.
vtest   PDCOM   0       dc 0 ac 1

* integration node at mid-window
vint    WINDOW  0       0.40
rint    WINDOW  INT     10k

xfe     IN PDCOM INT IBIAS NBIAS VDD 0 frontend
xint    INT 0 integrator
CwIN    IN      0       50f     $ estimated wire
CwINT   INT     0       100f    $ estimated wire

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
print pm_deg
.endc

.end
