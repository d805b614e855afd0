# Checks inside the VGA's layout generator: the unit's one size, its nets by role and row, and the stub check
import pytest

from kinvec.devices import Size
from layout.vga_unit import DEVICES, GATES, STRIPES, check_stubs, strip_size, unit_nets


def sizes_with(**changed):
    sizes = {name: Size("sg13_lv_nmos", 4.0, 0.13, 1, 1) for name in DEVICES}
    sizes.update(changed)
    return sizes


def test_strip_takes_one_size():
    assert strip_size(sizes_with()) == Size("sg13_lv_nmos", 4.0, 0.13, 1, 1)


@pytest.mark.parametrize("name", ["XM5", "XM6"], ids=["first", "last"])
@pytest.mark.parametrize("size", [Size("sg13_lv_nmos", 4.01, 0.13, 1, 1), Size("sg13_lv_nmos", 4.0, 0.13, 2, 1),
                                  Size("sg13_lv_nmos", 4.0, 0.13, 1, 2)], ids=["wider", "two fingers", "m=2"])
def test_strip_refuses_a_device_of_another_size(name, size):
    with pytest.raises(ValueError, match="one finger"):
        strip_size(sizes_with(**{name: size}))


def test_strip_needs_every_device():
    sizes = sizes_with()
    del sizes["XM8"]
    with pytest.raises(KeyError):
        strip_size(sizes)


def test_unit_nets_plain_and_swapped():
    gates, stripes = unit_nets("2", False)
    assert dict(zip(GATES, gates))["IN_P"] == "VP" and gates[GATES.index("IN_N")] == "VN"
    assert gates[GATES.index("B")] == "B2" and gates[GATES.index("B_N")] == "B2_N" and gates[0] == "VBV"
    assert stripes == {STRIPES.index("OUT_N"): "OUT_N", STRIPES.index("OUT_P"): "OUT_P"}
    # the swapped row takes VN on IN_P and gives OUT_P from the stripe it would give OUT_N from: the same circuit
    gates, stripes = unit_nets("2", True)
    assert gates[GATES.index("IN_P")] == "VN" and gates[GATES.index("IN_N")] == "VP"
    assert stripes == {STRIPES.index("OUT_N"): "OUT_P", STRIPES.index("OUT_P"): "OUT_N"}


def test_off_unit_holds_both_switches_at_vss():
    gates, _ = unit_nets("X", False)
    assert [gates[k] for k, net in enumerate(GATES) if net in ("B", "B_N")] == ["VSS"] * 4


@pytest.mark.parametrize("order", [1, -1], ids=["lower first", "upper first"])
def test_stubs_of_two_nets_in_one_column(order):
    apart = [(100, 0, 1000, "B1"), (100, 1500, 3000, "B0")][::order]
    check_stubs(apart, 500)
    close = [(100, 0, 1000, "B1"), (100, 1499, 3000, "B0")][::order]
    with pytest.raises(ValueError, match="meet at x 100"):
        check_stubs(close, 500)


def test_stubs_of_one_net_may_meet_and_other_columns_are_free():
    check_stubs([(100, 0, 1000, "VBV"), (100, 1000, 3000, "VBV"), (600, 0, 3000, "B3"), (100, 4000, 5000, "B2")], 500)
