* ------------------------------------------------------------------------------
* noise_comparator.cir: residue comparator input noise, estimate
* ------------------------------------------------------------------------------
* The pair's drains are held at a quarter of VDD, so it carries its integration current, and .noise refers its
* current noise to INP. The integration over T, from CLK falling to the latch taking over, weighs it by sinc^2.

VDD   VDD   0 {vdd}
VEN   EN    0 {vdd}
VINP  INP   0 DC 0.45 AC 1
VINN  INN   0 0.45

* ------------------------------------------------------------------------------
* Noise: evaluation held, drains on sources
* ------------------------------------------------------------------------------
VCKN  CKN   0 0
XNSE  CKN EN INP INN OUTN VDD 0 residue_comparator
VXN   xnse.xn 0 {vdd/4}
VXP   xnse.xp 0 {vdd/4}
* noiseless current sense
HXN   SN    0 VXN 1
HXP   SP    0 VXP 1

* ------------------------------------------------------------------------------
* Integration time: one decision
* ------------------------------------------------------------------------------
VCLK  CKS   0 PULSE({vdd} 0 20n 1n 1n 150n 300n)
RCLK  CKS   CKT 1k
* estimated wire
CwCLK CKT   0 20f
VHLD  HOLD  0 0.451
XTIM  CKT EN HOLD INN OUTT VDD 0 residue_comparator
* estimated wire
CwOUT OUTT  0 10f

.control
set num_threads=1

* integration time
tran 0.1n 160n
let vstart = v(vdd)[0]/2
let vlatch = v(vdd)[0]/10
meas tran t_fall WHEN v(ckt)=$&vstart FALL=1
* either side may win under mismatch
let either = v(xtim.on)+v(xtim.op)
meas tran t_latch WHEN either=$&vlatch RISE=1
let t_int = t_latch - t_fall

* input-referred density, weighted and integrated from 1 kHz
noise v(sn,sp) vinp dec 20 1k 100G
setplot noise1
let x = pi*frequency*tran1.t_int
let weight = (sin(x)/x)^2
let power = integ(inoise_spectrum^2*weight)
let comparator_noise_uv = 1e6*sqrt(power[length(power)-1])
let t_int_ns = 1e9*tran1.t_int
echo "comparator_t_int_ns = $&t_int_ns"
echo "comparator_noise_uv = $&comparator_noise_uv"
.endc
