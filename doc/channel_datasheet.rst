=====================================
klover-sizer pixel channel
=====================================

1. Chain
========

The pixel channel as built so far holds the charge preamplifier, an AC-coupled CR-RC² shaper and a 20 fF calibration capacitor. The discriminator that will follow SHOUT is not built yet. The preamplifier is described in its own datasheet (klover-sizer charge preamplifier). In the channel its IN and FB are both joined to the channel's IN, and its OUT drives the internal net POUT.

The shaper takes POUT through the coupling capacitor cc of 15 fF and the series resistor rs of 20 kΩ to node A1. The first stage is an NMOS common source (first_in) with a PMOS current-source load (first_load) on VB_SH. CFIRST is connected from its output O1 back to A1, so the stage has a capacitive gain of CC over CFIRST, about 3. A pseudo-resistor holds A1 and O1 together at DC. It is an NMOS from A1 to O1 whose gate GPR is held by a replica diode on O1, fed with 0.1 nA from VB_PR (section 2.4). The second and third stages are the same amplifier with an input resistor and a feedback resistor in parallel with a feedback capacitor, at a time constant of 0.7 ns. The second stage takes O1 to O2 with 70 kΩ in and 120 kΩ in feedback, and the third takes O2 to SHOUT with 70 kΩ in and 100 kΩ in feedback, which gives DC gains of 1.71 and 1.43 (designs/frontend/shaper.py). The calibration capacitor cal is connected from CAL to IN, and a voltage step on CAL injects its charge at the input.

A positive charge into IN gives a negative pulse at POUT. Each of the three shaper stages inverts, so a positive charge gives a positive pulse at SHOUT.

The CR of the shaping is the preamplifier's own decay, Rf Cf = 2.8 ns (200 kΩ and 14 fF). The coupling into the first stage adds no differentiation of its own, because the pseudo-resistor puts its corner at 26 to 132 kHz over the corners (make size), far below the shaping band. The two RC stages form the RC². On the schematic their time constants are 0.56 and 0.58 ns at tt (make size), and the wiring that the layout places across the feedback capacitors brings both to about 0.7 ns in the drawn cell (section 2.2).

1.1 Cells
---------

The preamp, shaper and channel cells are drawn from the sizing record and pass DRC, LVS and extraction (signoff run signoff/frontend.toml). Their outlines are listed below (make layout).

=========  ===================  ============
Cell       Width × height       Area
           (µm)                 (µm²)
=========  ===================  ============
preamp     29.61 × 27.62        817.8
shaper     27.81 × 20.32        565.1
channel    59.32 × 27.62        1638.4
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
                                              supply and the pulse and noise figures at tt
make layout                                   the drawn cells and their sizes
signoff run signoff/frontend.toml             DRC, LVS, extraction and the channel benches on the extracted
                                              cells at every corner and supply
designs/frontend/studies/crossings.py         short forms of the benches at two corner crossings
designs/frontend/studies/shaper_startup.py    A1 and O1 of the shaper after a supply ramp from 0 V
tests/test_channel.py                         the pulse and noise benches on the schematic at tt and 1.8 V,
                                              and hand values of the peaking time and ENC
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

The RC² time constant of 0.7 ns is set by the peaking_time row, at most 10 ns after layout. A first design at 1.2 ns peaked at 11.06 ns on the extracted channel at ss_hot, 500 fF and 1.62 V. The drawn channel slowed the pulse by about 1.4 ns against the schematic, because POUT carries 22 fF of wiring, A1 to A3 carry 4 to 7 fF each and more wiring lies across each feedback capacitor (finding 17). At 0.7 ns, with the feedback capacitors drawn smaller, the same corner peaks at 9.285 ns (signoff run signoff/frontend.toml), which leaves 0.715 ns to the limit at the slowest corner.

The shorter constant costs noise, because the series noise grows as the shaping shortens, and the shaper's own sources add to it (section 6.3). With 0.7 ns enc_250 keeps 20 e- to its limit at the worst corner, so the constant is no shorter than the peaking row needs.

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

The pseudo-resistor replaces an unbiased pair of 0.42/0.5 µm PMOS in a well of their own. The pair sat so far in weak inversion that it took seconds to bring A1 to O1 after power-up (klover-sizer design review findings, finding 23). With the biased NMOS, O1 settles to 0.1 mV within 0.134 ms after a 10 µs supply ramp at every corner and supply (designs/frontend/studies/shaper_startup.py --corner all --vdd all, run with gmin of 1e-18 S). The price is noise. At tt and 1.8 V the pseudo-resistor gives 77.5 e- to enc_250, its replica 5.5 e- and the replica source 3.2 e-, added in quadrature, and the predicted enc_250 rises from 295.3 to 305.5 e- (make size). The predicted enc_250 of each case is listed below.

=============  ========  ============  ============
Corner         VDDA (V)  PMOS pair     Biased NMOS
                         (e-)          (e-)
=============  ========  ============  ============
tt             1.62      300.2         310.7
tt             1.8       295.3         305.5
ss_hot         1.62      318.7         330.2
ss_hot         1.8       314.3         325.7
ss_cold        1.62      244.5         254.4
ss_cold        1.8       240.0         249.4
ff_cold        1.62      276.5         286.2
ff_cold        1.8       270.8         280.2
fs_cold        1.62      246.2         256.7
fs_cold        1.8       240.8         250.8
ss_hot_lowrc   1.62      363.9         374.1
ss_hot_lowrc   1.8       358.8         368.6
=============  ========  ============  ============

The worst prediction, 374.1 e- at ss_hot_lowrc and 1.62 V, lies 25.9 e- under the 400 e- of enc_250. The extracted channel reads 396.0 e- there (section 6.3), and 413.3 e- at the ff_hot_lowrc crossing, over the limit (section 7).

2.5 Gain and swing
------------------

The channel gain is chosen near 70 mV/fC at the discriminator input, recomputed for this design from the preamplifier's charge gain of about 40 mV/fC at POUT and the stage gains of 3, 1.71 and 1.43, less what the shaping takes from the peak. At 70 mV/fC the 0.7 fC threshold sits about 49 mV above the baseline, and 4 fC stays within the swing of every stage. The sizing predicts 65.5 to 79.4 mV/fC at 250 fF over the corners and supplies (make size), which places the 0.7 fC threshold 46 to 56 mV above the baseline. The extracted channel gives less (section 6.2).

For 4 fC on 250 fF the sizing predicts O1 to rise by 0.24 to 0.26 V, O2 to fall by 0.25 to 0.29 V and SHOUT to rise by 0.26 to 0.32 V over the corners and supplies (make size). It keeps VDS - VDS,sat of every stage device at 50 mV or more at the far end of these swings, and A1 at least 50 mV above the VDS,sat of first_in, and it stops and names the device and the corner where one of them fails. tests/test_shaper.py shows a second stage gain of 5.7 (rsecond_fb of 400 kΩ) stopping the sizing on second_in at ss_hot_lowrc and 1.8 V.

2.6 Supply current
------------------

The shaper draws 20 µA in its first stage and 8 µA in each of the other two, 36.0 µA at tt and 1.8 V and 35.7 to 36.1 µA over the corners (make size). With the preamplifier the channel is predicted at 82.0 µA at tt and 1.8 V and at 77.0 to 83.3 µA over the corners, without the bias diodes of the benches. In the benches the diode that sets VB_SH carries a further 20 µA.

2.7 Prediction
--------------

designs/frontend/shaper.py solves the shaper's operating point at every corner and at 1.62 V and 1.8 V from the device tables. The loads mirror a diode copy of first_load fed with 20 µA, as in the benches. The first stage sits at its own VGS through the pseudo-resistor. The second and third take their level from the stage before through their input resistor, so a difference of VGS shifts their output by the stage gain.

The channel is then one nodal model (klover_sizer/network.py) of the preamplifier and the shaper, with the detector at IN and 20 fF at SHOUT. The peaking time and gain come from 1 fC in a 0.5 ns box. The ENC is the output noise at SHOUT from 1 kHz to 10 GHz over the peak that one electron gives, with the noise of every device and resistor, Rf and the leakage, and with the bias nodes decoupled. It is given with the kit's Rf and once more with Rf at its corner temperature (klover-sizer charge preamplifier, section 8.4). The pseudo-resistor enters as its conductance with its noise and capacitances (section 2.4), and the replica and the replica source as table devices with their noise.

The peaking time is predicted a second time with the wiring of the drawn channel added (peaking_250_wired_ns, peaking_500_wired_ns). The allowance below was read from the extracted channel. It replaces the preamplifier's own allowance at X, Y, OUT and IN.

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
* SHOUT is loaded with 20 fF (c_disc), the predicted input capacitance of the discriminator. The discriminator is not built yet, and this load stands for it.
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
benches/frontend/linearity.sp        0.5, 1, 1.5, 2, 3 and 4 fC,        nl_pct (largest deviation
                                     100 ns apart                       from a least-squares line,
                                                                        over the 4 fC amplitude)
benches/frontend/loop.sp             preamplifier loop (klover-sizer    pm_deg
                                     charge preamplifier, section 6)
===================================  =================================  ==============================

The combined models give xhigh_po no thermal noise, and an ngspice current source has no shot noise. The noise bench therefore adds noise-only elements for Rf and the leakage at IN and for each shaper resistor chain across its own ends. Each is an ideal resistor cancelled by a noiseless VCCS of -1/R. The values are read in the run from replicas of the drawn segments at the corner and scaled by hand by +11.0 % at -40 °C and -7.6 % at 85 °C (findings 12 and 19).

The noise bench also holds each of the six bias lines with 1 nF. Without these capacitors the noise of the bench's bias diodes reaches the channel through the mirrors, and the ENC at 250 fF reads 346.6 e- against 306.1 e- at tt and 1.8 V on the schematic (finding 20). The 1 nF stands for the filter of the bias cell, which is not built yet. The bias cell must filter its lines at least as well.

6. Measured figures
===================

signoff run signoff/frontend.toml measures the extracted channel with the benches of section 5. The predictions of make size are given beside each figure for the schematic and, for the peaking time, once more with the wiring allowance of section 2.7.

The figures below are those of the run of 2026-12-22 on the channel drawn with the biased pseudo-resistor of section 2.4.

6.1 Peaking time
----------------

The peaking time at each corner and supply is listed below, predicted for 1 fC and measured as the later of 1 fC and 4 fC.

=============  ========  =========  =========  =========  =========  =========  =========
Corner         VDDA (V)  250 fF     250 fF     250 fF     500 fF     500 fF     500 fF
                         model      wired      extracted  model      wired      extracted
                         (ns)       (ns)       (ns)       (ns)       (ns)       (ns)
=============  ========  =========  =========  =========  =========  =========  =========
tt             1.62      5.56       6.52       7.31       6.19       7.28       7.95
tt             1.8       5.47       6.41       7.22       6.08       7.15       7.84
ss_hot         1.62      6.64       7.67       8.55       7.37       8.56       9.34
ss_hot         1.8       6.55       7.56       8.45       7.25       8.42       9.22
ss_cold        1.62      6.21       7.11       7.88       6.86       7.89       8.57
ss_cold        1.8       6.08       6.96       7.78       6.70       7.72       8.44
ff_cold        1.62      4.60       5.46       6.15       5.11       6.08       6.63
ff_cold        1.8       4.51       5.35       6.07       5.00       5.95       6.54
fs_cold        1.62      6.18       7.07       7.54       6.81       7.83       8.18
fs_cold        1.8       6.05       6.91       7.44       6.64       7.65       8.05
ss_hot_lowrc   1.62      5.21       6.21       7.05       5.83       6.95       7.69
ss_hot_lowrc   1.8       5.12       6.12       6.97       5.73       6.84       7.60
=============  ========  =========  =========  =========  =========  =========  =========

The wiring allowance adds 0.84 to 1.19 ns to the schematic prediction, and the extracted channel peaks 0.35 to 0.89 ns after the wired prediction. Part of that difference is the 4 fC pulse, which peaks 0.19 to 0.31 ns after the 1 fC pulse at the crossings of section 7. The spread over the corners follows Rf Cf, which runs from 2.0 ns at low R and C to 3.9 ns at high R and C (klover-sizer charge preamplifier, section 1.2), so the high R and C corners peak latest.

6.2 Gain, linearity and calibration
-----------------------------------

The charge gain at 250 fF, the nonlinearity and the calibration ratio are listed below.

=============  ========  ==========  ==========  ============  ============
Corner         VDDA (V)  Gain        Gain        Nonlinearity  Calibration
                         predicted   extracted   (%)           ratio
                         (mV/fC)     (mV/fC)
=============  ========  ==========  ==========  ============  ============
tt             1.62      72.1        61.7        0.46          1.055
tt             1.8       73.8        63.1        0.52          1.055
ss_hot         1.62      68.3        59.1        0.25          1.237
ss_hot         1.8       69.6        60.3        0.28          1.237
ss_cold        1.62      76.8        66.9        0.22          1.238
ss_cold        1.8       79.4        69.2        0.29          1.237
ff_cold        1.62      73.1        62.2        0.76          0.893
ff_cold        1.8       75.3        64.0        0.86          0.894
fs_cold        1.62      74.5        66.3        0.09          1.239
fs_cold        1.8       77.4        69.4        0.15          1.237
ss_hot_lowrc   1.62      65.5        53.4        0.68          0.893
ss_hot_lowrc   1.8       67.4        54.9        0.76          0.893
=============  ========  ==========  ==========  ============  ============

The extracted channel gives 10 to 18 % less charge gain than the prediction, most at the low R and C corners. The prediction has no wiring allowance for the gain, and the schematic lies only 1.9 % under it at tt (section 8.1), so the loss comes from the layout. At 53.2 to 69.5 mV/fC the 0.7 fC threshold lies 37 to 49 mV above the baseline.

The nonlinearity from 0.5 fC to 4 fC is 0.86 % at most.

The calibration ratio is the amplitude of the 50 mV CAL step, 1 fC on the nominal 20 fF, over that of the exact 1 fC. It follows the MIM corner, so a CAL step misstates the charge by -11 to +24 %. The kit gives cal 19.98, 23.64 and 16.72 fF at typical, high and low C (make size), and the extracted ratios correspond to about 1.1 fF more at each of them, which points at extracted capacitance between CAL and IN beside the MIM. The schematic gives a ratio of 1.001 at tt and 1.8 V (benches/frontend/pulse.sp as tests/test_channel.py runs it).

6.3 Noise
---------

The ENC at each corner and supply is listed below, predicted with the kit's Rf and with Rf at its corner temperature.

=============  ========  =========  ==========  ==========  =========  ==========  ==========
Corner         VDDA (V)  250 fF     250 fF,     250 fF      500 fF     500 fF,     500 fF
                         model Rf   Rf at       extracted   model Rf   Rf at       extracted
                         (e-)       temp (e-)   (e-)        (e-)       temp (e-)   (e-)
=============  ========  =========  ==========  ==========  =========  ==========  ==========
tt             1.62      310.7      310.7       326.4       452.7      452.7       455.9
tt             1.8       305.5      305.5       321.4       445.0      445.0       448.6
ss_hot         1.62      330.2      335.4       353.1       474.2      480.7       486.1
ss_hot         1.8       325.7      330.8       348.5       467.3      473.8       479.4
ss_cold        1.62      254.4      249.7       267.1       363.0      357.2       368.9
ss_cold        1.8       249.4      244.7       263.1       355.8      350.1       363.8
ff_cold        1.62      286.2      280.3       294.4       420.1      412.5       415.0
ff_cold        1.8       280.2      274.3       288.8       411.2      403.7       406.8
fs_cold        1.62      256.7      252.0       264.1       365.1      359.5       361.6
fs_cold        1.8       250.8      246.1       259.5       356.4      350.8       356.2
ss_hot_lowrc   1.62      374.1      381.2       396.0       552.3      561.7       557.5
ss_hot_lowrc   1.8       368.6      375.6       390.5       544.9      554.3       550.0
=============  ========  =========  ==========  ==========  =========  ==========  ==========

The noise bench takes the noise of Rf and of the shaper's resistors at the corner temperature, so it is compared with the prediction at temperature. The extracted enc_250 lies 3.9 to 7.5 % above it, most at ss_cold and 1.8 V, and enc_500 lies between 0.8 % below and 3.9 % above it.

At tt and 1.8 V the sizing gives 248 e- of the 305 e- at 250 fF to the preamplifier's own sources and 178 e- to the shaper's, added in quadrature (make size). The largest shaper sources are the pseudo-resistor with 78 e- and the inputs of the first and third stages with 75 and 72 e-, and each of the five resistor chains gives 41 to 49 e-.

6.4 Rows
--------

The binding rows that the channel benches measure are listed below with their worst value.

=============  ==============  ===========  ===========================  ==========
Row            Limit           Worst        Where                        Spare
=============  ==============  ===========  ===========================  ==========
peaking_time   at most 10 ns   9.337 ns     ss_hot, 500 fF, 1.62 V       0.663 ns
enc_250        at most 400 e-  396.0 e-     ss_hot_lowrc, 1.62 V         4.0 e-
nonlinearity   at most 5 %     0.86 %       ff_cold, 1.8 V               4.14 %
=============  ==============  ===========  ===========================  ==========

The preamplifier's phase_margin_500 is met with 63.9° at worst (klover-sizer charge preamplifier, section 6). The rows charge_gain, calibration_ratio and enc_500 are reported without a limit. The rows supply_current and threshold_dispersion wait for the discriminator and stand on signoff/pending, so the spec stage of the run ends OPEN.

7. Corner crossings
===================

designs/frontend/studies/crossings.py runs the short forms of the pulse, noise and linearity benches on the extracted channel and the loop bench on the extracted preamplifier at two crossings outside the locked corners, at both supplies. The crossings are listed below with the Rf and Cf that the study's probe prints.

==============  =======  ======  ===========  =========  =========
Crossing        Process  R, C    Temp (°C)    Rf (kΩ)    Cf (fF)
==============  =======  ======  ===========  =========  =========
ff_hot_lowrc    ff       low     85           157.0      11.62
sf_hot          sf       typ     85           184.7      14.04
==============  =======  ======  ===========  =========  =========

The study runs on copies of the extracted netlists in which every xhigh_po segment (Rf and the shaper's resistors) is shortened by 0.924 for 85 °C, because the combined models leave the resistor's temperature coefficient out, and the probe's Rf above is drawn at that length. The noise bench reads its replicas at the drawn length and scales them for 85 °C itself, so its Rf element is 157.1 kΩ at ff_hot_lowrc and 184.8 kΩ at sf_hot, the same as the scaled circuit.

The figures at the crossings are listed below (designs/frontend/studies/crossings.py). The peaking time is the later of 1 fC and 4 fC. The run of 2026-12-22 gave the figures below.

==============  ========  =========  =========  =========  ===========  =========  ============
Crossing        VDDA (V)  Peaking    Peaking    Gain       Calibration  ENC at     Nonlinearity
                          250 fF     500 fF     (mV/fC)    ratio        250 fF     (%)
                          (ns)       (ns)                               (e-)
==============  ========  =========  =========  =========  ===========  =========  ============
ff_hot_lowrc    1.62      6.60       7.17       46.1       0.893        413.3      0.59
ff_hot_lowrc    1.8       6.52       7.08       47.2       0.894        406.5      0.64
sf_hot          1.62      7.54       8.22       51.1       1.055        385.3      0.59
sf_hot          1.8       7.44       8.11       52.1       1.055        379.9      0.64
==============  ========  =========  =========  =========  ===========  =========  ============

The preamplifier loop keeps 71.9 to 74.4° of phase margin at 500 fF and 68.5 to 71.3° at 250 fF. The ENC at 250 fF of the ff_hot_lowrc crossing, 413.3 e- at 1.62 V and 406.5 e- at 1.8 V, lies over the 400 e- of enc_250. It was 392.4 e- with the unbiased pseudo-resistor pair, and the biased pseudo-resistor of section 2.4 adds its kT/C noise (klover-sizer design review findings, finding 23). The locked corners, which the row judges, keep 4.0 e-, and the crossing stands on signoff/pending as study:crossing_enc_250. The charge gain of 46.1 mV/fC there puts the 0.7 fC threshold 32 mV above the baseline. The full study over every crossing stands on signoff/pending as study:corner_crossings.

8. Agreement with simulation
============================

8.1 Sizing check
----------------

make check-sizing compares the channel figures of the record with the schematic netlist (build/netlist/channel.spice). It runs the pulse and noise benches of section 5 at 250 fF at tt and both supplies. An operating-point deck, with the bias diodes on a supply of their own, runs at every locked corner and both supplies. It compares id, gm and vgs of the six stage devices and the channel's own current at VDDA. The pseudo-resistor, its replica and the replica source are left out by name, as the discriminator's are, because they carry 0.1 nA or less and the pseudo-resistor has no VDS, and any other shaper device without a line fails the check. Their conductance and noise are checked through the gain and ENC lines. The peaking-time line compares the 1 fC peak. The channel lines at tt are listed below, and every line passes. With the PMOS pair the ENC line read +3.6 % (305.9 e- simulated at 1.8 V). The biased pseudo-resistor adds 13.9 e- to the simulated ENC at 1.8 V against 10.2 e- to the prediction, so the line now lies 0.3 % inside its tolerance. The worst operating-point line of each cell over every corner, and the preamplifier lines, are given in the preamplifier's datasheet (klover-sizer charge preamplifier, section 5).

====================  ======  =========  =========  =========  =========  ===========  ===========
Figure                Unit    1.62 V     1.62 V     1.8 V      1.8 V      Worst off    Tolerance
                              predicted  simulated  predicted  simulated
====================  ======  =========  =========  =========  =========  ===========  ===========
channel.peaking_ns    ns      5.56       5.74       5.47       5.65       +3.2 %       10 %
channel.gain_mv_fc    mV/fC   72.1       72.0       73.8       73.7       -0.2 %       5 %
channel.enc_250_e     e-      310.7      324.6      305.5      319.8      +4.7 %       5 %
channel.idd_ua        µA      80.10      79.74      81.99      81.63      -0.4 %       3 %
====================  ======  =========  =========  =========  =========  ===========  ===========

8.2 Hand values
---------------

tests/test_channel.py holds the pulse and noise benches on the schematic at tt and 1.8 V to two hand values computed from the record. The hand peaking time is that of a chain of real poles driven by the 0.5 ns box. The chain holds Rf Cf (2.81 ns), the preamplifier's pole taken as its rise time over 2.2 (0.48 ns), the two RC stages as drawn on the schematic (0.56 and 0.58 ns) and the closed-loop pole of each stage amplifier (0.45, 0.21 and 0.43 ns). The further poles of the amplifiers and the loading between stages only delay the peak, so the bench must lie between 1 and 1.6 times the hand value. The hand ENC holds the input, load and bleed of the preamplifier, Rf and the leakage behind an ideal CR-RC² of half the bench's peaking time. The shaper's own noise only adds to it, so the bench must lie between 1 and 1.5 times the hand value. Both comparisons pass, with the figures below (tests/test_channel.py).

==========================  ==========  ==========  ========  ==========
Figure                      Bench       Hand        Ratio     Band
==========================  ==========  ==========  ========  ==========
Peaking time at 1 fC (ns)   5.65        3.95        1.43      1 to 1.6
ENC at 250 fF (e-)          319.8       214.7       1.49      1 to 1.5
==========================  ==========  ==========  ========  ==========

9. Known limits
===============

9.1 Discriminator load
----------------------

Every figure of this document holds for 20 fF on SHOUT, the predicted input capacitance of a discriminator that is not built yet. The extracted input capacitance of the discriminator must replace C_DISC in designs/frontend/shaper.py once the cell is drawn, and the channel rows must be measured again.

9.2 Bias lines
--------------

The benches bias the channel from diode-connected kit devices, and the noise bench holds the bias lines with 1 nF. Without these capacitors the ENC at 250 fF rises from 306.1 to 346.6 e- at tt and 1.8 V on the schematic (finding 20), which at the worst corner would exceed the 400 e- of enc_250. The bias cell must filter its lines at least as well as the 1 nF, and unbuilt:bias stands on signoff/pending until it exists.

9.3 Supply current
------------------

The supply_current row, at most 150 µA over every supply pin, is measured by a quiescent bench of the whole channel with its discriminator. Neither exists yet, and the row stands on signoff/pending. The channel as built draws 81.6 µA at tt and 1.8 V on the schematic (make check-sizing) and is predicted at up to 83.3 µA over the corners (make size), without the bias diodes.

9.4 Noise margin
----------------

The enc_250 row keeps 4.0 e- to its 400 e- at ss_hot_lowrc and 1.62 V on the extracted channel, and the ff_hot_lowrc crossing reads 13.3 e- over it (section 7). The biased pseudo-resistor of the first stage takes 16.3 e- of the margin there (379.7 to 396.0 e-), against about 10 e- predicted (section 2.4). On the schematic at tt and 1.8 V it adds 93 e- in quadrature against 78 e- in the model, so make check-sizing reads the ENC 4.7 % over the prediction, near its 5 %. At ss_cold and 1.8 V the extracted ENC at 250 fF lies 7.5 % above the prediction at temperature. The margin also depends on the bias cell's filter (section 9.2) and on the discriminator load (section 9.1), so the bias filters of the next cells have no noise to spare.

9.5 Resistors in the combined models
------------------------------------

The combined models give sky130_fd_pr__res_xhigh_po no temperature coefficient and no thermal noise (findings 12, 19 and R1). The noise bench adds the noise of Rf and of the shaper's resistors by hand at the corner temperature. The pulse and linearity benches and the predicted peaking times use the room-temperature values. At -40 °C the real resistors are about 11 % higher, which lengthens Rf Cf and the RC stages, so the peaking times of ss_cold and fs_cold (8.53 and 8.14 ns at worst) are measured short of the real circuit. At 85 °C they are about 7.6 % lower, so the 9.285 ns of ss_hot is measured long. With every xhigh_po segment of the extracted netlists scaled by hand (designs/frontend/studies/crossings.py --locked ss_cold fs_cold ss_hot), the worst peaking times at 500 fF and 1.62 V are 9.11 ns at ss_cold, 8.62 ns at fs_cold and 9.01 ns at ss_hot, all under the 10 ns of peaking_time. That run predates the benches' literal bias sizes. The corner crossings of section 7 carry the same scaling and the same earlier bias.

9.6 Charge gain after layout
----------------------------

The extracted channel gives 53.2 to 69.5 mV/fC at the locked corners and 45.9 mV/fC at the ff_hot_lowrc crossing, against the 66.0 to 80.1 mV/fC that the sizing predicted for the channel with the PMOS pair, which has no wiring allowance for the gain. The 0.7 fC threshold therefore sits 32 to 49 mV above the baseline, and the threshold of the discriminator must be set against the extracted gain.
