=====================================
klover-sizer device tables
=====================================

1. Design
=========

A device table holds the small-signal operating point of one SKY130 1.8 V transistor (nfet_01v8 or pfet_01v8) at one process, one temperature and one finger width, sampled on a fixed bias grid. Every table comes from a single ngspice batch run. The deck places 60 instances of the device (12 lengths at 5 body biases) on shared gate and drain sources and sweeps VGS inside VDS in one DC analysis. The same ngspice run then loads a second circuit that holds only the 12 instances at VSB = 0 and runs one noise analysis per point of the noise sub-grid. ngspice keeps about 20 MB of every noise analysis of the 60-instance circuit, so the smaller circuit cuts the peak memory from 2.4 GB to 0.59 GB and halves the run time. The operating-point values that ngspice reports for each instance are read back from its binary raw files, divided by the device width and stored.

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

=========  ================================  ======
Axis       Values                            Points
=========  ================================  ======
L          0.15, 0.18, 0.25, 0.3, 0.35,      12
           0.5, 0.75, 1, 1.5, 2, 3, 4 µm
VGS        0 to 1.8 V in 10 mV steps         181
VDS        0.1 to 1.8 V in 0.1 V steps       18
VSB        0, 0.2, 0.4, 0.6, 0.8 V           5
=========  ================================  ======

Lookups interpolate multilinearly between grid points. The currents and conductances (id, gm, gmb, gds) and both noise densities are interpolated in logarithm and on a logarithmic L axis, which follows their rise in weak inversion and their 1/L better. The capacitances, vth and vdsat are interpolated linearly in every axis, because the capacitances grow with L. A point outside the grid is refused with the axis and its range named, and is never extrapolated. Note that the kit's models change their parameter bins between some L nodes, so a lookup between two L nodes can miss a direct simulation by a few percent where it agrees on the nodes (section 11).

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
L               as the main grid                     12
VGS             0 to 1.8 V in 50 mV steps            37
VDS             0.2, 0.5, 0.9 V                      3
VSB             0 V                                  1
Frequency       1 kHz to 1 GHz, one per decade       7
==============  ===================================  ======

sth is the sum of every noise generator of the instance except flicker, and sfl is the flicker generator alone, each at its frequency. Between the 50 mV VGS nodes a lookup interpolates sth/gm and sfl/gm², which vary slowly with VGS, and scales them by gm from the 10 mV main grid. The white part is summed from its generators, because the total less flicker cancels badly where flicker dominates. A density below 1e-36 A²/Hz/µm (near VGS = 0) would underflow float32 and is stored as 1e-36. A noise lookup at VSB other than 0 or at VDS outside 0.2 to 0.9 V is refused. The sizing reads noise at the sized current density, VSB = 0 and the asked VDS limited to the range 0.2 to 0.9 V.

7. Storage
==========

7.1 Files
---------

Each table is one compressed NumPy archive named after its device, finger width, process and temperature, with a negative temperature written with the prefix m (nfet_01v8_w3_tt_27.npz, pfet_01v8_w1_ss_m40.npz). The tables are placed in build/tables/ unless --out names another folder. The archive contains one float32 array per quantity and a JSON header. The eleven main-grid arrays have the axis order L, VGS, VDS, VSB and the shape (12, 181, 18, 5). The two noise arrays have the axis order L, VGS, VDS, frequency and the shape (12, 37, 3, 7). A table is about 8.7 MB before compression and 6.8 to 7.1 MB on disk (section 10).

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
generator          klover-sizer tables
=================  ==============================================================

7.3 Rebuild rule
----------------

``klover-sizer tables`` keeps a table whose header matches the request in device, process, temperature, finger_width, table_fingers, grid, model_hash and ngspice version, and rebuilds every other one. A change of the kit's model files, of the grid or of ngspice therefore rebuilds the affected tables on the next ``make tables``, and ``--force`` rebuilds all of them. A table whose archive cannot be decompressed or fails the checksum of a member is rebuilt as well, and the command prints its path with the words "was unreadable and is rebuilt". A table is written to a partial file and renamed when complete, so an interrupted build never leaves a half table. A failed build leaves its ngspice run folder under runs/ in the output folder for reading, writes no archive and fails the command once the other builds have ended.

7.4 Refusals
------------

A table is refused at storing if a quantity is missing, has the wrong shape or holds NaN or infinity. On reading, every lookup refuses a table with the file named when the file is missing, is not a readable archive, lacks the header or a quantity, names another grid than the installed klover-sizer (with the advice to rebuild), has an array of the wrong shape, holds NaN or infinity, or holds an id, gm, gmb, gds, sth or sfl that is not positive.

8. Lookups and sizing
=====================

``lookup`` returns a quantity at a bias point, or at a gm/ID given in place of VGS. Arrays broadcast against each other, so one call serves a whole sweep. ``lookup_vgs`` solves VGS for a gm/ID on the falling side of the gm/ID curve. Where a gm/ID is met more than once, the root of highest VGS is taken, because below the peak of gm/ID the current is mostly leakage. A gm/ID above the peak or below its value at VGS = 1.8 V is refused. ``size`` rounds the width to whole fingers of the table's finger width (at least one) and then solves VGS again for the current density of the rounded width, so the sized device carries exactly the asked current and its gm/ID differs slightly from the asked one.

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
   144.31635591355348
   >>> lookup.lookup(table, "ID_W", l=numpy.array([0.15, 0.5, 2.0]), gm_id=15, vds=0.9)
   array([7.52556017e-06, 2.87511324e-06, 8.31378959e-07])
   >>> lookup.lookup_vgs(table, gm_id=15, l=0.5, vds=0.9)
   0.716584794347612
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
   3.35219e+09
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
   klover-sizer: /tmp/nothing/nfet_01v8_w3_tt_27.npz: no such table (run klover-sizer tables)

The PMOS curves fold back at short L, because the gm/ID of the pfet_01v8 model falls, rises again and only then falls for good as VGS goes up. At L = 0.15 µm, tt and a VDS magnitude of 0.9 V, ``klover-sizer lookup pfet_01v8 GM_ID --l 0.15 --vgs 0.4 --vds 0.9`` gives 13.90 S/A and the same command at ``--vgs 0.6`` gives 15.05 S/A. A DC sweep of a single pfet_01v8 (W = 3 µm, L = 0.15 µm) in ngspice shows the same dip, so it belongs to the model and not to the table. A lookup by gm/ID inside the fold takes the root of highest VGS (section 8), and the PMOS curve at 20 S/A against L jumps between branches for that reason.

10. Benchmark figures
=====================

The figures below are benchmark figures from one run on an 8-core AMD EPYC virtual machine with 23 GB of memory, ngspice 45 and the tables of this document. They are not timed tests and will vary with the load of the machine. The commands were run from the top of the repository with klover-sizer installed in the active Python environment.

10.1 Commands
-------------

B1 builds one table with one ngspice run.

.. code-block:: console

   $ /usr/bin/time -v klover-sizer tables --device nfet_01v8 --corner tt --finger 3 --jobs 1 --force --out /tmp/tb1

B2 builds all 32 tables with eight runs at a time on all eight cores, and B3 with two runs at a time pinned to two cores.

.. code-block:: console

   $ /usr/bin/time -f "wall %e s user %U s sys %S s cpu %P maxrss %M kB" klover-sizer tables --jobs 8 --force --out /tmp/tb32
   $ /usr/bin/time -f "wall %e s user %U s sys %S s cpu %P maxrss %M kB" taskset -c 0,1 klover-sizer tables --jobs 2 --force --out /tmp/tb32j2

B4 writes a deck that holds only the tt model cards and one device with an operating point, and the full deck of the B1 table with its noise circuit, and times both in ngspice on one core. The model-only deck was run five times.

.. code-block:: console

   $ mkdir -p /tmp/models && cd /tmp/models
   $ python - <<'EOF'
   from pathlib import Path
   from klover_sizer import spice, tables
   request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
   Path(".spiceinit").write_text(spice.SPICEINIT)
   Path("models.sp").write_text("\n".join([
       "* tt model cards and one device", spice.header(request.corner),
       "vg g 0 dc 0.9", "vd d 0 dc 0.9",
       "xm0 d g 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16",
       ".control", "op", ".endc", ".end", ""]))
   Path("table.sp").write_text(tables.deck(request))
   Path("noise.cir").write_text(tables.noise_circuit(request))
   EOF
   $ for run in 1 2 3 4 5; do OMP_NUM_THREADS=1 taskset -c 3 /usr/bin/time -f "%e" ngspice -b models.sp > /dev/null; done
   $ OMP_NUM_THREADS=1 taskset -c 3 /usr/bin/time -f "table.sp %e s" ngspice -b table.sp > table.log

B5 times the lookups on one core, in three runs of the script below.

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

   gm_id = numpy.linspace(5, 20, 10**5)
   start = time.perf_counter()
   lookup.lookup_vgs(table, gm_id=gm_id, l=0.5, vds=0.9)
   print(f"lookup_vgs 10^5    {time.perf_counter() - start:.2f} s")
   EOF

10.2 Results
------------

The results of the commands of section 10.1 are given below.

========================================  ===========================  =======  ==========================
Figure                                    Value                        Run      Cores
========================================  ===========================  =======  ==========================
One table, wall time                      4.72 s                       B1       8, 1 job (115 % CPU)
One table, ngspice peak memory            0.59 GB                      B1       8, 1 job
One table, size on disk                   6.97 MB                      B1
32 tables, wall time                      20.95 s                      B2       8, 8 jobs (728 % CPU)
32 tables, size on disk                   221.6 MB (6.75 to 7.06 MB)   B2
32 tables, wall time                      68.70 s                      B3       2 pinned, 2 jobs (199 % CPU)
Model cards and one device, ngspice       0.15 s (5 runs)              B4       1 pinned
Full table deck, ngspice                  4.03 s                       B4       1 pinned
Table load                                0.09 to 0.11 s (3 runs)      B5       1 pinned
lookup, 10^6 points                       0.40 to 0.53 s (3 runs)      B5       1 pinned
lookup_vgs, 10^5 points                   1.57 to 2.12 s (3 runs)      B5       1 pinned
========================================  ===========================  =======  ==========================

The model cards are read twice in a table run, once for each circuit, which takes 0.30 s of the 4.72 s of one table, or 6 %. The rest goes to the DC sweep of the 60 instances and the 111 noise analyses. The eight-job build runs 3.3 times faster than the pinned two-job build. A lookup handles about 2 million points per second and an inverse lookup about 50,000 to 60,000.

11. Agreement with ngspice
==========================

tests/test_lookup.py compares the tables with direct ngspice runs of a device drawn like the table device (tests/cases/lookup_op.sp, lookup_caps.sp and lookup_noise.sp) at a tolerance of 2 %. The run of ``python -m pytest tests/test_lookup.py`` on the tables of section 10 gives the results below.

===========================================  =================================================
Comparison                                   Result
===========================================  =================================================
ID, gm, gds, cgg at five off-grid points     14 of 20 within 2 % (worst passing 1.5 %)
every capacitance at three grid points       within 0.5 % at two, up to 1.95 % at the third
cdb at 0.36 mA, L = 0.25 µm (third point)    6.4 % under the AC run
white and flicker noise at 10 and 100 MHz    within 2 % on and between the VGS nodes
sized devices, current and gm/ID             within 0.2 % with L on a node
===========================================  =================================================

The misses are listed on signoff/pending under cases:. At L = 0.42 µm, between the nodes 0.35 and 0.5 µm, ID, gm and gds read 3.3 to 4.0 % low, against 0.3 % with L moved onto its node. gds misses by 5 to 7 % between the L nodes of long PMOS devices. cdb at high current differs because the table holds the derivatives at the model's internal nodes, which the drain and source resistance of the kit's instance separates from the terminals. A PMOS sized at L = 0.215 µm for 1 µA at gm/ID 25 (4.6 nA/µm) carries 0.79 µA in simulation.
