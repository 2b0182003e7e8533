1.2 V bandgap
=============

The bandgap is a current-mode (Banba) reference with a 1.2 V output, built from the 1:8 pnp array, res_xhigh_po strings, a three-branch pfet mirror and the CTIA amplifier as it is signed. The schematic is ``xschem/bandgap.sch`` with the symbol ``xschem/bandgap.sym``, and ``make`` netlists it to ``build/xschem/bandgap.spice`` (subcircuit ``bandgap vdd vss vref``). Like the amplifier's, it has the hierarchy of the layout to come: it places the six bandgap cells signed in ``signoff/primitives.toml`` and the amplifier as the cell ``ota``, each through its symbol, and ``xschem/block_sch.py`` types it out from ``BANDGAP`` in ``inclay/library.py``. The amplifier enters unchanged, so its schematic serves now and its extracted netlist will serve once the bandgap's block is drawn (issue 21). Until then ``signoff run signoff/bandgap.toml`` judges the schematic.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply, 1.62 to 1.98 V
   * - ``vref``
     - output, 1.2 V; it is the drain of the mirror's output branch and carries no load in the specification

Circuit
-------

Three pfet branches MA, MB and MO share one gate line ``pg`` and carry equal currents. Branch A feeds node ``na``, which holds the single pnp QA and the string R2a to vss. Branch B feeds node ``nb``, from which R1 leads to the eight pnps QB on ``ne``, and the string R2b leads to vss. The amplifier compares the taps ``ta`` and ``tb``, 28 of the 58 units of each R2 string above vss, and drives ``pg`` so that the two taps, and therefore ``na`` and ``nb``, are equal. Each pnp branch then carries dVBE/R1 = (kT/q) ln 8 / R1, which rises in proportion to absolute temperature, and each R2 string carries VBE/R2, which falls. MO copies the sum into R3, so vref = R3 ((kT/q) ln 8 / R1 + VBE / R2). Only ratios of resistors enter, so the res_xhigh_po coefficient that ngspice leaves out cancels to first order. The branch current and the amplifier's bias do not cancel, so every bench runs in both R1 cases, as simulated and with the resistor bodies at the card's coefficient.

The amplifier's + input is on the eight-pnp side, which makes the loop's feedback negative. R4a and R4b sit between the core drains and their nodes, so that MA and MB see a drain voltage near that of MO. CA loads node A more than node B, so that the loop's feed-forward zero stays in the left half-plane, and CTA and CTB bypass the upper part of each R2 string, where the amplifier's input capacitance on the 1 MOhm taps would otherwise make a pole near 65 kHz. The zero-current state is stable too, so the start-up's inverter on vref turns on MSP, which pulls ``pg`` low, while vref is low.

.. list-table:: Elements
   :header-rows: 1
   :widths: 14 18 30 38

   * - Element
     - Cell (instance)
     - Devices and size
     - Role
   * - QA, QB
     - ``bandgap_pnp`` (``xq``)
     - pnp_05v5_W3p40L3p40, one at the centre of eight, in a ring of 16 dummies
     - dVBE = (kT/q) ln 8 between ``na`` and ``ne``
   * - R1
     - ``bandgap_resistors`` (``xr``)
     - 5 units of res_xhigh_po_0p69, 0.69 x 21 um each (66.24 kOhm at tt)
     - sets the PTAT current
   * - R2a, R2b
     - ``bandgap_resistors``
     - 58 units each, tapped 28 units above vss
     - carry VBE/R2, and the taps hold the amplifier's inputs under 0.4 V at ss_cold
   * - R3
     - ``bandgap_resistors``
     - 55 units
     - turns MO's current into vref
   * - R4a, R4b
     - ``bandgap_resistors``
     - 24 units each
     - hold the core drains ``da`` and ``db`` near vref
   * - MA, MB, MO
     - ``bandgap_mirror`` (``xm``)
     - pfet_01v8 40/8 each, four units of 10/8 in one common-centroid row
     - the three equal branches
   * - CA
     - ``bandgap_ca`` (``xca``)
     - MiM 30 x 30 um as four units of 15 x 15 um, from ``na`` to vss
     - keeps node A slower than node B
   * - CTA, CTB
     - ``bandgap_ct`` (``xcta``, ``xctb``)
     - MiM 18 x 18 um as 2 x 2 units of 9 x 9 um, top plate on the tap
     - bypass the upper R2 parts
   * - start-up
     - ``bandgap_startup`` (``xsu``)
     - MSU pfet 0.42/20, MSD nfet 1/1 (the inverter on vref), MSP nfet 0.42/4
     - pulls ``pg`` low until vref rises
   * - amplifier
     - ``ota`` (``xota``)
     - the CTIA amplifier, ``inp`` on ``tb``, ``inn`` on ``ta``, ``out`` on ``pg``
     - holds the taps equal

The nets inside the subcircuit keep their names in every bench (``xdut.na`` and so on). Their voltages at tt come from the ``vref`` bench of the run in *Results*, R1 as simulated.

.. list-table:: Nets at tt
   :header-rows: 1

   * - Net
     - Voltage (V)
     - Node
   * - ``na``, ``nb``
     - 0.6326, 0.6330
     - QA's emitter and the top of R1, R2a and R2b
   * - ``ne``
     - 0.5780
     - the eight emitters of QB
   * - ``ta``, ``tb``
     - 0.3054, 0.3056
     - the amplifier's inputs
   * - ``da``, ``db``
     - 1.1583, 1.1587
     - the core drains, above R4a and R4b
   * - ``pg``
     - 0.7851
     - the mirror's gate line, the amplifier's output
   * - ``st``
     - 1e-7
     - the start-up inverter's output

Sizing
------

``make sizing`` (``python3 -m inclay.sizing.bandgap``) sizes the resistors by hand from a branch current of 0.33 uA, the 1:8 pnp ratio and the 1.2 V target, in units of the 21 um unit. It first reads two figures from the kit's models with ngspice: one unit's resistance, and VBE of the single pnp at half the branch current at -40, 27 and 85 C. R2/R1 then cancels VBE's drift against the drift of (kT/q) ln 8, where VBE's drift is taken from -40 to 85 C with a pnp current that rises with absolute temperature, as in the circuit. R1 follows from the branch current, and each later step takes the schematic's values of the steps before it: R3 for 1.2 V and R4 for core drains at vref at the schematic's R1 and R2, and the largest tap that keeps the amplifier's input 25 mV under its 0.4 V limit at ss_cold (ss models, high resistors, -40 C, 1.62 V, R1 as simulated, where node A is highest). vref by hand is R3 ((kT/q) ln 8 / R1 + VBE / R2) with the schematic's units and an ideal mirror.

.. literalinclude:: bandgap_sizing.txt

.. list-table:: Hand figures against the ``vref`` bench at tt, R1 as simulated, from the run in *Results*
   :header-rows: 1

   * - Quantity
     - By hand
     - Bench
   * - current in R1 (uA)
     - 0.1624
     - 0.1660, from (``nb`` - ``ne``) / R1
   * - branch current (uA)
     - 0.3269
     - 0.3297 in MO, from vref / R3
   * - node A (V)
     - 0.6320
     - 0.6326
   * - vref (V)
     - 1.1909
     - 1.2011
   * - node A at ss_cold (V)
     - 0.7626
     - 0.7631
   * - amplifier input at ss_cold (V)
     - 0.3682
     - 0.3685 (``tap_v``)

The hand vref lies 0.85 % under the bench. Most of the difference is in the current through R1, 2.2 % above the ideal. dVBE between ``na`` and ``ne`` is 1.43 % above (kT/q) ln 8, close to the 1.40 % that the pnp bench reads at 0.17 uA a branch at tt (``doc/bandgap_pnp_error.txt``), and the amplifier's offset of 0.20 mV between its inputs puts ``nb`` 0.42 mV above ``na``. MO carries 0.3 % less than the core branches, because its drain sits at vref while the core drains sit 43 mV lower. ``tests/test_bandgap_sizing.py`` holds the hand vref to the bench within 1 % at tt and requires the same formula with R1 and R2 swapped (6.31 V) to miss by more than 1 %.

The schematic's R2 of 58 units lies above the hand figure of 55.2. The hand figure assumes an ideal mirror, but the core drains follow VBE through R4 (1.28 V at -40 C, 1.04 V at 85 C at tt) while MO's drain stays at vref, and MO's share of the branch current falls by about 1.7 % from -40 to 85 C. A larger R2 weakens the falling VBE term to make up for part of it. The hand R4 of 26.2 units would put the core drains at vref at 27 C only, and the survey's 24 units are kept. At 58 units the tempco is 28.8 ppm/C at tt as simulated, where vref falls with temperature, and 20.4 ppm/C with the card's coefficient, where it rises, since a res_xhigh_po body that falls with temperature makes the pnp current rise faster than absolute temperature, and VBE then falls more slowly.

Benches
-------

The benches are ``command`` benches of ``signoff/bandgap.toml`` that run ``python3 -m inclay.bandgap_bench``. The runner reads the bench decks that ``make`` netlists from three schematics, and the netlist and corner that signoff hands it, and runs each bench in both R1 cases. It uses the amplifier's runner (``inclay/bench.py``) for the deck's body, the rows' bounds, ngspice itself and the report of the worse case, so it prints each figure under its own name (the worse of the two cases against its row), with ``_sim`` and ``_card`` beside it. No bench sweeps: a nodeset holds only at the first point of a DC sweep, and the survey's supply sweep landed on vref = -1504 V at its second point.

.. list-table:: Benches
   :header-rows: 1
   :widths: 12 18 34 22 14

   * - Bench
     - Deck
     - Points
     - Figures
     - Rows
   * - ``vref``
     - ``benches/bandgap_op.sch``
     - one operating point at the corner
     - ``vref_v``, ``idd_ua``, ``tap_v``
     - ``works``, ``output``, ``supply_current``, ``output_spread``
   * - ``tempco``
     - ``benches/bandgap_op.sch``
     - six operating points at -40, -15, 10, 27, 50 and 85 C, at the corner's process, supply and resistors
     - ``tc_ppm``, ``vref_spread_mv``
     - ``tempco``
   * - ``line``
     - ``benches/bandgap_op.sch``
     - two operating points at 1.62 and 1.98 V, at the corner's temperature
     - ``line_mv_v``, ``line_slope_mv_v``
     - ``line``
   * - ``noise``
     - ``benches/bandgap_noise.sch``
     - ``.noise`` of vref from 10 Hz to 10 kHz, 20 points a decade, ``ac 1`` on the supply
     - ``vn_uv``
     - ``noise``
   * - ``startup``
     - ``benches/bandgap_startup.sch`` and ``bandgap_op.sch``
     - a 1 ms supply ramp from 0 V with every node at 0 V (uic), held for 1 ms, and an operating point
     - ``vref_ratio``, ``vref_end_v``
     - ``startup``

``tc_ppm`` is the box method over the six points: (largest vref - least vref) / (mean vref x 125 C), in ppm/C, and ``vref_spread_mv`` is the spread itself. The corner's own temperature does not enter, so ss_cold and ss_hot, which differ only in temperature, give the same figure, and so do ff_cold and ff_hot. ``line_slope_mv_v`` is (vref at 1.98 V - vref at 1.62 V) / 0.36 V in mV/V with its sign, and ``line_mv_v`` its magnitude, which the row judges. ``vn_uv`` is ngspice's integral of the output noise over the band, in uVrms. ``vref_ratio`` is vref at the last point of the ramp's run over vref at the operating point. ``tap_v`` is the higher of the amplifier's two inputs.

Operating points
~~~~~~~~~~~~~~~~

Every operating point is solved under KLU with a ``.nodeset`` on the main nodes: vref, ``pg``, ``na``, ``nb``, ``ne``, ``ta``, ``tb``, ``da``, ``db`` and eleven nodes of the amplifier (``pb``, ``pc``, ``n1``, ``tail``, ``d1``, ``v1``, ``nc``, ``g9``, ``pr``, ``tailc``, ``outc``). The resistor model's voltage coefficient gives Newton false roots kilovolts away, and the nodeset keeps it near the running state. A point runs twice. The first run solves the bench's circuit alone from the runner's fixed nodeset at ngspice's default tolerance, and the second runs the bench's deck at ``reltol=1e-5`` from a nodeset at every main node of the first. This is needed because at ff_cold the fixed nodeset at ``reltol=1e-5`` sends KLU into gmin stepping, which walked to a false root with vref at 2.99 V and ``na`` at -4545 V, while at the default tolerance the same stepping finds the running state, and from a nodeset at that state Newton converges at 1e-5 without stepping. In the run in *Results*, 84 of the 236 first runs needed gmin stepping and none of the second.

The runner fails a point, and with it the bench at that corner, when any main node of either run lies more than 50 mV outside 0 V to the point's supply, when ngspice prints no voltage for one of them, or when a node of the second run lies more than 20 mV from the first. The main nodes are the nodeset's, ``st`` and the amplifier's R1 string (``nr`` and ``nm``), where the survey once found 148 V with vref at 8 uV, so a guard on vref alone would miss that root. A point whose first run fails from the fixed nodeset, outside the rails or with an expression of the resistor model thrown out of range, runs once more from the main nodes' state of the nearest point of the same bench that ran (the earlier one on a tie), in a folder of its own (``LABEL.from_OTHER``), and fails the bench if that fails too. With R1 as the amplifier now draws it, the ``line`` bench's point at 1.98 V at ss_cold_lowrc lands on the false root at 2.99 V from the fixed nodeset under KLU and SPARSE alike, from gmin stepping too, and reaches the running state from the 1.62 V point's state; the ``tempco`` point at -15 C at ss_cold, R1 at the card's coefficient, found its state only after Newton threw a resistor expression out of range. A nodeset on a node that only a voltage source drives makes KLU stop, which is why the runner's stand-ins in ``tests/cases/bandgap`` hold their nodes through 1 kOhm.

In the card case the runner scales every res_xhigh_po and res_generic_nd body (``inclay/card.py``) at each point's own temperature before that point runs. A factor fixed at the corner's temperature reads 58.8 ppm/C at ss_cold on the survey's design (design review finding 26).

The noise deck solves on SPARSE, because ngspice runs no ``.noise`` under KLU: its operating point, from the same nodeset and at the same tolerance, is the one that the runner checks. The start-up's ramp runs on SPARSE too, with no nodeset and every node at 0 V, and its reference is its own operating point solved as above. It integrates by gear under a 2 us step ceiling, 500 steps on the 1 ms ramp, which resolves the loop's crossover near 400 kHz. Under the trapezoidal rule at 10 us, with R1 as the amplifier now draws it, vref ended at 2.80 V on the 1.98 V supply at ff_hot_highrc (R1 at the card's coefficient) and at 1.98 V at ff_cold, false states of the resistor model; that deck under gear at 2 or 10 us, or the trapezoidal rule at 2 us, ends at 1.2043 V. The runner fails a ramp that ends more than 50 mV outside the rails.

Checks of the benches
~~~~~~~~~~~~~~~~~~~~~

Each kind of figure is compared once at tt with a second simulation or a hand calculation (``tests/test_bandgap_crosscheck.py`` and ``tests/test_bandgap_sizing.py``), tightly enough to catch a factor of 2 or a swapped sign. The separate decks there are plain operating points on SPARSE from the survey's nodeset, which the runner does not write.

.. list-table:: Cross-checks at tt, from ``python3 -m pytest tests/test_bandgap_crosscheck.py`` on 2026-12-26
   :header-rows: 1
   :widths: 14 34 26 26

   * - Figure
     - Second simulation or hand calculation
     - Bench
     - Other
   * - ``vref_v``
     - vref by hand from the sizing code (within 1 %)
     - 1.20112 V
     - 1.19095 V
   * - ``idd_ua``
     - three branches of vref/R3 plus the amplifier alone in unity feedback at the tap voltage (within 2 %)
     - 5.0313 uA
     - 3 x 0.3297 + 4.0402 = 5.0293 uA
   * - ``tc_ppm``
     - separate decks at -40 and 85 C, each scaled at its own temperature in the card case (within 2 %)
     - 28.77 / 20.36 ppm/C
     - 28.78 / 20.36 ppm/C
   * - ``tc_ppm``
     - the bench at ss_cold against ss_hot (within 1 ppm/C)
     - 39.968 / 13.939 at ss_cold
     - 39.968 / 13.939 at ss_hot
   * - ``line_slope_mv_v``
     - separate decks at 1.62 and 1.98 V (within 3 %)
     - +1.6767 mV/V
     - +1.6750 mV/V
   * - ``vn_uv``
     - the integral of the printed spectrum, as power laws between points (within 1 %) and by trapezoids (within 5 %)
     - 411.13 uVrms
     - 411.17 and 411.43 uVrms
   * - ``vref_ratio``
     - a ramp with a 2 us step ceiling over a separate operating point (within 1e-3), which also reads vref under 0.2 V at 0.1 ms
     - 0.999979
     - 1.000000

``tests/test_bandgap_bench.py`` runs the ``vref`` bench on stand-ins of the bandgap whose main nodes are held by sources: one with every node inside the rails passes, and one with vref at 2.5 V, one whose only bad node is ``na`` at -0.2 V and one whose only bad node is the amplifier's ``nr`` at 148 V each fail, naming that node alone. It also holds each node at 49 mV inside and 51 mV past either rail, refuses a missing or garbled node voltage, a header without exactly one ``.temp`` and one ``.param vdd`` line, repeated or garbled points, and works the box method and the line slope by hand in both orders of their points.

Results
-------

``signoff run signoff/bandgap.toml -v -j 4`` on 2026-12-27 from 06:19, with the amplifier's R1 as its design page now gives it, ended ``SIGNOFF OPEN bandgap (not signed off): 1 passed; open: spec; not applicable: drc, lvs, pex, lef, rebuilt, goals, faults``. ``works/schematic`` passes at every corner in both R1 cases, and ``works`` itself fails only because the bandgap has no layout, which ``signoff/pending`` lists as ``bandgap:spec:works`` until issue 21. Every cell in this configuration has ``layout = ""``, so the drawn checks have nothing to judge here. The bandgap's own cells are signed in ``signoff/primitives.toml`` and the amplifier in ``signoff/ota.toml``. ``make bandgap-table`` writes the tables below from the last run.

Four stretch rows are missed on the schematic: ``line`` at the four hot corners, ``noise`` at every corner, ``supply_current`` at ff_hot and ff_hot_low, and ``output_spread``, with 9 of 30 mismatch samples outside 1.176 to 1.224 V (sigma 22.6 mV). The amplifier draws 4.04 of the 5.03 uA at tt, against 3.38 uA in the survey, which is why the supply current now misses where the survey read at most 5.73 uA. ``signoff/pending`` lists each missed row with its worst figure.

.. include:: bandgap_table.rst

The run took 4 minutes on four processes, beside a datasheet run on four more. Each bench's time in the last table is the runner's, for one R1 case, and a corner costs most where the first runs need gmin stepping (away from 27 C). The whole configuration needs about 14 processor-minutes, so it should take 2 to 3 minutes on eight cores.

Loop
----

The amplifier closes the reference's loop. It drives the mirror's gate line ``pg`` so that the taps ``ta`` and ``tb`` sit at one voltage. The studies of this page run on the schematic outside CI: ``make study-bandgap`` runs those of *Loop*, *Mismatch* and *Missed stretch rows* and writes their tables, and ``make crossings-bandgap`` those of *Crossings*. ``python3 -m study.bandgap loop`` measures the loop gain at the amplifier's output by a double injection on a copy of the schematic netlist. The copy parts ``pg`` into the amplifier's side (``oa``) and the gate line's side, a 0 V source ``vprobe`` joins the gate line (+) to ``oa`` (-), and a current source ``iinj`` drives the gate line. Two AC sweeps from 1 Hz to 100 MHz at 20 points a decade follow the operating point, the first with ``vprobe`` at 1 V and the second with ``iinj`` at 1 A. They give the voltage loop gain Tv = -v(oa)/v(pg) and the current loop gain Ti = i(vprobe)/(1 - i(vprobe)), where i(vprobe) is the part of the injected current that flows into the amplifier's output. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the impedances on either side of the break. The phase margin is 180 degrees plus the phase of T where its magnitude crosses 1, interpolated on log frequency. If the magnitude crosses 1 more than once, the least margin of all crossings is given, and a loop whose phase at 1 Hz lies more than 90 degrees from zero is refused as positive feedback.

Every operating point of the studies runs under KLU with ``reltol=1e-5`` and a nodeset on the main nodes (vref 1.2 V, pg 0.8 V, na and nb 0.65 V, ta and tb 0.32 V, da and db 1.2 V, ne 0.6 V). A run fails when any main node lies outside the rails. Where KLU finds no operating point or one outside the rails, the run is repeated once on SPARSE, the KLU log is kept as ``run_klu.log``, and the table that uses it names the run. This happened at ss, 1.98 V, -40 C with high passives in the card case, where KLU put vref at 2.97 V and the nodes of the pnp branches at -5268 V, and SPARSE found vref at 1.2014 V, and once more in *Missed stretch rows*. In the card case every res_xhigh_po and res_generic_nd body in the netlist, the amplifier's R1 and Rc included, is scaled to the card's coefficient at the run's own temperature (``inclay/card.py``).

.. include:: bandgap_loop.rst

The least margin is 34.9 degrees, at ss_cold with R1 at the card coefficient, and no case keeps 50 degrees (36.2 degrees before the amplifier's R1 was redrawn, which raised its bias current at the cold corners and the loop's crossover with it). The survey's design, whose amplifier had no cascodes, kept 51.7 degrees at its worst case (ff_cold in the card case) with crossovers of 350 to 383 kHz. The design as drawn crosses over at 355 to 510 kHz. The margin follows the capacitance of the mirror's gate line (twelve 10 x 8 um units and two dummies), which the amplifier's output drives. Four times that area leaves the loop unstable (*Sizing attempts* under *Mismatch*), and mirror units of 2/20 in place of 10/8, half the area at a lower gm/ID, lower the loop's gain and crossover and give the margins of the second table: at least 53.9 degrees over the sixteen cases. They keep the mirror's share of the mismatch spread, but vref then moves more over the corners (1.1912 to 1.2152 V against 1.1979 to 1.2043 V), and they do not change the supply current, which reaches 6.59 to 6.60 uA at ff_hot in the card case with or without them. The change is in the signed mirror cell, so it is left to the design.

The probe was compared at tt with a second method (``python3 -m study.bandgap check``, and ``tests/test_bandgap_study.py``). The loop is broken at the gate line by 1 GOhm, which closes it at DC, and driven there through 1 mF from an AC source. The amplifier's output then drives a replica of the gate line's load in place of the gate line: a copy of the mirror cell with its drains held at the operating point's da, db and vref, and a copy of the start-up cell with its input at vref. T is -v(oa)/v(pg). The replica leaves out the Miller part of the pfets' gate-drain capacitance, since its drains stand still. The test holds the two within 0.5 dB, 5 % of the crossover and 3 degrees, which a factor of 2 (6 dB, and about twice the crossover) or a sign error (180 degrees) cannot meet. A larger break resistor lets the leakage on the gate line pull the amplifier's output away from its operating point, so the break is 1 GOhm.

.. include:: bandgap_check.rst

The probe's own arithmetic is held by a test on an ideal loop (a transconductor with a 1 kHz pole, 10 kOhm of output resistance and a 100 kOhm, 17.5 pF load), whose loop gain is known in closed form: the probe's decks and reader give it within 1e-4 at every point, and Tv or Ti alone would miss it by more than 10 % near the crossover.

Mismatch
--------

The ``output`` row asks for every one of 30 mismatch samples at tt within 1.176 to 1.224 V. ``python3 -m study.bandgap mismatch`` runs the same 30 samples as signoff numbers them: the kit's mismatch on (``MC_MM_SWITCH=1``) and ``.option seed=N`` for sample N, seeds 1 to 30, each an operating point of the schematic. The kit draws every device's numbers in the order of the netlist, so these are not the numbers of signoff's own samples, whose decks hold other instances, but they come from the same distribution.

Each contributor's share comes from switching the mismatch on in one group alone. The switch is a parameter of the kit's device models, and a parameter set on a subcircuit's ``.subckt`` line reaches every device inside it, so a run with ``MC_MM_SWITCH=1`` on the line of ``ota``, ``bandgap_mirror``, ``bandgap_pnp``, ``bandgap_resistors`` or the start-up and MiM cells, and 0 in the header, gives that group's shift of vref. The kit draws a device's numbers whether its switch is on or not, so each device draws the same numbers in every run of one seed, and each sample's group shifts add up to its shift with all mismatch on (within 0.35 mV in the run below). The resistors and the mirror are split further by element: each chosen instance goes through a wrapper subcircuit that carries the switch and hands its parameters on. The amplifier's offset is read as the difference of the taps with only the amplifier's mismatch on, and its gain to vref from a DC source in series with the amplifier's + input, stepped from -1 to +1 mV.

These runs set a nodeset on the amplifier's inner nodes at their tt values as well, because with the main nodes alone Newton fails and the operating point takes gmin stepping. The first lines of the report below compare the two.

.. include:: bandgap_mismatch.rst

The card case moves no group's sigma by more than 0.05 mV at tt, so the split by element runs with R1 as simulated only. The shares add up to 90 % of the variance. The rest is the covariance of the groups over 30 samples, which would vanish over many. The spread is 22.6 mV, against 23.4 and 23.7 mV in the two sets of the design review on the survey's design (finding 27), and 9 of the 30 samples lie outside the window. With the amplifier's R1 redrawn the kit draws other numbers for the same seeds, since the netlist holds more devices: the run before read 25.3 mV with 11 outside.

The resistors lead, and within them R2. R2's share is not its current but its taps. Each unit of res_xhigh_po_0p69 at 0.69 x 21 um has a body mismatch of 4.64 %/sqrt(0.69 x 21) = 1.22 %. A tap 28 units up a string of 58 (k = 0.483) then moves by k (1 - k) 1.22 % sqrt(1/28 + 1/30) = 0.080 % of the node voltage, which is about 0.633 V at tt (the taps' 0.305 V over k), so by 0.51 mV for each string and 0.72 mV for the difference of the two. The amplifier holds the taps equal, so this acts as an offset at its input, which reaches vref with the same gain of 25.7: 18.4 mV by hand against 18.2 mV in the run. The gain is about R3/(k R1), the output's PTAT part over dVBE, divided by the tap's fraction, and it carries the amplifier's own offset of 0.363 mV to 9.3 mV at vref. The mirror's 10.6 mV come from MA against MB (8.6 mV, whose current difference the loop turns into an offset in the same way) and from MO (7.3 mV, which sets vref directly). The pnps add 1.0 mV, R1 3.0 mV and R3 1.7 mV.

Sizing attempts
~~~~~~~~~~~~~~~

``python3 -m study.bandgap attempts`` runs each change on a copy of the netlist over the same 30 seeds, with the loop at tt and the taps at ss_cold. The supply current does not change: no attempt moves a branch current. A change that adds devices shifts the order in which the kit draws its numbers, so the samples of an attempt are not those of the design as drawn, and a sigma over 30 samples is uncertain by about 13 %.

.. include:: bandgap_attempts.rst

The attempts show four things.

- R2 of 2 x 2 units (four units in place of each, 464 units in all instead of 116) halves R2's share, and the spread falls to 17.3 mV with 4 samples outside. Three by three units reach 15.3 mV with 5 outside, because the mirror and the amplifier then lead. The extra units' capacitance to the substrate costs 3 to 6 degrees of margin at tt.
- The taps at 30 units above vss lower the gain from 25.7 to about 24, at 0.395 V on the amplifier's input at ss_cold, against its limit of 0.4 V. There is no more room in this direction.
- A larger mirror lowers its share but loads the gate line: four times the area (20/16) leaves the loop unstable (-7 degrees at tt). Mirror units of 2/20 keep the mirror's share (23.0 mV in all) and give the loop 59.5 degrees at tt.
- The three that keep the loop together (R2 of 2 x 2 units, the taps at 30 and mirror units of 2/20) reach 16.5 mV with 3 samples outside, at 53.4 degrees at tt and at least 47.7 degrees over the sixteen cases of *Loop*.

No attempt holds the row. Every sample within 24 mV over 30 samples needs a sigma of about 9 mV, and the amplifier's offset alone gives 11.5 mV at the present gain (0.448 mV times 25.7 over these seeds). The row therefore needs the gain from the amplifier's input to vref halved, as well as R2 at 2 x 2 units and the mirror's mismatch halved without loading the gate line. The gain is set by the taps, which the amplifier's input range of 0.4 V at ss_cold forces to k = 0.483. An amplifier whose input works at the full node voltage (0.77 V at ss_cold) would remove the taps, their mismatch and half the gain. These are changes to signed cells and to the amplifier, so they are left to the design.

Missed stretch rows
-------------------

Two stretch rows were missed in the survey: the line regulation (at most 2 mV/V) and the output noise (at most 50 uV rms from 10 Hz to 10 kHz). ``python3 -m study.bandgap stretch`` splits both into their sources at tt and ss_cold in both R1 cases, and runs the changes tried.

The line regulation is vref's change between operating points at 1.62 and 1.98 V, as the ``line`` bench reads it. For its sources the amplifier, the mirror and the start-up each get their own supply source in a copy of the netlist, and each is driven alone at 1 Hz (an AC run at the operating point) at 1.62, 1.71, 1.80, 1.89 and 1.98 V. The table gives each part's mean over the range by Simpson's rule, and its last column drives all three at once, which must agree with the operating points' figure.

The noise is a ``.noise`` run of v(vref) with ``ac 1`` on the supply source, integrated from 10 Hz to 10 kHz, on SPARSE (ngspice runs no ``.noise`` under KLU). ngspice prints each device's integrated part, and the study adds them in power by group. A device that falls in no group, or parts that do not make up the total, fail the run.

The table below is from the study's run of 2026-12-26, on the amplifier before its R1 was redrawn. Run again on 2026-12-27 (``make study-bandgap``, from 06:44), the study stopped at ss_cold in the card case at 1.8 V, whose operating point lands on a false root with vref at 2.796 V under KLU, under SPARSE, from gmin stepping and with the amplifier's inner nodes in the nodeset. The study has no retry from a neighbouring point's state, which the sign-off runner now has (see *Benches*), so its figures were not remade.

.. include:: bandgap_stretch.rst

Line regulation
~~~~~~~~~~~~~~~

The slope is not constant along the range (at tt it falls from 2.53 mV/V at 1.62 V to 1.34 mV/V at 1.98 V), so the parts are integrated over five supplies. Integrated, they agree with the operating points within 0.01 mV/V, so the split accounts for the whole figure. The design meets the row at tt (1.68 mV/V) and at ss_cold (-0.29 mV/V) in both R1 cases. The survey's worst line regulation was at the hot corners, which this split does not run.

The survey found the amplifier's own supply rejection to lead. With the cascodes the amplifier's supply carries 0.065 mV/V at tt, 4 % of the figure, and the mirror's supply carries the rest. The mirror's three pfets see the supply through their output conductance. MA and MB carry the currents that the core sets, and the loop moves the gate line until they do, so a supply step moves MO's current only as far as its conductance differs from theirs. Their drains do not sit at one voltage: MO's is vref, and MA's and MB's, da and db, lie 42.6 and 42.2 mV lower at tt and 1.62 V. Two more units in R4a and R4b bring them within 2.5 mV and lower the line at tt from 1.68 to 1.18 mV/V, but take it at ss_cold from -0.29 to -1.58 mV/V, so the drains' match is only one part of the difference. Mirror units of 2/20 worsen it at both corners (2.26 and -1.44 mV/V), and the other changes move it little. A cascode on each branch would hold the three drains still and remove most of the mirror's part at every corner, if the 0.42 V between vref and the supply at 1.62 V leaves room for it. The signed mirror cell has none, so this is left to the design.

Noise
~~~~~

At tt the output noise is 411 uV rms, eight times the row, and 333 uV of it is flicker noise. In power, QA carries 34 %, the amplifier's load mirror 21 %, the eight pnps of QB 19 %, the bandgap's mirror 19 % and the amplifier's input pair 7 %. At ss_cold in the card case the total is 463 uV rms with about the same shares. The row needs the noise power divided by 68, so no single source can reach it: even with QA, QB and the amplifier without noise, the bandgap's mirror alone gives 177 uV rms. The changes tried reach 384 uV rms at best (every pnp repeated four times, which keeps the 1:8 and lowers each pnp's flicker current). Lifting the taps lowers the amplifier's part by lowering its gain to vref (404 uV rms), the other mirror units raise the mirror's part (425 uV rms), and R4 moves nothing. The row stays missed. Every large source is the flicker noise of a device whose size a signed cell fixes, and none of the changes comes near 68 times less power.

Crossings
---------

``python3 -m study.bandgap crossings`` (``make crossings-bandgap``, outside CI) runs the bandgap at the sixteen crossings of the specification's ranges, as the amplifier's crossings study does: ss and ff, 1.62 and 1.98 V, -40 and 85 C, and resistors and capacitors low and high. Each crossing runs the probe of *Loop* in both R1 cases, which gives vref and the supply current from its operating point and the loop's figures. The rows of the ``vref`` bench are judged at every crossing.

The table below and the paragraph after it are from the study's run of 2026-12-26, on the amplifier before its R1 was redrawn. Run again on 2026-12-27 (``make crossings-bandgap``, from 06:52), the study stopped at ff, 1.98 V, -40 C with high passives in the card case, where KLU and then SPARSE put vref at 2.969 V, a false root; as in *Missed stretch rows*, the study has no retry from a neighbouring point's state, so its figures were not remade. The amplifier's own supply current at ss, 1.98 V, 85 C with low passives fell by 7 % with the redraw (6.04 to 5.61 uA on its schematic), so the bandgap's 7.38 uA there would fall by about 0.4 uA; that is an estimate from the amplifier's change alone, not a run.

.. include:: bandgap_crossings.rst

vref stays within 1.1978 to 1.2043 V at every crossing in both R1 cases, inside the ``output`` row, so the nine crossings that no signed corner covers add nothing to the output's spread. The supply current is the row that the crossings find. The hot crossings with low passives draw the most, and the worst of them is not a signed corner: ss at 1.98 V and 85 C with low passives draws 7.38 uA in the card case, against 6.61 uA at ff_hot, the signed set's worst. The least phase margin, 33.7 degrees at ss, 1.98 V, -40 C with low passives in the card case, lies 2.5 degrees under the signed corners' least (36.2 degrees at ss_cold).
