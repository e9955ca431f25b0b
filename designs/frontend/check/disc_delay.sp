* disc_delay  delay of the discriminator on the predicted SHOUT pulses
* ============================================================================
* disc_delay.sp  delay from DIN crossing VTH to OUT at VDD/2
* ============================================================================

.param vth_step = 50m

* ----------------------------------------------------------------------------
* Supplies, references and the reset
* ----------------------------------------------------------------------------
* RST is held for the first nanosecond, so DIN starts on VBL.
vdda  vdda  0   {vdd}
vddd  vddd  0   {vdd}
vbias vbias 0   {vdd}
vgnd  gnda  0   0
vsub  vss   0   0
vvbl  vbl   0   {v_bl}
vvth  vth   vbl {vth_step}
vrst  rst   0   pwl(0 {vdd} 1n {vdd} 1.1n 0)

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
idisc 0     vb_disc {i_disc}
xdisc_bias vb_disc vb_disc gnda  vss   bias_disc
ipr   vb_pr 0       {i_pr}
xpr_bias   vb_pr   vb_pr   vbias vbias bias_pr

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* IN is driven by vin of the pulse file that the check writes from the record:
* the predicted SHOUT pulse of 1 fC from 5 ns and of 3 fC from 105 ns, on 0.7 V.
xdut in vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A pulse that leaves OUT low prints fired_1fc or fired_3fc = 0 and no delay,
* so that the check fails its line.
.control
option gmin=1e-18
tran 10p 200n 0 20p
meas tran vth_v  find v(vth)  at=1n
meas tran vddd_v find v(vddd) at=1n
let half = vddd_v / 2
meas tran out_1_max max v(out) from=5n   to=100n
meas tran out_3_max max v(out) from=105n to=200n

let fired_1fc = out_1_max gt half
let fired_3fc = out_3_max gt half
echo fired_1fc = $&fired_1fc
echo fired_3fc = $&fired_3fc

if fired_1fc
  meas tran din_1 when v(xdut.din)=$&vth_v rise=1 from=5n to=100n
  meas tran out_1 when v(out)=$&half rise=1 from=5n to=100n
  let delay_ns = 1e9 * (out_1 - din_1)
  echo delay_ns = $&delay_ns
end
if fired_3fc
  meas tran din_3 when v(xdut.din)=$&vth_v rise=1 from=105n to=200n
  meas tran out_3 when v(out)=$&half rise=1 from=105n to=200n
  let delay_3fc_ns = 1e9 * (out_3 - din_3)
  echo delay_3fc_ns = $&delay_3fc_ns
end
.endc
.end
