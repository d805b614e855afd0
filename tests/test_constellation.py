# Constellation calibration, figures and bench
import cmath
import math
import sys

import numpy
import pytest

from kinvec.analysis import AnalysisError
from kinvec.analysis import constellation as analysis
from kinvec.spice import header
from tests.conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import constellation as bench  # noqa: E402
import constellation_full  # noqa: E402
import short_form  # noqa: E402

STATES = short_form.read()
PHASE_LIMIT, AMPLITUDE_LIMIT = 2.5, 0.4


def modulator(gain_db=0.0, quadrature_deg=0.0, sign_i=1):
    """Output of a state from an I/Q modulator with a Q gain error and a quadrature error."""
    q_axis = 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(90 - quadrature_deg))

    def output(state):
        target = analysis.ideal(state)
        return 0.02 * cmath.exp(0.7j) * (sign_i * target.real + target.imag * q_axis)
    return output


def measure(output, states=STATES):
    return {state: output(state) for state in states}


def closed_form(states, gain_db, quadrature_deg):
    """RMS phase and amplitude errors over the window, written out with numpy."""
    window = [state for state in states if 15 * 10 ** (-6 / 20) <= abs(analysis.ideal(state)) <= 15]
    a = numpy.array([analysis.ideal(state).real for state in window])
    b = numpy.array([analysis.ideal(state).imag for state in window])
    g = 10 ** (gain_db / 20)
    e = numpy.radians(quadrature_deg)
    real, imag = a + b * g * numpy.sin(e), b * g * numpy.cos(e)
    phase = numpy.arctan2(imag * a - real * b, real * a + imag * b)
    amplitude = 10 * numpy.log10((real ** 2 + imag ** 2) / (a ** 2 + b ** 2))
    phase = phase - numpy.arctan2(numpy.sin(phase).sum(), numpy.cos(phase).sum())
    amplitude = amplitude - amplitude.mean()
    return numpy.degrees(numpy.sqrt((phase ** 2).mean())), numpy.sqrt((amplitude ** 2).mean())


# short form

def test_short_form_list_is_generated():
    print("the committed list is what the generator writes")
    assert short_form.LIST.read_text() == short_form.text(short_form.short_form())


def test_short_form_rings():
    assert len(STATES) == len(set(STATES)) == 64
    for index in range(8):
        members = [state for state in STATES if analysis.ring(state) == index]
        quadrants = [int(short_form.angle(state) // 90) for state in members]
        print(f"ring {index}: {members}")
        assert len(members) == 8
        assert all(quadrants.count(quadrant) >= 1 for quadrant in range(4))
    for axis in [(0, 15, 0, 0), (1, 15, 0, 0), (0, 0, 0, 15), (0, 0, 1, 15)]:
        assert axis in STATES
    assert sum(analysis.in_window(state) for state in STATES) == 48


def test_window_holds_532_lattice_points():
    points = {analysis.ideal((si, a, sq, b)) for si in (0, 1) for a in range(16) for sq in (0, 1) for b in range(16)
              if analysis.in_window((si, a, sq, b))}
    assert len(points) == 532


def test_states_outside_full_scale_are_in_no_ring():
    assert analysis.ring((0, 15, 0, 15)) is None
    assert analysis.ring((0, 0, 0, 0)) is None
    assert analysis.ring((0, 9, 0, 12)) == 0


# RMS figures against the closed form

@pytest.mark.parametrize("gain_db, quadrature_deg", [(0.3, 2.0), (-0.5, -3.5), (0.0, 0.0)])
def test_rms_errors_match_closed_form(gain_db, quadrature_deg):
    found = analysis.figures(measure(modulator(gain_db, quadrature_deg)), PHASE_LIMIT, AMPLITUDE_LIMIT)
    phase, amplitude = closed_form(STATES, gain_db, quadrature_deg)
    print(f"{gain_db} dB, {quadrature_deg} deg: {found['rms_phase_error_deg']:.6f} deg against {phase:.6f}, "
          f"{found['rms_amplitude_error_db']:.6f} dB against {amplitude:.6f}")
    assert found["rms_phase_error_deg"] == pytest.approx(phase, abs=1e-6)
    assert found["rms_amplitude_error_db"] == pytest.approx(amplitude, abs=1e-6)


def test_axis_states_give_half_the_quadrature_error():
    print("I at 0 and Q at 4 degrees: the common rotation is 2 degrees and the RMS error 2 degrees")
    output = modulator(0.0, -4.0)
    axes = [(0, 15, 0, 0), (1, 15, 0, 0), (0, 0, 0, 15), (0, 0, 1, 15)]
    found = analysis.errors(measure(output, axes))
    rotation, gain = analysis.common(found, axes)
    phase, amplitude = analysis.corrected(found, rotation, gain, axes)
    assert phase == pytest.approx(2.0, abs=1e-9)
    assert amplitude == pytest.approx(0.0, abs=1e-9)


def test_common_rotation_and_gain_are_removed():
    ideal = measure(modulator())
    turned = {state: value * cmath.rect(3.0, 2.9) for state, value in ideal.items()}
    found = analysis.figures(turned, PHASE_LIMIT, AMPLITUDE_LIMIT)
    assert found["rms_phase_error_deg"] < 1e-9
    assert found["rms_amplitude_error_db"] < 1e-9


def test_inverted_branch_is_never_calibrated_away():
    print("an I branch of inverted sign leaves a large phase error")
    found = analysis.figures(measure(modulator(sign_i=-1)), PHASE_LIMIT, AMPLITUDE_LIMIT)
    print(f"RMS phase error {found['rms_phase_error_deg']:.1f} deg")
    assert found["rms_phase_error_deg"] > 30
    assert found["amplitude_range_db"] == 0


def test_inverted_branch_through_the_bench_calibration():
    simulated = FakeBlock(sign_i=-1)
    result = bench.run(simulated.simulate, STATES, PHASE_LIMIT, AMPLITUDE_LIMIT)
    print(f"chosen {result['ppf']}/{result['trim_i']}/{result['trim_q']}, "
          f"RMS phase error {result['rms_phase_error_deg']:.1f} deg")
    assert result["rms_phase_error_deg"] > 30


# rings and amplitude range

def spoil(measured, rings, phase_deg=0.0, amplitude_db=0.0):
    """Give every state of RINGS alternating phase and amplitude errors, so the mean stays put."""
    spoilt = dict(measured)
    members = [state for state in sorted(measured) if analysis.ring(state) in rings]
    for index, state in enumerate(members):
        sign = 1 if index % 2 else -1
        spoilt[state] = measured[state] * cmath.rect(10 ** (sign * amplitude_db / 20), math.radians(sign * phase_deg))
    return spoilt


def test_accurate_to_seven_db_gives_seven():
    found = analysis.figures(spoil(measure(modulator()), {7}, phase_deg=5), PHASE_LIMIT, AMPLITUDE_LIMIT)
    assert found["amplitude_range_db"] == 7


def test_failing_middle_ring_stops_the_range():
    found = analysis.figures(spoil(measure(modulator()), {3}, amplitude_db=1.0), PHASE_LIMIT, AMPLITUDE_LIMIT)
    print(f"ring 3 RMS {found['rings'][3]}")
    assert found["amplitude_range_db"] == 3


def test_accurate_constellation_gives_every_ring():
    assert analysis.figures(measure(modulator()), PHASE_LIMIT, AMPLITUDE_LIMIT)["amplitude_range_db"] == 8


@pytest.mark.parametrize("phase, amplitude, expected", [
    (2.49, 0.0, 8), (2.51, 0.0, 5), (0.0, 0.39, 8), (0.0, 0.41, 5)])
def test_ring_limits_are_sharp(phase, amplitude, expected):
    rings = {index: (0.0, 0.0) for index in range(8)}
    rings[5] = (phase, amplitude)
    assert analysis.amplitude_range(rings, PHASE_LIMIT, AMPLITUDE_LIMIT) == expected


def test_missing_ring_fails():
    rings = {index: (0.0, 0.0) for index in range(8) if index != 6}
    with pytest.raises(AnalysisError, match="ring 6"):
        analysis.amplitude_range(rings, PHASE_LIMIT, AMPLITUDE_LIMIT)


def test_mean_phase_step_of_the_full_lattice():
    states = [(si, a, sq, b) for si in (0, 1) for a in range(16) for sq in (0, 1) for b in range(16)]
    step = analysis.mean_phase_step(measure(modulator(), states))
    print(f"mean phase step {step:.4f} deg")
    assert step == pytest.approx(360 / 532, rel=1e-9)


# calibration choice

def vector(db=0.0, deg=0.0):
    return cmath.rect(10 ** (db / 20), math.radians(deg))


def ppf_runs(differences, phases=None):
    """I-only and Q-only vectors whose I/Q difference is DIFFERENCES dB and whose Q leads by 90 + PHASES deg."""
    phases = phases or [0.0] * len(differences)
    return [vector(db) for db in differences], [1j * vector(0.0, deg) for deg in phases]


def trim_runs(gains_db, turns_deg=None):
    """Trim vectors with the given gain in dB and turn in degrees at each code."""
    turns_deg = turns_deg or [0.0] * len(gains_db)
    return [vector(db, deg) for db, deg in zip(gains_db, turns_deg)]


def choose(differences, trims_i, trims_q, phases=None):
    i_vectors, q_vectors = ppf_runs(differences, phases)
    balance = analysis.balance_code(analysis.code_differences(i_vectors, q_vectors))
    choice = analysis.choose(i_vectors, q_vectors, trims_i, trims_q, balance)
    print(f"balance code {balance}, chosen {choice['ppf']}/{choice['trim_i']}/{choice['trim_q']}, "
          f"error {choice['predicted_error']:.5f}")
    return choice


def magnitude_rule(differences, steps_i, steps_q):
    """The former rule: smallest predicted dB difference, ties within 0.001 dB to the trims nearest code 4."""
    candidates = [(abs(differences[code] + steps_i[trim_i] - steps_q[trim_q]), code, trim_i, trim_q)
                  for code in range(8) for trim_i in range(8) for trim_q in range(8)]
    best = min(candidate[0] for candidate in candidates)
    tied = [candidate for candidate in candidates if candidate[0] <= best + 1e-3]
    return min(tied, key=lambda c: (abs(c[2] - 4) + abs(c[3] - 4), c[2], c[1], c[3]))[1:]


def test_ppf_code_by_magnitude_not_phase():
    print("equal phases, magnitudes from +1.6 to -4.8 dB: the code nearest 0 dB")
    differences = [1.6, 0.7, -0.2, -1.1, -2.0, -2.9, -3.8, -4.8]
    assert analysis.balance_code(differences) == 2
    assert analysis.balance_code(differences[::-1]) == 5


def test_ppf_code_tie_takes_the_lower():
    assert analysis.balance_code([1.0, 0.3, -0.3, -1.0, -2, -3, -4, -5]) == 1
    assert analysis.balance_code([1.0, -0.3, 0.3, -1.0, -2, -3, -4, -5]) == 1


def test_bench_picks_ppf_code_by_magnitude():
    print("a block with equal I/Q phases at every code and unequal magnitudes")
    block = FakeBlock(code_db=[1.6, 0.7, -0.2, -1.1, -2.0, -2.9, -3.8, -4.8])
    choice = bench.calibrate(block.simulate)
    assert choice["balance"] == 2
    block = FakeBlock(code_db=[-4.8, -3.8, -2.9, -2.0, -1.1, -0.2, 0.7, 1.6])
    assert bench.calibrate(block.simulate)["balance"] == 5


STEPS_I = [0.4 * (code - 4) for code in range(8)]
STEPS_Q = [0.3 * (code - 4) for code in range(8)]
FLAT = trim_runs([0.0] * 8)


def test_choice_predicts_from_code_and_trims():
    choice = choose([3.0, 2.3, 1.6, 0.95, 0.25, -0.5, -1.2, -1.9], trim_runs(STEPS_I), trim_runs(STEPS_Q))
    assert (choice["ppf"], choice["trim_i"], choice["trim_q"]) == (5, 6, 5)
    assert choice["predicted_db"] == pytest.approx(0.0, abs=1e-9)
    assert choice["predicted_phase_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_rotation_keeps_trims_near_code_four(order):
    print("trims of 0.43 dB and 0.5 degrees a step: the magnitude rule goes three steps out, the complex rule does not")
    differences = [2.2, 1.5, 0.8, 0.1, -0.6, -1.3, -2.0, -2.7][::order]
    steps = [0.43 * (code - 4) for code in range(8)]
    turns = [0.5 * (code - 4) for code in range(8)]
    code, trim_i, trim_q = magnitude_rule(differences, steps, steps)
    print(f"magnitude rule {code}/{trim_i}/{trim_q}")
    assert max(abs(trim_i - 4), abs(trim_q - 4)) >= 3

    choice = choose(differences, trim_runs(steps, turns), trim_runs(steps, turns))
    assert abs(choice["trim_i"] - 4) <= 1 and abs(choice["trim_q"] - 4) <= 1
    assert abs(choice["predicted_phase_deg"]) <= 0.5


def test_step_law_of_r16_chooses_three_four():
    print("gain linear in trim code, steps from 0.50 to 0.37 dB, 0.446 dB to remove at the balance code")
    x = 0.058895
    gains = [20 * math.log10((1 + x * code) / (1 + 4 * x)) for code in range(8)]
    steps = [gains[code + 1] - gains[code] for code in range(7)]
    print(f"steps {[round(step, 3) for step in steps]}")
    assert steps[0] == pytest.approx(0.50, abs=0.005) and steps[-1] == pytest.approx(0.37, abs=0.005)
    assert steps[2] == pytest.approx(0.446, abs=1e-4)

    differences = [5.0, 4.0, 3.0, 0.446, -3.0, -4.0, -5.0, -6.0]
    choice = choose(differences, trim_runs(gains), trim_runs(gains))
    assert (choice["ppf"], choice["trim_i"], choice["trim_q"]) == (3, 3, 4)
    assert choice["predicted_error"] == pytest.approx(0.0025, abs=1e-4)


def tie_case(gap, balance, other):
    """Balance code at 0 dB with a phase error, another code 0.1 % low with none, their errors GAP apart."""
    differences = [3.0] * 8
    phases = [0.0] * 8
    differences[other] = -20 * math.log10(1 - 0.001)
    phases[balance] = math.degrees(2 * math.asin((0.001 + gap) / 2))
    differences[balance] = 0.0
    return choose(differences, FLAT, FLAT, phases)


@pytest.mark.parametrize("balance, other", [(2, 5), (5, 2)])
def test_errors_within_the_tie_band_go_to_the_balance_code(balance, other):
    assert tie_case(0.0029, balance, other)["ppf"] == balance


@pytest.mark.parametrize("balance, other", [(2, 5), (5, 2)])
def test_errors_past_the_tie_band_go_to_the_smaller(balance, other):
    assert tie_case(0.0031, balance, other)["ppf"] == other


@pytest.mark.parametrize("balance, other", [(2, 5), (5, 2)])
def test_equal_errors_go_to_the_balance_code(balance, other):
    assert tie_case(0.0, balance, other)["ppf"] == balance


def test_choice_tie_goes_to_trims_nearest_four():
    print("code 4 balances with TRIM_I 5 and TRIM_Q 6, or with TRIM_I 2 and TRIM_Q 2")
    differences = [9.0] * 8
    differences[4] = 0.2
    choice = choose(differences, trim_runs(STEPS_I), trim_runs(STEPS_Q))
    assert (choice["ppf"], choice["trim_i"], choice["trim_q"]) == (4, 5, 6)


@pytest.mark.parametrize("balance", [0, 7])
def test_tie_away_from_the_balance_code_goes_to_the_lower_code(balance):
    print("the balance code is 10 degrees out, codes 2 and 5 are 0.01 dB out")
    differences, phases = [9.0] * 8, [0.0] * 8
    differences[balance], phases[balance] = 0.0, 10.0
    differences[2] = differences[5] = 0.01
    assert choose(differences, FLAT, FLAT, phases)["ppf"] == 2


def test_tie_goes_to_the_lower_trim_i_before_the_lower_code():
    print("code 5 balances with TRIM_I 3 and code 2 with TRIM_I 5")
    differences, phases = [9.0] * 8, [0.0] * 8
    differences[7], phases[7] = 0.0, 10.0
    differences[2], differences[5] = -0.3, 0.3
    gains = [9.0] * 8
    gains[3], gains[4], gains[5] = -0.3, 0.0, 0.3
    choice = choose(differences, trim_runs(gains), FLAT, phases)
    assert (choice["ppf"], choice["trim_i"], choice["trim_q"]) == (5, 3, 4)


def test_tie_goes_to_the_lower_trim_q_last():
    differences = [9.0] * 8
    differences[4] = 0.2
    gains = [-9.0] * 8
    gains[3], gains[4], gains[5] = 0.2, 0.0, 0.2
    choice = choose(differences, FLAT, trim_runs(gains))
    assert (choice["ppf"], choice["trim_i"], choice["trim_q"]) == (4, 4, 3)


def test_choice_prefers_smaller_error_in_both_orders():
    differences = [9.0] * 8
    differences[1], differences[6] = 0.05, -0.04
    assert choose(differences, FLAT, FLAT)["ppf"] == 6
    differences[1], differences[6] = 0.04, -0.05
    assert choose(differences, FLAT, FLAT)["ppf"] == 1


def test_choice_needs_eight_vectors():
    i_vectors, q_vectors = ppf_runs([0.0] * 8)
    with pytest.raises(AnalysisError, match="TRIM_Q has 7"):
        analysis.choose(i_vectors, q_vectors, FLAT, FLAT[:7], 0)
    with pytest.raises(AnalysisError, match="not finite"):
        analysis.choose(i_vectors[:7] + [complex(math.nan, 0)], q_vectors, FLAT, FLAT, 0)


# zero and non-finite calibration vectors

@pytest.mark.parametrize("branch, code, value", [(0, 6, complex(math.nan, 0)), (1, 3, 0j), (1, 0, complex(0, math.inf))])
def test_bad_ppf_vector_names_its_run(branch, code, value):
    runs = [dict(enumerate(vectors)) for vectors in ppf_runs([0.0] * 8)]
    runs[branch][code] = value
    name = ("I-only", "Q-only")[branch]
    with pytest.raises(AnalysisError, match=f"{name} run at PPF code {code}"):
        analysis.ppf_vectors(*runs)


@pytest.mark.parametrize("code, value", [(2, 0j), (7, complex(1.0, math.nan)), (4, 0j)])
def test_bad_trim_vector_names_its_run(code, value):
    runs = dict(enumerate(trim_runs(STEPS_I)))
    runs[code] = value
    with pytest.raises(AnalysisError, match=f"TRIM_Q run at trim code {code}"):
        analysis.trim_vectors(runs, "TRIM_Q")


def test_missing_trim_run_fails():
    runs = dict(enumerate(trim_runs(STEPS_I)))
    del runs[5]
    with pytest.raises(AnalysisError, match=r"TRIM_I trim runs lack codes \[5\]"):
        analysis.trim_vectors(runs, "TRIM_I")


def test_zero_trim_at_code_four_fails_in_the_choice():
    print("a zero T_I(4) would make every prediction NaN")
    i_vectors, q_vectors = ppf_runs([0.0] * 8)
    trims = list(FLAT)
    trims[4] = 0j
    with pytest.raises(AnalysisError, match="TRIM_I run at code 4"):
        analysis.choose(i_vectors, q_vectors, trims, FLAT, 0)
    trims[4] = complex(math.nan, 0)
    with pytest.raises(AnalysisError, match="TRIM_I run at code 4 .* not finite"):
        analysis.choose(i_vectors, q_vectors, trims, FLAT, 0)


@pytest.mark.parametrize("stage, run, name", [("ppf", 11, "Q-only run at PPF code 3"),
                                              ("trim", 12, "TRIM_Q run at trim code 6")])
def test_bench_names_a_nan_run(stage, run, name):
    block = FakeBlock(spoilt=(stage, run))
    with pytest.raises(AnalysisError, match=name):
        bench.calibrate(block.simulate)


def test_missing_calibration_code_fails():
    runs = {code: 1 + 0j for code in range(7)}
    with pytest.raises(AnalysisError, match="not 0 to 7"):
        analysis.ppf_vectors(runs, {code: 1j for code in range(8)})


# missing and garbled input

def test_nan_state_fails():
    measured = measure(modulator())
    measured[STATES[10]] = complex(math.nan, 0)
    with pytest.raises(AnalysisError, match="measured as"):
        analysis.figures(measured, PHASE_LIMIT, AMPLITUDE_LIMIT)


def test_missing_ring_state_fails():
    measured = {state: value for state, value in measure(modulator()).items() if analysis.ring(state) != 7}
    with pytest.raises(AnalysisError, match="ring 7"):
        analysis.figures(measured, PHASE_LIMIT, AMPLITUDE_LIMIT)


def test_bad_state_fails():
    with pytest.raises(AnalysisError, match="gain outside"):
        analysis.ideal((0, 16, 0, 0))


def log_of(values, skip=None):
    return "\n".join(f"point {run} {value.real:.6g} {value.imag:.6g}" for run, value in enumerate(values) if run != skip)


def test_points_read_back():
    values = [0.1 + 0.2j, -0.3 + 0.05j, 1e-3 - 2e-3j]
    assert bench.points("ngspice banner\n" + log_of(values) + "\nDone\n", 3) == values


def test_missing_point_fails():
    with pytest.raises(AnalysisError, match=r"missing from the log: \[1\]"):
        bench.points(log_of([0.1j, 0.2j, 0.3j], skip=1), 3)


@pytest.mark.parametrize("line", ["point 1 0.1", "point 1 0.1 nan", "point one 0.1 0.2", "point 1 0.1 0.2x"])
def test_garbled_point_fails(line):
    with pytest.raises(AnalysisError):
        bench.points(f"point 0 0.1 0.2\n{line}\npoint 2 0.1 0.2\n", 3)


def test_repeated_point_fails():
    with pytest.raises(AnalysisError, match="twice"):
        bench.points("point 0 0.1 0.2\npoint 0 0.1 0.2\n", 1)


@pytest.mark.parametrize("text", ["abc", "-4", "0", "nan"])
def test_garbled_frequency_fails(text):
    with pytest.raises(AnalysisError, match="SIGNOFF_FREQ_GHZ"):
        bench.frequency({"SIGNOFF_FREQ_GHZ": text})


def test_frequency_defaults_to_five():
    assert bench.frequency({}) == 5e9
    assert bench.frequency({"SIGNOFF_FREQ_GHZ": "4"}) == 4e9


def test_limits_come_from_the_specification(tmp_path):
    assert bench.limits() == (2.5, 0.4)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "rms_phase_error"\nmax = 2.5\n')
    with pytest.raises(AnalysisError, match="no RMS limits"):
        bench.limits(tmp_path / "limits.toml")
    with pytest.raises(AnalysisError, match="no RMS limits"):
        bench.limits(tmp_path / "missing.toml")


# the bench's flow on a model block

class FakeBlock:
    """I/Q modulator in which the PPF code moves the I/Q ratio and the trims move each branch."""

    def __init__(self, code_db=None, sign_i=1, quadrature_deg=0.0, spoilt=None):
        self.code_db = code_db or [0.9 - 0.7 * (code - 3) for code in range(8)]
        self.sign_i, self.quadrature_deg = sign_i, quadrature_deg
        self.spoilt = spoilt
        self.stages = []

    def simulate(self, stage, runs):
        self.stages.append((stage, len(runs)))
        values = []
        for sign_i, gain_i, sign_q, gain_q, code, trim_i, trim_q in runs:
            i_gain = 10 ** ((self.code_db[code] + STEPS_I[trim_i]) / 20)
            q_gain = 10 ** (STEPS_Q[trim_q] / 20)
            output = modulator(20 * math.log10(q_gain / i_gain), self.quadrature_deg, self.sign_i)
            values.append(i_gain * output((sign_i, gain_i, sign_q, gain_q)))
        if self.spoilt and self.spoilt[0] == stage:
            values[self.spoilt[1]] = complex(math.nan, math.nan)
        return values


def test_bench_runs_30_calibration_runs_and_the_states():
    block = FakeBlock(quadrature_deg=1.0)
    result = bench.run(block.simulate, STATES, PHASE_LIMIT, AMPLITUDE_LIMIT)
    print(block.stages, result["ppf"], result["trim_i"], result["trim_q"], result["predicted_error"])
    assert block.stages == [("ppf", 16), ("trim", 14), ("states", 64)]
    assert (result["ppf"], result["trim_i"], result["trim_q"]) == (4, 5, 6)
    assert result["confirmed_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["confirmed_phase_deg"] == pytest.approx(-1.0, abs=1e-9)
    assert result["confirmed_error"] == pytest.approx(result["predicted_error"], abs=1e-12)


def test_states_without_an_axis_state_fail():
    states = [state for state in STATES if state != analysis.Q_ONLY]
    with pytest.raises(AnalysisError, match="axis state"):
        bench.run(FakeBlock().simulate, states, PHASE_LIMIT, AMPLITUDE_LIMIT)


def test_report_prints_the_judged_figures():
    result = bench.run(FakeBlock().simulate, STATES, PHASE_LIMIT, AMPLITUDE_LIMIT)
    lines = dict(line.split(" = ") for line in bench.report(result).splitlines())
    for name in ["rms_phase_error_deg", "rms_amplitude_error_db", "amplitude_range_db", "ppf_code",
                 "trim_i_code", "trim_q_code", "balance_code", "predicted_iq_error", "confirmed_iq_error",
                 "predicted_difference_db", "confirmed_difference_db", "predicted_iq_phase_error_deg",
                 "confirmed_iq_phase_error_deg"]:
        assert name in lines
    assert float(lines["amplitude_range_db"]) == 8


# second simulation: the bench deck on an ideal vector modulator

def test_bench_deck_on_ideal_modulator(tmp_path):
    print("ngspice runs the bench's three decks on a behavioural block with 3 degrees of quadrature error")
    (tmp_path / "header.spice").write_text(header("typical", 25) + "\n")
    simulator = bench.Bench(tmp_path, tmp_path / "header.spice", CASES / "constellation_ideal.spice", 5e9)
    result = bench.run(simulator.simulate, STATES, PHASE_LIMIT, AMPLITUDE_LIMIT)

    # the balance code leaves 0.2 dB and TRIM_Q 5 leaves -0.1 dB, which ties with the best (3 degrees alone)
    assert (result["ppf"], result["balance"], result["trim_i"], result["trim_q"]) == (4, 4, 4, 5)
    assert result["confirmed_db"] == pytest.approx(-0.1, abs=1e-3)
    assert result["confirmed_phase_deg"] == pytest.approx(-3.0, abs=1e-3)

    # compare the I/Q error with its hand calculation from 0.1 dB and 3 degrees
    q_over_i = 10 ** (0.1 / 20)
    by_hand = math.sqrt((q_over_i - 1) ** 2 + 2 * q_over_i * (1 - math.cos(math.radians(3))))
    print(f"I/Q error {result['confirmed_error']:.5f}, predicted {result['predicted_error']:.5f}, "
          f"by hand {by_hand:.5f}")
    assert result["confirmed_error"] == pytest.approx(by_hand, abs=1e-4)
    assert result["predicted_error"] == pytest.approx(by_hand, abs=1e-4)

    # check one state's vector, which catches a swapped bit or sign
    measured = result["measured"]
    ratio = measured[(1, 5, 0, 12)] / measured[(0, 15, 0, 0)]
    expected = (-5 + 12 * q_over_i * cmath.exp(1j * math.radians(87))) / 15
    assert abs(ratio - expected) < 1e-4

    phase, amplitude = closed_form(STATES, 0.1, 3.0)
    print(f"RMS {result['rms_phase_error_deg']:.4f} deg against {phase:.4f}")
    assert result["rms_phase_error_deg"] == pytest.approx(phase, abs=1e-3)
    assert result["rms_amplitude_error_db"] == pytest.approx(amplitude, abs=1e-3)


def test_deck_needs_its_marker(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\n.endc\n.end\n")
    monkeypatch.setattr(bench, "DECK", deck)
    with pytest.raises(AnalysisError, match="RUN TABLE"):
        bench.deck_text([(0,) * 7], 5e9, "h", "n")


# full sweep report


def test_full_sweep_covers_every_state_once():
    states = constellation_full.every_state()
    assert len(states) == len(set(states)) == 1024


def test_impedance_deck_takes_every_vga_code():
    text = constellation_full.impedance_deck(constellation_full.VGA_CODES)
    line = next(line for line in text.splitlines() if line.startswith("compose gain_q values "))
    assert len(line.split()) == 3 + 256
    assert "compose gain_i values 0 0 0" in text


def test_impedance_deck_needs_its_code_lines(tmp_path, monkeypatch):
    deck = tmp_path / "impedance.sp"
    deck.write_text("title\ncompose gain_i values 0 1\n.end\n")
    monkeypatch.setattr(constellation_full, "IMPEDANCE_DECK", deck)
    with pytest.raises(AnalysisError, match="gain_q"):
        constellation_full.impedance_deck(constellation_full.VGA_CODES)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_worst_state(order):
    print("two spoilt states, given in both orders: the larger error is named")
    result = bench.run(FakeBlock().simulate, constellation_full.every_state()[::order], PHASE_LIMIT, AMPLITUDE_LIMIT)
    measured = result["measured"]
    measured[(0, 12, 0, 5)] *= cmath.exp(1j * math.radians(3.0))
    measured[(1, 5, 1, 12)] *= cmath.exp(1j * math.radians(-4.0))
    found = constellation_full.summary(result)
    assert found["worst_state"] == (1, 5, 1, 12)
    assert found["worst_phase"] == pytest.approx(-4.0, abs=0.05)
    assert found["step"] == pytest.approx(360 / 532, rel=1e-2)
