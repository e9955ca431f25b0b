* startup_shaper  A1 and O1 after a supply ramp, with the input held
* ============================================================================
* startup_shaper.sp  settling of the shaper's first stage after power-up
* ============================================================================

.param ramp = 10u
.param v_in = 0.6

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdda vdda 0   pwl(0 0 {ramp} {vdd})
vgnd gnda 0   0
vsub vss  0   0

* ----------------------------------------------------------------------------
* Bias: diodes of the mirrored sizes, fed by ideal currents
* ----------------------------------------------------------------------------
ish   vb_sh 0     {i_sh}
xsh   vb_sh vb_sh vdda vdda bias_sh
ipr   vb_pr 0     {i_pr}
xpr   vb_pr vb_pr vdda vdda bias_pr

* ----------------------------------------------------------------------------
* Input held at the preamplifier's DC level, and the cell
* ----------------------------------------------------------------------------
vin in 0 pwl(0 0 {ramp} {v_in})
xdut in out vb_sh vb_pr vdda gnda vss shaper

* ----------------------------------------------------------------------------
* Settling of O1 against A1
* ----------------------------------------------------------------------------
* The pseudo-resistor carries no current at the operating point, so O1 meets A1 there and
* their distance is how far the first stage is from settled. gmin of 1e-18 S keeps the
* simulator from carrying the pseudo-resistor's current.
.control
option gmin=1e-18
tran 1u 1.2m 0 2u uic
let offset_mv = 1e3 * abs(v(xdut.o1) - v(xdut.a1))
meas tran o1_offset_mv find offset_mv at=1m
meas tran o1_end_mv find offset_mv at=1.2m

* The ramp starts O1 off and a run still off at its end counts as settling at the end, the least
* that can be said, so the crossing always exists.
let bounded = offset_mv
let last = length(bounded) - 1
let bounded[0] = 2
let bounded[last] = 0
meas tran o1_last_s when bounded=1 cross=last
let o1_settle_ms = o1_last_s * 1e3
echo o1_offset_mv = $&o1_offset_mv
echo o1_settle_ms = $&o1_settle_ms
.endc
.end
