* lookup_caps  every stored capacitance of one kit device from 1 MHz AC runs
* ============================================================================
* lookup_caps.sp  terminal capacitances for the table lookup checks
* ============================================================================
* MODEL is replaced by the kit's nfet or pfet subcircuit name, and sizes and
* signed terminal voltages come in as .param lines. The source is at ground,
* as in the table decks.

* ----------------------------------------------------------------------------
* Device at its bias
* ----------------------------------------------------------------------------
vg  g 0 dc {v_gate} ac 0
vd  d 0 dc {v_drain} ac 0
vs  s 0 dc 0 ac 0
vb  b 0 dc {v_body} ac 0
xm0 d g s b MODEL w={w_dut} l={l_dut} nf={nf_dut}
+   ad={ad_dut} as={as_dut} pd={pd_dut} ps={ps_dut}

* i(vX) is the current out of terminal X, so a charge derivative dQx/dVy is
* -imag(i(vx)) / (2 * pi * 1e6) with only terminal y driven.
.control
* gate driven
alter @vg[acmag] = 1
ac lin 1 1meg 1meg
let cgg_dut = -imag(i(vg)) / (2 * pi * 1e6)
echo cgg = $&cgg_dut

* source driven
alter @vg[acmag] = 0
alter @vs[acmag] = 1
ac lin 1 1meg 1meg
let cgs_dut = imag(i(vg)) / (2 * pi * 1e6)
echo cgs = $&cgs_dut

* drain driven
alter @vs[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 1meg 1meg
let cgd_dut = imag(i(vg)) / (2 * pi * 1e6)
let cdd_dut = -imag(i(vd)) / (2 * pi * 1e6)
echo cgd = $&cgd_dut
echo cdd = $&cdd_dut

* body driven
alter @vd[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let cdb_dut = imag(i(vd)) / (2 * pi * 1e6)
echo cdb = $&cdb_dut
.endc
.end
