# Bench post-processing, the PPF study and the characterisation
import cmath
import math
import sys

import pytest

from kinvec.analysis import AnalysisError
from kinvec.analysis.ppf import log_sweep
from kinvec.spice import SimulationError
from tests.conftest import ROOT, printed, run_script

sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import ppf_study  # noqa: E402

FREQS = log_sweep(1.5e9, 20e9, 405)
CENTRES = [3.4e9, 3.9e9, 4.4e9, 4.9e9, 5.4e9, 5.9e9, 6.3e9, 6.8e9]


def write_vector(path, values, freqs=FREQS):
    path.write_text("".join(f" {f:.9e}  {v.real:.9e} {v.imag:.9e} \n" for f, v in zip(freqs, values)))


def write_codes(folder, centres=CENTRES):
    for code, centre in enumerate(centres):
        v_i = [cmath.exp(-0.3j * f / 1e9) for f in FREQS]
        write_vector(folder / f"ppf_i{code}", v_i)
        write_vector(folder / f"ppf_q{code}", [1j * (f / centre) * v for f, v in zip(FREQS, v_i)])


def run_post(folder):
    return run_script("ppf_post.py", folder)


# ppf bench post-processing

def test_post_finds_every_centre(tmp_path):
    write_codes(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    for code, centre in enumerate(CENTRES):
        assert found[f"centre_code{code}_ghz"] == pytest.approx(centre / 1e9, rel=5e-3)
    assert found["centre_low_ghz"] == pytest.approx(3.4, rel=5e-3)
    assert found["centre_high_ghz"] == pytest.approx(6.8, rel=5e-3)
    assert found["centre_step_ratio"] == pytest.approx(3.9 / 3.4, rel=5e-3)


def test_post_reads_codes_in_either_order(tmp_path):
    print("descending centres give the same low, high and step")
    write_codes(tmp_path, CENTRES[::-1])
    found = printed(run_post(tmp_path).stdout)
    assert found["centre_low_ghz"] == pytest.approx(3.4, rel=5e-3)
    assert found["centre_high_ghz"] == pytest.approx(6.8, rel=5e-3)
    assert found["centre_step_ratio"] == pytest.approx(3.9 / 3.4, rel=5e-3)


def test_post_fails_on_a_missing_code(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "ppf_q5").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ppf_q5" in result.stderr and "centre_low_ghz" not in result.stdout


def test_post_fails_on_nan(tmp_path):
    write_codes(tmp_path)
    text = (tmp_path / "ppf_i2").read_text().splitlines()
    text[10] = " 1.6e+09 nan 0.0 "
    (tmp_path / "ppf_i2").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "NaN" in result.stderr


def test_post_fails_on_short_sweep(tmp_path):
    print("a sweep that stops at 10 GHz is refused")
    write_codes(tmp_path)
    short = [f for f in FREQS if f <= 10e9]
    write_vector(tmp_path / "ppf_i0", [1 + 0j] * len(short), short)
    write_vector(tmp_path / "ppf_q0", [1j] * len(short), short)
    result = run_post(tmp_path)
    assert result.returncode != 0


# constant-amplitude rewiring of the ppf subcircuit

PPF_NETLIST = ROOT / "build" / "netlist" / "ppf.spice"


@pytest.fixture(scope="module")
def netlist():
    assert PPF_NETLIST.is_file(), f"{PPF_NETLIST} is missing; run make netlist first"
    return PPF_NETLIST.read_text()


def nodes(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_constant_amplitude_rewires_the_second_inputs(netlist):
    text = ppf_study.constant_amplitude(netlist)
    assert nodes(text, "XR2A")[1:4] == ["IN_P", "MID2", "VSS"]
    assert nodes(text, "XM42")[1:5] == ["X42", "G42", "IN_N", "VSS"]
    assert nodes(text, "XC1")[1:3] == ["IN_N", "I_P"]
    assert nodes(text, "XC3")[1:3] == ["IN_P", "I_N"]

    # the I resistors, the Q capacitors, the shunts and every body stay as drawn
    assert nodes(text, "XR1A")[1:4] == ["IN_P", "MID1", "VSS"]
    assert nodes(text, "XC2")[1:3] == ["IN_P", "Q_P"]
    assert nodes(text, "XMH42")[1:5] == ["X42", "PPF2_N", "VSS", "VSS"]
    assert nodes(text, "XRB1")[1:4] == ["IN_P", "VSS", "VSS"]


def test_constant_amplitude_needs_every_instance(netlist):
    with pytest.raises(AnalysisError, match="XM41"):
        ppf_study.constant_amplitude(netlist.replace("XM41 ", "XM99 "))


def test_constant_amplitude_refuses_an_unexpected_net(netlist):
    with pytest.raises(AnalysisError, match="XC1"):
        ppf_study.constant_amplitude(netlist.replace("XC1 VSS I_P", "XC1 IN_N I_P"))


def test_trim_run_with_missing_points_fails(tmp_path):
    for branch in "iq":
        for code in range(8):
            write_vector(tmp_path / f"trim_{branch}{code}", [1 + 0j] * 3, [4e9, 5e9, 6e9])
    write_vector(tmp_path / "trim_q3", [1 + 0j] * 2, [4e9, 5e9])
    with pytest.raises(AnalysisError, match="3 points"):
        ppf_study.measure_trims(tmp_path)


# characterisation bounds

BOUNDS = {"supply.idd_ma": {"max": 10}, "ppf.centre_high_ghz": {"min": 5.5}}


@pytest.mark.parametrize("bench, name, value, missed", [
    ("supply", "idd_ma", 10.001, True), ("supply", "idd_ma", 10.0, False),
    ("ppf", "centre_high_ghz", 5.499, True), ("ppf", "centre_high_ghz", 5.5, False),
])
def test_bound_just_past_the_limit(bench, name, value, missed):
    results = [(bench, "sf", 25, {name: [value]})]
    assert bool(characterise.misses(results, BOUNDS)) == missed


def test_every_value_of_a_figure_is_judged():
    print("the worst of several printed values decides, in either order")
    for values in ([7.0, 10.2], [10.2, 7.0]):
        assert len(characterise.misses([("supply", "fs", 125, {"idd_ma": values})], BOUNDS)) == 1


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="idd_ma"):
        characterise.misses([("supply", "sf", -40, {"other": [1.0]})], BOUNDS)


def test_limits_come_from_the_locked_rows():
    bounds = characterise.limits(ROOT / "signoff" / "phase_shifter.limits.toml")
    assert bounds["ppf.centre_low_ghz"] == {"max": 4.5}
    assert bounds["ppf.centre_high_ghz"] == {"min": 5.5}
    assert bounds["supply.idd_ma"] == {"max": 10}


def test_limits_without_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 1\n')
    with pytest.raises(SimulationError):
        characterise.limits(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(Exception):
        characterise.limits(path)
