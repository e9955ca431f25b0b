* preamp_rf_noise  output noise of the extracted preamplifier with the kit Rf and an ideal Rf
* ============================================================================
* preamp_rf_noise.sp  kit Rf against ideal Rf inside the preamplifier
* ============================================================================

.param cdet = 250f

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vgnd gnda 0 0
vsub vss  0 0

ibleed vb_bleed 0    {i_bleed}
xbleed vb_bleed vb_bleed vdda vdda bias_bleed
iload  vb_load  0    {i_load}
xload  vb_load  vb_load  vdda vdda bias_load
isf    vdda     vb_sf   {i_sf}
xsink  vb_sf    vb_sf    gnda gnda bias_sink
icasc  vdda     vb_casc {i_casc_bias}
xcasc  vb_casc  vb_casc  gnda gnda bias_casc

* ----------------------------------------------------------------------------
* The extracted cell, and the same cell with Rf made ideal
* ----------------------------------------------------------------------------
cdetk ink gnda {cdet}
iink  0 ink dc 0 ac 1
xkit  ink ink outk vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp

cdeti ini gnda {cdet}
iini  0 ini dc 0 ac 1
xideal ini ini outi vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp_ideal_rf

.control
op
echo out_kit_v = $&v(outk)
echo out_ideal_v = $&v(outi)
noise v(outk) iink dec 1 1e6 1e7
noise v(outi) iini dec 1 1e6 1e7
let vn_kit = noise1.onoise_spectrum[0]
let vn_ideal = noise3.onoise_spectrum[0]
echo vn_kit = $&vn_kit
echo vn_ideal = $&vn_ideal
.endc
.end
