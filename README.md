# klover-sizer

klover-sizer is a gm/ID sizing tool in Python for the SKY130 1.8 V devices, together with the analog blocks that it sizes. The first blocks are the charge preamplifier and the AC-coupled CR-RC² shaper of a binary-readout pixel channel for a detector ASIC. The preamplifier is an NMOS-input buffered cascode with Cf = 14 fF and Rf = 200 kOhm, its input device in a deep n-well pocket inside a guard ring. The discriminator, bias cell, an on-die PTAT temperature sensor, a 5-bit threshold-trim DAC and a multi-pixel tile follow.

## Commands

These two commands are the whole set-up on a machine that has the tools and the kit.

| command | what it does |
|---|---|
| `make` | sets up the Python environment in .venv/ on its first run, builds the device tables (build/tables/), sizes the preamplifier and the shaper (build/sizing/), netlists the preamp, shaper and channel schematics (build/netlist/) and draws their layouts (build/gds/) |
| `make test` | does the same where needed, extracts the preamplifier and the channel (build/extracted/), runs the unit tests, then `make check-sizing` and `signoff run signoff/frontend.toml`, and prints signoff/pending |

The tools are ngspice, xschem, magic, netgen, klayout and `signoff` on the PATH, the SKY130 kit in `$PDK_ROOT/sky130A`, and Python 3.11 or later as `python3` with its venv module. `make` and `.ci/run` make the environment with the first `python3` on the PATH. pyproject.toml bounds every dependency by the lowest and the newest versions that the tests passed on, under Python 3.11.7 and 3.13.5 (numpy 2.2.0 to 2.5.5, klayout 0.30.1 to 0.30.12, matplotlib 3.10.0 to 3.11.2, pytest 8.3.0 to 9.2.0). klayout 0.29.12 fails a layout test, and numpy 2.5 exists for Python 3.12 and later only. Every Python step runs on .venv/bin/python, which holds klover-sizer and its test extras. A change to pyproject.toml refreshes the environment on the next `make`. `make PYTHON=...` uses another interpreter instead and leaves .venv/ alone, which is how `.ci/run` passes in the fresh environment that it makes outside the tree.

## Sizing tool

The device tables hold gm/ID data of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` at every process and temperature of the limits file and at the crossings of the corner study, for 1 µm and 3 µm fingers. doc/tables.rst describes them. The command line reads them as follows.

```
klover-sizer tables [--device D] [--corner NAME | --process P --temp T] [--jobs N]
klover-sizer lookup nfet_01v8 GM_ID --corner tt --l 0.42 --vgs 0.63 --vds 0.55 --vsb 0.3
klover-sizer lookup nfet_01v8 ID_W --corner ss_hot --l 0.15 --vgs 0.6 --vds 0.3 --fingers 22
klover-sizer size nfet_01v8 --corner tt --gm-id 15 --l 0.3 --id 40e-6 --vds 0.3 --vsb 0
klover-sizer plot nfet_01v8 --process ff --temp 85
```

Lengths are in um, voltages in V, currents in A, gm/ID in S/A and temperatures in degrees C. PMOS voltages and currents are given as magnitudes, as for the NMOS. `lookup`, `size` and `plot` take a table either by a corner of the limits file or by `--process` and `--temp`, which also reach the crossing tables. `size` refuses a gm/ID that whole fingers miss by more than 10 % (`--tolerance`) and names the current and the L that would reach it. A damaged table is refused with its file named, and `klover-sizer tables` rebuilds it.

Away from tt the kit moves each device's threshold by an amount that depends on the instance's whole width and length, and each table holds one instance of two fingers. `lookup` therefore takes the device's whole width as `--w` (in um) or `--fingers`, and moves VGS by the difference of the kit's shift between that device and the table's own, which is meant where neither is given. The shift is read from the kit's cards when a table is built and kept in its header. `size` and the sizing scripts apply it for the width that they choose, and the charts of `plot`, drawn against gm/ID, hold for every width.

In Python the same calls are `lookup.load`, `lookup.lookup`, `lookup.lookup_vgs` and `lookup.size` of the klover_sizer package, and `lookup.operating` gives every quantity of a device of fixed size at a current.

`klover-sizer mismatch`, which `make` runs after the tables, fits the pair mismatch of both devices to fixed-seed Monte Carlo runs of the kit's mismatch models at tt and 27 C. The kit draws its mismatch the same way at every process corner, so the coefficients serve every corner. A_VT and A_beta, the coefficients of σ(ΔVth) and σ(Δβ/β) against 1/√(WL), are stored in build/tables/mismatch_nfet_01v8.npz and mismatch_pfet_01v8.npz. `lookup.offset(device, w, l, gm_id)` gives the input offset σ of a pair in V, and `lookup.pair_mismatch` gives the two spreads on their own. The NMOS card adds mismatch in 1/L and 1/W on top of 1/√(WL), so an NMOS pair of 1 µm by 0.5 µm has 28 % more offset than the fit predicts.

## Preamplifier

designs/frontend/sizing.py runs the sizing of each cell in signal order and writes the record. The preamplifier's module, designs/frontend/preamp.py, states its design choices (gm/ID and L of each device, the currents, Cf, Rf, the shaper load) and derives every size from the tables at tt. At every corner and supply it then solves the operating point from the tables and predicts the loop, the pulse at OUT, the supply current and ENC behind an ideal CR-RC² with a nodal model of the circuit (klover_sizer/network.py). `make check-sizing` (`klover-sizer check frontend`) simulates the netlist as built at tt and both supplies and compares each predicted figure at the tolerances of the architecture. Its operating-point lines (id, gm and vgs of every preamplifier and shaper device and of the discriminator's pair, load, tail and sink, and the current of the preamplifier, the channel and the discriminator) run at every corner of the limits file and both supplies. It also compares the thermal and the flicker part of the input device's ENC apart, at 10 % each, because only the flicker part shows an input at half its width. doc/preamp_datasheet.rst gives the sizes and figures, and `python designs/frontend/check/half_width.py` prints the ENC of the full and the halved input at every corner.

## Shaper and channel

designs/frontend/shaper.py sizes the CR-RC² shaper that follows the preamplifier (a capacitive-gain first stage held by an NMOS pseudo-resistor biased from VB_PR, then two RC stages) and predicts the channel's peaking time, gain, ENC and supply current with the preamplifier in one nodal model. The channel cell places the preamplifier, the shaper and the 20 fF calibration capacitor. benches/frontend/pulse.sp, noise.sp and linearity.sp measure the channel at SHOUT, and `make check-sizing` compares their figures at tt with the sizing. benches/frontend/noise_tempco.py runs noise.sp on a copy of the extracted channel with every xhigh_po segment scaled to the corner temperature, for the row enc_250_tempco. benches/frontend/startup_shaper.sp ramps the supply from 0 V with the input held and measures how O1 of the first stage settles onto A1. `python designs/frontend/studies/crossings.py` runs the short forms of these benches and the loop bench, with the resistors scaled the same way, at two corners outside the locked list and at the locked corners named by `--locked`. doc/channel_datasheet.rst gives the design and its figures.

## Discriminator

designs/frontend/disc.py sizes the AC-coupled discriminator after the shaper: a coupling capacitor onto DIN, a pseudo-resistor biased from a replica diode and a reset switch on RST that hold DIN at VBL, an NMOS pair with a mirror load against VTH, a second stage and an inverter on VDDD that drives OUT. The input pair is sized from the mismatch coefficients for an offset of 0.1 fC or less at the lowest gain of the threshold corners, and `make check-sizing` compares its offset spread with 200 fixed-seed pairs, its current with the schematic netlist, and the delay of 1 fC and 3 fC over a 0.7 fC threshold, which the sizing predicts from the tables, with the cell's own transient. `python designs/frontend/studies/disc_firing.py` runs it on the channel's pulse at every corner. benches/frontend/startup_disc.sp ramps the supplies from 0 V and measures how DIN settles. doc/disc_datasheet.rst gives the sizes and figures. The cell is drawn by designs/frontend/layout/disc.py and signed off with its start-up rows. It is not yet placed in the channel, whose benches load SHOUT with 20 fF in its place.

## Sign-off

`signoff` is the sign-off tool that the project needs; it is not part of this repository. It judges DRC, LVS and extraction of every listed cell and the specification rows over the corners of signoff/frontend.limits.toml, on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

The limits files under signoff/ are copies of the project's locked specification and are never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| klover_sizer/ | device tables, lookup and sizing, nodal small-signal model, sizing check, command line, operating-point runs, headroom budget, netlist filling, bench runs |
| klover_sizer/layout/ | device primitives drawn with klayout.db: MOSFET, taps and guard rings, deep n-well pocket, xhigh_po resistor, MIM capacitor, via stack |
| designs/frontend/ | sizing script, one sizing module per cell and conditions.py for what they share, xschem schematics and symbols, layout generators, the sizing check's own decks, studies |
| benches/frontend/ | signoff benches |
| signoff/ | configuration, limits files and pending list |
| tests/ | unit tests, own inputs in tests/cases/, fault patches in tests/faults/ |
| doc/ | design review table, description of the device tables, preamplifier, channel and discriminator datasheets |
