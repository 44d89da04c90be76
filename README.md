# Rocsa

Rocsa (RF Output Cascode Sizing Assistant) designs the driver that feeds a differential cascode
power amplifier on IHP SG13G2. Its first block is `ppa5g`, a 5 GHz Wi-Fi driver: a
pseudo-differential npn13G2 cascode with per-unit rsil degeneration, rppd collector loads, cmim
coupling at every port and a bias cell `ppa_bias` whose current is set by a delta-VBE core and
an rsil resistor. The driver runs from 2.5 V into a 100 ohm differential load. The circuit is
described in `doc/design.rst`.

| port | direction | function |
|---|---|---|
| inp, inn | input | differential RF input, 100 ohm differential termination |
| outp, outn | output | differential RF output into 100 ohm differential |
| vcc | supply | 2.5 V |
| gnd | supply | ground and substrate |

## Commands

Two commands do all set-up and work, from the project root:

    make         # set-up, then every view of ppa5g from source: device table, sizing, schematics, netlists, benches, GDS
    make test    # the Tcl tests, `rocsa spacing`, `signoff run signoff/ppa5g.toml`, `rocsa verify`, then the pending list

`bin/rocsa` is the tool itself (`tclsh bin/rocsa help`). Its steps read and write files, so each
can be run alone:

| command | writes |
|---|---|
| `rocsa characterise` | `characterisation/npn13g2.tsv`, `npn13g2_peak.tsv` and `doc/figures/npn13g2.svg` through ngspice and gnuplot (`--out FOLDER` writes them there, as `make` does in `build/characterisation`) |
| `rocsa size specs/ppa5g.tcl` | `design/ppa5g/sizing.tcl` and `design/ppa5g/prediction.tsv` from the specification, the characterisation, the kit's device values at every corner and the locked limits, and prints the corner budget (`--out FOLDER` writes them there, as `make` does in `build/size`) |
| `rocsa relations` | prints the cascode peak-voltage, conduction-angle, subcarrier and bond-wire relations |
| `rocsa schematic` | `design/ppa5g/*.sch`, `*.sym` through xschem, netlists in `build/netlist` |
| `rocsa benches` | `benches/dc.spice`, `sparam.spice`, `p1db.spice`, `twotone.spice` and `twotone_fine.spice` (the two-tone deck at reltol 1e-6, for the OIP3 row with the slow models at -40 C), with probes in the p1db deck on every npn13G2 and lv MOS of the schematic netlist |
| `rocsa layout` | `build/gds/ppa5g.gds` and `build/gds/ppa_bias.gds` through Magic |
| `rocsa wiring` | `build/wired/ppa5g.spice`: Magic's extraction of ppa5g (`signoff extract signoff/ppa5g.magic.toml ppa5g`) with the resistance of the wires at every npn13G2 terminal, which Magic leaves out, and the drawn contacts of every resistor head on those nets, from `layout/hbt_wiring.py` on the GDS, and `build/wired/ppa5g.tsv`, each HBT terminal's wiring resistance to the devices it reaches (`make` runs it after `rocsa layout`) |
| `rocsa spacing` | prints the space beside wide metal lines in `build/gds/ppa5g.gds` for the kit's rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR, measured by `layout/wide_space.py` with the limits of the kit's rule table, and fails on any space below its limit or on a GDS or table it cannot read. The kit's DRC deck, which the sign-off runs, leaves these rules unreported where both lines are wide or the gap is a notch in one shape (`make test` runs it before the sign-off) |
| `rocsa shifts MAGIC.csv WIRED.csv` | prints each row's shift between two sign-off runs' `spec/values.csv`, the first on Magic's extraction alone (`signoff run signoff/ppa5g.magic.toml`), the second with the wiring |
| `rocsa verify` | runs the sparam and p1db benches and an operating point of the schematic, prints them beside the prediction, and fails when the gain at typical is more than 1.5 dB from ngspice, or when the OP1dB verdict (within 2 dB) and the row `rocsa:predict:op1db` of the pending list disagree. It also runs the operating point of the extracted netlist that the sign-off wrote (`--extracted PATH`), prints every budget node's shift at each corner with the largest, and holds the largest shift of a bias node (vb1, vb2 and the bias cell's nets) to 20 mV against the row `rocsa:layout` in the same way (`make test` runs it after the sign-off) |

## Sign-off

The sign-off is the machine's `signoff` command, configured in `signoff/ppa5g.toml`, which
includes `signoff/ppa5g.magic.toml` and through it the locked limits `signoff/ppa5g.limits.toml`.
`signoff/ppa5g.toml` adds one thing: ppa5g is simulated on `build/wired/ppa5g.spice`, Magic's
extraction with the HBT wiring, and `signoff/ppa5g.magic.toml` alone is the sign-off on Magic's
extraction as it comes. It runs the kit's DRC and LVS, extracts
parasitics, runs the benches on the extracted netlists at the three corners and in mismatch
samples, and holds every figure against the specification. It also checks that the committed
characterisation table and figure, the sizing and its prediction equal the ones that `make` has
just built, and that the planted faults under `tests/faults` are caught. Only a last line of `SIGNOFF PASS`
is signed off. `rocsa spacing` stands in for the wide-line space rules that the kit's deck
does not report (see the command table). `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which `make test` prints, and no release is cut while that file holds a row.

## Required tools

Tcl 8.6 with tcllib, Python 3.11 or later (for `tomllib`), GNU make, ngspice 45, gnuplot, xschem 3.4,
Magic 8.3, Netgen, KLayout with its Python module and numpy (`$PYTHON_EXE` or `python3`), the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`. Every make target runs `bin/setup` first. It installs the Debian
packages that are missing (tcl, tcllib, make, python3, git, rsync, gnuplot-nox) with `apt-get
install --no-upgrade`, so that no package already there is upgraded or removed, refreshes the
package lists only when that install fails, and fails with the name of every tool still missing
from the PATH; without root it prints the one command to run as root and fails. `bin/setup
--check` only checks the tools. `.ci/run` runs `bin/setup`, then `make` and `make test` with an empty HOME.

## Repository

| path | contents |
|---|---|
| `bin/rocsa`, `rocsa/` | the tool |
| `bin/setup` | installs what the Debian archive gives and checks the other tools |
| `bin/op-orderings` | a study script: how often a signoff run folder's operating point fails under other instance orders (design description, section Large-signal benches) |
| `characterisation/` | the npn13G2 table and its peak-fT picks (written by `rocsa characterise`) |
| `specs/` | the specification that `rocsa size` sizes against |
| `design/ppa5g/` | sizing and prediction (written by `rocsa size`), schematics and symbols (written by `rocsa schematic`) |
| `layout/` | Magic Tcl layout scripts, the GDS post-step, the HBT wiring estimator and the wide-line space check |
| `benches/` | bench decks (written by `rocsa benches`) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design description and design review |
| `tests/` | Tcl tests; `tests/cases` holds the project's own inputs |
