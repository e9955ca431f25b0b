* corner parameters of the made-up kit nokit

.param corner_factor = 1.0
.param sw_vth0_nokit_nfet = {0.0+corner_factor*0.02}
.param sw_mm_vth0_nokit_nfet = 0.004
.param sw_vth0_nokit_nfet_mc = 0.0
.param mismatch_factor = 1.0
