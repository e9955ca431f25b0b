* disc_op  operating point of the discriminator for the sizing check
* ============================================================================
* disc_op.sp  supply current and analog operating points
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The bias diodes hang on vbias, so that VDDA and VDDD carry the cell's own current.
vdda  vdda  0   {vdd}
vddd  vddd  0   {vdd}
vbias vbias 0   {vdd}
vgnd  gnda  0   0
vsub  vss   0   0
vvbl  vbl   0   {v_bl}
vvth  vth   vbl 30m
vrst  rst   0   0
vin   in    0   0.7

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
xdut in vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The check sets dev_in, dev_load, dev_tail and dev_sink to each device's path,
* found by its gate and drain nets. The current and the sink are read with DIN
* under VTH, where O2 sits at VDDA; the pair, its load and the tail are read
* again with VTH on VBL, where the pair is balanced as the sizing takes it.
.control
option gmin=1e-18
op
let idd_ua = -1e6 * (i(vdda) + i(vddd))
let sink_id   = abs(@{$dev_sink}[id])
let sink_gm   = abs(@{$dev_sink}[gm])
let sink_vgs  = abs(@{$dev_sink}[vgs])
echo idd_ua = $&idd_ua
echo sink.id   = $&sink_id
echo sink.gm   = $&sink_gm
echo sink.vgs  = $&sink_vgs
alter vvth dc = 0
op
let in_id     = abs(@{$dev_in}[id])
let in_gm     = abs(@{$dev_in}[gm])
let in_vgs    = abs(@{$dev_in}[vgs])
let load_id   = abs(@{$dev_load}[id])
let load_gm   = abs(@{$dev_load}[gm])
let load_vgs  = abs(@{$dev_load}[vgs])
let tail_id   = abs(@{$dev_tail}[id])
let tail_gm   = abs(@{$dev_tail}[gm])
let tail_vgs  = abs(@{$dev_tail}[vgs])
echo in.id     = $&in_id
echo in.gm     = $&in_gm
echo in.vgs    = $&in_vgs
echo load.id   = $&load_id
echo load.gm   = $&load_gm
echo load.vgs  = $&load_vgs
echo tail.id   = $&tail_id
echo tail.gm   = $&tail_gm
echo tail.vgs  = $&tail_vgs
.endc
.end
