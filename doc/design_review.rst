=====================================
klover-sizer design review findings
=====================================

1. Findings
===========

The findings below are those of the Design review of the plan (sections 1 to 11), which looked at ordinary operation, limits and mode changes, and budgets. The table keeps each finding with its failing case, the fix that the design carries and the test or run that covers it. A finding whose cover is not built yet names the step that will build it.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Preamplifier headroom at 1.62 V. Rf holds OUT at the input VGS, so the PMOS load keeps only VDDA minus two VGS, which falls to 0.05 to 0.10 V at ss and -40 °C with the reference sizes and pushes the load into triode.
     - high
     - A PMOS bleed feeds most of the input current, so the load carries 10 uA of the 40 uA. The follower has its own pocket with its body on its source. designs/frontend/sizing.py holds VDDA - VGS(in) - VGS(sf) >= VSD,sat(load) + 0.1 V and 50 mV of saturation margin for every device at every corner of the limits file and at both supplies, and stops naming the device and corner where it cannot. The budget closes with the DC feedback from OUT, so the cascode-node feedback is not needed (10 mV to spare at ss_cold and 1.62 V, from make size on the first-cut sizes).
     - tests/test_headroom.py and tests/test_sizing.py (a follower at 100 uA fails on the load headroom at ss_cold@1.62). The quiescent and pulse benches of the channel at ss_cold and 1.62 V come with the shaper (step 4).
   * - 2
     - Phase margin at 500 fF with Rf inside the loop. The feedback factor lags between its pole near 1.4 MHz and zero near 57 MHz, which costs about 15° with the reference's gain-bandwidth.
     - high
     - The sizing script budgets the loop with Rf in the feedback factor at every corner and both detector capacitances (step 3). The first cut aims for about twice the reference's gain-bandwidth.
     - benches/frontend/loop.sp with phase_margin_500 and phase_margin_250, and the sizing check's phase margin line (step 3). Listed as pending until then.
   * - 3
     - The loop cannot be broken in the flat extracted netlist, because Cf and Rf sit inside the cell and IN is one net.
     - high
     - The preamplifier cell has an FB pin at the input end of Cf and Rf, joined to IN by the channel. Benches join FB to IN with a 0 V source.
     - designs/frontend/xschem/preamp.sch and the preamp LVS in signoff/frontend.toml. The Tian probe between FB and IN comes with the loop bench (step 3).
   * - 4
     - The calibration capacitor moves by about ±17 % between the cap corners, so a CAL step misstates every charge-referred figure.
     - medium
     - Benches inject an exact charge as a 0.5 ns ideal current pulse into IN. The calibration path is reported on its own as cal_ratio.
     - benches/frontend/preamp_pulse.sp injects the exact charge. cal_ratio comes with the calibration capacitor (step 4).
   * - 5
     - ngspice reports some BSIM capacitances with a negative sign and without overlap and junction parts, and a NaN can pass a check written as abs(p - s) > tol.
     - medium
     - The first-cut sizing reads the gate and drain capacitances from a small-signal run of each device at its operating point, with the junction areas of the kit's symbols, instead of the operating-point values. The sizing record and every figure are refused when they hold NaN or infinity. The tables store positive physical values (step 2).
     - tests/test_netlist.py (NaN in the record) and tests/test_spice.py (NaN and infinite printed figures). The table test against an AC run comes with the tables (step 2).
   * - 6
     - Noise tables mispredict the input device, because the flicker exponent of nfet_01v8 is 0.84 and the thermal noise depends on VDS.
     - medium
     - Flicker is stored at every decade from 1 kHz to 1 GHz and the noise sub-grid has VDS of 0.2, 0.5 and 0.9 V.
     - The noise test against a direct .noise at 10 MHz and 100 MHz (step 2).
   * - 7
     - Halving the input width raises ENC by only 15 to 19 %, which stays under the 400 e- of enc_250, so that row cannot catch the fault.
     - medium
     - The sizing check compares the ENC of the built netlist with the sized prediction at 5 %. A tighter project ENC row is not adopted, because it would be tuned to the fault.
     - The input_half_width fault on make check-sizing (step 3). Listed as unbuilt:input_half_width until then.
   * - 8
     - With the deep n-well removed from a preamplifier whose NMOS all sit in pockets, the GNDA tap becomes the substrate contact and LVS still matches.
     - low
     - A VSS substrate ring surrounds the pockets inside the preamplifier cell, and VSS is a preamplifier port, so GNDA and VSS short without the deep n-well.
     - The no_dnw_input fault on lvs in signoff/frontend.toml.
   * - 9
     - A pending wildcard hides regressions, because a row once met can fail again under the same wildcard with a green CI.
     - medium
     - signoff/pending holds exact keys from the first run on and drops each key when its item passes.
     - signoff/pending, printed by CI.
   * - 10
     - Sign-off time on two cores, with about 1,700 transients for the Monte Carlo rows at a bisection per threshold.
     - high
     - Each threshold sample is one transient with a graded train of pulses, and each yield sample one train, one noise, one AC and one operating point run.
     - The recorded bench times and the CI duration (step 4 and step 5).
   * - 11
     - Laying out before sizing would redo the layout and the fault patches at re-sizing.
     - low
     - The preamplifier topology is fixed by this review, and designs/frontend/layout/preamp.py reads every size from build/sizing/frontend.json, so a re-sizing regenerates the layout.
     - tests/test_layout_preamp.py (the generator draws from a sizing record and fails naming a missing size). The re-sized preamplifier passing DRC and LVS comes with step 3.

2. Findings during the work
===========================

The table below holds the faults that were found in the plan or the kit while the preamplifier was built.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - ngspice leaves the temperature coefficient of sky130_fd_pr__res_xhigh_po out, because the kit gives the body as a voltage-dependent expression and the model's tc1 of -2.47e-3/K is not applied to it. A 50 kOhm segment reads 50.01, 50.02 and 50.00 kOhm at -40, 27 and 85 °C, where the coefficient gives about +16 % and -14 %. Every corner figure that depends on Rf (the Rf Cf decay, the loop's feedback zero and the Rf noise) is therefore simulated at the room-temperature value.
     - medium
     - Not mended in the kit. The sizing of the next step computes Rf at each corner temperature by hand and budgets the loop and the noise with it, so that the margin covers the real resistor.
     - The sizing check's phase margin and ENC lines at the corners (step 3). Until then only the room-temperature Rf is simulated.
