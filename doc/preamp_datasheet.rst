=====================================
klover-sizer charge preamplifier
=====================================

1. Design
=========

The charge preamplifier is the first stage of the pixel channel. It is an NMOS-input buffered cascode. The input device (in) takes the detector charge on IN and drives node X, where a PMOS bleed adds part of its current. An NMOS cascode (casc) carries the rest of the input current up to node Y, which a PMOS load feeds from VDDA. An NMOS source follower (sf), with its body on its source in its own pocket, buffers Y onto OUT against a long NMOS sink. Cf and Rf are connected from OUT to FB, and the channel joins FB to IN. Rf closes the DC loop and holds OUT at the VGS of the input device, less the drop of the 20 nA detector leakage across Rf. The input device is placed in a deep n-well pocket inside a guard ring. The drawn cell covers 936.59 µm² (signoff run signoff/frontend.toml of 2026-12-23).

1.1 Devices
-----------

The design choices of designs/frontend/preamp.py are listed below. Each device is sized at tt and 1.8 V for its current at the chosen gm/ID and L, in fingers of 3 µm rounded to an even count of at least two. Where two fingers are already wider than the chosen gm/ID asks for, the sized gm/ID lies above the chosen one (make size).

=======  =========  =============  ============  ======  ================  ============
Device   Type       gm/ID chosen   gm/ID sized   L       Fingers × width   Current
                    (S/A)          (S/A)         (µm)    (µm)              (µA)
=======  =========  =============  ============  ======  ================  ============
in       nfet_01v8  21.0           21.1          0.15    32 × 3            50
casc     nfet_01v8  14.0           16.7          0.15    2 × 3             30
bleed    pfet_01v8  6.0            6.2           2.0     4 × 3             20
load     pfet_01v8  14.5           14.8          0.25    12 × 3            30
sf       nfet_01v8  21.5           21.5          0.15    8 × 3             14
sink     nfet_01v8  8.0            13.0          1.0     2 × 3             14
=======  =========  =============  ============  ======  ================  ============

1.2 Feedback and shaper load
----------------------------

Cf is a square cap_mim_m3_1 of 2.5 × 2.5 µm, drawn for 14.0 fF. Rf is four sky130_fd_pr__res_xhigh_po_0p35 segments of 0.35 × 6.81 µm in series, drawn for 200 kΩ, with their bodies on VSS. The shaper that follows is stated as a load of 15 fF at OUT (C_SHAPER), which is its coupling capacitor. The preamplifier's own ENC is predicted and checked behind an ideal CR-RC² with a time constant of 3 ns, which peaks at 6 ns. The built shaper (klover-sizer pixel channel, section 2) takes Rf Cf as its CR and two RC stages of 0.7 ns, and peaks at 5.9 to 9.0 ns over the corners on the extracted channel (signoff run signoff/frontend.toml of 2026-12-23). The values of Rf and Cf that the kit gives at each corner of signoff/frontend.limits.toml are listed below (make size). The last column is the ratio by which the sizing scales Rf to its corner temperature (section 8.4).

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

The input current is checked against the white series noise of the input device. Held to 60 % of the 400 e- of enc_250 behind the planned CR-RC², with γ = 0.8 and 250 fF of detector together with Cf and the input gate at IN, the input needs 8.24 µA at gm/ID 21 (reference.i_in_needed in the record, make size). 50 µA are chosen, about six times that, and the input still gives the largest share of the noise (section 7). The excess over that need is set by the channel's enc_250 at ss_hot_lowrc with the resistors scaled to 85 °C (row enc_250_tempco), where the shorter Rf Cf and shaper constants weigh the input's series noise most. With 50 µA the extracted channel reads 379.2 e- there at 1.62 V (signoff run signoff/frontend.toml of 2026-12-23).

The cascode carries 30 of the 50 µA and the bleed the other 20 µA, at gm/ID 6 and L = 2 µm to keep its own noise low. This departs from the bleed-heavy split of the architecture (klover-sizer design review findings, finding 13), because the pole at X, set by the cascode's gm against the capacitance of the input drain, limits the phase margin. With 30 µA the cascode reaches a gm of 461 µS at tt and 1.8 V, and the extracted cell keeps 63.0° of phase margin at 500 fF in the worst corner, ss_hot_lowrc at 1.8 V (section 6). The cost is the load's output conductance of 9.4 µS at that current, which holds the open-loop gain a0 to 60 to 77 over the corners and with it the charge gain (section 8.1).

1.4 Prediction
--------------

designs/frontend/preamp.py solves the operating point at every corner and at 1.62 V and 1.8 V from the device tables (klover-sizer device tables, section 8). The bias is that of the benches. The bleed, load and sink gates sit on diode-connected copies of their own size, fed by the bias currents, and the cascode gate sits on its narrow diode. klover_sizer/network.py then builds the small-signal circuit of each point from the table values (gm, gmb, gds, capacitances and noise densities) with the detector at IN, the 15 fF at OUT and Rf in four segments whose body capacitance is split to their ends. The loop is broken between FB and IN by a Tian probe, as in the loop bench. The pulse is 1 fC in a 0.5 ns box on 250 fF. The ENC is the output noise from 1 kHz to 10 GHz behind an ideal CR-RC² of 3 ns, over the peak that one electron gives, with the noise of Rf and the shot noise of the leakage added at IN and the bias nodes decoupled. a0 and the gain-bandwidth come from OUT over IN with FB grounded.

The loop is solved a second time with the wiring capacitance below added from each node to AC ground. It was read from the extracted netlist of an earlier floorplan (section 8.3) and gives the wired phase margins (pm_250_wired_deg, pm_500_wired_deg).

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
signoff run signoff/frontend.toml             loop and pulse figures of the extracted cell at every corner,
                                              run of 2026-12-23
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
VB_BLEED    input      bleed gate, from a diode copy at 20 µA
VB_LOAD     input      load gate, from a diode copy at 30 µA
VB_CASC     input      cascode gate, from an nfet_01v8 diode of 1 × 1 µm and L = 2 µm at
                       12.98 µA, which puts X at 0.3 V at tt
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
in       47.14      0.624    0.305    0.047    21.2     997        77.9
casc     27.10      0.753    0.904    0.060    17.0     461        22.2
bleed    20.03      1.315    1.495    0.279    6.1      123        0.17
load     27.10      0.907    0.591    0.095    15.0     405        9.38
sf       13.87      0.589    1.180    0.045    21.5     298        9.79
sink     13.87      0.714    0.620    0.130    13.1     181        1.52
=======  =========  =======  =======  =======  =======  =========  =========

The load delivers 27.1 µA and not the 30 µA of its diode copy, because its VSD is 0.59 V where the diode copy sits at 0.91 V, and at L = 0.25 µm its current depends noticeably on VSD. The input therefore carries 47.1 µA. Over every corner and supply the input carries 42.2 to 48.5 µA and the cascode 22.2 to 28.5 µA (make size).

The node voltages at tt and 1.8 V are listed below (make size).

==========  ===========
Node        Level (V)
==========  ===========
IN          0.624
OUT         0.620
X           0.305
Y           1.209
VB_CASC     1.058
VB_BLEED    0.485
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
tt             1.62      OUT level        487.5        350          137.5
tt             1.8       OUT level        489.6        350          139.6
ss_hot         1.62      OUT level        441.8        350          91.8
ss_hot         1.8       OUT level        443.8        350          93.8
ss_cold        1.62      load headroom    151.3        100          51.3
ss_cold        1.8       in               218.5        50           168.5
ff_cold        1.62      load headroom    267.8        100          167.8
ff_cold        1.8       in               228.2        50           178.2
fs_cold        1.62      load headroom    130.7        100          30.7
fs_cold        1.8       in               220.0        50           170.0
ss_hot_lowrc   1.62      OUT level        443.0        350          93.0
ss_hot_lowrc   1.8       OUT level        445.0        350          95.0
=============  ========  ===============  ===========  ===========  ==========

The least spare is 30.7 mV of load headroom at fs_cold and 1.62 V.

5. Predicted against simulated
==============================

make check-sizing compares the record with the schematic netlists (build/netlist/preamp.spice for the preamplifier). The operating-point decks of the preamplifier, the channel and the discriminator run at every locked corner and at both supplies. They compare id, gm and vgs of every preamplifier and shaper device and of the discriminator's pair, load, tail and sink, and the supply current of each cell. The pulse and loop benches and the ENC deck behind the ideal CR-RC² run at tt and both supplies. Every line passes.

The worst operating-point line of each group over every corner and supply is listed below (make check-sizing). Every vgs line lies within 0.3 %. The three devices of the shaper's pseudo-resistor carry picoamperes and have no lines.

=====================  =====  ==================  ====================  ========  ===========
Group                  Lines  Worst line          Where                 Off       Tolerance
=====================  =====  ==================  ====================  ========  ===========
preamplifier devices   216    sf.id               fs_cold, 1.62 V       -0.5 %    2 %
shaper devices         216    shaper.third_in.id  ss_hot_lowrc, 1.62 V  -0.7 %    2 %
discriminator devices  144    disc.in.gm          ss_cold, 1.62 V       +1.2 %    2 %
supply currents        36     disc.idd_ua         ss_cold, 1.62 V       -0.7 %    3 %
=====================  =====  ==================  ====================  ========  ===========

The figures of the whole preamplifier at tt are compared below. The idd_ua line is the preamplifier's own supply current, which lies at most 0.4 % low over every corner (ff_cold, 1.8 V). The predicted gain-bandwidth of 4.40 GHz at 1.62 V and 4.71 GHz at 1.8 V has no direct measure in simulation and is not compared.

====================  ======  =========  =========  =========  =========  ===========  ===========
Figure                Unit    1.62 V     1.62 V     1.8 V      1.8 V      Worst off    Tolerance
                              predicted  simulated  predicted  simulated
====================  ======  =========  =========  =========  =========  ===========  ===========
gain_mv_fc            mV/fC   41.8       41.8       42.9       42.8       -0.2 %       5 %
rise_ns               ns      1.01       1.02       0.97       0.98       +0.9 %       10 %
fc_250_hz             MHz     135.8      135.0      145.2      144.2      -0.6 %       10 %
fc_500_hz             MHz     82.8       82.5       88.9       88.6       -0.4 %       10 %
pm_250_deg            °       80.72      80.34      79.91      79.53      -0.4°        3°
pm_500_deg            °       87.43      87.04      86.95      86.54      -0.4°        3°
enc_250_e             e-      255.2      260.8      252.8      258.1      +2.2 %       5 %
enc_500_e             e-      390.6      399.1      386.9      394.7      +2.2 %       5 %
enc_in_thermal_250_e  e-      178.2      181.7      175.9      179.3      +1.9 %       10 %
enc_in_flicker_250_e  e-      66.4       67.6       66.6       67.7       +1.8 %       10 %
enc_in_thermal_500_e  e-      289.2      294.8      285.7      290.9      +1.9 %       10 %
enc_in_flicker_500_e  e-      111.0      112.9      111.2      113.1      +1.8 %       10 %
idd_ua                µA      59.22      59.01      61.00      60.79      -0.4 %       3 %
====================  ======  =========  =========  =========  =========  ===========  ===========

The four enc_in lines compare the thermal and the flicker part of the input device's own ENC (section 7.1).

6. Loop and pulse at every corner
=================================

signoff run signoff/frontend.toml of 2026-12-23 measures the extracted cell with the benches' bias, the 20 nA leakage and 15 fF at OUT. The loop bench (benches/frontend/loop.sp) breaks the loop with a Tian probe between FB and IN, and the pulse bench (benches/frontend/preamp_pulse.sp) injects 1 fC in 0.5 ns on 250 fF. The predictions of make size are given for the schematic model, with the wiring allowance, and with the wiring allowance and Rf at its corner temperature. The extracted cell holds the kit's Rf, whose temperature coefficient ngspice does not apply (section 8.4), so it is compared with the wired column.

The phase margin at 500 fF, the binding row phase_margin_500 of at least 60°, is listed below.

=============  ========  =========  =========  ============  =========
Corner         VDDA (V)  Model (°)  Wired (°)  Wired, Rf at  Extracted
                                               temp (°)      (°)
=============  ========  =========  =========  ============  =========
tt             1.62      87.4       79.5       79.5          79.0
tt             1.8       86.9       79.1       79.1          78.5
ss_hot         1.62      87.0       80.6       78.4          79.6
ss_hot         1.8       85.9       79.7       77.5          78.7
ss_cold        1.62      92.0       86.3       88.9          85.3
ss_cold        1.8       88.8       83.6       86.0          82.4
ff_cold        1.62      85.4       76.8       80.2          77.1
ff_cold        1.8       85.5       76.8       80.2          77.0
fs_cold        1.62      95.9       90.0       92.8          92.9
fs_cold        1.8       92.0       86.7       89.2          87.8
ss_hot_lowrc   1.62      72.3       64.1       61.6          63.5
ss_hot_lowrc   1.8       71.9       63.6       61.1          63.0
=============  ========  =========  =========  ============  =========

The phase margin at 250 fF, the stretch row phase_margin_250 of at least 60°, is listed below.

=============  ========  =========  =========  ============  =========
Corner         VDDA (V)  Model (°)  Wired (°)  Wired, Rf at  Extracted
                                               temp (°)      (°)
=============  ========  =========  =========  ============  =========
tt             1.62      80.7       74.5       74.5          74.2
tt             1.8       79.9       73.9       73.9          73.6
ss_hot         1.62      77.2       72.9       71.3          72.5
ss_hot         1.8       75.9       71.9       70.3          71.5
ss_cold        1.62      80.6       77.2       78.9          76.7
ss_cold        1.8       77.6       74.6       76.1          74.1
ff_cold        1.62      81.4       73.5       76.6          73.9
ff_cold        1.8       81.2       73.4       76.5          73.8
fs_cold        1.62      83.2       79.8       81.6          82.3
fs_cold        1.8       79.4       76.6       78.2          77.6
ss_hot_lowrc   1.62      69.2       61.4       59.0          61.1
ss_hot_lowrc   1.8       68.8       61.0       58.6          60.7
=============  ========  =========  =========  ============  =========

The model puts the crossover at 77 to 117 MHz with 500 fF and at 115 to 193 MHz with 250 fF, and the wiring allowance lowers it to 67 to 93 MHz and 96 to 150 MHz (make size).

The open-loop figures and the pulse at 250 fF are listed below. a0 and the gain-bandwidth are predicted only, and the charge gain and rise time are compared with the stretch rows preamp_gain and preamp_rise, which carry no limit.

=============  ========  ====  =========  ==========  ==========  ==========  ==========
Corner         VDDA (V)  a0    GBW (GHz)  Gain        Gain        Rise        Rise
                                          predicted   extracted   predicted   extracted
                                          (mV/fC)     (mV/fC)     (ns)        (ns)
=============  ========  ====  =========  ==========  ==========  ==========  ==========
tt             1.62      64    4.40       41.8        38.9        1.01        1.31
tt             1.8       68    4.71       42.9        39.8        0.97        1.27
ss_hot         1.62      68    3.97       39.9        37.3        1.08        1.42
ss_hot         1.8       73    4.23       40.9        38.1        1.04        1.38
ss_cold        1.62      68    4.78       40.3        37.9        0.91        1.19
ss_cold        1.8       77    5.27       42.1        39.4        0.87        1.15
ff_cold        1.62      60    5.07       43.8        40.5        0.92        1.16
ff_cold        1.8       64    5.48       45.1        41.6        0.89        1.12
fs_cold        1.62      61    4.89       39.4        36.8        0.89        1.12
fs_cold        1.8       71    5.46       41.5        38.7        0.86        1.08
ss_hot_lowrc   1.62      68    3.92       44.7        41.1        1.15        1.49
ss_hot_lowrc   1.8       73    4.18       46.0        42.1        1.11        1.45
=============  ========  ====  =========  ==========  ==========  ==========  ==========

The pulse is predicted without the wiring allowance. The extracted cell gives 2.3 to 3.8 mV/fC less charge gain and rises 0.23 to 0.34 ns slower than the prediction.

7. Noise
========

The ENC behind the ideal CR-RC² of 3 ns at 1.62 V is listed below. The predicted figures of make size are given with the model's Rf and with Rf at its corner temperature. The simulated figures of designs/frontend/check/half_width.py come from the schematic netlist at full input width, with the noise of Rf taken at its corner temperature. The script was run again on the present record and netlist, so its decks carry the benches' bias diodes at their literal sizes (klover-sizer design review findings, finding H2). At tt its figures equal those of make check-sizing. At 1.8 V the predictions are 0.5 to 1.2 % lower (make size).

=============  ==========  ===========  ==========  ==========  ===========  ==========
Corner         250 fF      250 fF,      250 fF      500 fF      500 fF,      500 fF
               model Rf    Rf at temp   simulated   model Rf    Rf at temp   simulated
               (e-)        (e-)         (e-)        (e-)        (e-)         (e-)
=============  ==========  ===========  ==========  ==========  ===========  ==========
tt             255.2       255.2        260.8       390.6       390.6        399.1
ss_hot         282.5       286.3        290.5       434.5       440.2        445.5
ss_cold        210.6       206.9        214.9       320.2       314.9        327.6
ff_cold        220.7       217.1        224.7       335.4       330.2        342.7
fs_cold        209.6       205.9        213.8       317.7       312.5        324.9
ss_hot_lowrc   299.2       302.8        307.7       465.8       471.9        477.8
=============  ==========  ===========  ==========  ==========  ===========  ==========

The highest ENC at 250 fF is 307.7 e- at ss_hot_lowrc, against the 400 e- of the binding row enc_250. That row is measured by the channel's noise bench behind the built shaper, where the extracted channel reads 370.7 e- at worst, at ss_hot_lowrc and 1.62 V (signoff run signoff/frontend.toml of 2026-12-23). The simulation lies 1.2 to 4.0 % above the prediction with Rf at temperature, most at ss_cold. make check-sizing compares the ENC at tt only, where it holds the ENC lines to 5 %, and the operating points at every corner (section 5).

The share of each noise source at tt and 1.62 V is listed below, largest first (make size, model Rf). The shares add in quadrature to the predicted ENC.

=========  ============  ============
Source     250 fF (e-)   500 fF (e-)
=========  ============  ============
in         190.2         309.8
load       116.0         181.0
Rf         94.1          97.0
bleed      58.8          95.5
casc       46.6          63.2
leakage    26.2          27.0
sink       12.8          18.2
sf         12.0          17.2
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
1.62       250         thermal  178.2       181.7       164.0        -8.0 %
1.62       250         flicker  66.4        67.6        84.3         +27.0 %
1.62       250         whole    190.2       193.9       184.4        -3.0 %
1.62       500         thermal  289.2       294.8       282.4        -2.4 %
1.62       500         flicker  111.0       112.9       149.9        +35.1 %
1.62       500         whole    309.8       315.7       319.7        +3.2 %
1.8        250         thermal  175.9       179.3       162.1        -7.9 %
1.8        250         flicker  66.6        67.7        84.5         +26.9 %
1.8        250         whole    188.1       191.6       182.8        -2.8 %
1.8        500         thermal  285.7       290.9       279.3        -2.3 %
1.8        500         flicker  111.2       113.1       150.1        +35.0 %
1.8        500         whole    306.6       312.1       317.1        +3.4 %
=========  ==========  =======  ==========  ==========  ===========  =============

Without the fault, every part lies 1.7 to 1.9 % above its prediction. The halved input keeps about the same current at a lower gm and half the gate capacitance. Against the simulation at full width, its thermal part falls by 4.0 to 9.7 %, while its flicker part rises by 24.7 to 32.7 %, because the flicker density referred to the gate doubles with the halved gate area. The fault therefore fails enc_in_flicker_250_e and enc_in_flicker_500_e at both supplies.

tests/test_enc_parts.py holds the simulated flicker part at 250 fF and 1.8 V to a closed form. The table's flicker density of the input at the shaper's centre frequency 1/(2π τ) = 53.1 MHz, referred to the gate by gm², gives a gate noise of K/f, and the charge at IN is C √K, with C = 368.2 fF of detector, input gate and Cf. Behind CR-RC² alone this gives 56.8 e-. Rf Cf (2.8 ns) places a further CR of about τ ahead of the shaper, which turns the weighting into CR²-RC² and raises the flicker ENC by a factor of 1.197, to 68.0 e-, against 67.7 e- simulated. The test accepts 0.9 to 1.1 times the closed form, which fails a factor of 2 either way.

8. Known limits
===============

8.1 Charge gain
---------------

The charge gain of the preamplifier is 37 to 42 mV/fC on the extracted cell (signoff run signoff/frontend.toml of 2026-12-23), a little over half of the 71 mV/fC of 1/Cf. The main cause is the open-loop gain of 60 to 77 (make size). The loop holds the charge on Cf + (Cf + Cin)/a0, where Cin is the detector and the input gate, and with 250 fF on IN a large part of the charge stays at the input. The 2.8 ns decay of Rf Cf takes a further share during the rise. tests/test_sizing.py holds the simulated gain at tt to this hand expression within 15 %.

8.2 Half-width input fault
--------------------------

The input_half_width fault (the input at 48 µm in 16 fingers) moves the whole ENC too little for the ENC lines of make check-sizing. At 250 fF the sized input lies above its capacitive match at 6 ns, so a narrower input loses more noise through its smaller capacitance than it gains through its lower gm, and at 500 fF the two about cancel. Against the full width, designs/frontend/check/half_width.py (section 7) shows the ENC at 1.62 V moving by -4.8 to -7.4 % at 250 fF, most at ss_hot_lowrc, and by -1.9 to +1.0 % at 500 fF, rising only at ss_cold and fs_cold. make check-sizing with the fault applied sees -4.5 to -4.6 % at 250 fF and +1.1 to +1.2 % at 500 fF against the prediction at tt, inside its 5 %. The input's flicker part moves by +26.9 to +35.1 % (section 7.1), so the fault fails enc_in_flicker_250_e and enc_in_flicker_500_e, and also in.gm (-6.4 % at tt and -5.8 to -8.3 % over the corners), in.vgs (+5.3 % at tt and +3.9 to +6.3 % over the corners), gain_mv_fc (+5.5 % at both supplies), fc_250_hz (+18.8 and +19.1 %) and fc_500_hz (+10.3 and +10.9 %). The signoff run signoff/frontend.toml of 2026-12-23 catches it both as input_half_width (``FAIL enc_``) and as input_half_width_gm (FAIL in.gm).

8.3 Wiring allowance
--------------------

The wiring allowance of section 1.4 was read from the extracted netlist of an earlier floorplan and has not been read again since the input was raised to 50 µA. It costs 5.2 to 8.7° of phase margin at 500 fF (make size). The extracted margins of the present cell lie between 1.2° below and 2.9° above the wired prediction at every corner and at both detector capacitances (signoff run signoff/frontend.toml of 2026-12-23). The layout generator (designs/frontend/layout/preamp.py) redraws the cell from the record, and the allowance must be read again from the new extracted netlist after a re-sizing before the wired margins are relied on.

8.4 Rf in the combined models
-----------------------------

The combined card gives the body of sky130_fd_pr__res_xhigh_po a temperature coefficient (tc1 = -1.47e-3 - 5e-7·rs and tc2 = 2.7e-6, about 1.18 at -40 °C and 0.86 at 85 °C against 27 °C), but ngspice applies neither it nor the thermal noise to the body, because the body's value depends on its voltage. The figures take the older model set's ratios instead. The sizing scales Rf by hand to 1.110 of its model value at -40 °C and 0.924 at 85 °C for the figures marked "Rf at temp". Every noise deck adds the noise of Rf at IN as a noise-only element (an ideal resistor of the corner value cancelled by a noiseless VCCS of -1/R), and the shot noise of the leakage the same way. The extracted margins at the hot and cold corners are therefore measured with Rf at its room-temperature value. With the wiring allowance and Rf at 85 °C, ss_hot_lowrc at 1.8 V is predicted at 61.1° for phase_margin_500 and at 58.6° for phase_margin_250, which is under the 60° of that stretch row, where the extracted cell reads 60.7° (make size, signoff run signoff/frontend.toml of 2026-12-23).
