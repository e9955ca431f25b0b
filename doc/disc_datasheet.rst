=====================================
klover-sizer discriminator
=====================================

1. Design
=========

The discriminator takes the shaper output SHOUT through a coupling capacitor Cc onto DIN, which a pseudo-resistor holds at the global baseline VBL. A differential pair with a mirror load compares DIN with the global threshold VTH, a PMOS common-source stage follows, and an inverter on VDDD and VSS drives OUT high while DIN lies above VTH. The second stage's PMOS is a copy of the mirror load at the same current density, so it trips where O1 meets D1 at every corner and supply. The threshold is VTH − VBL, so the shaper's own baseline leaves it (design review D0).

The pseudo-resistor is an NMOS of 1/4 µm whose gate is held one VGS above VBL by a replica diode of 2/0.5 µm carrying 0.1 nA from VB_PR. Both sit in a deep n-well pocket whose p-well is tied to VBL, so they see no body effect and their drains hardly leak. A positive pulse on DIN leaves the pseudo-resistor's source on VBL, so it passes only its saturated current and the pulse does not pump the baseline. At power-up RST joins DIN to VBL through a transmission gate, because no pseudo-resistor of fixed bias can hold the high-pass corner under 1 kHz and settle in 1 ms over temperature (design review finding 22). designs/frontend/disc.py sizes the cell from the device tables and the mismatch coefficients (klover-sizer device tables, section 13).

2. Ports
========

The cell has the ports below.

========  ========  ==============================================================
Port      Kind      Function
========  ========  ==============================================================
IN        analog    shaper output SHOUT, the bottom plate of Cc
VTH       analog    global threshold voltage
VBL       analog    global baseline of DIN, 1.0 V
RST       digital   power-on reset from the periphery, high joins DIN to VBL, held
                    high in the pixel until 0.3 ms after the supply ramp (section 7)
VB_DISC   bias      gate line of the tail (20 µA) and the second-stage sink (5 µA)
VB_PR     bias      gate line of the PMOS that feeds the replica diode (0.1 nA)
OUT       digital   high while DIN lies above VTH
VDDA      supply    analog supply
GNDA      supply    analog ground
VDDD      supply    digital supply of the inverters and the reset PMOS
VSS       supply    substrate
========  ========  ==============================================================

3. Devices
==========

The devices as sized at tt and 1.8 V by make size are listed below. The input pair is the smallest of 3 µm fingers whose offset, with the load's, stays within 90 % of 0.1 fC at the lowest SHOUT gain of the threshold corners (69.9 mV/fC at ss_hot and 1.62 V), which is 5.72 mV at DIN. The mirror load is of fixed size, two fingers of 1 × 0.5 µm, so that its gates put little capacitance on D1, and it keeps the pair's VDS at 0.12 V at ss_cold and 1.62 V.

=========  =====  ======  ======  =======  ==========================================
Device     Kind   W (µm)  L (µm)  Fingers  Function
=========  =====  ======  ======  =======  ==========================================
in         nfet   6       1       2        input pair, DIN and VTH
load       pfet   2       0.5     2        mirror load
tail       nfet   8       2       8        tail, 20 µA
gain       pfet   1       0.5     1        second stage, copy of the load
sink       nfet   2       2       2        second-stage sink, 5 µA
outn       nfet   1       0.15    1        output inverter
outp       pfet   2       0.15    1        output inverter
pr         nfet   1       4       1        pseudo-resistor, in the VBL pocket
rep        nfet   2       0.5     2        replica diode, in the VBL pocket
prs        pfet   0.42    4       1        replica current from VB_PR
rstn       nfet   0.42    0.15    1        reset switch
rstp       pfet   0.42    0.15    1        reset switch
rinvn      nfet   0.42    0.15    1        RST inverter
rinvp      pfet   0.84    0.15    1        RST inverter
=========  =====  ======  ======  =======  ==========================================

Cc is a 14.74 µm square MIM of 442 fF, ten times the 44.2 fF that DIN has to ground (the pair's gate, the drains of the pseudo-resistor and the switch, and 10 fF of wiring, which the extracted layout puts at 9.6 fF).

4. Predicted figures
====================

The figures below are predicted by make size of 2026-12-23 at every corner and supply. The offset is the input offset of the pair and its load, σ in mV and in fC at the gain that DIN receives. The coupling is the share of the SHOUT pulse that reaches DIN. The tail follows a step on one gate of the pair by half, so half of that gate's Cgs is bootstrapped in the coupling, while Cc is sized on the whole Cgg. The current is the discriminator's own, and the total adds the preamplifier and the shaper.

=================  ===========  ==========  ========  ===========  ========  ========  ========
Corner             Offset (mV)  Offset      Coupling  High-pass    R of the  Current   Channel
                                (fC)                  corner (Hz)  pseudo-R  (µA)      total
                                                                   (MOhm)              (µA)
=================  ===========  ==========  ========  ===========  ========  ========  ========
tt@1.62            4.60         0.066       0.933     314          1068      24.14     119.2
tt@1.8             4.49         0.063       0.936     315          1068      24.18     121.2
ss_hot@1.62        4.57         0.070       0.936     234          1438      23.94     120.6
ss_hot@1.8         4.50         0.068       0.937     234          1438      23.98     122.3
ss_cold@1.62       4.57         0.062       0.925     514          647       23.79     115.7
ss_cold@1.8        4.32         0.057       0.935     520          647       23.84     117.8
ff_cold@1.62       4.62         0.065       0.927     519          643       24.24     116.7
ff_cold@1.8        4.44         0.061       0.935     523          643       24.30     119.0
fs_cold@1.62       4.43         0.062       0.933     540          621       23.64     115.7
fs_cold@1.8        4.38         0.059       0.935     542          621       23.69     118.0
ss_hot_lowrc@1.62  4.57         0.071       0.936     234          1438      23.94     120.6
ss_hot_lowrc@1.8   4.50         0.068       0.937     234          1438      23.98     122.3
=================  ===========  ==========  ========  ===========  ========  ========  ========

The largest offset is 0.071 fC at ss_hot_lowrc and 1.62 V, against the 0.1 fC held by the sizing. Of the 4.49 mV at tt and 1.8 V, the pair takes 2.21 mV and the load 3.91 mV. The highest corner is 542 Hz at fs_cold and 1.8 V. The channel's total stays at 122.3 µA or less (ss_hot and ss_hot_lowrc at 1.8 V), against the 150 µA of supply_current.

5. Predicted against simulated
==============================

make check-sizing samples the offset of 200 pairs with their loads and tails, each with its own draw of the kit's mismatch models, as unity-gain buffers in one operating-point run with a fixed seed, and compares the spread with the prediction at 25 %. At tt and 1.8 V the run of 2026-12-23 gave 4.41 mV against 4.49 mV predicted (4.41 against 4.60 mV at 1.62 V). It also runs designs/frontend/check/disc_op.sp on the cell's netlist with DIN under VTH at every locked corner and both supplies. That deck compares id, gm and vgs of the pair, the load, the tail and the sink within 2 %, and the current from VDDA and VDDD within 3 %. At tt and 1.8 V it gave 24.11 µA against 24.18 µA predicted, and over every corner the current lies at most 0.7 % low (ss_cold, 1.62 V). The worst device line is given with those of the other cells in the preamplifier's datasheet (klover-sizer charge preamplifier, section 5). designs/frontend/check/disc_step.sp, a 40 mV step at IN, runs at tt and gave a coupling of 0.968 against 0.937 predicted at 1.8 V (5 % allowed, as for a charge gain). Most of the difference is the 10 fF of wiring that the prediction holds and the schematic lacks. tests/test_disc.py compares the coupling with the capacitive divider of a hand gate capacitance, the high-pass corner with C over the conductance of the pseudo-resistor from its own operating point in ngspice, and the pair's offset with Pelgrom's law scaled from the spread sampled at 4 × 1 µm.

5.1 Delay
---------

The delay runs from DIN crossing VTH to OUT crossing VDDD/2, for 1 fC and for 3 fC with VTH 0.7 fC of the predicted DIN gain above VBL. make size predicts it from the device tables alone. DIN is the predicted 1 fC SHOUT pulse behind the 250 fF detector, scaled by the charge and the coupling. TAIL, D1, O1, O2 and OUT are stepped in time at 5 ps on the large-signal currents of M1 to M9 and on their Cdd, Cgg, Cgs and Cdb at each step's bias, with the gate-drain capacitances of M4, M6, M8 and M9 coupling the nodes that swing against each other. Below the tables' lowest VDS of 0.1 V a device's current is its forward less its reverse current, so O1 rests where M2 in triode carries the mirror's current. The tables' device has two fingers that share one drain, so the drain junction of a device with one finger (M6 and the inverter) is doubled. The record splits the delay into three parts: from the crossing to the trip (O1 reaching D1), the second stage (O2 falling to VDDD/2) and the inverter (OUT rising to VDDD/2). A pulse that does not fire has no delay, the record gives the reason, and make size fails with it as a shortfall.

designs/frontend/check/disc_delay.sp drives IN of the schematic netlist with the predicted pulse of the record (401 points at 0.1 ns), 1 fC from 5 ns and 3 fC from 105 ns, after RST has set DIN on VBL, with gmin of 1e-18 S. make check-sizing compares both delays at tt and both supplies within the 10 % peaking-time tolerance, and a pulse that leaves OUT low fails its line. The following table gives the predicted figures of make size and the simulated figures of ``klover-sizer check frontend`` (make check-sizing of 2026-12-23) on this sizing.

==========  ==========  ==========  =======  ==========  ==========  =======
Supply (V)  1 fC pred.  1 fC sim.   Error    3 fC pred.  3 fC sim.   Error
==========  ==========  ==========  =======  ==========  ==========  =======
1.62        1.95 ns     1.98 ns     +1.8 %   1.50 ns     1.61 ns     +7.2 %
1.8         2.22 ns     2.25 ns     +1.3 %   1.68 ns     1.77 ns     +5.4 %
==========  ==========  ==========  =======  ==========  ==========  =======

At 1 fC and tt the second stage takes about half of the delay (1.07 of 2.22 ns at 1.8 V), because the 5 µA sink alone pulls O2 down once M6 turns off. The 3 fC delay is predicted 5 to 7 % short. With the drain of M6 taken from the two-finger table the miss was 14 %.

The predicted delay at every corner is listed below (make size of 2026-12-23). Every corner fires on both charges. The firing study of section 8 on the schematic channel, whose DIN pulse is simulated rather than predicted, gives delays 3 to 16 % longer, most at 1.62 V at ff_cold and ss_cold.

=================  =========  =========  =========  =========
Corner             1 fC at    1 fC at    3 fC at    3 fC at
                   1.62 V     1.8 V      1.62 V     1.8 V
=================  =========  =========  =========  =========
tt                 1.95 ns    2.22 ns    1.50 ns    1.68 ns
ss_hot             2.14 ns    2.56 ns    1.63 ns    1.86 ns
ss_cold            2.26 ns    2.11 ns    1.63 ns    1.66 ns
ff_cold            1.80 ns    1.92 ns    1.36 ns    1.51 ns
fs_cold            1.92 ns    2.24 ns    1.50 ns    1.69 ns
ss_hot_lowrc       2.08 ns    2.50 ns    1.58 ns    1.79 ns
=================  =========  =========  =========  =========

6. Layout and sign-off
======================

designs/frontend/layout/disc.py draws the cell from the project's primitives at 56.3 × 24.6 µm. The input pair and the mirror load are each drawn A B B A in one row with a dummy at each end. The pseudo-resistor and its replica sit in a deep n-well pocket whose p-well ring is on VBL and whose n-well ring is on VDDA. The three digital PMOS share one n-well on VDDD at the bottom edge, with a VSS ring between it and the pair. Cc has IN on its metal-3 plate and DIN on its metal-4 plate, and DIN runs on metal 4 to the pair's gates, the pseudo-resistor and the reset switch. signoff run signoff/frontend.toml of 2026-12-23 passes the cell in DRC, LVS and extraction (17 devices and 11 ports match).

7. Start-up
===========

benches/frontend/startup_disc.sp ramps VDDA, VDDD and VBL from 0 V in 10 µs with IN held, holds RST high for the first 20 µs and runs with gmin of 1e-18 S. It prints the distance of DIN from VBL at 1 ms and the last time DIN is 0.5 mV off. On the extracted cell (signoff run signoff/frontend.toml of 2026-12-23, every corner and supply) the distance at 1 ms is 0.085 to 0.209 mV, worst at tt and 1.62 V, and DIN settles within 0.43 to 0.56 ms, latest at tt and 1.62 V. The rows disc_startup_offset (0.5 mV) and disc_startup_time (1 ms) hold them in signoff. tests/test_startup_disc.py runs the same bench on the schematic netlist at every corner, and shows that without the reset DIN has not settled at 1 ms. With RST held low, the bench on the schematic netlist at tt and 1.8 V (run of 2026-12-23) leaves DIN 4.38 mV off at 1 ms and still 2.74 mV off at 1.2 ms.

These figures are of the cell alone, with IN held. In the pixel the shaper's first stage settles after a reset of 20 µs has ended, and the step it makes at SHOUT passes Cc and pulls DIN off VBL. The pixel therefore needs RST held high until 0.3 ms after the supply ramp has ended. This is a condition of use, not a measured figure of this datasheet.

8. Firing on the channel's pulse
================================

The figures of this section are those of the schematic cell. designs/frontend/studies/disc_firing.py runs the schematic channel with the discriminator on SHOUT at every locked corner and both supplies, on 250 fF with the benches' bias diodes. It first reads the DIN gain from a 1 fC pulse, sets VTH − VBL to 0.7 fC of it, and then measures the delay from DIN crossing VTH to OUT crossing VDD/2 for 1 fC and 3 fC, the release from DIN falling under VTH to OUT falling, and the least charge that fires, by a bisection between 0.7 and 1.6 fC to 0.01 fC. The table below gives the run of ``designs/frontend/studies/disc_firing.py --jobs 3`` of 2026-12-23 on the schematic netlists of this sizing.

=================  ==========  ===========  =======  =======  ========  ========  ========
Corner             DIN gain    Threshold    Delay    Delay    Release   Release   Least
                   (mV/fC)     (mV)         1 fC     3 fC     1 fC      3 fC      charge
                                            (ns)     (ns)     (ns)      (ns)      (fC)
=================  ==========  ===========  =======  =======  ========  ========  ========
tt@1.62            74.5        52.2         2.04     1.66     3.29      3.69      0.81
tt@1.8             77.4        54.2         2.29     1.79     2.79      3.04      0.85
ss_hot@1.62        70.6        49.4         2.23     1.76     3.80      4.12      0.79
ss_hot@1.8         72.0        50.4         2.63     1.96     3.29      3.59      0.84
ss_cold@1.62       76.6        53.7         2.58     1.88     4.31      4.69      0.81
ss_cold@1.8        81.5        57.0         2.20     1.77     3.25      3.28      0.79
ff_cold@1.62       74.1        51.9         2.00     1.58     2.98      3.34      0.84
ff_cold@1.8        80.3        56.2         2.00     1.63     2.33      2.51      0.86
fs_cold@1.62       77.2        54.0         2.01     1.63     3.51      3.58      0.78
fs_cold@1.8        79.4        55.6         2.32     1.78     3.06      3.09      0.81
ss_hot_lowrc@1.62  69.7        48.8         2.18     1.73     3.06      3.32      0.85
ss_hot_lowrc@1.8   72.7        50.9         2.59     1.90     2.36      2.87      0.92
=================  ==========  ===========  =======  =======  ========  ========  ========

The schematic cell fires on 1 fC at every corner and supply, at worst 2.63 ns after DIN crosses the threshold (ss_hot, 1.8 V). The least firing charge lies 0.08 to 0.22 fC above the 0.7 fC threshold, highest at ss_hot_lowrc and 1.8 V, because O1 must climb from its rest near TAIL to D1 while the pulse stays over the threshold, which a 1 fC pulse does for only 2.7 to 4.9 ns in the traces of this run (least at ss_hot_lowrc and ff_cold, 1.8 V). That climb is the pair's VDS, which grows with the supply, and 1.8 V gives the longer delay at every corner except ss_cold and ff_cold. At those two corners the second stage and the inverter are slower at 1.62 V (1.84 against 1.19 ns at ss_cold in make size), so 1.62 V is the slower supply at ss_cold and both supplies give 2.00 ns at ff_cold. OUT falls within 4.7 ns after a 3 fC pulse drops under the threshold, which leaves the 20 ns of double_pulse to the shape of the pulse itself.

The drawn cell, extracted, is slower. Its wiring on O2, D1 and O1 about doubles the delay from DIN crossing VTH to OUT, and with VTH − VBL at 0.7 fC of the DIN gain it does not fire on 1 fC at ss_hot_lowrc and 1.8 V. A one-off run of the same study on the extracted channel and disc netlists (2026-12-23, not part of the committed study) gave a 1 fC delay of 4.88 ns and a least firing charge of 0.97 fC at tt and 1.8 V, and no firing on 1 fC with a least firing charge of 1.12 fC at ss_hot_lowrc and 1.8 V.

9. Known limits
===============

The least firing charge of the schematic cell stands 0.1 to 0.2 fC over the threshold, and that of the drawn cell higher (section 8). This moves the mean of the threshold bench's qth but not its spread. The high-pass corner and the pseudo-resistor come from the tables at VSB = 0, which the pocket gives, and the replica's current of 0.1 nA lies far down the tables' weak-inversion range. The discriminator is drawn and signed off as its own cell, and the channel cell does not hold it yet.
