* fallback_out_level  OUT level of the preamplifier with Rf taken from the cascode node
* ============================================================================
* fallback_out_level.sp  DC levels of the rejected headroom fallback
* ============================================================================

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
* The preamplifier as built, and the copy with Rf from Y
* ----------------------------------------------------------------------------
cdetb inb gnda 250f
xbuilt inb inb outb vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp

cdetf inf gnda 250f
xfallback inf inf outf vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp_rf_from_y

.control
op
echo out_built = $&v(outb)
echo out_fallback = $&v(outf)
echo sink_vdsat_built = $&@m.xbuilt.xm6.msky130_fd_pr__nfet_01v8[vdsat]
echo sink_vdsat_fallback = $&@m.xfallback.xm6.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
