=====================================
klover-sizer device tables
=====================================

1. Design
=========

A device table holds the small-signal operating point of one SKY130 1.8 V transistor (nfet_01v8 or pfet_01v8) at one process, one temperature and one finger width, sampled on a fixed bias grid. Every table comes from a single ngspice batch run. For each body bias the deck loads a circuit of 41 instances of the device (one per L node) on shared gate and drain sources and sweeps VGS inside VDS in two DC analyses, one for the 50 mV VDS steps up to 0.4 V and one for the 0.1 V steps above. The circuit at VSB = 0 then runs one noise analysis per point of the noise sub-grid. Each circuit is removed before the next is loaded, and every ngspice plot is destroyed once it is written, because ngspice would otherwise keep about 0.3 MB per instance of every noise analysis. The operating-point values that ngspice reports for each instance are read back from its binary raw files, divided by the device width and stored.

The table device is two fingers of the finger width with one shared drain. Its diffusion areas and perimeters are those that the kit's symbols give a two-finger device, shown below for a finger width Wf in µm.

====================  ===================
Parameter             Value
====================  ===================
w                     2 Wf
nf                    2
ad                    0.29 Wf
as                    0.58 Wf
pd                    2 (Wf + 0.29)
ps                    4 (Wf + 0.29)
====================  ===================

Corners of the limits file that share a process and a temperature share a table, because the resistor and capacitor corners do not move the transistors. The three corner crossings are added to the five pairs of the limits file. With two devices and finger widths of 1 µm and 3 µm this gives the 32 tables listed below.

=========  ===========  ================================
Process    Temp (°C)    Corners served
=========  ===========  ================================
tt         27           tt
ss         85           ss_hot, ss_hot_lowrc
ss         -40          ss_cold
ff         -40          ff_cold
fs         -40          fs_cold
ff         85           crossing
sf         27           crossing
fs         27           crossing
=========  ===========  ================================

2. Grid
=======

The main grid below holds every quantity except the noise densities. All voltages are magnitudes (section 4).

=========  ==========================================  ======
Axis       Values                                      Points
=========  ==========================================  ======
L          0.15, 0.155, 0.165, 0.175, 0.1799,          41
           0.18, 0.185, 0.19, 0.195, 0.2, 0.205,
           0.23, 0.2499, 0.25, 0.26, 0.31, 0.33,
           0.44, 0.4999, 0.5, 0.51, 0.52, 0.53,
           0.57, 0.58, 0.7, 0.76, 0.78, 0.9999,
           1, 1.02, 1.1, 1.12, 1.25, 1.3, 1.9999,
           2, 2.4, 2.7, 3.9999, 4 µm
VGS        0 to 1.8 V in 50 mV steps                   37
VDS        0.1 to 0.4 V in 50 mV steps, then           21
           0.5 to 1.8 V in 0.1 V steps
VSB        0, 0.2, 0.4, 0.6, 0.8 V                     5
=========  ==========================================  ======

The kit models both devices in bins of L that start at 0.18, 0.25, 0.5, 1, 2 and 4 µm. At tt and 27 °C neighbouring bins meet within 1.5 %, but at the ss and ff corners they do not. Across the edge at 0.18 µm the current of a PMOS at ff and −40 °C steps by up to 340 % and its gds by up to 370 %, and the NMOS current at ss and 85 °C by up to 96 % (design review finding 21). Every bin edge therefore carries a second node 0.1 nm below it, in the lower bin, and a lookup never interpolates across such a pair. The other L nodes crowd at the lower end of each bin, where the threshold rolls off and the PMOS gds dips and rises. They were placed by adding, from 135 L values of dense ngspice sweeps, the node that most lowered the largest miss of its bin until every quantity was within 2 %. VDS is finer below 0.4 V, where gds falls fast as the device leaves triode.

Lookups interpolate with four-point Lagrange polynomials (cubic) on every axis of the main grid, falling back to three or two points at the ends of an axis and next to a bin edge. The currents and conductances (id, gm, gmb, gds) are interpolated in logarithm and on a logarithmic L axis, which follows their rise in weak inversion and their 1/L better. The capacitances, vth and vdsat are interpolated in linear scale. The inverse lookups (lookup_vgs and vgs_for_density) solve on a 5 mV VGS axis filled in by the same cubic, so that the gm/ID that a lookup gives at the returned VGS agrees with the asked value within 0.05 %. A point outside the grid is refused with the axis and its range named, and is never extrapolated. Section 12 gives the agreement with ngspice between the nodes.

3. Stored quantities
====================

Every width-scaled quantity is divided by the total width of the table device (2 Wf), so one table sizes a device of any number of fingers. The stored quantities are listed below.

==========  ============  ==================================================
Quantity    Unit          Meaning
==========  ============  ==================================================
id          A/µm          drain current
gm          S/µm          gate transconductance
gmb         S/µm          body transconductance (ngspice gmbs)
gds         S/µm          output conductance
vth         V             threshold voltage
vdsat       V             saturation voltage
cgg         F/µm          total gate capacitance (section 5)
cgs         F/µm          gate-source capacitance (section 5)
cgd         F/µm          gate-drain capacitance (section 5)
cdd         F/µm          total drain capacitance (section 5)
cdb         F/µm          drain-body capacitance (section 5)
sth         A²/Hz/µm      white drain current noise density (section 6)
sfl         A²/Hz/µm      flicker drain current noise density (section 6)
==========  ============  ==================================================

A lookup also accepts FT, computed as gm / (2π cgg), a quantity with the suffix _W (the stored per-width value), and any ratio of two stored quantities written as A_B (GM_ID, GM_GDS, CGD_CGG).

4. Sign conventions
===================

PMOS tables hold the magnitudes of VGS, VDS and VSB and of id, vth and vdsat, so one lookup serves both types and every stored current and voltage of either type is positive. ngspice already reports id, vth and vdsat of both types as positive magnitudes. Conductances are positive. Capacitances are the positive physical values with their overlap and junction parts included. Note that cgd can fall slightly below zero at short L and high VDS, where the intrinsic part of the model outweighs the overlap.

5. Capacitance definitions
==========================

The capacitances are built from the BSIM4 operating-point values of ngspice as shown below. ngspice reports the intrinsic cross terms with a negative sign and without overlap and junction parts, so those parts are added here.

==========  ================  ===========================================
Quantity    Definition        From the ngspice values
==========  ================  ===========================================
cgg         dQg/dVg           cgg + cgso + cgdo + cgbo
cgs         -dQg/dVs          cgso - cgs
cgd         -dQg/dVd          cgdo - cgd
cdd         dQd/dVd           cdd + cgdo + capbd
cdb         -dQd/dVb          capbd - cdb
==========  ================  ===========================================

6. Noise sub-grid
=================

The noise densities are stored on the coarser sub-grid below, at VSB = 0 only. The drain current of every instance reaches the noise output through a 1 Ω transresistance, so the output noise of each generator is the drain current noise of that instance.

==============  ===================================  ======
Axis            Values                               Points
==============  ===================================  ======
L               as the main grid                     41
VGS             0 to 1.8 V in 50 mV steps            37
VDS             0.2, 0.5, 0.9 V                      3
VSB             0 V                                  1
Frequency       1 kHz to 1 GHz, one per decade       7
==============  ===================================  ======

sth is the sum of every noise generator of the instance except flicker, and sfl is the flicker generator alone, each at its frequency. Between the noise nodes a lookup interpolates sth/gm and sfl/gm², which vary slowly with VGS, multilinearly, and scales them by gm from the cubic lookup of the main grid. The white part is summed from its generators, because the total less flicker cancels badly where flicker dominates. A density below 1e-36 A²/Hz/µm (near VGS = 0) would underflow float32 and is stored as 1e-36. A noise lookup at VSB other than 0 or at VDS outside 0.2 to 0.9 V is refused. The sizing reads noise at the sized current density, VSB = 0 and the asked VDS limited to the range 0.2 to 0.9 V.

7. Storage
==========

7.1 Files
---------

Each table is one compressed NumPy archive named after its device, finger width, process and temperature, with a negative temperature written with the prefix m (nfet_01v8_w3_tt_27.npz, pfet_01v8_w1_ss_m40.npz). The tables are placed in build/tables/ unless --out names another folder. The archive contains one float32 array per quantity and a JSON header. The eleven main-grid arrays have the axis order L, VGS, VDS, VSB and the shape (41, 37, 21, 5). The two noise arrays have the axis order L, VGS, VDS, frequency and the shape (41, 37, 3, 7). A table is about 7.3 MB before compression and 5.8 to 6.1 MB on disk (section 11).

7.2 Header
----------

The header is a JSON object with the fields below.

=================  ==============================================================
Field              Contents
=================  ==============================================================
device             kit cell (sky130_fd_pr__nfet_01v8)
name               device name of the tables (nfet_01v8)
process            process corner (tt, ss, ff, sf, fs)
corners            limits-file corners that the table serves, or crossing
temperature        °C
finger_width       µm
table_fingers      fingers of the table device (2)
grid               every axis of sections 2 and 6
units              unit of every quantity (section 3)
capacitances       definition of every capacitance (section 5)
conventions        the conventions of sections 4 and 6 in words
ngspice            ngspice version (45)
model_hash         SHA-256 of the kit's model cards for the process, with every
                   file that they include
corner_shift       the kit's delvto of the device in w and l, with the
                   corner's parameters (section 10.1)
generator          klover-sizer tables
=================  ==============================================================

7.3 Rebuild rule
----------------

``klover-sizer tables`` keeps a table whose header matches the request in device, process, temperature, finger_width, table_fingers, grid, model_hash, corner_shift and ngspice version, and rebuilds every other one. A change of the kit's model files, of the grid or of ngspice therefore rebuilds the affected tables on the next ``make tables``, and ``--force`` rebuilds all of them. A table whose archive cannot be decompressed or fails the checksum of a member is rebuilt as well, and the command prints its path with the words "was unreadable and is rebuilt". A table is written to a partial file and renamed when complete, so an interrupted build never leaves a half table. A failed build leaves its ngspice run folder under runs/ in the output folder for reading, writes no archive and fails the command once the other builds have ended.

7.4 Refusals
------------

A table is refused at storing if a quantity is missing, has the wrong shape or holds NaN or infinity. On reading, every lookup refuses a table with the file named when the file is missing, is not a readable archive, lacks the header or a quantity, names another grid than the installed klover-sizer (with the advice to rebuild), lacks a corner_shift or holds one that cannot be evaluated (section 10.1), has an array of the wrong shape, holds NaN or infinity, or holds an id, gm, gmb, gds, sth or sfl that is not positive.

8. Lookups and sizing
=====================

``lookup`` returns a quantity at a bias point, or at a gm/ID given in place of VGS. Arrays broadcast against each other, so one call serves a whole sweep. ``lookup_vgs`` solves VGS for a gm/ID on the falling side of the gm/ID curve. Where a gm/ID is met more than once, the root of highest VGS is taken, because below the peak of gm/ID the current is mostly leakage. A gm/ID above the peak or below its value at VGS = 1.8 V is refused. ``size`` rounds the width to whole fingers of the table's finger width (at least one) and then solves VGS again for the current density of the rounded width, so the sized device carries exactly the asked current and its gm/ID differs slightly from the asked one. Where whole fingers move gm/ID by more than the tolerance (10 % unless given), the sizing is refused.

8.1 Python
----------

The session below uses the tables in build/tables/.

.. code-block:: python

   >>> import numpy
   >>> from klover_sizer import lookup
   >>> table = lookup.load("nfet_01v8", corner="tt", finger=3)
   >>> table
   Table(nfet_01v8, tt, 27 C, 3 um fingers)
   >>> lookup.lookup(table, "GM_GDS", l=0.5, gm_id=15, vds=0.9)
   144.3066410048514
   >>> lookup.lookup(table, "ID_W", l=numpy.array([0.15, 0.5, 2.0]), gm_id=15, vds=0.9)
   array([7.52455708e-06, 2.87753553e-06, 8.31174271e-07])
   >>> lookup.lookup_vgs(table, gm_id=15, l=0.5, vds=0.9)
   0.716635078160618
   >>> lookup.lookup(table, "STH", l=0.5, vgs=0.7, vds=0.9, freq=1e6)
   1.1211535731881658e-24
   >>> sized = lookup.size(table, gm_id=15, l=0.5, id=100e-6, vds=0.9)
   >>> sized["w"], sized["fingers"], round(sized["vgs"], 4)
   (36.0, 12, 0.7143)

8.2 Command line
----------------

Building one table and asking for it again gives the output below (the progress bar goes to standard error).

.. code-block:: console

   $ klover-sizer tables --device nfet_01v8 --corner tt --finger 3 --jobs 1 --force --out /tmp/tb1
   tables [##############################] 1/1
   tables: 1 built, 0 current, in /tmp/tb1
   $ klover-sizer tables --device nfet_01v8 --corner tt --finger 3 --out /tmp/tb1
   tables: 0 built, 1 current, in /tmp/tb1

A lookup prints one value in SI units.

.. code-block:: console

   $ klover-sizer lookup nfet_01v8 GM_ID --l 0.5 --vgs 0.7 --vds 0.9
   16.0917
   $ klover-sizer lookup nfet_01v8 FT --l 0.5 --gm-id 12 --vds 0.9
   3.35642e+09
   $ klover-sizer lookup pfet_01v8 SFL --corner ss_cold --l 1 --vgs 0.9 --vds 0.5 --freq 1e4
   1.17956e-29
   $ klover-sizer lookup nfet_01v8 GM_ID --l 0.5 --vgs 0.7 --vds 2.5
   klover-sizer: vds = 2.5 is outside the grid (0.1 to 1.8)
   $ klover-sizer lookup nfet_01v8 GM_ID --process ff --temp 85 --l 0.5 --vgs 0.7 --vds 0.9
   12.1659

PMOS voltages are magnitudes, so a negative one is refused with that reminder. A table outside the corners of the limits file, such as the crossing tables of section 1, is named by ``--process`` and ``--temp``.

A sizing prints the sized device with its noise.

.. code-block:: console

   $ klover-sizer size nfet_01v8 --gm-id 15 --l 0.5 --id 100e-6 --vds 0.9
   nfet_01v8 at tt, 27 C, 3 um fingers
     w                     36 um
     l                    0.5 um
     fingers               12
     vgs               0.7143 V
     id                0.0001 A
     gm_id              15.15 S/A
     gm_id_asked           15 S/A
   ...

Whole fingers move gm/ID off the asked value, most of all for a device of one or two fingers. Where the move is larger than ``--tolerance`` (10 % unless given), the sizing is refused with exit status 1, and the message names the current that fills the nearest whole device at the asked gm/ID and, where one exists, an L that reaches it at the asked current.

.. code-block:: console

   $ klover-sizer size nfet_01v8 --gm-id 5 --l 0.3 --id 1e-6 --vds 0.3
   klover-sizer: gm/ID 5 S/A is out of reach at id = 1e-06 A and L = 0.3 um: it needs 0.00856 fingers of 3 um, and the smallest device, one finger, reaches 22.1 S/A. It takes id = 0.000117 A; no L from 0.15 to 4 um reaches it at 1e-06 A

The plot command is described in section 9.

9. Charts
=========

``klover-sizer plot`` draws one sheet for one device at one corner and finger width, at a VDS magnitude of 0.9 V and VSB = 0 unless --vds and --vsb give others. The top row holds ID/W, gm/gds and fT against gm/ID for L of 0.15, 0.3, 0.5, 1, 2 and 4 µm. These curves pass through every stored VGS point and stop below 1 nA/µm, where gm/ID sits at its peak. The bottom row holds the same three quantities against L at gm/ID of 5, 10, 15 and 20 S/A, taken from the inverse lookup, with a gap where a gm/ID is out of reach at that L. The sheet is written as PNG and SVG into build/plots/ unless --out names another folder, under a name that carries the device, corner, finger width, VDS and VSB.

.. code-block:: console

   $ klover-sizer plot nfet_01v8 --corner tt --out build/plots
   build/plots/nfet_01v8_tt_w3_vds0.9_vsb0.png
   build/plots/nfet_01v8_tt_w3_vds0.9_vsb0.svg
   $ klover-sizer plot nfet_01v8 --tables /tmp/nothing
   klover-sizer: /tmp/nothing/nfet_01v8_w3_tt_27.npz: no such table of nfet_01v8 at tt, 27 C with 3 um fingers (run klover-sizer tables --process tt --temp 27)

The PMOS curves fold back at short L, because the gm/ID of the pfet_01v8 model falls, rises again and only then falls for good as VGS goes up. At L = 0.15 µm, tt and a VDS magnitude of 0.9 V, ``klover-sizer lookup pfet_01v8 GM_ID --l 0.15 --vgs 0.4 --vds 0.9`` gives 13.90 S/A and the same command at ``--vgs 0.6`` gives 15.05 S/A. A DC sweep of a single pfet_01v8 (W = 3 µm, L = 0.15 µm) in ngspice shows the same dip, so it belongs to the model and not to the table. A lookup by gm/ID inside the fold takes the root of highest VGS (section 8), and the PMOS curve at 20 S/A against L jumps between branches for that reason.

10. Corner shift
================

At every process corner but tt the kit's subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 move the threshold of their device by a delvto that depends on the whole width W and the length L of the instance, both in µm. The cards give it as below, where sw_vth0 is the corner's parameter of the device. The mismatch term of the cards is left out, because its switch MC_MM_SWITCH is 0 at the corners.

======  ==========================================================================
Device  delvto
======  ==========================================================================
NMOS    sw_vth0 · (0.008·8/L + 0.992) · (0.035·7/W + 0.965) · (0.001·56/(W·L) + 0.999)
PMOS    sw_vth0 · (0.0230·8/L + 0.9770) · (0.028·7/W + 0.972) · (0.0005·56/(W·L) + 0.9995)
======  ==========================================================================

sw_vth0 takes the values below at the five processes.

=======  =================  =================
Process  NMOS sw_vth0 (mV)  PMOS sw_vth0 (mV)
=======  =================  =================
tt       0                  0
ss       15                 −10
ff       −15                10
sf       −27                −37
fs       27                 37
=======  =================  =================

W is the width of the whole instance and not of one finger, so a device of one or of many fingers has another threshold than the table device of two fingers, although every finger is drawn alike. The shift Δ of a device is the VGS magnitude that it needs beyond the table device to carry the same current, Δ = delvto(W, L) − delvto(2 Wf, L) for the NMOS and the negative of that for the PMOS, because a rising delvto lowers the PMOS threshold magnitude. Δ is largest at the shortest L and falls as W approaches the table device. Its values at L = 0.15 µm for the four shapes of section 10.3 are given below in mV.

=========  =======  =======  =======  ========
Device     1 × 1    1 × 8    3 × 1    3 × 22
=========  =======  =======  =======  ========
NMOS ss    7.90     −5.28    2.31     −2.00
NMOS fs    14.22    −9.51    4.15     −3.61
PMOS ss    4.76     −3.31    1.45     −1.28
PMOS fs    −17.62   12.24    −5.38    4.74
=========  =======  =======  =======  ========

The shapes are written as finger width in µm × fingers. The values at ff are those at ss and the values at sf those at fs, each with the opposite sign, because sw_vth0 only changes its sign between them.

10.1 Storage
------------

``klover-sizer tables`` reads the delvto expression of the device's subcircuit from the kit's cards of the process, writes the subcircuit's own parameters into it and stores it in the header as corner_shift. The field holds the expression in w and l, the corner's parameters that it names as numbers (the mismatch switch among them) and the card file and subcircuit it came from. A table whose corner_shift differs from the one read from the cards is rebuilt. The reading of the cards is refused when a model file is missing, when the subcircuit is missing or holds no delvto that can be read, when a parameter is not defined or is not a finite number, and when the mismatch switch is not 0, because delvto would then hold a random draw.

A table is refused on reading, with the file named, when its header has no corner_shift, when the expression cannot be parsed or names a parameter without a value, when a parameter is not a finite number, and when the shift is not finite over the L grid at the table's width, at 1 µm and at 100 µm. The expression is evaluated in floating point, so a division by a parameter of 0 gives a shift that is not finite and is refused in the same way.

10.2 Lookups
------------

Every lookup takes the whole width w of the device in µm. Without it the table's own device is meant. ``lookup`` reads the table at a VGS magnitude lowered by Δ and adds Δ to VTH, and ``lookup_vgs`` and ``vgs_for_density`` add Δ to the VGS that they solve for the table device. At tt Δ is exactly zero, and every lookup with w gives the value without it bit for bit. ``operating`` applies the shift of its own width and reports it as vgs_shift. ``whole_fingers``, which ``size`` calls, rounds the finger count with the shift of the width found and solves it again until the count settles.

Δ moves VGS alone, so ID/W and gm/gds at a given gm/ID are those of the table device, and the finger count of a sizing does not change with it. The charts of section 9 are drawn against gm/ID and hold for every width. A VGS, a VTH or a lookup at a given VGS does change, as the session below shows for a 3 µm NMOS at ss_hot.

.. code-block:: console

   $ klover-sizer lookup nfet_01v8 ID --corner ss_hot --l 0.5 --vgs 0.7 --vds 0.9
   2.60101e-06
   $ klover-sizer lookup nfet_01v8 ID --corner ss_hot --l 0.5 --vgs 0.7 --vds 0.9 --w 3
   2.56442e-06
   $ klover-sizer lookup nfet_01v8 ID --corner ss_hot --l 0.5 --vgs 0.7 --vds 0.9 --fingers 1
   2.56442e-06
   $ klover-sizer lookup nfet_01v8 ID --corner ss_hot --l 0.5 --vgs 0.7 --vds 0.9 --w 0
   klover-sizer: --w must be a positive width in um, not 0

``--fingers`` counts fingers of the table's finger width (``--finger``) and cannot be given with ``--w``. A width that is not positive is refused with exit status 1.

10.3 Agreement with ngspice
---------------------------

tests/test_lookup_width.py compares lookups with w against the operating points of devices unlike the table device, drawn as a designer draws them with nf fingers and the diffusion areas of the kit's symbols. The shapes are one and eight fingers of 1 µm and one and 22 fingers of 3 µm, each looked up in the table of its finger width. The points come from tests/cases/width_points.py with seed 3121: 12 for each device and shape at ss_hot, ff_cold and fs_cold, with L log-uniform from 0.15 to 4 µm, VDS from 0.1 to 1.8 V and VSB from 0 to 0.8 V, each at least 1 mV or 1 nm away from a node, and VGS from the inverse lookup with w at a gm/ID drawn from 5 to 25 S/A. The 96 devices of a corner are simulated side by side in one ngspice run, and the three runs go in parallel. ID/W and gm/ID must agree within 1 % and gm/gds within 2 %.

The largest misses of the run ``python -m pytest tests/test_lookup_width.py`` of 2026-12-22 are given below in percent, for the lookup without w (the table device, as before the shift was applied) and with w. The number in parentheses counts the points of the 96 of the corner that miss by more than the tolerance.

=========  =========  ==============  ==============
Quantity   Corner     Without w       With w
=========  =========  ==============  ==============
ID/W       ss_hot     13.32 (65)      0.58 (0)
ID/W       ff_cold    14.56 (70)      0.67 (0)
ID/W       fs_cold    21.60 (93)      1.62 (1)
gm/ID      ss_hot     1.88 (8)        0.23 (0)
gm/ID      ff_cold    2.45 (12)       0.41 (0)
gm/ID      fs_cold    8.04 (52)       0.64 (0)
gm/gds     ss_hot     4.15 (4)        2.83 (1)
gm/gds     ff_cold    3.30 (1)        2.67 (1)
gm/gds     fs_cold    11.06 (14)      3.61 (2)
=========  =========  ==============  ==============

Five of the 864 values miss with w, and they stand in the test as listed misses on signoff/pending. They are listed below.

====================  ========  ======  ================================================
Point                 Quantity  Miss    Where
====================  ========  ======  ================================================
nfet_ss_hot_3x22_08   gm/gds    −2.83   VDS 0.119 V, L 0.21 µm
nfet_ff_cold_3x1_01   gm/gds    −2.67   VDS 0.136 V, L 1.34 µm
pfet_fs_cold_1x8_11   gm/gds    −3.61   VDS 0.111 V, L 3.41 µm
pfet_fs_cold_3x1_10   gm/gds    +2.20   VDS 0.117 V, L 1.85 µm
pfet_fs_cold_1x1_03   ID/W      +1.62   L 0.152 µm, Δ = −17.35 mV
====================  ========  ======  ================================================

The four gm/gds misses lie between the VDS nodes 0.1 and 0.15 V, where four of the eleven points of that interval miss. The points of section 12 start at a VDS of 0.15 V and never reach it. The ID/W miss belongs to the kit, whose delvto is not a pure shift of VGS at the shortest L. Separate ngspice runs, not part of the tests, show both causes. The table device of two fingers at the VGS shifted by Δ gave gm/gds within 0.01 % of the drawn devices at the four gm/gds misses, so these come from the interpolation and not from the shift. The 1 µm PMOS of one finger at fs_cold, at the VGS shifted by its own Δ, carried 1.61 % less than the table device at L = 0.152 µm, 0.24 % less at 0.3 µm and 0.05 % more at 1 µm, and the same devices at tt agreed within 0.01 %.

The test also evaluates the card's expression by hand for a 1 × 0.15 µm device against the 1 µm table at ss, which gives 7.897 mV for the NMOS and 4.762 mV for the PMOS. Table.shift must agree within 0.1 mV, and the same hand value with the table's width in place of the device's, or with the opposite sign, must not.

11. Benchmark figures
=====================

The figures below are benchmark figures from runs on an 8-core AMD EPYC virtual machine with 23 GB of memory and ngspice 45, made on 2026-12-22 with the grid of section 2 and, for comparison, with the grid that it replaced (12 L nodes, VGS in 10 mV steps, 18 VDS nodes, linear interpolation, one circuit of 60 instances). They are not timed tests and will vary with the load of the machine. The commands were run from the top of the repository with klover-sizer installed in the active Python environment, and the figures of the former grid from an archive of the commit before the change.

11.1 Commands
-------------

B1 builds one table with one ngspice run on one pinned core. It was run three times for each grid.

.. code-block:: console

   $ /usr/bin/time -f "wall %e s maxrss %M kB" taskset -c 2 klover-sizer tables --device nfet_01v8 --corner tt --finger 3 --jobs 1 --force --out /tmp/b1

B2 builds all 32 tables with eight runs at a time on all eight cores, and B3 with two runs at a time pinned to two cores.

.. code-block:: console

   $ /usr/bin/time -f "wall %e s cpu %P maxrss %M kB" klover-sizer tables --jobs 8 --force --out /tmp/b2
   $ /usr/bin/time -f "wall %e s cpu %P maxrss %M kB" taskset -c 0,1 klover-sizer tables --jobs 2 --force --out /tmp/b3

B5 times the lookups on one pinned core, in three runs of the script below for each grid.

.. code-block:: console

   $ taskset -c 3 python - <<'EOF'
   import time
   import numpy
   from klover_sizer import lookup

   start = time.perf_counter()
   table = lookup.load("nfet_01v8", corner="tt", finger=3)
   print(f"load               {time.perf_counter() - start:.2f} s")

   vgs = numpy.linspace(0.3, 1.8, 10**6)
   start = time.perf_counter()
   lookup.lookup(table, "GM_ID", l=0.5, vgs=vgs, vds=0.9)
   print(f"lookup     10^6    {time.perf_counter() - start:.2f} s")

   generator = numpy.random.default_rng(5)
   l = numpy.exp(generator.uniform(numpy.log(0.16), numpy.log(3.8), 10**6))
   vds = generator.uniform(0.15, 1.5, 10**6)
   start = time.perf_counter()
   lookup.lookup(table, "GM_ID", l=l, vgs=vgs, vds=vds, vsb=0.2)
   print(f"scattered  10^6    {time.perf_counter() - start:.2f} s")

   gm_id = numpy.linspace(5, 20, 10**5)
   start = time.perf_counter()
   lookup.lookup_vgs(table, gm_id=gm_id, l=0.5, vds=0.9)
   print(f"lookup_vgs 10^5    {time.perf_counter() - start:.2f} s")
   EOF

11.2 Results
------------

The results of the commands of section 11.1 are given below. The memory is the largest resident set of one process, which is ngspice in B1 and the Python process of the parallel build in B2 and B3.

========================================  ==========================  ==========================  =======
Figure                                    Former grid                 Grid of section 2           Run
========================================  ==========================  ==========================  =======
One table, wall time on one core          6.90 to 7.02 s              7.09 to 7.28 s              B1
One table, peak memory                    585 MB                      79 MB                       B1
One table, size on disk                   6.97 MB                     6.02 MB                     B1
32 tables, wall time on eight cores       42.7 s (745 % CPU)          45.6 s (621 % CPU)          B2
32 tables, size on disk                   221.6 MB (6.75 to 7.06 MB)  191.3 MB (5.79 to 6.13 MB)  B2
32 tables, wall time on two cores         129.7 s                     148.8 s                     B3
Table load                                0.20 to 0.31 s              0.09 to 0.12 s              B5
lookup, 10^6 points along VGS             1.46 to 1.83 s              0.55 to 0.93 s              B5
lookup, 10^6 scattered points             3.64 to 3.90 s              3.36 to 4.26 s              B5
lookup_vgs, 10^5 points                   4.60 to 6.24 s              4.55 to 6.50 s              B5
========================================  ==========================  ==========================  =======

The peak memory of a table fell because every ngspice plot is now destroyed once written, where the former deck kept about 20 MB of every noise analysis. Each of the five circuits reads the model cards again, which costs about 0.15 s apiece. A cubic lookup reads 256 table values where a multilinear one read 16, but the table holds fewer points and an axis read at one value is summed out of the whole array first, so lookups along one axis got faster. The B5 runs of the two grids were made while B3 loaded two other cores.

12. Agreement with ngspice
==========================

tests/test_lookup_offgrid.py compares the tables with one ngspice run that holds 360 devices drawn like the table device, each with its own bias. The points come from tests/cases/offgrid_points.py with seed 2218: 60 for each device at tt, ss_hot and ff_cold, with a finger width of 1 or 3 µm, L log-uniform from 0.16 to 3.8 µm, VDS from 0.15 to 1.5 V, VSB from 0 to 0.7 V and VGS where gm/ID lies between 5 and 25 S/A, every coordinate at least 1 mV or 1 nm away from a node. The median and largest misses of the tables against ngspice are given below for the former grid of section 11 and for the grid of section 2, in percent.

============  ======================  ======================
Quantity      Former grid             Grid of section 2
============  ======================  ======================
ID/W          0.88 / 150              0.04 / 2.83
gm/ID         0.27 / 7.46             0.03 / 0.59
gm/gds        2.22 / 155              0.10 / 4.00
cgg           0.09 / 7.38             0.00 / 0.14
============  ======================  ======================

With the former grid 308 of the 1440 values missed by more than 2 %, most of them in the PMOS at ff_cold and tt. With the grid of section 2 three miss, and they stand in the test as listed misses. An NMOS at ff_cold with L = 0.188 µm and VSB = 0.55 V reads ID/W 2.8 % high and gm/gds 3.6 % low, because the kit's current bends sharply between the L nodes 0.185 and 0.19 µm, and a 3 µm PMOS at ss_hot with L = 0.72 µm and VSB = 0.08 V reads gm/gds 4.0 % high between the VSB nodes 0 and 0.2 V. Dense single-axis sweeps show that gm/gds of the 3 µm PMOS between L 0.5 and 1 µm at high VDS can miss by up to 11 % between the VSB nodes, at 0.3 % of the bias points in moderate and strong inversion. VSB nodes every 0.1 V would remove these misses at about twice the build time of a table.

tests/test_lookup.py compares the tables with direct runs of single devices (tests/cases/lookup_op.sp, lookup_caps.sp and lookup_noise.sp) at a tolerance of 2 %. Its results on the tables of section 11 are given below.

===========================================  =================================================
Comparison                                   Result
===========================================  =================================================
ID, gm, gds, cgg at five off-grid points     19 of 20 within 2 %, gds of a weak PMOS -2.8 %
every capacitance at three grid points       within 0.5 % at two, up to 1.95 % at the third
cdb at 0.36 mA, L = 0.25 µm (third point)    6.4 % under the AC run
white and flicker noise at 10 and 100 MHz    within 2 % on and between the VGS nodes
sized devices, current and gm/ID             within 2 % at four sizings, two of them off the L nodes
===========================================  =================================================

The misses that remain are listed on signoff/pending under cases:. cdb at high current differs because the table holds the derivatives at the model's internal nodes, which the drain and source resistance of the kit's instance separates from the terminals.

13. Mismatch coefficients
=========================

The mismatch coefficients are the third kind of table. ``klover-sizer mismatch``, which ``make`` runs after the device tables, simulates 400 pairs of diode-connected devices side by side at each of three sizes, one ngspice run per size with its own fixed seed, at tt and 27 °C. Each pair is read at a moderate and a strong current, and the two VGS differences give ΔVth and Δβ/β of the pair, because ΔVGS = ΔVth − (ID/gm)·Δβ/β. σ(ΔVth) and σ(Δβ/β) are fitted as A/√(WL), each size weighted by the inverse variance of its sample spread. The kit draws its mismatch the same way at every process corner (the same seed at tt and ff gives a pair correlation above 0.999), so the coefficients of tt serve every corner. The results of the ``make`` run of 2026-12-22 are given below.

==========  ============  ==============  ==========================  ==========================
Device      A_VT (mV·µm)  A_beta (%·µm)   σ(ΔVth) at 1×0.5, 4×1,      σ(Δβ/β) at the same sizes
                                          9×2 µm (mV)                 (%)
==========  ============  ==============  ==========================  ==========================
nfet_01v8   5.42          0.036           9.83, 2.59, 1.15            0.038, 0.034, 0.020
pfet_01v8   8.24          0.091           11.96, 4.17, 1.87           0.097, 0.062, 0.040
==========  ============  ==============  ==========================  ==========================

The kit's only mismatch parameter is a threshold shift, so the small Δβ/β follows from it. ``lookup.offset(device, w, l, gm_id)`` gives the input offset σ of a pair as the root sum of σ(ΔVth) and σ(Δβ/β)/(gm/ID). tests/test_mismatch.py compares the prediction for an NMOS pair of 6 × 0.35 µm at gm/ID 15 S/A, a size outside the fit, with its own run of 300 pairs, which gives 3.737 mV against 3.779 mV sampled. The NMOS card adds mismatch in 1/L and 1/W, so at 1 × 0.5 µm the NMOS spread is 1.28 times the fit, a listed miss (cases:mismatch_nfet_small), and pairs at L of 0.25 µm or less may be predicted low as well.
