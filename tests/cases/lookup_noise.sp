* lookup_noise  drain current noise of one kit device at 10 MHz and 100 MHz
* ============================================================================
* lookup_noise.sp  white and flicker drain noise for the table lookup checks
* ============================================================================
* MODEL is replaced by the kit's nfet or pfet subcircuit name, and sizes and
* signed terminal voltages come in as .param lines. The source is at ground,
* as in the table decks.

* ----------------------------------------------------------------------------
* Device at its bias
* ----------------------------------------------------------------------------
vg  g 0 dc {v_gate}
vd  d 0 dc {v_drain}
vb  b 0 dc {v_body}
xm0 d g 0 b MODEL w={w_dut} l={l_dut} nf={nf_dut}
+   ad={ad_dut} as={as_dut} pd={pd_dut} ps={ps_dut}

* drain current to OUT through 1 Ohm, so densities read in A/rtHz
hout out 0 vd 1
vin  in  0 dc 0 ac 1
rin  in  0 1

* ----------------------------------------------------------------------------
* Noise, one summary point per frequency for the generator vectors
* ----------------------------------------------------------------------------
.control
noise v(out) vin dec 1 10meg 100meg 1
setplot noise1
let total    = "onoise.m.xm0.mMODEL"
let flicker  = "onoise.m.xm0.mMODEL.1overf"

* white part, every generator of the device but flicker
let white    = total^2 - flicker^2
let f_low    = frequency[0]
let f_high   = frequency[1]
let sth_low  = white[0]
let sth_high = white[1]
let sfl_low  = flicker[0]^2
let sfl_high = flicker[1]^2
echo f_low = $&f_low
echo f_high = $&f_high
echo sth_low = $&sth_low
echo sth_high = $&sth_high
echo sfl_low = $&sfl_low
echo sfl_high = $&sfl_high
.endc
.end
