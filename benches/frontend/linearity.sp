* linearity  a graded train of exact charges from 0.5 fC to 4 fC into the channel
* ============================================================================
* linearity.sp  peak amplitudes at SHOUT against a straight-line fit
* ============================================================================

.param cdet = 250f
.param tin  = 0.5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vgnd gnda 0 0
vsub vss  0 0

* ----------------------------------------------------------------------------
* Bias: diode-connected copies of the mirrored devices, fed by ideal currents
* ----------------------------------------------------------------------------
ibleed vb_bleed 0       {i_bleed}
xbleed vb_bleed vb_bleed vdda vdda bias_bleed
iload  vb_load  0       {i_load}
xload  vb_load  vb_load  vdda vdda bias_load
isf    vdda     vb_sf   {i_sf}
xsink  vb_sf    vb_sf    gnda gnda bias_sink
icasc  vdda     vb_casc {i_casc_bias}
xcasc  vb_casc  vb_casc  gnda gnda bias_casc
ish    vb_sh    0       {i_sh}
xsh    vb_sh    vb_sh    vdda vdda bias_sh
ipr    vb_pr    0       {i_pr}
xpr_bias vb_pr  vb_pr    vdda vdda bias_pr

* ----------------------------------------------------------------------------
* Detector, charges and discriminator load
* ----------------------------------------------------------------------------
* 0.5, 1, 1.5, 2, 3 and 4 fC, 100 ns apart from 2 ns on
cdet  in    gnda {cdet}
ileak 0     in   20n
iq1   0     in   pulse(0 {0.5f / tin} 2n   10p 10p {tin - 10p} 1)
iq2   0     in   pulse(0 {1.0f / tin} 102n 10p 10p {tin - 10p} 1)
iq3   0     in   pulse(0 {1.5f / tin} 202n 10p 10p {tin - 10p} 1)
iq4   0     in   pulse(0 {2.0f / tin} 302n 10p 10p {tin - 10p} 1)
iq5   0     in   pulse(0 {3.0f / tin} 402n 10p 10p {tin - 10p} 1)
iq6   0     in   pulse(0 {4.0f / tin} 502n 10p 10p {tin - 10p} 1)
vcal  cal   0    0
cdisc shout gnda {c_disc}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut in cal shout vb_bleed vb_load vb_casc vb_sf vb_sh vb_pr vdda gnda vss channel

.control
tran 10p 600n 0 20p

meas tran b1 find v(shout) at=1.9n
meas tran t1 max  v(shout) from=2n   to=60n
meas tran b2 find v(shout) at=101.9n
meas tran t2 max  v(shout) from=102n to=160n
meas tran b3 find v(shout) at=201.9n
meas tran t3 max  v(shout) from=202n to=260n
meas tran b4 find v(shout) at=301.9n
meas tran t4 max  v(shout) from=302n to=360n
meas tran b5 find v(shout) at=401.9n
meas tran t5 max  v(shout) from=402n to=460n
meas tran b6 find v(shout) at=501.9n
meas tran t6 max  v(shout) from=502n to=560n

* least-squares line through the six amplitudes, deviation as a share of the 4 fC amplitude
let charge = vector(6)
let charge[0] = 0.5
let charge[1] = 1
let charge[2] = 1.5
let charge[3] = 2
let charge[4] = 3
let charge[5] = 4
let amplitude = vector(6)
let amplitude[0] = t1 - b1
let amplitude[1] = t2 - b2
let amplitude[2] = t3 - b3
let amplitude[3] = t4 - b4
let amplitude[4] = t5 - b5
let amplitude[5] = t6 - b6
let sx  = 6 * mean(charge)
let sy  = 6 * mean(amplitude)
let sxx = 6 * mean(charge * charge)
let sxy = 6 * mean(charge * amplitude)
let fit_slope = (6 * sxy - sx * sy) / (6 * sxx - sx * sx)
let fit_offset = (sy - fit_slope * sx) / 6
let residual = abs(amplitude - fit_slope * charge - fit_offset)
let nl_pct = 100 * vecmax(residual) / amplitude[5]
let top = amplitude[5]
let gain_4fc_mv_fc = 1e3 * top / 4
echo gain_4fc_mv_fc = $&gain_4fc_mv_fc
echo nl_pct = $&nl_pct
.endc
.end
