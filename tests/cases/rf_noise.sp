* rf_noise  thermal noise of a four-segment xhigh_po Rf against an ideal resistor
* ============================================================================
* rf_noise.sp  kit Rf noise against 4kT/R at 1 MHz
* ============================================================================

.param l_rf = 6.81

* ----------------------------------------------------------------------------
* Rf as drawn, four segments in series, and an ideal 200 kOhm
* ----------------------------------------------------------------------------
ikit  0 a dc 0 ac 1
x1    a  r1 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
x2    r1 r2 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
x3    r2 r3 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
x4    r3 0  0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}

iideal 0 b dc 0 ac 1
rideal b 0 200k

* resistance of the kit's string from 0.1 V across a copy of it
vop   c  0 0.1
x5    c  c1 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
x6    c1 c2 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
x7    c2 c3 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}
x8    c3 0  0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rf}

.control
op
let r_kit = 0.1 / abs(i(vop))
echo r_kit = $&r_kit
noise v(a) ikit dec 1 1e6 1e7
noise v(b) iideal dec 1 1e6 1e7
let vn_kit = noise1.onoise_spectrum[0]
let vn_ideal = noise3.onoise_spectrum[0]
echo vn_kit = $&vn_kit
echo vn_ideal = $&vn_ideal
.endc
.end
