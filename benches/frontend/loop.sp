* loop  Tian probe between FB and IN of the preamplifier on a 250 fF detector
* ============================================================================
* loop.sp  phase margin and crossover of the preamplifier loop
* ============================================================================

.param cdet = 250f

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
* Detector and shaper load
* ----------------------------------------------------------------------------
cdet    in  gnda {cdet}
ileak   0   in   20n
cshaper out gnda {c_shaper}

* ----------------------------------------------------------------------------
* Device under test, FB reaching IN through the probe
* ----------------------------------------------------------------------------
xdut in fb out vb_bleed vb_load vb_casc vb_sf vdda gnda vss preamp

* ----------------------------------------------------------------------------
* Tian probe from FB to IN
* ----------------------------------------------------------------------------
* Tian et al., "Striving for small-signal stability" (2001). vprobe stays at
* 0 V DC, so Rf still closes the DC loop. The first run puts 1 V in series
* (v(in) - v(fb) = 1), the second injects 1 A into fb. With
* Tv = -v(fb)/v(in) and Ti = -(1 + i(vprobe))/i(vprobe), the combination
* (Tv Ti - 1) / (Tv + Ti + 2) reduces to the loop line below, so both
* injections must stay at unity. Negative feedback reads positive at DC.
vprobe in fb dc 0 ac 0
iprobe 0  fb dc 0 ac 0

.control
alter vprobe acmag = 1
ac dec 50 1k 100g
set voltage_run = $curplot

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g

let loop = ({$voltage_run}.v(fb) - i(vprobe)) / (i(vprobe) - {$voltage_run}.v(in))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=$&crossover

let pm_deg = 180 + crossover_deg
let fc_mhz = crossover / 1e6
echo pm_deg = $&pm_deg
echo fc_mhz = $&fc_mhz
.endc
.end
