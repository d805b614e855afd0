# PPF analysis
import cmath
import math
import shutil
import subprocess

import pytest

from kinvec.analysis import AnalysisError, ppf
from kinvec.analysis.ppf import check_sweep, find_centre, image_rejection, log_sweep, summarise
from kinvec.analysis.spice_data import read_complex
from tests.conftest import CASES

FREQS = log_sweep(1.5e9, 20e9, 401)
STEP = FREQS[1] / FREQS[0]
R = 450.0
C = 100e-15


def quadrature(freqs, centre):
    """I at 1 V and Q = j (f / centre) I, so the image rejection peaks at CENTRE."""
    return [1 + 0j] * len(freqs), [1j * freq / centre for freq in freqs]


# image rejection


def test_q_leading_i_rejects_the_image():
    v_i = cmath.rect(0.8, 0.3)
    ratio = image_rejection(v_i, 1j * v_i * (1 + 1e-9))
    print(f"V_Q = +j V_I: {ratio:.3g}")
    assert ratio > 1e3


def test_exact_quadrature_is_infinite():
    assert image_rejection(1 + 0j, 1j) == math.inf


def test_q_lagging_i_passes_the_image():
    v_i = cmath.rect(0.8, 0.3)
    ratio = image_rejection(v_i, -1j * v_i)
    print(f"V_Q = -j V_I: {ratio:.3g}")
    assert ratio < 1e-3


def test_zero_signal_fails():
    with pytest.raises(AnalysisError, match="both zero"):
        image_rejection(0j, 0j)


# centre on the grid and between grid points


@pytest.mark.parametrize("centre", [5e9, 4.37e9, 1.63e9, 18.9e9])
def test_centre_is_found(centre):
    found = find_centre(FREQS, *quadrature(FREQS, centre))
    print(f"centre {centre / 1e9:.3f} GHz, found {found / 1e9:.4f} GHz")
    assert found == pytest.approx(centre, rel=0.005)


def test_exact_hit_returns_the_grid_point():
    assert find_centre(FREQS, *quadrature(FREQS, FREQS[200])) == FREQS[200]


# peaks on and next to the sweep ends


def test_peak_on_the_low_end_is_the_end():
    found = find_centre(FREQS, *quadrature(FREQS, FREQS[0] / 1.002))
    print(f"low end peak: {found / 1e9:.4f} GHz")
    assert found == FREQS[0]


def test_peak_on_the_high_end_is_the_end():
    found = find_centre(FREQS, *quadrature(FREQS, FREQS[-1] * 1.002))
    print(f"high end peak: {found / 1e9:.4f} GHz")
    assert found == FREQS[-1]


def test_peak_inside_the_low_end_is_refined():
    centre = FREQS[1] * STEP**0.3
    found = find_centre(FREQS, *quadrature(FREQS, centre))
    print(f"second point peak: {found / 1e9:.4f} GHz against {centre / 1e9:.4f} GHz")
    assert FREQS[0] < found < FREQS[2]
    assert found not in (FREQS[0], FREQS[1])
    assert found == pytest.approx(centre, rel=0.005)


def test_peak_inside_the_high_end_is_refined():
    centre = FREQS[-2] / STEP**0.3
    found = find_centre(FREQS, *quadrature(FREQS, centre))
    print(f"second last point peak: {found / 1e9:.4f} GHz against {centre / 1e9:.4f} GHz")
    assert FREQS[-3] < found < FREQS[-1]
    assert found not in (FREQS[-1], FREQS[-2])
    assert found == pytest.approx(centre, rel=0.005)


# bad centre inputs


def test_unequal_lengths_fail():
    v_i, v_q = quadrature(FREQS, 5e9)
    with pytest.raises(AnalysisError, match="lengths differ"):
        find_centre(FREQS, v_i, v_q[:-1])


def test_nan_value_fails():
    v_i, v_q = quadrature(FREQS, 5e9)
    v_q[100] = complex(math.nan, 0)
    with pytest.raises(AnalysisError, match="V_Q"):
        find_centre(FREQS, v_i, v_q)


# code summary

CENTRES = [3.1e9, 3.4e9, 3.7e9, 4.05e9, 4.4e9, 4.85e9, 5.3e9, 5.8e9]


def test_summary_picks_the_least_and_greatest():
    rising = summarise(CENTRES)
    falling = summarise(CENTRES[::-1])
    print(f"rising {rising}, falling {falling}")
    assert rising["centre_low"] == falling["centre_low"] == 3.1e9
    assert rising["centre_high"] == falling["centre_high"] == 5.8e9
    assert rising["step_ratio"] == falling["step_ratio"]
    assert rising["step_ratio"] >= 1


def test_largest_step_between_codes_0_and_1():
    centres = [3.0e9, 3.6e9, 3.9e9, 4.2e9, 4.5e9, 4.8e9, 5.1e9, 5.4e9]
    print(summarise(centres))
    assert summarise(centres)["step_ratio"] == pytest.approx(3.6 / 3.0)
    assert summarise(centres[::-1])["step_ratio"] == pytest.approx(3.6 / 3.0)


def test_largest_step_between_codes_6_and_7():
    centres = [5.4e9, 5.1e9, 4.8e9, 4.5e9, 4.2e9, 3.9e9, 3.6e9, 3.0e9]
    print(summarise(centres))
    assert summarise(centres)["step_ratio"] == pytest.approx(3.6 / 3.0)


@pytest.mark.parametrize("centres", [[4e9], [4e9, 0.0], [4e9, -4e9], [4e9, math.nan]])
def test_bad_centres_fail(centres):
    with pytest.raises(AnalysisError):
        summarise(centres)


# sweep checks


def test_minimum_sweep_passes():
    check_sweep(log_sweep(1.5e9, 20e9, 401))


@pytest.mark.parametrize(
    "freqs, message",
    [
        (log_sweep(1.5e9, 20e9, 400), "400 points"),
        (log_sweep(1.6e9, 20e9, 401), "starts at"),
        (log_sweep(1.5e9, 19e9, 401), "ends at"),
        ([1.5e9 + index * 18.5e9 / 400 for index in range(401)], "not log-spaced"),
    ],
    ids=["400 points", "from 1.6 GHz", "to 19 GHz", "linear"],
)
def test_bad_sweeps_fail(freqs, message):
    with pytest.raises(AnalysisError, match=message) as error:
        check_sweep(freqs)
    print(error.value)


# wrdata reader


@pytest.mark.parametrize(
    "name, message",
    [
        ("ppf_wrdata_absent.txt", "no such file"),
        ("ppf_wrdata_empty.txt", "no data"),
        ("ppf_wrdata_garbled.txt", "not a number"),
        ("ppf_wrdata_short.txt", "expected frequency"),
        ("ppf_wrdata_nan.txt", "NaN"),
        ("ppf_wrdata_falling.txt", "does not rise"),
    ],
)
def test_bad_wrdata_fails(name, message):
    with pytest.raises(AnalysisError, match=message) as error:
        read_complex(CASES / name)
    print(error.value)
    assert name in str(error.value)


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "good.txt"
    values = [complex(0.5, -0.25), complex(-1e-3, 2.0)]
    lines = [f" {freq:.8e}  {value.real:.8e} {value.imag:.8e} \n" for freq, value in zip([1e9, 2e9], values)]
    path.write_text("".join(lines))
    freqs, read = read_complex(path)
    assert freqs == [1e9, 2e9]
    assert read == values


# ideal RC filter in ngspice


def test_ideal_rc_centre(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # run the deck in its own folder
    deck = shutil.copy(CASES / "ppf_ideal_rc.sp", tmp_path)
    print(f"running ngspice -b {deck}")
    command = ["ngspice", "-b", "ppf_ideal_rc.sp"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # read I and Q on the same sweep
    freqs, v_i = read_complex(tmp_path / "ppf_i.txt")
    q_freqs, v_q = read_complex(tmp_path / "ppf_q.txt")
    assert q_freqs == freqs
    print(f"{len(freqs)} points from {freqs[0] / 1e9:g} to {freqs[-1] / 1e9:g} GHz")

    # compare with the RC corner
    expected = 1 / (2 * math.pi * R * C)
    found = find_centre(freqs, v_i, v_q)
    print(f"centre {found / 1e9:.4f} GHz, 1/(2 pi R C) = {expected / 1e9:.4f} GHz")
    assert found == pytest.approx(expected, rel=0.01)


# I/Q ratio at one frequency and the calibration choices

def test_iq_ratio_of_quadrature():
    print("V_Q = 2j V_I is +6.02 dB and +90 degrees")
    ratio_db, phase = ppf.iq_ratio(1 + 1j, 2j * (1 + 1j))
    assert ratio_db == pytest.approx(6.0206, abs=1e-4)
    assert phase == pytest.approx(90.0, abs=1e-9)


def test_iq_ratio_sense():
    print("V_Q = -j V_I lags, so its phase is -90 degrees")
    assert ppf.iq_ratio(1.0, -1j)[1] == pytest.approx(-90.0, abs=1e-9)


def test_iq_ratio_of_zero_fails():
    with pytest.raises(AnalysisError):
        ppf.iq_ratio(0j, 1j)


def test_pick_by_magnitude_both_orders():
    print("the code nearest 0 dB wins in either order")
    ratios = [1.6, 0.9, -0.2, -1.3, -2.2, -3.0, -3.9, -4.8]
    assert ppf.pick_by_magnitude(ratios) == 2
    assert ppf.pick_by_magnitude(ratios[::-1]) == 5


def test_pick_by_magnitude_tie_takes_lower_code():
    print("+0.3 and -0.3 dB tie, and the lower code wins")
    assert ppf.pick_by_magnitude([1.0, 0.3, -0.3, -1.0]) == 1
    assert ppf.pick_by_magnitude([-1.0, -0.3, 0.3, 1.0]) == 1


def test_pick_by_phase_both_orders():
    print("the code nearest 90 degrees wins in either order")
    phases = [70.0, 78.0, 86.0, 93.0, 99.0]
    assert ppf.pick_by_phase(phases) == 3
    assert ppf.pick_by_phase(phases[::-1]) == 1


def test_pick_of_nan_fails():
    with pytest.raises(AnalysisError):
        ppf.pick_by_magnitude([0.5, float("nan"), -0.5])
    with pytest.raises(AnalysisError):
        ppf.pick_by_phase([])


# I/Q phase error at the centre

def test_phase_error_interpolates_in_log_frequency():
    print("a phase error of 0.2 deg per e-fold of frequency read between sweep points")
    freqs = log_sweep(1.5e9, 20e9, 405)
    v_i = [1 + 0j] * len(freqs)
    v_q = [1j * cmath.exp(1j * math.radians(0.2 * math.log(f / 5e9))) for f in freqs]
    for freq in (5e9, 5.0123e9, 7.77e9):
        assert ppf.phase_error_at(freqs, v_i, v_q, freq) == pytest.approx(0.2 * math.log(freq / 5e9), abs=1e-9)


def test_phase_error_across_the_wrap():
    print("points at +179.9 and -179.9 deg interpolate through 180, not through 0")
    freqs = [1e9, 2e9]
    v_q = [1j * cmath.exp(1j * math.radians(179.9)), 1j * cmath.exp(1j * math.radians(-179.9))]
    found = ppf.phase_error_at(freqs, [1, 1], v_q, math.sqrt(2) * 1e9)
    assert abs(found) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("freq", [1.4e9, 20.1e9, math.nan])
def test_phase_error_outside_the_sweep_fails(freq):
    freqs = log_sweep(1.5e9, 20e9, 405)
    with pytest.raises(AnalysisError, match="outside the sweep"):
        ppf.phase_error_at(freqs, [1] * 405, [1j] * 405, freq)


def test_phase_error_of_zero_vector_fails():
    with pytest.raises(AnalysisError, match="zero"):
        ppf.phase_error_at([1e9, 2e9], [1, 0], [1j, 1j], 1.5e9)


def test_phase_error_needs_codes():
    with pytest.raises(AnalysisError, match="no codes"):
        ppf.phase_figures([])


def coupled_rc(freq):
    """I and Q of tests/cases/ppf_coupled_rc.sp by nodal analysis, for 0.5 V on IN_P and -0.5 V on IN_N."""
    conductance, omega, source = 1 / R, 2 * math.pi * freq, 0.5
    load, coupling = 20e-15, 2e-15
    o0 = source * (conductance + 1j * omega * coupling) / (conductance + 1j * omega * (C + load + coupling))
    o2 = -source * conductance / (conductance + 1j * omega * (C + load))
    o1 = source * 1j * omega * C / (conductance + 1j * omega * (C + load))
    return o0 - o2, 2 * o1


def test_coupled_rc_phase_error_against_hand_calculation(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # run the deck in its own folder
    shutil.copy(CASES / "ppf_coupled_rc.sp", tmp_path)
    print(f"running ngspice -b ppf_coupled_rc.sp in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "ppf_coupled_rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    freqs, v_i = read_complex(tmp_path / "ppf_i.txt")
    _, v_q = read_complex(tmp_path / "ppf_q.txt")
    (centre, found), = ppf.centre_phase_errors([(freqs, v_i, v_q)])

    # find the peak of the nodal solution on a 0.1 MHz grid and take its phase there
    grid = [3.3e9 + step * 1e5 for step in range(4000)]
    peak = max(grid, key=lambda freq: image_rejection(*coupled_rc(freq)))
    v_i_hand, v_q_hand = coupled_rc(peak)
    expected = math.degrees(cmath.phase(v_q_hand / v_i_hand)) - 90
    print(f"centre {centre / 1e9:.4f} GHz against {peak / 1e9:.4f}; phase error {found:.4f} against {expected:.4f} deg")
    assert centre == pytest.approx(peak, rel=2e-3)
    assert expected == pytest.approx(-0.336, abs=0.002)
    assert found == pytest.approx(expected, abs=0.01)
