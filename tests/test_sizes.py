# Device sizes from netlists
import pytest

from kinvec.devices import Size
from kinvec.sizes import NetlistError, from_netlist

NETLIST = """** sch_path: pair.sch
.subckt pair A B VSS
XM1 D1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XM2 D2 B VSS VSS sg13_lv_pmos w=2000n l=130n ng=2 m=2
.ends
"""

PASSIVES = """** sch_path: load.sch
.subckt load VDD OUT VP IN VBV VSS
XR1 VDD OUT VSS rppd w=1u l=2.05u m=4 b=0
XR2 VBV VP VSS rhigh w=0.5u l=10u m=1 b=1
XC1 VP IN cap_cmim w=20u l=20u m=1
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_sizes_read(tmp_path):
    sizes = from_netlist(write(tmp_path, NETLIST))
    print(sizes)
    assert sizes["XM1"] == Size("sg13_lv_nmos", 4.0, 0.13, 4, 1)
    assert sizes["XM2"].w == pytest.approx(2.0) and sizes["XM2"].l == pytest.approx(0.13)
    assert sizes["XM2"].fingers == 4 and sizes["XM2"].kind == "pmos"


def test_passives_read(tmp_path):
    sizes = from_netlist(write(tmp_path, PASSIVES))
    print(sizes)
    assert sizes["XR1"] == Size("rppd", 1.0, 2.05, 1, 4, 0)
    assert sizes["XR2"] == Size("rhigh", 0.5, 10.0, 1, 1, 1)
    assert sizes["XC1"] == Size("cap_cmim", 20.0, 20.0, 1, 1, 0)
    assert [sizes[name].kind for name in ("XR1", "XR2", "XC1")] == ["rppd", "rhigh", "cmim"]


def test_split_keeps_total_width(tmp_path):
    size = from_netlist(write(tmp_path, NETLIST))["XM1"]
    part = size.split(2)
    assert (part.w, part.ng) == (2.0, 2)
    with pytest.raises(ValueError):
        size.split(3)


@pytest.mark.parametrize(
    "text",
    [
        "XM1 D1 A VSS VSS sg13_lv_nmos w=4q l=0.13u\n",
        "XM1 D1 A VSS sg13_lv_nmos w=4u\n",
        "XM1 D1 A VSS VSS sg13_lv_nmos w=u l=0.13u\n",
        "R1 A B 100\n",
        "XR1 VDD OUT rppd w=1u l=2.05u m=4 b=0\n",
        "XR1 VDD OUT VSS rppd w=1u m=4 b=0\n",
        "XR1 VDD OUT VSS rppd w=1u l=2.05u m=4 b=x\n",
        "XR1 VDD OUT VSS rppd w=1u l=2.05u m=4 b=-1\n",
        "XR1 VDD OUT VSS rppd w=1u l=2.05u m=0 b=0\n",
        "XC1 VP IN cap_cmim w=20u\n",
        "XC1 VP IN VSS cap_cmim w=20u l=20u\n",
        "XC1 VP IN cap_cmim w=20q l=20u\n",
        "\x00\x13garbled\xff",
    ],
)
def test_garbled_netlist_fails(tmp_path, text):
    print(f"reading {text!r}")
    with pytest.raises(NetlistError):
        from_netlist(write(tmp_path, text))


@pytest.mark.parametrize("text", ["XR1 VDD OUT VSS rppd w=1u l=2.05u m=1 b=0\n", "XC1 VP IN cap_cmim w=20u l=20u m=1\n"])
def test_least_counts_read(tmp_path, text):
    print(f"reading {text!r}")
    size = next(iter(from_netlist(write(tmp_path, text)).values()))
    assert (size.m, size.b) == (1, 0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="make netlist"):
        from_netlist(tmp_path / "absent.spice")
