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

The runner fails a point, and with it the bench at that corner, when any main node of either run lies more than 50 mV outside 0 V to the point's supply, when ngspice prints no voltage for one of them, or when a node of the second run lies more than 20 mV from the first. The main nodes are the nodeset's, ``st`` and the amplifier's R1 string (``nr`` and ``nm``), where the survey once found 148 V with vref at 8 uV, so a guard on vref alone would miss that root. A nodeset on a node that only a voltage source drives makes KLU stop, which is why the runner's stand-ins in ``tests/cases/bandgap`` hold their nodes through 1 kOhm.

In the card case the runner scales every res_xhigh_po and res_generic_nd body (``inclay/card.py``) at each point's own temperature before that point runs. A factor fixed at the corner's temperature reads 58.8 ppm/C at ss_cold on the survey's design (design review finding 26).

The noise deck solves on SPARSE, because ngspice runs no ``.noise`` under KLU: its operating point, from the same nodeset and at the same tolerance, is the one that the runner checks. The start-up's ramp runs on SPARSE too, with no nodeset and every node at 0 V, and its reference is its own operating point solved as above. A 10 us step ceiling puts 100 steps on the 1 ms ramp, and the ratio at tt agrees with a 2 us ceiling within 2e-5.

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

``signoff run signoff/bandgap.toml -v -j 2`` on 2026-12-26 from 16:42 ended ``SIGNOFF OPEN bandgap (not signed off): 1 passed; open: spec; not applicable: drc, lvs, pex, lef, rebuilt, goals, faults``. ``works/schematic`` passes at every corner in both R1 cases, and ``works`` itself fails only because the bandgap has no layout, which ``signoff/pending`` lists as ``bandgap:spec:works`` until issue 21. Every cell in this configuration has ``layout = ""``, so the drawn checks have nothing to judge here. The bandgap's own cells are signed in ``signoff/primitives.toml`` and the amplifier in ``signoff/ota.toml``. ``make bandgap-table`` writes the tables below from the last run.

Four stretch rows are missed on the schematic: ``line`` at the four hot corners, ``noise`` at every corner, ``supply_current`` at ff_hot and ff_hot_low, and ``output_spread``, with 11 of 30 mismatch samples outside 1.176 to 1.224 V. The amplifier draws 4.04 of the 5.03 uA at tt, against 3.38 uA in the survey, which is why the supply current now misses where the survey read at most 5.73 uA. ``signoff/pending`` lists each missed row with its worst figure.

.. include:: bandgap_table.rst

The run took 7.5 minutes on two processes. Each bench's time in the last table is the runner's, for one R1 case, and a corner costs most where the first runs need gmin stepping (away from 27 C). The whole configuration needs about 14 processor-minutes, so it should take 2 to 3 minutes on eight cores.
