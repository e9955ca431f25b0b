* disc sanity  threshold, supply current and one crossing of the discriminator
* ============================================================================
* disc_sanity.sp  quick checks of the discriminator netlist at tt
* ============================================================================

.param vin   = 0.7
.param vstep = 40m
.param dvth  = 30m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdda vdda 0   {vdd}
vddd vddd 0   {vdd}
vgnd gnda 0   0
vsub vss  0   0
vvbl vbl  0   {v_bl}
vvth vth  vbl {dvth}
vrst rst  0   0

* ----------------------------------------------------------------------------
* Bias: diodes of the mirrored sizes, fed by ideal currents
* ----------------------------------------------------------------------------
idisc 0     vb_disc {i_disc}
xdisc_bias vb_disc vb_disc gnda vss  bias_disc
ipr   vb_pr 0       {i_pr}
xpr_bias   vb_pr   vb_pr   vdda vdda bias_pr

* ----------------------------------------------------------------------------
* Input and cell
* ----------------------------------------------------------------------------
vin in 0 dc {vin} pulse({vin} {vin + vstep} 1n 100p 100p 1 2)
xdisc in vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
option gmin=1e-18
op
let din_offset = v(xdisc.din) - v(vbl)
let out_below  = v(out)
let idd_ua     = -(i(vdda) + i(vddd)) * 1e6
print din_offset
print out_below
print idd_ua

alter vvth dc = -30m
op
let out_above = v(out)
print out_above

alter vvth dc = 20m
tran 20p 30n
meas tran t_out when v(out) = 0.9 rise = 1
let delay_ns = (t_out - 1n) * 1e9
print delay_ns
.endc

.end
