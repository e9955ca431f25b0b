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
     - The follower has its own pocket with its body on its source, and the load is a short PMOS near weak inversion (36/0.25 µm at gm/ID 14.5). designs/frontend/sizing.py sizes every device from the gm/ID tables and holds VDDA - VGS(in) - VGS(sf) >= VSD,sat(load) + 0.1 V and 50 mV of saturation margin for every device at every corner of the limits file and at both supplies, and stops naming the device and corner where it cannot. The budget closes with the DC feedback from OUT at all six corners, with 30.7 mV to spare on the load headroom at fs_cold and 1.62 V (from make size of 2026-12-23). The bleed no longer carries most of the input current (finding 13).
     - tests/test_headroom.py and tests/test_sizing.py (a follower at 100 uA fails on the OUT level at ss_hot@1.62, and a load at gm/ID 8 and L = 1 µm fails first on the load headroom at fs_cold@1.62). The quiescent and pulse benches of the channel at ss_cold and 1.62 V come with the shaper (step 4).
   * - 2
     - Phase margin at 500 fF with Rf inside the loop. The feedback factor lags between its pole near 1.4 MHz and zero near 57 MHz, which costs about 15° with the reference's gain-bandwidth.
     - high
     - The sizing predicts the loop with Rf in the feedback factor at every corner and both detector capacitances, by a nodal model of the preamplifier built from the tables (klover_sizer/network.py), with the stated 15 fF shaper load at OUT and once more with the wiring of the drawn layout (finding 14). The cascode carries most of the input current so that the pole at X stays near 1.7 GHz (finding 13). On the extracted cell the worst phase margin is 62.95° at 500 fF and 60.66° at 250 fF, both at ss_hot_lowrc and 1.8 V (signoff run signoff/frontend.toml of 2026-12-23).
     - benches/frontend/loop.sp (Tian probe between FB and IN) with phase_margin_500 and phase_margin_250 at every corner and supply, the phase margin lines of make check-sizing (within 0.4° of the sizing at tt), and tests/test_sizing.py (the loop against a hand model of two nodes, the follower and beta(s), within 15 % in crossover and 5° in margin).
   * - 3
     - The loop cannot be broken in the flat extracted netlist, because Cf and Rf sit inside the cell and IN is one net.
     - high
     - The preamplifier cell has an FB pin at the input end of Cf and Rf, joined to IN by the channel. Benches join FB to IN with a 0 V source.
     - designs/frontend/xschem/preamp.sch and the preamp LVS in signoff/frontend.toml. benches/frontend/loop.sp places the Tian probe between FB and IN, and tests/test_loop_bench.py holds the probe to hand values on two known loops, one of them bidirectional.
   * - 4
     - The calibration capacitor moves by about ±17 % between the cap corners, so a CAL step misstates every charge-referred figure.
     - medium
     - Benches inject an exact charge as a 0.5 ns ideal current pulse into IN. The calibration path is reported on its own as cal_ratio.
     - benches/frontend/preamp_pulse.sp injects the exact charge. cal_ratio comes with the calibration capacitor (step 4).
   * - 5
     - ngspice reports some BSIM capacitances with a negative sign and without overlap and junction parts, and a NaN can pass a check written as abs(p - s) > tol.
     - medium
     - The first-cut sizing reads the gate and drain capacitances from a small-signal run of each device at its operating point, with the junction areas of the kit's symbols, instead of the operating-point values. The sizing record and every figure are refused when they hold NaN or infinity. The tables store each capacitance as its physical derivative with the overlap and junction parts added to the BSIM4 values (klover-sizer device tables, section 5), and refuse a table holding NaN or infinity.
     - tests/test_netlist.py (NaN in the record), tests/test_spice.py (NaN and infinite printed figures), and tests/test_lookup.py (every stored capacitance against an AC run, and tables holding NaN refused). cdb at 0.36 mA misses the AC run by 6.4 % and is listed on signoff/pending.
   * - 6
     - Noise tables mispredict the input device, because the flicker exponent of nfet_01v8 is 0.84 and the thermal noise depends on VDS.
     - medium
     - Flicker is stored at every decade from 1 kHz to 1 GHz and the noise sub-grid has VDS of 0.2, 0.5 and 0.9 V.
     - tests/test_lookup.py compares the white and flicker parts of one device with a direct .noise at 10 MHz and 100 MHz, on a VGS node of the noise grid and between two, within 2 %.
   * - 7
     - Halving the input width raises ENC by only 15 to 19 %, which stays under the 400 e- of enc_250, so that row cannot catch the fault.
     - medium
     - The sizing check compares the ENC of the built netlist with the sized prediction at 5 %. A tighter project ENC row is not adopted, because it would be tuned to the fault. The sized input (96/0.15 µm at 50 uA) sits above its capacitive match at 6 ns and 250 fF, so halving it lowers the ENC. At the worst corner, ss_hot_lowrc at 1.62 V, ENC behind the ideal CR-RC² goes from 307.7 e- to 285.0 e- at 250 fF (-7.4 %) and from 477.8 e- to 468.7 e- at 500 fF (designs/frontend/check/half_width.py of 2026-12-23). enc_250 alone could not have caught the fault, because the halved input stays under 400 e- at every corner and is even lower than the full one. The check at tt sees ENC 4.5 to 4.6 % under its prediction at 250 fF and 1.1 to 1.2 % over it at 500 fF, inside the 5 % line. The check therefore also compares the thermal and the flicker part of the input device's ENC (finding D3), and the halved input moves its flicker part by +26.9 to +35.1 % (make check-sizing on a copy with the patch, 2026-12-23).
     - input_half_width on make check-sizing with says = ``"FAIL enc_"`` is caught on enc_in_flicker_250_e and enc_in_flicker_500_e at both supplies (signoff run signoff/frontend.toml --only faults). The same patch is also caught as input_half_width_gm on the check's in.gm line (-6.4 % at tt and -5.8 to -8.3 % over the locked corners).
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
     - tests/test_layout_preamp.py (the generator draws from a sizing record and fails naming a missing size). The preamplifier re-sized by the tool (L of 0.15 to 1 µm, 2 to 22 fingers) passes DRC, LVS and extraction with no change to designs/frontend/layout/preamp.py (signoff run signoff/frontend.toml).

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
     - The kit's combined model set, which signoff loads, gives the body of sky130_fd_pr__res_xhigh_po as a voltage-dependent expression, and ngspice applies neither the card's temperature coefficient (tc1 = -1.47e-3 - 5e-7·rs, tc2 = 2.7e-6) nor thermal noise to such a body, so a segment reads the same at -40, 27 and 85 °C (50.01, 50.02 and 50.00 kOhm for a 50 kOhm segment). The older ngspice set applies the coefficient, and its generic call gives +11.0 % at -40 °C and -7.6 % at 85 °C against 27 °C (R4). Every corner figure that depends on Rf (the Rf Cf decay, the loop's feedback zero and the Rf noise) and on the shaper's resistors is therefore simulated at the room-temperature value.
     - medium
     - Not mended in the kit. The sizing computes Rf at each corner temperature by hand from the older set's ratios and budgets the loop and the noise with it. The noise bench scales its noise-only elements for Rf and the shaper's resistors by the same ratios at the corner's temperature, read from the deck.
     - The sizing record holds, beside each figure, the phase margin and ENC with Rf at its corner temperature by hand (pm_500_rf_temp_deg, enc_250_rf_temp_e). At ss_hot_lowrc and 1.8 V the hand Rf lowers the predicted margin at 500 fF from 71.9° to 69.4° without wiring and from 63.6° to 61.1° with it (make size), so the 62.95° measured there stands for about 60.5° of the real resistor. The loop and pulse rows see the room-temperature resistors. The row enc_250_tempco runs the noise bench with every segment of the extracted channel scaled to its corner temperature.

   * - 13
     - A bleed that feeds most of the input current starves the cascode. With 35 of 40 uA in the bleed, the cascode ran at 4.7 uA and the pole at X fell to about 230 MHz, which cost about 14° at the crossover, and the loop had 31° of margin at 500 fF on the schematic (benches/frontend/loop.sp at tt).
     - high
     - The tool-sized preamplifier biases the cascode for 30 of the 50 uA and the bleed for 20 uA (27.1 of 47.1 uA through the benches' mirrors at tt and 1.8 V, from make size), so the pole at X stays high. The short load (L = 0.25 µm) then sets an open-loop gain of 60 to 77, which keeps the dominant pole at 58 to 86 MHz and costs the preamplifier about 45 % of its 1/Cf charge gain (39.8 mV/fC at tt, 1.8 V, on the extracted cell, signoff run signoff/frontend.toml of 2026-12-23).
     - phase_margin_500 and phase_margin_250 on the extracted cell, and the charge gain in make check-sizing and the preamp_gain row.
   * - 14
     - The drawn layout adds about 20 fF at X (mostly to GNDA), 8 fF at Y, 17 fF at OUT and 6 fF at IN, which took 7 to 9° of phase margin from the schematic's figure.
     - high
     - The sizing predicts the margins once more with this wiring to AC ground, read from the extracted netlist of the same floorplan, and the sizes were chosen on that figure. At ss_hot_lowrc and 1.8 V it predicts 63.6° against 62.95° measured on the extracted cell at 500 fF (benches/frontend/loop.sp in signoff run signoff/frontend.toml of 2026-12-23).
     - pm_500_wired_deg and pm_250_wired_deg in the sizing record against the phase margin rows (klover-sizer charge preamplifier, section 6).
   * - 15
     - A small-signal model that takes the tables' cdb as the drain's capacitance to the body puts 15 to 45 % too much capacitance on each drain, because the model's drain-body and drain-source transcapacitances differ in saturation. It also leaves out the lag of the drain current (the kit's models put 40 % of the channel charge on the drain), which was worth 2 to 3° at 100 MHz in this loop.
     - medium
     - klover_sizer/network.py places cdd - cgd from drain to body, so that a drain with its other terminals grounded sees cdd, and a drain transcapacitance of 0.4 (cgs - cgd). The loop then agrees with ngspice within 0.4° and 0.5 % in crossover at tt.
     - make check-sizing (phase margin and crossover lines) and tests/test_network.py (the transcapacitance's lag by hand).

   * - 16
     - A pseudo-resistor of two diode-connected PMOS in the VDDA well, across the shaper's first stage, lets the well's junction leakage lift the middle node and A1 to VDDA, and the operating point of the schematic put A1 at 1.8 V and O1 at 3 mV.
     - high
     - The two PMOS sit in a well of their own on the middle node P1, with gate and source on P1 and the drains on A1 and O1 (designs/frontend/layout/shaper.py keeps the well 1.27 µm from the loads' well). A1 and O1 then settle together at the first stage's VGS (0.679 V at tt and 1.8 V).
     - The pair has since been replaced by the biased NMOS pseudo-resistor of finding 23, whose body is VSS. The channel's SHOUT baseline sits at 0.685 V at tt and 1.8 V on the schematic against 0.685 V predicted (make size and benches/frontend/pulse.sp in tests/test_channel.py, runs of 2026-12-23).
   * - 17
     - The drawn channel slowed the shaped pulse by about 1.4 ns against the schematic (POUT carries 22 fF of wiring, A1 to A3 4 to 7 fF each, and the wiring across each feedback capacitor adds 18 to 21 % of its design value). With the first shaping time constant of 1.2 ns the extracted channel peaked at 11.06 ns at ss_hot, 500 fF and 1.62 V.
     - high
     - The shaping time constant is 0.7 ns, the feedback MIMs are drawn smaller by the wiring across them, and the sizing predicts the peaking time once more with the extracted wiring (peaking_500_wired_ns). The extracted channel now peaks at 8.99 ns at worst, at ss_hot, 500 fF and 1.62 V (signoff run signoff/frontend.toml of 2026-12-23).
     - The peaking_time row on the extracted channel at every corner, supply and detector capacitance.
   * - 18
     - Pseudo-resistor devices of 1 × 1 µm add their capacitance across the first stage's 5 fF feedback capacitor and took 15 % of the channel's gain (63.2 against 74.4 mV/fC predicted without them).
     - medium
     - The devices are of the least width and a short length (0.42 × 0.5 µm), and klover_sizer/network.py models them with their capacitances from the 1 µm table.
     - The gain line of make check-sizing (within 0.1 % at tt, make check-sizing of 2026-12-23).
   * - 19
     - ngspice gives the shaper's xhigh_po resistors no thermal noise either (R1), and each chain is worth 40 to 60 e- of the channel's ENC at tt, so the noise bench would read about 10 % low without them.
     - medium
     - benches/frontend/noise.sp adds a noise-only element across each shaper resistor chain, with the chain's value read from a replica at the corner and scaled by hand for the temperature, as it does for Rf.
     - The ENC line of make check-sizing against the sizing's prediction, which carries every resistor's noise (4.7 % over the prediction at tt and 1.8 V against 5 % allowed, make check-sizing of 2026-12-23).
   * - 20
     - The benches bias the channel from diode-connected kit devices fed by ideal currents. Their noise reaches the channel through the mirrors and raises ENC at 250 fF from 306.1 to 346.6 e- at tt on the schematic, which at the worst corner would pass the 400 e- of enc_250.
     - high
     - The noise bench holds the bias lines with 1 nF, standing for the filter of the bias cell, which is not built yet. The bias cell must filter its lines as well as this.
     - unbuilt:bias on signoff/pending until the bias cell exists, and doc/channel_datasheet.rst.
   * - 21
     - The kit models both devices in L bins that start at 0.18, 0.25, 0.5, 1, 2 and 4 µm, and away from tt and 27 °C the bins do not meet. Across 0.18 µm the PMOS current at ff and -40 °C steps by up to 340 % and its gds by 370 %, the NMOS current at ss and 85 °C by 96 %. Twelve L nodes with linear interpolation then blended two bins below every edge, and 360 random off-grid points in moderate and strong inversion missed ngspice by up to 150 % in ID/W, 7.5 % in gm/ID and 155 % in gm/gds.
     - high
     - Each bin edge carries a second L node 0.1 nm below it and no lookup interpolates across the pair. 41 L nodes crowd at the lower end of each bin, VDS runs in 50 mV steps to 0.4 V, VGS in 50 mV steps, and every axis is interpolated with four-point cubics (klover-sizer device tables, section 2). The largest misses at the same points fell to 2.8 %, 0.6 % and 4.0 %.
     - tests/test_lookup_offgrid.py (360 points against one ngspice run, three listed misses on signoff/pending), tests/test_tables.py (a node below every bin edge) and tests/test_interpolation.py (no tap across an edge).
   * - 22
     - The plan holds the high-pass corner of DIN below 1 kHz at every corner and asks DIN to settle within 0.5 mV of VBL in 1 ms. A biased pseudo-resistor pair (an NMOS and a PMOS of 0.42/8 µm, each gate held by a 0.42/1 µm replica diode carrying 0.136 nA from VBL) on 275 fF gives 303, 598 and 844 MOhm at -40, 27 and 85 °C, so a corner of 1907 Hz at -40 °C, and settles from 0.3 V off in 0.48 to 0.50 ms at -40 °C but 1.22 to 1.58 ms at 85 °C (python designs/frontend/studies/pseudo_settle.py, tt, gmin 1e-18 S). Below about 2 UT the settling is the linear tail of the small-signal time constant, so the two rules leave a window of about 1.25 in resistance against a spread of 2.8 over temperature at a fixed bias current.
     - high
     - The discriminator sets DIN to VBL with a reset switch during a power-up pulse from VDDD, and sizes the pseudo-resistor for a corner below 1 kHz at the corner of least resistance, so that after the pulse it only holds DIN against leakage. A bias current that rises with temperature is the other way out, and is not planned.
     - benches/frontend/startup_disc.sp on the extracted disc cell at every corner and supply, as the rows disc_startup_offset and disc_startup_time of signoff run signoff/frontend.toml (0.209 mV and 0.564 ms at worst, both at tt and 1.62 V, run of 2026-12-23).
   * - 23
     - The shaper's first stage is held by an unbiased pseudo-resistor pair (two 0.42/0.5 µm PMOS in their own well). After a supply ramp of 10 µs from 0 V with the input held at 0.6 V and gmin of 1e-18 S, A1 and O1 still read 0.622 V and 1.635 V at 3 s at tt, against an operating point of 0.678 V and 0.679 V, so SHOUT sits at its rail for seconds after power-up. At ss_hot, where the junctions leak more, they are settled by 0.1 s (python designs/frontend/studies/shaper_startup.py --corner tt and --corner ss_hot).
     - high
     - The first stage is held by a biased NMOS pseudo-resistor (1/1 µm, body on VSS) from A1 to O1, whose gate a replica diode (2/0.5 µm, two fingers) holds one VGS above O1, fed with 0.1 nA from VB_PR through a 0.42/4 µm PMOS as in the discriminator. After the ramp A1 always lies 0.8 to 1.2 V under O1, where the pseudo-resistor conducts exponentially, and O1 meets A1 within 1 mV by 0.17 ms at every corner and supply on the extracted shaper. The cure costs noise. The pseudo-resistor's kT/C on the 5 fF feedback capacitor (about 0.9 mV rms on O1) lies below its corner of about 50 kHz at tt, and the shaper is DC coupled from O1 on, so it reaches SHOUT whatever the resistance as long as that corner stays above the 1 kHz where ENC is integrated. With the 35 uA input of that time the predicted enc_250 rose from 295.3 to 305.5 e- at tt and 1.8 V, and the extracted channel read 396.0 e- at ss_hot_lowrc and 1.62 V against 379.7 e- with the unbiased pair (finding 25 gives today's input). Other cures were tried and recorded (designs/frontend/studies/shaper_startup.py with --i-pseudo, --pr-w, --pr-l, --rep-w and --c-first-side, each at every corner and supply). A replica current of 20 pA settles by 0.38 ms and costs 9.1 e-, 10 pA by 0.77 ms and 7.7 e-, and 4 pA leaves O1 151 mV off at 1 ms at tt. A pseudo-resistor of 1/4 µm with a replica of 6/0.5 µm costs 11.0 e- at 0.1 nA and takes 1.4 ms at 20 pA. A first feedback capacitor of 10 fF halves the gain (74.4 to 47.0 mV/fC) and costs 57 e-. A reset switch fails on its own. An NMOS switch puts a junction to VSS on A1, and the operating point moves to A1 0.287 V and O1 1.731 V at tt. A PMOS switch in the pair's well left O1 26 mV low after RST fell and drifting away, and 16.9 mV with a dummy.
     - benches/frontend/startup_shaper.sp on the extracted shaper at every corner and supply, as the rows shaper_startup_offset (O1 against A1 at 1 ms, 0.489 mV at worst at ss_hot_lowrc and 1.62 V, where junction leakage through the pseudo-resistor holds it) and shaper_startup_time (0.172 ms at worst at ss_cold and 1.62 V) of signoff run signoff/frontend.toml of 2026-12-23. tests/test_startup_shaper.py runs the bench on the schematic at every corner and shows that without the replica current O1 is still 1150 mV off at 1 ms. The enc_250 and enc_250_tempco rows judge the noise (370.7 and 379.2 e- at worst, signoff run signoff/frontend.toml of 2026-12-23).
   * - 24
     - The discriminator sized for its offset alone (a 4 µA tail and a mirror load of 12 × 1.5 µm on each side) did not fire on 1 fC over a 0.7 fC threshold. On the schematic channel at tt the DIN pulse stays over that threshold for about 3.5 ns, and in that time O1 rose from 0.357 to 0.495 V at 1.8 V, against about 0.75 V where the second stage trips. The load's gates put about 170 fF on D1 against a load gm of 31 µS, and O1 had to climb the pair's whole VDS on a few microamperes. The cell fired from 1.4 fC at 1.62 V and 1.8 fC at 1.8 V, and OUT fell 12 ns after a 3 fC pulse.
     - high
     - The tail carries 20 µA, the mirror load is two fingers of 1 × 0.5 µm, and the second stage's PMOS is one finger of the load's size at the load's current density (5 µA), so it trips where O1 meets D1 and loads O1 with a single gate. The offset rose from 2.6 to 4.5 mV (0.071 fC at worst, against 0.1 fC) and the current from 8 to 24 µA. The schematic cell now fires on 1 fC at every corner and supply, at worst 2.63 ns after DIN crosses the threshold, and from 0.78 to 0.92 fC (designs/frontend/studies/disc_firing.py of 2026-12-23).
     - designs/frontend/studies/disc_firing.py on the schematic channel (klover-sizer discriminator, section 8), and the delay, offset and current lines of make check-sizing (delay at tt predicted 2.22 ns against 2.25 ns on the cell at 1.8 V, make check-sizing of 2026-12-23).
   * - 25
     - enc_250 read 405.4 e- at ss_hot_lowrc, 1.62 V, with every xhigh_po segment at its 85 °C value.
     - medium
     - Input current 50 µA, bleed 20 µA at L = 2 µm.
     - Row enc_250_tempco (379.2 e- at worst).

3. Second review of the plan
============================

The cases below were found by reading the plan and the specification. Each was checked against the plan and the sizing record, and the rows below give the project's fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The corner-crossing study ran only the shortest bench, which for the channel is the quiescent point. It cannot see the phase margin fall where low R and C move the feedback zero up while slow devices lower the gain-bandwidth.
     - high
     - The study runs the short form of the bench of every binding row at each crossing, at both supplies and at each detector capacitance of the row, with one nominal threshold run in place of the Monte Carlo row. Its decks load the device, R and C parameter files separately and print Rf and Cf.
     - designs/frontend/studies/crossings.py runs the short forms of the pulse, noise, linearity and loop benches at ff devices with low R and C at 85 °C, and at sf devices at 85 °C, with every xhigh_po segment scaled by 0.924, at both supplies and each detector capacitance (klover-sizer pixel channel, section 7). The full study over every crossing stays listed as study:corner_crossings. The worst crossing found so far is locked as ss_hot_lowrc (R2).
   * - S2
     - Taking the DC feedback from the cascode node as the headroom fallback puts OUT one follower VGS below the input VGS, near 0 V at ss_cold, so the sink has no voltage and OUT cannot swing down by 0.29 V at 4 fC.
     - high
     - The fallback is an nfet_01v8_lvt follower with Rf still from OUT. klover_sizer/headroom.py holds OUT at least VDS,sat(sink) + 0.35 V above GNDA at every corner and supply and fails with its own message naming the corner. The sizing record has OUT at 0.633 to 0.730 V with the sink's VDS,sat at 0.119 to 0.178 V, so the rule has 105.9 mV to spare at ss_hot and ss_hot_lowrc (from make size). An operating point of the schematic at ss_cold and 1.62 V with Rf moved to the cascode node puts OUT at 55 mV, against 714 mV as built (tests/cases/fallback_out_level.sp).
     - tests/test_headroom.py (OUT 1 mV under its rule, and the worst pick between OUT and the load headroom in both orders) and tests/test_sizing.py (the fallback's OUT under the rule at ss_cold, and a follower at 100 uA that stops the sizing on the OUT level at ss_hot@1.62). The tool-sized record keeps OUT 93.6 mV above its rule at ss_hot and 1.62 V (make size), and the shaper's coupling level and stage swings are held at every corner by the same sizing.
   * - S3
     - A sensor bench that trims at its own supply hides the supply error, which is about 3 °C at 27 °C for 1 % of mirror current between 1.62 V and 1.8 V.
     - high
     - One trim value a sample, taken at 27 °C and 1.8 V, converts the output at both supplies. The trimmed_error bench runs the trim point at 1.8 V inside the deck and the sweep at the row's supply.
     - The trimmed_error bench of the sensor (step 6), listed as unbuilt:tempsense.

4. Review of the amendments
===========================

The rows below hold the five faults that a reading of the amended plan, with one-device runs on the combined models, showed. Each was run again here where a run could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice gives the combined card's xhigh_po body no thermal noise. Four segments of 6.81 µm read 200.1 kOhm and 3.85 nV/√Hz at 1 MHz, against 57.6 nV/√Hz for an ideal 200 kOhm (tests/cases/rf_noise.sp at tt). On the extracted preamplifier at tt and 1.8 V with 250 fF, OUT carries 15.1 nV/√Hz at 1 MHz with the kit's Rf and 59.3 nV/√Hz with the segments made ideal (tests/cases/preamp_rf_noise.sp), so the missing part is 57.4 nV/√Hz, which is 4kT/Rf through Rf. Left out, this would make the signed-off ENC read about 100 to 135 e- low.
     - high
     - Every noise deck adds Rf's noise at IN as a noise-only element (an ideal resistor of Rf's corner value with a noiseless VCCS of -1/R), and the leakage's shot noise the same way.
     - tests/test_rf_noise.py compares both decks with 4kT/R by hand and fails once the kit's Rf gives more than 10 % of 4kT/R, so that the added element is dropped when the kit is mended. The noise bench and the sizing check's ENC line come with the shaper and the tool-sized preamplifier (steps 3 and 4).
   * - R2
     - Rf spans 170 to 230 kOhm and Cf 11.6 to 16.75 fF over the R and C corners, so the feedback zero spans 41 to 81 MHz, and the worst phase margin lies at ss devices with low R and C at 85 °C, which the first four corners did not hold.
     - high
     - The crossing is locked as ss_hot_lowrc, so every row runs there in CI. Study decks load the R and C parameter files apart from the devices and print Rf and Cf.
     - The phase_margin_500 row at ss_hot_lowrc, the worst corner of the row (62.95° at 1.8 V on the extracted cell, signoff run signoff/frontend.toml of 2026-12-23). The preamp_gain and preamp_rise rows run there too.
   * - R3
     - A trim at 1.8 V puts the whole supply error on one side at 1.62 V, where 1 % of output change is 2.3 to 3.6 °C and 0.18 mV of amplifier offset is 1 °C.
     - high
     - The sensor sizing holds the output change between the supplies to 0.25 % or less at every corner, with a line in its sizing check.
     - The trimmed_error rows at 1.62 V and the sensor's sizing check (step 6), listed as unbuilt:tempsense.
   * - R4
     - The kit finding first quoted the older set's fixed-width subcircuit (64.0, 57.7 and 53.4 kOhm), where its generic call gives 81.7, 73.6 and 68.0 kOhm at -40, 27 and 85 °C. A budget on 57.7 kOhm would draw Rf 27 % long, and the missing coefficient hides about 1.9° of phase margin at 85 °C.
     - medium
     - Rf is budgeted with +11.0 % at -40 °C and -7.6 % at 85 °C, and the sizing aims for 62° at the 85 °C corners.
     - The sizing record's Rf per corner, and the phase margin rows at ss_hot (78.7° at 500 fF and 1.8 V) and ss_hot_lowrc (62.95°) on the extracted cell (benches/frontend/loop.sp in signoff run signoff/frontend.toml of 2026-12-23). Finding 12 is corrected with the shaper (step 4).
   * - R5
     - The NMOS threshold is higher at fs than at ss, so the least headroom lies at fs and -40 °C. The first-cut sizes stop there with "load headroom at fs_cold@1.62: 82.1 mV of margin, 100 mV needed".
     - high
     - fs_cold is a locked corner. The tool-sized load (36/0.25 µm at 30 uA) leaves 30.7 mV to spare at fs_cold and 1.62 V (make size of 2026-12-23).
     - tests/test_sizing.py (a load at gm/ID 8 and L = 1 µm fails first at fs_cold@1.62 and never at 1.8 V) and tests/test_headroom.py (a load 1 mV past the limit at fs_cold).

5. Review of the discriminator and bias amendments
==================================================

The findings below are those of the review of the discriminator and bias amendments. The table gives the project's fix and the test or run that covers each, or the issue in which the cover is still to be built.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D0
     - A comparator held against a global VTH would carry the shaper's baseline spread (8.26 mV rms at SHOUT) and gain spread together with its own offset.
     - high
     - The discriminator is AC coupled. Cc (14.74 µm MIM, 442 fF) takes SHOUT to DIN, DIN is held at VBL and compared with VTH. designs/frontend/disc.py sizes the input pair for an offset of 0.1 fC or less at the lowest SHOUT gain of the threshold corners, and predicts 4.32 to 4.62 mV, or 0.057 to 0.071 fC (make size of 2026-12-23).
     - The offset line of make check-sizing against 200 fixed-seed pairs in one operating-point run (4.41 mV sampled against 4.49 mV predicted at tt and 1.8 V, make check-sizing of 2026-12-23), tests/test_disc.py (Pelgrom against one sampled size) and tests/test_check.py (a factor of 2 and √2 too low fail). The threshold bench on the extracted channel waits for issue 17.
   * - D1
     - A bias filter sized by its corner alone takes the channel's gain through the mirrored device's Cgd.
     - high
     - Planned with the bias cell: each filter is modelled with the mirrored device's Cgd and held to 1 % of the gain.
     - Issue 16, listed under unbuilt:bias.
   * - D2
     - The CI budget rested on a wrong cost per transient.
     - high
     - The threshold bench bisects seven 40 ns transients inside one run.
     - Issue 17, listed under frontend:spec:threshold_dispersion.
   * - D3
     - The whole noise of the input device cannot show the half-width fault.
     - medium
     - make check-sizing compares the thermal and the flicker part of the input device's ENC with the sizing at 10 % each, at 250 fF and 500 fF and at tt and both supplies (enc_in_thermal_250_e, enc_in_flicker_250_e, enc_in_thermal_500_e, enc_in_flicker_500_e). The sizing enters the input's sth and sfl from the tables as two noise sources of its nodal model, and the check's ENC deck reads the 1overf generator and the other generators of the device from ngspice's noise summary.
     - The input_half_width fault, caught on enc_in_flicker_250_e (+31.8 %) and enc_in_flicker_500_e (+38.2 %) at tt and 1.8 V (signoff run signoff/frontend.toml --only faults), with the in.gm line as a second catcher. tests/test_check.py holds each part's line just inside and just past 10 %, and tests/test_enc_parts.py refuses a missing or garbled part in the record and in the simulation, holds the noise summary to V rms and the parts to the model's whole input share, and compares the simulated flicker part with a closed form of the CR²-RC² weighting within 10 %.
   * - D4
     - A 40 % window on a spread from 20 samples passes a factor of 2.
     - medium
     - The offset line compares with 200 samples of an operating point at 25 %.
     - klover_sizer/check.py (disc.offset_mv) and tests/test_check.py, which fail a prediction 2 times high, 2 times low and √2 too low against the same samples, and tests/test_mismatch.py for the coefficients.
   * - D5
     - DIN takes seconds to settle, and the default gmin hides it.
     - medium
     - DIN is joined to VBL by a reset switch on RST at power-up (finding 22), and held afterwards by a pseudo-resistor biased from a replica diode, predicted at 621 MOhm to 1.44 GOhm, a corner of 253 to 585 Hz (make size).
     - tests/test_disc.py (the corner against C over the simulated conductance of the pseudo-resistor). The disc start-up rows hold DIN within 0.209 mV of VBL at 1 ms and settle it within 0.564 ms on the extracted cell at every corner (signoff run signoff/frontend.toml of 2026-12-23). The shaper's start-up rows are given in finding 23.

6. Device tables against held-out points
========================================

The findings below are those of the review of the device tables against held-out points (H1), and two that the operating-point lines of the sizing check found when they were first run at every locked corner (H2 and H3).

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The kit's corner cards shift each device's threshold by sw_vth0 times factors in 1/l, 1/w and 1/(w·l) of the instance's whole width, and the tables hold one instance of two fingers. A 1 µm single-finger NMOS at ss and 85 °C missed its table by +10.0 % in ID/W, and nothing in CI could see it, because the off-grid test drew the table's own instance and the sizing check ran at tt alone.
     - high
     - Each table header holds the delvto expression of the kit's subcircuit and the corner's parameters, read from the cards at table build (klover-sizer device tables, section 10). Every lookup, inverse lookup and sizing call takes the device's whole width and moves VGS by the difference of delvto between the device and the table's instance. The sizing applies the shift of each device's own width at every corner. The predicted figures moved by at most 1.8 % (fc_500_hz at fs_cold and 1.62 V), and the discriminator's pseudo-resistor, whose replica is twice its width, by 12.8 % at fs_cold (make size).
     - tests/test_lookup_width.py (288 points on 1 µm × 1 and × 8 and 3 µm × 1 and × 22 devices at ss_hot, ff_cold and fs_cold, a hand value of the card's expression, and exactly zero at tt) and tests/test_cards.py (garbled and missing headers refused). The largest ID/W miss fell from 21.6 % to 1.62 % (fs_cold). make check-sizing compares id, gm and vgs of every preamplifier and shaper device and of the discriminator's pair, load, tail and sink at every locked corner and both supplies, within 0.7 % of the sizing.
   * - H2
     - The benches' bias diodes took their sizes as expressions ({l_load}), which ngspice evaluates to a hair under the value. A size on one of the kit's bin edges (L = 0.25 µm, fingers of 1 or 3 µm) then selects the lower bin, and away from tt the bins do not meet (finding 21). The 36/0.25 µm load diode sat 5.7 mV low at ss_cold, and the preamplifier's load current 10.4 % under the sizing, in every bench and in the sign-off runs at ss and ff.
     - high
     - The sizing writes each bench bias device as a subcircuit with its sizes as numbers into build/sizing/frontend_params.spice (bias_bleed, bias_load, bias_sink, bias_casc, bias_sh, bias_disc, bias_pr), and every bench and check deck uses them. The drawn cells, their schematic netlists and the tables already give their sizes as numbers.
     - The load, in, casc and bleed lines of make check-sizing at ss_hot, ss_cold and ff_cold, which missed by 4 to 10.7 % before and pass within 0.4 % now.
   * - H3
     - The extracted cells hold one instance per finger, so the kit shifts each finger as a device of the finger's width, where the schematic and the sizing shift the whole width. The threshold of the extracted input (22 fingers of 3 µm at 0.15 µm) lies 4.3 mV above the schematic's at ss and 7.8 mV at fs, and that of the shaper's second and third stages (8 fingers of 1 µm at 0.5 µm) 10.2 mV above at fs. The mirrors of the benches, whose diodes are drawn whole, then carry other currents on the extracted cells than on the schematic. On the preamplifier at fs_cold and 1.62 V the extracted cell draws 43.27 µA against 40.98 µA (+5.6 %) and IN sits 11.8 mV higher, at ss_cold 40.31 µA against 41.10 µA and 3.3 mV higher, while at tt the two agree within 0.3 % and 0.1 mV (the operating-point deck of make check-sizing run once on each netlist).
     - medium
     - Not mended. The sizing and make check-sizing describe the schematic. The sign-off rows are measured on the extracted cells and met with these shifts included.
     - No test compares the sizing with the extracted cells away from tt yet. The differences above are evaluated from the cards (Table.shift at the finger width and at the whole width).
