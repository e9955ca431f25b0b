* enc  preamplifier noise behind an ideal CR-RC2 shaper for the sizing check
* ============================================================================
* enc.sp  equivalent noise charge behind an ideal CR-RC2 filter
* ============================================================================

.param cdet    = 250f
.param qin     = 0.1f
.param tin     = 0.5n
.param cfilter = 1p
.param gfilter = {cfilter / tau_shaper}
.csparam qin_c   = {qin}
.csparam tstop_s = {2n + 20 * tau_shaper}
.csparam tstep_s = {tau_shaper / 200}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vgnd gnda 0 0
vsub vss  0 0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
ibleed vb_bleed 0       {i_bleed}
xbleed vb_bleed vb_bleed vdda vdda bias_bleed
iload  vb_load  0       {i_load}
xload  vb_load  vb_load  vdda vdda bias_load
isf    vdda     vb_sf   {i_sf}
xsink  vb_sf    vb_sf    gnda gnda bias_sink
icasc  vdda     vb_casc {i_casc_bias}
xcasc  vb_casc  vb_casc  gnda gnda bias_casc

* The sizing predicts the noise of the preamplifier's own devices only, so the
* bias nodes are held by 1 nF here to keep the bias diodes' noise out.
cbleed vb_bleed 0 1n
cload  vb_load  0 1n
csf    vb_sf    0 1n
ccasc  vb_casc  0 1n

* ----------------------------------------------------------------------------
* Detector and charge
* ----------------------------------------------------------------------------
cdet  in gnda {cdet}
ileak 0  in   20n
iq    0  in   dc 0 ac 1 pulse(0 {qin / tin} 2n 10p 10p {tin - 10p} 1)

* ----------------------------------------------------------------------------
* Noise-only elements at IN
* ----------------------------------------------------------------------------
* Each ideal resistor is cancelled by a VCCS of -1/R, which leaves its noise
* and no admittance. The kit's Rf is noiseless in the combined models, and an
* ngspice current source has no shot noise.
rrf    in gnda {rf_noise}
grf    in gnda in gnda {-1 / rf_noise}
rshot  in gnda {r_shot}
gshot  in gnda in gnda {-1 / r_shot}

* ----------------------------------------------------------------------------
* Device under test, FB joined to IN
* ----------------------------------------------------------------------------
xdut    in fb out vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp
vfb     fb in 0
cshaper out gnda {c_shaper}

* ----------------------------------------------------------------------------
* Ideal CR-RC2 filter
* ----------------------------------------------------------------------------
* Buffers are VCVS and the resistors are VCCS conductances, so the filter adds
* no noise. The first buffer inverts, so a positive charge peaks positive.
ebuf1 b1 0 out 0 -1
ccr   b1 n1 {cfilter}
gcr   n1 0  n1 0 {gfilter}
ebuf2 b2 0 n1 0 1
grc1  0  n2 b2 n2 {gfilter}
crc1  n2 0  {cfilter}
ebuf3 b3 0 n2 0 1
grc2  0  n3 b3 n3 {gfilter}
crc2  n3 0  {cfilter}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* onoise_total is in V rms. rms_own_v integrates onoise_spectrum squared here
* as well, so that a test holds ngspice's unit to it.
*
* The summary argument of .noise makes ngspice write each generator's
* integrated output noise into noise2, in V rms, and each device's total as
* their quadrature sum. The input device's path comes in as dev_in. Its
* white part is the total less the 1overf generator, as in the tables' sth,
* and a missing vector stops the run with an error instead of reading zero.
.control
noise v(n3) iq dec 50 1k 10g 1
setplot noise1
let density = onoise_spectrum * onoise_spectrum
let area    = integ(density)
let rms_own = sqrt(area[length(area) - 1])
setplot noise2
let in_total   = onoise_total.{$dev_in}
let in_flicker = onoise_total.{$dev_in}.1overf
let in_thermal = sqrt(in_total * in_total - in_flicker * in_flicker)
tran $&tstep_s $&tstop_s 0 $&tstep_s
let peak_e       = vecmax(v(n3)) * 1.602176634e-19 / qin_c
let enc_e        = noise2.onoise_total / peak_e
let in_total_e   = noise2.in_total / peak_e
let in_thermal_e = noise2.in_thermal / peak_e
let in_flicker_e = noise2.in_flicker / peak_e
echo rms_v = $&noise2.onoise_total
echo rms_own_v = $&noise1.rms_own
echo peak_v_e = $&peak_e
echo enc_e = $&enc_e
echo in_total_e = $&in_total_e
echo in_thermal_e = $&in_thermal_e
echo in_flicker_e = $&in_flicker_e
.endc
.end
