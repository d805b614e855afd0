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

## Multiplicity check

The check reads xschem schematics and SPICE decks (`.sp`). In a deck it knows a subcircuit as own by a `type=subcircuit` symbol of the same name in `xschem/` or by a `.subckt` in the deck itself. A subcircuit that a deck pulls in with `.include` or `.lib` is not read, and a kit subcircuit is not meant to be. In a schematic an own symbol counts as own only when it lies in the schematic's own folder, which holds for every schematic under `xschem/`. A deck file whose name does not end in `.sp` is read as a schematic and refused as garbled, which fails safe.
