# Kinvec

Kinvec is a Python library of analog layout primitives for the IHP SG13G2 process. It places the kit's own device PCells, routes them with klayout.db and checks the result from geometry. The library is proved by one real block, a 4 to 6 GHz vector-sum active phase shifter with 10 control bits for a phased-array transmit tile. Each cell has an xschem schematic, which holds its device sizes, and a layout generator that reads those sizes from the netlist that xschem writes, so a size changed in the schematic reaches the layout and LVS keeps matching.

## Setting up

You need the following tools on PATH:

| tool | used for |
|---|---|
| the SG13G2 kit (`ihp-sg13g2`) under `PDK_ROOT` | device PCells, xschem symbols, ngspice models, DRC and LVS decks |
| KLayout | layout generators (`klayout -zz`), kit DRC |
| xschem | netlists from the schematics |
| ngspice | benches |
| `signoff` | the project's sign-off; it runs the kit's DRC, Magic and netgen LVS, extraction and the specification's benches |

`signoff` is a tool the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

The Python package installs with its dependencies (numpy, scipy, scikit-rf, matplotlib, pytest, pyyaml, klayout, docutils), all from PyPI:

```
python3 -m venv .venv
.venv/bin/pip install -e .
```

Two commands then build and test everything:

```
make                                  # every netlist (build/netlist) and layout (build/gds)
make test PYTHON=.venv/bin/python     # schematic and structure checks, pytest, then signoff run
```

`make CELLS="vga_unit"` remakes only the named cells. `make check` runs the multiplicity check on every schematic and the structure check on every built layout. Note that xschem needs a `.xschem` folder in your home folder, which the Makefile creates. The Makefile also sets `PDK` to the kit for xschem, because the kit's xschemrc reads it, and puts `xschem/` on xschem's library path so that a schematic finds the project's own symbols. A netlist in which xschem reports a missing symbol is an error. CI runs `.ci/run`, which installs what it uses, calls `make test` and prints the pending list.

## Cells

Every cell below passes the kit's DRC, LVS against its schematic and extraction in `signoff run signoff/phase_shifter.toml`. The figures are in the run's `build/signoff/phase_shifter/report.json`.

### guard_ring

The example cell of the guard ring primitive. It is an inverter whose NMOS sits in a closed ptap ring and whose PMOS sits in a closed ntap ring inside an n-well.

| pin | direction | function |
|---|---|---|
| A | input | gate of both devices |
| Y | output | joined drains |
| VDD | supply | ntap ring and PMOS source |
| VSS | supply | ptap ring and NMOS source |

### diffpair

The example cell of the differential pair primitive. XM1 and XM2 (sg13_lv_nmos, 4 um, 0.13 um, 4 fingers) are each split into two units in an ABBA row with a dummy unit at each end, and share a source track.

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | gates of XM1 and XM2 |
| OUT_N, OUT_P | inout | drains of XM1 and XM2 |
| TAIL | inout | joined sources |
| VSS | supply | ptap ring, dummies and body |

### vga_unit

One pseudo-differential unit of the 4-bit VGA. The main tree is the RF input pair XM1 and XM2 under the switch pair XM3 and XM4. The dummy tree is the input pair XM5 and XM6, biased without RF, under the switch pair XM7 and XM8. Both trees drain into OUT_P and OUT_N, so each unit always has one switch pair on and the output impedance and DC current do not depend on the bit. Each pair is a common-centroid diffpair in its own ring, and the four rings share their sides.

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | RF gates of the main tree, biased from outside |
| VB | input | gate bias of the dummy tree |
| B | input | bit, high turns on the main switches |
| B_N | input | complement of B, high turns on the dummy switches |
| OUT_P, OUT_N | inout | drains of both trees, into the summing load |
| VSS | supply | ptap rings, sources of the input pairs, dummies and body |

An input on IN_P pulls current from OUT_N, so the unit inverts. The unit current is set by the input bias that the VGA's mirror gives; the unit itself has no bias device.

## Layout primitives

A generator script places primitives into a `Cell` and labels its ports:

```python
from kinvec import Cell
from kinvec.primitives import diffpair
from kinvec.sizes import from_netlist

sizes = from_netlist(netlist)
cell = Cell("diffpair")
pair = diffpair(cell, sizes["XM1"], sizes["XM2"], pattern="ABBA", dummies=1, nets=nets)
cell.port("OUT_P", pair.pin("OUT_P"))
cell.write(gds)
```

| module | content |
|---|---|
| `kinvec/tech.py` | layers, the few rule values the generators use (named as in the kit's rule deck), kit selection |
| `kinvec/cell.py` | a cell under construction, its subcells, ports and GDS output |
| `kinvec/devices.py` | nmos and pmos from the SG13_dev PCells, with terminals found from their pin shapes |
| `kinvec/route.py` | wires, via stacks, straps and port labels |
| `kinvec/sizes.py` | device sizes from the xschem netlist, by instance name |
| `kinvec/primitives/row.py` | a row of MOS units with gate straps and a Metal3 track per net |
| `kinvec/primitives/guard_ring.py` | closed ptap or ntap ring around a device group |
| `kinvec/primitives/diffpair.py` | common-centroid pair with end dummies inside a ring |
| `kinvec/checks/structure.py` | tap ring and dummy check from geometry |
| `kinvec/checks/multiplicity.py` | refuses m= on instances of the project's own subcircuits |

Routing follows one plan in every row. Gate fingers are joined by a poly strap under the active area, sources and drains go up to Metal2 from their own stripes, drain nets get Metal3 tracks above the row and gate and source nets tracks below it. Nets between rows run on Metal4. A finger must be at least 0.3 um wide for the stripe vias to fit, and the unit count of a pattern must divide the device's fingers.

The generators run inside KLayout, which holds the kit's PCell library, so the Makefile calls them as `klayout -zz -r layout/CELL.py` with `KLAYOUT_PATH` set to the kit's klayout folder. Only `ihp-sg13g2` is drawn. A generator started with any other kit name (`KINVEC_KIT`) stops with an error.

## Structure check

`python -m kinvec.checks.structure FILE.gds ...` reads each layout and fails (exit 1) when:

- an NMOS finger does not lie in the hole of a closed ptap ring, or a PMOS finger in the hole of a closed ntap ring;
- a matched group (equal fingers of two or more devices in one row, no gap over 3 um) does not end in a dummy at both ends. A dummy has its gate and both diffusions on one net that reaches a tap of its own type (ptap for NMOS).

A tap ring counts only when it is closed and carries contacts. Fingers belong to one row when they are equal and their spans across the row overlap by half or more, for vertical and horizontal gates alike.

A missing or unreadable file, or a layout with no MOS finger, is an error (exit 2). The known weaknesses of the check are listed in `doc/misses.md`.

## Multiplicity check

An instance of one of the project's own subcircuits must never carry `m=`. Repeat the instance instead. The own symbols write only `@name @pinlist @symname`, so xschem leaves an `m=` out of the netlist without a word, and ngspice can drop it as well. `python -m kinvec.checks.multiplicity FILE.sch ...` reads each schematic and fails (exit 1) on any `m` attribute (`m=1` included) of an instance whose symbol is a `type=subcircuit` symbol in the schematic's own folder, or on an `m` in such a symbol's template. `m=` on a kit device is fine. A missing file, or one that is not an xschem file (no version record, an unclosed brace, an instance without its placement), is an error (exit 2).

## Documents

| file | content |
|---|---|
| `doc/phase_shifter.md` | the block, its ports, the rules for integrators, calibration and benches |
| `doc/design_review.rst` | every finding of the plan's design review with its severity, fix and covering test or run |
| `doc/misses.md` | known weaknesses of the project's own checks |

## Sign-off status

The sign-off configuration is `signoff/phase_shifter.toml`. It includes the specification's limits, `signoff/phase_shifter.limits.toml`, which is a copy of the locked file and is never edited. Every specification row whose bench or layout does not exist yet, and every cell, fault and view not built yet, stands in `signoff/pending`, so the verdict is `SIGNOFF OPEN` until the block is finished.
