* ------------------------------------------------------------------------------
* noise_frontend.cir: front-end noise current into INT
* ------------------------------------------------------------------------------

* supply and bias
vdd     VDD     0       {vdd}
ibias   VDD     IBIAS   1u

* photodiode, anode on VSS
iph     IN      PDCOM   dc {photocurrent} ac 1
rpd     IN      PDCOM   350meg
cpd     IN      PDCOM   20p
vpdcom  PDCOM   0       0

* INT held at mid-window, its current read as a voltage
vint    INT     0       0.40
hsense  SENSE   0       vint    1

xfe     IN PDCOM INT IBIAS NBIAS VDD 0 frontend
CwIN    IN      0       50f     $ estimated wire

.noise v(SENSE) iph dec 50 1 100meg

.control
set num_threads=1
run
setplot noise1
wrdata frontend_noise.txt onoise_spectrum
.endc
