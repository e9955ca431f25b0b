* channel_op  operating point of the channel for the sizing check
* ============================================================================
* channel_op.sp  supply current and shaper operating points
* ============================================================================

.param cdet = 250f

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The bias diodes hang on vbias, so that i(vdda) is the channel's own current.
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
ish    vb_sh    0       {i_sh}
xsh    vb_sh    vb_sh    vbias vbias bias_sh
ipr    vb_pr    0       {i_pr}
xpr_bias vb_pr  vb_pr    vbias vbias bias_pr

* ----------------------------------------------------------------------------
* Detector, CAL and discriminator load
* ----------------------------------------------------------------------------
cdet  in    gnda {cdet}
ileak 0     in   20n
vcal  cal   0    0
cdisc shout gnda {c_disc}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut in cal shout vb_bleed vb_load vb_casc vb_sf vb_sh vb_pr vdda gnda vss channel

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The check sets dev_first_in, dev_first_load and so on to each shaper
* device's path (m.xdut.xshaper.xm1.msky130_fd_pr__nfet_01v8), found by its
* gate and drain nets.
.control
op
let idd_ua  = -1e6 * i(vdda)
let bias_ua = -1e6 * i(vbias)
let first_in_id     = abs(@{$dev_first_in}[id])
let first_in_gm     = abs(@{$dev_first_in}[gm])
let first_in_vgs    = abs(@{$dev_first_in}[vgs])
let first_load_id   = abs(@{$dev_first_load}[id])
let first_load_gm   = abs(@{$dev_first_load}[gm])
let first_load_vgs  = abs(@{$dev_first_load}[vgs])
let second_in_id    = abs(@{$dev_second_in}[id])
let second_in_gm    = abs(@{$dev_second_in}[gm])
let second_in_vgs   = abs(@{$dev_second_in}[vgs])
let second_load_id  = abs(@{$dev_second_load}[id])
let second_load_gm  = abs(@{$dev_second_load}[gm])
let second_load_vgs = abs(@{$dev_second_load}[vgs])
let third_in_id     = abs(@{$dev_third_in}[id])
let third_in_gm     = abs(@{$dev_third_in}[gm])
let third_in_vgs    = abs(@{$dev_third_in}[vgs])
let third_load_id   = abs(@{$dev_third_load}[id])
let third_load_gm   = abs(@{$dev_third_load}[gm])
let third_load_vgs  = abs(@{$dev_third_load}[vgs])
echo idd_ua  = $&idd_ua
echo bias_ua = $&bias_ua
echo first_in.id     = $&first_in_id
echo first_in.gm     = $&first_in_gm
echo first_in.vgs    = $&first_in_vgs
echo first_load.id   = $&first_load_id
echo first_load.gm   = $&first_load_gm
echo first_load.vgs  = $&first_load_vgs
echo second_in.id    = $&second_in_id
echo second_in.gm    = $&second_in_gm
echo second_in.vgs   = $&second_in_vgs
echo second_load.id  = $&second_load_id
echo second_load.gm  = $&second_load_gm
echo second_load.vgs = $&second_load_vgs
echo third_in.id     = $&third_in_id
echo third_in.gm     = $&third_in_gm
echo third_in.vgs    = $&third_in_vgs
echo third_load.id   = $&third_load_id
echo third_load.gm   = $&third_load_gm
echo third_load.vgs  = $&third_load_vgs
.endc
.end
