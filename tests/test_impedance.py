# Output impedance change
import math
import tomllib

import pytest

from kinvec.analysis import AnalysisError
from kinvec.analysis.impedance import CODES, label, read_zout, zout_change_pct
from tests.conftest import CASES, ROOT


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "phase_shifter.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "impedance.zout_change_pct")


# figure from known impedances

@pytest.mark.parametrize("values", [[100 + 0j, 100 + 20j], [100 + 20j, 100 + 0j]], ids=["rising", "falling"])
def test_two_codes_give_the_hand_value(values):
    expected = 100 * 10 / abs(100 + 10j)
    found = zout_change_pct(values)
    print(f"{values}: {found:.4f} %, by hand {expected:.4f} %")
    assert found == pytest.approx(expected, rel=1e-12)


def test_mapping_and_sequence_agree():
    values = {"a0b0": 150 - 40j, "a15b15": 140 - 35j, "a15b0": 146 - 38j}
    assert zout_change_pct(values) == zout_change_pct(list(values.values()))
    assert zout_change_pct(values) == zout_change_pct(dict(reversed(values.items())))


@pytest.mark.parametrize("low, high, above", [(94.99, 105.01, True), (95.01, 104.99, False)],
                         ids=["5.01 %", "4.99 %"])
def test_just_past_and_inside_the_limit(low, high, above):
    found = zout_change_pct([low, high])
    print(f"{low} and {high} ohm: {found:.4f} % against a limit of {limit()} %")
    assert found == pytest.approx(5.01 if above else 4.99, rel=1e-9)
    assert (found > limit()) == above


@pytest.mark.parametrize("values, message", [
    ([150 - 40j], "at least two"),
    ([], "at least two"),
    ([150 - 40j, complex(math.nan, 0)], "not finite"),
    ([150 - 40j, math.inf], "not finite"),
    ([150 - 40j, "open"], "not an impedance"),
    ([150 - 40j, -150 + 40j], "mean impedance is zero"),
], ids=["single", "none", "nan", "infinite", "text", "zero mean"])
def test_bad_values_fail(values, message):
    with pytest.raises(AnalysisError, match=message) as error:
        zout_change_pct(values)
    print(error.value)


# reader

def test_log_is_read():
    found = read_zout(CASES / "impedance_good.txt")
    print(f"{len(found)} codes read")
    assert list(found) == [label(*code) for code in CODES]
    assert found["a15b15"] == 189 - 140j and found["a0b15"] == 180 - 140j


@pytest.mark.parametrize("name, message", [
    ("impedance_absent.txt", "no such file"),
    ("impedance_missing.txt", "no impedance for code a0b15"),
    ("impedance_duplicate.txt", "a5b5 is given twice"),
    ("impedance_garbled.txt", "not a code and an impedance"),
    ("impedance_nan.txt", "NaN"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(AnalysisError, match=message) as error:
        read_zout(CASES / name)
    print(error.value)
    assert name in str(error.value)


@pytest.mark.parametrize("line, message", [
    ("zout 7 7 180 -140 ohm", "expected 'zout GAIN_I GAIN_Q RE IM'"),
    ("zout 7 7 -180 140", "reversed"),
    ("zout 3 9 180 -140", "a3b9 is not one of"),
], ids=["extra field", "negative real part", "unknown code"])
def test_bad_line_fails(tmp_path, line, message):
    text = (CASES / "impedance_good.txt").read_text().replace("zout 7 7 180 -140", line)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(AnalysisError, match=message) as error:
        read_zout(tmp_path / "run.log")
    print(error.value)
