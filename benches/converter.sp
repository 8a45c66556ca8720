photocount converter, 500 nA from reset to the first valid code

* ------------------------------------------------------------------------------
* converter.sp: whole converter with the controller in d_cosim
* ------------------------------------------------------------------------------
.param iph=500n
.param mode=0
.param powerup=0

* Run length
* A judged run starts with INT and HOLD at 0.40 V, near VTH, and a reset of
* 1 us, and the first valid code of the mode comes 3 + N + 61 clocks after
* the release (N = 250, 125 or 500 clocks). The full-scale rows need only
* the read of the residue sampled at the release, and the power-up run from
* 0 V its 6 us reset and that read. A run above full scale goes on to its
* first code, which must carry OVR; with a current after it (after > 0) the
* input steps there and the run goes on to the fourth code. HOLD keeps the
* overload's sample through the next conversion and gives it back to INT at
* the sample after, so the third code's start read can still lie below the
* string.
.param after=0
.param clocks={mode == 1 ? 125 : (mode == 2 ? 500 : 250)}
.param release={powerup > 0 ? 6u : 1u}
.param first_code={release + (clocks + 68) * 200n}
.param start_read={release + 70 * 200n}
.param fourth_code={release + (4 * clocks + 68) * 200n}
.param step_at={release + (clocks + 3) * 200n}
.csparam tstop={after > 0 ? fourth_code : (iph > 2u ? first_code : (iph > 1u ? start_read : first_code))}

* Simulation accuracy
* At reltol 1e-3 the residue comparator still decided wrongly with up to
* 12 mV of overdrive, with or without device bypass. At 1e-4 every decision
* of the same window is right, for about 1.2 times the CPU time, and the
* bench checks every decision against its simulated inputs.
.option bypass=1 klu reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=20
.include ../analog/photocount_core.spice
.include controller_driver.spice

* Supplies and bias
* The core has a supply of its own, so that its current can be read apart
* from the clock buffer and the controller's drivers.
Vdd     vdd      0      {vdd}
Vdda    vdda     0      {vdd}
Vref    vref_src 0      {vref}
Rref    vref_src vref   10
Ibias   vdd      ibias  1u

* Photodiode
Iph     in       pdcom  pwl(0 {iph} {step_at} {iph} {step_at + 1n} {after > 0 ? after : iph})
Rsh     in       pdcom  350meg
Cpd     in       pdcom  20p
Rpdcom  pdcom    0      10

* Clock and reset
Vclk    clk_src  0      pulse(0 {vdd} 0 1n 1n 99n 200n)
Rclk    clk_src  clk_in 50
xclkbuf clk_in   0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* RST_N low until the release. From power-up it stays low for 6 us, so that
* packets bring INT into its window while SAMPLE keeps HOLD on it.
Vrst    rst_src  0      pwl(0 0 {release + 50n} 0 {release + 51n} {vdd})
Rrst    rst_src  rst_n  1k
Crst    rst_n    0      10f

* Conversion-time mode, static
Vmode1  mode1_src 0     {vdd * floor(mode / 2)}
Rmode1  mode1_src mode1 1k
Vmode0  mode0_src 0     {vdd * (mode - 2 * floor(mode / 2))}
Rmode0  mode0_src mode0 1k

* Controller
aadc [clk rst_n pkt res mode1 mode0] [dclk drst_n dpkt dres dmode1 dmode0] ctl_in
actl [dclk drst_n dpkt dres dmode1 dmode0]
+ [dsample dren dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5
+ dc4 dc3 dc2 dc1 dc0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4
+ df3 df2 df1 df0
+ dvalid dovr dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] ctl
adrive [dsample dren dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5
+ dc4 dc3 dc2 dc1 dc0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4
+ df3 df2 df1 df0]
+ [lsample lren lc12 lc11 lc10 lc9 lc8 lc7 lc6 lc5
+ lc4 lc3 lc2 lc1 lc0 lf15 lf14 lf13 lf12 lf11 lf10 lf9 lf8 lf7 lf6 lf5 lf4
+ lf3 lf2 lf1 lf0] ctl_out
acode [dvalid dovr dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [valid ovr code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0] ctl_out
.model ctl_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=300p t_fall=300p
.model ctl     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim.vvp"]

* Logic output drivers
xdsample  lsample  sample  vdd 0 controller_driver
xdren     lren     ren     vdd 0 controller_driver
xdc12     lc12     c12     vdd 0 controller_driver
xdc11     lc11     c11     vdd 0 controller_driver
xdc10     lc10     c10     vdd 0 controller_driver
xdc9      lc9      c9      vdd 0 controller_driver
xdc8      lc8      c8      vdd 0 controller_driver
xdc7      lc7      c7      vdd 0 controller_driver
xdc6      lc6      c6      vdd 0 controller_driver
xdc5      lc5      c5      vdd 0 controller_driver
xdc4      lc4      c4      vdd 0 controller_driver
xdc3      lc3      c3      vdd 0 controller_driver
xdc2      lc2      c2      vdd 0 controller_driver
xdc1      lc1      c1      vdd 0 controller_driver
xdc0      lc0      c0      vdd 0 controller_driver
xdf15     lf15     f15     vdd 0 controller_driver
xdf14     lf14     f14     vdd 0 controller_driver
xdf13     lf13     f13     vdd 0 controller_driver
xdf12     lf12     f12     vdd 0 controller_driver
xdf11     lf11     f11     vdd 0 controller_driver
xdf10     lf10     f10     vdd 0 controller_driver
xdf9      lf9      f9      vdd 0 controller_driver
xdf8      lf8      f8      vdd 0 controller_driver
xdf7      lf7      f7      vdd 0 controller_driver
xdf6      lf6      f6      vdd 0 controller_driver
xdf5      lf5      f5      vdd 0 controller_driver
xdf4      lf4      f4      vdd 0 controller_driver
xdf3      lf3      f3      vdd 0 controller_driver
xdf2      lf2      f2      vdd 0 controller_driver
xdf1      lf1      f1      vdd 0 controller_driver
xdf0      lf0      f0      vdd 0 controller_driver

* Analog core
xcore in pdcom ibias vref clk sample ren
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ pkt res vdda 0 photocount_core

* The operating point is solved with INT and HOLD held, so the photodiode
* node starts settled too.
.ic v(xcore.int)={powerup > 0 ? 0 : 0.4} v(xcore.hold)={powerup > 0 ? 0 : 0.4}

.control
set num_threads=1
save v(clk) v(pkt) v(res) v(sample) v(ren) v(valid) v(ovr) v(xcore.int) v(xcore.hold) v(xcore.ramp)
+ v(xcore.vth) v(xcore.dec) @iph[current] i(vdda) i(vref) v(in)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n $&tstop 0 10n
rusage all
let qin = integ(@iph[current])
linearize v(clk) v(pkt) v(res) v(sample) v(ren) v(valid) v(ovr) v(xcore.int) v(xcore.hold) v(xcore.ramp)
+ v(xcore.vth) v(xcore.dec) qin i(vdda) i(vref) v(in)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(clk) v(pkt) v(res) v(sample) v(ren) v(valid) v(ovr) v(xcore.int) v(xcore.hold) v(xcore.ramp)
+ v(xcore.vth) v(xcore.dec) qin i(vdda) i(vref) v(in)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
