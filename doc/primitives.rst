Primitives
==========

A primitive is a Python function of its parameters that returns a cell: its name, the Magic Tcl that draws it, its SPICE netlist, its pins on metal and its bounding box. Magic's sky130 device generators draw every transistor, capacitor and bipolar device, and the library paints the wiring, vias, taps and labels around them. ``make`` runs the Tcl in Magic and writes the cell's ``.mag`` files, its GDS, the netlist that LVS compares against, and a declaration of its guard rings and matched pairs for the geometry check.

Each transistor line of a cell's netlist carries the drain and source area and perimeter of a single-finger device (0.29 um of diffusion on each side), so a schematic that uses the cell simulates with junctions like the layout's. LVS compares only W and L.

Parameters that the kit cannot draw are refused with a ``ValueError`` that names the parameter and the limit, before any Tcl is written.

Common-centroid pair
--------------------

``common_centroid_pair(name, w, l, rows, units)`` draws two pfet_01v8 halves, A and B, of ``w``/``l`` each. The halves are split into equal single-finger units laid out in ``rows`` rows of ``units`` units, with a dummy unit at each row end. Each row repeats ABBA, and every other row starts with B, so A and B have the same gate-area centroid in both axes and share every track position.

Every unit has its gate contact on top. The gate stubs run up on met1 to two met2 gate tracks above the row, and the drain and source stubs run down to two met2 drain tracks and a met2 source track below it. All gate stubs reach the farther gate track and all drain stubs the farther drain track, and the track order alternates from row to row, so A and B see the same metal. Five met3 straps, placed between units and mirrored about the centre, join the rows and carry the pins to the top edge. The dummies have gate, drain and source on ``tail``.

The array sits in its own n-well inside an n-well tap ring tied to ``tail`` by every row's source track, and the n-well is enclosed by a p-tap ring on ``vss``.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``ga``, ``gb``
     - met3
     - gates of A and B
   * - ``da``, ``db``
     - met3
     - drains of A and B
   * - ``tail``
     - met3
     - common source, n-well and its ring
   * - ``vss``
     - met1
     - p-tap ring (substrate)

.. list-table:: Parameter limits
   :header-rows: 1

   * - Parameter
     - Limit
   * - ``l``
     - at least 0.15 um (poly.1a), a multiple of 0.01 um
   * - ``w``
     - per unit, ``w / (rows * units / 2)``, from 0.42 um (difftap.2) to 100 um (the widest model bin), a multiple of 0.01 um
   * - ``units``
     - a multiple of 4, at least 4
   * - ``rows``
     - even, at least 2
   * - ``kit``
     - ``sky130A``

The signed-off instance is ``ota_input_pair``, the CTIA amplifier's M1 and M2 at the first cut of 500/1 per side, drawn as 4 rows of 8 units of 31.25/1 with 8 dummies. It measures 23.54 x 145.25 um with both rings and their implant, which fits the amplifier's 34 um strip. A second instance, ``ota_input_pair_short``, draws the same W/L at the least channel length (75/0.15 per side, 6 rows of 4 units of 6.25/0.15) and passes DRC, LVS and extraction in the same run (971.7 um2, 236.2 fF of wiring), so the generator is held at both ends of its length range. It is the size that the amplifier's shortened-pair fault (``tests/faults/pair_length_cut.patch``) draws.

.. list-table:: ota_input_pair on its extracted netlist, from ``signoff run signoff/primitives.toml`` on 2026-12-25 (verdict SIGNOFF OPEN, with the layout committed beside this page)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - offset sigma, 30 mismatch samples at tt (``pair_offset``)
     - 0.369 mV
     - 0.5 mV
   * - drain-current imbalance, worst of eight corners (``pair_balance``)
     - 1.4e-7 % (ff_cold)
     - 0.5 %
   * - area
     - 3419.2 um2
     -
   * - wiring capacitance
     - 774.4 fF
     -

The pair bench (``benches/pair.sch``) biases the tail with 1 uA, holds both drains at 0.5 V and the gates at a common mode of 0.3 V. A servo source drives V(ga) - V(gb) until the drain currents are equal, and ``vos_mv`` is that difference, positive when ga must sit above gb. ``imbalance_pct`` is the drain-current difference over the mean at equal gate voltages.

Ratioed mirror
--------------

``ratioed_mirror(name, device, w, l, nf, reference, outputs, rows)`` draws a current mirror of equal units of ``device`` (``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``, one flavour per mirror). Each unit is one generator device of ``w``/``l`` in ``nf`` fingers. ``reference`` is the number of reference units and ``outputs`` a list of (port, units), so the mirror's ratios are unit counts. Every gate is on ``ref``, which is also the reference's drain (the diode), and each output has its own drain port.

The units stand in a grid of ``rows`` rows, with a one-finger dummy at each row end. A small search picks the narrowest grid of at most 16 columns in which every group's positions sum to zero about the grid centre in both axes, so that every output's gate-area centroid is the reference's. The reference takes the positions nearest the centre (the centre itself when its count is odd). The even part of every group is placed as pairs mirrored through the centre, handed out nearest first to the output that lacks the largest share. An odd output takes a free centre, or else three positions whose offsets sum to zero. The mirrored three go to a second odd output or become dummies, and so do the spare positions. A request that has no such pattern is refused.

With ``nf`` greater than 1 the sources are the outer strips and every other strip between them, so a unit has a source at both ends. The gate contacts of a unit are joined by a met1 bar on top. A gate stub runs from the bar up to the row's met2 gate track, and each drain and source strip runs down at its own width to its net's met2 track below the row. The reference units tie their drain strips to the gate bar, so the diode closes inside the unit and the reference drain needs no track of its own. The supply track is the lowest, so that no drain stub crosses it, and it runs out over the inner ring on both sides. One met3 strap per net (``ref`` in the middle, the outputs to either side, ``vdd`` last on a pfet mirror) joins the rows and carries the pin to the top edge. Each drain track only spans from its group's units in that row to its strap. The dummies have gate, drain and source on the supply.

A tap strip under every supply track, joined to the supply stubs' via pads, keeps every diffusion within 15 um of a tap (LU.2, LU.3) at any width. An nfet mirror sits in a p-tap ring on ``vss``. A pfet mirror sits in its own n-well inside an n-well tap ring tied to ``vdd`` by every row's supply track, and the n-well is enclosed by a p-tap ring on ``vss``.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``ref``
     - met3
     - every gate and the reference drains
   * - the reference's drain, where ``reference_drain`` names it
     - met3
     - the reference drains, and ``ref`` then carries the gates alone
   * - one for each output
     - met3
     - that output's drains
   * - ``vdd`` (pfet only)
     - met3
     - sources, n-well, the n-well ring and the n-tap strips
   * - ``vss``
     - met1
     - p-tap ring (substrate), and on an nfet mirror the sources and the p-tap strips

.. list-table:: Parameter limits
   :header-rows: 1

   * - Parameter
     - Limit
   * - ``device``
     - ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``
   * - ``l``
     - at least 0.15 um (poly.1a), at least 0.26 um when ``nf`` is above 1 (below it the generator alternates the gate contacts between top and bottom), a multiple of 0.01 um
   * - ``w``
     - per finger, ``w / nf``, from 0.42 um (difftap.2) to 100 um (the widest model bin), a multiple of 0.01 um
   * - ``nf``
     - 1 or even
   * - ``reference``
     - at least 1 unit
   * - ``outputs``
     - at least one, each of at least 1 unit, named in lower case other than ``ref``, ``vss`` and ``vdd``, and few enough that the met3 straps at a 1 um pitch fit the array's width
   * - ``rows``
     - from 1 to 16 and no more than the units, with a pattern of at most 16 columns (an odd reference needs odd rows)
   * - ``reference_drain``
     - a lower-case name other than ``vss``, ``vdd``, ``reference_net``, the outputs and their sources
   * - ``order``
     - ``rows`` rows of equal length, at most 16 positions each, holding exactly the units of every group, with every output's centroid on the reference's
   * - ``kit``
     - ``sky130A``

The optional ``reference_net`` names the net of the gates and the reference drains (``ref`` by default), ``output_source`` puts every output's sources on a port of their own instead of the supply (one net for all, or a dict from output to net, where an output may keep the supply), ``reference_source`` puts the reference's sources on a port of their own, and ``dummy_length`` draws the one-finger end dummies at another length than ``l``. ``reference_drain`` gives the reference units a drain port of their own, so that no unit is a diode and ``reference_net`` is a plain gate pin. The reference's drains then take a track and a met3 strap like an output's. ``order`` replaces the searched pattern by rows of drain names, bottom row first, with ``None`` for a spare position, and a row whose counts or centroids are wrong is refused.

Four instances are signed off at the sizes of the amplifier, every one within the 34 um strip:

* ``ota_load_mirror`` is M3 (the diode on ``d1``) and M4 (``v1``), 37/16 each, drawn as 2 reference and 2 output units of 18.5/16 in one column of 4 rows, ``out``, ``ref``, ``ref``, ``out`` from the bottom, so the centroids coincide along the column. Each unit has an 18.5/2 dummy on each side, because full 18.5/16 end dummies would make the cell 52 um wide. All four units see the same dummies at the same spacing. It measures 24.30 x 86.83 um, against 69.19 x 44.23 um as the earlier 2 x 2 grid. Its ports are ``ref``, ``out`` and ``vss``. The fold cancels a gradient along the column only.
* ``ota_bias_mirror`` is every 200/1 pfet of the amplifier: M44 (the diode on ``pb``), M5 (``tail``, on the amplifier's ``tailc``), M7 (``out``, on ``outc``), M33 (``n1``) and M12 (``g9``). Each 200/1 device is 2 units of 100/1 in 2 fingers of 50 um, so the groups have 2, 16, 18, 2 and 2 units, all even. The 40 units fill 5 rows of 8, and every row end has a one-finger dummy, 10 dummies in all (12, 18, 2 and 2 outputs in 36 units and 14 dummies before the settling fix of the amplifier's page). It measures 32.87 x 276.65 um with both rings. Its ports are ``ref``, ``tail``, ``out``, ``n1``, ``g9``, ``vdd`` and ``vss``.
* ``ota_beta_core`` is the nfet pair of the beta multiplier (``inclay/primitives/beta_core.py``): M11, one 20/2 unit, the diode on ``n1`` with its source on ``vss``, at the centre of one row between two pairs of M22 units (20/2, drains on ``pb``, sources on ``nr``) and one pair of M47 units (20/2, drains on ``pc``, sources on ``vss``, the cascodes' bias current), with a full-size dummy at each end, in the order b c b 1 b c b. It measures 27.64 x 25.63 um (21.86 x 25.03 before M47). Its ports are ``n1``, ``pb``, ``pc``, ``nr`` and ``vss``. The K = 4 ratio sets the reference's accuracy, so the mirror bench holds it to the ``mirror_ratio`` row.

* ``ota_cascode`` is the cascode row of the amplifier's tail (16 units) and second stage (18 units) with their bias diode M46 (4 units on ``pc``, its sources on ``pr``), all 50/0.5 in 2 fingers. Each output has its own source net (``tailc``, ``outc``), so it is the mirror form with ``output_source`` as a dict and ``reference_source``. The 38 units take 4 rows of 10 with 2 spare positions, 12 dummy fingers with the row ends. It measures 28.23 x 124.45 um with both rings. Its ports are ``pc``, ``tail``, ``out``, ``pr``, ``tailc``, ``outc``, ``vdd`` and ``vss``. The mirror bench holds the tail and output cascodes against M46 with every source on vdd, where the row is a plain mirror. Its pattern, top row first, P the diode, T the tail, O the output::

   . T T T O T O O O O
   T T T T P P O O O O
   O O O O P P T T T T
   O O O O T O T T T .

With the cascodes, ``signoff run signoff/primitives.toml -v`` (2026-12-26) passed with ``mirror_ratio`` at 0.025 % at the worst of its 72 ratios, among them the cascodes against M46 and M47 against M11, and ``resistor_units`` at 0.083 % over Rc's and R1's units.

The bias mirror's pattern, top row first, with R the reference, T the tail, O the output, n ``n1``, g ``g9`` and a dot a dummy (each row also has a dummy at both ends):

.. code-block:: text

   O T O O T T O T
   O T O O T g O T
   O T n R R n T O
   T O g T O O T O
   T O T T O O T O

.. list-table:: Extracted capacitance of each net, summed over every capacitor that the net touches (``rc`` extraction, ``signoff run signoff/primitives.toml`` on 2026-12-25, before the settling fix added the cascode row and four tail units)
   :header-rows: 1

   * - Cell
     - Net
     - Total
     - Largest parts
   * - ``ota_load_mirror``
     - ``out`` (v1)
     - 26.2 fF
     - 16.3 fF to ``ref``, 9.9 fF to ``vss``
   * - ``ota_load_mirror``
     - ``ref`` (d1)
     - 52.2 fF
     - 35.9 fF to ``vss``
   * - ``ota_bias_mirror``
     - ``ref`` (pb)
     - 524.9 fF
     - 265.4 fF to ``vdd``, 126.2 fF to ``out``, 91.0 fF to ``tail``
   * - ``ota_bias_mirror``
     - ``out``
     - 288.5 fF
     - 135.9 fF to ``vdd``, 126.2 fF to ``ref``, 21.6 fF to ``g9``
   * - ``ota_bias_mirror``
     - ``tail``
     - 210.0 fF
     - 93.6 fF to ``vdd``, 91.0 fF to ``ref``, 21.7 fF to ``n1``
   * - ``ota_bias_mirror``
     - ``n1``
     - 78.4 fF
     - 37.0 fF to ``vdd``
   * - ``ota_bias_mirror``
     - ``g9``
     - 73.3 fF
     - 24.1 fF to ``ref``, 23.5 fF to ``vdd``, 21.6 fF to ``out``
   * - ``ota_beta_core``
     - ``n1``, ``pb``, ``nr``
     - 25.3, 25.8, 26.3 fF
     - about 10 fF between each two of them

Most of the coupling between an output and ``ref`` lies along the fingers, where each drain strip runs beside its gates. The bias mirror's met3 straps run in port order along its 277 um, which couples ``out`` to ``g9`` and ``tail`` to ``n1`` by about 22 fF each.

.. list-table:: Mirror ratios on the extracted netlists, from ``signoff run signoff/primitives.toml -v`` on 2026-12-25, in which DRC, LVS and PEX pass for every cell
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ratio error, worst of 6 outputs at 8 corners (``mirror_ratio``)
     - 0.0133 % (beta-multiplier core, ff_cold)
     - 1 %
   * - load mirror, tt
     - +0.0079 %
     -
   * - tail, output, n1 and g9 of the bias mirror, tt
     - +0.0084, +0.0060, +0.0010 and +0.0052 %
     -
   * - beta-multiplier core, tt
     - -0.0106 %
     -
   * - area and wiring capacitance, ``ota_load_mirror``
     - 2110.0 um2, 62.1 fF
     -
   * - area and wiring capacitance, ``ota_bias_mirror``
     - 9093.5 um2, 1740.8 fF
     -
   * - area and wiring capacitance, ``ota_beta_core``
     - 547.2 um2, 48.6 fF
     -

The outputs of the two pfet and nfet mirrors read a little high at every corner, and more at the cold corners. The reference current flows to the diode's drains through the gate track and the gate bar, so the output gates on the track sit above the reference's own gates by a few microvolts. The core's output reads low, because its reference is a single unit.

The mirror bench (``benches/mirror.sch``) feeds the load mirror's reference with 560 nA, the pair's current per side at tt, and the bias mirror's and the core's with 187 nA, Iref at tt. A VCVS holds each output drain at its reference's drain voltage, and zero-volt sources measure every current. The core's ``nr`` is held at ground, so its outputs see the reference's source voltage. For each output it prints ``ratio_err_pct``, the magnitude of 100 (Iout / (N Iin / Nref) - 1) where N and Nref are the output's and the reference's unit counts, and ``ratio_signed_pct_NAME`` with the sign, positive when the output carries more than its share. The bench measures matching at equal sources, not the effect of R1's drop across ``nr``.

Bandgap mirror row
~~~~~~~~~~~~~~~~~~

``bandgap_mirror`` holds MA, MB and MO, the three pfet_01v8 branches of the bandgap, 40/8 each. Every branch is four single-finger units of 10/8, and the twelve units stand in one row with a 10/8 dummy at each end, inside an n-well ring on ``vdd`` and a p-tap ring on ``vss``. All twelve gates are on ``g``, one met2 track along the row, and no unit is a diode, because the bandgap's amplifier drives the gate line. The three drains are outputs of equal ratio. The cell is the mirror primitive with ``reference_net="g"``, ``reference_drain="da"`` and the order below, so MA is the reference only in name.

.. list-table:: Order of the units along the row, left to right (d a dummy), with each position's offset from the row's centre in column pitches of 8.89 um
   :header-rows: 1

   * - Unit
     - d
     - A
     - B
     - O
     - O
     - B
     - A
     - A
     - B
     - O
     - O
     - B
     - A
     - d
   * - Offset
     - -6.5
     - -5.5
     - -4.5
     - -3.5
     - -2.5
     - -1.5
     - -0.5
     - 0.5
     - 1.5
     - 2.5
     - 3.5
     - 4.5
     - 5.5
     - 6.5

Each branch takes two pairs of positions mirrored through the centre, so every centroid lies exactly on the row's centre and a linear gradient along the row cancels in each branch. A quadratic gradient does not cancel, since the sums of the squared offsets differ (61 pitches squared for A, 45 for B and 37 for O). The pattern search would have put A's four units together in the middle. The given order spreads all three branches over the row.

.. list-table:: Pins, in port order
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``g``
     - met3
     - the twelve gates (the bandgap's gate line)
   * - ``da``, ``db``, ``do``
     - met3
     - the drains of MA, MB and MO
   * - ``vdd``
     - met3
     - sources, n-well, the n-well ring and the n-tap strip
   * - ``vss``
     - met1
     - p-tap ring (substrate)

The cell measures 128.11 x 17.65 um with both rings, so it takes a strip 17.65 um wide when it is turned by 90 degrees. The met3 pins are on the top edge, in the order ``db``, ``g``, ``da``, ``do``, ``vdd`` from the left, and ``vss`` is on the ring's top left corner.

The mirror bench holds the row at the bandgap's operating point. A kit pfet_01v8 diode of 40/8 in four fingers, fed with 0.33 uA, sets ``g``, and a 1.2 V source, the bandgap's output, holds all three drains through zero-volt sources that measure their currents. The bench prints ``ratio_err_pct`` for each of the three pairs (B against A, O against A and O against B, each of drawn ratio 1), the same figures with their sign as ``ratio_signed_pct_bandgap_ab``, ``_ao`` and ``_bo``, and the branch current and gate voltage as ``bandgap_branch_ua`` and ``bandgap_gate_v``. The bench's diode sits at a larger source-drain voltage than the row, so each branch carries a little less than 0.33 uA.

.. list-table:: bandgap_mirror on its extracted netlist, from ``signoff run signoff/primitives.toml -v`` on 2026-12-26 at 15:11 (SIGNOFF PASS)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ratio error, worst of 3 pairs at 8 corners (``mirror_ratio``)
     - 0.00064 % (O against A, ff_cold)
     - 1 %
   * - B against A, over the 8 corners
     - -0.00027 to -0.00039 %
     -
   * - O against A
     - -0.00044 to -0.00064 %
     -
   * - O against B
     - -0.00017 to -0.00025 %
     -
   * - branch current
     - 0.308 uA (ss_cold) to 0.328 uA (ff_hot)
     -
   * - gate line
     - 0.478 V (ss_cold) to 1.081 V (ff_hot)
     -
   * - area and wiring capacitance
     - 2261.1 um2, 379.2 fF in 1036 wiring resistors
     -
   * - extracted capacitance of ``g``, ``da``, ``db`` and ``do``
     - 67.8 fF (44.5 fF of it to ``vdd``), 28.7, 30.8 and 29.2 fF
     -

The row is drawn symmetric, so the figures are the wiring's alone, a few parts per million. The gate line of the same run lies within the survey's 0.47 to 1.09 V. The bench has no mismatch, and the row's share of the bandgap's output spread under mismatch belongs to the bandgap's own ``output_spread`` row.

The geometry check proves the row with MA's drain label ``da`` as its reference: the gates reached from ``db`` and from ``do`` each have their centroid less than one 5 nm step from those reached from ``da``. B against O then holds within two steps, and all three read (48.895, 0.000) um on the built cell. ``tests/test_ratioed_mirror.py`` moves one unit of B in x, one of O in y and one of A in x by 20 nm (a quarter of that at the centroid), and each copy fails. It also runs the mirror bench on the cell's schematic netlist with one branch's four units 2 % wider, which reads about 1.8 % on the two pairs that hold that branch and zero on the third, because the model's current follows about 0.9 of a change in width here. A change of 1.25 % in width (A wider and narrower, B wider, O narrower) reads 1.12 to 1.13 %, past the row, and the same cases at 0.95 % read 0.85 to 0.86 %, under it.

Second stage
------------

``second_stage(name, finger, fingers, l, w10, l10, w9, l9)`` (``inclay/primitives/second_stage.py``) draws M6, the second-stage driver, as ``fingers`` single-finger nfet units of ``finger``/``l``, with its replica M6R as one more unit of the same width and orientation in the same row, so that M6R tracks M6 in threshold, length and stress. The row is searched for the shortest pattern in which M6R lies on the centroid of M6's fingers. For nine fingers it takes 12 positions with two inner dummies, ``d D D D D D R D d D d D D d``, and M6 averages exactly onto M6R's position. A second row holds M10 (the diode on ``g9``, source on ``s10``) and M9 (the zero-nulling device from ``nc`` to ``v1``, gate ``g9``), each with a dummy of its own size. Everything is in a p-tap ring on ``vss``, and a tap strip runs under each ``vss`` track.

The geometry check proves that M6R's gate centroid is M6's, as a pair with ``v1`` (M6's gates) and ``s10`` (M6R's gate, a label that is not a port).

.. list-table:: Pins of ``ota_second_stage``
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``v1``
     - met3, top edge
     - M6's gates and M9's source
   * - ``out``, ``nc``, ``g9``
     - met3, bottom edge
     - M6's drains, M9's drain, the gates of M9 and M10
   * - ``vss``
     - met1, top left corner of the ring
     - sources, ring and tap strips

The signed-off ``ota_second_stage`` has nine fingers of 3.8/1, M10 9/1 and M9 10/1, and measures 28.09 x 22.84 um. Its extracted wiring is 38.4 fF: 15.5 fF on ``v1`` (10.4 fF to ``vss``), 14.9 fF on ``out``, 7.4 fF on ``g9`` and 3.8 fF on ``nc``.

The single fingers move the amplifier's figures at the process corners. On the flat schematic M6 was one device of nine fingers beside a one-finger M6R. Putting that single nf = 9 line back into the cell netlist restores the earlier 673.6 kHz at ss_cold (as simulated), against 717.7 kHz with single fingers, so the change comes from M6 alone. The kit's model gives a nine-finger device a threshold below that of nine single fingers of the same width (5.5 mV at tt, 6.9 mV at ss and 4.2 mV at ff, at -40 C and VGS = 0.35 V, from an ngspice operating point of each), so the flat M6 did not sit at its replica's current density. With M6 drawn as single fingers the replica matches it, and the least unity-gain frequency rises from 633 to 676 kHz at ss_cold (see the amplifier's design page).

Start-up
--------

``startup(name, w21, l21, w23, l23, w24, l24, cap_w, cap_l)`` (``inclay/primitives/startup.py``) draws the reference's start-up: M23 and M24 (nfets) and M21 (a pfet in its own n-well ring on ``vdd``) in one row, and C21, a MiM capacitor, below it, with its top plate on the internal net ``su``. Everything is in a p-tap ring on ``vss``. The signed-off ``ota_startup`` has M21 1/0.5, M23 0.42/8, M24 1/1 and C21 10 x 10 um, and measures 15.99 x 19.49 um. Its ports are ``n1``, ``pb`` and ``vdd`` on met3 at the top edge and ``vss`` on the ring's corner. Its extracted wiring is 28.7 fF, 10.3 fF of it from ``su`` to ``vdd`` beside C21. The bandgap's start-up is another circuit, drawn by the inverter start-up below.

Inverter start-up
-----------------

``inverter_startup(name, wp, lp, wn, ln, wd, ld)`` (``inclay/primitives/inverter_startup.py``) draws the start-up of a reference with a pfet mirror, such as the bandgap. MSU (pfet ``wp``/``lp``) and MSD (nfet ``wn``/``ln``) form an inverter on ``vref`` whose output is ``pull``, and MSP (nfet ``wd``/``ld``, gate on ``pull``) pulls the mirror's gate line ``gate`` to vss while ``vref`` is low. Once the reference runs, ``vref`` holds ``pull`` at vss and MSP is off.

MSD and MSP stand in one row, each a single finger with its gate contact on top, their gates on two met2 tracks above the row and their drains and sources on three met2 tracks below it. MSU lies above them in its own n-well ring on ``vdd``, with its source run down to the ring on met1 and its gate and drain on met2 tracks inside the ring. Three met3 straps left of the nfets (``vref``, ``pull``, ``gate``) join the tracks of each net and carry the pins to the top edge, and a fourth drops ``vdd`` onto the right side of the n-well ring. The whole cell is in a p-tap ring on ``vss``, which the sources' track reaches on its left side. The ring is at least as wide as the straps, so a short MSU still takes ``vdd`` right of them.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``vref``
     - met3, top edge
     - gates of MSU and MSD
   * - ``gate``
     - met3, top edge
     - drain of MSP, the mirror's gate line
   * - ``pull``
     - met3, top edge
     - the inverter's output and MSP's gate, for testbenches
   * - ``vdd``
     - met3, top edge
     - source of MSU and the n-well ring
   * - ``vss``
     - met1, top left corner of the ring
     - sources of MSD and MSP and the p-tap ring

Each width must be from 0.42 to 100 um and each length at least 0.15 um, both multiples of 0.01 um. Besides the signed instance, five other sets of sizes were drawn on 2026-12-26 and passed DRC (the KLayout deck and Magic), LVS and extraction under ``signoff run --only drc,lvs,pex`` in a configuration of their own, which is not committed: all devices at 0.42/0.15, wide (5/1, 5/0.5 and 10/0.5), long (1/40, 2/2 and 1/8), a wide MSD (20/1) and a short MSU (2/0.5).

The signed-off instance is ``bandgap_startup``, the survey's start-up: MSU 0.42/20, MSD 1/1 and MSP 0.42/4, in the survey's netlist ``XMSU``, ``XMSD`` and ``XMSP`` with ``st`` named ``pull`` and ``pg`` named ``gate``. It measures 24.54 x 11.49 um (281.96 um2), with MSU's 20 um gate setting the width. Its extracted wiring is 32.1 fF, of which 16.3 fF is between ``vdd`` and ``vss`` and 7.3 fF between ``vdd`` and ``vref``, MSU's gate track over its n-well. Its symbol is ``xschem/bandgap_startup.sym``. The cell's sizes may change with the bandgap's schematic, and ``bandgap_startup`` in ``inclay/library.py`` is where they are set.

The pulldown bench (``benches/pulldown.sch``) holds ``gate`` at vdd, where the mirror's gates sit before the reference runs. A DC sweep of ``vref`` from 0 to 1.62 V gives ``trip_v``, the ``vref`` at which ``pull`` falls through vdd / 2. With ``vref`` at 0 it prints ``ikick_ua``, the current that MSP draws from the gate line, and with ``vref`` at 1.2 V, the running reference, ``ileak_pa`` (what MSP still draws), ``pull_mv`` and ``idd_na``, the inverter's supply current. No row of the specification reads these figures, so ``signoff run`` does not run the bench. Run it with ``signoff sim signoff/primitives.toml pulldown``. A sweep without a falling crossing makes ngspice report a failed measure, which fails the run.

.. list-table:: bandgap_startup on its extracted netlist, from ``signoff sim signoff/primitives.toml pulldown -j 2`` on 2026-12-26 at 15:03, with ``gate`` at vdd
   :header-rows: 1

   * - Corner
     - trip point
     - pull-down, vref at 0
     - pull-down, vref at 1.2 V
     - inverter supply, vref at 1.2 V
   * - tt
     - 0.537 V
     - 13.84 uA
     - 1.84 pA
     - 14.7 pA
   * - ss_cold, ss_cold_lowrc
     - 0.550 V
     - 11.25 uA
     - 1.62 pA
     - 1.6 pA
   * - ss_hot
     - 0.481 V
     - 7.67 uA
     - 2.42 pA
     - 2.7 pA
   * - ff_cold
     - 0.596 V
     - 26.41 uA
     - 1.98 pA
     - 29.8 pA
   * - ff_hot, ff_hot_highrc
     - 0.522 V
     - 16.59 uA
     - 3.73 pA
     - 2.05 nA
   * - ff_hot_low
     - 0.461 V
     - 10.29 uA
     - 3.29 pA
     - 5.9 pA

The trip point lies 0.60 V or more below the running ``vref`` at every corner, and ``pull`` stays within 17 uV of vss once the reference runs. The inverter's supply current reaches 2.05 nA only at 1.98 V and 85 C, where MSU's gate sits 0.78 V below its source. The leakage is read with the gate line at vdd, so it bounds what MSP draws from the running gate line (0.47 to 1.09 V in the survey). The same bench on the cell's schematic (``--schematic``, the same time) reads the same trip points within 0.03 mV and the same leakage and supply current, and a pull-down current 0.4 to 1.1 % higher, since only the extracted netlist has wiring resistance in series with MSP.

``tests/test_inverter_startup.py`` holds the bench to a stand-in cell whose output falls through vdd / 2 at a known ``vref`` and whose gate line draws a known current: it reads the trip point within 0.2 mV, also at 0.05 and 1.57 V, the two currents by hand and the supply current. A stand-in whose trip lies past the sweep (1.75 V) or whose output rises, a deck without its print of ``ileak_pa``, a deck whose sweep is garbled and a run without the cell each fail. On the schematic at tt the bench's trip point and pull-down current agree with the inverter alone and MSP alone in plain decks. The tests also hold the netlist, the size and pins, the parameter limits, and the geometry check on the built cell, which fails without either ring, with MSU moved out of its ring, or with the via2 of the ``vdd`` drop cut.

Resistor array
--------------

``resistor_array(name, device, l, units, w=None, connection="series")`` draws ``units`` equal strips of one kit resistor, each ``w`` by ``l``, side by side with a dummy strip at each side. Magic's sky130 generator draws every strip, for ``sky130_fd_pr__res_xhigh_po_0p69`` (whose width of 0.69 um is fixed by its name) or ``sky130_fd_pr__res_generic_nd``. The strips keep the spacing of the generator's own arrays (0.48 um for xhigh_po, 0.30 um for nd), so every unit sees the same neighbours.

In series, neighbouring strips are joined on met1 at alternate ends, bottom then top, so the string folds back and forth and every junction is a bridge of the same shape. Each junction runs out on met2 to the top or bottom edge of the cell as a tap pin, which lets a testbench read every unit between its own taps. In parallel, one met1 bar joins all top ends and another all bottom ends, and ``a`` and ``b`` leave from the middle of the bars. Both ends of each dummy are tied to the ring on met1, so the dummies carry no current.

The array sits in a p-tap ring on ``vss``, which is also the body terminal of every strip. The ring keeps the generator's guard-ring clearance from the strips (0.6 um for xhigh_po, 0.5 um for nd). The geometry check finds the ring closed around the resistor bodies (the poly and diffusion resistor markers, GDS 66/13 and 65/13).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``a``
     - met2, top edge
     - top end of the first strip (in parallel, the top bar)
   * - ``t1`` ... ``t(units - 1)``
     - met2, bottom edge for odd taps, top edge for even taps
     - junction of strip k and strip k + 1 (series only)
   * - ``b``
     - met2, bottom edge for an odd number of units, top edge for an even one
     - free end of the last strip (in parallel, the bottom bar)
   * - ``vss``
     - met1
     - p-tap ring (substrate), dummies and resistor bodies

.. list-table:: Parameter limits
   :header-rows: 1

   * - Parameter
     - Limit
   * - ``device``
     - ``sky130_fd_pr__res_xhigh_po_0p69`` or ``sky130_fd_pr__res_generic_nd``
   * - ``w``
     - 0.69 um for xhigh_po (leave it out); at least 0.42 um for nd (difftap.2), a multiple of 0.01 um
   * - ``l``
     - at least 0.51 um for xhigh_po, at least 2.1 um for nd, a multiple of 0.01 um
   * - ``units``
     - a whole number, at least 2
   * - ``connection``
     - ``series`` or ``parallel``
   * - ``kit``
     - ``sky130A``

The generator accepts an xhigh_po strip of l = 0.5 um, but it draws the body 0.16 um shorter than ``l`` and Magic's rules need a drawn body of at least 0.35 um (P+ poly.1a), so the least length is 0.51 um. Below the generator's least nd length of 2.1 um, Magic would silently draw 2.1 um, which the netlist would not match.

The signed-off instances are the two sections of the CTIA amplifier's R1, split into the equal units of ``xschem/ota.sch``:

* ``ota_r1_po``, R1a, 3 units of res_xhigh_po_0p69 0.69 x 5.42 um in series. It measures 7.48 x 11.69 um with its ring.
* ``ota_r1_nd``, R1b, 20 units of res_generic_nd 1.0 x 87 um in series. It measures 31.09 x 89.94 um with its ring. The strip is 1 um wide and not the least 0.42 um because the kit widens a diffusion strip by the transistors' active-area bias, 45 nm in all at ss and -45 nm at ff: at 0.42 um the section read 9 % low at ss and 11 % high at ff, at 1 um 4 % low and 5 % high (see *Circuit* in the amplifier's page).
* ``ota_rc``, Rc of the amplifier's cascode bias, 6 units of res_xhigh_po 0.69 x 27.5 um in series, from vdd to M46's sources. It measures 10.99 x 33.77 um with its ring; the resistor bench reads its units with the two R1 strings.

.. list-table:: ota_r1_po and ota_r1_nd on their extracted netlists, from ``signoff run signoff/primitives.toml -v`` on 2026-12-27 from 05:26 (SIGNOFF PASS primitives), in which DRC, LVS and PEX pass for every cell
   :header-rows: 1

   * - Figure
     - ota_r1_po
     - ota_r1_nd
     - Limit
   * - largest unit deviation at tt (``resistor_units``)
     - 0.020 % (unit 2, low)
     - 0.041 % (unit 1, high)
     - 0.5 %
   * - largest unit deviation, worst of eight corners
     - 0.024 % (the four corners with low resistors)
     - 0.322 % (ff_hot_highrc)
     - 0.5 %
   * - area
     - 87.4 um2
     - 2796.2 um2
     -
   * - wiring capacitance
     - 4.27 fF
     - 12.93 fF
     -

.. list-table:: Extracted capacitance of each net of R1's cells, summed over every capacitor that the net touches, from the cells' extraction in ``make plan`` on 2026-12-27
   :header-rows: 1

   * - Cell
     - ``a``
     - each tap
     - ``b``
     - ``vss``
   * - ``ota_r1_po``
     - 1.11 fF
     - 1.41 fF
     - 1.11 fF
     - 3.49 fF
   * - ``ota_r1_nd``
     - 0.49 fF
     - 0.71 to 0.72 fF
     - 0.49 fF
     - 11.36 fF

The resistor testbench (``benches/resistor.sch``) drives 187 nA, the reference current at tt, from an ideal current source on ``vdd`` into ``a`` of each string, with ``b`` at ground. It reads each unit's voltage between its own taps and prints, for each string after a line ``array CELL``, ``unit_err_pct``, the largest |V - mean| / mean in %, ``unit_dev_pct``, the signed deviation of that unit, and ``worst_unit``, its place counted from ``a``. Note that the mean includes the unit itself, so a single unit that is 2 % longer reads 2 (N - 1) / (N + 0.02) %, which is 1.32 % in a string of three.

On the schematic netlists the units agree within 0.0003 % at tt. On the extracted netlists the first and last units carry the met2 stubs of ``a`` and ``b`` where the others carry half a bridge, which moves a unit by about 0.01 %.

Each end of an nd strip adds its contacts' resistance in the extracted netlist, which the res_generic_nd model has no end term for, so ``ota_r1_nd`` reads 2.2 % above its schematic (3.7 % when its ten strips were 0.42 um wide, with a single contact at each end), while ``ota_r1_po``, whose model holds its heads, reads 0.27 % above: an operating point at tt and 27 C of the extracted netlists that the sign-off run of 2026-12-27 wrote (``build/signoff/primitives/netlists``), at 187 nA, gives 51.42 and 209.82 kOhm against 51.28 and 205.31 kOhm on the schematic. With both sections extracted, the amplifier's Iref falls by about 1.8 %. At 85 C the nd string's junctions to the substrate, 1740 um2 of them, leak current along the string, so the first unit carries a little more current than the last and reads 0.29 to 0.32 % high. The schematic shows the same leakage (0.27 % at ss_hot, ``signoff sim signoff/primitives.toml resistor --corner ss_hot --schematic`` on 2026-12-27).

``tests/test_resistor_array.py`` holds the bench to its figures on the schematic netlists. A copy of a string with one unit 2 % longer reads that unit, with the right sign, within 0.03 points of 2 (N - 1) / (N + 0.02) %, also with a second unit 1 % shorter in either order. A unit 0.78 % longer in the string of three reads just over the 0.5 % limit and one 0.72 % longer just under it. The total resistance of each string at 27 C agrees within 0.2 % with the card's sheet resistance times L / W plus its heads by hand (2000 ohm/sq with weff = w - 0.056 um, leff = l - 0.0592 um and 188.2 / (weff + 1.41) ohm per head for xhigh_po; 120 ohm/sq with weff = w + 0.017 um for nd): 51.29 and 205.31 kOhm.

Matched resistor array
----------------------

``matched_resistor_array(name, device, l, members, pattern, w=None)`` (``inclay/primitives/resistor_array.py``) draws several resistors of one unit in one array, interleaved so that their ratios hold over a gradient. ``members`` lists the resistors as ``Member(name, letter, units, taps=())``, and ``pattern`` gives the rows from the top, one character for each position: a member's letter, or ``.`` for a spare dummy. A dummy unit closes every row at both ends. The units are those of ``resistor_array``, drawn by the same generator at the same pitch (1.17 um for xhigh_po), so every unit has the same neighbours whichever resistor it belongs to.

A resistor is centred when the row offsets and the column offsets of its units from the middle position each sum to zero. With an even count of positions along one axis, every position lies half a step off the centre, and an odd number of half steps never sums to zero, so no pattern could centre a resistor of 5 or 55 units (design review, finding 28). The function therefore refuses an even count of rows or of positions in a row. It does not judge the centroids itself, because the geometry check does that on the GDS.

Each member's units are joined in series from ``a`` to ``b``. The chain starts at the left end of the member's first run of units in its top row and takes the rows from the top. Within a row, it continues with the run that has an end nearest to where it left the last one. Neighbours in a run are joined on met1 at alternate ends, as in ``resistor_array``. Between runs, a met1 jog from each pad reaches a met2 track in the routing channel above or below its row, and met3 verticals over the rows join two channels or carry a pin up to the top edge. The router gives each vertical a column of its own, preferably the column of its lowest pad, and stacks the tracks of a channel so that a jog from the row above never crosses a jog from the row below. Two pads facing each other in one column are joined by a straight met1 bar. Each channel is as tall as its tracks need and at least 1.5 um, which keeps the xhigh_po markers of two rows 0.84 um apart (urpm.2). Each channel also takes the height of its partner on the other side of the middle row, so the rows stay symmetric about the centre.

A tap is the node ``taps`` units above ``b``, brought out as ``NAME_t`` (``NAME_t1``, ``NAME_t2`` ... for several taps). Spare dummies beside an end dummy are tied to it in both pad bands. Other spare dummies reach the nearer end dummy through the channels. Both ends of every dummy are on ``vss``, and the array sits in a p-tap ring on ``vss``.

.. list-table:: Parameter limits of the matched form, besides those of ``device``, ``w``, ``l`` and ``kit`` above
   :header-rows: 1

   * - Parameter
     - Limit
   * - ``pattern``
     - rows of one length, an odd number of rows and an odd number of positions in a row, only members' letters and ``.``, and as many positions of each letter as its member has units
   * - ``members``
     - at least one; unique names and letters, one character each and not ``.``; at least 1 unit; taps between 1 and units - 1, none twice

bandgap_resistors
~~~~~~~~~~~~~~~~~

``bandgap_resistors`` holds the bandgap's resistors in units of res_xhigh_po_0p69, 0.69 x 21 um (66.2 kOhm at tt): R1 (5 units), R2a and R2b (58 units each, tapped 28 units above ``b``), R3 (55 units), and R4a and R4b (24 units each), 224 units in 11 rows of 21 positions. The 7 spare positions and the 22 end dummies make 253 units in all. The rows below the middle row are the rows above it turned through 180 degrees, so every resistor's units outside the middle row are point-symmetric about the centre. In the middle row, R1's five units sit on the centre, R3's thirteen units lie at column offsets -9 to -3, +4 to +6 and +8 to +10, which sum to zero, and the three spares lie at -10, +3 and +7, which also sum to zero. The rows outside the middle come in pairs with equal numbers of spares, and the grid has 7 positions more than units, so the middle row must hold an odd number of spares, and they too must sum to zero there.

The pattern below lists the rows from the top (row offsets +5 to -5), with the end dummies (d), the spares (.) and the letters of the table that follows it::

    +5  d . A A A A A A A B B B B B B B 3 3 3 3 3 . d
    +4  d A A A A A B B B B B 3 3 3 3 3 X X X Y Y Y d
    +3  d A A A A A B B B B B 3 3 3 3 3 X X X Y Y Y d
    +2  d A A A A A A A B B B B B 3 3 3 X X X Y Y Y d
    +1  d A A A A A B B B B B B B 3 3 3 X X X Y Y Y d
     0  d . 3 3 3 3 3 3 3 1 1 1 1 1 . 3 3 3 . 3 3 3 d
    -1  d Y Y Y X X X 3 3 3 B B B B B B B A A A A A d
    -2  d Y Y Y X X X 3 3 3 B B B B B A A A A A A A d
    -3  d Y Y Y X X X 3 3 3 3 3 B B B B B A A A A A d
    -4  d Y Y Y X X X 3 3 3 3 3 B B B B B A A A A A d
    -5  d . 3 3 3 3 3 B B B B B B B A A A A A A A . d

.. list-table:: Resistors
   :header-rows: 1

   * - Resistor
     - Letter
     - Units
     - Rows
     - Tap
   * - R1
     - 1
     - 5
     - 0
     -
   * - R2a
     - A
     - 58
     - +5 to +1 and -1 to -5
     - 28 units above ``r2a_b``, in row -1
   * - R2b
     - B
     - 58
     - +5 to +1 and -1 to -5
     - 28 units above ``r2b_b``, in row -1
   * - R3
     - 3
     - 55
     - all
     -
   * - R4a
     - X
     - 24
     - +4 to +1 and -1 to -4
     -
   * - R4b
     - Y
     - 24
     - +4 to +1 and -1 to -4
     -

Every pin is on the top edge, the signal pins on met3 0.3 um wide at the column of their vertical, and ``vss`` on met1 at the ring's top left corner. The port order is that of the table.

.. list-table:: Pins of bandgap_resistors
   :header-rows: 1

   * - Pin
     - Layer
     - x (um)
     - Net
   * - ``r1_a``, ``r1_b``
     - met3
     - -2.34, +2.34
     - R1's ends
   * - ``r2a_a``, ``r2a_t``, ``r2a_b``
     - met3
     - -11.70, +7.02, +10.53
     - R2a's high end, tap and low end
   * - ``r2b_a``, ``r2b_t``, ``r2b_b``
     - met3
     - -3.51, -1.17, -4.68
     - R2b's high end, tap and low end
   * - ``r3_a``, ``r3_b``
     - met3
     - +4.68, -10.53
     - R3's ends
   * - ``r4a_a``, ``r4a_b``
     - met3
     - +5.85, -5.85
     - R4a's ends
   * - ``r4b_a``, ``r4b_b``
     - met3
     - +9.36, -9.36
     - R4b's ends
   * - ``vss``
     - met1
     - -13.65
     - p-tap ring (substrate), dummies and resistor bodies

The cell measures 28.54 x 297.52 um with its ring, so it fits a strip beside the amplifier's 34 um strip. The rows are 26.61 um apart, and 27.81 um on either side of the middle row, whose channels hold the links of the four resistors that cross it. The grid's centre, at the cell's origin, is the centre of the box around every resistor body.

The resistor testbench reads the cell as a fourth array, after a line ``array bandgap_resistors``. Each resistor carries its current in the bandgap at tt (165 nA in R1, R2a and R2b, 330 nA in R3, R4a and R4b) from an ideal source on ``vdd`` into ``a``, with ``b`` at ground. Its units are joined inside the cell, so the bench reads segments: each resistor, and each R2 above and below its tap. A segment's value per unit is V / (I n), ``unit_err_pct`` is the largest deviation of a segment's value per unit from the mean over all 224 units in %, ``unit_dev_pct`` its sign, and ``worst_unit`` the segment (1 R1, 2 and 3 R2a above and below its tap, 4 and 5 R2b, 6 R3, 7 R4a, 8 R4b). Note that one unit off by x % in a segment of n units moves the figure by only about x / n %. ``unit_kohm`` is the mean unit in kOhm. The bench also prints R2a/R2b, R3/R2a and R2a/R1 (``r2a_r2b``, ``r3_r2a``, ``r2a_r1``), each beside its drawn value (``_drawn``), its deviation from it in % (``_dev_pct``), and the same figures of kit units strung in the bench in the cell's order and orientation (``_sch``). ``r2a_tap`` and ``r2b_tap`` are each tap's fraction of its resistor's voltage, against 28/58 (``tap_drawn``).

The card's unit is not quite linear in its potential. Raised 1 V above ``vss``, it reads 0.053 % lower at the same current, so R1, whose units all sit within 55 mV of ground, reads 0.018 % above the mean of all units on the schematic, and R2a/R1 and R3/R2a read 0.013 to 0.018 % under their drawn values. The card is also not symmetric in its two terminals, which moves a unit by about 1e-5, so the bench's kit strings keep the cell's orientation.

.. list-table:: bandgap_resistors at every corner, extracted, from ``signoff run signoff/primitives.toml -v`` on 2026-12-26 from 15:24 (SIGNOFF PASS, 1 min 23 s); the schematic figures are those of the bench's kit strings in the same runs
   :header-rows: 1

   * - Corner
     - unit_err_pct (segment)
     - R2a/R2b (drawn 1)
     - R3/R2a extracted, schematic (drawn 0.948276)
     - R2a/R1 extracted, schematic (drawn 11.6)
     - taps R2a, R2b (drawn 0.482759)
   * - tt
     - 0.0355 % (R1)
     - 0.999998
     - 0.948132, 0.948136
     - 11.5961, 11.5982
     - 0.482803, 0.482805
   * - ss_cold, ss_hot, ff_hot_highrc
     - 0.0359 % (R1)
     - 0.999999
     - 0.948111, 0.948115
     - 11.5961, 11.5980
     - 0.482809, 0.482810
   * - ff_cold, ff_hot, ff_hot_low, ss_cold_lowrc
     - 0.0359 % (R1)
     - 0.999998
     - 0.948153, 0.948157
     - 11.5960, 11.5985
     - 0.482798, 0.482799

The figures follow the resistor corner alone, because ngspice applies no temperature coefficient to the card's body. Against the schematic, the extraction moves R2a/R2b by -0.0002 %, R3/R2a by -0.0004 % and R2a/R1 by -0.016 to -0.022 %. The last is mostly the wiring of R1's two pins, met3 verticals of about 300 um in all from the middle row's channels to the top edge, about 60 ohm against R1's 331 kOhm. Wider verticals for R1 would halve it, but the figure is far inside the row. The row's limit is 0.5 %, and the worst corner reads 0.036 %. The cell's DRC (the KLayout deck and Magic) is clean, LVS matches 253 devices and 15 ports, and the extraction holds 389.6 fF and 1438 resistors of wiring. The area figure is 8491.2 um2.

``make check-geometry`` (2026-12-26 at 15:25) finds the p-tap ring closed around the resistor bodies on ``vss``, and each of the six resistors' body centroids at (0.0000, 0.0000) um, the centre of the box around the 253 bodies, within the 5 nm it allows.

LVS merges each resistor's units in series, so it sees every tap and every unit count but not which position a unit takes. A copy of the cell with R1's first unit and the R3 unit beside it swapped passes DRC and LVS, and only the geometry check catches it. That copy is the planted fault ``resistor_unit_swapped`` (``tests/faults/resistor_unit_swapped.patch``), which sign-off builds with ``make layout`` and must see ``make check-geometry`` fail with ``FAIL bandgap_resistors: r1: centroid off the centre in x``. In the run above it did. R1's centroid moves 0.234 um left and R3's 21 nm right, and the other four stay on the centre.

``tests/test_matched_resistors.py`` refuses each parameter just past its limit and accepts it just inside, compares a 3 x 5 array with a tapped string against the netlist in ``tests/cases/netlist/small_matched.spice``, checks that each bandgap resistor's chain visits every one of its positions once with alternating straps, and sums the pattern's offsets. It holds the router's track order in both orders of two nets' names, refuses crossed jogs and a vertical with no free column, and builds the swapped copy and requires the geometry check to fail on R1 and R3 alone. ``tests/test_resistor_array.py`` reads the bench on the schematic netlist: as drawn, R1 is the worst segment at 0.018 % and the kit strings read the cell's ratios to 1e-6. One R1 unit 2 % longer reads segment 1 at +0.41 %, also with an R4b unit 2 % shorter, and an R4b unit 10 % shorter with an R1 unit 0.2 % longer reads segment 8 at -0.37 %. A unit 2 % longer in R2a reads segment 2 or 3 by the side of its tap. An R1 unit 2.55 % longer reads 0.517 %, just over the limit, and one 2.35 % longer 0.477 %, just under it. A tap moved one unit up reads 29/58.

MiM capacitor array
-------------------

``mim_array(name, w, l, columns, rows, dummy=False)`` draws ``columns`` x ``rows`` units of cap_mim_m3_1, each ``w`` x ``l`` um, with Magic's device generator. The units are placed at a fixed pitch, so every unit has the same capacitor, top-plate contact and bottom-plate contact, and Magic extracts the same W and L for each of them.

The bottom plates are joined on met3. Units in a row share their met3, and a met3 bridge at the right end of every column joins the rows. The top plates are joined on met4. One met4 bus runs in the gap between rows 0 and 1, 2 and 3, and so on, and a short tab connects each top plate to its bus. With an odd number of rows, the last row has its own bus above it, and a met4 spine left of the array joins the buses. The ``top`` pin is the left end of the lowest bus and the ``bottom`` pin is a met3 strap at the same height on the right, so the plate wiring stays within one unit pitch of the array.

With ``dummy=True``, a ring of dummy units of the same size surrounds the array. Both plates of a dummy are tied to ``bottom`` by a met4 strap from its top plate to its own bottom-plate contact, so the dummies add no capacitance between the plates, and LVS drops them as shorted devices. The array is enclosed by a p-tap ring on ``vss``, which the geometry check proves closed around the ``capm`` layer (group ``mim_caps``).

The module constant ``TOP_PLATE`` names the top-plate port. LVS reads a MiM's top plate (``capm``, the kit symbol's ``c0``) first, so every unit line of the cell's netlist starts with ``top``. If you connect the cell, keep the top plate on the node that must carry the least capacitance to the substrate, because the bottom plate on met3 shields it.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``top``
     - met4
     - top plates (``capm``, the kit symbol's ``c0``)
   * - ``bottom``
     - met3
     - bottom plates (the kit symbol's ``c1``) and every dummy unit
   * - ``vss``
     - met1
     - p-tap ring (substrate)

.. list-table:: Parameter limits
   :header-rows: 1

   * - Parameter
     - Limit
   * - ``w``, ``l``
     - from 2 to 30 um (the generator's least and largest side), a multiple of 0.01 um
   * - ``columns``, ``rows``
     - whole numbers from 1 to 16, at least 2 units in all. A larger array takes several minutes of RC extraction.
   * - ``dummy``
     - ``True`` or ``False``
   * - ``kit``
     - ``sky130A``

The signed-off instance is ``ota_cc``, the CTIA amplifier's Miller capacitor Cc: a column of 4 units of 18 x 18 um, with ``top`` on ``nc`` and ``bottom`` on ``out``, so that the met3 bottom plate stays on the low-impedance output. The top plate goes on ``nc``, the node between the zero-nulling device and Cc, because ``top`` carries about a sixth of the capacitance to ``vss`` that ``bottom`` carries. The column measures 23.27 x 80.55 um with its ring and implant and fits the 34 um strip; the earlier 2 x 2 grid was 41.63 x 40.39 um. The instance has no dummy ring, which would triple its width. Its symbol is ``xschem/ota_cc.sym``.

.. list-table:: ota_cc on its extracted netlist, from ``signoff run signoff/primitives.toml -v`` on 2026-12-25, in which DRC, LVS and PEX pass for every cell
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - largest unit deviation from the mean, all eight corners (``mim_units``)
     - 0 %
     - 1 %
   * - capacitance between the plates at tt (``total_pf``)
     - 2.755 pF
     -
   * - the same at the cap-high corners (ss_cold, ss_hot, ff_hot_highrc)
     - 3.089 pF
     -
   * - the same at the cap-low corners (ff_cold, ff_hot, ff_hot_low, ss_cold_lowrc)
     - 2.441 pF
     -
   * - area
     - 1874.4 um2
     -
   * - wiring capacitance
     - 161.1 fF
     -

.. list-table:: Extracted wiring capacitance of ota_cc by net pair
   :header-rows: 1

   * - Nets
     - Capacitance
   * - ``top`` (nc) to ``bottom`` (out)
     - 119.7 fF
   * - ``bottom`` to ``vss``
     - 35.2 fF
   * - ``top`` to ``vss``
     - 6.2 fF

Note that 29.2 fF of the 30.75 fF between the plates of each unit is already extracted from a bare generator unit, where Magic counts the met4 over the capacitor as met4 over met3. The capacitance between the plates in the amplifier is therefore 4.7 % above the model's 2.635 pF at tt.

The mim bench (``python3 -m inclay.mim_bench``) is a command bench. It measures each cell named by a ``--cell`` option in turn (``ota_cc``, ``bandgap_ca`` and ``bandgap_ct`` in ``signoff/primitives.toml``), and prints a line ``mim CELL`` before that cell's figures. It reads every cap_mim_m3_1 unit of the cell's extracted netlist, leaves out the dummies (both plates on one net), and simulates each unit alone with the corner's models: a 1 V AC source at 1 MHz on its top plate gives C = abs(I) / (2 pi f V). ``unit_err_pct`` is the largest abs(C - mean) / mean of the cell's units, in percent, and the ``mim_units`` row judges it for every cell. ``drawn_pf`` is the sum of the units alone, the capacitance that the cell's schematic has at the corner. ``total_pf`` is the capacitance between the plates of the whole extracted cell, from the current into ``bottom`` with 1 V AC on ``top`` and ``vss`` grounded. The bench fails on an ngspice failure, on a netlist line that is not a unit, a wire resistor or a wire capacitor, on fewer than two units and on a cell that the netlist does not hold. It measures every cell before it prints anything, so a failure in one cell prints no figure for any. Because the units are identical in extraction, ``unit_err_pct`` reads only differences of drawn size, not of wiring.

The bandgap's capacitors
~~~~~~~~~~~~~~~~~~~~~~~~

The bandgap's three MiM capacitors are two cells of the MiM array. ``bandgap_ca`` is CA, from node A to vss, and ``bandgap_ct`` is CTA and CTB, each across the upper part of one R2 string. CTA and CTB are the same capacitor on different nets, so the bandgap places ``bandgap_ct`` twice instead of drawing two identical cells. Each keeps the drawn area of the survey's single square (30 x 30 um and 18 x 18 um) in four equal square units, because the array takes at least two units and square units add the least perimeter. CA is a column of four 15 x 15 um units, which fits the 34 um strip, where a 2 x 2 grid of the same units is 35.63 um wide. The cells have no dummy ring.

Connect the top plate to the node that must carry the least capacitance to the substrate. For CA that is node A, with ``bottom`` and ``vss`` both on vss. For CTA and CTB it is the string's tap, the amplifier's input, with ``bottom`` on the node at the upper end of the string.

.. list-table:: The bandgap's capacitor cells
   :header-rows: 1

   * - Cell
     - Units
     - Size with ring and implant
     - Ports
   * - ``bandgap_ca``
     - 1 x 4 of 15 x 15 um
     - 20.27 x 68.55 um
     - ``top`` (met4), ``bottom`` (met3), ``vss`` (met1)
   * - ``bandgap_ct``
     - 2 x 2 of 9 x 9 um
     - 23.63 x 22.39 um
     - ``top`` (met4), ``bottom`` (met3), ``vss`` (met1)

.. list-table:: Capacitance between the plates, drawn (the units alone) and on the extracted cell, from ``signoff run signoff/primitives.toml -v -j 2`` on 2026-12-26 at 15:01 (SIGNOFF PASS), in which DRC, LVS and PEX pass for both cells and ``mim_units`` reads 0 % for every cell at every corner
   :header-rows: 1

   * - Corners
     - CA drawn
     - CA extracted
     - CT drawn
     - CT extracted
   * - tt
     - 1.836 pF
     - 1.921 pF
     - 0.670 pF
     - 0.704 pF
   * - cap high (ss_cold, ss_hot, ff_hot_highrc)
     - 2.073 pF
     - 2.158 pF
     - 0.762 pF
     - 0.797 pF
   * - cap low (ff_cold, ff_hot, ff_hot_low, ss_cold_lowrc)
     - 1.614 pF
     - 1.698 pF
     - 0.584 pF
     - 0.618 pF

The extracted cell reads 84.7 fF (CA) and 34.6 fF (CT) above its drawn value at every corner, the met4 over each capacitor that Magic extracts as met4 over met3, as in ``ota_cc``. The four units add perimeter to the single square of the survey. In an ngspice AC run at tt, one 30 x 30 um unit is 1.818 pF and one 18 x 18 um unit 0.659 pF, against 1.836 and 0.670 pF for four units of the same area.

.. list-table:: Extracted wiring capacitance by net pair, from the same run
   :header-rows: 1

   * - Nets
     - ``bandgap_ca``
     - ``bandgap_ct``
   * - ``top`` to ``bottom``
     - 84.7 fF
     - 34.6 fF
   * - ``bottom`` to ``vss``
     - 27.3 fF
     - 12.7 fF
   * - ``top`` to ``vss``
     - 5.2 fF
     - 2.5 fF

1:8 pnp array
-------------

``pnp_array(name, dummies=True)`` places nine sky130_fd_pr__pnp_05v5_W3p40L3p40 in a 3 x 3 grid. The centre device is alone on ``e1`` and the other eight are joined on ``e8``, so the group's emitter-area centroid lies exactly on the single device. Every base is on ``b`` and every collector on ``sub``, the substrate. Magic's generator (``magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40``) places the kit's fixed device, read from ``$PDK_ROOT`` at build time, and nothing of the device is committed. The devices sit at the generator's own pitch of 6.44 um, where the collector taps of neighbours abut and their n-well bases are exactly nwell.2a apart. With ``dummies=True`` a ring of sixteen more devices, each with its emitter on its base, surrounds the grid.

Each row has a met1 line over the lower side of every base ring, contacted by mcons, and a met1 spine over the last column's collector joins the rows and goes up to ``b`` on met2. Each active emitter has nine via1s to met2. A met2 loop through the eight outer emitters forms ``e8`` and leaves from the upper left one. The centre emitter goes up through nine via2s to a met3 strap, which crosses the loop to ``e1``. A p-tap guard ring 0.3 um outside the collector taps (difftap.3 is 0.27 um) is joined to them by li bridges on three sides and carries ``sub``.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``e1``
     - met3, top edge
     - emitter of the single device
   * - ``e8``
     - met2, top edge
     - emitters of the eight
   * - ``b``
     - met2, top edge
     - every base, and the dummies' emitters
   * - ``sub``
     - met1, top left corner of the ring
     - collectors, the guard ring and the substrate

.. list-table:: Size
   :header-rows: 1

   * - ``dummies``
     - Devices
     - Size with ring and implant
   * - ``True``
     - 25
     - 33.71 x 33.71 um, inside the 34 um strip
   * - ``False``
     - 9
     - 20.83 x 20.83 um

The LVS netlist has one line for each device, in the kit's order ``c b e`` and without ``m``. The signed-off instance is ``bandgap_pnp``, with dummies, and its symbol is ``xschem/bandgap_pnp.sym``. Magic's RC extraction serves this cell (235 wiring resistors and 48.7 fF of wiring capacitance), so it is extracted with ``parasitics = "rc"`` like the other primitives.

The pnp testbench (``benches/pnp.sch``) forces 0.33 uA from ideal sources named ``Ie1`` and ``Ie8`` into ``e1`` and into ``e8``, with ``b`` and ``sub`` at ground, as the bandgap connects them. The current is the branch current of the plan's bandgap, three 0.33 uA branches, which is the most that either pnp branch can carry. In the bandgap survey the pnp takes about half of it, because part of each branch flows in the resistor string across the pnp (0.17 uA at tt, 0.10 to 0.27 uA over the corners). The bench prints ``dvbe_mv``, ``dvbe_err_pct`` (``|dVBE / (kT/q ln 8) - 1|`` in %), the signed ``dvbe_dev_pct`` and ``ideal_mv``, the value of kT/q ln 8 at the run's temperature, which ngspice's ``temper`` gives to a behavioural source (41.78, 53.78 and 64.18 mV at -40, 27 and 85 C). Nine kit devices beside the cell are its schematic, fed the same way, and print ``dvbe_sch_mv`` and ``dvbe_sch_dev_pct``. Their collector currents, sensed by ``Vcs1`` and ``Vcs8``, give ``alpha1``, ``alpha8`` and ``base_term_pct``.

.. list-table:: bandgap_pnp at 0.33 uA a branch, from ``signoff run signoff/primitives.toml -v`` on 2026-12-25 (SIGNOFF PASS), extracted beside schematic
   :header-rows: 1

   * - Corner
     - dVBE extracted (mV)
     - error extracted (%)
     - error on the schematic (%)
     - kT/q ln 8 (mV)
   * - tt
     - 54.478
     - 1.289
     - 1.275
     - 53.785
   * - ss_cold
     - 42.371
     - 1.417
     - 1.413
     - 41.779
   * - ss_hot
     - 65.044
     - 1.349
     - 1.338
     - 64.178
   * - ff_cold
     - 42.294
     - 1.234
     - 1.223
     - 41.779
   * - ff_hot, ff_hot_low
     - 64.985
     - 1.258
     - 1.246
     - 64.178
   * - ss_cold_lowrc
     - 42.310
     - 1.273
     - 1.268
     - 41.779
   * - ff_hot_highrc
     - 65.030
     - 1.328
     - 1.316
     - 64.178

The ``pnp_dvbe`` row (at most 2 %) is met at every corner, least at ss_cold with 1.417 %. Nearly all of the figure is the model's own. The extracted cell reads 0.004 to 0.014 points above its schematic, 2 to 8 uV of emitter wiring, and that is all the layout adds. ``make pnp-error`` splits the schematic figure into its terms from the bench's own prints and the card's NF and VAR, which it reads from the kit's model file, and runs the bench over the branch current from 30 nA to 10 uA at every corner. Its report is ``doc/bandgap_pnp_error.txt``. At 0.33 uA and tt, the 1.271 % is made of the reverse Early voltage (VAR = 4.3 V, 0.713 points, because the single device's higher VBE lowers its collector current by the factor 1 - VBE/VAR), the base current (0.435 points, because the recombination current, ISE with NE = 1.64, is a larger share of the emitter current in the eight devices at one eighth of the density), the emission coefficient (NF = 1.0009, 0.090 points) and 0.033 points of high injection and series resistance. The Early term follows VBE and grows with temperature (0.57 points at -40 C, 0.82 at 85 C), and the base term falls with it (0.59 to 0.77 points at -40 C, 0.27 to 0.36 at 85 C). The resistor corner moves the figure too. The card divides IS by the p+ diffusion sheet-resistance factor, so the high-resistance corners have a higher VBE and a larger Early term (1.413 % at ss_cold against 1.268 % at ss_cold_lowrc).

Over the branch current the row holds from 0.1 to 2 uA at every corner, close to the plan's window of about 50 nA to 8 uA. At ss_cold it is missed somewhere between 50 and 100 nA (2.25 % at 50 nA), and at ss_hot and ff_hot_highrc at 8 uA. At the 0.1 uA that the survey's pnp carries at ss_cold with the card's coefficient, the error is 1.85 %, close to the row. The bandgap should therefore run its pnp near the upper end of its current range.

``tests/test_pnp_array.py`` holds the bench to a second simulation. A plain deck with one kit device at 0.33 uA and one at 0.33 / 8 uA gives 54.4681 mV at tt, the same as the bench's schematic figure and its cell's schematic to 1 uV, and ``ideal_mv`` agrees with kT/q ln 8 at 300.15 K by hand (53.7846 mV). Stand-in cells whose dVBE is 1.0201 and 0.9799 times kT/q ln 8 read 2.01 % with each sign, ones at 1.0199 and 0.9801 read 1.99 %, and a stand-in with ``e1`` on ``e8`` reads 100 %. A deck without its figure line, with a broken ``op`` or without its cell fails. The tests also build the terms of ``make pnp-error`` at one point by hand, and refuse a run with a missing, repeated or garbled figure.

Guard rings
-----------

``nwell_ring(name, hole, width)`` and ``ptap_ring(name, hole, width)`` draw a closed tap ring around the rectangle ``hole``, with a continuous li and met1 ring over it and a line of contacts along the middle of each side. The n-well ring also draws its n-well, 0.18 um beyond the tap (difftap.10). The least width is 0.33 um, one tap contact with li enclosing it by li.5 on both sides. Each side's contacts (licon and mcon, stacked) stand at most 2 um apart from one end of the line to the other, evenly spaced, and the line stops 0.2 um short of the corners, which keeps the contacts of two sides apart (licon.2) and lets the tap enclose the end ones (licon.7), so the hole must be at least 0.57 um across. The tap strips under the supply tracks of the ratioed mirror and the second stage take their contacts the same way. Until 2026-12-26 every side was a full row of contacts at the least pitch; a ring carries only its cell's leakage, and the full rows made most of the block's extracted resistors (see the amplifier's page, *Bench cost on the extracted block*). ``tests/test_primitives.py`` holds the spacing, the end contacts and the refusal of a band shorter than one contact.

Ring cells and the second writer
--------------------------------

Three library cells are made only of rings, wiring and labels: ``ring_ptap`` and ``ring_nwell``, one ring each around a 10 x 10 um hole, and ``rings_wired``, an n-well ring around a 6 x 6 um hole inside a p-tap ring, with the n-well ring wired out on met2 to ``vdd`` at the top edge and the p-tap ring on ``vss``. Such cells can also be drawn by ``inclay/klayout_writer.py``, which reads the same cell description as the Tcl writer (the operations that ``Script`` records beside its Tcl) and writes GDS directly with klayout.db, as Magic's GDS output would write it: the cut arrays of each contact area, the implants around the taps, the pin and text layers of each label and the same cell hierarchy.

``make layout WRITER=klayout`` draws these three cells with the klayout writer and every other cell with Magic, because the other cells need Magic's device generators. ``python -m inclay.build --writer klayout CELL`` refuses a cell that needs a generator, for example ``build: ota_cc needs a device generator, which the klayout writer does not have``. The writer also refuses shapes whose GDS it does not reproduce exactly, such as two paint types that Magic would paint over one another or implant gaps that Magic bridges. Use the Magic writer unless Magic is not at hand, because the sign-off reads every cell with Magic in any case.

``inclay/gds_compare.py`` holds the two writers together (``python -m inclay.gds_compare A.gds B.gds CELL``). Both files must hold the same set of layers, with shapes on every compared layer, the merged polygons of each layer must XOR to nothing, and the texts (string, layer and position on the 5 nm grid) must be equal on their own, because an XOR never sees a label. An empty, unreadable or missing file, or a missing cell, is an error. ``tests/test_klayout_writer.py`` builds the three cells with both writers and requires them to compare equal and to pass the geometry check. ``tests/test_gds_compare.py`` requires the comparison to fail on one shape moved by one 5 nm step, one label dropped, renamed or moved, a layer that only one file holds (in either order), and an empty, unreadable or missing file.

``make test`` draws the three cells with the klayout writer into ``build/klayout`` and runs ``signoff run signoff/writer.toml --only drc,lvs,pex``, which reads them with Magic. On 2026-12-25 this run gave ``SIGNOFF PARTIAL writer (not signed off): 2 passed; open: lvs``. DRC (the KLayout deck and Magic) and extraction pass for all three. Signoff's LVS fails every one with "the schematic holds no device", since a cell of wires alone has nothing for netgen to match, so the three items stand in ``signoff/pending`` as ``tool:`` rows. The geometry check's ring labels stand in for them: each ring's label must reach its tap, and ``vdd`` and ``vss`` of ``rings_wired`` must be on two nets.

Geometry check
--------------

``make check-geometry`` reads each cell's GDS with klayout.db and checks what the cell declares:

* each declared ring is closed: its tap, merged, is one polygon with exactly one hole, and the guarded group (the pfet or nfet gates, the n-well, the resistor bodies, the MiM top plates or, for a ring cell with nothing inside, its declared hole) lies inside the hole. Where several tap polygons span the group, the outermost is the ring, and the others, such as the pnp devices' own collector taps, are part of what it guards. A ring that declares a label must be reached from it, and no other ring's label may share that net;
* each declared pair is common-centroid: the area-weighted centroids of the A and B gates, found by connectivity from the ``ga`` and ``gb`` labels, lie less than one 5 nm grid step apart in x and in y.
* each declared mirror is common-centroid: the gates of the reference and of each output are found by connectivity from their drain labels (a gate belongs to a group when a source or drain diffusion next to it reaches the label's net), and every output's area-weighted centroid lies less than one 5 nm grid step from the reference's in x and in y. A missing label, a label on no metal, a group with no gates or two labels on one net fails.
* each declared resistor of a matched array is centred: the resistor bodies (poly and diffusion under their markers) reached from the resistor's label, with every body a conductor between its heads so that a string in series is one net, have an area-weighted centroid less than one 5 nm grid step from the centre of the box around every resistor body of the cell, dummies included, in x and in y. A missing label, two labels on one net, a label that reaches no body or a cell with no resistor bodies fails. ``tests/test_geometry.py`` holds it on a drawn row of three poly or diffusion resistors: a swapped unit fails both resistors, a unit moved to put a centroid 5 nm off fails in either direction along either axis while 3.3 nm passes, and a moved end dummy moves the centre.
* each declared pnp group is centred on its single device: the emitters (p+ diffusion in an n-well base) reached from the ``e1`` and ``e8`` labels have area-weighted centroids less than one 5 nm grid step apart in x and in y. ``tests/test_pnp_array.py`` moves the eight devices of the built ``bandgap_pnp`` by one step in each direction, and the single device by one step, and each copy fails.

A missing or unreadable GDS, a missing layer, a cell with no declared rings or a crash fails the check, and every failure line names the cell and the ring or pair.
