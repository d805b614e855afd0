# Known misses

A case that one of the project's own checks gets wrong stays in the tests as an expected failure and is listed here, so that CI prints it without failing on it.

No case is known to fail today.

## Structure check

The structure check once missed the following cases, and each is now a passing test in `tests/test_structure_synthetic.py`:

| case | test |
|---|---|
| a matched row with horizontal gates and a missing end dummy | `test_rotated_row` |
| a pair whose second finger is one grid step (5 nm) higher than the first | `test_shifted_finger` |
| NMOS dummies tied to an ntap instead of a ptap | `test_dummy_on_wrong_tap` |
| a closed tap ring with no contact on it | `test_ring_miss[bare_ring]` |

## Multiplicity check

The check reads xschem schematics only. An `m=` on an `X` line of a SPICE deck written without xschem is not seen, and no such deck exists yet, so the benches that bring the first deck must either netlist from xschem or extend the check to decks. An own symbol counts as own only when it lies in the schematic's own folder, which holds for every schematic under `xschem/`.
