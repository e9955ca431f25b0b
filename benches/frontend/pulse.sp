* pulse  exact charges of 1 fC and 4 fC and a CAL step into the channel
* ============================================================================
* pulse.sp  peaking time, charge gain and calibration ratio at SHOUT
* ============================================================================

.param cdet  = 250f
.param tin   = 0.5n
.param vstep = 50m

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
* Detector, charges, CAL step and discriminator load
* ----------------------------------------------------------------------------
* 1 fC at 2 ns, 4 fC at 102 ns, and 50 mV on CAL at 202 ns
cdet  in    gnda {cdet}
ileak 0     in   20n
iq1   0     in   pulse(0 {1f / tin} 2n   10p 10p {tin - 10p} 1)
iq4   0     in   pulse(0 {4f / tin} 102n 10p 10p {tin - 10p} 1)
vcal  cal   0    pulse(0 {vstep} 202n 100p 100p 1 2)
cdisc shout gnda {c_disc}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut in cal shout vb_bleed vb_load vb_casc vb_sf vb_sh vb_pr vdda gnda vss channel

.control
tran 10p 300n 0 20p
let slope = deriv(v(shout))

meas tran base1 find v(shout) at=1.9n
meas tran top1  max  v(shout) from=2n   to=60n
meas tran when1 when slope=0 fall=1 from=3n
meas tran base4 find v(shout) at=101.9n
meas tran top4  max  v(shout) from=102n to=160n
meas tran when4 when slope=0 fall=1 from=103n
meas tran basec find v(shout) at=201.9n
meas tran topc  max  v(shout) from=202n to=260n

let peak1 = 1e9 * (when1 - 2n)
let peak4 = 1e9 * (when4 - 102n)
let both = vector(2)
let both[0] = peak1
let both[1] = peak4
let peaking_ns = vecmax(both)
let gain_mv_fc = 1e3 * (top1 - base1)
let cal_ratio = (topc - basec) / (top1 - base1)
echo peak_1fc_ns = $&peak1
echo peak_4fc_ns = $&peak4
echo peaking_ns = $&peaking_ns
echo gain_mv_fc = $&gain_mv_fc
echo cal_ratio = $&cal_ratio
.endc
.end
