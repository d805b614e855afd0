# PPF cell bench post-processing
import cmath
import math
import shutil
import tomllib

import pytest

from kinvec.analysis.ppf import SWEEP_POINTS, log_sweep
from tests.conftest import CASES, ROOT, printed, run_script

FREQS = log_sweep(1.5e9, 20e9, 405)
CENTRES = [3.4e9, 3.9e9, 4.4e9, 4.9e9, 5.4e9, 5.9e9, 6.3e9, 6.8e9]


def own_limit(figure):
    rows = tomllib.loads((ROOT / "signoff" / "phase_shifter.toml").read_text())["spec"]
    row = next(row for row in rows if row["figure"] == f"ppf_cell.{figure}")
    return ("max", row["max"]) if "max" in row else ("min", row["min"])


def sweep_through(centre, steps=404):
    """A log sweep from 1.5 GHz or below to 20 GHz or above with CENTRE on one of its points."""
    step = (20e9 / 1.5e9) ** (1 / steps)
    below = math.ceil(math.log(centre / 1.5e9) / math.log(step))
    return [centre * step ** (index - below) for index in range(steps + 2)]


def write_vector(path, values, freqs):
    path.write_text("".join(f" {f:.9e}  {v.real:.9e} {v.imag:.9e} \n" for f, v in zip(freqs, values)))


def write_codes(folder, centres=CENTRES, aligned=False, errors=None):
    """I and Q of every code with V_Q = j (f / centre) V_I, so the image rejection peaks at the centre.

    ERRORS, in degrees, turns each code's V_Q by that much at every frequency.
    """
    errors = errors or [0.0] * len(centres)
    for code, (centre, error) in enumerate(zip(centres, errors)):
        freqs = sweep_through(centre) if aligned else FREQS
        turn = cmath.exp(1j * math.radians(error))
        v_i = [complex(math.cos(0.3 * f / 1e9), -math.sin(0.3 * f / 1e9)) for f in freqs]
        write_vector(folder / f"ppf_cell_i{code}", v_i, freqs)
        write_vector(folder / f"ppf_cell_q{code}", [1j * turn * (f / centre) * v for f, v in zip(freqs, v_i)], freqs)


def run_post(folder):
    return run_script("ppf_cell_post.py", folder)


def post_figures(folder, centres, aligned=False, errors=None):
    write_codes(folder, centres, aligned, errors)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


# good data

def test_post_prints_every_figure(tmp_path):
    found = post_figures(tmp_path, CENTRES)
    print(found)
    for code, centre in enumerate(CENTRES):
        assert found[f"centre_code{code}_ghz"] == pytest.approx(centre / 1e9, rel=5e-3)
    assert found["centre_low_ghz"] == pytest.approx(3.4, rel=5e-3)
    assert found["centre_high_ghz"] == pytest.approx(6.8, rel=5e-3)
    assert found["centre_step_ratio"] == pytest.approx(3.9 / 3.4, rel=5e-3)
    assert found["centre_ratio"] == pytest.approx(6.8 / 3.4, rel=5e-3)
    assert len(found) == 2 * len(CENTRES) + 5
    assert found["iq_phase_error_max_deg"] == pytest.approx(0.0, abs=1e-6)


def test_centre_on_a_sweep_point_is_exact(tmp_path):
    found = post_figures(tmp_path, CENTRES, aligned=True)
    print(f"code 3 at {found['centre_code3_ghz']} GHz")
    for code, centre in enumerate(CENTRES):
        assert found[f"centre_code{code}_ghz"] == pytest.approx(centre / 1e9, abs=1e-4)


# figures just past and just inside each row's limit

def spaced(first, ratio):
    return [first * ratio**code for code in range(8)]


@pytest.mark.parametrize("figure, centres, value, past", [
    ("centre_low_ghz", spaced(4.501e9, 1.1), 4.501, True),
    ("centre_low_ghz", spaced(4.499e9, 1.1), 4.499, False),
    ("centre_high_ghz", spaced(5.499e9 / 1.1**7, 1.1), 5.499, True),
    ("centre_high_ghz", spaced(5.501e9 / 1.1**7, 1.1), 5.501, False),
    ("centre_step_ratio", spaced(3.4e9, 1.1)[:4] + [spaced(3.4e9, 1.1)[3] * 1.151**k for k in range(1, 5)], 1.151, True),
    ("centre_step_ratio", spaced(3.4e9, 1.1)[:4] + [spaced(3.4e9, 1.1)[3] * 1.149**k for k in range(1, 5)], 1.149, False),
], ids=["low 4.501", "low 4.499", "high 5.499", "high 5.501", "step 1.151", "step 1.149"])
def test_figure_against_its_row(tmp_path, figure, centres, value, past):
    found = post_figures(tmp_path, centres, aligned=True)
    kind, limit = own_limit(figure)
    print(f"{figure} = {found[figure]}, {kind} {limit}")
    assert found[figure] == pytest.approx(value, abs=2e-4)
    missed = found[figure] > limit if kind == "max" else found[figure] < limit
    assert missed == past


# I/Q phase error at each centre

@pytest.mark.parametrize("error, past", [(0.501, True), (0.499, False), (-0.501, True), (-0.499, False)])
def test_phase_error_against_its_row(tmp_path, error, past):
    errors = [0.1, -0.2, 0.0, error, 0.3, 0.2, -0.1, 0.0]
    found = post_figures(tmp_path, CENTRES, errors=errors)
    kind, limit = own_limit("iq_phase_error_max_deg")
    print(f"code 3 turned {error} deg: largest {found['iq_phase_error_max_deg']}, {kind} {limit}")
    assert found["iq_phase_error_code3_deg"] == pytest.approx(error, abs=1e-4)
    assert found["iq_phase_error_max_deg"] == pytest.approx(abs(error), abs=1e-4)
    assert (found["iq_phase_error_max_deg"] > limit) == past


@pytest.mark.parametrize("errors", [[0.2, -0.45, 0, 0, 0, 0, 0, 0.4], [0.4, 0, 0, 0, 0, 0, -0.45, 0.2]],
                         ids=["negative first", "negative last"])
def test_largest_phase_error_in_either_order(tmp_path, errors):
    found = post_figures(tmp_path, CENTRES, errors=errors)
    print(f"largest phase error {found['iq_phase_error_max_deg']}")
    assert found["iq_phase_error_max_deg"] == pytest.approx(0.45, abs=1e-4)


def test_phase_error_sense(tmp_path):
    print("V_Q leading by 91 degrees reads +1")
    found = post_figures(tmp_path, CENTRES, errors=[1.0] * 8)
    assert all(found[f"iq_phase_error_code{code}_deg"] == pytest.approx(1.0, abs=1e-4) for code in range(8))


# least, greatest and largest step in either order

def test_codes_in_either_order(tmp_path):
    for name in ("rising", "falling"):
        (tmp_path / name).mkdir()
    rising = post_figures(tmp_path / "rising", CENTRES)
    falling = post_figures(tmp_path / "falling", CENTRES[::-1])
    print(f"rising {rising}\nfalling {falling}")
    for name in ("centre_low_ghz", "centre_high_ghz", "centre_step_ratio"):
        assert rising[name] == pytest.approx(falling[name], abs=2e-4)
    assert rising["centre_ratio"] == pytest.approx(2.0, rel=5e-3)
    assert falling["centre_ratio"] == pytest.approx(0.5, rel=5e-3)


@pytest.mark.parametrize("centres", [
    [3.0e9, 3.6e9, 3.9e9, 4.2e9, 4.5e9, 4.8e9, 5.1e9, 5.4e9],
    [5.4e9, 5.1e9, 4.8e9, 4.5e9, 4.2e9, 3.9e9, 3.6e9, 3.0e9],
], ids=["first step", "last step"])
def test_largest_step_at_either_end(tmp_path, centres):
    found = post_figures(tmp_path, centres, aligned=True)
    print(f"largest step {found['centre_step_ratio']}")
    assert found["centre_step_ratio"] == pytest.approx(3.6 / 3.0, abs=2e-4)


# missing and garbled input

def test_missing_code_fails(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "ppf_cell_q5").unlink()
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "ppf_cell_q5" in result.stderr and " = " not in result.stdout


@pytest.mark.parametrize("name, message", [
    ("ppf_wrdata_empty.txt", "no data"),
    ("ppf_wrdata_garbled.txt", "not a number"),
    ("ppf_wrdata_short.txt", "expected frequency"),
    ("ppf_wrdata_nan.txt", "NaN"),
    ("ppf_wrdata_falling.txt", "does not rise"),
])
def test_bad_file_fails(tmp_path, name, message):
    write_codes(tmp_path)
    shutil.copy(CASES / name, tmp_path / "ppf_cell_i3")
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr and "ppf_cell_i3" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("points, fails", [(SWEEP_POINTS - 1, True), (SWEEP_POINTS, False)])
def test_sweep_just_short_of_the_point_count(tmp_path, points, fails):
    write_codes(tmp_path)
    freqs = log_sweep(1.5e9, 20e9, points)
    v_i = [1 + 0j] * points
    write_vector(tmp_path / "ppf_cell_i6", v_i, freqs)
    write_vector(tmp_path / "ppf_cell_q6", [1j * f / 6.3e9 for f in freqs], freqs)
    result = run_post(tmp_path)
    print(f"{points} points: {result.stderr.strip() or 'accepted'}")
    assert (result.returncode != 0) == fails


def test_unequal_i_and_q_sweeps_fail(tmp_path):
    write_codes(tmp_path)
    freqs = sweep_through(4.9e9)
    write_vector(tmp_path / "ppf_cell_q3", [1j * f / 4.9e9 for f in freqs], freqs)
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0 and "different frequencies" in result.stderr
