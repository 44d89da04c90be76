Design review
=============

This record holds six sets of findings: cases from the review of the plan (1 to 13), from a
second reading of the plan and the specification (14 to 16) and from a third reading of the
plan's extensions (17 to 24); cases worked on the schematic netlist where the design departs
from the plan, that is per-unit degeneration, a four-to-one mirror in the delta-VBE core, a
two-unit replica at the input current density and the compensation of the replica loop (D1 to
D7); cases worked on the planned NMOS sink mirror of the bias cell before it was built (N1 to
N6); and faults found by the sign-off runs of the layout (E1 to E9). Each finding states the
failing case, its severity, what was done, and the test or run that covers it. "Waits" names
the part of the project that will carry the check once it is built; every such part stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The supply budget left out rsil's +3100 ppm/K and the reference branch. With a reference
       set by rsil alone the total reached 25.8 mA at fast_cold.
     - serious
     - Delta-VBE reference, whose PTAT slope cancels most of rsil's coefficient. Every bias
       branch is in the netlist that the sign-off simulates.
     - The corner budget of ``rocsa size`` counts every bias branch and holds the supply current
       at every corner's models at -40, 27 and 80 C with a 3 sigma mismatch allowance. Rows
       supply_current and supply_current_temperature on the extracted netlists, every corner.
       tests/size.test supply-fast-hot holds the budget's current against ngspice within 1 %.
   * - 2
     - With ten input units per half no current met both the supply row at fast_cold and the
       gain row at slow_hot.
     - serious
     - The sizer works at every corner and moves the input units until the slow_hot gain clears
       its margin, which took 20 units per half at 2.0 ohm; the specification now starts it at 20
       units with 1.6 ohm (E9). The current is held at the fast models at 80 C.
     - tests/size.test finding-2 (ten units at the supply ceiling fall short of the gain row at
       slow_hot in the sizer's own budget), and row gain at slow_hot on the extracted netlist.
   * - 3
     - A 2 ohm degeneration cannot be drawn as one fixed resistor, rsil rises 0.34 dB worth at
       slow_hot, and emitter wiring adds to it.
     - serious
     - One rsil resistor per input unit (32.0 ohm each at typical), so the wiring of a shared
       emitter bus is no longer in the degeneration. The sizer takes each unit's value at every
       corner from the kit's rsil model at that corner's temperature. The extracted contacts of
       each unit still add to it (design review finding D2).
     - tests/size.test finding-3 (the slow_hot unit against the closed form of the kit's rsil
       subcircuit and model card at 80 C), tests/kit.test resistor-slow-hot, and row gain at
       slow_hot after extraction.
   * - 4
     - A PMOS whose well sits at vcc and whose drain feeds a 0.88 V node sees more than 1.5 V
       from drain to well.
     - serious
     - Every mirror drain sits above a diode-connected unit (``qd1``, ``qd2``) or on a node
       near 1.6 V (``x``, ``vb2``). At rest the largest pair is 1.01 V and at the OP1dB drive
       1.20 V (second review, typical models, schematic).
     - Row mos_voltage (p1db bench, every lv MOS terminal pair at rest and at the OP1dB drive),
       1.16 V at slow_hot after extraction; tests/tones.test peaks, peaks-swapped and peaks-rest.
   * - 5
     - The characterisation carried no VBE and no corners.
     - serious
     - The characterisation table holds VBE, beta, gm, the capacitances and fT at every
       locked corner and at VCE 0.5 to 1.5 V.
     - tests/characterise.test holds the table's figures against a second simulation and
       closed-form values. tests/size.test finding-5 holds the sizer's ``vb1``, ``vb2`` and input
       VBC at fast_cold against ngspice within 20 mV, and ``rocsa verify`` prints every node and
       HBT voltage of the prediction beside ngspice at every corner.
   * - 6
     - Shorting the degeneration never fails stability and fails OIP3 only through the bias
       shift at fast_cold.
     - serious
     - The IM3 slope is held as a row of its own (im3_slope). With the layout's per-unit
       degeneration shorted, OIP3 falls to 8.4 dBm at typical after extraction, and at fast_cold
       the supply current does not settle, so no OIP3 is printed.
     - Fault shorted_degeneration (fails spec:oip3), caught in the sign-off run.
   * - 7
     - xschem with an empty HOME and no rcfile writes a netlist of "IS MISSING" devices and
       exits 0.
     - serious
     - xschem always runs with the kit's xschemrc, and the schematic step fails on IS MISSING,
       a device count that differs from the circuit, an untied ``sub!`` and a size outside
       0.1 um to 1 mm.
     - tests/schematic.test (home-empty, home-unset, is-missing, sub, count-fewer, count-more,
       truncated-middle, sizes-bare-flow).
   * - 8
     - OP1dB read off a coarse grid of drives is 1.9 dB low.
     - minor
     - Bisection to exactly 1 dB.
     - p1db bench; tests/tones.test tanh cases against the closed form and a 0.5 dB sweep.
   * - 9
     - The datasheet step read the sign-off's values before any sign-off run had written them.
     - minor
     - The datasheet is built in ``make test`` after the sign-off.
     - Waits for ``rocsa datasheet``.
   * - 10
     - Peak VCE at the OP1dB drive is set by the input device, not the cascode.
     - minor
     - The sizer predicts both (``vce_peak_in_v`` and ``vce_peak_cas_v`` in the prediction, 0.96 V
       and 0.67 V at typical).
     - Row vce_peak (p1db bench, every npn13G2 of both cells), 1.01 V at slow_hot after
       extraction; tests/tones.test peaks and peaks-swapped.
   * - 11
     - The cascode base must source about 0.15 mA at the OP1dB drive, and a short window does
       not let it settle.
     - minor
     - The ``vb2`` shunt regulator keeps a reserve for the driven base current, which proved
       too small (finding D4).
     - The p1db bench settles 20 ns before its windows and withholds OP1dB when the supply
       current of a step moves by more than 1 % between its last two windows.
   * - 12
     - 0.2 nH between a shared capacitor and the cascode bases gives a common-mode mu of 0.72.
     - minor
     - A cmim at each half's cascode bases, drawn beside the cascode array.
     - Waits for the inductor case in ``make more``.
   * - 13
     - A per-symbol PAPR distribution at 1e-4 needs about 1e5 symbols.
     - minor
     - The distribution is taken over samples.
     - Waits for ``rocsa papr``.
   * - 14
     - The delta-VBE reference draws the most with the fast models at 80 C, not at -40 C.
     - serious
     - The current is sized at the fast models at 80 C.
     - Row supply_current_temperature, on the extracted netlists.
   * - 15
     - A fast supply ramp starts a core whose start-up path is dead.
     - serious
     - The start-up bench must also release the core from its zero-current state at a steady
       vcc.
     - Row startup waits for the startup bench; its pending row states the rule.
   * - 16
     - The buffered input bias moves both halves together, so bias mismatch can push the
       supply current past 20 mA while the gain row still passes.
     - serious
     - A mismatch allowance in the current budget.
     - Row supply_current_mismatch (30 samples, fast models at -40 and 80 C), on the extracted
       netlists.

Third plan review
-----------------

The plan's extensions (NMOS mirrors in the bias cell, the OIP3 model and its sweep, the EVM of
the driver, the HBT wiring estimate, the start-up fault and holding ``vb2`` under drive) were
read against the specification. Short ngspice runs on the kit's models backed cases 17, 18 and
22, and case 23 came from a 30-sample mismatch run of the driver at slow_hot after extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 17
     - Under a planted start-up fault the release run's ``.ic`` names nets inside ``ppa_bias``
       that the faulted layout does not label. ngspice warns "IC on non-existent node", starts
       from the DC point and prints a ratio of 1.00, so the fault passes.
     - serious
     - Every forced net is labelled in the top cell; the bench prints the supply current 1 ns
       after release over its DC value and fails when the core was not forced off (above
       0.01), and a run log with "IC on non-existent node" fails.
     - Not yet built. Waits for the startup bench (``rocsa:benches``, ``ppa5g:spec:startup``)
       and its fault entry.
   * - 18
     - A wiring walk that counts the heads of rsil and rppd adds them twice, because the
       extracted resistors already carry them (about 0.9 ohm per rsil head). One series
       element per unit turns a trunk shared by 14 units into a 14th of itself.
     - serious
     - The walk starts at the edge of the kit's HBT cell and stops at the resistor body; a
       shared trunk is one resistor of a network; the netlist with the wiring goes to the
       sign-off through ``extracted``.
     - Not yet built. Waits for the HBT wiring estimate and its strip, via and two-unit tests.
   * - 19
     - A continuous drive is a DC load on ``vb2``, so capacitance only delays the sag. A
       0.25 V sag at about 0.15 mA is near 1.7 kohm of source resistance.
     - serious
     - A diode stack fed by at least 1.8 times the driven base current, or a loop with a
       loop-gain bench at every corner; a drive-step transient prints the sag.
     - Not yet built. ``vb2`` still sags under drive (finding D4: from 1.75 V to about 1.44 V at
       typical on the schematic at commit a9b22f8). Row op1db at slow_hot holds the present
       cell; the figure vb2_sag_v waits for the ``vb2`` feed.
   * - 20
     - Every AM-AM and AM-PM point is taken after ``vb2`` has settled, while a 20 MHz envelope
       moves in 12.5 to 50 ns, so a memoryless EVM is no bound.
     - serious
     - The curves come from their own sweep in 1 dB steps; a drive-step transient must settle
       within one 12.5 ns window for the memoryless EVM to stand.
     - Not yet built. Waits for the PAPR and EVM step (``rocsa:papr``).
   * - 21
     - The OIP3 model has no headroom term, so a sweep of current would buy OIP3 where the
       bench loses it.
     - serious
     - A headroom term, invalid sweep points marked, and the prediction held against the
       twotone bench at typical and fast_cold.
     - Not yet built. The sizer still predicts about 3 dB above the bench after extraction.
   * - 22
     - A PMOS from ``pg`` into an NMOS diode has 2.05 V from drain to well with the fast models at
       80 C without a drop element, and 1.50 V at 2.625 V with one npn13G2 diode. An open-loop
       ``vb1`` follower moves by VT times its sink's ratio error.
     - minor
     - ``mp5`` feeds the NMOS diode through ``qd3`` and ``rnd``; the sizer solves ``rnd`` at 105 %
       of each case's supply and prints the largest lv MOS voltage there (1.185 V with the
       fast models at 80 C, with ``rnd`` at its shortest because the 4 um NMOS needs more gate
       voltage). The ``vb1`` follower sits inside the replica loop, so its sink moves ``vb1`` by
       microvolts (finding N5 below); the NMOS area comes from the sinks' error budget.
     - The sizer's budget row mos_vmax_raised_v. tests/size.test finding-22 (a 2 um NMOS with
       the diode alone stands past the bar) and sink-raised-ngspice (the sizer's ``nd`` at 2.625 V
       against ngspice). Row mos_voltage at 2.625 V in ``make more`` waits for that target.
   * - 23
     - The gain in mismatch samples was held only at typical, while every sample loses about
       1.7 dB at slow_hot.
     - serious
     - The locked row gain_mismatch_slow_hot (30 samples at slow_hot).
     - That row, judged by every sign-off run.
   * - 24
     - In the zero-current state the drop elements carry no current, so a PMOS of the core's
       mirror sees nearly the whole supply (2.56 V peak on ``mp2``).
     - minor
     - The stretch row mos_voltage_startup prints the worst pair over both start-up runs.
     - Not yet built. Waits for the startup bench.

NMOS sink review
----------------

Before the NMOS sinks were built, their plan was worked on a hand-edited copy of the bias cell
inside the driver, at the three locked corners, the fast models at 80 C and the slow models at
-40 C, with operating points, start-up transients, one fixed drive near -7.5 dBm and 30
mismatch samples of the lv MOS (fast models at -40 and 80 C). Its figures are from those runs.
The project's own benches, S-parameters, the two-tone run, the OP1dB bisection, HBT and
resistor mismatch and the extracted netlist were not part of it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - With 2 um NMOS units the sinks carry 3 to 7 % more than the diode before any mismatch,
       because their drains sit 0.3 V above the diode's (+7.2 % for ``mn1`` at fast_cold).
       With mismatch, mean plus 3 sigma reaches 9.9 %. ``vb2`` rose 47 mV at fast_cold.
     - serious
     - The sizer takes the sink error as the part from the drain voltages, read from the kit
       probe's NMOS mirror at each case's drain voltages, plus 3 sigma of mismatch, and draws
       the shortest length that holds it within 5 % in every case. That is 4 um (4.9 % at
       fast_cold, of which 3.4 % is systematic). ``r2`` is solved on the sink current that the
       budget computes, so the systematic part moves ``vb2`` only across the corners.
     - tests/size.test sink-length, sink-error-parts, sink-sigma-monte-carlo (one sigma of the
       mismatch part against 40 draws of the kit's mismatch models), sink-raised-ngspice and
       finding-5 (the budget's ``vb2`` against ngspice within 20 mV).
   * - N2
     - gm/I is highest cold (8.2 per V with the slow models at -40 C), where the mismatch part
       is largest.
     - minor
     - The sink error is taken in every budget case, the temperature crossings included.
     - tests/size.test sink-length.
   * - N3
     - The plan's 28 mV of ``vb2`` for a 3 % sink error is low; the drop across ``r2`` is 0.97 to
       1.0 V, so it is 31.5 to 33.4 mV.
     - minor
     - Corrected in ``doc/design.rst``.
     - ``doc/design.rst``.
   * - N4
     - In the stopped state ``mp5`` has 1.84 to 2.11 V from drain to source and well, and with
       the fast models at 80 C the NMOS sinks pull ``vb2`` to 0.24 V, so ``mp4`` reaches 2.26 V
       (2.06 V before).
     - minor
     - None for a binding row. The plan's sentence on the zero-current state is corrected.
     - Stretch row mos_voltage_startup, which waits for the startup bench.
   * - N5
     - The new leg draws 0.09 mA at typical and 0.11 mA with the fast models at 80 C.
     - minor
     - The budget counts the leg in the supply current; ``vb1`` moved by 2 uV for a 3 % change of
       ``mn1``, so the follower's sink does not reach the driver's current.
     - Rows supply_current_temperature and supply_current_mismatch; tests/size.test
       supply-fast-hot.
   * - N6
     - The release run with trapezoidal integration and a 5 ns step aborted with "Timestep too
       small" at fast_cold and with the fast models at 80 C; gear integration with gmin 1e-10
       and a 1 ns step ran every case.
     - minor
     - The startup bench must fix its integration options and fail on an aborted transient.
     - Not yet built. Waits for the startup bench.

Cases that held: every NMOS keeps at least 0.41 V of drain headroom at rest; ``mp5`` stays in
saturation at 2.375 V with the slow models at -40 C; the core starts in all ten start-up runs
and its supply current is 1.000 of its DC value 5 us after release; at the fixed drive the
largest NMOS pair is 0.89 V, ``mp5``'s 1.14 V, and the output power is that of the old cell
within 0.02 dB.

Design review
-------------

Cases worked on the schematic netlist of the design as built. Their figures are from ngspice on
that netlist; none of them is from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - With per-unit degeneration, shorting the 36 driver resistors raises OIP3 (+20 dBm at
       typical against +15.7 dBm) and leaves mu at 1.79 or more. Only the supply current fails
       (22.1 mA at fast_cold). Shorting the replica's two as well fails no binding row.
     - serious
     - None in the design, which is not weakened to catch a fault. The fault must short the 36
       driver units and keep the replica's, and it can only name spec:supply_current. The
       statement of work's "OIP3 or mu" is then a listed miss.
     - Waits for the fault entry.
   * - D2
     - Magic's extraction adds the contact cuts at each end of every unit resistor, about
       9.6 ohm a head, so each unit's degeneration grows and the slow_hot gain falls.
     - serious
     - No change in the sizing. The extracted netlist drops the model's own head resistance
       (postsim) where it adds the drawn contacts, and the slow_hot gain after extraction is
       11.03 dB against 11.07 dB on the schematic (``doc/design.rst``, Figures).
     - Row gain at slow_hot on the extracted netlist.
   * - D3
     - In 300 mismatch samples at the fast models and 80 C the supply current has a mean of
       17.30 mA and a sigma of 0.93 mA, so mean plus 3 sigma is 20.07 mA, and three samples
       exceed 20 mA. The 30 samples of the locked row reach 19.32 mA.
     - serious
     - The sizer holds the current at a 3 sigma allowance (16.1 % with two replica units), so the
       fast models at 80 C are budgeted at 17.03 mA, 19.78 mA with the allowance. The 300-sample
       study has not been repeated on this sizing.
     - Row supply_current_mismatch (30 samples). The 300-sample study waits for ``make more``.
   * - D4
     - The ``vb2`` shunt carries 114 uA at slow_hot at rest, less than the driven base current,
       so ``vb2`` sags from 1.50 V to 1.31 V at the OP1dB drive. OP1dB still reaches +5.3 dBm.
     - minor
     - Open. The mirror into ``vb2`` stays at eight units; more units cost about 41 uA each at
       typical. With the sizing of ``rocsa size`` the reserve is 96 uA at slow_hot in the
       budget (93 uA before the NMOS sinks). The p1db bench on the schematic at typical showed
       ``vb2`` falling from 1.75 V to about 1.44 V at the 1 dB drive, with a settling time
       constant near 10 ns (run at commit a9b22f8, before the NMOS sinks).
     - Row op1db and its settling check.
   * - D5
     - The design text gave 3.6 pF for ``crep`` (it is 5.4 pF) and about 50 uA for the core
       current (it is 44 uA).
     - minor
     - Corrected.
     - ``doc/design.rst``.
   * - D6
     - One mismatch sample at the fast models and 80 C does not converge in a plain operating
       point, and the start-up operating point with the zero-state .ic fails at exactly 27 C.
     - minor
     - The benches that meet these cases must set node guesses and a maximum step.
     - Waits for the startup bench and ``make more``.
   * - D7
     - Stretch rows missed on the schematic: supply_current_driven (20.2 mA at typical),
       gain_imbalance (3 sigma 0.54 dB) and stability_wide (1.000003 at 1 MHz, where the
       AC-coupled ports are nearly lossless).
     - minor
     - Printed as stretch misses.
     - The sign-off run's stretch notes.

Cases that held in the design review: the replica loop has 77 to 92 degrees of phase margin
over the corners and settles a 50 uA step on ``vb1`` without ringing; the core starts from its
zero-current state at every corner and after a 1 us ramp; every lv MOS pair stays below 1.21 V;
the input devices' VBC at fast_cold is +0.17 V at rest; OP1dB is +5.2 dBm or more and peak VCE
1.06 V or less; halving the input units drops the gain to 5.3 dB at slow_hot.

Extraction findings
-------------------

The first sign-off run of the layout found faults that the schematic cannot show. Each is
covered by the rows that it broke, on the extracted netlists. Node voltages and drops below are
from ngspice operating points on the extracted netlist of the sign-off run, with the fast models
at 80 C, solved over the wire resistances that Magic wrote for each net.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The replica's resistor grounds sat about 20 mV above the input units' resistor grounds,
       which drove the input devices harder: 20.4 mA with the fast models at 80 C and 22.4 mA
       in the worst mismatch sample. The bias cell's ground reached its pin through a ring of
       Metal1 and single-cut via stacks (about 10 ohm each), and the input array's ground
       buses reached TopMetal2 only at their ends, where the emitter straps left room.
     - serious
     - The replica's emitter resistors return on a Metal5 bar that is the bias cell's ground
       pin and carries no other current of the cell; the input array has TopMetal2 plates over
       both ground buses, with stacks at every column gap of the lower bus; the vcc bus is
       Metal3 to Metal5, 6 um high, with its label at the middle. The replica's resistor
       grounds now stand at 5.2 mV and the input units' at 5.4 to 6.4 mV, and the supply
       current after extraction is 3 % below the schematic's.
     - Rows supply_current, supply_current_temperature and supply_current_mismatch.
   * - E2
     - The cascode bases were joined by 0.24 um Metal1 strips, and the extracted netlist joins
       every npn13G2 terminal at its net's root node, which for an unlabelled ``vb2`` was a
       terminal of ``r2`` inside the bias cell, tens of ohms of wiring from the bases' cmims.
       The common mode was unstable above 12 GHz (mu 0.29, then 0.48 at fast_cold).
     - serious
     - A Metal2 strap over each row of bases with Via1 at every unit, and ``vb2`` labelled at
       the middle of the lower row of bases in the top cell, so that the extracted bases sit
       where they are drawn. With every ``vb2`` wire shorted the common-mode mu is 1.33; as
       drawn it is 1.25.
     - Row stability_common_mode.
   * - E3
     - ``vb1`` ran from the left termination past the right one to the bias cell, so the
       halves saw different wiring to the decoupling: 0.27 dB of systematic gain imbalance at
       every corner (0.73 dB at 3 sigma, stretch row missed). Shorting the ``vb1`` wires took it
       to 0.002 dB.
     - minor
     - ``vb1`` joins the two terminations on Metal3 and is fed at the middle of that wire,
       down the gap between the input banks. The systematic imbalance is 0.006 dB.
     - Stretch row gain_imbalance (0.46 dB at 3 sigma, met).
   * - E4
     - The extracted input has about 137 fF of differential parallel capacitance at 5.5 GHz,
       most of it the bottom plates of the input cmims, so s11 is -9.1 dB at slow_hot and
       -9.7 dB at typical (stretch row, -10 dB).
     - minor
     - Open. No resistor cancels a susceptance. From the extracted admittance at typical, a
       termination near 41 ohm instead of 49.8 ohm would give about -13 dB (an estimate, not
       run after extraction), but on the schematic it costs 0.9 dB of gain and leaves 10.2 dB
       at slow_hot, where the row's margin is 1.0 dB. Two coupling units instead of four make
       the schematic's s11 worse (-11.5 dB against -14.5 dB at fast_cold) and cost 0.2 dB of
       gain. A shunt inductor is the fix; it is a block that the project has not drawn. With
       the 20 input units per half that ``rocsa size`` chose, s11 after extraction is -9.0 dB
       at typical and -8.5 dB at slow_hot (sign-off run at commit 9ff3a24).
     - Stretch row input_match, printed as missed.
   * - E5
     - ``vb2`` of the extracted netlist sat 76, 56 and 112 mV below the schematic's at typical,
       slow_hot and fast_cold. ``r1`` was four rsil strips joined on metal, and the extraction
       put about 250 ohm of fixed wiring in series with it: three joints of 48.5 ohm, a lead of
       44 ohm from the ``qb`` emitters and a ground end 2.2 mV above the ``qa`` emitters. The core
       current was 9 % low at typical and 14.5 % at fast_cold, and every mirror followed it. With
       the schematic's ``r1`` in the extracted netlist ``vb2`` came back within 11 mV. The same
       shortfall hid E6 and made the extracted supply current read about 3 % below the
       schematic's (E1).
     - serious
     - ``r1`` is one rsil body folded into four fingers with no contact inside it, on a 1.6 um
       Metal4 lead from the ``qb`` emitters, with a Kelvin return on Metal5 to the ground track
       over each ``qa`` emitter (about 4 and 7 ohm). ``rocsa verify`` compares every budget node
       of the extracted netlist with the schematic's at every corner and holds the largest shift
       of a bias node to 20 mV against the row ``rocsa:layout``.
     - ``rocsa verify`` in ``make test`` (largest bias node shift -9.0 mV, ``vb2`` at fast_cold,
       in the run at commit 375657e); tests/verify.test bias-inside, bias-past, bias-unlisted,
       bias-largest, extracted-probes, command-met (a flattened schematic reads 0.0 mV) and
       command-miss (a 10 % longer ``r1`` is a miss).
   * - E6
     - With ``r1`` mended, the input units ran about 7 % above the schematic's current. The
       replica's emitters reached their resistors through a Metal4 column and two via levels,
       18.9 ohm against 9.8 ohm on the input units' Metal2 straps, so ``vb1`` rose to keep the
       replica's current and drove the input units harder. ``c_p`` sat 95 and 122 mV below the
       schematic at typical and fast_cold, and a sign-off run of that tree (before the change
       below, not a commit of main) gave 19.56 mA in the worst mismatch sample with the fast
       models at 80 C and an OP1dB of 3.09 dBm at fast_cold.
     - serious
     - Each replica emitter has a Metal2 strap straight onto its resistor's head, as the input
       units have, with the Metal4 column beside it; the extracted emitter wiring is 9.79 ohm
       against 9.77 ohm. The worst mismatch sample is 18.61 mA and the extracted supply
       current at typical equals the sizing's budget within 0.1 % (run at commit 375657e).
       ``c_p`` still sits 47 and 56 mV below the schematic at typical and fast_cold, which
       then lies in the extracted load path; it was not traced.
     - Rows supply_current_mismatch and op1db; the largest budget node shift that ``rocsa
       verify`` prints.
   * - E7
     - Magic joins every npn13G2 terminal at its net's root node, so the extracted netlist held
       no wiring between an HBT and the devices it reaches, except where the root was a label on
       that wire. The input emitters, whose label sits on their straps, read 9.77 ohm to their
       rsil, where the wired netlist gives 9.95 ohm with the head's contacts (E9). Every other
       HBT terminal sat at its root: the input collectors and cascode emitters on ``mid_p`` and
       ``mid_n`` with no resistance at all, and ``qa`` and ``qs`` at the ground pin.
     - serious
     - ``rocsa wiring`` extracts the network of every net that holds a live HBT terminal from
       the GDS with KLayout's R extractor and the ITF values, and replaces Magic's resistors on
       those nets by it; ppa5g is signed off on that netlist (``extracted``). No spec row
       breaks. Gain falls by 0.08 to 0.10 dB and OP1dB by up to 0.44 dB (fast_cold, 0.38 dB
       over its limit) against a run on Magic's extraction alone (design description, Wiring
       at the HBT terminals, run of the tree at commit a22cb9f).
     - Every spec row in the sign-off; tests/hbt_wiring.test (strip, via stack, shared trunk
       and its splice, resistor body, missing layer, garbled ITF, unreadable GDS, no label),
       tests/layout.test wiring-writes.
   * - E8
     - With E7, ``qa`` and ``qs`` stand on the bias cell's ground, 14 and 22 ohm from the gnd
       pin, as the cell's NMOS sinks and ``r1`` already did in Magic's extraction (17 to 24 ohm).
       The bias nodes move -19 to +34 mV from the schematic, and ``vb2`` is 34.0 mV high at
       fast_cold, past the 20 mV that ``rocsa verify`` holds (9.0 mV in the run at commit
       375657e). That ground is the likely cause; it was not proven by a run with it shorted.
     - minor
     - Open. Every spec row holds. The cell's ground runs on a 0.6 um Metal3 track across the
       channel and on its 1 um Metal1 ring; which of them carries the drop was not traced. A
       Metal5 strap over the track is the fix to try. The row ``rocsa:layout`` stays on the
       pending list.
     - ``rocsa verify`` in ``make test``, against the row ``rocsa:layout`` (run of the tree at
       commit a22cb9f).
   * - E9
     - ``rocsa wiring`` dropped every rewired resistor head's contacts (``postsim=1``). OIP3
       with the slow models at -40 C then read 12.99 dBm.
     - serious
     - Cuts at the ITF's value; 1.6 ohm per half (13.08 dBm).
     - hbt-wiring-head-contacts; row oip3_slow_cold.
