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
     - ``loop`` bench at all eight corners on the schematic before layout, then extracted, and a sizing test that holds the predicted phase margin to the bench within 5 degrees at tt. Not yet built. The pair cell that the fix asks for (500/1 per side) is built and signed off in ``signoff/primitives.toml``.
   * - 2
     - The unity-gain frequency misses 500 kHz at ss_cold. gm1 follows Iref (0.65 of tt) while Cc is 13 % high, and a 50/10 load gave 0.40 MHz.
     - high
     - The budget asks for about 800 kHz at tt. A 20/10 load gives 494 kHz at ss_cold, so the design must still find margin in Cc or current (240 nA of Iref gives 601 kHz).
     - ``loop`` bench at ss_cold and ss_cold_lowrc on the schematic, and a sizing test of the mirror pole. Not yet built.
   * - 3
     - No load mirror between 10 and 20 um meets noise, weak inversion and its pole together (10/10 gives 168 nV/rtHz at ss_cold, 20/20 gives 19.9 S/A, 30/20 puts the pole at 0.29 MHz).
     - medium
     - The sizing code sizes M3 and M4 against all three and prints them, and source degeneration with res_xhigh_po is allowed.
     - ``op`` bench (gmid_min) at tt, ``noise`` bench at ss_cold, and a sizing test that rejects a 20/20 load. Not yet built.
   * - 4
     - The reference paper's start-up draws 545 nA of static current on the K = 4, 240 kOhm reference, and its devices fail the op rows.
     - high
     - The start-up's static current stays under 1 % of Iref, or every start-up device meets the op rows.
     - ``op`` bench listing the start-up devices, the ``startup`` bench and the removed-start-up fault. Not yet built.
   * - 5
     - The op check's idle count cannot match on extracted netlists, because extraction keeps the dummies that LVS drops.
     - medium
     - Dummies are counted apart and held to the count that the primitives report. Each primitive cell reports its dummy count (the input pair has 8).
     - The op check on the schematic and on ``signoff extract`` output, with a case of one extra idle device. Not yet built.
   * - 6
     - An lvt current source fed from a regular-VT diode carries three orders of magnitude more current than drawn (2.5 mA for 200 nA).
     - medium
     - Every mirror is drawn within one device flavour.
     - ``mirror`` bench with the drawn flavours, and the supply current at tt. Not yet built.
   * - 7
     - Cutting the input pair's L to 0.15 um at W = 1000 um keeps noise under 150 nV/rtHz at three corners, so the fault is caught only at ff_hot by accident.
     - medium
     - The fault patch keeps W/L (500/1 becomes 75/0.15), which raises the flicker noise to about 212 nV/rtHz at tt.
     - The ``[[fault]]`` on spec:noise and a pytest that applies the patch to a copy. Not yet built.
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
     - The amplifier benches with the scaled R1. Not yet built, and listed in ``signoff/pending`` as ``inclay:case:r1_tempco``. The resistor behaviour itself is covered by ``tests/test_resistor_tempco.py`` (built).
   * - 11
     - The plan let a release go out with a binding row unmet when three recorded attempts showed it out of reach, which would release the amplifier below its 500 kHz row.
     - medium
     - The project's release rule has no such exception. A row shown out of reach stays in ``signoff/pending`` with its best figure, and it blocks the release.
     - The release rule in the README. Built.
