* device subcircuits of the made-up kit nokit

.subckt nokit_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 as = 0
+ swx_vth = {sw_vth0_nokit_nfet+sw_mm_vth0_nokit_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_nokit_nfet_mc}
+ swx_scale = {0.5*2}

Mnokit_nfet d g s b nokit_model l = {l} w = {w} ad = {ad} as = {as} nf = {nf}
* + deltox = 0.0
+ delvto = {swx_scale*swx_vth*(0.01*8/l+0.99)*(0.04*7/w+0.96)}
.ends nokit_nfet

.subckt nokit_plain d g s b mult=1
.param l = 1 w = 1 nf = 1
Mnokit_plain d g s b nokit_model l = {l} w = {w} nf = {nf}
.ends nokit_plain

.subckt nokit_fingered d g s b mult=1
.param l = 1 w = 1 nf = 1
Mnokit_fingered d g s b nokit_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_nokit_nfet*(0.01/nf+1)}
.ends nokit_fingered
