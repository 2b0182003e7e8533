Layout
------

``inclay/blocks/bandgap.py`` places the amplifier's signed block and the reference's eight cells and routes them. ``make`` writes ``build/gds/bandgap.gds`` and the block's LEF, ``build/lef/bandgap.lef`` (Magic's ``lef write``), which is committed as ``lef/bandgap.lef``. The block measures 105.67 x 974.54 um, 102,979 um2. The amplifier keeps its 34 um strip at the right edge. It is placed unturned, with its bottom on the block's bottom edge, and its layout is the one that is signed. The reference's cells take a strip to its left. vdd and vss rails (met1 and met2, 1.5 um each) run over the whole width above the amplifier's top edge, and ``vref`` leaves on met4 at the top edge. A met1 vss spine runs down the left edge and ties the ring of every cell in the strip.

.. list-table:: The reference's strip, from the top edge down
   :header-rows: 1

   * - Place
     - Cells
     - Why there
   * - top, left
     - resistor array, its pins on its top edge
     - the taps rise from its top edge straight to the amplifier's inputs
   * - top, between the resistors and the amplifier
     - CTA over CTB, each flipped left to right
     - their top plates' pins face the tap column next to the amplifier, their bottom plates' pins face the column of node A and node B
   * - under the resistors
     - mirror, turned 90 degrees anticlockwise (17.65 x 128.11 um)
     - its pins face the trunks on the left
   * - under the mirror
     - start-up, then CA
     - on the gate line, ``vref`` and node A's trunk
   * - bottom corner
     - pnp array
     - the farthest place in the strip from the amplifier's second stage, 694 um centre to centre

.. image:: bandgap_plan.png
   :alt: Plan view of the bandgap: the reference's strip on the left with the resistors at the top and the pnp array in the bottom corner, the amplifier's strip on the right

.. image:: bandgap_plan_top.png
   :alt: The top 71 um of the bandgap: the resistors' channel, CTA and CTB, the tap rows between two vss rows and the gate line above them

The plan views are drawn from the GDS by ``study/plan_view.py`` (``make plan-bandgap``, 2026-12-27 04:43 UTC). The second shows the top 71 um of the block at full width.

.. include:: bandgap_cells.rst

Vertical trunks are met4 in a column between the spine and the cells. The resistors' pins rise on met3 into a channel of met2 rows above their top edge, one row for each net, and each row ends on its trunk. The jogs into the cells are met3. ``na`` and ``ne`` run side by side down to the pnp at equal length (898 and 901 um). The wiring of ``na`` is in series with QA and that of ``ne`` with R1 and QB, so the two resistances cancel in the PTAT current. The gate line ``pg`` leaves the amplifier's ``out`` pin, runs above the upper vss row to the trunk column, and runs down between ``da`` and ``db`` at 1.2 um from each, so that it couples into both drains alike.

The taps rise from the resistors through the channel and run on met4 to the amplifier's ``inn`` and ``inp`` pins, side by side between two vss rows that run past both of their ends. ``ta`` takes the lower row. At the amplifier ``ta`` then ends left of ``tb``'s riser, and at the resistors ``tb``'s row passes above ``ta``'s riser, so the two never cross. In the column between the capacitors and the amplifier each tap drops on met3 to its capacitor's top plate between vss tracks 0.6 um away on both sides. The tap routes measure 83 um (``ta``) and 125 um (``tb``) from pin to pin, including the drops to the capacitors (20 um for ``ta`` and 45 um for ``tb``, whose capacitor lies below CTA). The vss rows are joined to the vss rail, and the vss tracks of the column also tie the capacitors' rings and the left end of the amplifier's vss rail. The amplifier's vdd rail is joined to the block's vdd rail by one via stack, 31.75 um from the amplifier's left edge. The strip between CA and the pnp array is empty (409 um) because the pnp array takes the bottom corner.

Every route end is taken from the pin boxes of the placed cell, turned or flipped with it, and the build stops with the net's name when one misses. ``tests/test_bandgap_block.py`` moves the resistors' ``r2a_t`` pin, the turned mirror's ``g`` pin and the amplifier's ``inn`` pin in turn and requires that stop. It also holds the cells' positions and the pnp array's distance from the second stage.

Checks on the layout
~~~~~~~~~~~~~~~~~~~~

This page is a draft of the bandgap's Layout section, which joins the design page once the block is signed. The committed ``signoff/bandgap.toml`` still judges the schematic, so the block is not signed, and ``signoff/pending`` keeps ``inclay:cell:bandgap``. The block passes the drawn checks under a configuration outside the project, not committed, that names the bandgap with its layout, its ports ``vdd vss vref`` and ``parasitics = "rc"``, and the library of its cells, with the amplifier as cell ``ota`` on its schematic from xschem. The run below is ``signoff run CONFIG --only drc,lvs,pex -j 2`` on 2026-12-27 from 07:57 UTC, on the present block (105.67 x 974.54 um, the amplifier 34 x 965.09 um), each check over all 19 cells; the configuration runs no ``lef`` check. CONFIG extracts the amplifier inside it without wire resistance, so the amplifier's column gives its own RC extraction from CI's ``signoff run signoff/ota.toml`` of the same tree. The block's first run, on 2026-12-26 from 16:27 on the block as it then was (951.12 um tall), also passed, with 517 devices and 5711 fF.

.. list-table::
   :header-rows: 1

   * - Check
     - Bandgap
     - Amplifier inside it
     - Time (s)
   * - drc (the kit's KLayout deck and Magic's full rules)
     - no violation
     - no violation
     - 94
   * - lvs (pins and sizes, every own cell flattened)
     - 527 devices and 3 ports match
     - 220 devices and 5 ports match
     - 115
   * - pex
     - 5726 fF and 24,448 resistors of wiring
     - 4341 fF and 16,289 resistors of wiring
     - 117

The bandgap's extraction holds about 8,000 resistors more than the amplifier's. The resistor count of one layout varies by a few between extractions (15,771 and 15,774 for the amplifier's earlier block in two runs of one day).

Parasitics
~~~~~~~~~~

The table lists the capacitance that the block's routes add, taken as in the amplifier's *Parasitic budget*: the bandgap's extraction less the sum of its cells' and the amplifier's own extractions, with each one's ports renamed to the bandgap's nets (``python3 -m study.parasitics --design bandgap`` in ``make plan-bandgap BANDGAP_CONFIG=CONFIG`` on 2026-12-27 04:43 UTC, CONFIG being the configuration outside the project named under *Checks on the layout*, on ``signoff extract`` of the bandgap, of the amplifier under its own configuration and of the six cells under the primitives' configuration). A capacitor is counted on every net that it touches, except one between two pieces of the same net.

.. include:: bandgap_parasitics.rst

The routes add 13.8 fF to ``ta`` and 20.3 fF to ``tb``, which is 2.0 % and 3.0 % of CTA and CTB (about 675 fF each at the kit's typical 2.00 fF/um2 and 0.19 fF/um). ``tb`` carries 6.5 fF more than ``ta`` because its drop to CTB runs past CTA. Of the 4.7 fF that the routes add between the two taps, the two met4 rows side by side account for 4.1 fF by hand (51.5 um at 0.6 um spacing, Magic's 94.0 aF/um over the spacing plus 0.57 um). Node A gains 118.6 fF, mostly on its trunk down to the pnp array, which is 6.4 % of CA (about 1.85 pF) and keeps node A slower than node B, as CA is meant to. Node B gains 7.9 fF. The gate line gains 77.4 fF on its 95 um row and 442 um trunk, beside the 960 um2 of gate of the three mirror devices that it drives.

Magic extracts 1 aF from ``pg`` to ``ta`` and 2 aF to ``tb``, the amplifier's + input, because the upper vss row lies between the gate line and the taps over their whole length. The routes add 0.05 fF from vdd to ``ta`` and 0.06 fF to ``tb``, beside the 0.26 fF inside the amplifier's own block. What these figures cost in loop margin and line regulation is read from the benches on the extracted block beside the same benches on the schematic, since the layout alone does not give it.
