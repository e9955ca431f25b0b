=====================================
klover-sizer pixel channel
=====================================

1. Chain
========

The pixel channel as built so far holds the charge preamplifier, an AC-coupled CR-RC² shaper and a 20 fF calibration capacitor. The discriminator that follows SHOUT is drawn and signed off as a cell of its own (klover-sizer discriminator, section 6) and is not yet placed in the channel. The channel benches put 20 fF on SHOUT in its place (section 9.1). The preamplifier is described in its own datasheet (klover-sizer charge preamplifier). In the channel its IN and FB are both joined to the channel's IN, and its OUT drives the internal net POUT.

The shaper takes POUT through the coupling capacitor cc of 15 fF and the series resistor rs of 20 kΩ to node A1. The first stage is an NMOS common source (first_in) with a PMOS current-source load (first_load) on VB_SH. CFIRST is connected from its output O1 back to A1, so the stage has a capacitive gain of CC over CFIRST, about 3. A pseudo-resistor holds A1 and O1 together at DC. It is an NMOS from A1 to O1 whose gate GPR is held by a replica diode on O1, fed with 0.1 nA from VB_PR (section 2.4). The second and third stages are the same amplifier with an input resistor and a feedback resistor in parallel with a feedback capacitor, at a time constant of 0.7 ns. The second stage takes O1 to O2 with 70 kΩ in and 120 kΩ in feedback, and the third takes O2 to SHOUT with 70 kΩ in and 100 kΩ in feedback, which gives DC gains of 1.71 and 1.43 (designs/frontend/shaper.py). The calibration capacitor cal is connected from CAL to IN, and a voltage step on CAL injects its charge at the input.

A positive charge into IN gives a negative pulse at POUT. Each of the three shaper stages inverts, so a positive charge gives a positive pulse at SHOUT.

The CR of the shaping is the preamplifier's own decay, Rf Cf = 2.8 ns (200 kΩ and 14 fF). The coupling into the first stage adds no differentiation of its own, because the pseudo-resistor puts its corner at 26 to 132 kHz over the corners (make size), far below the shaping band. The two RC stages form the RC². On the schematic their time constants are 0.56 and 0.58 ns at tt (make size), and the wiring that the layout places across the feedback capacitors brings both to about 0.7 ns in the drawn cell (section 2.2).

1.1 Cells
---------

The preamp, shaper and channel cells are drawn from the sizing record and pass DRC, LVS and extraction (signoff run signoff/frontend.toml of 2026-12-23). Their outlines are listed below (make layout).

=========  ===================  ============
Cell       Width × height       Area
           (µm)                 (µm²)
=========  ===================  ============
preamp     33.91 × 27.62        936.6
shaper     27.81 × 20.32        565.1
channel    63.62 × 27.62        1757.2
=========  ===================  ============

In the shaper, the loads are placed in a VDDA ring along the top and the drivers in a p+ ring on VSS under their right end. The pseudo-resistor and its replica are placed at the left end of the driver row, in the same ring, and the pseudo-resistor's drain meets the first driver's gate bar in metal 1 above the head of rs. GPR runs only across the replica and over to the replica source, which stands upright in a VDDA ring of its own left of the drivers, clear of IN, S and the second and third stages. These devices fill the space under the loads left of the drivers, so they add nothing to the shaper's outline. The channel labels VB_PR on the shaper's pad on the replica source's gate, as it does VB_SH on the load gates.

1.2 Runs
--------

Every figure in this document comes from one of the runs below, made with ngspice 45, signoff 1.6c and klover-sizer 0.1.0.

============================================  ==============================================================
Run                                           Gives
============================================  ==============================================================
make size                                     shaper sizes, operating points, swings and predicted channel
                                              figures at every corner and supply (designs/frontend/sizing.py
                                              and designs/frontend/shaper.py, record in
                                              build/sizing/frontend.json)
make check-sizing                             predicted against simulated on the schematic netlists, the
                                              operating points and supply currents at every corner and
                                              supply and the pulse and noise figures at tt, run of
                                              2026-12-23
make layout                                   the drawn cells and their sizes
signoff run signoff/frontend.toml             DRC, LVS, extraction and the channel benches on the extracted
                                              cells at every corner and supply, run of 2026-12-23
designs/frontend/studies/crossings.py         short forms of the benches at two corner crossings and at
                                              ss_hot_lowrc and ss_cold, with every xhigh_po segment scaled
                                              to the corner temperature (--jobs 6 --locked ss_hot_lowrc
                                              ss_cold, run of 2026-12-23)
designs/frontend/studies/shaper_startup.py    A1 and O1 of the shaper after a supply ramp from 0 V
tests/test_channel.py                         the pulse and noise benches on the schematic at tt and 1.8 V,
                                              and hand values of the peaking time and ENC
benches/frontend/noise.sp, one-off run        ENC of the schematic channel at tt and 1.8 V with the six 1 nF
                                              of the bias lines removed, run of 2026-12-23
one-off runs with the disc cell               benches/frontend/pulse.sp and benches/frontend/linearity.sp
                                              on the extracted channel with the extracted disc cell on SHOUT
                                              in place of the 20 fF, runs of 2026-12-23, not committed as
                                              benches
============================================  ==============================================================

2. Design choices
=================

2.1 Stages
----------

designs/frontend/shaper.py sizes each stage device at tt and 1.8 V for its current at the chosen gm/ID and L, in an even number of fingers of at least two. Each input device is sized at a VDS equal to its own VGS, because every stage output rests near its input level, and each load at VDDA less that level. The loads of all three stages mirror VB_SH. The stage devices are listed below.

===========  =========  ========  ======  ================  ============
Device       Type       gm/ID     L       Fingers × width   Current
                        (S/A)     (µm)    (µm)              (µA)
===========  =========  ========  ======  ================  ============
first_in     nfet_01v8  18.0      0.35    4 × 3             20
first_load   pfet_01v8  8.0       1.0     10 × 1            20
second_in    nfet_01v8  18.0      0.5     8 × 1             8
second_load  pfet_01v8  8.0       1.0     4 × 1             8
third_in     nfet_01v8  18.0      0.5     8 × 1             8
third_load   pfet_01v8  8.0       1.0     4 × 1             8
===========  =========  ========  ======  ================  ============

The NMOS sources are on GNDA and their bodies on VSS. The stage currents are in µA. The pseudo-resistor devices of section 2.4 are of fixed size.

2.2 Passives
------------

The resistors are sky130_fd_pr__res_xhigh_po_0p35 segments of 0.35 µm width in series, with their bodies on VSS, and the capacitors are square cap_mim_m3_1. Each is listed below with its nodes in the channel, its drawn size, the value it is drawn for and the value that the kit gives at tt (make size).

==========  ===========  ============  ==========  ==========
Passive     Nodes        Drawn         Drawn for   At tt
                         (µm)
==========  ===========  ============  ==========  ==========
cc          POUT, S      2.59 × 2.59   15.0 fF     15.02 fF
rs          S, A1        1 × 2.74      20.0 kΩ     20.00 kΩ
cfirst      O1, A1       1.26 × 1.26   3.95 fF     3.97 fF
rsecond_in  O1, A2       4 × 2.40      70.0 kΩ     69.96 kΩ
rsecond_fb  O2, A2       4 × 4.10      120.0 kΩ    120.11 kΩ
csecond     O2, A2       1.38 × 1.38   4.66 fF     4.67 fF
rthird_in   O2, A3       4 × 2.40      70.0 kΩ     69.96 kΩ
rthird_fb   SHOUT, A3    4 × 3.42      100.0 kΩ    100.05 kΩ
cthird      SHOUT, A3    1.55 × 1.55   5.74 fF     5.77 fF
cal         CAL, IN      3.01 × 3.01   20.0 fF     19.98 fF
==========  ===========  ============  ==========  ==========

The resistor sizes give the number of segments and the length of each. The metal 3 plate of each feedback capacitor is on the stage output, that of cc on POUT and that of cal on CAL. The feedback capacitors are drawn smaller than their design value by the wiring that the layout places across them, which the extracted channel gives as 1.05, 1.17 and 1.26 fF. CFIRST is drawn for 5 fF less 1.05 fF, and csecond and cthird for 0.7 ns over their feedback resistor less 1.17 and 1.26 fF. The kit gives cal 16.72 fF at low C and 23.64 fF at high C (make size).

2.3 Shaping time constant
-------------------------

The RC² time constant of 0.7 ns is set by the peaking_time row, at most 10 ns after layout. A first design at 1.2 ns peaked at 11.06 ns on the extracted channel at ss_hot, 500 fF and 1.62 V. The drawn channel slowed the pulse by about 1.4 ns against the schematic, because POUT carries 22 fF of wiring, A1 to A3 carry 4 to 7 fF each and more wiring lies across each feedback capacitor (klover-sizer design review findings, finding 17). At 0.7 ns, with the feedback capacitors drawn smaller, the same corner peaks at 8.99 ns with 20 fF on SHOUT (signoff run signoff/frontend.toml of 2026-12-23). It is the slowest of the locked corners and lies 1.01 ns under the limit. The discriminator's load lengthens the peaking times (section 9.1).

The shorter constant costs noise, because the series noise grows as the shaping shortens, and the shaper's own sources add to it (section 6.3). With 0.7 ns, enc_250 keeps 29.3 e- to its limit at the worst corner and enc_250_tempco 20.8 e-, so the constant is no shorter than the peaking row needs.

2.4 First stage
---------------

The first stage takes its gain from CC over CFIRST and not from a resistor ratio. A1 is the high-impedance node behind the coupling capacitor, where a resistor would add its thermal noise current as parallel noise. The pseudo-resistor holds A1 at DC instead.

The pseudo-resistor is the NMOS pseudo of the table below, with its drain on A1, its source on O1 and its gate on GPR. The replica diode has its gate and drain on GPR and its source on O1, so GPR sits one replica VGS above O1 at every corner. The replica source mirrors VB_PR, the line that also feeds the discriminator's replica, and carries 0.1 nA. Its bench diode is the same device as the discriminator's replica source, fed with i_pr. The NMOS bodies are on VSS. The devices are listed below.

==============  =========  ======  ======  =======  ========================================
Device          Type       W (µm)  L (µm)  Fingers  Nodes (drain, gate, source, body)
==============  =========  ======  ======  =======  ========================================
pseudo          nfet_01v8  1       1       1        A1, GPR, O1, VSS
replica         nfet_01v8  2       0.5     2        GPR, GPR, O1, VSS
replica_source  pfet_01v8  0.42    4       1        GPR, VB_PR, VDDA, VDDA
==============  =========  ======  ======  =======  ========================================

At balance the pseudo-resistor has no VDS. In weak inversion its channel then conducts Isat (1 - exp(-VDS/UT)), so its conductance is Isat/UT, 1.57 nS at tt and 1.0 to 3.4 nS over the corners (make size). Its noise is the shot noise of both directions, 4qIsat, which equals the thermal noise of that conductance. The sizing reads Isat and the capacitances at VDS = 0.1 V, the lowest VDS of the tables, and shares the channel capacitance equally between A1 and O1.

The pseudo-resistor replaces an unbiased pair of 0.42/0.5 µm PMOS in a well of their own. The pair sat so far in weak inversion that it took seconds to bring A1 to O1 after power-up (klover-sizer design review findings, finding 23). With the biased NMOS, O1 of the schematic shaper settles to within 0.1 mV of its operating point by 0.134 ms after a 10 µs supply ramp at every corner and supply (designs/frontend/studies/shaper_startup.py --corner all --vdd all, run with gmin of 1e-18 S). On the extracted shaper, benches/frontend/startup_shaper.sp finds O1 within 1 mV of A1 from 0.172 ms at worst (row shaper_startup_time, ss_cold and 1.62 V, signoff run signoff/frontend.toml of 2026-12-23). Both figures are of the shaper cell alone, with its input held at 0.6 V, and not of the whole pixel. In the pixel, RST of the discriminator must be held high until 0.3 ms after the supply ramp has ended, because SHOUT moves while the first stage settles and DIN follows it through Cc.

The price is noise. At tt and 1.8 V the pseudo-resistor gives 75.5 e- to enc_250, its replica 5.3 e- and the replica source 3.1 e-, 75.7 e- together in quadrature, and without them the predicted enc_250 of 286.2 e- would be 276.1 e- (make size). The share of the three devices and the predicted enc_250 at each corner are listed below (make size, with the kit's Rf). The comparison with the PMOS pair was made on the 35 µA input of that time and is kept in finding 23.

=============  ========  ============  ============  ============
Corner         VDDA (V)  Three         enc_250       enc_250
                         devices       without them  predicted
                         (e-)          (e-)          (e-)
=============  ========  ============  ============  ============
tt             1.62      76.7          279.0         289.3
tt             1.8       75.7          276.1         286.2
ss_hot         1.62      84.0          298.6         310.2
ss_hot         1.8       83.2          296.0         307.4
ss_cold        1.62      68.6          225.9         236.1
ss_cold        1.8       67.1          223.2         233.1
ff_cold        1.62      69.4          254.1         263.4
ff_cold        1.8       68.3          251.0         260.1
fs_cold        1.62      70.9          227.6         238.4
fs_cold        1.8       69.1          224.3         234.7
ss_hot_lowrc   1.62      81.4          338.4         348.1
ss_hot_lowrc   1.8       80.0          335.2         344.6
=============  ========  ============  ============  ============

The three devices add 9.1 to 11.6 e- to the prediction. The worst prediction is 348.1 e- at ss_hot_lowrc and 1.62 V, 51.9 e- under the 400 e- of enc_250, and 354.7 e- with Rf at its corner temperature. The extracted channel reads 370.7 e- there, and 379.2 e- with every resistor at 85 °C (enc_250_tempco, section 6.3). The ff_hot_lowrc crossing reads 390.7 e- (section 7).

2.5 Gain and swing
------------------

The channel gain is chosen near 70 mV/fC at the discriminator input, recomputed for this design from the preamplifier's charge gain of about 40 mV/fC at POUT and the stage gains of 3, 1.71 and 1.43, less what the shaping takes from the peak. At 70 mV/fC the 0.7 fC threshold sits about 49 mV above the baseline, and 4 fC stays within the swing of every stage. The sizing predicts 68.7 to 81.1 mV/fC at 250 fF over the corners and supplies (make size), which places the 0.7 fC threshold 48 to 57 mV above the baseline. The extracted channel gives less (section 6.2).

For 4 fC on 250 fF the sizing predicts O1 to rise by 0.25 to 0.28 V, O2 to fall by 0.26 to 0.29 V and SHOUT to rise by 0.27 to 0.32 V over the corners and supplies (make size). It keeps VDS - VDS,sat of every stage device at 50 mV or more at the far end of these swings, and A1 at least 50 mV above the VDS,sat of first_in, and it stops and names the device and the corner where one of them fails. tests/test_shaper.py shows a second stage gain of 5.7 (rsecond_fb of 400 kΩ) stopping the sizing on second_in at ss_hot_lowrc and 1.8 V.

2.6 Supply current
------------------

The shaper draws 20 µA in its first stage and 8 µA in each of the other two, 36.0 µA at tt and 1.8 V and 35.7 to 36.1 µA over the corners (make size). With the preamplifier the channel is predicted at 97.0 µA at tt and 1.8 V and at 91.9 to 98.3 µA over the corners, without the bias diodes of the benches. In the benches the diode that sets VB_SH carries a further 20 µA. With the discriminator's own current added, the sizing predicts 121.2 µA at tt and 1.8 V and 122.3 µA at worst (klover-sizer discriminator, section 4).

2.7 Prediction
--------------

designs/frontend/shaper.py solves the shaper's operating point at every corner and at 1.62 V and 1.8 V from the device tables. The loads mirror a diode copy of first_load fed with 20 µA, as in the benches. The first stage sits at its own VGS through the pseudo-resistor. The second and third take their level from the stage before through their input resistor, so a difference of VGS shifts their output by the stage gain.

The channel is then one nodal model (klover_sizer/network.py) of the preamplifier and the shaper, with the detector at IN and 20 fF at SHOUT. The peaking time and gain come from 1 fC in a 0.5 ns box. The ENC is the output noise at SHOUT from 1 kHz to 10 GHz over the peak that one electron gives, with the noise of every device and resistor, Rf and the leakage, and with the bias nodes decoupled. It is given with the kit's Rf and once more with Rf at its corner temperature (klover-sizer charge preamplifier, section 8.4). The pseudo-resistor enters as its conductance with its noise and capacitances (section 2.4), and the replica and the replica source as table devices with their noise.

The peaking time is predicted a second time with the wiring of the drawn channel added (peaking_250_wired_ns, peaking_500_wired_ns). The allowance below was read from the extracted channel of an earlier floorplan and has not been read again since the preamplifier's input current was raised to 50 µA. It replaces the preamplifier's own allowance at X, Y, OUT and IN.

===============  ===================  ============
Node             Placed               Wiring (fF)
===============  ===================  ============
X                to AC ground         20
Y                to AC ground         8
POUT             to AC ground         22
IN               to AC ground         11
A1               to AC ground         3.6
A2               to AC ground         5.7
A3               to AC ground         5.6
SHOUT            to AC ground         5.6
O1, A1           across cfirst        1.05
O2, A2           across csecond       1.17
SHOUT, A3        across cthird        1.26
===============  ===================  ============

3. Ports
========

3.1 Shaper
----------

The ports of the shaper cell are listed below.

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
IN          input      plate of cc, driven by the preamplifier's OUT (POUT in the
                       channel)
OUT         output     third stage output (SHOUT in the channel)
VB_SH       input      gates of the three PMOS loads, from a diode copy of first_load at
                       20 µA, which gives 20, 8 and 8 µA
VB_PR       input      gate of the replica source, which gives 0.1 nA
VDDA        supply     1.62 V to 1.8 V, sources and well of the loads and of the
                       replica source
GNDA        ground     sources of the NMOS
VSS         ground     substrate, bodies of the NMOS and of the resistors
==========  =========  ==================================================================

3.2 Channel
-----------

The ports of the channel cell are listed below. The bias ports of the preamplifier are described in its datasheet (klover-sizer charge preamplifier, section 2).

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
IN          input      detector, preamplifier IN and FB, and the lower plate of cal
CAL         input      calibration step through cal (20 fF) into IN, held at 0 V
                       otherwise
SHOUT       output     shaper output to the discriminator
VB_BLEED    input      preamplifier bleed gate
VB_LOAD     input      preamplifier load gate
VB_CASC     input      preamplifier cascode gate
VB_SF       input      preamplifier sink gate
VB_SH       input      shaper load gates
VB_PR       input      shaper replica source gate, shared with the discriminator
VDDA        supply     1.62 V to 1.8 V
GNDA        ground     NMOS sources and the preamplifier's pocket wells
VSS         ground     substrate, bodies of the shaper NMOS and of every resistor
==========  =========  ==================================================================

4. Operating point
==================

The operating point of every stage device at tt and 1.8 V is listed below (make size). PMOS values are magnitudes. The pseudo-resistor carries no current, and its replica and the replica source carry 0.1 nA.

===========  ========  =======  =======  =======  =======  =========  =========
Device       id (µA)   vgs (V)  vds (V)  vdsat    gm/ID    gm (µS)    gds (µS)
                                         (V)      (S/A)
===========  ========  =======  =======  =======  =======  =========  =========
first_in     19.81     0.679    0.679    0.076    18.6     367.7      4.01
first_load   19.98     1.174    1.121    0.233    7.9      157.8      0.356
second_in    8.39      0.667    0.646    0.076    18.2     152.7      1.47
second_load  8.00      1.174    1.154    0.233    7.9      63.2       0.138
third_in     7.77      0.662    0.685    0.074    18.4     143.1      1.34
third_load   7.99      1.174    1.115    0.233    7.9      63.1       0.143
===========  ========  =======  =======  =======  =======  =========  =========

The node voltages at tt and 1.8 V are listed below (make size).

==========  ===========
Node        Level (V)
==========  ===========
POUT        0.620
A1          0.679
O1          0.679
A2          0.667
O2          0.646
A3          0.662
SHOUT       0.685
VB_SH       0.626
GPR         1.082
==========  ===========

A1 and O1 sit together at the VGS of first_in, because the pseudo-resistor carries no DC current. A2 and A3 sit at the VGS of their own input devices, and O2 and SHOUT move from that level by the stage gain times the difference to the stage before. The resistor pairs carry DC current between the stage levels, and the input devices carry it too. At tt and 1.8 V, 0.17 µA of the first load's current leaves O1 through rsecond_in and rsecond_fb, and 0.23 µA of the third load's leaves SHOUT through rthird_fb and rthird_in. Both reach O2, so second_in carries 8.39 µA against the 8.00 µA of its load. Over every corner and supply SHOUT rests at 0.668 to 0.758 V and VB_SH at 0.343 to 0.687 V (make size). The loads carry 19.86 to 20.01 µA in the first stage and 7.92 to 8.09 µA in the other two, and the input devices 19.69 to 19.86, 8.24 to 8.44 and 7.72 to 7.89 µA.

5. Benches
==========

The channel benches drive the channel cell as a whole and measure at SHOUT. signoff runs them on the extracted channel at every corner of signoff/frontend.limits.toml and at 1.62 V and 1.8 V. They share the conditions below:

* The detector is a capacitor of 250 fF or 500 fF from IN to GNDA, with 20 nA of leakage into IN.
* Charge is injected exactly, as an ideal current box of 0.5 ns into IN, so that the spread of the calibration capacitor stays out of the charge-referred figures (finding 4).
* CAL is held at 0 V, except for the step of the pulse bench.
* SHOUT is loaded with 20 fF (c_disc), the input capacitance that the sizing assumes for the discriminator (C_DISC in designs/frontend/shaper.py). The drawn discriminator loads SHOUT far more (section 9.1).
* The bias ports are fed from diode-connected copies of the mirrored devices with ideal currents, as for the preamplifier, VB_SH from a copy of first_load at 20 µA and VB_PR from a copy of the replica source at i_pr (0.1 nA).

The benches are listed below. Each peak time is measured from the start of its charge, as the first zero of the slope of SHOUT, and each amplitude from the level of SHOUT just before the charge.

===================================  =================================  ==============================
Bench                                Stimulus                           Figures
===================================  =================================  ==============================
benches/frontend/pulse.sp            1 fC at 2 ns, 4 fC at 102 ns and   peaking_ns (later peak of
                                     a 50 mV step on CAL at 202 ns      1 fC and 4 fC), gain_mv_fc
                                                                        (1 fC amplitude), cal_ratio
                                                                        (CAL amplitude over 1 fC
                                                                        amplitude)
benches/frontend/noise.sp            noise of SHOUT from 1 kHz to       enc_e (rms noise over the
                                     10 GHz and 1 fC in a transient     peak of one electron)
benches/frontend/noise_tempco.py     noise.sp on a copy of the          enc_e with every resistor at
                                     extracted channel with every       the corner temperature
                                     xhigh_po segment scaled to the
                                     corner temperature
benches/frontend/linearity.sp        0.5, 1, 1.5, 2, 3 and 4 fC,        nl_pct (largest deviation
                                     100 ns apart                       from a least-squares line,
                                                                        over the 4 fC amplitude)
benches/frontend/loop.sp             preamplifier loop (klover-sizer    pm_deg
                                     charge preamplifier, section 6)
===================================  =================================  ==============================

The combined card gives the body of sky130_fd_pr__res_xhigh_po a temperature coefficient, tc1 = -1.47e-3 - 5e-7·rs and tc2 = 2.7e-6, about 1.18 at -40 °C and 0.86 at 85 °C against 27 °C. ngspice applies neither this coefficient nor the thermal noise to the body, because the body's value depends on its voltage. An ngspice current source has no shot noise either. The noise bench therefore adds noise-only elements for Rf and the leakage at IN and for each shaper resistor chain across its own ends. Each is an ideal resistor cancelled by a noiseless VCCS of -1/R. The values are read in the run from replicas of the drawn segments at the corner and scaled by hand with the older model set's ratios, 1.110 at -40 °C and 0.924 at 85 °C (findings 12 and 19). The rows, the predictions and the study of section 7 take these ratios in place of the combined card's (section 9.5).

The circuit of noise.sp keeps the kit's room-temperature resistors, so the charge gain that divides its noise is that of 27 °C. benches/frontend/noise_tempco.py runs noise.sp on a copy of the extracted channel in which every xhigh_po segment, Rf and the shaper's alike, is scaled by the same ratios as the noise-only elements, so that gain and noise are taken at one temperature. It gives the row enc_250_tempco, which signoff holds to the 400 e- of enc_250. At tt the two rows read the same.

The noise bench also holds each of the six bias lines with 1 nF, because without these capacitors the noise of the bench's bias diodes reaches the channel through the mirrors (section 9.2). The 1 nF stands for the filter of the bias cell, which is not built yet.

6. Measured figures
===================

signoff run signoff/frontend.toml measures the extracted channel with the benches of section 5. The predictions of make size are given beside each figure for the schematic and, for the peaking time, once more with the wiring allowance of section 2.7.

The figures below are those of the run of 2026-12-23 on the channel with the 50 µA input of the preamplifier (klover-sizer design review findings, finding 25). They hold with 20 fF on SHOUT in place of the discriminator (section 9.1).

6.1 Peaking time
----------------

The peaking time at each corner and supply is listed below, predicted for 1 fC and measured as the later of 1 fC and 4 fC.

=============  ========  =========  =========  =========  =========  =========  =========
Corner         VDDA (V)  250 fF     250 fF     250 fF     500 fF     500 fF     500 fF
                         model      wired      extracted  model      wired      extracted
                         (ns)       (ns)       (ns)       (ns)       (ns)       (ns)
=============  ========  =========  =========  =========  =========  =========  =========
tt             1.62      5.39       6.29       7.13       5.92       6.92       7.67
tt             1.8       5.32       6.20       7.06       5.83       6.82       7.59
ss_hot         1.62      6.45       7.41       8.32       7.06       8.15       8.99
ss_hot         1.8       6.38       7.32       8.25       6.96       8.04       8.90
ss_cold        1.62      6.01       6.83       7.66       6.53       7.47       8.22
ss_cold        1.8       5.91       6.72       7.58       6.40       7.33       8.12
ff_cold        1.62      4.45       5.25       6.02       4.88       5.77       6.42
ff_cold        1.8       4.38       5.17       5.95       4.79       5.67       6.35
fs_cold        1.62      6.00       6.81       7.37       6.50       7.43       7.89
fs_cold        1.8       5.89       6.69       7.29       6.36       7.28       7.79
ss_hot_lowrc   1.62      5.06       6.00       6.89       5.58       6.63       7.44
ss_hot_lowrc   1.8       4.98       5.92       6.82       5.50       6.54       7.36
=============  ========  =========  =========  =========  =========  =========  =========

The wiring allowance adds 0.79 to 1.09 ns to the schematic prediction, and the extracted channel peaks 0.46 to 0.93 ns after the wired prediction. Part of that difference is the 4 fC pulse, which peaks 0.20 to 0.33 ns after the 1 fC pulse in the run of section 7. The spread over the corners follows Rf Cf, which runs from 2.0 ns at low R and C to 3.9 ns at high R and C (klover-sizer charge preamplifier, section 1.2), so the high R and C corners peak latest.

6.2 Gain, linearity and calibration
-----------------------------------

The charge gain at 250 fF, the nonlinearity and the calibration ratio are listed below.

=============  ========  ==========  ==========  ============  ============
Corner         VDDA (V)  Gain        Gain        Nonlinearity  Calibration
                         predicted   extracted   (%)           ratio
                         (mV/fC)     (mV/fC)
=============  ========  ==========  ==========  ============  ============
tt             1.62      74.6        64.0        0.62          1.055
tt             1.8       75.8        65.1        0.66          1.055
ss_hot         1.62      69.9        60.8        0.35          1.237
ss_hot         1.8       70.9        61.7        0.37          1.237
ss_cold        1.62      79.2        69.3        0.34          1.238
ss_cold        1.8       81.1        71.0        0.40          1.237
ff_cold        1.62      76.8        65.3        1.02          0.894
ff_cold        1.8       78.3        66.5        1.09          0.895
fs_cold        1.62      77.0        68.7        0.15          1.238
fs_cold        1.8       79.2        71.1        0.21          1.237
ss_hot_lowrc   1.62      68.7        56.2        0.91          0.894
ss_hot_lowrc   1.8       70.2        57.4        0.97          0.894
=============  ========  ==========  ==========  ============  ============

The extracted channel gives 10 to 18 % less charge gain than the prediction, most at the low R and C corners. The prediction has no wiring allowance for the gain, and the schematic lies only 0.1 % under it at tt (section 8.1), so the loss comes from the layout. At 56.2 to 71.1 mV/fC the 0.7 fC threshold lies 39 to 50 mV above the baseline.

The nonlinearity from 0.5 fC to 4 fC is 1.09 % at most.

The calibration ratio is the amplitude of the 50 mV CAL step, 1 fC on the nominal 20 fF, over that of the exact 1 fC. It follows the MIM corner, so a CAL step misstates the charge by -11 to +24 %. The kit gives cal 19.98, 23.64 and 16.72 fF at typical, high and low C (make size), and the extracted ratios correspond to about 1.1 fF more at each of them, which points at extracted capacitance between CAL and IN beside the MIM. The schematic gives a ratio of 1.001 at tt and 1.8 V (benches/frontend/pulse.sp as tests/test_channel.py runs it).

6.3 Noise
---------

The ENC at 250 fF at each corner and supply is listed below, predicted with the kit's Rf and with Rf at its corner temperature, and measured by the rows enc_250 and enc_250_tempco.

=============  ========  =========  ==========  ==========  ==============
Corner         VDDA (V)  Model Rf   Rf at       enc_250     enc_250_tempco
                         (e-)       temp (e-)   (e-)        (e-)
=============  ========  =========  ==========  ==========  ==============
tt             1.62      289.3      289.3       305.8       305.8
tt             1.8       286.2      286.2       302.9       302.9
ss_hot         1.62      310.2      315.2       332.8       337.3
ss_hot         1.8       307.4      312.3       330.1       334.6
ss_cold        1.62      236.1      231.6       248.3       245.4
ss_cold        1.8       233.1      228.6       246.2       243.2
ff_cold        1.62      263.4      257.9       273.8       268.1
ff_cold        1.8       260.1      254.7       270.9       265.3
fs_cold        1.62      238.4      233.8       247.9       245.6
fs_cold        1.8       234.7      230.2       245.3       242.8
ss_hot_lowrc   1.62      348.1      354.7       370.7       379.2
ss_hot_lowrc   1.8       344.6      351.1       367.4       375.8
=============  ========  =========  ==========  ==========  ==============

The ENC at 500 fF is listed below in the same way, measured by the row enc_500.

=============  ========  =========  ==========  ==========
Corner         VDDA (V)  Model Rf   Rf at       enc_500
                         (e-)       temp (e-)   (e-)
=============  ========  =========  ==========  ==========
tt             1.62      403.1      403.1       410.0
tt             1.8       398.8      398.8       405.8
ss_hot         1.62      425.5      431.4       439.7
ss_hot         1.8       421.4      427.3       435.9
ss_cold        1.62      320.2      315.0       327.6
ss_cold        1.8       316.1      311.0       325.4
ff_cold        1.62      369.7      362.8       370.2
ff_cold        1.8       365.1      358.4       366.1
fs_cold        1.62      322.1      317.0       324.8
fs_cold        1.8       317.0      312.0       322.2
ss_hot_lowrc   1.62      494.6      503.2       503.3
ss_hot_lowrc   1.8       490.4      499.0       499.2
=============  ========  =========  ==========  ==========

The noise bench takes the noise of Rf and of the shaper's resistors at the corner temperature, so it is compared with the prediction at temperature. The extracted enc_250 lies 4.5 to 7.7 % above it, most at ss_cold and 1.8 V, and enc_500 lies 0.0 to 4.6 % above it, most at the same corner. enc_250_tempco lies 4.0 to 7.1 % above the prediction at temperature. Against enc_250 it reads 4.4 to 8.5 e- more at the hot corners, where the shorter Rf Cf and RC constants weigh the input's series noise more, and 2.3 to 5.7 e- less at the cold corners.

At tt and 1.8 V the sizing gives 228 e- of the 286 e- at 250 fF to the preamplifier's own sources and 173 e- to the shaper's, added in quadrature (make size). The largest shaper sources are the pseudo-resistor with 75 e- and the inputs of the first and third stages with 73 and 70 e-, and each of the five resistor chains gives 40 to 48 e-.

6.4 Rows
--------

The binding rows that the channel benches measure are listed below with their worst value.

===============  ==============  ===========  ===========================  ==========
Row              Limit           Worst        Where                        Spare
===============  ==============  ===========  ===========================  ==========
peaking_time     at most 10 ns   8.990 ns     ss_hot, 500 fF, 1.62 V       1.010 ns
enc_250          at most 400 e-  370.7 e-     ss_hot_lowrc, 1.62 V         29.3 e-
enc_250_tempco   at most 400 e-  379.2 e-     ss_hot_lowrc, 1.62 V         20.8 e-
nonlinearity     at most 5 %     1.09 %       ff_cold, 1.8 V               3.91 %
===============  ==============  ===========  ===========================  ==========

The preamplifier's phase_margin_500 is met with 62.95° at worst, at ss_hot_lowrc and 1.8 V (klover-sizer charge preamplifier, section 6). The rows charge_gain, calibration_ratio and enc_500 are reported without a limit. The rows supply_current and threshold_dispersion need the quiescent and threshold benches of the channel with its discriminator placed in it. Neither bench exists yet, and both rows stand on signoff/pending, so the spec stage of the run ends OPEN.

7. Corner crossings
===================

designs/frontend/studies/crossings.py runs the short forms of the pulse, noise and linearity benches on the extracted channel and the loop bench on the extracted preamplifier at two crossings outside the locked corners, at both supplies. With --locked it runs locked corners of signoff/frontend.limits.toml in the same way. The run of 2026-12-23 (--jobs 6 --locked ss_hot_lowrc ss_cold) gives every figure of this section. Its corners are listed below with the Rf and Cf that the study's probe prints.

==============  =======  ======  ===========  =========  =========
Corner          Process  R, C    Temp (°C)    Rf (kΩ)    Cf (fF)
==============  =======  ======  ===========  =========  =========
ff_hot_lowrc    ff       low     85           157.0      11.62
sf_hot          sf       typ     85           184.7      14.04
ss_hot_lowrc    ss       low     85           157.0      11.62
ss_cold         ss       high    -40          255.4      16.80
==============  =======  ======  ===========  =========  =========

The study runs on copies of the extracted netlists in which the length of every xhigh_po segment (Rf and the shaper's resistors) is scaled by 0.924 for 85 °C and by 1.110 for -40 °C, because ngspice applies no temperature coefficient to the resistor's body (section 5), and the probe's Rf above is drawn at that length. The noise bench reads its replicas at the drawn length and scales them itself, so its Rf element is 157.1 kΩ at ff_hot_lowrc and ss_hot_lowrc, 184.8 kΩ at sf_hot and 255.3 kΩ at ss_cold, the same as the scaled circuit. At the locked corners its ENC is therefore that of the row enc_250_tempco.

The figures of the run are listed below. The peaking time is the later of 1 fC and 4 fC.

==============  ========  =======  =======  =======  ===========  =======  ============  =======  =======
Corner          VDDA (V)  Peaking  Peaking  Gain     Calibration  ENC at   Nonlinearity  PM at    PM at
                          250 fF   500 fF   (mV/fC)  ratio        250 fF   (%)           500 fF   250 fF
                          (ns)     (ns)                           (e-)                   (°)      (°)
==============  ========  =======  =======  =======  ===========  =======  ============  =======  =======
ff_hot_lowrc    1.62      6.47     6.97     47.9     0.894        390.7    0.75          71.5     68.5
ff_hot_lowrc    1.8       6.40     6.89     48.8     0.894        386.5    0.79          71.6     68.6
sf_hot          1.62      7.35     7.93     53.0     1.055        361.7    0.76          74.0     70.7
sf_hot          1.8       7.27     7.84     53.7     1.055        358.6    0.79          74.0     70.6
ss_hot_lowrc    1.62      6.67     7.20     52.6     0.894        379.2    0.98          60.9     58.6
ss_hot_lowrc    1.8       6.60     7.13     53.7     0.894        375.8    1.05          60.4     58.2
ss_cold         1.62      8.10     8.67     72.3     1.237        245.4    0.23          87.9     78.5
ss_cold         1.8       8.02     8.57     74.1     1.237        243.2    0.28          84.9     75.7
==============  ========  =======  =======  =======  ===========  =======  ============  =======  =======

At the two crossings the preamplifier loop keeps 71.5 to 74.0° of phase margin at 500 fF and 68.5 to 70.7° at 250 fF. At ss_hot_lowrc, with the resistors at 85 °C, it keeps 60.9° and 60.4° at 500 fF and 58.6° and 58.2° at 250 fF, at 1.62 V and 1.8 V. The last two lie under the 60° of the stretch row phase_margin_250. The phase_margin rows themselves are judged with the kit's room-temperature resistors, and read 62.95° and 60.66° at ss_hot_lowrc and 1.8 V (klover-sizer charge preamplifier, section 6).

The ENC at 250 fF of the ff_hot_lowrc crossing, 390.7 e- at 1.62 V and 386.5 e- at 1.8 V, lies under the 400 e- of enc_250. The charge gain of 47.9 mV/fC there puts the 0.7 fC threshold 34 mV above the baseline. The full study over every crossing stands on signoff/pending as study:corner_crossings.

8. Agreement with simulation
============================

8.1 Sizing check
----------------

make check-sizing compares the channel figures of the record with the schematic netlist (build/netlist/channel.spice). It runs the pulse and noise benches of section 5 at 250 fF at tt and both supplies. An operating-point deck, with the bias diodes on a supply of their own, runs at every locked corner and both supplies. It compares id, gm and vgs of the six stage devices and the channel's own current at VDDA. The pseudo-resistor, its replica and the replica source are left out by name, as the discriminator's are, because they carry 0.1 nA or less and the pseudo-resistor has no VDS, and any other shaper device without a line fails the check. Their conductance and noise are checked through the gain and ENC lines. The peaking-time line compares the 1 fC peak. The channel lines at tt are listed below (make check-sizing of 2026-12-23), and every line passes. The ENC line lies 0.3 % inside its tolerance. Over every corner the channel's current lies at most 0.5 % under the prediction (ff_cold, 1.8 V). The worst operating-point line of each cell over every corner, and the preamplifier lines, are given in the preamplifier's datasheet (klover-sizer charge preamplifier, section 5).

====================  ======  =========  =========  =========  =========  ===========  ===========
Figure                Unit    1.62 V     1.62 V     1.8 V      1.8 V      Worst off    Tolerance
                              predicted  simulated  predicted  simulated
====================  ======  =========  =========  =========  =========  ===========  ===========
channel.peaking_ns    ns      5.390      5.565      5.320      5.493      +3.3 %       10 %
channel.gain_mv_fc    mV/fC   74.6       74.6       75.8       75.8       -0.1 %       5 %
channel.enc_250_e     e-      289.3      302.5      286.2      299.8      +4.7 %       5 %
channel.idd_ua        µA      95.06      94.66      96.98      96.56      -0.4 %       3 %
====================  ======  =========  =========  =========  =========  ===========  ===========

8.2 Hand values
---------------

tests/test_channel.py holds the pulse and noise benches on the schematic at tt and 1.8 V to two hand values computed from the record. The hand peaking time is that of a chain of real poles driven by the 0.5 ns box. The chain holds Rf Cf (2.81 ns), the preamplifier's pole taken as its rise time over 2.2 (0.44 ns), the two RC stages as drawn on the schematic (0.56 and 0.58 ns) and the closed-loop pole of each stage amplifier (0.45, 0.21 and 0.44 ns). The further poles of the amplifiers and the loading between stages only delay the peak, so the bench must lie between 1 and 1.6 times the hand value. The hand ENC holds the input, load and bleed of the preamplifier, Rf and the leakage behind an ideal CR-RC² of half the bench's peaking time. The shaper's own noise only adds to it, so the bench must lie between 1 and 1.5 times the hand value. The figures are listed below (tests/test_channel.py, hand values computed from the record of make size).

==========================  ==========  ==========  ========  ==========
Figure                      Bench       Hand        Ratio     Band
==========================  ==========  ==========  ========  ==========
Peaking time at 1 fC (ns)   5.49        3.92        1.40      1 to 1.6
ENC at 250 fF (e-)          299.8       197.6       1.52      1 to 1.5
==========================  ==========  ==========  ========  ==========

The peaking time passes. The ENC lies over its band and is a listed miss, cases:channel_hand_enc on signoff/pending, so the test is marked as an expected failure. With the 50 µA input the preamplifier's own sources are quieter, and the shaper's sources, which the hand value leaves out, weigh more (173 of the 286 e- predicted, section 6.3).

9. Known limits
===============

9.1 Discriminator load
----------------------

The figures of section 6 hold with 20 fF on SHOUT in place of the discriminator, the load that C_DISC in designs/frontend/shaper.py assumes. The discriminator is drawn and signed off as its own cell (klover-sizer discriminator, section 6) but is not yet placed in the channel. Its Cc of 442 fF in series with DIN loads SHOUT far more than 20 fF. With the discriminator attached the peaking times are longer and the nonlinearity is two to three times higher, within the 5 % of nonlinearity. The figures below come from the one-off runs of benches/frontend/pulse.sp and benches/frontend/linearity.sp on the extracted channel with the extracted disc cell on SHOUT in place of the 20 fF (2026-12-23, not committed as benches).

=============  ========  ===============  ==========  ==========
Corner         VDDA (V)  Figure           20 fF       Disc cell
=============  ========  ===============  ==========  ==========
ss_cold        1.62      peaking, 500 fF  8.22 ns     9.29 ns
ff_cold        1.8       nonlinearity     1.09 %      2.51 %
tt             1.8       nonlinearity     0.66 %      1.60 %
ss_hot_lowrc   1.8       nonlinearity     0.97 %      1.88 %
=============  ========  ===============  ==========  ==========

C_DISC must be set to the discriminator's extracted load, and the channel rows measured again, once the discriminator is placed in the channel.

9.2 Bias lines
--------------

The benches bias the channel from diode-connected kit devices, and the noise bench holds the bias lines with 1 nF. Without these capacitors the ENC at 250 fF rises from 299.8 to 343.7 e- at tt and 1.8 V on the schematic (benches/frontend/noise.sp with the six 1 nF removed, one-off run of 2026-12-23), which at the worst corner would exceed the 400 e- of enc_250 (klover-sizer design review findings, finding 20). The bias cell must filter its lines at least as well as the 1 nF, and unbuilt:bias stands on signoff/pending until it exists.

9.3 Supply current
------------------

The supply_current row, at most 150 µA over every supply pin, is measured by a quiescent bench of the whole channel with its discriminator. The bench is not written and the discriminator is not yet placed in the channel, so the row stands on signoff/pending. The channel as built draws 96.6 µA at tt and 1.8 V on the schematic (make check-sizing) and is predicted at up to 98.3 µA over the corners (make size), without the bias diodes. With the discriminator the sizing predicts up to 122.3 µA (section 2.6).

9.4 Noise margin
----------------

The enc_250 row keeps 29.3 e- to its 400 e- at ss_hot_lowrc and 1.62 V on the extracted channel, and enc_250_tempco, with every resistor at 85 °C, keeps 20.8 e- at the same corner and supply (379.2 e-). The ff_hot_lowrc crossing reads 390.7 e- with its resistors scaled the same way, 9.3 e- under the limit (section 7). The pseudo-resistor, its replica and the replica source add 9.7 e- to the prediction at ss_hot_lowrc and 1.62 V (section 2.4). The extracted enc_250 lies 4.5 to 7.7 % above the prediction at temperature (section 6.3), and make check-sizing reads the schematic 4.7 % over the prediction at tt and 1.8 V, near its 5 % (section 8.1). The margin also depends on the bias cell's filter (section 9.2) and on the discriminator load (section 9.1). Without the filter the ENC at tt rises by 43.9 e- on the schematic, about twice the 20.8 e- that enc_250_tempco leaves at the worst corner, so the bias cell's filter must keep its own noise well under that margin.

9.5 Resistors in the combined models
------------------------------------

ngspice applies neither the combined card's temperature coefficient nor thermal noise to the body of sky130_fd_pr__res_xhigh_po, because the body's value depends on its voltage (section 5, findings 12, 19 and R1). The noise bench adds the noise of Rf and of the shaper's resistors by hand at the corner temperature, and enc_250_tempco also scales the resistors of the circuit, both with the older model set's 1.110 at -40 °C and 0.924 at 85 °C. The pulse and linearity benches and the predicted peaking times use the room-temperature values. At -40 °C the resistors are about 11 % higher by the older set and about 18 % by the combined card, which lengthens Rf Cf and the RC stages, so the peaking times of ss_cold and fs_cold (8.22 and 7.89 ns at worst) are measured short of the real circuit. At 85 °C they are 7.6 % lower by the older set and 13 to 14 % by the combined card, so the 8.99 ns of ss_hot is measured long. With every xhigh_po segment of the extracted netlists scaled by 1.110 (section 7), ss_cold peaks at 8.473 ns for 1 fC and at 8.67 ns for 4 fC at 500 fF and 1.62 V, under the 10 ns of peaking_time. fs_cold and ss_hot have not been run with scaled resistors on the 50 µA input.

With the combined card's coefficient and the discriminator on SHOUT, the peaking time at ss_cold, 500 fF and 1.62 V exceeds the 10 ns of peaking_time. The one-off run of benches/frontend/pulse.sp on the extracted channel with the extracted disc cell on SHOUT (section 9.1) gives the peaking times below for each scale of the xhigh_po segments.

========================================  ===========  =================
Scale of every xhigh_po segment           SHOUT load   Peaking time (ns)
========================================  ===========  =================
1.188, combined card, -40 °C, high R      disc cell    10.14
1.110, older model set, -40 °C            disc cell    9.81
1.000, kit value                          disc cell    9.29
1.188, combined card, -40 °C, high R      20 fF        8.99
========================================  ===========  =================

At 1.188 the 4 fC pulse peaks at 10.14 ns at SHOUT and at 10.13 ns at DIN. The peaking_time row is run with 20 fF and the kit's room-temperature resistors, so it does not show this excess.

9.6 Charge gain after layout
----------------------------

The extracted channel gives 56.2 to 71.1 mV/fC at the locked corners and 47.9 mV/fC at the ff_hot_lowrc crossing with its resistors at 85 °C, against the 68.7 to 81.1 mV/fC that the sizing predicts, which has no wiring allowance for the gain. The 0.7 fC threshold therefore sits 34 to 50 mV above the baseline, and the threshold of the discriminator must be set against the extracted gain.
