=====================================
klover-sizer charge preamplifier
=====================================

1. Design
=========

The charge preamplifier is the first stage of the pixel channel. It is an NMOS-input buffered cascode. The input device (in) takes the detector charge on IN and drives node X, where a PMOS bleed adds part of its current. An NMOS cascode (casc) carries the rest of the input current up to node Y, which a PMOS load feeds from VDDA. An NMOS source follower (sf), with its body on its source in its own pocket, buffers Y onto OUT against a long NMOS sink. Cf and Rf are connected from OUT to FB, and the channel joins FB to IN. Rf closes the DC loop and holds OUT at the VGS of the input device, less the drop of the 20 nA detector leakage across Rf. The input device is placed in a deep n-well pocket inside a guard ring. The drawn cell covers 818 µm² (signoff run signoff/frontend.toml).

1.1 Devices
-----------

The design choices of designs/frontend/preamp.py are listed below. Each device is sized at tt and 1.8 V for its current at the chosen gm/ID and L, in fingers of 3 µm rounded to an even count of at least two. Where two fingers are already wider than the chosen gm/ID asks for, the sized gm/ID lies above the chosen one (make size).

=======  =========  =============  ============  ======  ================  ============
Device   Type       gm/ID chosen   gm/ID sized   L       Fingers × width   Current
                    (S/A)          (S/A)         (µm)    (µm)              (µA)
=======  =========  =============  ============  ======  ================  ============
in       nfet_01v8  21.0           21.0          0.15    22 × 3            35
casc     nfet_01v8  14.0           16.7          0.15    2 × 3             30
bleed    pfet_01v8  8.0            11.2          1.0     2 × 3             5
load     pfet_01v8  14.5           14.8          0.25    12 × 3            30
sf       nfet_01v8  21.5           21.5          0.15    8 × 3             14
sink     nfet_01v8  8.0            13.0          1.0     2 × 3             14
=======  =========  =============  ============  ======  ================  ============

1.2 Feedback and shaper load
----------------------------

Cf is a square cap_mim_m3_1 of 2.5 × 2.5 µm, drawn for 14.0 fF. Rf is four sky130_fd_pr__res_xhigh_po_0p35 segments of 0.35 × 6.81 µm in series, drawn for 200 kΩ, with their bodies on VSS. The shaper that follows is stated as a load of 15 fF at OUT (C_SHAPER), which is its coupling capacitor. The preamplifier's own ENC is predicted and checked behind an ideal CR-RC² with a time constant of 3 ns, which peaks at 6 ns. The built shaper (klover-sizer pixel channel, section 2) takes Rf Cf as its CR and two RC stages of 0.7 ns, and peaks at 6.0 to 9.3 ns over the corners on the extracted channel (signoff run signoff/frontend.toml). The values of Rf and Cf that the kit gives at each corner of signoff/frontend.limits.toml are listed below (make size). The last column is the ratio by which the sizing scales Rf to its corner temperature (section 8.4).

=============  =======  ===========  ======  =========  =========  ===============
Corner         Process  Temp (°C)    R, C    Rf (kΩ)    Cf (fF)    Rf at temp
=============  =======  ===========  ======  =========  =========  ===============
tt             tt       27           typ     200.1      14.05      1.000
ss_hot         ss       85           high    230.0      16.80      0.924
ss_cold        ss       -40          high    230.0      16.80      1.110
ff_cold        ff       -40          low     170.1      11.62      1.110
fs_cold        fs       -40          high    230.0      16.80      1.110
ss_hot_lowrc   ss       85           low     170.0      11.62      0.924
=============  =======  ===========  ======  =========  =========  ===============

1.3 Reference figures
---------------------

The reference figures of the preamplifier were recomputed for SKY130 in designs/frontend/preamp.py as follows.

Cf must hold the largest charge of 4 fC within the swing that the OUT rule of section 4 allows. That rule keeps 0.35 V between OUT and the VDS,sat of the sink, and 60 mV of it is left for the loop's overshoot, so the swing is 0.29 V. 4 fC over 0.29 V is 13.8 fF, which is rounded up in 0.5 fF steps to 14.0 fF.

Rf is set by the 2.8 ns decay of the preamplifier pulse, which gives 2.8 ns / 14 fF = 200 kΩ.

The input current is checked against the white series noise of the input device. Held to 60 % of the 400 e- of enc_250 behind the planned CR-RC², with γ = 0.8 and 250 fF of detector together with Cf and the input gate at IN, the input needs 6.85 µA at gm/ID 21 (reference.i_in_needed in the record). 35 µA are chosen, about five times that, and the input still gives the largest share of the noise (section 7).

The cascode carries 30 of the 35 µA and the bleed only 5 µA. This departs from the bleed-heavy split of the architecture (klover-sizer design review findings, finding 13), because the pole at X, set by the cascode's gm against the capacitance of the input drain, limits the phase margin. With 30 µA the cascode reaches a gm of 461 µS at tt and 1.8 V, and the extracted cell keeps 63.9° of phase margin at 500 fF in the worst corner, ss_hot_lowrc at 1.8 V (section 6). The cost is the load's output conductance of 9.4 µS at that current, which holds the open-loop gain a0 to 44 to 57 over the corners and with it the charge gain (section 8.1).

1.4 Prediction
--------------

designs/frontend/preamp.py solves the operating point at every corner and at 1.62 V and 1.8 V from the device tables (klover-sizer device tables, section 8). The bias is that of the benches. The bleed, load and sink gates sit on diode-connected copies of their own size, fed by the bias currents, and the cascode gate sits on its narrow diode. klover_sizer/network.py then builds the small-signal circuit of each point from the table values (gm, gmb, gds, capacitances and noise densities) with the detector at IN, the 15 fF at OUT and Rf in four segments whose body capacitance is split to their ends. The loop is broken between FB and IN by a Tian probe, as in the loop bench. The pulse is 1 fC in a 0.5 ns box on 250 fF. The ENC is the output noise from 1 kHz to 10 GHz behind an ideal CR-RC² of 3 ns, over the peak that one electron gives, with the noise of Rf and the shot noise of the leakage added at IN and the bias nodes decoupled. a0 and the gain-bandwidth come from OUT over IN with FB grounded.

The loop is solved a second time with the wiring capacitance below added from each node to AC ground. It was read from the extracted netlist of the drawn floorplan and gives the wired phase margins (pm_250_wired_deg, pm_500_wired_deg).

======  ===============
Node    Wiring (fF)
======  ===============
X       20
Y       8
OUT     17
IN      6
======  ===============

1.5 Runs
--------

Every figure in this document comes from one of the runs below, made with ngspice 45, signoff 1.6c and klover-sizer 0.1.0.

============================================  ==============================================================
Run                                           Gives
============================================  ==============================================================
make size                                     sizes, operating points, headroom and predicted figures at
                                              every corner and supply (designs/frontend/sizing.py, record
                                              in build/sizing/frontend.json)
make check-sizing                             predicted against simulated on the schematic netlist, the
                                              operating points and supply currents at every corner and
                                              supply and the other figures at tt, also on a copy of the
                                              project with the input_half_width fault
signoff run signoff/frontend.toml             loop and pulse figures of the extracted cell at every corner
designs/frontend/check/half_width.py          ENC of the schematic netlist at full and half input width
============================================  ==============================================================

2. Ports
========

The ports of the preamp cell are listed below. Every bench biases the VB ports from diode-connected copies of the mirrored devices fed by ideal currents, which stand in for the bias cell until it is built.

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
IN          input      detector and gate of the input device
FB          inout      input end of Cf and Rf, joined to IN in the channel and through a
                       0 V source or the Tian probe in the benches
OUT         output     follower output to the shaper
VB_BLEED    input      bleed gate, from a diode copy at 5 µA
VB_LOAD     input      load gate, from a diode copy at 30 µA
VB_CASC     input      cascode gate, from an nfet_01v8 diode of 1 × 1 µm and L = 2 µm at
                       12.97 µA, which puts X at 0.3 V at tt
VB_SF       input      sink gate, from a diode copy at 14 µA
VDDA        supply     1.62 V to 1.8 V, feeds the bleed, the load and the follower
GNDA        ground     sources of the input and the sink, pocket wells of the input,
                       cascode and sink
VSS         ground     the cell's only substrate tap, and the body of the Rf segments
==========  =========  ==================================================================

3. Operating point
==================

The operating point of every device at tt and 1.8 V is listed below (make size). PMOS values are magnitudes. The cascode source sits at X, so it works at a VSB of 0.305 V.

=======  =========  =======  =======  =======  =======  =========  =========
Device   id (µA)    vgs (V)  vds (V)  vdsat    gm/ID    gm (µS)    gds (µS)
                                      (V)      (S/A)
=======  =========  =======  =======  =======  =======  =========  =========
in       32.15      0.624    0.305    0.047    21.2     680        53.2
casc     27.11      0.753    0.903    0.060    17.0     461        22.2
bleed    5.04       1.130    1.495    0.153    11.1     56.2       0.11
load     27.11      0.907    0.592    0.095    15.0     405        9.38
sf       13.87      0.589    1.180    0.045    21.5     298        9.79
sink     13.87      0.714    0.620    0.130    13.1     181        1.52
=======  =========  =======  =======  =======  =======  =========  =========

The load delivers 27.1 µA and not the 30 µA of its diode copy, because its VSD is 0.59 V where the diode copy sits at 0.91 V, and at L = 0.25 µm its current depends noticeably on VSD. The input therefore carries 32.2 µA. Over every corner and supply the input carries 27.2 to 33.5 µA and the cascode 22.2 to 28.5 µA (make size).

The node voltages at tt and 1.8 V are listed below (make size).

==========  ===========
Node        Level (V)
==========  ===========
IN          0.624
OUT         0.620
X           0.305
Y           1.208
VB_CASC     1.057
VB_BLEED    0.670
VB_LOAD     0.893
VB_SF       0.714
==========  ===========

4. Headroom
===========

designs/frontend/preamp.py holds three rules at every corner and supply and stops with the corner and the rule named when one fails (klover_sizer/headroom.py):

* every device keeps VDS - VDS,sat of at least 50 mV,
* the load keeps VDDA - VGS(in) - VGS(sf) - VSD,sat(load) of at least 100 mV,
* OUT stays at least 350 mV above the VDS,sat of the sink.

The worst margin at each corner and supply is listed below, with the spare that it leaves over its rule (make size). An item named after a device is that device's saturation margin.

=============  ========  ===============  ===========  ===========  ==========
Corner         VDDA (V)  Worst item       Margin (mV)  Needed (mV)  Spare (mV)
=============  ========  ===============  ===========  ===========  ==========
tt             1.62      OUT level        486.3        350          136.3
tt             1.8       OUT level        489.2        350          139.2
ss_hot         1.62      OUT level        441.4        350          91.4
ss_hot         1.8       OUT level        444.2        350          94.2
ss_cold        1.62      load headroom    153.8        100          53.8
ss_cold        1.8       in               218.5        50           168.5
ff_cold        1.62      load headroom    270.2        100          170.2
ff_cold        1.8       in               228.1        50           178.1
fs_cold        1.62      load headroom    133.1        100          33.1
fs_cold        1.8       in               220.0        50           170.0
ss_hot_lowrc   1.62      OUT level        442.6        350          92.6
ss_hot_lowrc   1.8       OUT level        445.3        350          95.3
=============  ========  ===============  ===========  ===========  ==========

The least spare is 33.1 mV of load headroom at fs_cold and 1.62 V.

5. Predicted against simulated
==============================

make check-sizing compares the record with the schematic netlists (build/netlist/preamp.spice for the preamplifier). The operating-point decks of the preamplifier, the channel and the discriminator run at every locked corner and at both supplies. They compare id, gm and vgs of every preamplifier and shaper device and of the discriminator's pair, load, tail and sink, and the supply current of each cell. The pulse and loop benches and the ENC deck behind the ideal CR-RC² run at tt and both supplies. Every line passes.

The worst operating-point line of each group over every corner and supply is listed below (make check-sizing). Every vgs line lies within 0.3 %. The three devices of the shaper's pseudo-resistor carry picoamperes and have no lines.

=====================  =====  ==================  ===================  ========  ===========
Group                  Lines  Worst line          Where                Off       Tolerance
=====================  =====  ==================  ===================  ========  ===========
preamplifier devices   216    sf.id               fs_cold, 1.62 V      -0.5 %    2 %
shaper devices         216    shaper.third_in.id  ss_hot_lowrc, 1.8 V  -0.8 %    2 %
discriminator devices  144    disc.in.gm          ss_cold, 1.62 V      +1.2 %    2 %
supply currents        36     disc.idd_ua         ss_cold, 1.62 V      -0.7 %    3 %
=====================  =====  ==================  ===================  ========  ===========

The figures of the whole preamplifier at tt are compared below. The idd_ua line is the preamplifier's own supply current, which lies at most 0.4 % low over every corner (ff_cold, 1.8 V). The predicted gain-bandwidth of 3.20 GHz at 1.62 V and 3.48 GHz at 1.8 V has no direct measure in simulation and is not compared.

====================  ======  =========  =========  =========  =========  ===========  ===========
Figure                Unit    1.62 V     1.62 V     1.8 V      1.8 V      Worst off    Tolerance
                              predicted  simulated  predicted  simulated
====================  ======  =========  =========  =========  =========  ===========  ===========
gain_mv_fc            mV/fC   38.9       38.9       40.2       40.2       -0.1 %       5 %
rise_ns               ns      1.09       1.09       1.05       1.05       +0.5 %       10 %
fc_250_hz             MHz     115.7      115.1      125.7      125.0      -0.5 %       10 %
fc_500_hz             MHz     66.3       66.1       72.3       72.1       -0.3 %       10 %
pm_250_deg            °       83.01      82.61      82.05      81.65      -0.4°        3°
pm_500_deg            °       88.95      88.55      88.45      88.04      -0.4°        3°
enc_250_e             e-      279.8      286.0      275.3      281.1      +2.2 %       5 %
enc_500_e             e-      447.5      457.4      440.3      449.3      +2.2 %       5 %
enc_in_thermal_250_e  e-      196.4      200.2      192.5      196.1      +1.9 %       10 %
enc_in_flicker_250_e  e-      72.9       74.2       73.1       74.5       +1.8 %       10 %
enc_in_thermal_500_e  e-      328.9      335.3      322.8      328.8      +1.9 %       10 %
enc_in_flicker_500_e  e-      126.8      129.1      127.1      129.4      +1.8 %       10 %
idd_ua                µA      44.25      44.09      46.02      45.85      -0.4 %       3 %
====================  ======  =========  =========  =========  =========  ===========  ===========

The four enc_in lines compare the thermal and the flicker part of the input device's own ENC (section 7.1).

6. Loop and pulse at every corner
=================================

signoff run signoff/frontend.toml measures the extracted cell with the benches' bias, the 20 nA leakage and 15 fF at OUT. The loop bench (benches/frontend/loop.sp) breaks the loop with a Tian probe between FB and IN, and the pulse bench (benches/frontend/preamp_pulse.sp) injects 1 fC in 0.5 ns on 250 fF. The predictions of make size are given for the schematic model, with the wiring allowance, and with the wiring allowance and Rf at its corner temperature. The extracted cell holds the kit's Rf, which has no temperature coefficient (section 8.4), so it is compared with the wired column.

The phase margin at 500 fF, the binding row phase_margin_500 of at least 60°, is listed below.

=============  ========  =========  =========  ============  =========
Corner         VDDA (V)  Model (°)  Wired (°)  Wired, Rf at  Extracted
                                               temp (°)      (°)
=============  ========  =========  =========  ============  =========
tt             1.62      88.9       80.4       80.4          80.2
tt             1.8       88.5       79.8       79.8          79.6
ss_hot         1.62      90.3       82.7       80.3          81.9
ss_hot         1.8       89.1       81.7       79.3          80.9
ss_cold        1.62      96.6       89.5       92.5          88.6
ss_cold        1.8       93.4       86.6       89.4          85.6
ff_cold        1.62      86.1       77.4       80.7          78.0
ff_cold        1.8       86.2       77.2       80.5          77.7
fs_cold        1.62      100.9      93.4       96.5          96.6
fs_cold        1.8       97.1       90.1       93.0          91.5
ss_hot_lowrc   1.62      73.5       65.0       62.5          64.7
ss_hot_lowrc   1.8       72.9       64.3       61.8          63.9
=============  ========  =========  =========  ============  =========

The phase margin at 250 fF, the stretch row phase_margin_250 of at least 60°, is listed below.

=============  ========  =========  =========  ============  =========
Corner         VDDA (V)  Model (°)  Wired (°)  Wired, Rf at  Extracted
                                               temp (°)      (°)
=============  ========  =========  =========  ============  =========
tt             1.62      83.0       75.9       75.9          75.9
tt             1.8       82.1       75.1       75.1          75.1
ss_hot         1.62      80.9       75.7       73.9          75.5
ss_hot         1.8       79.4       74.5       72.8          74.3
ss_cold        1.62      85.8       81.3       83.4          81.0
ss_cold        1.8       82.3       78.3       80.2          78.0
ff_cold        1.62      82.6       74.0       77.2          74.7
ff_cold        1.8       82.3       73.7       76.9          74.5
fs_cold        1.62      88.8       84.3       86.4          86.8
fs_cold        1.8       84.4       80.6       82.4          81.5
ss_hot_lowrc   1.62      70.3       62.0       59.6          62.0
ss_hot_lowrc   1.8       69.8       61.5       59.0          61.5
=============  ========  =========  =========  ============  =========

The model puts the crossover at 65 to 89 MHz with 500 fF and at 101 to 162 MHz with 250 fF, and the wiring allowance lowers it to 57 to 72 MHz and 85 to 124 MHz (make size).

The open-loop figures and the pulse at 250 fF are listed below. a0 and the gain-bandwidth are predicted only, and the charge gain and rise time are compared with the stretch rows preamp_gain and preamp_rise, which carry no limit.

=============  ========  ====  =========  ==========  ==========  ==========  ==========
Corner         VDDA (V)  a0    GBW (GHz)  Gain        Gain        Rise        Rise
                                          predicted   extracted   predicted   extracted
                                          (mV/fC)     (mV/fC)     (ns)        (ns)
=============  ========  ====  =========  ==========  ==========  ==========  ==========
tt             1.62      48    3.20       38.9        36.1        1.09        1.40
tt             1.8       52    3.48       40.2        37.3        1.05        1.36
ss_hot         1.62      51    2.91       37.2        34.6        1.16        1.52
ss_hot         1.8       56    3.15       38.4        35.7        1.12        1.48
ss_cold        1.62      49    3.37       36.9        34.7        1.00        1.30
ss_cold        1.8       57    3.78       39.0        36.4        0.95        1.24
ff_cold        1.62      44    3.62       40.4        37.4        1.00        1.25
ff_cold        1.8       48    3.99       42.0        38.8        0.95        1.20
fs_cold        1.62      44    3.46       36.2        33.9        0.97        1.20
fs_cold        1.8       52    3.94       38.5        36.2        0.92        1.15
ss_hot_lowrc   1.62      51    2.88       41.4        37.9        1.23        1.58
ss_hot_lowrc   1.8       55    3.11       42.9        39.2        1.19        1.54
=============  ========  ====  =========  ==========  ==========  ==========  ==========

The pulse is predicted without the wiring allowance. The extracted cell gives 2.3 to 3.7 mV/fC less charge gain and rises 0.23 to 0.36 ns slower than the prediction.

7. Noise
========

The ENC behind the ideal CR-RC² of 3 ns at 1.62 V is listed below. The predicted figures of make size are given with the model's Rf and with Rf at its corner temperature. The simulated figures of designs/frontend/check/half_width.py come from the schematic netlist at full input width, with the noise of Rf taken at its corner temperature. That script has not been run since the benches' bias diodes took literal sizes (klover-sizer design review findings, finding H2), so its figures away from tt still hold the earlier bias, whose load diode selected the wrong model bin at ss and ff. At tt they equal those of make check-sizing. At 1.8 V the predictions are 1.2 to 2.1 % lower (make size).

=============  ==========  ===========  ==========  ==========  ===========  ==========
Corner         250 fF      250 fF,      250 fF      500 fF      500 fF,      500 fF
               model Rf    Rf at temp   simulated   model Rf    Rf at temp   simulated
               (e-)        (e-)         (e-)        (e-)        (e-)         (e-)
=============  ==========  ===========  ==========  ==========  ===========  ==========
tt             279.8       279.8        286.0       447.5       447.5        457.4
ss_hot         308.4       312.5        319.3       494.6       501.2        509.5
ss_cold        233.7       229.7        244.5       371.6       365.4        390.7
ff_cold        244.0       240.1        242.0       388.5       382.1        385.3
fs_cold        232.5       228.5        236.9       368.4       362.4        376.3
ss_hot_lowrc   327.8       331.9        341.9       532.0       539.4        554.4
=============  ==========  ===========  ==========  ==========  ===========  ==========

The highest ENC at 250 fF is 341.9 e- at ss_hot_lowrc, against the 400 e- of the binding row enc_250. That row is measured by the channel's noise bench, which waits for the shaper. The simulation lies 0.8 to 6.9 % above the prediction with Rf at temperature, most at ss_cold. make check-sizing compares the ENC at tt only, where it holds the ENC lines to 5 %, and the operating points at every corner (section 5).

The share of each noise source at tt and 1.62 V is listed below, largest first (make size, model Rf). The shares add in quadrature to the predicted ENC.

=========  ============  ============
Source     250 fF (e-)   500 fF (e-)
=========  ============  ============
in         209.5         352.5
load       142.7         233.6
Rf         94.9          99.0
bleed      50.0          83.8
casc       38.0          54.6
leakage    26.4          27.5
sink       14.7          21.7
sf         13.8          20.6
=========  ============  ============

The input device and the load give most of the noise. The load's share follows from the 30 µA that it carries for the phase margin (section 1.3).

7.1 Thermal and flicker parts of the input
------------------------------------------

The input device's share is also predicted and simulated as two parts. The sizing enters the sized input's thermal (sth) and flicker (sfl) densities from the tables as two noise sources of the nodal model, and the two parts add in quadrature to the input's share of the table above. The ENC deck of make check-sizing reads the same parts from ngspice's noise summary of the input device. The flicker part is its 1overf generator, and the thermal part is every other generator, as in the tables. Both are divided by the peak that one electron gives, as the whole ENC is. A part that ngspice does not write fails its line.

The parts at tt are listed below, predicted by make size and simulated by make check-sizing on the schematic netlist as built and on a copy of the project with the input_half_width fault applied. The whole input share is listed beside them and is compared with no line of its own. The last column is the deviation of the simulation with the fault from the prediction, which the check holds to 10 % for each part.

=========  ==========  =======  ==========  ==========  ===========  =============
VDDA (V)   Detector    Part     Predicted   Simulated   Simulated    Off with the
           (fF)                 (e-)        (e-)        with the     fault
                                                        fault (e-)
=========  ==========  =======  ==========  ==========  ===========  =============
1.62       250         thermal  196.4       200.2       187.3        -4.7 %
1.62       250         flicker  72.9        74.2        96.2         +31.9 %
1.62       250         whole    209.5       213.5       210.5        +0.5 %
1.62       500         thermal  328.9       335.3       327.9        -0.3 %
1.62       500         flicker  126.8       129.1       175.4        +38.3 %
1.62       500         whole    352.5       359.3       371.9        +5.5 %
1.8        250         thermal  192.5       196.1       183.8        -4.5 %
1.8        250         flicker  73.1        74.5        96.4         +31.8 %
1.8        250         whole    205.9       209.8       207.5        +0.8 %
1.8        500         thermal  322.8       328.8       322.5        -0.1 %
1.8        500         flicker  127.1       129.4       175.8        +38.2 %
1.8        500         whole    346.9       353.3       367.3        +5.9 %
=========  ==========  =======  ==========  ==========  ===========  =============

Without the fault, every part lies 1.8 to 1.9 % above its prediction. The halved input keeps about the same current at a lower gm and half the gate capacitance. Against the simulation at full width, its thermal part falls by 1.9 to 6.4 %, while its flicker part rises by 29.5 to 35.8 %, because the flicker density referred to the gate doubles with the halved gate area. The fault therefore fails enc_in_flicker_250_e and enc_in_flicker_500_e at both supplies.

tests/test_enc_parts.py holds the simulated flicker part at 250 fF and 1.8 V to a closed form. The table's flicker density of the input at the shaper's centre frequency 1/(2π τ) = 53.1 MHz, referred to the gate by gm², gives a gate noise of K/f, and the charge at IN is C √K, with C = 335.6 fF of detector, input gate and Cf. Behind CR-RC² alone this gives 62.5 e-. Rf Cf (2.8 ns) places a further CR of about τ ahead of the shaper, which turns the weighting into CR²-RC² and raises the flicker ENC by a factor of 1.197, to 74.7 e-, against 74.5 e- simulated. The test accepts 0.9 to 1.1 times the closed form, which fails a factor of 2 either way.

8. Known limits
===============

8.1 Charge gain
---------------

The charge gain of the preamplifier is 34 to 39 mV/fC on the extracted cell (signoff run signoff/frontend.toml), about half of the 71 mV/fC of 1/Cf. The main cause is the open-loop gain of about 50. The loop holds the charge on Cf + (Cf + Cin)/a0, where Cin is the detector and the input gate, and with 250 fF on IN a large part of the charge stays at the input. The 2.8 ns decay of Rf Cf takes a further share during the rise. tests/test_sizing.py holds the simulated gain at tt to this hand expression within 15 %.

8.2 Half-width input fault
--------------------------

The input_half_width fault (the input at 33 µm in 11 fingers) moves the whole ENC too little for the ENC lines of make check-sizing. The input sits near its capacitive match at 6 ns, where a narrower input loses about as much noise through its smaller capacitance as it gains through its lower gm. Against the full width, designs/frontend/check/half_width.py (with the earlier bias of section 7) shows the ENC at 1.62 V moving by -4.1 % at ss_hot_lowrc and 250 fF and by at most +3.2 % at 500 fF (ss_cold). make check-sizing with the fault applied sees -1.0 to -1.1 % at 250 fF and +3.7 to +3.9 % at 500 fF against the prediction at tt, inside its 5 %. The input's flicker part moves by +31.8 to +38.3 % (section 7.1), so the fault fails enc_in_flicker_250_e and enc_in_flicker_500_e, and also in.gm (-6.6 % at tt and -6.1 to -8.5 % over the corners), in.vgs (+5.3 % at tt and +3.9 to +6.3 % over the corners) and fc_250_hz (+10.4 and +10.9 %). signoff run signoff/frontend.toml --only faults catches it both as input_half_width (FAIL enc_) and as input_half_width_gm (FAIL in.gm).

8.3 Wiring allowance
--------------------

The wiring allowance of section 1.4 was read from the extracted netlist of the present floorplan and costs 6.8 to 9.0° of phase margin at 500 fF. The extracted margins lie between 1.0° below and 3.2° above the wired prediction at every corner and at both detector capacitances. The layout generator (designs/frontend/layout/preamp.py) redraws the cell from the record, and the allowance must be read again from the new extracted netlist after a re-sizing before the wired margins are relied on.

8.4 Rf in the combined models
-----------------------------

The combined models give sky130_fd_pr__res_xhigh_po no temperature coefficient and no thermal noise. The sizing scales Rf by hand to 1.110 of its model value at -40 °C and 0.924 at 85 °C, the ratios of the older model set, for the figures marked "Rf at temp". Every noise deck adds the noise of Rf at IN as a noise-only element (an ideal resistor of the corner value cancelled by a noiseless VCCS of -1/R), and the shot noise of the leakage the same way. The extracted margins at the hot and cold corners are therefore measured with Rf at its room-temperature value. With the wiring allowance and Rf at 85 °C, ss_hot_lowrc at 1.8 V is predicted at 61.8° for phase_margin_500 and at 59.0° for phase_margin_250, which is under the 60° of that stretch row, where the extracted cell reads 61.5°.
