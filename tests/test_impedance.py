# Output impedance change
import math
import shutil
import tomllib

import pytest

from kinvec import spice
from kinvec.analysis import AnalysisError
from kinvec.analysis.impedance import CODES, label, read_zout, zout_change_pct
from tests.conftest import CASES, ROOT, printed, run_script

FREQ = 5e9


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "phase_shifter.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "impedance.zout_change_pct")


def run_post(folder):
    return run_script("impedance_post.py", folder)


# figure from known impedances

@pytest.mark.parametrize("values", [[100 + 0j, 100 + 20j], [100 + 20j, 100 + 0j]], ids=["rising", "falling"])
def test_two_codes_give_the_hand_value(values):
    expected = 100 * 10 / abs(100 + 10j)
    found = zout_change_pct(values)
    print(f"{values}: {found:.4f} %, closed form {expected:.4f} %")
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


# post-processing script

def test_post_prints_the_figure(tmp_path):
    shutil.copy(CASES / "impedance_good.txt", tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    expected = 100 * 8.5 / abs(180.5 - 140j)
    print(f"zout_change_pct {found['zout_change_pct']}, closed form {expected:.4f}")
    assert found["zout_change_pct"] == pytest.approx(expected, abs=1e-4)
    assert found["z_code_a15b15_ohm"] == pytest.approx(abs(189 - 140j), abs=1e-4)
    assert len(found) == len(CODES) + 1


@pytest.mark.parametrize("name", ["impedance_garbled.txt", "impedance_missing.txt"])
def test_post_fails_on_a_bad_log(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "run.log")
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "impedance_post" in result.stderr and "zout_change_pct" not in result.stdout


def test_post_fails_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr


# bench on a network of known impedance

def network(gain_i, gain_q):
    """150 ohm per side, 100 fF across, and 10 uS per GAIN_I step and 20 uS per GAIN_Q step across."""
    admittance = 1 / 300 + 1e-5 * (gain_i + 2 * gain_q) + 2j * math.pi * FREQ * 100e-15
    return 1 / admittance


def test_bench_against_the_closed_form(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spice.run_deck(ROOT / "benches" / "impedance.sp", CASES / "impedance_network.spice", tmp_path, "typical", 25)

    # compare every code, real and imaginary parts apart
    found = read_zout(tmp_path / "run.log")
    for gain_i, gain_q in CODES:
        value, expected = found[label(gain_i, gain_q)], network(gain_i, gain_q)
        print(f"{label(gain_i, gain_q)}: {value:.3f} ohm, closed form {expected:.3f} ohm")
        assert value.real == pytest.approx(expected.real, rel=0.01)
        assert value.imag == pytest.approx(expected.imag, rel=0.01)

    # the figure from the post-processing
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = zout_change_pct([network(*code) for code in CODES])
    print(f"zout_change_pct {printed(result.stdout)['zout_change_pct']}, closed form {expected:.4f}")
    assert printed(result.stdout)["zout_change_pct"] == pytest.approx(expected, rel=0.01)
