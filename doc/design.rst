ppa5g driver
============

``ppa5g`` is the 5 GHz Wi-Fi driver that feeds a differential cascode PA on IHP SG13G2. It is a
pseudo-differential npn13G2 cascode with no tail source, so a half that cuts off at large drive
lets the other half carry more current. Every port is AC coupled by cmim capacitors, and the
input is terminated in 100 ohm differential by two rppd resistors to the input bias node
``vb1``. The bias cell ``ppa_bias`` is a subcell of ``ppa5g``.

Ports
-----

===========  =========  =====================================================
port         direction  function
===========  =========  =====================================================
inp, inn     input      differential RF input, 100 ohm differential termination
outp, outn   output     differential RF output into 100 ohm differential
vcc          supply     2.5 V
gnd          supply     ground and substrate
===========  =========  =====================================================

Driver
------

Each half has 20 unit input devices (npn13G2, Nx = 1) in parallel, each with its own rsil
emitter resistor of 32.0 ohm, and 6 unit cascode devices whose bases sit on ``vb2``. The unit
resistors add to 1.6 ohm per half. Splitting the degeneration per unit keeps the emitter
wiring out of the degeneration and ballasts the units against self-heating. The collector load
is an rppd resistor of 130 ohm to vcc, and a cmim from ``vb2`` to gnd sits at each half's cascode
bases. The input array and the cascode array are drawn in common-centroid rows with a dummy
unit at each row end. Resistor values in this document are at typical and 27 C.

Bias cell
---------

The reference is a delta-VBE core. Sixteen units (``qb``) with the rsil resistor ``r1`` in
their emitter run against two diode units (``qa``) that a PMOS mirror feeds with four times the
current, so the core current is VT ln(32) / R1, 41 uA at typical (95 mV across 2.35 kohm). The
factor of four in the mirror lengthens the delta-VBE to 90 mV, which cuts the share of unit HBT
mismatch in the reference current from 3.6 % to 2.2 %. An rhigh resistor from vcc to the core's
base node keeps the core out of its zero-current state. At rest, under drive and during vcc
ramps of 1 us or slower, diode-connected units in series with the mirror drains hold every PMOS
within 1.5 V of its well. During a vcc ramp of 100 ns this fails: while ``vb2`` lags vcc, the
replica mirror ``mp3`` sees more than 1.5 V from drain to source and the cascode npn13G2 more
than 1.5 V from collector to emitter for some tens of nanoseconds.

The input bias is a replica of two input units, each with its own emitter resistor and a
cascode unit above it, fed with 16 times the core current from a PMOS mirror, so it runs at the
current density of the input devices. An emitter follower copies the replica's collector node
onto ``vb1``, which feeds the replica base through ``rrb`` and the input bases through the
termination resistors. The loop is compensated at the replica collector by 5.4 pF in series
with about 190 ohm (``crep``, ``rz``). ``vb1`` has 2.7 pF to gnd, which makes the common-mode
input resistive at RF. The follower sits inside the replica loop, so its sink current sets only
the follower's own VBE and not ``vb1``.

The cascode base ``vb2`` is a shunt regulator. A PMOS mirror sources eight times the core
current into ``vb2``, an rppd resistor ``r2`` carries a sink current from ``vb2`` to the base of
the shunt device ``qs``, and ``vb2`` settles at VBE plus the drop across ``r2``, 1.65 V at
typical. The mirror's current is shared between ``r2`` and ``qs``, so an error in the sink current
moves ``vb2`` by that fraction of the drop across ``r2`` but leaves the supply current alone.
The shunt's reserve at rest is 96 uA at slow_hot in the sizer's budget, less than the cascode
base current at the OP1dB drive (design review finding D4).

Both sinks are sg13_lv_nmos mirrors. A PMOS leg ``mp5`` of two mirror units on ``pg`` carries
twice the core current through a drop element, one diode-connected npn13G2 ``qd3`` and an rppd
resistor ``rnd`` in series, into the diode-connected NMOS ``mn0`` (two units) at node ``ng``. The
follower's sink ``mn1`` (two units) and the ``r2`` sink ``mn2`` (four units) copy it, so the sink
currents are the reference's, set by ``r1``. Every NMOS unit is 5 um wide and 4 um long, with its
body on the substrate. The drop element holds the drain of ``mp5`` within 1.5 V of its well at
VCC + 5 % (2.625 V). With the 4 um NMOS, whose gate voltage is 0.58 to 0.69 V, ``qd3`` alone
leaves ``mp5`` at 1.185 V with the fast models at 80 C, inside the 1.3 V that the budget allows,
so ``rnd`` stays at its shortest (0.5 um). The NMOS drains sit at ``vb1`` and at the base of
``qs``, both near one VBE, so every NMOS terminal pair stays below about 0.9 V.

The sinks' drains sit about 0.2 to 0.3 V above the diode's, so through the NMOS output
conductance they carry 1 to 3.4 % more than ``mn0`` before any mismatch. ``r2`` is solved on the
current that the budget computes, so this part only moves ``vb2`` across the corners. A 3 %
change of ``mn2`` moves ``vb2`` by about 32 mV, and the supply current by a few microamps. In the
zero-current state ``mp5`` and the NMOS carry nothing, and ``mp5`` sees up to about 2.1 V from
drain to well until the core starts (design review finding N4).

Device characterisation
-----------------------

``rocsa characterise`` sweeps one npn13G2 at Nx = 1 and Nx = 4 over collector current density
from 0.1 to 79 mA/um^2 (20 points a decade, emitter area 0.1152 um^2 from the kit's le and we),
at VCE 0.5, 0.75, 1.0, 1.2 and 1.5 V, with the HBT library and temperature of each locked
corner. The collector sits on a voltage source and the base is fed by a current source whose
value is found by secant steps until the collector current is within 0.1 % of the point, so
VCE is exact and self-heating is included. fT is \|h21\| f at 10 GHz with the collector
shorted. gm is the model's intrinsic transconductance, and Cbe, Ccb and Ccs include the
extrinsic and overlap parts. The table is ``characterisation/npn13g2.tsv`` and the peak-fT
picks are in ``characterisation/npn13g2_peak.tsv``. The pick is the highest fT of a sweep,
moved to the top of the parabola through it and its neighbours in log density, and a sweep
whose highest fT lies at either end fails. ``doc/figures/npn13g2.svg`` plots fT and gm at
VCE 1.2 V.

Peak fT at VCE 1.2 V, Nx = 1, from the committed table (a full ``rocsa characterise`` run,
which ``make`` repeats and the sign-off compares):

============  ===============  ================  ========
corner        Jc (mA/um^2)     Ic per emitter    fT (GHz)
============  ===============  ================  ========
typical       22.77            2.62 mA           349.5
slow_hot      20.90            2.41 mA           262.5
fast_cold     23.12            2.66 mA           490.3
============  ===============  ================  ========

At VCE 0.5 V the peak falls to 16.4 mA/um^2 and 304 GHz at typical. The Nx = 4 peaks lie
within 2.2 % in density and 0.2 % in fT of the Nx = 1 peaks, and the tool fails past 5 % and
2 %. At 1 mA/um^2 (typical, VCE 1.2 V), gm / 2 pi (Cbe + Ccb) is 118 GHz against 107 GHz from
\|h21\|, and the tool fails outside a ratio of 0.8 to 1.25. At the peak the quasi-static
estimate is about 50 % higher (520 GHz), because it holds only where the charging of the
junctions sets fT.

A sweep ends early where the device saturates, that is where the base current needed exceeds
a fifth of the collector current. Every sweep at VCE 0.5 and 0.75 V ends this way, and at
slow_hot also the one at 1.0 V (past 71 mA/um^2, with 97 K of self-heating). The earliest end
is at 35 mA/um^2 (slow_hot, VCE 0.5 V), 2.6 times that sweep's peak density. The tool prints
each end with its self-heating.

Sizing
------

``rocsa size specs/ppa5g.tcl`` writes ``design/ppa5g/sizing.tcl`` and the prediction
``design/ppa5g/prediction.tsv``. The specification names the band, the ports, the margins that
the budget keeps on each binding row, the levers and the parts that are not sized. The limits
are read from the locked limits file.

The budget is worked at the three locked corners, and the supply current also at every
corner's models at -40, 27 and 80 C. Each case takes the npn13G2 table of its corner and a kit
probe run at its own temperature, which gives the value of every resistor and cmim that the
sizing draws, the HBT's series resistances, the gate voltage and output conductance of the
mirror PMOS and the VBE of a diode-connected unit. A case at a temperature that the table does
not hold moves the table's VBE by the probed diode's change between the two temperatures. The
budget solves the DC operating point of both cells (delta-VBE core, replica and follower,
cascode base regulator, both halves), then a hybrid-pi network of a half in differential and
common mode for the gain, input match and mu from 1 to 20 GHz. OP1dB comes from one period of
the collector voltage: each input unit follows the table's VBE curve over its degeneration, the
average current rises with the drive and lowers the DC collector voltage through Rc, and the
collector cannot fall below the cascode emitter plus 0.2 V. The peak VCE of the input and
cascode devices come from that period through the cascode relation of the lecture, and OIP3
from the degenerated exponential, whose third-order term vanishes at a loop gain of 0.5.

The NMOS unit length is the shortest of 1, 1.5, 2, 3, 4 and 5 um whose sinks hold their error
against ``mn0`` within 5 % in every budget case. The error is the part from the drain voltages,
read from the kit probe's NMOS mirror at the sink's and the diode's drain voltage, plus 3 sigma of
mismatch. The mismatch part uses the kit's threshold and mobility parameters (3.9 mV and 0.5 %
for a gate area of 1 um^2, each over the root of the gate area of the sink and of the diode)
and the diode's gm/I from the probe at the unit current. At 4 um the worst case is fast_cold
with 4.9 % (3.4 % systematic, gm/I 5.6 per V). At typical one sigma of the mismatch part of
``mn2`` is 0.37 %, against 0.39 % over 40 draws of the kit's mismatch models with a fixed seed
(tests/size.test sink-sigma-monte-carlo, in its run on the commit that added it). ``rnd`` is solved so that the largest drain-to-well
voltage of ``mp5`` at 105 % of any case's supply is 10 mV inside 1.5 V less the MOS row's
margin, and stays at its shortest when that voltage is already inside.

The current is not a lever. For every setting the reference ``r1`` is solved so that the case
that draws the most, with a mismatch allowance of 3 sigma (16.1 % for the two-unit replica, from
the 300-sample study of design review finding D3), sits 0.2 mA below the 20 mA row. ``r2`` is
solved for the cascode base at typical, the termination for a 50 ohm half at 5.5 GHz, the
coupling capacitors for a reactance of at most 10 ohm at 5150 MHz, and the cascode count for a
quiescent current of half the peak-fT current of VCE 1.0 V, so that the class AB peak reaches
that density. The levers are then moved in this order until every row clears its margin:

1. input units, from the specification's start in steps of four, so that every common-centroid
   row holds whole ABBA groups (with ``auto`` the start is the count at the peak-fT density,
   raised to the least count whose unit resistor can be drawn);
2. the degeneration, from the specification's start (1.6 ohm per half) down to 1.0 ohm;
3. the cascode base, from 1.75 V down to 1.55 V, for OP1dB and peak VCE;
4. the collector load, from 130 ohm up to 170 ohm.

The budget keeps a margin of 1.5 dB on OP1dB and 1 dB on the gain. OP1dB after extraction lay
about 1 dB below the budget's at typical and fast_cold in a sign-off run of an earlier tree of
this change, not a commit of main (3.82 and 3.44 dBm against 4.70 and 4.47 dBm), which left
0.44 dB of the row at fast_cold, so the OP1dB margin was raised from 1.0 dB.

``specs/ppa5g.tcl`` starts the search at 20 input units and 1.6 ohm per half. The layout puts
about 20 ohm of emitter wiring and head contacts in series with each unit's rsil, and with
2.0 ohm per half OIP3 with the slow models at -40 C read 12.99 dBm after extraction (section
Large-signal benches). From the count at the peak-fT density the search would stop at 16 units
with 1.6 ohm, a layout that has not been simulated. The sizer then moves the cascode base from
1.75 V to 1.65 V for OP1dB at fast_cold, whose NMOS sinks raise ``vb2`` through their output
conductance. Its budget, as ``rocsa size specs/ppa5g.tcl`` prints it:

====================  ========  ========  =========  ==============
figure                typical   slow_hot  fast_cold  bar
====================  ========  ========  =========  ==============
gain (dB)             13.33     11.66     15.59      at least 11.0
OP1dB (dBm)           5.05      5.18      4.89       at least 4.5
OIP3 (dBm)            18.55     18.43     18.34      at least 14.0
icc (mA)              14.38     12.90     16.12      see below
peak VCE (V)          0.87      0.85      0.89       at most 1.3
lv MOS at rest (V)    1.05      1.05      1.04       at most 1.3
lv MOS at 105 % (V)   1.17      1.17      1.17       at most 1.3
mu, differential      1.98      1.81      2.14       at least 1.101
mu, common mode       1.27      1.32      1.25       at least 1.101
sink error (%)        3.2       2.2       4.9        at most 5
====================  ========  ========  =========  ==============

The most current is drawn with the fast models at 80 C, 17.03 mA, or 19.78 mA with the
allowance. The lv MOS at 105 % of the supply is largest with the fast models at 80 C (1.185 V).
The peak VCE is the input device's, 0.87 V at typical, against 0.72 V for the cascode. The
budget also prints each lv MOS group's VGS, VDS and largest terminal pair at every corner.

``rocsa verify`` holds the prediction against ngspice on the schematic. The budget's operating
point is within 1 % of ngspice's supply current with the fast models at 80 C, and within 20 mV
of ``vb1``, ``vb2`` and the input device's VBC at fast_cold (tests/size.test). Known
approximations: the large-signal period uses the table's static VBE curve, whose slope holds
the device's self-heating, so its small-signal limit lies about 7 % above the isothermal one
(the compression is taken against its own small-signal limit); ``vb2`` is held fixed under
drive, although it sags (finding D4); OIP3 leaves out the cascode and the load.

Large-signal benches
--------------------

ngspice has no harmonic balance, so the p1db and twotone benches are transient runs whose
figures come from Fourier sums over whole periods. Both drive the cell from a 100 ohm
differential source (two 50 ohm halves, the n half in antiphase) into two 50 ohm load halves.
The drive is given as the available power of the source, and output power is the power at the
frequency in both load halves. The two decks solve with KLU, which runs the extracted netlist
about six times faster than the default solver and gives the same supply current to seven
digits. KLU's operating point failed at slow_hot on one of four extractions of the same layout
(Magic numbers the wire pieces differently from run to run) with its default pivot tolerance of
0.001. With a tolerance of 0.1 it converged in all 24 cases of both decks at the three corners
on the four extractions. The dc and sparam benches keep the default solver, because KLU's
operating point also failed in some mismatch samples.

That tolerance was not enough on every machine: CI's run of fd2c81d lost the twotone operating
point at slow_hot with the shorted degeneration planted (dynamic gmin stepping, true gmin
stepping, source stepping and the transient start all failed), where the same decks converge on
the development machine. ``bin/op-orderings`` measures how near a deck's operating point stands
to that edge: it solves the deck's operating point with the instance lines in other orders, the
same circuit with another matrix ordering. Its run, as committed with this table, on the decks
that the clean-clone run of fd2c81d left (seeds 0 to 79, and 0 to 119 for the faulted slow_hot
deck):

=======================================  =========  ==============  =============  ==============
deck                                     orderings  gmin falls 10x  gmin falls 5x  3x and 2x
=======================================  =========  ==============  =============  ==============
twotone, shorted degeneration, slow_hot  120        16 failed       0 failed       0 and 0 failed
twotone, slow_hot                        80         0 failed        1 failed       0 and 0 failed
every other p1db and twotone deck        80         0 failed each   0 failed each  not run
=======================================  =========  ==============  =============  ==============

"Every other" is p1db at the three corners, twotone at typical and fast_cold, and the faulted
twotone at typical and fast_cold. An earlier count with another shuffle (a scratch script, not
committed) gave: 13 of 120 faulted slow_hot orderings failed at the default factor, none of
80 at a factor of 5 on each of the nine decks, and factors of 1.5, 2 and 3 each failed on at
least one of 60 orderings of a slow_hot deck. The benches take ``gminfactor=5`` (gmin falls fivefold a
step), which cuts the faulted deck's failures from about one in eight to none seen, but it is no
proof: one unfaulted slow_hot ordering in 80 still fails, and the factors of 2 and 3 do no
better over both counts. The operating point at slow_hot stays near the edge, and that is not
mended. In the earlier count the default solver never failed (0 of 120 faulted orderings), but
it ran the faulted slow_hot twotone in 3 min 59 s against KLU's 2 min 6 s. The figures come out as before: the
faulted slow_hot twotone gives the same OIP3 (15.77108 dBm) with either factor.

The HBT wiring (section Wiring at the HBT terminals) moved that edge. CI's run of commit 6d95dc8
lost the p1db operating point at slow_hot, and ``bin/op-orderings`` on that run's deck failed on
3 of 24 orderings. Most of it came from branches of a fraction of a milliohm between the ports
of a capacitor bank's shared plate: written at 20 mOhm, none of 24 failed. The wiring is now
written with no branch below one square of TopMetal2 (0.011 ohm). With the ppa5g subcircuit of
commit 9d4f678 in the decks of that run, 40 orderings (seeds 0 to 39) of p1db at every corner
and of twotone at typical and fast_cold all converge, and twotone at slow_hot fails on 2 of 40
(seeds 27 and 32), against 1 of 80 on Magic's extraction in the count above. The slow_hot
operating point stays near the edge, and the wiring has not made it safer. On the decks of the
sign-off run of the tree at commit a22cb9f (head contacts, 1.6 ohm per half), 40 orderings of
p1db at every corner, of twotone at fast_cold and of twotone_fine all converge, and twotone fails
on 1 of 40 at slow_hot (seed 34) and at typical (seed 24).

The p1db bench takes the small-signal gain at -30 dBm. A drive of 0 dBm must compress the gain
by 1 dB or more, or it is raised by 3 dB at most three times. Eight bisection steps in the
drive's decibels then narrow the bracket, and the drive where the bracket's straight line
crosses 1 dB is run once more. That run gives the figures in the table below. Every step is a
transient with 20 ns of settling and then two windows of 5 periods at 64 points a period. The
fundamental comes from the last window. A step whose average supply current differs by more
than 1 % between the two windows withholds the figures, and so does a drive that never reaches
1 dB of compression.

==================  ==============================================================================
figure              meaning
==================  ==============================================================================
op1db_dbm           output power at the fundamental at the 1 dB drive
ip1db_dbm           available input power at that drive
vce_peak_v          greatest collector minus emitter voltage of every npn13G2 of both cells
mos_vmax_v          greatest voltage between any two terminals of every lv MOS, at rest and at that drive
icc_driven_ma       average supply current at that drive
gain_ss_db          transducer gain at -30 dBm
==================  ==============================================================================

The twotone bench drives tones of 5.45 and 5.55 GHz at -30 and -20 dBm per tone. After 5 ns of
settling the last 20 ns are sampled on 20,000 points. The discrete Fourier transform with a
rectangular window gives the tones and the IM3 products at 5.35 and 5.65 GHz, which are bins
of the 50 MHz grid. oip3_dbm is P + (P - PIM3)/2 at the lower drive with the worse IM3
product, and im3_slope is the slope of IM3 against the per-tone output between the two drives.
The figure is withheld when the supply current moves by more than 1 % between the halves of
the window.

``rocsa benches`` finds the probes in the schematic netlist. Every npn13G2 and lv MOS of both
cells is listed with the nets of its terminals. Each probed inner net carries a label in the
top cell of the layout (the input emitters ``qin_p_e1`` to ``qin_n_e20``, the bias cell's nets
as ``xxbias_pg`` and so on), so the benches also run under a layout fault.

The bias of the driver settles slowly under drive. At the 1 dB drive the saturated cascodes
draw base current that the ``vb2`` regulator cannot supply, so ``vb2`` falls from 1.75 V to about
1.44 V (typical, schematic, at commit a9b22f8) with a time constant near 10 ns, and the units' self-heating
follows. The compression curve also has a shelf near 1 dB: between -7.5 and -6 dBm the
compression rises by only 0.1 dB per dB of drive, so a small error in the gain moves the 1 dB
point by about ten times as much. The settling time and the step were chosen from the runs of
the p1db bench below (schematic, typical, at commit a9b22f8):

========  ================  ===========
settling  points a period   OP1dB (dBm)
========  ================  ===========
6 ns      64                6.00
20 ns     64                5.84
30 ns     64                5.76
40 ns     64                5.72
50 ns     64                5.71
40 ns     32                5.04
40 ns     48                5.44
20 ns     128               6.06
20 ns     256               6.08
========  ================  ===========

The sign-off form (20 ns, 64 points) lies about 0.1 dB below the estimate of the converged
figure (50 ns with the step error of the 256-point run, near 5.95 dBm). The twotone step was
chosen the same way: OIP3 at typical on the schematic is 15.68, 15.65, 15.61 and 15.56 dBm at
10,000, 20,000, 40,000 and 80,000 points, so the sign-off form lies about 0.1 dB above the
finest run.

The row oip3_slow_cold, OIP3 with the slow models at -40 C, is taken with ``twotone_fine``, the
same deck at reltol 1e-6, because the default tolerance reads about 0.1 dB high there. At 1 ps
and reltol 1e-6, halving the step and tightening reltol each move OIP3 by less than 0.01 dB. The
study ran on the wired netlist of the layout with 2.0 ohm per half (commit 54f1620), with the
run folder of ``signoff sim signoff/ppa5g.toml twotone --corner slow_hot --at temp=-40`` and the
deck's options and step edited by hand:

========  =======================  ===========
step      reltol                   OIP3 (dBm)
========  =======================  ===========
1 ps      0.001 (ngspice default)  13.113
1 ps      1e-5                     12.993
0.5 ps    1e-5                     13.012
0.25 ps   1e-5                     13.022
1 ps      1e-5, 10 ns settling     12.986
1 ps      1e-6                     12.989
0.5 ps    1e-6                     12.994
1 ps      1e-7                     12.991
========  =======================  ===========

At reltol 1e-5 the figure still rises as the step is halved, so that tolerance does not serve.
On one core of the development machine, with seven other runs beside it, the deck at 1 ps and
reltol 1e-6 took 14 minutes.

The methods are calibrated in tests/tones.test on stand-ins built from B-sources:

=====================================  ===========  ===========  =========
case                                   bench        closed form  tolerance
=====================================  ===========  ===========  =========
cubic stage, oip3_dbm                  1.224        1.220        0.2 dB
cubic stage, im3_slope                 3.0543       3.0544       0.05
tanh stage, op1db_dbm                  6.571        6.570        0.1 dB
tanh stage, sweep in 0.5 dB steps      6.571        6.569        0.1 dB
two devices, vce_peak_v, both orders   1.2999 V     1.3 V        3 mV
two devices, mos_vmax_v, both orders   1.4998 V     1.5 V        3 mV
=====================================  ===========  ===========  =========

On a linear stage the twotone bench reads IM3 near -208 dBm, and the p1db bench withholds its
figures because the gain never compresses by 1 dB. A supply current that ramps by 0.9 % between the windows
passes and by 1.1 % withholds the figures in both benches, and each bench reads the ramp to
within 0.005 %. The worst settling is kept whether the small or the large drives drift, and the
worse IM3 product is taken whether it lies below the tones (a shunt capacitor at the outputs) or
above them (a series capacitor).

Figures
-------

The sign-off run of the tree at commit a22cb9f (``make`` and ``signoff run signoff/ppa5g.toml`` in
the development tree, SIGNOFF OPEN with only the startup row open) is the first with the
resistor head contacts in the wired netlist and 1.6 ohm of degeneration per half. Its figures:

============  ==========  ==========  ==========  ==========  =========  ==========  ==========  ========  ========
corner        icc (mA)    gain (dB)   OP1dB       OIP3        IM3 slope  peak VCE    lv MOS max  mu diff.  mu comm.
============  ==========  ==========  ==========  ==========  =========  ==========  ==========  ========  ========
typical       14.37       13.11       +3.88 dBm   14.99 dBm   2.96       0.95 V      1.03 V      1.51      1.27
slow_hot      12.78       11.42       +4.38 dBm   14.12 dBm   2.96       0.97 V      1.12 V      1.49      1.30
fast_cold     16.25       15.23       +3.38 dBm   15.48 dBm   2.98       0.94 V      1.02 V      1.54      1.25
============  ==========  ==========  ==========  ==========  =========  ==========  ==========  ========  ========

OIP3 is least with the slow models at -40 C (row oip3_slow_cold), 13.08 dBm with an IM3 slope
of 2.96, which leaves 0.08 dB of the row. OP1dB is least at fast_cold with 0.38 dB of margin.
With the fast models at 80 C the supply current is 17.07 mA, and the largest of 60 mismatch
samples with the fast models at -40 and 80 C is 18.14 mA. The least gain of 30 mismatch samples
is 12.70 dB at typical and 10.98 dB at slow_hot, and the gain imbalance is 0.38 dB at 3 sigma.
The figures that follow come from earlier runs, each named.

The sign-off run at commit 375657e (``make test`` on a clean clone, SIGNOFF OPEN with only the
startup row open) is the first with the NMOS sinks, the folded ``r1`` and the replica's Metal2
emitter straps. Its figures on the extracted netlists:

============  ==========  ==========  ==========  ==========  =========  ==========  ==========
corner        icc (mA)    gain (dB)   OP1dB       OIP3        IM3 slope  peak VCE    lv MOS max
============  ==========  ==========  ==========  ==========  =========  ==========  ==========
typical       14.37       12.81       +4.09 dBm   14.75 dBm   2.98       0.97 V      1.04 V
slow_hot      12.83       11.11       +4.49 dBm   13.89 dBm   2.96       0.99 V      1.14 V
fast_cold     16.15       14.96       +3.81 dBm   15.28 dBm   2.97       0.96 V      1.04 V
============  ==========  ==========  ==========  ==========  =========  ==========  ==========

With the fast models at 80 C the supply current is 17.08 mA, and the largest of 30 mismatch
samples there is 18.61 mA. The least gain of 30 mismatch samples is 12.23 dB at typical and
10.49 dB at slow_hot. mu is at least 1.53 in differential and 1.34 in common mode. The
extracted supply current now equals the sizing's budget at typical (14.368 against 14.374 mA),
where the run at commit 9ff3a24 read 3 % low because of the wiring in series with ``r1``
(design review finding E5). ``rocsa verify`` in the same run puts every bias node of the extracted netlist within 9.0 mV
of the schematic's (largest at ``vb2``, fast_cold), while the collector ``c_p`` sits 38 to 56 mV
lower. The supply current agrees with the budget within 0.1 % at typical, so that shift
lies in the extracted load path rather than in the current; it was not traced further
(finding E6). OP1dB on the schematic at typical is +5.79 dBm against the budget's +5.12 dBm.

``rocsa verify`` at commit 9ff3a24 runs the sparam bench on the schematic at typical: 12.88 dB
against the predicted 12.92 dB. Its operating points at every corner lie within 3 mV of the
prediction on every node and HBT voltage at typical.

Figures of the sign-off run (``signoff run signoff/ppa5g.toml``, SIGNOFF OPEN) on the extracted
netlists of the layout at commit 9ff3a24:

============  ==========  ==========  ===========  ===========  ==========
corner        icc (mA)    gain (dB)   mu diff.     mu common    s11 (dB)
============  ==========  ==========  ===========  ===========  ==========
typical       13.96       12.86       1.47         1.25         -9.0
slow_hot      12.54       11.20       1.44         1.26         -8.5
fast_cold     15.41       14.92       1.52         1.25         -9.6
============  ==========  ==========  ===========  ===========  ==========

With the fast models at 80 C the supply current is 16.68 mA, and the largest of 30 mismatch
samples there is 18.36 mA (limit 20 mA). The extracted supply current lies about 3 % below the
budget's, which is worked on the schematic. The lowest gain of 30 mismatch samples at typical
is 12.52 dB, and the gain imbalance is 0.32 dB at 3 sigma. The input match misses its stretch
row of -10 dB at every corner (design review finding E4), and mu from 1 MHz misses the stretch
row of 1.001 by reaching 1.000003 at 1 MHz, where the AC-coupled ports are nearly lossless.

The sign-off run at commit a9b22f8 (SIGNOFF OPEN, only the startup row open) gives a gain of
12.65, 10.99 and 14.70 dB at typical, slow_hot and fast_cold, and the least of 30 mismatch
samples at slow_hot is 10.62 dB. Its large-signal figures on the extracted netlists are:

============  ==========  ==========  ==========  =========  =========  ==========  ===========
corner        OP1dB       input P1dB  OIP3        IM3 slope  peak VCE   lv MOS max  icc driven
============  ==========  ==========  ==========  =========  =========  ==========  ===========
typical       +4.08 dBm   -7.55 dBm   14.52 dBm   2.97       0.98 V     0.92 V      18.2 mA
slow_hot      +4.58 dBm   -5.40 dBm   13.76 dBm   2.96       1.01 V     1.16 V      17.6 mA
fast_cold     +4.15 dBm   -9.54 dBm   14.86 dBm   2.96       0.98 V     0.82 V      19.4 mA
============  ==========  ==========  ==========  =========  =========  ==========  ===========

OP1dB after extraction lies 1.8 dB below the schematic's +5.84 dBm at typical (``rocsa verify``),
which the shelf of the compression curve explains: the extracted gain is 0.24 dB lower. The
sizer predicts +4.24 dBm at typical, 1.6 dB below the schematic and within the 2 dB that the
prediction must hold. OIP3 is least at slow_hot with 0.76 dB of margin, while the sizer predicts
16.82 dBm there, so its degenerated exponential misses about 3 dB after extraction. The peak
VCE belongs to the input devices, as the sizer predicts. On one core of the sign-off machine
the p1db bench takes 350 to 380 s a corner and the twotone bench 160 to 180 s.

With the degeneration of both halves shorted (tests/faults/shorted_degeneration.patch) OIP3
falls to 8.4 dBm at typical with an IM3 slope of 2.5, and at fast_cold the supply current does
not settle within the window, so no OIP3 is printed. At slow_hot it reads 15.6 dBm with a slope
of 4.0.

Layout
------

Both cells are drawn by the Magic scripts in ``layout/`` from the sizing. The input array's
ground buses carry TopMetal2 plates that join the ground trunk between the driver and the bias
cell, the vcc bus over the loads is Metal3 to Metal5 and labelled at its middle, and the bias
cell's replica returns its emitter resistors on a Metal5 bar that is the cell's ground pin, so
that the replica and the input units stand within about 1.2 mV of each other (design review
finding E1). Each row of cascode bases has a Metal2 strap, ``vb2`` is labelled at the bases,
and ``vb1`` is fed at the middle of the wire between the two terminations (findings E2, E3).
The base strap stops 0.02 um short of the base strip on the emitter side, so that it stands
0.255 um from each unit's emitter Metal2 (M2.e requires 0.24 um beside a line wider than 0.39 um).
The TopMetal2 plates over the input array are split along the middle by a 5 um slit, the space
TM2.bR requires between lines wider than 5 um over a run of more than 50 um. The kit's DRC deck
does not report either rule where both lines are wide or the gap is a notch, so ``rocsa
spacing`` measures them and the other wide-line space rules on the GDS of ``ppa5g``.

In the bias cell the NMOS sinks stand right of ``r1`` in a ptap ring of their own, two rows of
four units with no dummies. The lower row reads ``mn2 mn1 mn0 mn2`` and the upper row the same
reversed, so the centroids of ``mn0``, ``mn1`` and ``mn2`` all lie at the middle of the block. Their
drains join Metal3 buses across each row and rise on Metal4 to the channel above the delta-VBE
array, where ``ng`` has a track of its own. The two ``mp5`` units sit in the PMOS mirror row, whose
order places them symmetrically about ``mp1``, and drive a sixth bus (``nd``) across the row. ``qd3``
and ``rnd`` stand between ``rstart`` and ``r1`` at the height of the upper branch row, and the tie
ring of ``qd3`` returns to ground through the channel's gnd track. The delta-VBE array now holds
only ``qa`` and ``qb``, three rows of six units with a dummy at each end.

The reference resistor ``r1`` is one rsil body folded into four fingers, with both heads at the
bottom and no contact inside it. The emitter tracks of ``qb`` run on to a 1.6 um Metal4 column
that stands on one head, and the other head returns on Metal5 to the ground track right over
each ``qa`` emitter, so that no other current of the cell flows in its ground. The extracted
netlist puts about 4 ohm between the ``qb`` emitters and the body and about 7 ohm between the
body and ``qa``, in place of about 250 ohm with the earlier four strips joined on metal. With
an earlier sizing of this change (not a commit of main), ``vb2`` of the extracted netlist lay
within 5 mV of the schematic's at typical, slow_hot and fast_cold; with the present sizing it
lies 4.7, 2.9 and 9.0 mV below it (``rocsa verify`` in the run at commit 375657e).

Wiring at the HBT terminals
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic joins every npn13G2 terminal at its net's root node, so its extraction holds no wiring
between an HBT and the devices that its wires reach, except where the root is a label on that
wire. ``rocsa wiring`` (run by ``make``) extracts the resistance network of every net that holds
a live HBT terminal from the GDS with KLayout's R extractor, with the sheet and via resistances
of the kit's ITF file, and replaces Magic's resistors on those nets by it
(``layout/hbt_wiring.py``, described in ``layout/README.md``). Each walk starts at the edge of the
kit cell's pin and stops at the contacts of a resistor head or MOS strip or at a capacitor
plate. Magic writes rsil, rppd and rhigh with ``postsim=1``, which takes the head contacts out
of the kit's model, so every resistor head on those nets is joined to its device through its
drawn cuts at the ITF's 15 ohm for a 0.16 um cut. ppa5g is signed off on that netlist
(``signoff/ppa5g.toml``, key ``extracted``), and ``signoff/ppa5g.magic.toml`` is the same
sign-off on Magic's extraction alone.

The resistance from each terminal to the devices that it reaches, with the other ports of its
net open, from ``build/wired/ppa5g.tsv`` of the tree at commit a22cb9f:

==================================  ========  =====================================  ============
terminal                            units     reaches                                ohm
==================================  ========  =====================================  ============
input emitter                       40        its own rsil body                      9.95
input collector                     40        the cascode emitters of its half       4.3 to 7.0
input base                          40        ``rt`` and the input cmims              12.9 to 22.2
cascode emitter                     12        the input collectors of its half       10.1 to 11.2
cascode collector                   12        the load and the output cmims          5.3 to 7.1
cascode base                        12        ``vb2``'s devices                       3.3 to 3.8
``qb`` collector (bias)             16        ``qd1``'s emitter                       51.4 to 58.8
``qa`` collector (bias)             2         the devices on ``nb``                   58.9 to 60.7
``qr`` base (bias)                  2         ``rrb``                                 70.0 to 71.7
``qd2`` emitter (bias)              1         the devices on ``nb``                   56.2
``qs`` emitter (bias)               1         the devices on gnd                     20.4
==================================  ========  =====================================  ============

The largest of each kind lies in the bias cell, where the currents are tens of microamperes:
60.7 ohm at a ``qa`` collector, 71.7 ohm at a ``qr`` base and 56.2 ohm at the ``qd2`` emitter.
Each of these reaches a resistor of 0.5 um width, whose head holds a single cut of 15 ohm. In
the driver the largest are 7.1 ohm at a collector, 22.2 ohm at an input base and 11.2 ohm at a
cascode emitter. The input emitters read 9.95 ohm to their rsil body, 4.95 ohm of strap and
Via1 cuts and 5.00 ohm for the head's three contacts. From the far head's body to the gnd pin
the network reads 9.9 to 11.7 ohm, contacts included, so each unit's 32 ohm rsil has about
20 ohm of wiring and contacts in series (the wired netlist of the tree at commit a22cb9f).

Every row holds on the wired netlist. Its shifts against Magic's extraction alone, from
``rocsa shifts`` on the sign-off run of the tree at commit a22cb9f (section Figures) and a run of
``signoff run signoff/ppa5g.magic.toml --only spec`` on a clone of the same commit with the same
layout, are (Magic, then wired):

=========================  ===============  ===============  ===============  ==========
row                        typical          slow_hot         fast_cold        limit
=========================  ===============  ===============  ===============  ==========
gain (dB)                  13.20, 13.11     11.51, 11.42     15.31, 15.23     10 min
op1db (dBm)                4.21, 3.88       4.66, 4.38       3.83, 3.38       3 min
oip3 (dBm)                 15.02, 14.99     14.22, 14.12     15.43, 15.48     13 min
oip3_slow_cold (dBm)                        13.12, 13.08                      13 min
im3_slope                  2.961, 2.958     2.950, 2.960     2.956, 2.980     2.7 to 3.3
supply_current (mA)        14.33, 14.37     12.82, 12.78     16.09, 16.25     20 max
vce_peak (V)               0.967, 0.951     1.021, 0.973     0.959, 0.940     1.5 max
stability                  1.535, 1.509     1.516, 1.490     1.572, 1.541     1.001 min
stability_common_mode      1.341, 1.273     1.366, 1.303     1.328, 1.249     1.001 min
mos_voltage (V)            1.044, 1.030     1.170, 1.123     1.039, 1.022     1.5 max
gain_flatness (dB)         0.110, 0.112     0.136, 0.138     0.086, 0.089     1 max
gain_flatness_6e (dB)      0.322, 0.329     0.396, 0.400     0.256, 0.266     1 max
input_match (dB)           -9.08, -9.02     -8.60, -8.55     -9.61, -9.50     -10 (stretch)
supply_current_driven      18.89, 18.58     18.08, 17.75     19.98, 19.73     20 (stretch)
=========================  ===============  ===============  ===============  ==========

The supply current with each corner's models at -40, 27 and 80 C moves by -0.04 to +0.16 mA, and
the largest of 60 mismatch samples from 18.11 to 18.14 mA. The least gain of 30 mismatch samples
falls from 12.78 to 12.70 dB at typical and from 11.07 to 10.98 dB at slow_hot, and the gain
imbalance at 3 sigma rises from 0.36 to 0.38 dB (stretch, 0.5 dB). With the head contacts counted
the wired netlist reads a little less gain than Magic's, and OP1dB falls by 0.28 to 0.44 dB,
leaving 0.38 dB at fast_cold. Common-mode mu falls by 0.06 to 0.08 at every corner. The cascode
emitters now see 10 to 11 ohm of wiring where Magic put them at the ``mid_p`` and ``mid_n`` root,
but which part of the wiring moves mu and OP1dB was not traced.

``rocsa verify`` on the same run puts the bias nodes -19 to +34 mV from the schematic (``vb2``
+34.0 mV at fast_cold, past its 20 mV, where the run at commit 375657e read 9.0 mV). Of the rise
from the 29.5 mV of the wiring without head contacts, the contacts account for about 4 mV of
``vb2``, and the shorter degeneration for 0.1 mV (operating points of the extracted netlists with
the fast models at -40 C). ``qa`` and
``qs`` now stand on the bias cell's own ground, 14 and 22 ohm from the gnd pin, as its NMOS sinks
and ``r1`` already did in Magic's extraction, which is the likely cause; no run with that ground
shorted was made. No row is touched, and the row ``rocsa:layout`` stays on the pending list
(design review finding E8).

With the degeneration shorted (tests/faults/shorted_degeneration.patch) the wired netlist keeps
the straps and the ground bus between the input emitters and the gnd pin, where Magic's put
every emitter at the pin. In the sign-off run of the tree at commit a22cb9f OIP3 reads 3.82 dBm at
fast_cold with an IM3 slope of 1.6, and 16.18 and 16.92 dBm at typical and slow_hot with slopes
of 4.2 and 4.0, which are no intercepts, so the oip3 row fails at fast_cold alone. The faulted
driver draws 22.99 mA at fast_cold, and a second entry of the same patch
(``shorted_degeneration_current``) holds it to the supply_current row.
