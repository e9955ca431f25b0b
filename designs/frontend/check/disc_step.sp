* disc_step  coupling of a step at IN onto DIN for the sizing check
* ============================================================================
* disc_step.sp  share of an IN step that reaches DIN through Cc
* ============================================================================

.param vstep = 40m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* VTH sits far above the step, so the comparator stays put and DIN sees only Cc.
vdda  vdda  0   {vdd}
vddd  vddd  0   {vdd}
vbias vbias 0   {vdd}
vgnd  gnda  0   0
vsub  vss   0   0
vvbl  vbl   0   {v_bl}
vvth  vth   vbl 200m
vrst  rst   0   0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
idisc 0     vb_disc {i_disc}
xdisc_bias vb_disc vb_disc gnda  vss   bias_disc
ipr   vb_pr 0       {i_pr}
xpr_bias   vb_pr   vb_pr   vbias vbias bias_pr

* ----------------------------------------------------------------------------
* Step and device under test
* ----------------------------------------------------------------------------
vin in 0 pwl(0 0.7 1n 0.7 1.1n {0.7 + vstep})
xdut in vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The pseudo-resistor's time constant is hundreds of microseconds, so DIN holds its step for 50 ns.
.control
option gmin=1e-18
tran 50p 51n
meas tran in_before  find v(in)       at=0.9n
meas tran in_after   find v(in)       at=50n
meas tran din_before find v(xdut.din) at=0.9n
meas tran din_after  find v(xdut.din) at=50n
let coupling = (din_after - din_before) / (in_after - in_before)
echo coupling = $&coupling
.endc
.end
