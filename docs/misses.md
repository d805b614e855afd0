# Known misses

Each entry is a case that the project's own checks get wrong today. It stays in the tests as an expected failure, so CI prints it and does not fail on it.

| check | case | test | effect |
|---|---|---|---|
| structure | a row of fingers with horizontal gates | `tests/test_structure_synthetic.py::test_rotated_row` | Rows are grouped by the channel's bottom and top and probed left and right, so a column of fingers is never a matched group and a missing end dummy passes. Every primitive draws vertical gates today. |
| structure | a finger shifted by one grid step in y | `tests/test_structure_synthetic.py::test_shifted_finger` | The shifted finger forms a row of its own, so the matched group it belongs to can lose an end without a miss. |
| structure | a dummy tied to a tap of the other type | `tests/test_structure_synthetic.py::test_dummy_on_wrong_tap` | A dummy counts as tied off when its net reaches any tap, so an NMOS dummy tied to an ntap ring passes. |
