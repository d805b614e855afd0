# Known misses

A case that one of the project's own checks gets wrong stays in the tests as an expected failure and is listed here, so that CI prints it without failing on it.

| case | test | why |
|---|---|---|
| `m=` on an instance of a subcircuit that a deck takes from an `.include` file | `tests/test_multiplicity.py::test_m_on_included_subcircuit_fails` | the deck check reads the deck alone; no bench includes an own netlist today, because signoff supplies the cells |

## Structure check

The structure check once missed the following cases, and each is now a passing test in `tests/test_structure_synthetic.py`:

| case | test |
|---|---|
| a matched row with horizontal gates and a missing end dummy | `test_rotated_row` |
| a pair whose second finger is one grid step (5 nm) higher than the first | `test_shifted_finger` |
| NMOS dummies tied to an ntap instead of a ptap | `test_dummy_on_wrong_tap` |
| a closed tap ring with no contact on it | `test_ring_miss[bare_ring]` |

### Unit arrays

The check reads a unit array from the hierarchy: instances of one cell, all of one size, in one parent cell, whose centres sit on a grid of at least three columns and three rows. It then judges each unit from the nets of the MOS fingers, resistor legs and MIM capacitors inside it. The following cases are not read as unit arrays, so no dummy neighbour is asked for there:

| case | why |
|---|---|
| an array drawn flat, or from copies of a unit under different cell names | the check finds units only as instances of one cell |
| an array of two rows or two columns | the grid must hold three places each way (`tests/test_unit_array.py::test_clean_arrays_pass[two_rows-0]`) |
| units rotated against each other by 90 degrees | their boxes differ in size, so they do not form one group |

Units of one cell that fill three columns and three rows but stand off one grid by more than one database unit are reported as such (`test_unit_off_the_grid`). A unit counts as active when one of its gates lies on a net that leaves the unit and is not a tap. A dummy unit whose gates are tied but whose drain lies on a signal net is reported as not tied off, and one whose gates float is too.

### Resistor rows and MIM units

The cases below are tested in `tests/test_structure_passives.py` on layouts drawn with the kit's PCells. The check does not see the following:

| case | why |
|---|---|
| a resistor row or MIM array outside a tap ring | rings are asked for around MOS fingers only |
| a dummy leg tied to an ntap inside a p-tap ring | a dummy leg may sit on any tap net |
| two dummy legs tied only to each other | each end reaches another device, so neither floats; the chain is still reported for its missing end dummy |
| rppd and rhigh legs of equal body size in one row | legs are grouped by body size and orientation, not by resistor type |
| an active MIM unit with one plate floating, or with both plates on one net | a unit is active when one plate leaves it on a signal net; opens and shorts are for LVS (`test_mim_plates_on_one_net`) |
| a MIM capacitor outside a unit array | only its count is reported |

Every leg of a row counts as a device of its own, so two parallel legs of one resistor already form a matched group and need end dummies, unlike two fingers of one MOS device.

## Latch-up check

| case | test | why |
|---|---|---|
| a contacted p+ diffusion whose metal reaches no supply counts as a substrate tie | `tests/test_latchup.py::test_floating_tie_does_not_count` | the check reads geometry and traces no nets; every tie drawn today is joined to VSS on Metal1 |

The kit's DRC deck, which `signoff run` runs, does not see the case that the latch-up check was written for: its LU.b flags a whole N+ Activ shape only when no part of it comes within 20 um of a tie, so the VGA drawn without its tap bar passes it (its two active rows are one diffusion shape each, tied at their ends). The deck is the kit's and is not changed here; `make check` runs the project's check on every built layout.

## Multiplicity check

The check reads xschem schematics and SPICE decks (`.sp`). In a deck it knows a subcircuit as own by a `type=subcircuit` symbol of the same name in `xschem/` or by a `.subckt` in the deck itself. A subcircuit that a deck pulls in with `.include` or `.lib` is not read, and a kit subcircuit is not meant to be. In a schematic an own symbol counts as own only when it lies in the schematic's own folder, which holds for every schematic under `xschem/`. A deck file whose name does not end in `.sp` is read as a schematic and refused as garbled, which fails safe.

## Faults

| case | figure | why |
|---|---|---|
| dummy_drive_high on the extracted VGA (`spec:vga_zout_change`) | caught at one of the nine points only (6.23 % at fast, 125 C); the other eight read 1.87 to 4.21 % | The `vga` bench has one VGA on the summing load. In the block both VGAs draw their doubled current through that load, which pulls the outputs far lower, and the block's impedance bench reads 38 to 49 % under the fault at every point. The entry is kept as the issue gives it, and the schematic entry (`spec:zout_change/schematic`) catches the fault at all nine points. |
