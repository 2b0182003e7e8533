Primitives
==========

A primitive is a Python function of its parameters that returns a cell: its name, the Magic Tcl that draws it, its SPICE netlist, its pins on metal and its bounding box. Magic's sky130 device generators draw every transistor, and the library paints the wiring, vias, taps and labels around them. ``make`` runs the Tcl in Magic and writes the cell's ``.mag`` files, its GDS, the netlist that LVS compares against, and a declaration of its guard rings and matched pairs for the geometry check.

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

The signed-off instance is ``ota_input_pair``, the CTIA amplifier's M1 and M2 at the first cut of 500/1 per side, drawn as 4 rows of 8 units of 31.25/1 with 8 dummies. It measures 23.54 x 145.25 um with both rings and their implant, which fits the amplifier's 34 um strip. A second instance, ``ota_input_pair_short``, draws the same W/L at the least channel length (75/0.15 per side, 6 rows of 4 units of 6.25/0.15) and passes DRC, LVS and extraction in the same run (971.7 um2, 236.2 fF of wiring), so the generator is held at both ends of its length range. It is the size that the amplifier's shortened-pair fault will use.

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

Guard rings
-----------

``nwell_ring(name, hole, width)`` and ``ptap_ring(name, hole, width)`` draw a closed tap ring around the rectangle ``hole``, with a continuous li and met1 ring over it and contact rows along each side. The n-well ring also draws its n-well, 0.18 um beyond the tap (difftap.10). The least width is 0.33 um, one tap contact with li enclosing it by li.5 on both sides. The contact rows stop 0.2 um short of the corners, which keeps the rows of two sides apart (licon.2) and lets the tap enclose each row's end (licon.7), so the hole must be at least 0.57 um across.

Geometry check
--------------

``make check-geometry`` reads each cell's GDS with klayout.db and checks what the cell declares:

* each declared ring is closed: its tap, merged, is one polygon with exactly one hole, and the guarded group (the pfet gates for the n-well ring, the n-well for the p-tap ring) lies inside the hole;
* each declared pair is common-centroid: the area-weighted centroids of the A and B gates, found by connectivity from the ``ga`` and ``gb`` labels, lie less than one 5 nm grid step apart in x and in y.

A missing or unreadable GDS, a missing layer, a cell with no declared rings or a crash fails the check, and every failure line names the cell and the ring or pair.
