* op  operating point of the preamplifier for the sizing check
* ============================================================================
* op.sp  device operating points and supply current
* ============================================================================

.param cdet = 250f

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The bias diodes hang on vbias, so that i(vdda) is the preamplifier's own current.
vdda  vdda  0 {vdd}
vbias vbias 0 {vdd}
vgnd  gnda  0 0
vsub  vss   0 0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
ibleed vb_bleed 0       {i_bleed}
xbleed vb_bleed vb_bleed vbias vbias bias_bleed
iload  vb_load  0       {i_load}
xload  vb_load  vb_load  vbias vbias bias_load
isf    vbias    vb_sf   {i_sf}
xsink  vb_sf    vb_sf    gnda  gnda  bias_sink
icasc  vbias    vb_casc {i_casc_bias}
xcasc  vb_casc  vb_casc  gnda  gnda  bias_casc

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
cdet  in gnda {cdet}
ileak 0  in   20n

* ----------------------------------------------------------------------------
* Device under test, FB joined to IN
* ----------------------------------------------------------------------------
xdut in fb out vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp
vfb  fb in 0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The check sets dev_in, dev_casc, dev_bleed, dev_load, dev_sf and dev_sink to
* each device's path (m.xdut.xm1.msky130_fd_pr__nfet_01v8), found by gate net.
.control
op
let idd_ua = -1e6 * i(vdda)
let in_id     = abs(@{$dev_in}[id])
let in_gm     = abs(@{$dev_in}[gm])
let in_vgs    = abs(@{$dev_in}[vgs])
let casc_id   = abs(@{$dev_casc}[id])
let casc_gm   = abs(@{$dev_casc}[gm])
let casc_vgs  = abs(@{$dev_casc}[vgs])
let bleed_id  = abs(@{$dev_bleed}[id])
let bleed_gm  = abs(@{$dev_bleed}[gm])
let bleed_vgs = abs(@{$dev_bleed}[vgs])
let load_id   = abs(@{$dev_load}[id])
let load_gm   = abs(@{$dev_load}[gm])
let load_vgs  = abs(@{$dev_load}[vgs])
let sf_id     = abs(@{$dev_sf}[id])
let sf_gm     = abs(@{$dev_sf}[gm])
let sf_vgs    = abs(@{$dev_sf}[vgs])
let sink_id   = abs(@{$dev_sink}[id])
let sink_gm   = abs(@{$dev_sink}[gm])
let sink_vgs  = abs(@{$dev_sink}[vgs])
echo idd_ua = $&idd_ua
echo in.id     = $&in_id
echo in.gm     = $&in_gm
echo in.vgs    = $&in_vgs
echo casc.id   = $&casc_id
echo casc.gm   = $&casc_gm
echo casc.vgs  = $&casc_vgs
echo bleed.id  = $&bleed_id
echo bleed.gm  = $&bleed_gm
echo bleed.vgs = $&bleed_vgs
echo load.id   = $&load_id
echo load.gm   = $&load_gm
echo load.vgs  = $&load_vgs
echo sf.id     = $&sf_id
echo sf.gm     = $&sf_gm
echo sf.vgs    = $&sf_vgs
echo sink.id   = $&sink_id
echo sink.gm   = $&sink_gm
echo sink.vgs  = $&sink_vgs
.endc
.end
