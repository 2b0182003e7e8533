CTIA amplifier
==============

The amplifier of each column's capacitive transimpedance integrator is a two-stage Miller OTA with a pfet input pair, an nfet mirror load and an nfet common-source second stage, biased from its own K = 4 beta-multiplier reference. Every biased transistor runs in weak inversion at tt, at 1.8 V and 27 C. The schematic is ``xschem/ota.sch`` with the symbol ``xschem/ota.sym``, and ``make`` netlists it to ``build/xschem/ota.spice``. It has the hierarchy of the layout: it places the eleven cells that the layout places, each through its symbol, and every cell's netlist comes from ``inclay/library.py``, so a size is changed in one place. The script ``xschem/block_sch.py`` types the schematic out from a table of the cells and their nets, and a test holds the committed schematic to its output. The block ``inclay/blocks/ota.py`` places and routes the same cells in one 34 um strip, and every row of the specification is judged on its extracted netlist (see *Layout*).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply, 1.62 to 1.98 V
   * - ``inp``
     - non-inverting input, the CTIA reference (0.3 V in the specification)
   * - ``inn``
     - inverting input, the integrating node
   * - ``out``
     - output, loaded by 2 pF in the specification

The cell has no bias pin. The CTIA's feedback capacitor and reset switch are yours, outside the cell.

Circuit
-------

The beta multiplier sets Iref = n UT ln(K) / R1, about 187 nA at tt. M11 is a diode-connected nfet and M22 is four units of it with R1 in its source. M33 and M44 close the loop, and the gate line of M44 (``pb``) feeds every pfet current source of the amplifier. Each of them is a unit of M44 (200/1 in four fingers of 50 um, as ``ota_bias_mirror`` draws it), so the tail current I5 is eight units (1.44 uA at tt), the second-stage current I7 nine units (1.62 uA), and the zero-nulling bias one unit. The units of M5 and M7 run at a lower VDS than the diode M44, about 0.22 V at tt, and carry 3.4 % less than their drawn share.

M5 and M7 reach ``tail`` and ``out`` through pfet cascodes (``ota_cascode``: 16 and 18 units of 50/0.5 in two fingers), so that their drains (``tailc`` and ``outc``) stay still when the inputs or the output move, and their gate-drain capacitance carries no charge onto ``pb`` (see *Settling*). The cascodes' gate ``pc`` is the diode M46, four more units of the same 50/0.5 in the cascodes' grid, whose source ``pr`` hangs from vdd by Rc (``ota_rc``, 165 um of res_xhigh_po in six units) and which M47 (two units of the core's 20/2, mirroring M11) feeds with about 2 Iref. Each cascode runs at M46's current density, so its source sits Rc times M46's current below vdd, and the mirror units keep that drop across them: 0.22 V at tt. Iref is n UT ln(K)/R1, so the drop follows UT times Rc/R1, and the least VDS/UT of any biased device in the sign-off run is 6.26 (ff_hot_low, R1 at the card's coefficient). The branch adds 0.41 uA at tt. *Output range* under *Settling* gives the loop gain as the output rises towards the supply.

R1 is a res_xhigh_po strip (R1a, a fifth of R1 at tt) in series with a res_generic_nd strip (R1b, four fifths). The first has a negative temperature coefficient on the kit's card (-2.47e-3/K at 2000 ohm/sq) and the second a positive one (+1.42e-3/K), so R1 rises by about 0.6e-3/K and Iref rises with temperature more slowly than absolute temperature does: the cold corners keep their unity-gain frequency and settling, and the hot ones their supply current. The core holds the same voltage across R1 at ss and at ff (58.7 and 59.0 mV at 1.98 V and 85 C with low passives), so over the process Iref follows R1 alone. The kit's card widens a res_generic_nd strip by the transistors' active-area bias, 45 nm in all at ss and -45 nm at ff, so R1b is drawn 1 um wide: at the least width of 0.42 um it reads 9 % low at ss and 11 % high at ff against tt, and at 1 um 4 % low and 5 % high. With R1b at 0.42 um and 63 % of R1, R1 was 15 % lower at ss than at ff with the same passives, and the supply current at ss, 1.98 V, 85 C with low passives came to 6.04 uA on the schematic, over the 6 uA row (see *Crossings*).

The zero-nulling resistor is M9, an nfet in triode between the first-stage output ``v1`` and the Miller capacitor. Its gate is the top of a diode stack of M10 on M6R, where M6R is a replica of M6 at M6's current density fed by one unit of M44. M9's source sits at M6's gate voltage, so M9 sees the gate-source voltage of M10, and Rz gm6 = (W/L of M10 over W/L of M9)(I6/Iref)/n, about 5 at tt with M9 at 12/1 (about 6.5 with the 10/1 drawn before the cascodes). It does not depend on R1, temperature or supply, so the zero keeps its place against the output pole at every corner.

The start-up injects current from ``pb`` into ``n1`` through M24 while its gate ``su`` is high. C21 couples ``su`` to the supply as it ramps, and M21, an off pfet on vdd, pulls ``su`` up by its leakage while the reference is off, so that the zero-current state does not hold in DC either. Once the reference runs, M23 (a small mirror of M11) holds ``su`` at ground, M24 is off, and the start-up draws only M21's leakage. The ``op`` bench counts M21, M23 and M24 as idle (under 1 % of Iref) at every corner.

.. list-table:: Devices
   :header-rows: 1
   :widths: 12 18 18 52

   * - Device
     - Kit device
     - Size (W/L, um)
     - Reason
   * - M1, M2
     - pfet_01v8
     - 500/1 each
     - ``ota_input_pair``, the library's common-centroid pair (16 units of 31.25/1 a side, 8 dummies). 22 S/A at 560 nA a side; a smaller pair raises its flicker noise above the budget.
   * - M3, M4
     - nfet_01v8
     - 37/16, two units of 18.5/16 (``ota_load_mirror``)
     - The load sets most of the noise. At 592 um2 it gives 98 nV/rtHz at tt and keeps 21.7 S/A; a larger load lowers the unity-gain frequency faster than the noise.
   * - M5
     - pfet_01v8
     - 6 units of 200/1 (``ota_bias_mirror``)
     - Tail, 1.12 uA at tt. Each unit runs near 1 nA per square for 22 S/A.
   * - M6
     - nfet_01v8
     - 34.2/1, nine single fingers (``ota_second_stage``)
     - Second-stage driver, nine fingers of M6R's size in M6R's row so that both run at the same density.
   * - M7
     - pfet_01v8
     - 9 units of 200/1
     - Second-stage current, 1.73 uA at tt; gm6 = 41 uS puts the output pole well above the crossover.
   * - M9
     - nfet_01v8
     - 10/1
     - Zero-nulling resistor in triode, about 175 kOhm at tt.
   * - M10, M6R
     - nfet_01v8
     - 9/1, 3.8/1
     - M9's gate bias; M10 sets Rz gm6, M6R replicates M6.
   * - M12
     - pfet_01v8
     - 200/1
     - One unit of M44 that feeds M10 and M6R.
   * - M11, M22
     - nfet_01v8
     - 20/2, 4 units of 20/2 (``ota_beta_core``)
     - Beta multiplier, K = 4.
   * - M33, M44
     - pfet_01v8
     - 200/1 each
     - Beta-multiplier mirror and the unit of every pfet current source.
   * - R1
     - res_xhigh_po_0p69 and res_generic_nd
     - 3 units of 0.69 x 5.42 and 20 units of 1.0 x 87, each section in series
     - 51.3 and 205.3 kOhm at tt, which give 187 nA. Each section is split into equal units for the resistor array and its bench; the split moves R1 by under 0.01 %. The drawn res_generic_nd section reads 2.8 % high after extraction, because the kit's model leaves out its contact heads, so the amplifier's layout runs at about 1.8 % less Iref.
   * - Cc
     - cap_mim_m3_1
     - 4 units of 18 x 18 in a column (``ota_cc``)
     - 2.64 pF at tt, top plates on ``nc`` and bottom plates on ``out``.
   * - M21, M23, M24, C21
     - pfet_01v8, nfet_01v8, cap_mim_m3_1
     - 1/0.5, 0.42/8, 1/1, 10 x 10 (``ota_startup``)
     - Start-up.

Every mirror is drawn within one device flavour, and no subcircuit of the library carries ``m=``: repeated units are separate instances.

Sizing
------

``make sizing`` (``python3 -m inclay.sizing.ota``) runs the design steps of the low-noise OTA paper for infrared readout (Section II.E) and prints them beside the drawn design. It then reads every transistor's operating point in unity feedback at tt and predicts the loop from it, in two ways: a pole-zero estimate from the usual hand formulas, and a nodal model that stamps each device's conductances and BSIM4 charge derivatives on the signal nets and breaks the loop at M1's gate as the probe does. ``tests/test_sizing.py`` holds the nodal model's phase margin to the ``loop`` bench within 5 degrees at tt (82.2 against 85.6 degrees at 922 and 930 kHz). ``inclay/sizing/beta_multiplier.py`` gives Iref in the paper's square-law form and in weak-inversion form, and its test shows that the paper's closed form R = 1/sqrt(2 beta Iref) holds only at K = 4.

.. literalinclude:: ota_sizing.txt
   :language: none

The document's steps start from the slew rate, so they ask for 4.4 nA in the tail and a 0.44 pF Miller capacitor, which would give 31 kHz. The specification's 500 kHz at ss_cold, with the devices' own capacitance, needs about a hundred times more current in the first stage.

The plan asked the sizing code to screen the output pole, the mirror pole and the pair's fT at 2.5 times the unity-gain frequency. The drawn design meets none of the three screens and still keeps 72 degrees of margin with the extracted pair at its worst corner. The mirror pole of a 592 um2 load lies below the crossover, but its zero at twice the pole halves the loop gain there instead of turning its phase, and the Rz zero near 400 kHz lifts the phase before the output pole. A load small enough to pass the screen (under about 100 um2 a side) gives 170 to 200 nV/rtHz at ss_cold. The screens are therefore printed for information, and the load check (``check_load``) refuses a load on its gm/ID at tt, its noise and the nodal model's margin. It refuses a 20/20 load at 19.5 S/A.

Benches
-------

The amplifier's benches are xschem schematics in ``benches/``: ``op`` (operating point in unity feedback), ``loop`` (loop gain from a double-injection probe between ``out`` and ``inn``, with CL on ``out``) and ``noise`` (``.noise`` referred to the reference source in unity feedback). Each runs as a ``command`` bench through ``python3 -m inclay.bench``, which gets the cells and the corner's model header from signoff, drops the copy of the cells that xschem wrote into the deck, and runs the deck twice: on the netlist as it is, and on a copy in which each res_xhigh_po body is scaled by the card's 1 + tc1 (T - 25) + tc2 (T - 25)^2 at the corner's sheet resistance (``inclay/card.py``). ngspice writes the res_xhigh_po body as an expression and applies no coefficient to it. The copy also scales each res_generic_nd length by its factor at 30 C over its factor at 27 C, because ngspice ignores that model's ``tref``. Each figure is printed three times: under its own name the case nearer its limit, and as ``NAME_sim`` and ``NAME_card``. ``iref_na`` has no limit, so its own name carries the case as simulated. The configuration sets ``[spice] options = "klu"``, because KLU solves the extracted block's operating points and AC sweeps about four times faster than SPARSE. ngspice 45 runs no ``.noise`` under KLU, and a transient's time step collapses under it, so the ``noise``, ``startup`` and ``slew`` benches switch to SPARSE (``option sparse``) before their analysis, and the ``loop``, ``cmrr``, ``offset`` and ``settling`` benches solve on SPARSE from gmin stepping, where KLU failed on the extracted block (see *Bench cost on the extracted block*). The start-up bench's operating point still runs on KLU. KLU has no absolute pivot tolerance, and on the extracted block it fails at some corners where SPARSE converges: Newton throws a res_xhigh_po body's voltage-coefficient expression out of range (``Error: 2.3e+173, 2 out of range for ^``), or gmin and source stepping both fail and ngspice falls back on a transient operating point, which did not end in an hour under KLU. The runner therefore stops a KLU run at once when ngspice reports that source stepping failed, and runs any failed KLU case again with SPARSE, keeping the first log as ``run_klu.log``. A case that fails on SPARSE fails the bench, unless Newton's first attempt threw a res_xhigh_po body expression out of range: the case then runs once more from gmin stepping (``option noopiter``), keeping the failed log as ``run_overflow.log``, and fails the bench if that fails too. On the block with the cascodes the first mismatch sample of the ``offset`` bench overflowed under KLU and SPARSE alike; from gmin stepping it read 0.3008 mV under either solver. A ``.nodeset`` of the main nets at their tt values was tried first: it ended the overflow at ff_cold but not the stepping failures at ss_cold, even with the nets set to their schematic values at ss_cold, and at the default ``reltol`` it moved the unity-gain frequency at tt by 1.8 %, because Newton stopped within the tolerance of the nodeset's path. The ``loop`` bench prints no gain margin, because the loop's phase need not reach -180 degrees in the sweep to 100 MHz; at tt on the schematic its least value is -147 degrees, at 3.3 MHz.

The ``op`` bench prints every MOSFET's drain current, gm, VDS and VGS, and ``inclay/checks/operating_point.py`` reads that table. Devices with gate, drain and source on one net, or with no current and no voltage, are dummies; devices under 1 % of Iref are idle; every other device must meet the weak-inversion row (at tt) and the saturation row (at every corner), with UT = kT/q at the corner's temperature. The design has 38 dummies (8 in the pair, 8 in the load mirror, 14 in the bias mirror, 6 in the second stage and 2 in the beta-multiplier core, as each cell reports them) and 4 idle devices (M9 and the start-up), and the bench fails when either count differs. A terminal is on a net when its name is the net or a piece of it (``NET__...`` in an RC-extracted netlist), so the rules hold on extracted cells too.

Each kind of figure was checked once at tt against a second simulation (``tests/test_ota_crosscheck.py``): the probe's gain, unity-gain frequency and phase margin against an open-loop AC run broken by a 1 TOhm resistor and a 1 mF capacitor (83.14 dB, 930 kHz and 85.6 degrees against 83.13 dB, 957 kHz and 91.3 degrees; the open-loop run leaves out M1's gate load on ``out``), the noise against the drain noise of the pair's halves and of M3 and M4 biased alone at the amplifier's node voltages and referred by the pair's gm (98.2 against 98.4 nV/rtHz), and the supply current against the sum of the device currents from ``vdd`` (3.41401 against 3.41406 uA). The figures are as ``pytest -s tests/test_ota_crosscheck.py`` printed them on 2026-12-25. Since the cascodes, the supply current's sum also takes Rc's current, which M46 carries on from ``pr``.

Results
-------

On the schematic, from ``signoff run signoff/ota.toml --only spec -D schematic=build/study/chosen.spice --out build/study/chosen_schematic`` (``make study``, run on 2026-12-25; ``build/study/chosen.spice`` is the schematic netlist unchanged). Each cell gives R1 as simulated / R1 at the card's coefficient.

.. include:: ota_corners_schematic.rst

With the pair's extracted netlist in place of M1 and M2, from ``signoff run signoff/ota.toml --only spec -D schematic=build/study/chosen.spice -D pair_layout=build/gds/ota_input_pair.gds --out build/study/chosen`` in the same ``make study``. This was the design's reference before the block was laid out. CI now judges the block's own extraction (see *Layout*).

.. include:: ota_corners_pair.rst

The least margins are at the corners that the review predicted: the phase margin at ff_hot_low (72.7 degrees with the extracted pair), the unity-gain frequency at ss_cold with R1 at the card's coefficient (656 kHz), the noise at ss_cold (106.9 nV/rtHz) and the supply current at ff_hot (4.45 uA). gm/ID is under 20 S/A at the hot corners, where the specification does not ask for it. The stretch row of 100 nV/rtHz is missed at five of the eight corners.

The sixteen crossings of the specification's ranges are in *Crossings* below, and every row of one sign-off run at every corner is in *Datasheet*.

Hierarchy
---------

The schematic places the layout's cells, nine when this section's runs were made and eleven since the cascodes and Rc of *Settling*: the input pair, the load mirror, the bias mirror (every 200/1 pfet unit), the second stage with M6R, M10 and M9, the beta-multiplier core, the start-up, the two R1 sections and Cc. Every row was rerun at all eight corners in both R1 cases after the change, on the schematic (``signoff run signoff/ota.toml -v``) and with the pair's extracted netlist (``make study``), both on 2026-12-25. The worst figure of each row moved as follows (before, the flat schematic of commit 90db65f in its CI run; after, this tree).

.. list-table:: Worst figure of each row before and after the hierarchy
   :header-rows: 1

   * - Row
     - Schematic, before
     - Schematic, after
     - Extracted pair, before
     - Extracted pair, after
   * - supply current (uA)
     - 4.448
     - 4.448
     - 4.448
     - 4.448
   * - gain (dB)
     - 82.09
     - 82.09
     - 82.09
     - 82.09
   * - unity-gain frequency (kHz)
     - 633.3
     - 676.0
     - 616.7
     - 655.7
   * - phase margin (deg)
     - 80.45
     - 80.51
     - 72.27
     - 72.65
   * - noise (nV/rtHz)
     - 106.9
     - 106.9
     - 106.9
     - 106.9
   * - offset, sigma of 30 samples (mV)
     - 0.386
     - 0.389
     - 0.452
     - 0.497
   * - least gm/ID at tt (S/A)
     - 21.73
     - 21.73
     - 21.73
     - 21.73
   * - least VDS/UT
     - 9.715
     - 9.715
     - 9.715
     - 9.715
   * - start-up ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - CMRR, stretch (dB)
     - 78.87
     - 78.58
     - 78.87
     - 78.58

Two rows moved by more than 1 %. The unity-gain frequency rose by 6.7 % at ss_cold, and fell by up to 5.3 % at the ff corners, because M6 is now drawn as nine single fingers where the flat schematic had one device of nine fingers. The kit's model gives the nine-finger device a lower threshold than its one-finger replica M6R, so on the flat schematic the replica did not run at M6's density and Rz gm6 followed the process; putting the nine-finger line back into the cell restores 673.6 kHz at ss_cold (see *Second stage* in the primitives' page). The offset's 30 samples moved because the cells add devices, dummies among them, and every kit device draws its own mismatch numbers, so each sample draws different numbers for the pair and the load; the 300 samples of ``make mc`` give 0.397 mV against 0.415 mV by hand. The other rows moved by less than 1 %, from the single-finger junctions of the cells' netlists.

.. list-table:: Extracted capacitance that each cell puts on the first stage's nets, summed over every capacitor that touches the net (``signoff run signoff/primitives.toml`` on 2026-12-25)
   :header-rows: 1

   * - Net
     - Cell and port
     - Capacitance
   * - ``v1``
     - ``ota_input_pair`` ``db``, ``ota_load_mirror`` ``out``, ``ota_second_stage`` ``v1``
     - 162.5, 26.2 and 15.5 fF
   * - ``d1``
     - ``ota_input_pair`` ``da``, ``ota_load_mirror`` ``ref``
     - 162.4 and 52.2 fF
   * - ``nc``
     - ``ota_second_stage`` ``nc``, ``ota_cc`` ``top`` (119.7 fF of it to ``out``)
     - 3.8 and 125.9 fF

Layout
------

``inclay/blocks/ota.py`` places the eleven cells in one column of the 34 um strip, in the plan's order from the top edge down, and routes them. ``make`` writes ``build/gds/ota.gds`` and the block's LEF, ``build/lef/ota.lef`` (Magic's ``lef write``: every pin on its metal, obstructions over the rest). The block measures 34.00 x 965.09 um, 32,813 um2. vdd and vss rails (met1 and met2, 1.5 um each) run across the full width at both edges, and ``inp``, ``inn`` and ``out`` leave on met3 at the top edge. Vertical trunks are met4 and the jogs in the channels between cells met3. No met4 crosses Cc, whose top plates are met4: the nets that pass it run in the free column to its right, and ``nc`` runs on its left. Every route end is taken from the placed cell's pin boxes, and the build stops with the net's name when one misses (``tests/test_ota_block.py`` moves the second stage's ``v1`` pin and requires that stop).

.. image:: ota_plan.png
   :alt: Plan view of the amplifier's block, the input pair at the top and R1 at the bottom

The plan view is drawn from the GDS by ``study/plan_view.py`` (``make plan``).

The pair sits at the top edge for the shortest ``inn`` and ``inp``, with the load mirror right under its drains, shifted so that its ``ref`` and ``out`` pins sit either side of the pair's tail strap. The second stage and Cc follow, with their pins facing each other across one channel, then Rc, the cascodes with their pins up towards ``tail`` and ``out``, the bias mirror with its pins up towards ``g9`` and, over the cascodes on met4, towards ``tailc`` and ``outc``, and the DC cells of the reference at the bottom, far from ``out``. The cascodes' pins come in the other order from the bias mirror's, so ``outc`` stays on met4 into its pin and ``tailc`` drops on met3 from a row above it. ``pc`` runs down to M47 in the core on a met4 trunk right of the ``pb`` and ``n1`` trunks, because met4 over the start-up would reach its capacitor's top plate. ``d1`` and ``v1`` leave the pair's drains at equal length and run side by side down to the load mirror, and a vss track runs between ``tail`` and ``out`` from the top rail down to Cc, so that ``out`` never runs beside a net of the pair.

.. include:: ota_cells.rst

Parasitic budget
~~~~~~~~~~~~~~~~

The table lists the capacitance that the block's routes add, as the block's extraction less the sum of its cells' own extractions with each cell's ports renamed to the block's nets (``python3 -m study.parasitics`` in ``make plan``, on ``signoff extract`` of the block and of its eleven cells). A capacitor is counted on every net that it touches, except one between two pieces of the same net.

.. include:: ota_parasitics.rst

Every route is inside the plan's budget (``make plan`` on the block with the cascodes, 2026-12-26): 34.5 fF on ``v1`` and 31.2 fF on ``d1`` against 100 fF, and 2.9 fF on ``nc`` against 50 fF. The routes add 49.9 fF to ``out`` (41.7 fF before the cascodes, whose channel ``out`` now crosses) and 55.8 fF to ``tail``. Magic extracts no capacitance from ``out`` or ``nc`` to ``inn`` (its smallest printed term is 0.4 aF), against the budget of 5 fF, because the vss track and the pair's own gate tracks lie between them. No net is over its budget, so none costs phase margin or noise beyond the figures below. Of the 17.6 fF that the routes add between ``v1`` and ``d1``, the two met4 trunks side by side account for 11.9 fF by hand (148.25 um at 0.6 um spacing, Magic's 94.0 aF/um over the spacing plus 0.57 um), which Magic also gives for the two trunks drawn alone. ``tests/test_parasitics.py`` holds the routes' share between that figure and 1.6 times it. The other 5.7 fF was not traced to a shape.

Sign-off on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ota.toml`` judges the amplifier on the block's RC extraction, with each cell also on its own layout, at the specification's eight corners and the project's ``ss_1v98_85_low`` (see *Crossings*). DRC (the kit's KLayout deck and Magic's full rules), LVS (220 devices and 5 ports for the block, each cell on its own), extraction (4341 fF and 16,289 resistors of wiring in the block) and the LEF check (size, pins on their own nets, all metal under a pin or obstruction) pass. The run below is ``signoff run signoff/ota.toml -v -j 6`` on 2026-12-27 from 05:18 on commit a546ef3 (the "R1 run", with R1 as *Circuit* gives it): every check, row and fault passed (SIGNOFF PASS ota: 8 passed). Its rows took 23.7 minutes and its faults 30.5 minutes on six workers, while a crossings study, a cell sign-off, the schematic leg and the bandgap's sign-off shared the eight cores.

.. list-table:: Worst figure of each row at the nine corners in both R1 cases
   :header-rows: 1

   * - Row
     - Extracted block
     - Schematic
   * - supply current (at most 6 uA)
     - 5.497 uA at ss_1v98_85_low, card
     - 5.608 uA at ss_1v98_85_low, card
   * - gain (at least 70 dB)
     - 83.39 dB at ff_cold, card
     - 83.41 dB at ff_cold, card
   * - unity-gain frequency (at least 500 kHz)
     - 728.6 kHz at ss_cold, card
     - 764.9 kHz at ss_cold, card
   * - phase margin (at least 55 degrees)
     - 62.56 degrees at ss_1v98_85_low, as simulated
     - 74.38 degrees at ss_1v98_85_low, as simulated
   * - noise at 1 kHz (at most 150 nV/rtHz)
     - 100.05 nV/rtHz at ss_cold, card
     - 99.66 nV/rtHz at ss_cold, card
   * - offset, sigma of 30 samples at tt (at most 1 mV)
     - 0.445 mV
     - 0.347 mV
   * - least gm/ID at tt (at least 20 S/A)
     - 21.21 S/A, card
     - 21.16 S/A, card
   * - least VDS/UT (at least 3)
     - 6.274 at ff_hot_low, card
     - 6.384 at ff_hot_low, card
   * - start-up ratio (0.95 to 1.05)
     - 0.999996 to 1.000000; 1.0000 to 1.0009 by gear in the final spec run (*Datasheet*)
     - 0.999994 to 1.000010
   * - settling, the project's own row (at most 1e-4 of the step at 5 us)
     - 7.89e-5 at ss_cold, card
     - 1.89e-5 at ss_cold, card
   * - noise, stretch (at most 100 nV/rtHz)
     - missed at 1 of 9 corners, 100.05 at ss_cold
     - met, 99.66 at ss_cold
   * - CMRR, stretch (at least 80 dB)
     - missed at ss_hot, ss_1v98_85_low, ff_hot, ff_hot_low and ff_hot_highrc, 75.35 dB at ff_hot
     - missed at the same five, 75.33 dB at ff_hot
   * - PSRR at 1 kHz, stretch (at least 60 dB)
     - 97.99 dB at ss_cold_lowrc
     - 97.92 dB at ss_cold_lowrc
   * - slew, stretch (at least 0.01 V/us)
     - rise 0.206 and fall 0.357 V/us at ss_cold
     - rise 0.211 and fall 0.276 V/us at ss_cold
   * - width, stretch (at most 34 um)
     - 34.00 um
     - 

The schematic column is the same benches under ``signoff sim signoff/ota.toml ... --schematic`` (``build/signoff/ota_schematic`` in ``make test``), which gives the same figures as the run with every layout set to ``""`` but fails only on a missed binding row, run by hand on 2026-12-27 from 06:10 on the same tree. Among the specification's eight corners the least phase margin is at ff_hot_low, 62.84 degrees on the block. The extraction takes 11.8 degrees of phase margin at ss_1v98_85_low and 36 kHz at ss_cold. The supply current is lower on the block because the extracted res_generic_nd section reads 2.2 % high (see the primitives' page), which lowers Iref by about 1.8 %. Every row at every corner is in *Datasheet* below.

Before the cascodes, at the three hot corners ff_hot, ff_hot_low and ss_hot, the extracted block's output fell from vref + 0.1 V to vref - 0.2 V much faster than the slew rate I5/Cc, and the ``slew`` bench read 7.8 to 8.6 V/us there where the schematic read 0.34 to 0.49 V/us. With ``g9`` held by a 10 nF capacitor the fall read 0.96 V/us, so the cause was ``out`` coupling into ``g9`` through the bias mirror's met3 straps, where M7's drain strap ran beside M12's (about 22 fF): a fast fall kicked M9's gate, Rz rose, and Cc let go of ``v1``. Since the cascodes, that strap carries ``outc``, which barely moves, and the block's fall reads 0.34 to 0.81 V/us at every corner, beside the schematic's 0.27 to 0.54 V/us, so the three pending rows of the behavioural model's fall at the hot corners were removed.

Bench cost on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Most of the block's extracted resistors once sat on ``vss`` and ``vdd`` between the contacts of the rings' and tap strips' full contact rows: 42,541 of 44,282 before the cascodes and 53,301 of 55,634 with them, with values from 0.02 ohm to 1e15 ohm. Since commit 09155ee every side of a ring and every tap strip has a contact at most every 2 um (see the primitives' page, *Guard rings*), and the block extracts to 15,774 resistors, 13,453 of them on the supplies, with the same devices, the same 4331 fF of wiring and the same LEF. The same deck then runs about four times faster: at tt on one thread an operating point under KLU took 6.2 s instead of 21.5 s, and the ``settling`` bench at tt 3.5 minutes instead of 13.2 (both netlists side by side on 2026-12-26 14:33 to 14:48). Every figure of the sign-off run in *Layout* agrees within 0.05 % with CI's run of commit f1ec280 before the change, except ``settling``, whose integration changed with it (see *Settling*).

The benches themselves were made cheaper without dropping a row, corner, case or sample. Each change was compared once at tt with R1 as simulated on the extracted block against the bench as it was (one ngspice thread each, run side by side on 2026-12-25 and 2026-12-26, so the times include the load of the other runs).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Figures before / after
   * - ``loop``
     - SPARSE
     - KLU, 35 s; since R1's redraw SPARSE from gmin stepping again, 60 s beside other runs, because KLU found no operating point in 10 of the 18 cases of the R1 run
     - 83.128 dB, 834.796 kHz, 70.98 degrees with both solvers; on the R1 run's block at tt 84.3621 dB, 933.094 kHz, 69.1337 degrees with both
   * - ``startup``
     - 1 us step ceiling, 962 s
     - 10 us ceiling, operating point on KLU and the transient on SPARSE, 95 s; since R1's redraw by gear, because the trapezoidal rule jumped to a false state at ss_1v98_85_low in one extraction (pb at 2.81 V, n1 at 2.03 V, ratio 0.0105), 16 s on that deck
     - 0.999999 / 0.999996; on that deck gear at 10 and 5 us and the trapezoidal rule at 2 us read 0.9999992 alike
   * - ``slew``
     - one 45 us record at a 10 ns ceiling, 1718 s
     - each edge in its own 6 us run from a settled operating point, ``trtol=1`` under a 300 ns ceiling, 376 s
     - rise 0.26693 / 0.26699 V/us, fall 0.47474 / 0.47290 V/us
   * - ``bias``
     - DC sweep of 37 points on SPARSE, 2279 s
     - two operating points on KLU, 16 s
     - 24.513 / 24.513 nA/V
   * - ``cmrr``
     - SPARSE, 67 s
     - KLU, 13 s
     - 85.080 / 85.099 dB
   * - ``settling`` (with the cascodes)
     - both operating points from Newton's first attempt, 306 s
     - both from gmin stepping (``noopiter``): 32 s against 52 s for the final level's operating point alone
     - final value 0.3098255 V with either
   * - ``settling`` (commit 09155ee's block)
     - trapezoidal rule, 20 ns ceiling, 76 s
     - gear, 10 ns ceiling, 105 s
     - ``err_5us`` 5.25e-5 / 1.92e-5 (1.94e-5 at 5 ns)
   * - ``offset`` (commit 09155ee's block)
     - KLU
     - SPARSE from gmin stepping, 18 s a sample
     - sample 6: 62.4 mV with ``pb`` at -0.08 V / -0.80 mV

The ``op`` and ``psrr`` benches run on KLU as they were written, and ``noise`` stays on SPARSE. On the block with sparse ring contacts, KLU found a false root for one of the 30 ``offset`` samples, with ``pb`` 0.08 V below ground, the reference off and the output 62 mV from its input, and the row read a sigma of 11.4 mV in the first sign-off run of that block (2026-12-26 14:51). SPARSE from gmin stepping finds the running state for that sample (-0.80 mV), so the ``offset`` bench runs on SPARSE like ``settling``, which met the same false root under KLU earlier, and the 30 samples read 0.4116 mV as before (``signoff sim signoff/ota.toml offset``, 15:15). Magic's resistance extraction names the pieces of a net in an order that changes from one extraction of the same layout to the next, and KLU's path from the all-zero start changes with it. In CI's run of commit d09fc43 (2026-12-26 16:05, the same block), the ``op`` bench at ff_cold with R1 as simulated landed on a false root with ``pb`` at -0.04 V, ``n1`` at 1.62 V and 4.96 mA drawn, and stopped on 172 idle devices, and the ``startup`` bench's own operating point there read an Iref of 3.28 mA, so its ratio read 5.0e-5 although the transient had started the reference (``n1`` 0.504 V and ``pb`` 0.89 V below vdd at 2 ms). Every amplifier bench that the runner writes on a netlist whose amplifier has the nets ``pb`` and ``n1`` (the schematic and the extraction, not the behavioural model) therefore carries ``.nodeset v(xdut.pb)={vdd-0.8} v(xdut.n1)=0.5``, near the running state at every corner, which ngspice releases before its final solution. On that run's netlist the ``op`` deck under KLU with the nodeset reads 3.5256 uA, as SPARSE from gmin stepping does, and the runner's ``op`` and ``startup`` benches read 0.0042 nA idle and a ratio of 0.999996 (runs of the runner on that run's netlists, 16:43). The start-up's own proof is untouched, since the transient starts from zero with ``uic`` and no nodeset acts on it. With the cascodes, KLU found no operating point in 7 of the 16 ``cmrr`` cases and took minutes to give up each time, so that the bench cost 58 processor-minutes in a CI run of commit 40ea6ff (2026-12-26) against 85 for ``settling``, 57 for ``slew`` and under 32 for each of the others; ``cmrr`` now runs on SPARSE, and every SPARSE operating point, in the benches and in the runner's rerun, starts from gmin stepping (``noopiter``), since Newton's first attempt never converges on the extracted block. The ``settling`` bench was moved first in the configuration so that its long runs would start first, but sign-off ran it last in the next CI run all the same, after the benches of the specification's rows. On the schematic the ``cmrr``, ``slew`` and ``noise`` figures are unchanged to the printed digit at every corner. In the run above 6 of the KLU cases failed and ran again with SPARSE, all in the ``cmrr`` bench and all where every stepping method failed. An earlier run on the same block, with the cells still judged on their schematics, had 22 such cases and took 173 minutes of processor time.

Start-up
--------

The ``startup`` bench ramps ``vdd`` from 0 V to the corner's supply over 1 ms with every node at 0 V (``uic``) and holds it for 1 ms more. It prints ``iref_ratio``, the reference current at 2 ms over its value in an operating point at the full supply. The runner finds every device that is diode-connected on ``pb`` (M44, two units of the bias mirror): its gate and either its drain or its source are pieces of the net and the other terminal is not. It hands the sum of their drain currents to the deck as ``$iref`` and the list of their vectors as ``$iref_save``, so the bench reads the same devices on the schematic and on extracted cells, where Magic may have turned a finger round. ``iref_save`` is an ngspice list variable, because a quoted string of two names reaches ``save`` as one word and ngspice then saves neither. The ratio is 1.000 at every corner in both R1 cases.

The operating point alone proves nothing about start-up: with M24 removed, ngspice's gmin stepping still finds the running state at the full supply. The transient from zero does not, and the ratio then falls to between 4e-15 and 2e-5 (the ``startup_removed`` fault below).

Once the reference runs, the start-up draws almost nothing. The ``op`` bench prints every idle device with its current. At tt M21 carries 3e-17 A, M23 2.4 pA and M24 7e-22 A, all under 0.002 % of Iref, and the bench prints their sum with M9's leakage as ``idle_na`` (0.0029 nA at tt).

Settling
--------

An integrator's output ramps, so the amplifier must settle to its final value within a few microseconds of every change, beyond what its rows of gain and margin show. The ``settling`` bench (``benches/settling.sch``) holds the amplifier in unity feedback with CL and steps ``inp`` by 10 mV at 0.2 us, from the operating point at its first level. The output has not settled by the end of an affordable record, so the final value comes from a second operating point with ``inp`` at its final level. ``err_Nus`` is the largest ``|v(out) - final|`` from N us after the step to the end of the record, over the output's step; a single sample at N us could fall on a zero crossing of a ringing tail. ``settle_us`` is the time from the step to the last sample outside 0.01 %; 10.1 means the output is still outside at the end of the 10.3 us record. The whole bench runs on SPARSE: the transient's step collapses under KLU, and on the extracted block a KLU operating point at the final level did not end at five corners before the cascodes and found a state with ``pb`` below ground at tt after them. Newton's first attempt fails on the extracted block and only gmin stepping converges, so both operating points start from it (``option noopiter``), which takes 32 s instead of 52 s for each at tt on one thread and finds the same output to seven digits. The transient runs under gear integration with a 10 ns step ceiling. On the extracted block at tt (commit 09155ee's block, the bench's deck on one thread, 2026-12-26 14:44 to 14:47), trapezoidal integration at 5 ns, the reference, read ``err_2us`` 5.213e-4, ``err_5us`` 1.936e-5, ``err_10us`` 1.430e-5 and ``settle_us`` 2.796 in 164 s. Gear at 10 ns read 5.485e-4, 1.920e-5, 1.447e-5 and 2.801 in 105 s, within 5.2, 0.8 and 1.2 % of the reference's errors and 5 ns of its settling time. Trapezoidal at 20 ns, the bench's setting until then, read ``err_5us`` 5.25e-5, 2.7 times the reference, and ``err_10us`` 7.2e-6, half of it, because the trapezoidal rule rings on the extraction's stiff RC nodes. Gear at 20 ns read ``err_5us`` within 0.3 % in 74 s but ``err_2us`` 20 % high, and trapezoidal at 10 ns ``err_5us`` 7.4 % high. Before the cascodes, a 100 ns ceiling moved ``err_2us`` by 20 %, and ``reltol=1e-5`` moved ``err_5us`` by under 0.04 %. The project's own row ``settling`` in ``signoff/ota.toml`` holds ``err_5us`` to 1e-4 at every corner in both R1 cases; the runner reports the larger of the two cases for every figure of this bench (``--larger-worse``).

The bench was compared at tt with a second simulation (``tests/test_settling_crosscheck.py``): the same circuit's closed-loop AC response from 1 Hz to 500 MHz, turned into a step response by s(t) = H(0) + (2/pi) integral of Im H(w) cos(w t) / w dw, with Im H / w taken as linear between the points and each piece integrated in closed form. On the design of commit af98e2b, ``pytest -s`` printed on 2026-12-26: ``err_2us`` 2.568e-3 transient against 2.221e-3 from AC, ``err_5us`` 4.806e-4 against 4.782e-4, ``err_10us`` 1.306e-4 against 1.299e-4, ``settle_us`` 10.1 against 10.1. The tail agrees within 0.5 %; the step's fast part runs up to 10 % slower in the transient, since 10 mV is 0.15 of the pair's 2 n UT (a 1 mV step reads 2.44e-3 at 2 us). On the design with the cascodes the same test printed ``err_2us`` 2.238e-4 against 2.906e-4, ``err_5us`` 4.57e-6 against 5.52e-6, ``err_10us`` 2.75e-6 against 3.50e-6 and ``settle_us`` 2.26 against 2.32 us with the bench's trapezoidal rule at 20 ns (2026-12-26), and 2.244e-4, 5.573e-6, 3.432e-6 and 2.271 us against the same AC figures under gear at 10 ns (2026-12-26 14:52): the tail now agrees within 2 %. The fast part decays at the closed loop's main pole, so its error at N us moves by N us times any change of that pole, and a pole a few per cent apart moves the error at 2 us by a quarter. The test therefore holds each error within 35 % and the settling time within 0.2 us, which still tells a factor of 2 apart, and a 4 us tail from a 0.4 us one by orders of magnitude at 5 us. Its own integral is held within 2 % of the step of one pole at 100 kHz.

The design as drawn at commit af98e2b misses the row at every corner. On the schematic (``make study-settling``, ``signoff sim signoff/ota.toml settling --schematic``, 2026-12-26), R1 as simulated / at the card's coefficient:

.. list-table::
   :header-rows: 1

   * - Corner
     - err_2us
     - err_5us
     - err_10us
     - settle_us
   * - tt
     - 0.00257 / 0.00253
     - 0.000481 / 0.000478
     - 0.000131 / 0.000129
     - 10.1 / 10.1
   * - ss_cold
     - 0.0188 / 0.023
     - 0.000723 / 0.000896
     - 0.00019 / 0.000214
     - 10.1 / 10.1
   * - ss_hot
     - 0.00555 / 0.00453
     - 0.000451 / 0.000418
     - 0.000124 / 0.000108
     - 10.1 / 10.1
   * - ff_cold
     - 0.00113 / 0.0014
     - 0.000523 / 0.000553
     - 0.000159 / 0.000177
     - 10.1 / 10.1
   * - ff_hot
     - 0.000788 / 0.00079
     - 0.000451 / 0.000426
     - 0.000103 / 9.22e-05
     - 10.1 / 9.72
   * - ff_hot_low
     - 0.000797 / 0.000799
     - 0.000491 / 0.000466
     - 0.000121 / 0.000109
     - 10.1 / 10.1
   * - ss_cold_lowrc
     - 0.00136 / 0.00167
     - 0.000481 / 0.000513
     - 0.000143 / 0.000162
     - 10.1 / 10.1
   * - ff_hot_highrc
     - 0.00632 / 0.00521
     - 0.0005 / 0.000469
     - 0.000146 / 0.000131
     - 10.1 / 10.1

On the block's extraction (``signoff sim signoff/ota.toml settling`` on commit af98e2b's block, 2026-12-26 08:03 to 08:16, with the bench as first drafted, whose ``meas max ... from=`` also took the sample before N us, at most one 20 ns step earlier; at 5 us that moves the figure by under 0.5 %):

.. list-table::
   :header-rows: 1

   * - Corner
     - err_2us
     - err_5us
     - err_10us
     - settle_us
   * - tt
     - 0.00445 / 0.00446
     - 0.000913 / 0.000908
     - 0.000283 / 0.000281
     - 10.1 / 10.1
   * - ss_cold
     - 0.0251 / 0.0367
     - 0.00127 / 0.00151
     - 0.000387 / 0.00043
     - 10.1 / 10.1
   * - ss_hot
     - 0.00637 / 0.00634
     - 0.000857 / 0.000804
     - 0.000268 / 0.000239
     - 10.1 / 10.1
   * - ff_cold
     - 0.00287 / 0.00294
     - 0.000975 / 0.00102
     - 0.000335 / 0.000368
     - 10.1 / 10.1
   * - ff_hot
     - 0.00183 / 0.00168
     - 0.00087 / 0.000828
     - 0.000232 / 0.00021
     - 10.1 / 10.1
   * - ff_hot_low
     - 0.002 / 0.00199
     - 0.000928 / 0.000886
     - 0.000265 / 0.000242
     - 10.1 / 10.1
   * - ss_cold_lowrc
     - 0.00358 / 0.00365
     - 0.000921 / 0.000973
     - 0.000311 / 0.000346
     - 10.1 / 10.1
   * - ff_hot_highrc
     - 0.00628 / 0.00586
     - 0.000926 / 0.000876
     - 0.000306 / 0.000278
     - 10.1 / 10.1

Mechanism
~~~~~~~~~

With ``pb`` held by a 10 nF capacitor inside the amplifier the error at 5 us at tt falls from 4.81e-4 to 3.14e-6 on the schematic (``make study-settling``, 2026-12-26) and from 9.13e-4 to 3.04e-5 on commit af98e2b's extracted block (``python3 -m study.settling mechanism`` on that block's settling run), so the tail lives on the bias line. At ss_cold the same holds more weakly (7.23e-4 to 2.18e-4 on the schematic, 1.27e-3 to 3.59e-4 on the extracted block), for the reason below. ``python3 -m study.settling mechanism`` (in ``make study-settling``) shows how. By hand it reads each device's overlap and intrinsic capacitances and its gm from an operating point of the settling bench, and sums the coupling from ``out`` and ``tail`` into ``pb`` (the gate-drain capacitance of M7's 18 units and of M5's 12), the capacitance on ``pb`` (every gate on it) and on ``n1``, and the reference loop: ``pb`` through M33 to ``n1``, through M22 with R1 in its source back to ``pb``, with its DC gain T = (gm33/gm44)(gm22/gm11)/(1 + (gm22 + gmb22) R1). The loop has one pole on each gate line, tau_pb = C_pb/gm44 and tau_n1 = C_n1/gm11, and the positive feedback slows its slower root, that of tau_pb tau_n1 s^2 + (tau_pb + tau_n1) s + 1 - T. By simulation it drives ``out``, or both inputs (which the tail follows), with a 0.3 V step of 10 ns from a source, with the inputs or the output held at vref, and reads the kick on ``pb`` 100 ns after the edge and the time in which ``pb`` comes back to 1/e of its largest deviation; it also runs the bench's own deck with ``pb`` held. The extracted rows below ran on commit af98e2b's block (``python3 -m study.settling mechanism`` on that run, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - Iref (nA)
     - out to pb (fF)
     - tail to pb (fF)
     - C on pb (pF)
     - C on n1 (pF)
     - T
     - tau_pb, tau_n1 (us)
     - recovery by hand (us)
     - kick of 0.3 V on out: sim / hand (mV)
     - kick of 0.3 V on the inputs: sim / hand (mV)
     - recovery simulated, out / inputs (us)
   * - schematic, tt
     - 186.8
     - 123.6
     - 87.7
     - 9.097
     - 0.766
     - 0.413
     - 2.163, 0.164
     - 3.80
     - 3.912 / 4.075
     - 2.262 / 2.892
     - 3.62 / 4.33
   * - schematic, ss_cold
     - 140.0
     - 122.0
     - 86.9
     - 8.908
     - 0.789
     - 0.428
     - 2.779, 0.180
     - 5.00
     - 4.019 / 4.108
     - 2.240 / 2.926
     - 4.81 / 5.83
   * - extracted, tt
     - 182.4
     - 128.4
     - 88.3
     - 9.081
     - 0.764
     - 0.412
     - 2.206, 0.168
     - 3.88
     - 7.611 / 4.243
     - 3.552 / 2.917
     - 3.52 / 5.13
   * - extracted, ss_cold
     - 136.7
     - 125.7
     - 86.9
     - 8.887
     - 0.787
     - 0.428
     - 2.834, 0.184
     - 5.10
     - 7.853 / 4.242
     - 3.476 / 2.934
     - 4.68 / 6.91

The output's 0.3 V step moves ``pb`` by 3.9 to 4.0 mV, 123.6 fF of M7's gate-drain capacitance against 9.1 pF on the line, and the tail's by 2.2 mV. The line comes back with the reference loop's slow root, 3.8 us at tt and 5.0 us at ss_cold by hand, 3.6 to 5.8 us by simulation. I7 follows ``pb`` by gm7, so a 10 mV output step changes I7 by 0.5 %, which the first stage must make up with an input error of about 5 uV, 5e-4 of the step, decaying with the loop's root: the tail that the bench sees. On the extracted block the output's step kicks ``pb`` by 7.6 to 7.9 mV against 4.2 mV from the devices' own capacitance, so the routes add about as much coupling from ``out`` as M7's gate-drain capacitance, and the tail there is about twice the schematic's.

At ss_cold a second, faster part remains with ``pb`` held (2.2e-4 at 5 us on the schematic): the zero of Rz and Cc lies below the crossover (Rz gm6 about 7, so the zero sits near half the first stage's gm1/Cc), and the closed loop's dominant pole then lies near the zero, about a third of gm1/Cc, instead of at the crossover.

Output range
~~~~~~~~~~~~

In the integrator the output ramps up from vref while both inputs stay at vref. The figures in this subsection are of the design before the fix; those after it are in *The fix*. ``python3 -m study.settling range`` runs the ``loop`` bench with its feedback source shifted so that ``out`` sits at a chosen level with the inputs at vref, from 0.1 to 1.5 V in steps of 0.1 V, on the schematic with R1 as simulated (``make study-settling``, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Corner
     - out (V)
     - gain (dB)
     - ugf (kHz)
     - phase margin (deg)
   * - ss_cold
     - 0.3
     - 82.19
     - 717.7
     - 90.53
   * - ss_cold
     - 0.8
     - 84.38
     - 562.4
     - 89.00
   * - ss_cold
     - 1.2
     - 84.41
     - 493.7
     - 85.18
   * - ff_hot_low
     - 0.3
     - 82.54
     - 1012.1
     - 80.51
   * - ff_hot_low
     - 0.8
     - 85.18
     - 859.6
     - 78.52
   * - ff_hot_low
     - 1.2
     - 84.91
     - 779.8
     - 75.25

The gain row (70 dB) holds from 0.1 to 1.5 V at ss_cold and from 0.2 to 1.5 V at ff_hot_low, so the whole of an integrator's useful swing from vref up keeps it. The unity-gain frequency falls as the output rises, because M6's gate and so v1 move with the current that M7's falling VDS leaves; at ss_cold it reads 494 kHz at 1.2 V, under the 500 kHz that the row asks at vref.

Attempts
~~~~~~~~

``python3 -m study.settling_attempts`` ran each attempt in its own copy of the project at all eight corners in both R1 cases on the schematic, and printed the worst figure of each row with its corner (2026-12-26, on commit af98e2b's design with the settling bench; the cascode attempts add their devices to the amplifier's netlist). The attempts edit the library as it was drawn then, so the script runs only at commit 044b452 (``git show 044b452:study/settling_attempts.py``), before the fix below changed the library:

.. list-table::
   :header-rows: 1

   * - Attempt
     - supply_current
     - gain
     - ugf
     - phase_margin
     - noise
     - weak_inversion
     - saturation
     - cmrr
     - settling
   * - ``drawn``: the design as drawn
     - 4.45 ff_hot
     - 82.1 ff_cold
     - 676.0 ss_cold
     - 80.5 ff_hot_low
     - 106.9 ss_cold
     - 21.73 tt
     - 9.7 ff_hot
     - 78.6 ff_hot_low (missed)
     - 0.000896 ss_cold (missed)
   * - ``bias_w8``: bias mirror units 12.5/1 (W/8)
     - 4.36 ff_hot
     - 82.1 ff_cold
     - 650.4 ss_cold
     - 88.8 ff_hot
     - 107.4 ss_cold
     - 18.28 tt (missed)
     - 9.7 ff_hot
     - 78.7 ff_hot_low (missed)
     - 0.000519 ss_cold (missed)
   * - ``bias_w8_tail14_m9_13``: bias units 12.5/1, tail 14 units, M9 13/1
     - 4.60 ff_hot
     - 82.3 ff_cold
     - 592.7 ss_cold
     - 81.5 ff_hot
     - 103.6 ss_cold
     - 18.28 tt (missed)
     - 9.7 ff_hot
     - 76.5 ff_hot_low (missed)
     - 0.000129 ss_cold (missed)
   * - ``bias_w8_tail16_m9_20``: bias units 12.5/1, tail 16 units, M9 20/1
     - 4.84 ff_hot
     - 82.4 ff_cold
     - 500.9 ss_cold
     - 66.4 ff_hot
     - 100.5 ss_cold
     - 18.28 tt (missed)
     - 9.7 ff_hot
     - 74.9 ff_hot_low (missed)
     - 0.00011 ss_cold (missed)
   * - ``short_units``: bias units 25/0.5, core 10/1, tail 16 units, M9 16/1
     - 5.48 ff_hot
     - 80.2 ss_cold
     - 666.0 ss_cold
     - 76.2 ff_hot
     - 100.8 ss_cold
     - 20.37 tt
     - 9.7 ff_hot
     - 74.0 ff_hot (missed)
     - 0.000135 ss_cold (missed)
   * - ``cascode_tail14``: cascodes on the tail (700/1) and output (900/1) units, tail 14 units, M9 13/1
     - 4.71 ff_hot
     - 83.2 ff_cold
     - 518.4 ss_cold
     - 75.4 ff_hot
     - 103.9 ss_cold
     - 20.88 tt
     - 4.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 4.05e-05 ss_cold
   * - ``cascode_tail16``: cascodes on the tail (800/1) and output (900/1) units, tail 16 units, M9 16/1
     - 4.94 ff_hot
     - 83.3 ff_cold
     - 528.2 ss_cold
     - 67.7 ff_hot
     - 100.7 ss_cold
     - 20.88 tt
     - 4.4 ff_hot_low
     - -3.9 ss_cold (missed)
     - 4.18e-05 ss_cold
   * - ``cascode_units_tail12_m9_10``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 12 units, M9 10/1
     - 4.80 ff_hot
     - 83.1 ff_cold
     - 563.0 ss_cold
     - 84.7 ff_hot
     - 107.4 ss_cold
     - 21.79 tt
     - 6.4 ff_hot_low
     - 79.3 ff_hot (missed)
     - 0.000142 ss_cold (missed)
   * - ``cascode_units_tail12_m9_12``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 12 units, M9 12/1
     - 4.80 ff_hot
     - 83.1 ff_cold
     - 457.8 ss_cold (missed)
     - 79.0 ff_hot
     - 107.4 ss_cold
     - 21.79 tt
     - 6.4 ff_hot_low
     - 79.3 ff_hot (missed)
     - 1.11e-05 ss_cold
   * - ``cascode_units_tail14_m9_10``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 14 units, M9 10/1
     - 5.03 ff_hot
     - 83.2 ff_cold
     - 762.8 ss_cold
     - 80.8 ff_hot_low
     - 103.6 ss_cold
     - 21.47 tt
     - 6.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 0.000161 ss_cold (missed)
   * - ``cascode_units_tail14_m9_11``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 14 units, M9 11/1
     - 5.03 ff_hot
     - 83.2 ff_cold
     - 654.3 ss_cold
     - 80.5 ff_hot
     - 103.6 ss_cold
     - 21.47 tt
     - 6.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 5.78e-05 ss_cold
   * - ``cascode_units_tail14_m9_13``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 14 units, M9 13/1
     - 5.03 ff_hot
     - 83.2 ff_cold
     - 535.5 ss_cold
     - 76.0 ff_hot
     - 103.6 ss_cold
     - 21.47 tt
     - 6.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 1.11e-05 ss_cold
   * - ``cascode_units_tail16_m9_12``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 16 units, M9 12/1
     - 5.26 ff_hot
     - 83.3 ff_cold
     - 735.4 ss_cold
     - 76.4 ff_hot_low
     - 100.5 ss_cold
     - 21.16 tt
     - 6.4 ff_hot_low
     - 75.3 ff_hot (missed)
     - 2.78e-05 ss_cold
   * - ``cascode_units_tail16_m9_16``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 16 units, M9 16/1
     - 5.26 ff_hot
     - 83.3 ff_cold
     - 542.8 ss_cold
     - 68.3 ff_hot
     - 100.5 ss_cold
     - 21.16 tt
     - 6.4 ff_hot_low
     - 75.3 ff_hot (missed)
     - 1.54e-05 ss_cold
   * - ``cascode_units_tail12_m9_10``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 12 units, M9 10/1
     - 4.80 ff_hot
     - 83.1 ff_cold
     - 563.0 ss_cold
     - 84.7 ff_hot
     - 107.4 ss_cold
     - 21.79 tt
     - 6.4 ff_hot_low
     - 79.3 ff_hot (missed)
     - 0.000142 ss_cold (missed)
   * - ``cascode_units_tail12_m9_12``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 12 units, M9 12/1
     - 4.80 ff_hot
     - 83.1 ff_cold
     - 457.8 ss_cold (missed)
     - 79.0 ff_hot
     - 107.4 ss_cold
     - 21.79 tt
     - 6.4 ff_hot_low
     - 79.3 ff_hot (missed)
     - 1.11e-05 ss_cold
   * - ``cascode_units_tail14_m9_10``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 14 units, M9 10/1
     - 5.03 ff_hot
     - 83.2 ff_cold
     - 762.8 ss_cold
     - 80.8 ff_hot_low
     - 103.6 ss_cold
     - 21.47 tt
     - 6.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 0.000161 ss_cold (missed)
   * - ``cascode_units_tail14_m9_11``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 14 units, M9 11/1
     - 5.03 ff_hot
     - 83.2 ff_cold
     - 654.3 ss_cold
     - 80.5 ff_hot
     - 103.6 ss_cold
     - 21.47 tt
     - 6.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 5.78e-05 ss_cold
   * - ``cascode_units_tail14_m9_13``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 14 units, M9 13/1
     - 5.03 ff_hot
     - 83.2 ff_cold
     - 535.5 ss_cold
     - 76.0 ff_hot
     - 103.6 ss_cold
     - 21.47 tt
     - 6.4 ff_hot_low
     - 77.0 ff_hot (missed)
     - 1.11e-05 ss_cold
   * - ``cascode_units_tail16_m9_12``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 16 units, M9 12/1
     - 5.26 ff_hot
     - 83.3 ff_cold
     - 735.4 ss_cold
     - 76.4 ff_hot_low
     - 100.5 ss_cold
     - 21.16 tt
     - 6.4 ff_hot_low
     - 75.3 ff_hot (missed)
     - 2.78e-05 ss_cold
   * - ``cascode_units_tail16_m9_16``: cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail 16 units, M9 16/1
     - 5.26 ff_hot
     - 83.3 ff_cold
     - 542.8 ss_cold
     - 68.3 ff_hot
     - 100.5 ss_cold
     - 21.16 tt
     - 6.4 ff_hot_low
     - 75.3 ff_hot (missed)
     - 1.54e-05 ss_cold

Units of 12.5/1 in the bias mirror cut the capacitance on ``pb`` eightfold and the line recovers eight times faster, but the mirror then runs at eight times the current density and its least gm/ID falls to 18.3 S/A, under the weak-inversion row. Widening M9 and adding tail current move the zero of Rz and Cc up and speed the closed loop at ss_cold, but they take away the lift that the zero gives the crossover: the unity-gain frequency at ss_cold falls to 501 kHz and the margin at ff_hot to 66 degrees with M9 at 20/1. Units of 25/0.5 keep the mirror's current density within a factor of two and cut the line's capacitance 6.6 times (1.38 pF), and a 10/1 core cuts ``n1``'s 3.6 times: the tail then recovers in 0.74 to 0.95 us at ss_cold, yet 1.35e-4 remains at 5 us there (4.3e-6 with ``pb`` held), and the short units' lower output resistance costs 4.7 dB of CMRR. None of these removes the coupling, so each leaves a tail that is smaller or faster but not gone.

Cascodes between M5 and M7 and their nets remove the coupling itself: the mirror units' drains no longer move, so their gate-drain capacitance carries no charge onto ``pb``. Their gate ``pc`` sits one VSG and an IR drop below vdd, from a diode M46 at the cascodes' own density, with Rc in its source and M47, a copy of M11, drawing its current, so that the mirror units keep Rc times that current across them. The cascodes meet the row at every corner on the schematic, and with tail 16 units and M9 12/1 they keep every binding row with margin: 2.78e-5 at ss_cold, 735 kHz, 76.4 degrees. That is the design now drawn (*The fix* below).

The fix
~~~~~~~

The amplifier now draws the cascodes (see *Circuit*): the cell ``ota_cascode`` holds the 16 tail and 18 output cascodes and their bias diode M46 in one common-centroid grid of 50/0.5 units, ``ota_rc`` is Rc, and the core ``ota_beta_core`` gained M47, two more units of its 20/2 with their sources on vss. ``inclay/primitives/ratioed_mirror.py`` draws the cascode row as a mirror whose reference is the bias diode with its source on its own net and whose outputs each have their own source (``output_source`` as a dict, ``reference_source``); the beta core's new output uses the same. The tail grew from 12 to 16 units of 100/1 and M9 from 10/1 to 12/1, which moves the zero of Rz and Cc up towards the crossover, and the closed loop's dominant pole with it, while the larger tail current keeps the unity-gain frequency at ss_cold (the attempt ``cascode_units_tail16_m9_12``). Each changed cell is signed in ``signoff/primitives.toml`` (``signoff run signoff/primitives.toml -v``, 2026-12-26: SIGNOFF PASS, with ``mirror_ratio`` 0.025 % at the worst of 72 ratios, among them the cascode row's tail and output against M46 and M47 against M11, and ``resistor_units`` 0.083 % over Rc's six units and R1's), and the block was rebuilt (34.00 x 941.67 um, from 769.85 um).

On the schematic (``signoff sim signoff/ota.toml ... settling ... --schematic``, the schematic leg of ``make test`` run by hand on 2026-12-27 from 06:10, with the bench's gear integration at 10 ns), R1 as simulated / at the card's coefficient. Before R1 took four fifths of res_generic_nd the worst ``err_5us`` was 2.36e-5 at ss_cold (2026-12-26 14:50), and the trapezoidal rule at 20 ns read 2.45e-5 there (``make study-settling``, 10:15).

.. list-table::
   :header-rows: 1

   * - Corner
     - err_2us
     - err_5us
     - err_10us
     - settle_us
   * - tt
     - 0.000222 / 0.00022
     - 5.69e-06 / 5.65e-06
     - 3.43e-06 / 3.44e-06
     - 2.26 / 2.25
   * - ss_cold
     - 0.00434 / 0.00533
     - 1.09e-05 / 1.89e-05
     - 3.3e-06 / 3.7e-06
     - 3.79 / 4
   * - ss_hot
     - 0.000584 / 0.000395
     - 4.78e-06 / 4.63e-06
     - 3.6e-06 / 2.94e-06
     - 2.61 / 2.4
   * - ff_cold
     - 0.000243 / 0.000287
     - 5.21e-06 / 5.52e-06
     - 2.86e-06 / 3.56e-06
     - 2.17 / 2.21
   * - ff_hot
     - 4.71e-05 / 3.16e-05
     - 6.7e-06 / 6.45e-06
     - 2.68e-06 / 2.14e-06
     - 1.92 / 1.88
   * - ff_hot_low
     - 0.000134 / 0.0001
     - 6.22e-06 / 5.95e-06
     - 2.86e-06 / 2.39e-06
     - 2.04 / 1.99
   * - ss_cold_lowrc
     - 0.000222 / 0.000242
     - 4.09e-06 / 4.33e-06
     - 2.44e-06 / 2.98e-06
     - 2.19 / 2.23
   * - ff_hot_highrc
     - 9.69e-05 / 5.94e-05
     - 5.56e-06 / 5.32e-06
     - 4.15e-06 / 3.41e-06
     - 1.99 / 1.81
   * - ss_1v98_85_low
     - 2.56e-05 / 2.16e-05
     - 6.3e-06 / 6.13e-06
     - 2.14e-06 / 1.67e-06
     - 1.86 / 1.82

On the block's extraction (the R1 run in *Layout*, 2026-12-27 from 05:18, gear at 10 ns), R1 as simulated / at the card's coefficient. Before R1 took four fifths of res_generic_nd the worst ``err_5us`` was 9.10e-5 at ss_cold (the ring run of 2026-12-26 15:18), and 1.005e-4, over the row, with R1b 1 um wide but still 63 % of R1 (2026-12-27 04:37). With the trapezoidal rule at 20 ns the block before the sparse ring contacts read a worst ``err_5us`` of 9.13e-5 at the same corner (``signoff sim signoff/ota.toml settling``, 2026-12-26 10:13), and 9.134e-5 in CI's run of commit f1ec280.

.. list-table::
   :header-rows: 1

   * - Corner
     - err_2us
     - err_5us
     - err_10us
     - settle_us
   * - tt
     - 0.000532 / 0.000514
     - 1.94e-05 / 1.88e-05
     - 1.81e-05 / 1.8e-05
     - 3.24 / 3.22
   * - ss_cold
     - 0.00413 / 0.00487
     - 5.72e-05 / 7.89e-05
     - 1.38e-05 / 1.29e-05
     - 4.47 / 4.75
   * - ss_hot
     - 0.00185 / 0.00166
     - 3.1e-05 / 1.88e-05
     - 1.48e-05 / 1.34e-05
     - 3.59 / 3.39
   * - ff_cold
     - 0.000119 / 0.000132
     - 1.5e-05 / 2.08e-05
     - 1.44e-05 / 1.65e-05
     - 3.07 / 3.37
   * - ff_hot
     - 0.000161 / 0.000148
     - 1.91e-05 / 1.83e-05
     - 1.61e-05 / 1.37e-05
     - 3.03 / 2.8
   * - ff_hot_low
     - 0.000169 / 0.000155
     - 1.77e-05 / 1.7e-05
     - 1.61e-05 / 1.39e-05
     - 3.13 / 2.7
   * - ss_cold_lowrc
     - 0.000555 / 0.00065
     - 1.49e-05 / 2.22e-05
     - 1.49e-05 / 1.64e-05
     - 2.83 / 3.34
   * - ff_hot_highrc
     - 0.00079 / 0.000649
     - 3.46e-05 / 2.13e-05
     - 1.81e-05 / 1.64e-05
     - 3.48 / 2.87
   * - ss_1v98_85_low
     - 0.000176 / 0.00016
     - 1.96e-05 / 1.99e-05
     - 1.66e-05 / 1.99e-05
     - 2.87 / 2.45

The row holds at every corner in both R1 cases on both netlists, and ``ota:spec:settling`` left ``signoff/pending``. With the cascodes the mechanism study finds no device between ``out`` or ``tail`` and ``pb``, and the kick that remains comes through the cascodes' sources, which move by the step over the cascodes' gain (``python3 -m study.settling mechanism`` on the schematic run above):

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - Iref (nA)
     - out to pb (fF)
     - tail to pb (fF)
     - C on pb (pF)
     - C on n1 (pF)
     - T
     - tau_pb, tau_n1 (us)
     - recovery by hand (us)
     - kick of 0.3 V on out: sim / hand (mV)
     - kick of 0.3 V on the inputs: sim / hand (mV)
     - recovery simulated, out / inputs (us)
   * - schematic, tt
     - 186.8
     - 0.0
     - 0.0
     - 10.134
     - 1.099
     - 0.413
     - 2.410, 0.236
     - 4.28
     - 0.227 / 0.000
     - 0.178 / 0.000
     - 0.98 / 1.21
   * - schematic, ss_cold
     - 140.0
     - 0.0
     - 0.0
     - 9.928
     - 1.129
     - 0.428
     - 3.098, 0.258
     - 5.62
     - 0.215 / 0.000
     - 0.495 / 0.000
     - 1.26 / 4.91

On the schematic the bias line no longer matters: holding ``pb`` moves the error at 5 us from 4.57e-6 to 4.21e-6 at tt and from 1.17e-5 to 6.82e-6 at ss_cold. On the extracted block (the same study on the sign-off run's netlists, 2026-12-26) the output's 0.3 V step kicks ``pb`` by 0.66 mV at tt and at ss_cold, against 7.6 and 7.9 mV before, and ``n1`` by 0.44 to 0.47 mV, with no device between them and ``out``, so the wiring carries it; the line comes back in 0.49 and 0.65 us. The extraction's tail stays three to four times the schematic's, 1.92e-5 against 5.57e-6 at tt and 9.10e-5 against 2.36e-5 at ss_cold with R1 at the card's coefficient, 9 % inside the row there, and the routes that carry it were not traced.

The loop gain over the output's range after the fix (``python3 -m study.settling range``, schematic, R1 as simulated, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Corner
     - out (V)
     - gain (dB)
     - ugf (kHz)
     - phase margin (deg)
   * - ss_cold
     - 0.3
     - 83.41
     - 779.9
     - 86.04
   * - ss_cold
     - 0.8
     - 86.43
     - 656.1
     - 83.98
   * - ss_cold
     - 1.2
     - 87.37
     - 601.3
     - 81.19
   * - ff_hot_low
     - 0.3
     - 83.91
     - 1120.3
     - 74.88
   * - ff_hot_low
     - 0.8
     - 87.52
     - 1004.5
     - 72.96
   * - ff_hot_low
     - 1.2
     - 88.45
     - 945.6
     - 70.81

The gain row holds from 0.1 to 1.5 V at ss_cold and from 0.2 to 1.5 V at ff_hot_low, and the gain at 1.2 V rose by 3 dB, since M7's drain now sees its cascode. The unity-gain frequency at ss_cold with the output at 1.2 V is 601 kHz, where it was 494 kHz.

Offset
------

The ``offset`` bench is the ``op`` set-up in unity feedback at vref and prints the signed ``vos_mv``, v(out) - v(inp). It runs on the netlist as it is, without the card-coefficient copy, because the row is a sigma of a signed figure (design review finding 14). Sign-off runs it as the specification's 30 mismatch samples at tt with seeds 1 to 30. The kit draws one threshold shift for each transistor instance, with sigma A / sqrt(W L), where A is 5.86 mV um for pfet_01v8 and 3.36 mV um for nfet_01v8.

With the cascodes, the 30 samples read 0.412 mV on the block's extraction (``signoff sim signoff/ota.toml offset``, 2026-12-26 10:05) and 0.437 mV on the schematic (``signoff sim signoff/ota.toml ... --schematic`` on the same design, 2026-12-26 08:55, which also gives the schematic column in *Layout*). The 300-sample runs and the hand calculation below are of the design before the cascodes and were not run again.

``make mc`` runs the same bench with 300 samples on the schematic and on the block's extraction (``signoff sim signoff/ota.toml offset --samples 300``, with ``--schematic`` for the first) and writes the two reports below with ``python3 -m study.offset_mc``. Each report also gives the hand calculation from the kit's coefficients, the drawn areas and the gm of the schematic's tt operating point: the pair alone gives 0.370 mV and the load referred to the input 0.187 mV, 0.415 mV together. The figures are from ``make mc`` on 2026-12-26, which took 19 minutes on eight cores.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Sigma of samples 1 to 30 (sign-off's row)
     - Sigma of 300 samples
     - 300 samples over the hand calculation
   * - schematic
     - 0.389 mV
     - 0.397 mV
     - 0.957
   * - block's extraction
     - 0.396 mV
     - 0.407 mV
     - 0.980

The extraction's 30-sample sigma equals the sign-off run's figure (0.3963 mV), and both 300-sample figures lie within 5 % of the hand calculation, about the scatter of 300 samples (4 %). The samples of the two netlists differ one by one, because the extracted netlist lists its devices in another order and each kit device, dummies included, draws its own numbers. For the same reason the figures moved when R1 was split into units and when the schematic took the cells' hierarchy (0.386 and 0.426 mV before). The wiring adds no offset that the samples can resolve, since the extraction's 300-sample sigma is 2.4 % above the schematic's, inside that scatter.

On the schematic:

.. literalinclude:: ota_offset_mc.txt
   :language: none

On the block's extraction:

.. literalinclude:: ota_offset_mc_layout.txt
   :language: none

Stretch benches
---------------

The stretch benches run at every corner in both R1 cases, as the binding ones do. Each was compared once at tt with a second simulation or a hand calculation in ``tests/test_stretch_crosscheck.py`` (figures as ``pytest -s`` printed them on 2026-12-26, R1 as simulated).

.. list-table::
   :header-rows: 1
   :widths: 10 34 12 44

   * - Bench
     - Set-up
     - Figures
     - Compared at tt with
   * - ``cmrr``
     - The loop is closed at DC only, by a 1 GH inductor from ``out`` to ``inn``, and a 1 F capacitor drives ``inn``. AC on ``inp`` alone gives the differential gain, AC on both inputs the common-mode gain, at 1 Hz.
     - ``cmrr_db``
     - Unity feedback with one AC source in series with both inputs, where v(out) is the common-mode gain over the differential gain: 85.01 against 85.01 dB.
   * - ``psrr``
     - Unity feedback with AC on ``vdd``, read at 1 kHz.
     - ``psrr_1k_db``
     - A transient with a 50 mV, 1 kHz sine on ``vdd`` and the Fourier component of ``out`` in the fifth period: 96.66 against 96.66 dB.
   * - ``slew``
     - Unity feedback with CL. ``inp`` steps from vref - 0.2 V to vref + 0.1 V in one 6 us run and back in a second, each from the operating point at its first level, which is the other run's settled level. Each rate is the mean slope between 20 % and 80 % of the step.
     - ``rise_vus``, ``fall_vus``
     - I5/Cc for the fall (0.425 V/us) and the smaller of I5/Cc and I7/(CL + Cc) for the rise (0.373 V/us), from the tt operating point: 0.361 and 0.333 V/us.
   * - ``bias``
     - Unity feedback, operating points at ``vdd`` = 1.62 and 1.98 V.
     - ``iref_line_nav``
     - A DC sweep of ``vdd`` from 1.62 to 1.98 V: 25.11 against 25.11 nA/V.

The ``noise`` bench's figure is also held to the stretch row of 100 nV/rtHz, which five of the eight corners miss (106.9 nV/rtHz at ss_cold). The common-mode rejection misses its 80 dB at the four hot corners (78.6 dB at ff_hot_low). Its limit there is the tail's output resistance. Each M5 unit at 400/2 instead of 200/1 raises the least CMRR to 90.9 dB (the ``long_tail`` attempt below), but a 400/2 unit at M44's gate voltage carries only 0.65 of a 200/1 unit at ss_cold (89 against 136 nA), so the tail current falls and the unity-gain frequency with it, to 315 kHz. Matching the unit would take about 640/2, 5000 um2 more gate than the drawn tail, and a tail unit other than the one that M44, M7 and M12 share. The CTIA holds both inputs at vref, so the design keeps the shared unit and leaves the stretch row open.

Faults
------

Four planted faults act on the block. Each is a patch under ``tests/faults/`` and a ``[[fault]]`` of ``signoff/ota.toml``, which sign-off plants in a copy of the project, rebuilds with ``make``, extracts again and judges on the check or the one row that must fail. The three that name a row change the one source from which both the layout and the schematic take the value, so LVS still passes on the patched copy and the row fails for its own reason (design review finding 18). ``tests/test_fault_layouts.py`` applies each of the three to a copy of the project, builds it and requires ``signoff run signoff/ota.toml --only lvs`` to pass. The figures below are from the R1 run in *Layout* (``signoff run signoff/ota.toml -v -j 6`` on 2026-12-27 from 05:18, on the extracted block at nine corners), whose faults stage took 30.5 minutes beside other runs, 30.1 of them for ``miller_quarter``, whose ``loop`` bench ran its nine corners one after another.

.. list-table::
   :header-rows: 1
   :widths: 18 42 16 24

   * - Fault
     - Patch
     - Must fail
     - Figure reached on the block
   * - ``pair_length_cut``
     - The pair at 75/0.15 per side instead of 500/1 in ``inclay/library.py``, so W/L and the bias point hold and the gate area falls 44 times (design review finding 7). The block places the pair cell so redrawn.
     - ``spec:noise``
     - 196.5 nV/rtHz at tt, all nine corners over 150
   * - ``miller_quarter``
     - Each of the four units of ``ota_cc`` cut from 18 x 18 to 9 x 9 um, a quarter of Cc (25.5 %), as design review finding 18 asks of the layout's version.
     - ``spec:phase_margin``
     - 4.7 degrees at ss_1v98_85_low, all nine corners under 55
   * - ``startup_removed``
     - M24 left out of the start-up cell, from its layout (the device and its three stubs) and its netlist together.
     - ``spec:startup``
     - 1.5e-14 at ss_cold_lowrc, all nine corners outside 0.95 to 1.05
   * - ``miller_open``
     - The route from the ``out`` trunk into the bottom plates of Cc left out of the block script, with the schematic unchanged.
     - ``lvs``
     - LVS: the layout has 21 nets against the schematic's 20, and ``out`` lacks Cc's bottom plate

Crossings
---------

``make crossings`` (``python3 -m study.crossings``) runs the ``op`` and ``loop`` benches at all sixteen crossings of the specification's ranges (ss and ff, 1.62 and 1.98 V, -40 and 85 C, resistors and capacitors both high or both low) in both R1 cases, with the corner header that sign-off writes and its ``[spice] options``. It runs them on the schematic and then on the block's extraction (``signoff extract signoff/ota.toml ota``, then ``--extracted build/extracted/ota.spice``). Eight of them are corners of the sign-off: seven of the specification and ``ss_1v98_85_low`` (ss, 1.98 V, 85 C, low passives), which ``signoff/ota.toml`` adds as a corner of its own, so that every row is judged there as at the specification's corners. The tables below are from the same runs as ``make crossings``, started by hand on 2026-12-27 at 05:38 with two benches at a time beside a sign-off run: 35 s on the schematic and 30 minutes on the block.

No crossing misses a binding row. The supply current is highest at ``ss_1v98_85_low``, 5.61 uA on the schematic and 5.50 uA on the block with R1 at the card's coefficient, against 5.25 and 5.15 uA at ff_hot. The least unity-gain frequency is at ff, 1.62 V, -40 C with high passives, 716 kHz on the schematic and 683 kHz on the block, and the least phase margin on the block is 61.5 degrees at ss, 1.62 V, 85 C with low passives. The supply current came closest to its row at ``ss_1v98_85_low`` because Iref follows R1 there: with R1b at 0.42 um and 63 % of R1 it read 6.04 uA on the schematic and 5.87 uA on the block (``make crossings`` on 2026-12-26 10:25), over the row on the schematic; *Circuit* gives the cause and the present R1.

On the schematic:

.. include:: ota_crossings.rst

On the block's extraction:

.. include:: ota_crossings_layout.rst

Datasheet
---------

Every row of the specification at every corner on the block's extraction, the project's ``ss_1v98_85_low`` included, from ``signoff run signoff/ota.toml -v -j 8 --only spec`` on commit ba75ae8 (2026-12-27, 07:10 to 07:29, the "final spec run", with the ``loop`` bench on SPARSE and the start-up by gear), read by ``make table``. Its figures agree with the R1 run's to the fourth digit, except the start-up ratio (1.0000 to 1.0009 under gear). The project's own ``settling`` row is in *Settling*. Each figure is the worse of R1 as simulated and R1 at the card's coefficient, except the offset, which is the sigma of the 30 mismatch samples at tt, and the width, which is read from the layout. A missed stretch row is marked.

.. include:: ota_table.rst

Views
-----

The amplifier is delivered with four views besides its layout, so that it can be placed in a column, simulated quickly and read.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - How it is held to the block
   * - LEF abstract
     - ``lef/ota.lef``
     - Magic's ``lef write`` in the layout build writes ``build/lef/ota.lef``, and sign-off's ``rebuilt`` check requires the committed copy to equal it. The ``lef`` check judges its size, its pins and its cover of every metal.
   * - xschem symbol
     - ``xschem/ota.sym``
     - ``tests/test_views.py`` requires its pins, the LEF's pins and the ports of ``signoff/ota.toml`` to carry the same names in the same order (vdd, vss, inp, inn, out), with matching directions.
   * - Verilog-A model
     - ``models/ota.va`` and ``models/ota_params.csv``
     - ``make behavioural`` runs the ``loop``, ``noise`` and ``slew`` benches on it at every corner and compares each figure with the extracted sign-off run.
   * - Datasheet
     - ``doc/ota_datasheet.md``, ``cace/ota.yaml``
     - ``make datasheet`` runs every bench of the specification through CACE on the block's extraction, with the decks that sign-off runs.

LEF
~~~

The block script gives each pin its direction and use before ``lef write``: vdd and vss are INOUT with USE POWER and GROUND, ``inp`` and ``inn`` are INPUT and ``out`` is OUTPUT, all three with USE ANALOG. The macro is a BLOCK of 34.00 by 965.09 um. Every metal that is not a pin lies under an obstruction on li1 and met1 to met4, and nothing is drawn on met5. The README gives the placement rules. After a change to the layout, ``make layout`` writes the new LEF, sign-off fails ``rebuilt`` until ``build/lef/ota.lef`` is copied to ``lef/ota.lef``, and the copy goes in with the change.

Behavioural model
~~~~~~~~~~~~~~~~~

``models/ota.va`` is compiled by OpenVAF in ``make`` to ``build/models/ota.osdi``. Its signal path is a transconductor that saturates at the slew currents, into the dominant pole's node, then a second pole and a left-half-plane zero, and a 100 ohm output. The output clamps softly 0.1 V inside either rail, each input has 0.1 pF to vss, and the supply draws the op bench's current. The input noise is white with a flicker corner. Each corner's parameters in ``models/ota_params.csv`` are written by ``models/ota_params.py`` (``make model-params``) from one extracted sign-off run, with R1 as simulated:

* the DC gain, the crossover and the phase margin of the ``loop`` bench are matched exactly, and the zero is the one that best fits the loop gain within a decade of the crossover;
* the noise density at 1 kHz is matched exactly, and the flicker corner is fitted to the spectrum from 10 Hz to 10 kHz;
* each slew rate is bisected on the model's own ``slew`` bench until it reads the transistor figure.

The swing limits, the input capacitance and the output resistance are not fitted, because no bench of the specification measures them. The poles hold for the benches' 2 pF load, and the model does not move them with the load.

To use it in a column deck, load the compiled model and give the ``ota`` subcircuit the row of your corner::

    .control
    pre_osdi build/models/ota.osdi
    .endc
    .subckt ota vdd vss inp inn out
    Ndut vdd vss inp inn out ota_model
    .ends
    .model ota_model ota_va a0=16523.7 fp1=63.3227 fp2=1.77821e6 fz=7.81518e6 sr_rise=301354 sr_fall=573235
    + idd=3.9687e-6 en=7.74862e-8 fc=439.483 vol=0.1 voh=0.1

``python3 -m inclay.checks.behavioural build/signoff/ota`` (``make behavioural``, run by ``make test``) writes that subcircuit with each corner's row, runs the three benches on it with each corner's temperature, supply and bench parameters, and compares every figure with the transistor figure of the same run: gain within 1 dB, phase margin within 3 degrees, and unity-gain frequency, noise at 1 kHz and each slew rate within 10 %. A miss that ``signoff/pending`` lists as ``inclay:behavioural:CORNER:FIGURE`` is reported without failing, and a listed miss that now passes fails. Because the parameters were fitted to the same run, the loop and noise figures agree to the fit's precision by construction, and the comparison shows that the compiled model, its parameters and the benches reproduce them. Against the R1 run in *Layout* (2026-12-27 from 05:18, ``make model-params`` and ``make behavioural`` on its folder), all 48 figures are within tolerance, each to within 0.09 degree or 0.02 %. The table holds the specification's eight corners; the project's ``ss_1v98_85_low`` has no row in it.

.. list-table:: The model against the extracted block, worst difference of each figure over the eight corners of the specification
   :header-rows: 1

   * - Figure
     - Tolerance
     - Worst difference
   * - gain
     - 1 dB
     - 0.00 dB
   * - unity-gain frequency
     - 10 %
     - +0.02 % (ss_hot)
   * - phase margin
     - 3 degrees
     - -0.09 degrees (ff_hot)
   * - noise at 1 kHz
     - 10 %
     - 0.0 %
   * - rising slew
     - 10 %
     - 0.0 %
   * - falling slew
     - 10 %
     - 0.0 %

In the same check the ``slew`` transient at tt took 40.9 s on the extracted netlist in the sign-off run, under the load of the run's other benches, and 0.01 s on the model, about 4,800 times faster.

CACE datasheet
~~~~~~~~~~~~~~

``cace/ota.yaml`` holds every row of the specification with its limits, each corner's conditions and the bench that measures it, and ``tests/test_cace_datasheet.py`` holds it to ``signoff/ota.limits.toml``. Its templates in ``cace/templates/`` are written by ``cace/templates/write_templates.py``, and each includes the corner's header, the block's netlist and the bench's body exactly as the bench runner assembles it. ``make datasheet`` takes the corner headers from the last ``signoff run signoff/ota.toml``, runs CACE 2.13 when it is installed (``make`` installs it) and the same decks in batch ngspice otherwise, and writes ``doc/ota_datasheet.md`` with plots of the loop gain, the input noise from 10 Hz to 1 MHz and the start-up, each at tt and at its worst corner. The page names the path that ran, the netlist, the date and the sign-off run. The figures at R1's card coefficient, the least gm/ID and |VDS|/UT and the width are not simulated again and come from the sign-off run. ``doc/ota_datasheet.md`` was written by ``make datasheet DATASHEET_JOBS=4`` on 2026-12-26, through CACE on the block's extraction, in 22 minutes (1319 s of them in CACE), from the sign-off run of the commit that added it. Its CACE figures equal that run's. ``make test`` runs the same on the schematic (``make datasheet-build SOURCE=schematic``) and requires its phase margin at ff_hot_low to equal the schematic run's within 0.1 %.

Under CACE a KLU run that finds no operating point never ends, because CACE has no time-out, so each bench and corner that sign-off had to run again with SPARSE starts on SPARSE. KLU failed at different cases in two sign-off runs of the same netlist (6 cases, all in ``cmrr``, on one and 10 cases in seven benches on the next), so a case that the last run did not rerun can still stop CACE. ``python3 -m inclay.datasheet run --batch`` avoids that, because the batch path stops such a run and reruns it with SPARSE, as the bench runner does.

The committed ``doc/ota_datasheet.md`` and its plots are of the block as it now stands, from the final spec run of *Datasheet* (commit ba75ae8). ``make datasheet`` on that run stopped after 13 minutes under CACE: its ``op``, ``psrr`` and start-up runs at ff_hot_low found no operating point under KLU, a case that sign-off had solved on KLU, and did not end. The datasheet was then written by the same three steps as ``make datasheet`` with the batch path (``python3 -m inclay.datasheet prepare --source rcx --run build/signoff/ota``, ``run --source rcx --jobs 8 --batch`` and ``write``, 2026-12-27 07:45, 365 s on eight cores), which reran those three on SPARSE. CI writes the schematic's datasheet in ``make test``.

Design attempts
---------------

Each attempt below was a set of size changes to the flat schematic netlist, run through signoff with the pair's extracted netlist at all eight corners in both R1 cases, with the worst figure of each row and its corner. The table was written by ``python3 -m study.attempts`` at commit 52922df, before the schematic took the layout's hierarchy, and the attempts run only on that commit (``git show 52922df:study/attempts.py``). ``make study`` now runs the drawn design alone, for the corner tables.

.. include:: ota_attempts.rst

The review's point misses the phase margin once the pair's wiring is in the loop, as the review found. More second-stage current and a larger Cc bring the margin back to 63.6 degrees. Moving the zero down onto the output pole (Rz gm6 near 2.5) looks right on paper but takes the unity-gain frequency to 443 kHz and the margin to 52 degrees, because the zero then no longer lifts the phase near the crossover. The load was then made large for noise (104 nV/rtHz against 139), which also lowered the crossover and raised the margin to 72 degrees. R1 was lengthened from 27/518 to 30/590 to move the supply current at ff_hot from 5.04 to 4.45 uA, for a unity-gain frequency at ss_cold of 617 instead of 682 kHz, which leaves about the same share of each limit. A 40/18 load for the stretch noise row gains only 3.5 nV/rtHz and costs 68 kHz at ss_cold.
