* lookup_op  one kit device held at a bias: operating point and gate capacitance
* ============================================================================
* lookup_op.sp  direct operating point for the table lookup checks
* ============================================================================
* MODEL is replaced by the kit's nfet or pfet subcircuit name, and sizes and
* signed terminal voltages come in as .param lines. The source is at ground,
* as in the table decks.

* ----------------------------------------------------------------------------
* Device at its bias
* ----------------------------------------------------------------------------
vg  g 0 dc {v_gate} ac 1
vd  d 0 dc {v_drain}
vs  s 0 dc 0
vb  b 0 dc {v_body}
xm0 d g s b MODEL w={w_dut} l={l_dut} nf={nf_dut}
+   ad={ad_dut} as={as_dut} pd={pd_dut} ps={ps_dut}

.control
op
let drain_dut = abs(i(vd))
echo id = $&@m.xm0.mMODEL[id]
echo i_drain = $&drain_dut
echo gm = $&@m.xm0.mMODEL[gm]
echo gds = $&@m.xm0.mMODEL[gds]

* cgg with overlap, which the op value leaves out
ac lin 1 1meg 1meg
let cgg_dut = -imag(i(vg)) / (2 * pi * 1e6)
echo cgg = $&cgg_dut
.endc
.end
