* startup_disc  DIN after a supply ramp from 0 V, with RST held over the ramp
* ============================================================================
* startup_disc.sp  settling of the discriminator input after power-up
* ============================================================================

.param ramp  = 10u
.param reset = 20u

* ----------------------------------------------------------------------------
* Supplies, references and the power-on reset
* ----------------------------------------------------------------------------
vdda vdda 0   pwl(0 0 {ramp} {vdd})
vddd vddd 0   pwl(0 0 {ramp} {vdd})
vgnd gnda 0   0
vsub vss  0   0
vvbl vbl  0   pwl(0 0 {ramp} {v_bl})
vvth vth  vbl 30m
vrst rst  0   pwl(0 0 {ramp} {vdd} {reset} {vdd} {reset + 100n} 0)

* ----------------------------------------------------------------------------
* Bias: diodes of the mirrored sizes, fed by ideal currents
* ----------------------------------------------------------------------------
idisc 0     vb_disc {i_disc}
xdisc_bias vb_disc vb_disc gnda vss  bias_disc
ipr   vb_pr 0       {i_pr}
xpr_bias   vb_pr   vb_pr   vdda vdda bias_pr

* ----------------------------------------------------------------------------
* Input held at the shaper's DC level, and the cell
* ----------------------------------------------------------------------------
vin in 0 pwl(0 0 {ramp} 0.7)
xdut in vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

* ----------------------------------------------------------------------------
* Settling of DIN, with gmin far under the pseudo-resistor's conductance
* ----------------------------------------------------------------------------
.control
option gmin=1e-18
tran 1u 1.2m 0 2u uic
let offset_mv = 1e3 * abs(v(xdut.din) - v(vbl))
meas tran din_offset_mv find offset_mv at=1m
meas tran din_end_mv find offset_mv at=1.2m
meas tran din_last_s when offset_mv=0.5 cross=last
let din_settle_ms = din_last_s * 1e3

* DIN still off at the end has not settled, so the run's length is the least that can be said
if din_end_mv > 0.5
  let din_settle_ms = 1.2
end
echo din_offset_mv = $&din_offset_mv
echo din_settle_ms = $&din_settle_ms
.endc
.end
