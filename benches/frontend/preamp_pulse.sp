* preamp_pulse  exact charge into the preamplifier on a 250 fF detector
* ============================================================================
* preamp_pulse.sp  charge gain and rise time at the preamplifier output
* ============================================================================

.param cdet = 250f
.param qin  = 1f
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
ibleed vb_bleed 0    {i_bleed}
xbleed vb_bleed vb_bleed vdda vdda bias_bleed
iload  vb_load  0    {i_load}
xload  vb_load  vb_load  vdda vdda bias_load
isf    vdda     vb_sf   {i_sf}
xsink  vb_sf    vb_sf    gnda gnda bias_sink
icasc  vdda     vb_casc {i_casc_bias}
xcasc  vb_casc  vb_casc  gnda gnda bias_casc

* ----------------------------------------------------------------------------
* Detector, charge and shaper load
* ----------------------------------------------------------------------------
cdet    in  gnda {cdet}
ileak   0   in   20n
cshaper out gnda {c_shaper}
iq    0  in   pulse(0 {qin / tin} 2n 10p 10p {tin - 10p} 1)

* ----------------------------------------------------------------------------
* Device under test, FB joined to IN as in the channel
* ----------------------------------------------------------------------------
xdut in fb out vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp
vfb  fb in 0

.control
tran 5p 40n
meas tran base find v(out) at=1.9n
meas tran low min v(out) from=2n to=40n
let amp = base - low
let v10 = base - 0.1 * amp
let v90 = base - 0.9 * amp
meas tran t10 when v(out)=$&v10 fall=1
meas tran t90 when v(out)=$&v90 fall=1
let gain_mv_fc = 1e3 * amp / 1
let rise_ns = 1e9 * (t90 - t10)
echo gain_mv_fc = $&gain_mv_fc
echo rise_ns = $&rise_ns
.endc
.end
