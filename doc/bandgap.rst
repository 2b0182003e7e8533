1.2 V bandgap
=============

Loop
----

The amplifier closes the reference's loop. It drives the mirror's gate line ``pg`` so that the taps ``ta`` and ``tb`` sit at one voltage. The studies of this page run on the schematic outside CI: ``make study-bandgap`` runs those of *Loop*, *Mismatch* and *Missed stretch rows* and writes their tables, and ``make crossings-bandgap`` those of *Crossings*. ``python3 -m study.bandgap loop`` measures the loop gain at the amplifier's output by a double injection on a copy of the schematic netlist. The copy parts ``pg`` into the amplifier's side (``oa``) and the gate line's side, a 0 V source ``vprobe`` joins the gate line (+) to ``oa`` (-), and a current source ``iinj`` drives the gate line. Two AC sweeps from 1 Hz to 100 MHz at 20 points a decade follow the operating point, the first with ``vprobe`` at 1 V and the second with ``iinj`` at 1 A. They give the voltage loop gain Tv = -v(oa)/v(pg) and the current loop gain Ti = i(vprobe)/(1 - i(vprobe)), where i(vprobe) is the part of the injected current that flows into the amplifier's output. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the impedances on either side of the break. The phase margin is 180 degrees plus the phase of T where its magnitude crosses 1, interpolated on log frequency. If the magnitude crosses 1 more than once, the least margin of all crossings is given, and a loop whose phase at 1 Hz lies more than 90 degrees from zero is refused as positive feedback.

Every operating point of the studies runs under KLU with ``reltol=1e-5`` and a nodeset on the main nodes (vref 1.2 V, pg 0.8 V, na and nb 0.65 V, ta and tb 0.32 V, da and db 1.2 V, ne 0.6 V). A run fails when any main node lies outside the rails. Where KLU finds no operating point or one outside the rails, the run is repeated once on SPARSE, the KLU log is kept as ``run_klu.log``, and the table that uses it names the run. This happened at ss, 1.98 V, -40 C with high passives in the card case, where KLU put vref at 2.97 V and the nodes of the pnp branches at -5268 V, and SPARSE found vref at 1.2014 V, and once more in *Missed stretch rows*. In the card case every res_xhigh_po and res_generic_nd body in the netlist, the amplifier's R1 and Rc included, is scaled to the card's coefficient at the run's own temperature (``inclay/card.py``).

.. include:: bandgap_loop.rst

The least margin is 36.2 degrees, at ss_cold with R1 at the card coefficient, and no case keeps 50 degrees. The survey's design, whose amplifier had no cascodes, kept 51.7 degrees at its worst case (ff_cold in the card case) with crossovers of 350 to 383 kHz. The design as drawn crosses over at 346 to 518 kHz. The margin follows the capacitance of the mirror's gate line (twelve 10 x 8 um units and two dummies), which the amplifier's output drives. Four times that area leaves the loop unstable (*Sizing attempts* under *Mismatch*), and mirror units of 2/20 in place of 10/8, half the area at a lower gm/ID, lower the loop's gain and crossover and give the margins of the second table: at least 54.6 degrees over the sixteen cases. They keep the mirror's share of the mismatch spread, but vref then moves more over the corners (1.1912 to 1.2152 V against 1.1978 to 1.2043 V), and they do not change the supply current, which reaches 6.61 uA at ff_hot in the card case with or without them. The change is in the signed mirror cell, so it is left to the design.

The probe was compared at tt with a second method (``python3 -m study.bandgap check``, and ``tests/test_bandgap_study.py``). The loop is broken at the gate line by 1 GOhm, which closes it at DC, and driven there through 1 mF from an AC source. The amplifier's output then drives a replica of the gate line's load in place of the gate line: a copy of the mirror cell with its drains held at the operating point's da, db and vref, and a copy of the start-up cell with its input at vref. T is -v(oa)/v(pg). The replica leaves out the Miller part of the pfets' gate-drain capacitance, since its drains stand still. The test holds the two within 0.5 dB, 5 % of the crossover and 3 degrees, which a factor of 2 (6 dB, and about twice the crossover) or a sign error (180 degrees) cannot meet. A larger break resistor lets the leakage on the gate line pull the amplifier's output away from its operating point, so the break is 1 GOhm.

.. include:: bandgap_check.rst

The probe's own arithmetic is held by a test on an ideal loop (a transconductor with a 1 kHz pole, 10 kOhm of output resistance and a 100 kOhm, 17.5 pF load), whose loop gain is known in closed form: the probe's decks and reader give it within 1e-4 at every point, and Tv or Ti alone would miss it by more than 10 % near the crossover.

Mismatch
--------

The ``output`` row asks for every one of 30 mismatch samples at tt within 1.176 to 1.224 V. ``python3 -m study.bandgap mismatch`` runs the same 30 samples as signoff numbers them: the kit's mismatch on (``MC_MM_SWITCH=1``) and ``.option seed=N`` for sample N, seeds 1 to 30, each an operating point of the schematic. The kit draws every device's numbers in the order of the netlist, so these are not the numbers of signoff's own samples, whose decks hold other instances, but they come from the same distribution.

Each contributor's share comes from switching the mismatch on in one group alone. The switch is a parameter of the kit's device models, and a parameter set on a subcircuit's ``.subckt`` line reaches every device inside it, so a run with ``MC_MM_SWITCH=1`` on the line of ``ota``, ``bandgap_mirror``, ``bandgap_pnp``, ``bandgap_resistors`` or the start-up and MiM cells, and 0 in the header, gives that group's shift of vref. The kit draws a device's numbers whether its switch is on or not, so each device draws the same numbers in every run of one seed, and each sample's group shifts add up to its shift with all mismatch on (within 0.35 mV in the run below). The resistors and the mirror are split further by element: each chosen instance goes through a wrapper subcircuit that carries the switch and hands its parameters on. The amplifier's offset is read as the difference of the taps with only the amplifier's mismatch on, and its gain to vref from a DC source in series with the amplifier's + input, stepped from -1 to +1 mV.

These runs set a nodeset on the amplifier's inner nodes at their tt values as well, because with the main nodes alone Newton fails and the operating point takes gmin stepping. The first lines of the report below compare the two.

.. include:: bandgap_mismatch.rst

The card case moves no group's sigma by more than 0.05 mV at tt, so the split by element runs with R1 as simulated only. The shares add up to 90 % of the variance. The rest is the covariance of the groups over 30 samples, which would vanish over many. The spread is 25.3 mV, against 23.4 and 23.7 mV in the two sets of the design review on the survey's design (finding 27), and 11 of the 30 samples lie outside the window.

The resistors lead, and within them R2. R2's share is not its current but its taps. Each unit of res_xhigh_po_0p69 at 0.69 x 21 um has a body mismatch of 4.64 %/sqrt(0.69 x 21) = 1.22 %. A tap 28 units up a string of 58 (k = 0.483) then moves by k (1 - k) 1.22 % sqrt(1/28 + 1/30) = 0.080 % of the node voltage, which is about 0.633 V at tt (the taps' 0.305 V over k), so by 0.51 mV for each string and 0.72 mV for the difference of the two. The amplifier holds the taps equal, so this acts as an offset at its input, which reaches vref with the same gain of 25.7: 18.4 mV by hand against 18.3 mV in the run. The gain is about R3/(k R1), the output's PTAT part over dVBE, divided by the tap's fraction, and it carries the amplifier's own offset of 0.363 mV to 9.3 mV at vref. The mirror's 10.6 mV come from MA against MB (8.6 mV, whose current difference the loop turns into an offset in the same way) and from MO (7.3 mV, which sets vref directly). The pnps add 1.0 mV, R1 3.0 mV and R3 1.7 mV.

Sizing attempts
~~~~~~~~~~~~~~~

``python3 -m study.bandgap attempts`` runs each change on a copy of the netlist over the same 30 seeds, with the loop at tt and the taps at ss_cold. The supply current does not change: no attempt moves a branch current. A change that adds devices shifts the order in which the kit draws its numbers, so the samples of an attempt are not those of the design as drawn, and a sigma over 30 samples is uncertain by about 13 %.

.. include:: bandgap_attempts.rst

The attempts show four things.

- R2 of 2 x 2 units (four units in place of each, 464 units in all instead of 116) halves R2's share, and the spread falls to about 17 mV with 5 samples outside. Three by three units reach no further, because the mirror and the amplifier then lead. The extra units' capacitance to the substrate costs 3 to 6 degrees of margin at tt.
- The taps at 30 units above vss lower the gain from 25.7 to about 24, at 0.395 V on the amplifier's input at ss_cold, against its limit of 0.4 V. There is no more room in this direction.
- A larger mirror lowers its share but loads the gate line: four times the area (20/16) leaves the loop unstable (-7 degrees at tt). Mirror units of 2/20 keep the mirror's share (25.8 mV in all) and give the loop 59.5 degrees at tt.
- The three that keep the loop together (R2 of 2 x 2 units, the taps at 30 and mirror units of 2/20) reach 16.9 mV with 4 samples outside, at 53.4 degrees at tt and at least 48.5 degrees over the sixteen cases of *Loop*.

No attempt holds the row. Every sample within 24 mV over 30 samples needs a sigma of about 9 mV, and the amplifier's offset alone gives 9.3 mV at the present gain. The row therefore needs the gain from the amplifier's input to vref halved, as well as R2 at 2 x 2 units and the mirror's mismatch halved without loading the gate line. The gain is set by the taps, which the amplifier's input range of 0.4 V at ss_cold forces to k = 0.483. An amplifier whose input works at the full node voltage (0.77 V at ss_cold) would remove the taps, their mismatch and half the gain. These are changes to signed cells and to the amplifier, so they are left to the design.

Missed stretch rows
-------------------

Two stretch rows were missed in the survey: the line regulation (at most 2 mV/V) and the output noise (at most 50 uV rms from 10 Hz to 10 kHz). ``python3 -m study.bandgap stretch`` splits both into their sources at tt and ss_cold in both R1 cases, and runs the changes tried.

The line regulation is vref's change between operating points at 1.62 and 1.98 V, as the ``line`` bench reads it. For its sources the amplifier, the mirror and the start-up each get their own supply source in a copy of the netlist, and each is driven alone at 1 Hz (an AC run at the operating point) at 1.62, 1.71, 1.80, 1.89 and 1.98 V. The table gives each part's mean over the range by Simpson's rule, and its last column drives all three at once, which must agree with the operating points' figure.

The noise is a ``.noise`` run of v(vref) with ``ac 1`` on the supply source, integrated from 10 Hz to 10 kHz, on SPARSE (ngspice runs no ``.noise`` under KLU). ngspice prints each device's integrated part, and the study adds them in power by group. A device that falls in no group, or parts that do not make up the total, fail the run.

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

.. include:: bandgap_crossings.rst

vref stays within 1.1978 to 1.2043 V at every crossing in both R1 cases, inside the ``output`` row, so the nine crossings that no signed corner covers add nothing to the output's spread. The supply current is the row that the crossings find. The hot crossings with low passives draw the most, and the worst of them is not a signed corner: ss at 1.98 V and 85 C with low passives draws 7.38 uA in the card case, against 6.61 uA at ff_hot, the signed set's worst. The least phase margin, 33.7 degrees at ss, 1.98 V, -40 C with low passives in the card case, lies 2.5 degrees under the signed corners' least (36.2 degrees at ss_cold).
