# Layout device layer

`devices.tcl` places the driver's devices in Magic and returns where their pins are, so that the
cell scripts can draw and route whole cells. It is sourced by a Magic started in batch with the
kit's rc file:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc script.tcl

A script calls `layout::begin CELL`, places devices and wiring in micrometres, labels its ports and
ends with `layout::finish CELL build/gds/CELL.gds`. The unit HBT is the kit's fixed `npn13G2` cell,
read from `sg13g2_pr.gds` with `gds readonly true` so that it is written out exactly as the kit drew
it. Every other device is a cell drawn once by the kit's Magic generator and named after its size
(`rppd_w0p5_l7p5`, `pmos_w20_l1_ng2`, `cmim_w26_l26`), then placed as instances. `finish` writes the
GDS and runs `resistor_layers.py` on it, which draws the resistor implants that Magic leaves out.

Every placing procedure returns a dict of pins. A pin is a list `{layer x1 y1 x2 y2}` in
micrometres in the top cell, with Magic's layer names: `metal1` to `metal5` for Metal1 to Metal5,
`metal6` for TopMetal1 and `metal7` for TopMetal2. The key `outline` gives the device's footprint
over its implants and wells. The wiring procedures take either Magic's or the kit's metal names
(`Metal2`, `TopMetal1`, `m3`).

## Procedures

| procedure | returns |
|---|---|
| `begin cell` | reads the kit library once, then opens `cell` for editing |
| `finish cell path` | writes the GDS of `cell` and its hierarchy, with the resistor implants |
| `npn name x y ?orient?` | `C`, `B` (Metal1 strips), `E` (Metal2), `outline`; placed at its emitter centre |
| `npn_row prefix x y count ?join? ?pitch?` | `units` (list of pin dicts), `C`, `B`, `E` bars, `outline` |
| `npn_array prefix x y columns rows ?join? ?pitch?` | list of rows as `npn_row` returns them |
| `npn_tie rows` | ptap ring over the array's outer substrate ring, as `tap_ring` returns it |
| `pmos name x y w l ?ng? ?orient?` | `G` (Metal1), `D`, `S` (Metal2 bars), strips `D0`, `S1`, `D2` ..., `well`, `outline` |
| `nmos name x y w l ?ng? ?orient?` | as `pmos`, without `well` |
| `resistor kind name x y w l ?orient?` | `P` (top end), `M` (bottom end), both on Metal2, `outline` |
| `resistor_chain kind name x y w l pieces ?orient?` | `P`, `M`, `outline` of a series chain |
| `resistor_snake kind name x y w l fingers ?orient?` | `P`, `M` (both at the bottom), `outline` of one folded rsil body |
| `cmim name x y w l ?orient?` | `top` (TopMetal1), `bottom` (Metal5), `outline` |
| `cmim_bank name x y w l columns rows ?bridge?` | `units`, `top`, `bottom`, `outline` of units in parallel |
| `tap_ring kind x1 y1 x2 y2 ?width?` | `bottom`, `top`, `left`, `right` (Metal1), `outline` |
| `nwell x1 y1 x2 y2` | the NWell box |
| `rect layer x1 y1 x2 y2` | the painted box |
| `via bottom top x1 y1 x2 y2` | a stack of vias between any two metals over the region |
| `wire layer width {x y x y ...}` | the boxes of a rectilinear path |
| `label text pin` | a port label on the pin's metal in the top cell |
| `net_label text shape ?size?` | a label at the shape's centre, on a patch of its metal at most `size` square (0.4 um) |

`orient` is one of `0`, `90` (clockwise), `180`, `270`, `h` (mirrored left to right) and `v`. In
`npn_row`, `join` lists the terminals whose strips are joined across the row (default `{C B E}`).
Collector and base bars are on Metal1 and the emitter bar on Metal2, so collector and base leave
the row on Metal2 or above. `resistor` and `cmim` sizes are SPICE sizes in micrometres, and `kind`
is `rsil`, `rppd` or `rhigh` (resistors) or `ptap` or `ntap` (rings).

Example:

    set rows [layout::npn_array q 0 0 2 1]
    set tie [layout::npn_tie $rows]
    set r1 [layout::resistor rsil r1 2.9 -7.5 6 0.5]
    layout::wire metal2 0.6 [list 2.9 0 2.9 [lindex [layout::centre [dict get $r1 P]] 1]]
    set r2 [layout::resistor_chain rhigh r2 14 0 0.5 115 5]
    set m2 [layout::pmos m2 6 14 20 1 2]
    set well [layout::tap_ring ntap -5.0 6.6 10.0 21.8 1.0]
    set c2 [layout::cmim_bank c2 64 -10 26 26 2 2]
    layout::via metal6 metal7 63 17.1 65 19.1
    layout::label out [dict get $m2 D]

## Devices

Footprints are the `outline` boxes, width by height in micrometres.

| device | footprint | notes |
|---|---|---|
| npn13G2 | 6.70 x 7.11 | pitch 5.8 by 6.21 in arrays |
| sg13_lv_pmos w=10 l=1 ng=1 | 2.30 x 10.96 | pitch 1.9 in a row |
| sg13_lv_pmos w=20 l=1 ng=2 | 3.68 x 10.96 | |
| sg13_lv_nmos w=5 l=2 ng=1 | 2.68 x 5.96 | pitch 2.9 in a row |
| rsil 6 x 0.5 | 6.40 x 1.60 | |
| rsil 0.86 x 0.5 | 1.26 x 1.60 | |
| rsil 0.5 x 77 | 0.95 x 78.10 | straight, or 2.65 x 39.60 as two pieces |
| rppd 10 x 1.65 | 10.40 x 2.91 | |
| rppd 10 x 5.2 | 10.40 x 6.46 | |
| rppd 0.5 x 1.2 | 0.90 x 2.46 | |
| rppd 0.5 x 7.5 | 0.90 x 8.76 | |
| rhigh 0.5 x 115 | 7.70 x 24.26 | five pieces of 23 |
| cap_cmim 10 x 10 | 11.20 x 11.20 | |
| cap_cmim 20 x 20 | 21.20 x 21.20 | |
| cap_cmim 52 x 52 | 55.30 x 55.30 | four units of 26 x 26 |

### HBT arrays

Units in a row and rows in an array are placed 5.8 um and 6.21 um apart. At that pitch the
substrate rings (Activ and pSD) of neighbouring kit cells coincide, and no unit reaches into another
unit's TRANS window. The deck accepts rings that overlap down to 5.3 by 5.71 um, and LVS still
matches there, but the neighbour's pSD then lies 0.5 um inside the window. Outlines may touch
(6.7 by 7.11 um passes), but rings 0.2 um apart (a pitch of 6.5 um) fail Act.b. `npn_tie` puts a
ptap ring with contacts on the array's outermost substrate ring, which passes the deck. A separate
ptap ring must keep its Activ 0.05 um outside the outline, and one that covers the outline in part
fails npnG2.c.

### MOS

The generator's `w` is the width of one finger, so `pmos` takes the SPICE `w` (total) and `ng`
and draws `ng` fingers of `w/ng`. Magic extracts each finger as its own device and LVS merges them,
so a device of `ng` fingers matches `ng` schematic units of `w/ng` in parallel, or one line with
the total `w` and `ng`, or `m = ng`. Gates are contacted on top only and joined on Metal1. Drains
are joined on a Metal2 bar below the device and sources on a Metal2 bar above the gate. The
device's own NWell reaches 0.31 um past its Activ, and the body is tied by an `ntap` ring, whose
NWell reaches 0.31 um past the ring. Rings of 0.3 um to 1 um pass, since a Magic ntap has no
nBuLay. A ptap must stay 0.24 um clear of the NWell (NW.f).

`nmos` draws sg13_lv_nmos from the same generator with the same strips and bars. Its body is the
substrate, so its `outline` is taken over the diffusion, the gate contact and the bars, and a
`ptap` ring round the group ties the body to Metal1. Units placed 0.22 um apart in Activ keep their
strips and bars 0.32 um apart on Metal2.

### Resistors

Resistors are drawn with `bar 0` and no guard ring, and their third pin is the substrate. Long
resistors are drawn straight or as a `resistor_chain` of straight pieces joined on Metal2. LVS
merges the pieces, so the schematic keeps one device with the full `l` and `b=0`. The extra heads
raise the simulated value a little (typical corner, 27 °C):

| drawn as | resistance |
|---|---|
| rsil 0.5 x 77, straight | 1054.5 Ω |
| rsil, two pieces of 38.5 | 1072.5 Ω (+1.7%) |
| rsil, four pieces of 19.25 | 1108.5 Ω (+5.1%) |
| rhigh 0.5 x 115, straight | 372.70 kΩ |
| rhigh, five pieces of 23 | 373.98 kΩ (+0.34%) |
| rhigh, kit PCell l=23 b=4 | 381.47 kΩ (+2.4%) |

Magic's own snake option is not used, because both of its ends extract as one node. A resistor
bent by the kit's KLayout PCell (rppd and rhigh have bends) passes only if the schematic carries
the PCell's `l` and `b`: the PCell rhigh with l=23 and b=4 is reported as L=119.72 against a
schematic l=115 with b=0.

The reference `r1` of `ppa_bias` is drawn with `resistor_snake` instead, as one rsil body folded
into an even number of fingers 0.18 um apart, with no contact inside it. Each head is widened to
two columns of six contacts under a Metal2 pad, which extracts at about 2 Ω against 24 Ω for a
single contact and via. The fingers are cut so that the kit's model, which counts a bend as two
corner squares of (w + 0.01) / 1.85 and the gap, gives the schematic's `l` with `b=0`. Magic
extracts the body's whole area over `w`, so it reports 2 w - 2 (w + 0.01) / 1.85 more for each
bend, 0.45 um at w = 0.5 um: r1 of 174.37 um in four fingers is extracted as 175.72 um in the
sign-off run at commit 49b2305, which LVS accepts.

### Resistor implants

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0). It also writes
the pSD of rppd and rhigh and the EXTBlock of rsil only the first time a cell is written in a
session, so a second cell that uses the same resistor loses them. `resistor_layers.py` therefore
draws all of them in every cell named `rsil_*`, `rppd_*` or `rhigh_*`, as the kit's own cells do:
pSD 0.18 um around the poly, EXTBlock over pSD and SalBlock (over the poly grown 0.18 um for rsil),
and nSD on the pSD of rhigh. It needs a Python with the `klayout` module (`$PYTHON_EXE`, otherwise
`python3`).

### MIM capacitors

A unit is at most 30 x 30 um. `cmim_bank` places units 2.1 um apart on one Metal5 bottom plate and
bridges their top plates on TopMetal1, since a 1.2 um gap leaves TM1.b (1.64 um) short beside a
bridge. LVS merges parallel capacitors and compares their total area, so a 52 x 52 in the
schematic matches four 26 x 26 units (2704 um² in both), and 40 x 40 matches four of 20 x 20. The
schematic may also list the units, or one unit with `m=4`.

## Net labels

Besides its ports, the top cell `ppa5g` labels every inner net that a testbench probes. LVS leaves
the emitter nets of parallel units unnamed, and under a layout fault the extracted netlist names only
the nets labelled in the top cell, so a probe such as `v(xdut.mid_p)` needs such a label. No inner
label uses a port's name.

| label | drawn on |
|---|---|
| `mid_p`, `mid_n` | channel bus of the input array (Metal2) |
| `c_p`, `c_n` | collector bus of the cascodes (Metal2) |
| `b_p`, `b_n` | base bus of the lower input row (Metal3) |
| `vb1` | feed from the terminations towards the bias cell (Metal4) |
| `vb2` | base bar of the lower cascode row (Metal2) |
| `qin_p_e<k>`, `qin_n_e<k>` | emitter strap of input unit k (1 to `input_units`) to its resistor `rdeg_<half>_<k>` (Metal2) |
| `xxbias_pg`, `xxbias_qr_e1` ... | a wire of the bias cell's net |

`ppa_bias.tcl` returns one wire of each inner net under the key `nets`, beside its ports: `pg`, `xb`,
`r1`, `nb`, `ya`, `x`, `y`, `hc`, `t`, `sc`, the sink mirror's `nd`, `ne` and `ng`, the replica
emitters `qr_e1` and `qr_e2`, and the replica base `vb1r`. The top cell
labels them `xxbias_<net>`, the flat name that the net takes under the schematic's instance `Xxbias`,
so that `v(xdut.xxbias.pg)` reaches `xxbias_pg`. Not every tool attaches a label in a parent to a
child's metal, so `net_label` paints a patch of the same metal inside the shape under each label.
The patch lies wholly inside existing metal of the net and leaves the merged layers unchanged.

## HBT wiring

Magic joins every terminal of the kit's npn13G2 cell at its net's root node, so its extraction
holds no resistance between an HBT and the devices that its wires reach. `hbt_wiring.py`
(KLayout Python, run by `rocsa wiring`) extracts the resistance network of every net that holds
a live HBT terminal from the GDS with KLayout's R extractor (`klayout.pex`, square counting),
on Metal1 to TopMetal2 and the vias between them. Sheet resistances (RPSQ) and the resistance of
a cut (RPV for a cut of AREA) come from the kit's ITF file, and the GDS layers from the kit's
KLayout layer properties.

The network has a port at every HBT pin (the kit cell's own pin shape, so the walk starts at the
edge of the kit's metal), at the Metal1 over every contact of a resistor head or MOS strip, at a
capacitor plate over MIM, and at the net's labels in the top cell. The walk stops at the contacts.
Magic writes every rsil, rppd and rhigh with `postsim=1`, which takes the head contacts out of the
kit's model, so each resistor head's Metal1 is joined to the device's node through the head's cuts
in parallel, each at the ITF's value for a contact from GatPoly to Metal1 (15 ohm for a 0.16 um cut,
scaled by the cut's area). The head's Metal1 is then an inner node of the network. A cut of a
resistor with no GatPoly under it fails. The contacts of a MOS strip are not counted. The largest
MOS current on a rewired net is the replica mirror's, about 0.7 mA. A contact that lands inside a
resistor's body (RES, SalBlock or PolyRes under it) fails, since the walk would then run into the
resistor. The extractor reaches a polygon port at its centre, so each port's own area is cut out of
the metal and the port is the 10 nm band round the hole. The metal under a via inside the hole stays
as part of the port, so the via still counts. The network is reduced to its ports, so a trunk that
several units share stays one resistor of the network and is never put in series with each unit.

The reduced networks replace Magic's resistors on those nets in Magic's netlist. Each HBT terminal
gets a node of its own (`NET__xNAME_c`), each device terminal keeps Magic's node, and the root
and Magic's inner nodes of the net stand at the label port. Capacitors stay as Magic wrote them.
Every net of an HBT terminal must be labelled in the top cell, which is why the bias cell's
replica base `vb1r` carries a label.

## Wide-line spaces

The kit's DRC deck measures the wide-line space rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) from the
metal to the part of the same metal that is wider than the rule's width, with shielding on. Where
both lines are wide, or the gap is a notch in one shape, the wide part's edges lie on the metal's
own edges and shield the pair, so the deck reports nothing. `wide_space.py` (KLayout Python, run by
`rocsa spacing`) makes the same measurement with shielding off, with the limits of the kit's rule
table, and fails on any space below its limit. TopMetal2 under the inductor marker is left out, as
in the kit's deck.
