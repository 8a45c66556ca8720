photocount integrator bench: capacitance on INT
* ------------------------------------------------------------------------------
* cell_integrator.sp: capacitance on INT from an ac current
* ------------------------------------------------------------------------------

* ==============================================================================
* Integrator and source
* ==============================================================================

XINT int 0 integrator

* DC path through a large resistor holds INT mid-window
VBIAS vbias 0 0.4
RBIAS vbias int 1g
IAC 0 int DC 0 AC 1

* ==============================================================================
* Run and figures
* ==============================================================================

.control
set num_threads=1
save v(int)
ac dec 10 100k 10meg

* a failed measure leaves the sentinel
let vint = -1
meas ac vint find vm(int) at=1meg
if vint le 0
  echo "error: INT amplitude not measured"
else
  let c_pf = 1e12/(2*pi*1e6*vint)
  echo "c_pf = $&c_pf"
  let step_mv = 1e3*550e-15/(c_pf*1e-12)
  echo "step_mv = $&step_mv"
end
.endc

.end
