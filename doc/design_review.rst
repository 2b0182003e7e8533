Design review
=============

According to *Design review of the plan*, the plan was reviewed once before any design work, against its own budgets and the specification, with hand calculations and short schematic-level ngspice decks (ideal Cc, Rz and CL, no extraction). A second review, filed later as an issue, read the plan and the specification without simulating. This page keeps every finding that held, the change it caused, and the test or run that covers it. A covering test is marked *built* only where it exists in this repository and runs in ``make test``, and *not yet built* where it waits for a part that has not been drawn.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The phase margin falls far below 55 degrees at tt. A 1000/2 pair with Cc of 1.7 pF and Rz = 1/gm6 gives 17 to 33 degrees, because in unity feedback the output also drives M1's gate (4.3 pF) and the pair loads the first-stage output, while gm6 = 2.2 gm1 CL/Cc counts only CL.
     - high
     - The pair is 500/1 (W/L 500, 22 S/A), Rz sits near 3/gm6 with M9's gate biased so that Rz tracks gm6, and the sizing code checks the output pole, the mirror pole and the pair's fT against the unity-gain frequency with operating-point capacitances.
     - Built: the ``loop`` bench at all eight corners in both R1 cases, on the schematic (``phase_margin/schematic`` of ``signoff run signoff/ota.toml``) and with the pair's extracted netlist (the second run of ``make test``), and ``tests/test_sizing.py``, which holds the sizing code's predicted phase margin to the bench within 5 degrees at tt. The amplifier's own extraction is not yet built. The chosen design meets none of the three 2.5 times screens that the fix asks the sizing code for, and still holds 72.2 degrees with the extracted pair; the sizing code prints the screens and predicts the margin from a nodal model instead (see *CTIA amplifier*).
   * - 2
     - The unity-gain frequency misses 500 kHz at ss_cold. gm1 follows Iref (0.65 of tt) while Cc is 13 % high, and a 50/10 load gave 0.40 MHz.
     - high
     - The budget asks for about 800 kHz at tt. A 20/10 load gives 494 kHz at ss_cold, so the design must still find margin in Cc or current (240 nA of Iref gives 601 kHz).
     - Built: the ``loop`` bench at ss_cold and ss_cold_lowrc in both R1 cases, and ``tests/test_sizing.py``, which prints the mirror pole of the drawn and a 20/20 load. The least unity-gain frequency is 617 kHz at ss_cold with R1 at the card's coefficient and the extracted pair.
   * - 3
     - No load mirror between 10 and 20 um meets noise, weak inversion and its pole together (10/10 gives 168 nV/rtHz at ss_cold, 20/20 gives 19.9 S/A, 30/20 puts the pole at 0.29 MHz).
     - medium
     - The sizing code sizes M3 and M4 against all three and prints them, and source degeneration with res_xhigh_po is allowed.
     - Built: the ``op`` bench (``gmid_min``) at tt, the ``noise`` bench at every corner, and ``tests/test_sizing.py``, whose load check refuses a 20/20 load at 19.5 S/A. The mirror-pole screen alone cannot refuse it, because the drawn 37/16 load has a lower mirror pole than a 20/20 one.
   * - 4
     - The reference paper's start-up draws 545 nA of static current on the K = 4, 240 kOhm reference, and its devices fail the op rows.
     - high
     - The start-up's static current stays under 1 % of Iref, or every start-up device meets the op rows.
     - Built: the ``op`` bench prints each start-up transistor with its current and counts it as idle (under 1 % of Iref, 2.4 pA at most at tt) at every corner, and the op check holds the idle count to four (M9 and the start-up). The ``startup`` bench restores Iref to within 0.1 % at every corner in both R1 cases, and the ``startup_removed`` fault of ``signoff/ota.toml`` fails ``spec:startup`` at every corner.
   * - 5
     - The op check's idle count cannot match on extracted netlists, because extraction keeps the dummies that LVS drops.
     - medium
     - Dummies are counted apart and held to the count that the primitives report. Each primitive cell reports its dummy count (the input pair has 8).
     - Built: ``inclay/checks/operating_point.py`` holds the counts on the schematic and with the pair's extracted netlist (8 dummies, 4 idle devices), and ``tests/test_operating_point.py`` refuses one extra idle device and one missing dummy. The amplifier's own extraction is not yet built.
   * - 6
     - An lvt current source fed from a regular-VT diode carries three orders of magnitude more current than drawn (2.5 mA for 200 nA).
     - medium
     - Every mirror is drawn within one device flavour.
     - Built: the schematic draws every mirror in pfet_01v8 or nfet_01v8 only, the ``ratioed_mirror`` primitive refuses any other device and draws one flavour per mirror, the ``op`` bench's supply current reads 3.43 uA at tt, and the ``mirror`` bench of ``signoff/primitives.toml`` holds both of the amplifier's mirrors within 0.006 % of their drawn ratios at every corner on the extracted cells.
   * - 7
     - Cutting the input pair's L to 0.15 um at W = 1000 um keeps noise under 150 nV/rtHz at three corners, so the fault is caught only at ff_hot by accident.
     - medium
     - The fault patch keeps W/L (500/1 becomes 75/0.15), which raises the flicker noise to about 212 nV/rtHz at tt.
     - Built: ``tests/faults/pair_length_cut.patch``, a ``[[fault]]`` of ``signoff/ota.toml`` on ``spec:noise``, which sign-off applies to a copy in both amplifier runs of ``make test``. The noise reaches 173 to 209 nV/rtHz, over the row at all eight corners.
   * - 8
     - A pair cell without its ring lets the spacing fault pass DRC, and a ring check that walks the rings it finds passes when one is deleted.
     - medium
     - The signed-off pair cell contains its n-well ring and an outer p-tap ring, and the ring check reads each cell's declared rings.
     - Built. ``tests/faults/ring_spacing_cut.patch`` must fail ``drc`` and ``tests/faults/nwell_ring_deleted.patch`` must fail the ring check, both as ``[[fault]]`` entries of ``signoff/primitives.toml``.
   * - 9
     - ngspice does not apply res_xhigh_po's temperature coefficient (tc1 = -2.47e-3/K on the card), because the model writes the body as an expression, so the simulated Iref spread (0.65 to 1.45 of tt) is narrower than the card's (0.58 to 1.66).
     - medium
     - Supply current and the unity-gain frequency are budgeted with the card's coefficient and a margin, and datasheet figures at temperature are stated as the kit's model simulates them.
     - ``tests/test_resistor_tempco.py`` simulates one 0.69 x 82.8 um unit at -40, 27 and 85 C and prints it beside the card's coefficients. Built. In the ``make test`` run of 2026-12-25 it read 261.191, 261.196 and 261.182 kOhm, where the card's tc1 and tc2 (about 25 C) give 306.1, 259.9 and 225.0 kOhm. ngspice writes the body as a behavioural source, so only the two end resistors follow their coefficients.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 10
     - The cold rows pass in simulation but can miss on silicon. At -40 C R1 is about 1.165 times its simulated value, so Iref and gm1 are about 14 % lower than the benches show, which takes an amplifier tuned to 510 kHz at ss_cold down to about 440 kHz and pushes the cold noise towards its limit.
     - medium
     - Every amplifier bench also runs with R1 scaled by 1 + tc1 (T - 27 C), and the worse of the two figures is reported in each row. R1's resistor type and the bias currents are chosen from those results before layout.
     - Built: every amplifier bench runs on the netlist as it is and on a copy with each res_xhigh_po body at the card's coefficient (``inclay/card.py``, with tnom 25 C as the card states), and prints the worse figure under the row's name. ``tests/test_card.py`` compares the scaling of one unit at -40 C with a hand calculation and with ngspice. The resistor behaviour itself is covered by ``tests/test_resistor_tempco.py``.
   * - 11
     - The plan let a release go out with a binding row unmet when three recorded attempts showed it out of reach, which would release the amplifier below its 500 kHz row.
     - medium
     - The project's release rule has no such exception. A row shown out of reach stays in ``signoff/pending`` with its best figure, and it blocks the release.
     - The release rule in the README. Built.

Cases of the review of the bias window
--------------------------------------

The third review read the revised bias section of the plan and reran the bias-window survey.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 12
     - The phase margin is least at the fast, hot corners with low capacitance, not where the bandwidth is least. With a fixed 90 kOhm Rz it was 54.1 degrees at ff_hot_low, because Cc is 11 % low there and an Rz near 3/gm6 puts the zero too high.
     - high
     - Rz is held near 5/gm6 at every corner, and every design variant is run at all eight corners in both R1 cases.
     - Built: the ``loop`` bench at all eight corners in both R1 cases. The least margin of the chosen design is at ff_hot_low (80.4 degrees on the schematic, 72.2 with the extracted pair).
   * - 13
     - A triode M9 with its gate on vdd follows mobility, threshold and supply, while gm6 follows Iref and so R1. Rz gm6 then spans 2.1 to 7.4 over the corners.
     - high
     - M9's gate is taken from M10 on M6R, a diode replica of M6 at M6's current density fed by one unit of M44, so that Rz gm6 = (W/L of M10 over W/L of M9)(I6/Iref)/n.
     - Built: M10 and M6R in ``xschem/ota.sch``, held by the ``op`` bench to the weak-inversion and saturation rows with every other biased device. The sizing code reads Rz gm6 = 7.1 at tt from M9's conductance.
   * - 14
     - The worse of two offsets is a magnitude, and the sigma of a magnitude reads 0.6 of the true sigma.
     - medium
     - The offset bench runs on the netlist as it is, at tt.
     - Built: the ``offset`` bench runs with ``--cases sim`` only, as 30 mismatch samples at tt (0.389 mV on the schematic), and ``make mc`` runs 300 (0.397 mV) beside a hand calculation from the kit's coefficients (0.415 mV).
   * - 15
     - ngspice ignores the ``tref = 30`` of the res_generic_nd model and takes 27 C, so that section reads 0.43 % high.
     - low
     - The card copy also scales each res_generic_nd length by its factor at 30 C over its factor at 27 C.
     - Built: ``inclay/card.py`` and its hand calculation at -40 C in ``tests/test_card.py``.
   * - 16
     - The extracted 500/1 pair takes about 10 degrees of phase margin from the schematic point, 8 of them from its drain wiring to the tail track and well.
     - high
     - The amplifier is designed with the extracted pair in the loop.
     - Built: the amplifier was designed with the pair's extracted netlist in the loop (``make study``), and CI now judges the whole block's extraction, which meets the phase margin, unity-gain frequency and noise rows at every corner in both R1 cases (65.98 degrees at ff_hot_low, 620.5 kHz at ss_cold, 107.4 nV/rtHz at ss_cold in the run of 2026-12-26 in *Layout* of the design page). The run with only the pair extracted was dropped from ``make test``.

Cases of the review of the layout plan
--------------------------------------

The fourth review read the plan's layout section, the paragraphs on the pnp array and the klayout.db writer, the amplifier's design page and the drawn cells' sizes, and the extracted bias mirror of a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 17
     - The ``op``, ``startup`` and ``bias`` benches take Iref from the devices whose gate and drain are exactly ``xdut.pb``. In an RC-extracted netlist no terminal sits on the net itself but on its pieces (``pb__...``), and a source may stand where the drain was, so the benches stop on the extracted amplifier. Cutting the suffix alone finds two of the four reference fingers and reads half of Iref without an error.
     - high
     - A device is diode-connected on a net when its gate and its drain or its source are pieces of the net and its other terminal is not, and Iref sums ``|id|`` over all of them. The dummy and idle rules match pieces the same way.
     - Built: the rule is in ``inclay/checks/operating_point.py`` and the bench runner. ``tests/test_operating_point.py`` extracts the bias mirror with ``signoff extract`` and finds all four reference fingers, two of them with their source on ``ref``, and the same Iref as the schematic (187.0 nA in both), a netlist with no diode on the net fails, and the dummy and idle counts hold on the extracted pair. ``tests/test_bench_runner.py`` runs a transient that must save both diode units through ``iref_save``, which a quoted string of two names did not. The ``op``, ``startup`` and ``bias`` benches find all four reference fingers on the extracted block at every corner in ``signoff run signoff/ota.toml``, and ``startup_removed`` is caught there, not crashed.
   * - 18
     - The layout versions of the specification's faults can crash or be caught for the wrong reason. A quarter of Cc as one 18 x 18 unit is refused by the MiM array, which needs at least two units, and signoff counts a crashed build as no catch. A fault that fails a spec row runs that row alone, so a patched copy whose route misses a strap of the shortened pair would be caught by the open drain, not by the noise it was meant to raise.
     - medium
     - The quarter of Cc is four 9 x 9 um units. The block script takes every route end from the placed cells' pin boxes and stops the build when one misses, and a test runs LVS alone on each patched copy and requires it to pass.
     - Built: ``miller_quarter`` cuts each of Cc's four units to 9 x 9 um, ``startup_removed`` takes M24 out of the start-up cell's layout and netlist together, and ``pair_length_cut`` redraws the pair cell, each in the one source that the layout and the schematic share. The block takes every route end from the placed cells' pin boxes and stops with the net's name when one misses (``tests/test_ota_block.py``). ``tests/test_fault_layouts.py`` builds a patched copy for each of the three and requires ``signoff run signoff/ota.toml --only lvs`` to pass. The faults check of ``signoff run signoff/ota.toml`` catches all four on the extracted block, ``miller_open`` by LVS.
   * - 19
     - The strip does not fit as planned. The load mirror's full-size end dummies make it fit the 34 um strip only as one row turned by 90 degrees, the drawn cells alone stack to about 660 um against a budget of 250 um, and ``out`` running beside ``inn`` along the pair couples about 14 fF against a budget of 5 fF.
     - medium
     - The plan now states a strip about 0.8 mm tall, the load mirror as one turned row, Cc as a column of four units, ``v1`` and ``d1`` of equal length along the pair, and a vss track between ``out`` and ``inn``.
     - Built: every cell is at most 32.87 um wide, the load mirror is one column of four rows (24.30 x 86.83 um) and Cc a column of four units (23.27 x 80.55 um), and the block is 34.00 x 965.09 um with the cascodes of the settling fix and R1's 1 um nd section (769.85 um before the cascodes), which the ``width`` row reads (34 um, met). ``d1`` and ``v1`` leave the pair at equal length side by side, and a vss track runs between ``tail`` and ``out``. ``make plan`` lists the routes' share of the extracted capacitance: 34.5 fF on ``v1`` and 31.2 fF on ``d1`` against 100 fF, 2.9 fF on ``nc`` against 50 fF, and none from ``out`` or ``nc`` to ``inn`` (``doc/ota_parasitics.rst``, with ``tests/test_parasitics.py``).
   * - 20
     - The pnp bench measures the model more than the array. At 1 uA a branch the card's reverse Early voltage, recombination current, emission coefficient and knee current give +1.1 to +1.3 %, and the 2 % row holds only between about 50 nA and 8 uA a branch. Only the device count (1:7 and 1:9 read -6.4 and +5.7 %, which LVS catches) or about 1 kOhm of emitter wiring moves it, and the single device in a corner reads the same.
     - medium
     - The bench runs at the bandgap's branch current and prints the schematic figure beside the extracted one, and the geometry check proves that the group's centroid lies on the single device.
     - Built: the ``pnp`` bench at every corner in ``signoff run signoff/primitives.toml`` at 0.33 uA a branch, 1.23 to 1.42 % extracted against 1.22 to 1.41 % on the schematic (run of 2026-12-25, SIGNOFF PASS), with its terms and its current window in ``doc/bandgap_pnp_error.txt`` from ``make pnp-error``. ``tests/test_pnp_array.py`` moves the group of eight by one 5 nm step in each direction and the single device by one step, and each copy fails the centroid check.
   * - 21
     - The klayout.db writer's comparison can pass without comparing anything. A polygon XOR never sees a text, so a writer that drops every label passes it, the DRC deck and the ring check. A layer list taken from one file never compares a layer that only the other holds, the ring cells hold no wiring, and a cell that only the second writer could draw could not be signed off, since signoff reads layouts with Magic.
     - low
     - Texts compare on their own by string, layer and position on the 5 nm grid. Both files must hold the same layer set with shapes on every compared layer. A wired and labelled test cell joins the two rings, and a cell from the second writer is still signed off through the Magic flow.
     - Built: ``tests/test_gds_compare.py`` fails the comparison on a shape moved by one step, a label dropped, renamed or moved, a layer that only one file holds and an empty, unreadable or missing file; ``tests/test_klayout_writer.py`` compares ``ring_ptap``, ``ring_nwell`` and ``rings_wired`` from both writers. ``signoff run signoff/writer.toml --only drc,lvs,pex`` in ``make test`` reads the klayout writer's cells with Magic, where DRC and extraction pass and LVS is refused for cells without devices (a ``tool:`` row of ``signoff/pending``).
   * - 22
     - Every primitive's extracted netlist in the loop at once, with the routing still ideal, reads 588 kHz at ss_cold and 68.1 degrees at ff_hot_low, so the block's routes have about 88 kHz and 13 degrees left, and the extracted amplifier simulates about 40 times slower than the schematic (36 s for one ``loop`` run at tt, 111 s for the ``startup`` transient).
     - medium
     - The configuration runs ngspice with KLU, the block's routes stay inside the parasitic budget, CI time is stated per stage, and the run with only the pair extracted is dropped once the whole layout is signed.
     - Built: ``signoff/ota.toml`` sets KLU for every run, and the ``noise``, ``startup`` and ``slew`` benches switch to SPARSE before their analysis. The block's routes stay inside the parasitic budget and cost about 2 degrees and 32 kHz beyond the cells' own extraction (65.98 degrees, 620.5 kHz). The run with only the pair extracted was dropped. ``signoff run signoff/ota.toml`` took 30.7 minutes on eight cores on 2026-12-26, and the design page gives each bench's cost.

Findings of the review of the bench cost, the bandgap and the settling
----------------------------------------------------------------------

Finding 23 was found when the drawn block was first extracted, findings 24 to 28 by the review of the bandgap's part of the plan, and finding 29 in the review of the amplifier's first layout, each by simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 23
     - The whole block's extraction costs far more simulation than finding 22 predicted: 44,285 resistors, 42,541 of them on ``vss`` and ``vdd``, with values from 0.02 ohm to 1e15 ohm. As configured, ``op`` takes 56 s, ``loop`` 4.5 min, ``startup`` 8.4 min and ``slew`` 18 min at tt, about 700 core-minutes for the whole run. Under KLU every transient's step collapses and ``.noise`` does not run.
     - high
     - KLU for operating points and AC sweeps, SPARSE for ``.noise``, the DC sweep and every transient, a step ceiling that resolves each transient's fastest edge and a record no longer than its figure needs. No corner, case, sample or row is dropped.
     - Built: the benches as the design page's *Bench cost on the extracted block* gives them, each compared once at tt with its previous setting on the extracted block. KLU also fails at some corners where SPARSE converges, so the runner runs a failed KLU case again with SPARSE (6 of the run's KLU cases on 2026-12-26, all in ``cmrr``, ``tests/test_bench_runner.py``). The whole ``signoff run signoff/ota.toml`` took 182 core-minutes and 31.6 minutes on eight cores. With the cascodes the same run needed about 470 core-minutes and 70 minutes. Since commit 09155ee the rings' and tap strips' contacts stand at most 2 um apart and the block extracts to 15,774 resistors instead of 55,634: the rows took 80 processor-minutes and the whole run 17.2 minutes on eight cores shared with three other jobs (the ring run of the design page's *Layout*).
   * - 24
     - The bandgap's sign-off cannot fit its CI budget with DC sweeps: on the extracted amplifier a temperature sweep of 26 points takes 13.6 min and a supply sweep of 19 points 13.8 min with SPARSE.
     - high
     - ``line`` from two operating points and ``tempco`` from six, each under KLU with a nodeset.
     - Built: ``signoff/bandgap.toml`` runs ``line`` as two operating points and ``tempco`` as six, each under KLU with a nodeset, through the bandgap's runner (``inclay/bandgap_bench.py``). On the schematic the whole ``signoff run signoff/bandgap.toml -v -j 2`` took 7.5 minutes on two processes (about 14 processor-minutes) on 2026-12-26, and the bandgap's design page gives each bench's time. Its cost on the extracted block waits for the block (issue 21).
   * - 25
     - A nodeset holds only at a DC sweep's first point, and the resistor model's voltage coefficient lets Newton land on false roots (vref at -1504 V at one point of a supply sweep, or vref at 8 uV with the amplifier's R1 node at 148 V).
     - high
     - No DC sweep in the bandgap's benches. Each point is an operating point with a nodeset and ``reltol=1e-5``, and the runner fails a run in which any main node lies outside the rails.
     - Built: no bench of ``signoff/bandgap.toml`` sweeps. The runner solves every operating point under KLU from a nodeset on the bandgap's and the amplifier's main nodes, first at the default tolerance and then at ``reltol=1e-5`` from the first run's state, and fails a point where any main node of either run lies more than 50 mV outside the rails. ``tests/test_bandgap_bench.py`` runs it on stand-ins with vref at 2.5 V, with only ``na`` at -0.2 V and with only the amplifier's ``nr`` at 148 V, and each fails naming that node. The check caught a real false root while the runner was built: from the fixed nodeset at ``reltol=1e-5`` KLU's gmin stepping reached vref = 2.99 V with ``na`` at -4545 V at ff_cold, which is why each point now runs twice (see *Benches* of the bandgap's design page).
   * - 26
     - The card case cannot be applied to a temperature sweep: scaled once at the corner's temperature, ``tempco`` reads 58.8 ppm/C at ss_cold where the true figure is 12.0.
     - medium
     - In the card case each temperature point's resistor bodies are scaled at that point's own temperature.
     - Built: the runner scales the resistor bodies of the card case at each point's own temperature. ``tests/test_bandgap_crosscheck.py`` holds ``tc_ppm`` at ss_cold and ss_hot within 1 ppm/C in both R1 cases (39.968 and 13.939 ppm/C at both), and the bench at tt to separate decks at -40 and 85 C, each scaled at its own temperature (28.77 against 28.78 ppm/C as simulated, 20.36 against 20.36 with the card's coefficient). The sign-off run reads 13.9 ppm/C at ss_cold with the card's coefficient, against 58.8 with a factor fixed at the corner's temperature on the survey's design.
   * - 27
     - The 2 % output row over mismatch fails by design: 30 samples on the survey's schematic give a vref sigma of 23.4 and 23.7 mV, with 8 to 10 samples outside 24 mV.
     - medium
     - The design page budgets every contributor and sizes the dominant ones, and ``output_spread`` stays listed as missed until it holds.
     - Built: the row ``output_spread`` of ``signoff/bandgap.toml`` runs the ``vref`` bench over 30 fixed-seed samples at tt on the schematic. In the run of 2026-12-26 it misses, with a sigma of 25.3 mV, 11 samples outside and the worst at 1.1432 V (sample 8), and ``signoff/pending`` lists it with that figure. Every sample stays inside the binding 10 % window. The design page's *Mismatch* section budgets the contributors (``python3 -m study.bandgap mismatch``, 2026-12-26): the resistors 19.2 mV, most of it the R2 taps, the mirror 10.6 mV, the amplifier 9.3 mV (its 0.363 mV offset times a gain of 25.7 to vref) and the pnps 1.0 mV. The best sizing attempt within the signed cells' kind (R2 of 2 x 2 units, taps at 30 units, mirror units of 2/20) reached 16.9 mV with 4 samples outside, so the row stays missed; the amplifier's share alone uses the window's whole budget while the taps' gain stands.
   * - 28
     - A one-row resistor array cannot centre R1 (5 units) or R3 (55 units), because an odd number of half-integer positions never sums to zero.
     - low
     - Every dimension of the array has an odd number of positions, a dummy filling the spare one.
     - Built: ``bandgap_resistors`` in 11 rows of 21 positions, each resistor declared to the geometry check, which finds every centroid on the centre; the planted fault ``resistor_unit_swapped`` (one unit swapped between R1 and R3) fails it.
   * - 29
     - The amplifier settles with a slow tail that no row sees: after a 10 mV step the error at 5 us is 4.8e-4 on the schematic and 9.1e-4 on the extracted block, and it vanishes with ``pb`` held, so the output disturbs the bias line.
     - high
     - A ``settling`` bench and the project's row ``err_5us`` at most 1e-4 at every corner, and a design that removes the coupling or decouples ``pb``.
     - Not yet built: the ``settling`` bench. The extracted block's ``slew`` bench shows a second coupling at the hot corners, from ``out`` into ``g9`` (see *Layout* of the design page).
   * - 30
     - Supply current 6.04 uA at ss, 1.98 V, 85 C, low passives, unsigned crossing: R1's 0.42 um nd strip tracks the process.
     - medium
     - Sign that crossing; widen the strip.
     - Built: corner ``ss_1v98_85_low``; R1b 1 um wide; 5.50 uA.
   * - 31
     - The CACE datasheet described the block before the cascodes: its supply current read 18 % low.
     - low
     - Write it again from the current block.
     - Built: the batch path of ``make datasheet`` on the final spec run.
