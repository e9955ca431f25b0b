* disc_op  operating point of the discriminator for the sizing check
* ============================================================================
* disc_op.sp  supply current of the discriminator at VDDA and VDDD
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
xdisc_bias vb_disc vb_disc gnda  vss   sky130_fd_pr__nfet_01v8 l={l_disc_tail} w={w_disc_tail} nf={nf_disc_tail}
ipr   vb_pr 0       {i_pr}
xpr_bias   vb_pr   vb_pr   vbias vbias sky130_fd_pr__pfet_01v8 l={l_disc_prs}  w={w_disc_prs}  nf={nf_disc_prs}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut in vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
option gmin=1e-18
op
let idd_ua = -1e6 * (i(vdda) + i(vddd))
echo idd_ua = $&idd_ua
.endc
.end
