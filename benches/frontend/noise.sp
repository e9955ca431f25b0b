* noise  equivalent noise charge of the channel at SHOUT
* ============================================================================
* noise.sp  output noise over the one-electron peak at SHOUT
* ============================================================================

.param cdet = 250f
.param tin  = 0.5n
.param qin  = 1f

* noise-only resistances, set in the run from the replicas and the temperature
.param r_rf         = 200k
.param r_shot       = 2.6meg
.param r_rs         = 20k
.param r_second_in  = 70k
.param r_second_fb  = 120k
.param r_third_in   = 70k
.param r_third_fb   = 100k

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vgnd gnda 0 0
vsub vss  0 0

* ----------------------------------------------------------------------------
* Bias: diode-connected copies of the mirrored devices, fed by ideal currents
* ----------------------------------------------------------------------------
* The bias lines are held by 1 nF, as the bias cell will filter them, so that
* the noise of these diodes stays out of the channel's figure.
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
cbleed vb_bleed 0 1n
cload  vb_load  0 1n
csf    vb_sf    0 1n
ccasc  vb_casc  0 1n
csh    vb_sh    0 1n
cpr    vb_pr    0 1n

* ----------------------------------------------------------------------------
* Replicas of the xhigh_po resistors, read in the run at this corner
* ----------------------------------------------------------------------------
vrep_rf   rep_rf   0 0.1
xrep_rf1  rep_rf   rep_rf1  0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
xrep_rf2  rep_rf1  rep_rf2  0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
xrep_rf3  rep_rf2  rep_rf3  0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
xrep_rf4  rep_rf3  0        0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
vrep_rs   rep_rs   0 0.1
xrep_rs   rep_rs   0        0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs}
vrep_in   rep_in   0 0.1
xrep_in   rep_in   0        0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rsecond_in}
vrep_sfb  rep_sfb  0 0.1
xrep_sfb  rep_sfb  0        0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rsecond_fb}
vrep_tin  rep_tin  0 0.1
xrep_tin  rep_tin  0        0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rthird_in}
vrep_tfb  rep_tfb  0 0.1
xrep_tfb  rep_tfb  0        0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rthird_fb}
btemp     temp_c   0 v=temper
rtemp     temp_c   0 1meg

* ----------------------------------------------------------------------------
* Detector, charge and discriminator load
* ----------------------------------------------------------------------------
cdet  in    gnda {cdet}
ileak 0     in   20n
iq    0     in   dc 0 ac 1 pulse(0 {qin / tin} 2n 10p 10p {tin - 10p} 1)
vcal  cal   0    0
cdisc shout gnda {c_disc}

* ----------------------------------------------------------------------------
* Noise-only elements
* ----------------------------------------------------------------------------
* Each ideal resistor is cancelled by a VCCS of -1/R, which leaves its noise and
* no admittance. ngspice gives the voltage-dependent xhigh_po body of the
* combined card no thermal noise and a current source no shot noise, so Rf and
* the leakage are added at IN, and each shaper resistor across its own ends.
rn_rf  in gnda {r_rf}
gn_rf  in gnda in gnda {-1 / r_rf}
rn_sh  in gnda {r_shot}
gn_sh  in gnda in gnda {-1 / r_shot}
rn_rs  xdut.xshaper.s  xdut.xshaper.a1 {r_rs}
gn_rs  xdut.xshaper.s  xdut.xshaper.a1 xdut.xshaper.s  xdut.xshaper.a1 {-1 / r_rs}
rn_si  xdut.xshaper.o1 xdut.xshaper.a2 {r_second_in}
gn_si  xdut.xshaper.o1 xdut.xshaper.a2 xdut.xshaper.o1 xdut.xshaper.a2 {-1 / r_second_in}
rn_sf  xdut.xshaper.o2 xdut.xshaper.a2 {r_second_fb}
gn_sf  xdut.xshaper.o2 xdut.xshaper.a2 xdut.xshaper.o2 xdut.xshaper.a2 {-1 / r_second_fb}
rn_ti  xdut.xshaper.o2 xdut.xshaper.a3 {r_third_in}
gn_ti  xdut.xshaper.o2 xdut.xshaper.a3 xdut.xshaper.o2 xdut.xshaper.a3 {-1 / r_third_in}
rn_tf  shout           xdut.xshaper.a3 {r_third_fb}
gn_tf  shout           xdut.xshaper.a3 shout           xdut.xshaper.a3 {-1 / r_third_fb}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut in cal shout vb_bleed vb_load vb_casc vb_sf vb_sh vb_pr vdda gnda vss channel

.control
op
let celsius = v(temp_c)

* ngspice applies none of the combined card's xhigh_po coefficient to the
* voltage-dependent body, so the replicas are scaled by the older set's ratios:
* +11.0 % at -40 C and -7.6 % at 85 C. The circuit's own resistors stay at
* their 27 C value here (noise_tempco.py scales them too).
if celsius < 27
  let factor = 1 + 0.110 * (27 - celsius) / 67
else
  let factor = 1 - 0.076 * (celsius - 27) / 58
end
let rf_value  = factor * 0.1 / abs(i(vrep_rf))
let rs_value  = factor * 0.1 / abs(i(vrep_rs))
let si_value  = factor * 4 * 0.1 / abs(i(vrep_in))
let sf_value  = factor * 4 * 0.1 / abs(i(vrep_sfb))
let ti_value  = factor * 4 * 0.1 / abs(i(vrep_tin))
let tf_value  = factor * 4 * 0.1 / abs(i(vrep_tfb))
let shot      = 2 * 1.380649e-23 * (celsius + 273.15) / (1.602176634e-19 * 20n)
echo rf_ohm = $&rf_value
alterparam r_rf = $&rf_value
alterparam r_shot = $&shot
alterparam r_rs = $&rs_value
alterparam r_second_in = $&si_value
alterparam r_second_fb = $&sf_value
alterparam r_third_in = $&ti_value
alterparam r_third_fb = $&tf_value
reset

noise v(shout) iq dec 50 1k 10g
setplot noise2
let rms = onoise_total
set rms_v = $&rms

tran 10p 80n 0 20p
meas tran base find v(shout) at=1.9n
meas tran top  max  v(shout) from=2n to=60n
let per_electron = (top - base) * 1.602176634e-19 / 1f
let enc_e = $rms_v / per_electron
let noise_mv = 1e3 * $rms_v
echo noise_mv = $&noise_mv
echo enc_e = $&enc_e
.endc
.end
