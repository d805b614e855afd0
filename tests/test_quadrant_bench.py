# Quadrant switch state bench
import cmath
import math
import re
import shutil

import pytest

from kinvec import spice
from kinvec.analysis import AnalysisError
from kinvec.analysis.quadrant import FREQUENCIES_GHZ, figures, read_states, state_errors
from tests import decks
from tests.conftest import CASES, ROOT, printed, refused, run_script
from tests.decks import NETLISTS, cells

DECK = ROOT / "benches" / "quadrant_switch.sp"
STRAIGHT = 0.27 - 0.32j


def run_post(folder):
    return run_script("quadrant_switch_post.py", folder)


def deck_value(name):
    """The value of element NAME in the bench deck."""
    return decks.deck_value(DECK, name)


def own_limit(figure):
    return decks.own_limit("quadrant_switch", figure)


def impedance(resistance, capacitance, ghz):
    """R in parallel with C at GHZ."""
    return 1 / (1 / resistance + 2j * math.pi * ghz * 1e9 * capacitance)


def source_impedance(ghz):
    assert deck_value("RSN") == deck_value("RSP") and deck_value("CSN") == deck_value("CSP")
    return impedance(deck_value("RSP"), deck_value("CSP"), ghz)


# logs of chosen state errors

def write_log(folder, phases, gains):
    """Straight and crossed outputs whose state errors at 4, 5 and 6 GHz are PHASES and GAINS."""
    lines = ["", "Circuit: quadrant switch state bench", ""]
    for sign in (0, 1):
        for ghz, phase, gain in zip(FREQUENCIES_GHZ, phases, gains):
            output = STRAIGHT
            if sign:
                output = -STRAIGHT / (10 ** (gain / 20) * cmath.exp(1j * math.radians(phase)))
            lines.append(f"quadrant_state {sign} {ghz:.6e} {output.real:.12g} {output.imag:.12g} 0.635 -0.0485")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post_figures(folder, phases, gains):
    write_log(folder, phases, gains)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


def test_state_errors_by_hand():
    # crossed 1 degree behind the inverse of straight and 10 % smaller
    straight = 0.6
    crossed = -0.54 * cmath.exp(-1j * math.radians(1))
    phase, gain = state_errors(straight, crossed)
    print(f"straight {straight}, crossed {crossed:.5f}: {phase:.6f} deg, {gain:.6f} dB")
    assert phase == pytest.approx(1.0, abs=1e-9)
    assert gain == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-9)

    # a crossed state that is not inverted reads the 180 degrees less the 1 degree
    phase, _ = state_errors(straight, -crossed)
    print(f"crossed not inverted: {phase:.4f} deg")
    assert abs(phase) == pytest.approx(179.0, abs=1e-9)


def test_post_prints_every_figure(tmp_path):
    shutil.copy(CASES / "quadrant_good.txt", tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    print(result.stdout.strip())

    # each frequency's errors from the case's components, by atan2 and hypot
    values = {}
    for line in (CASES / "quadrant_good.txt").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["quadrant_state"]:
            values[int(fields[1]), round(float(fields[2]))] = [float(field) for field in fields[3:]]
    expected = {}
    for ghz in FREQUENCIES_GHZ:
        s_re, s_im, *_ = values[0, ghz]
        c_re, c_im, *_ = values[1, ghz]
        phase = math.degrees(math.atan2(s_im, s_re) - math.atan2(c_im, c_re)) - 180
        expected[f"phase_error_{ghz}ghz_deg"] = (phase + 180) % 360 - 180
        expected[f"gain_difference_{ghz}ghz_db"] = 20 * math.log10(math.hypot(s_re, s_im) / math.hypot(c_re, c_im))
    expected["phase_error_deg"] = max(abs(expected[f"phase_error_{ghz}ghz_deg"]) for ghz in FREQUENCIES_GHZ)
    expected["gain_difference_db"] = max(abs(expected[f"gain_difference_{ghz}ghz_db"]) for ghz in FREQUENCIES_GHZ)
    s_re, s_im, i_re, i_im = values[0, 5]
    expected["insertion_gain_db"] = 20 * math.log10(math.hypot(s_re, s_im))
    expected["switch_gain_db"] = 20 * math.log10(math.hypot(s_re, s_im) / math.hypot(i_re, i_im))
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=2e-6), name


# figures just past and just inside each limit

@pytest.mark.parametrize("figure, value, past", [
    ("phase_error_deg", 0.51, True), ("phase_error_deg", 0.49, False),
    ("gain_difference_db", 0.051, True), ("gain_difference_db", 0.049, False),
])
def test_figure_against_its_limit(tmp_path, figure, value, past):
    phases, gains = [0.1, 0.2, -0.1], [0.01, -0.02, 0.01]
    (phases if figure == "phase_error_deg" else gains)[1] = -value
    found = post_figures(tmp_path, phases, gains)
    print(f"{figure} = {found[figure]} against a limit of {own_limit(figure)}")
    assert found[figure] == pytest.approx(value, abs=2e-6)
    assert (found[figure] > own_limit(figure)) == past


# largest error at either end of the band, of either sign

@pytest.mark.parametrize("phases, gains, phase_worst, gain_worst", [
    ([0.4, -0.1, 0.2], [0.03, 0.01, -0.02], 0.4, 0.03),
    ([0.1, -0.2, -0.45], [0.01, -0.02, -0.04], 0.45, 0.04),
], ids=["worst first", "worst last"])
def test_largest_error_in_either_order(tmp_path, phases, gains, phase_worst, gain_worst):
    found = post_figures(tmp_path, phases, gains)
    print(f"phases {phases} give {found['phase_error_deg']}, gains {gains} give {found['gain_difference_db']}")
    assert found["phase_error_deg"] == pytest.approx(phase_worst, abs=2e-6)
    assert found["gain_difference_db"] == pytest.approx(gain_worst, abs=2e-6)
    for ghz, phase, gain in zip(FREQUENCIES_GHZ, phases, gains):
        assert found[f"phase_error_{ghz}ghz_deg"] == pytest.approx(phase, abs=2e-6)
        assert found[f"gain_difference_{ghz}ghz_db"] == pytest.approx(gain, abs=2e-6)


# missing and garbled logs

GOOD_LINE = "quadrant_state 1 5.000000e+00 -0.270903 0.320105 0.635009 -0.0484986"


@pytest.mark.parametrize("change, message", [
    (None, "no such file"),
    ("", "no 'quadrant_state' line"),
    (GOOD_LINE.replace("quadrant_state", "other_tag"), "no voltages for code crossed at 5 GHz$"),
    (GOOD_LINE + "\n" + GOOD_LINE, "crossed at 5 GHz is given twice"),
    (GOOD_LINE.replace("-0.0484986", "oops"), "not a sign, a frequency and two voltages"),
    (GOOD_LINE.replace(" -0.0484986", ""), "expected 'quadrant_state SIGN GHZ"),
    (GOOD_LINE.replace("0.320105", "nan"), "NaN"),
    (GOOD_LINE.replace("quadrant_state 1", "quadrant_state 2"), "2 at 5 GHz is not one of"),
    (GOOD_LINE.replace("5.000000e+00", "4.500000e+00"), "not one of the bench's frequencies"),
    (GOOD_LINE.replace("-0.270903 0.320105", "0 0"), "crossed gain 0j is zero"),
], ids=["absent", "empty", "missing", "duplicate", "garbled", "short", "nan", "unknown sign",
        "off frequency", "zero"])
def test_bad_log_fails(tmp_path, change, message):
    text = (CASES / "quadrant_good.txt").read_text()
    assert GOOD_LINE in text
    if change is not None:
        (tmp_path / "run.log").write_text(text.replace(GOOD_LINE, change) if change else "Circuit: empty\n")

    # the post-processing exits with the reason and prints no figure
    refused(run_post(tmp_path), "quadrant_switch_post", message)
    if change is not None:
        with pytest.raises(AnalysisError, match=message):
            figures(read_states(tmp_path / "run.log"))


# bench on a network of known transfer

def network(sign, ghz):
    """Differential output over the 1 V source of tests/cases/quadrant_network.spice."""
    load = impedance(300, 100e-15, ghz)
    path = 100 if sign == 0 else impedance(120, 40e-15, ghz)
    output = load / (source_impedance(ghz) + path + load)
    return output if sign == 0 else -output


def test_bench_against_the_closed_form(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = cells(tmp_path, CASES / "quadrant_network.spice", "bias")
    spice.run_deck(DECK, netlist, tmp_path / "run", "typical", 25)

    # each output against the closed form, real and imaginary parts apart
    found = read_states(tmp_path / "run" / "run.log")
    for (sign, ghz), (output, _) in found.items():
        expected = network(sign, ghz)
        print(f"sign {sign} at {ghz} GHz: {output:.5f}, closed form {expected:.5f}")
        assert output.real == pytest.approx(expected.real, rel=0.005)
        assert output.imag == pytest.approx(expected.imag, rel=0.005)

    # every figure of the post-processing within 0.5 %
    result = run_post(tmp_path / "run")
    assert result.returncode == 0, result.stderr
    printed_figures = printed(result.stdout)
    expected = {}
    for ghz in FREQUENCIES_GHZ:
        ratio = network(0, ghz) / network(1, ghz)
        expected[f"phase_error_{ghz}ghz_deg"] = math.degrees(cmath.phase(-ratio))
        expected[f"gain_difference_{ghz}ghz_db"] = 20 * math.log10(abs(ratio))
    expected["phase_error_deg"] = max(abs(expected[f"phase_error_{ghz}ghz_deg"]) for ghz in FREQUENCIES_GHZ)
    expected["gain_difference_db"] = max(abs(expected[f"gain_difference_{ghz}ghz_db"]) for ghz in FREQUENCIES_GHZ)
    expected["insertion_gain_db"] = 20 * math.log10(abs(network(0, 5)))
    for name, value in expected.items():
        print(f"{name} {printed_figures[name]}, closed form {value:.6f}")
        assert printed_figures[name] == pytest.approx(value, rel=0.005)
    assert expected["phase_error_deg"] > 0.3 and expected["gain_difference_db"] > 0.3


# insertion gain of the schematic against its on-resistance

def test_insertion_gain_against_the_on_resistance(tmp_path):
    # on-resistance and node capacitance at the DAMP's common mode, and the VGA input
    netlist = cells(tmp_path / "hand", "quadrant_switch", "vga", "bias", "summing_load", "damp")
    log = spice.run_deck(CASES / "quadrant_hand.sp", netlist, tmp_path / "hand", "typical", 25)
    values = {name: numbers[0] for name, numbers in spice.figures(log).items()}
    print(", ".join(f"{name} {value:.4g}" for name, value in values.items()))

    # source, shunt C at IN_P, on-resistance, shunt C at OUT_P in parallel with the VGA input
    omega = 2 * math.pi * 5e9
    load = complex(values["load_re"], values["load_im"])
    output = 1 / (1 / load + 1j * omega * values["c_out_ff"] * 1e-15)
    through = values["ron"] + output
    at_input = 1 / (1 / through + 1j * omega * values["c_in_ff"] * 1e-15)
    expected = at_input / (source_impedance(5) + at_input) * output / through

    # the bench on the same cells, straight state at 5 GHz
    netlist = cells(tmp_path / "bench", "quadrant_switch", "vga", "bias", "summing_load")
    spice.run_deck(DECK, netlist, tmp_path / "bench", "typical", 25)
    found = read_states(tmp_path / "bench" / "run.log")[0, 5][0]
    result = run_post(tmp_path / "bench")
    assert result.returncode == 0, result.stderr
    printed_gain = printed(result.stdout)["insertion_gain_db"]

    # Within 10 % in magnitude and 3 degrees in phase; a factor of 2 is 6 dB, and a swapped
    # state turns the phase by 180 degrees.
    turn = math.degrees(cmath.phase(found / expected))
    print(f"bench {found:.4f} ({printed_gain:.3f} dB), hand {expected:.4f} "
          f"({20 * math.log10(abs(expected)):.3f} dB), ratio {abs(found / expected):.4f}, {turn:+.2f} deg")
    assert printed_gain == pytest.approx(20 * math.log10(abs(found)), abs=1e-5)
    assert abs(found) == pytest.approx(abs(expected), rel=0.1)
    assert abs(turn) < 3


# the source against the DAMP cell

def test_source_impedance_is_the_damps(tmp_path):
    netlist = cells(tmp_path, "damp", "bias")
    found = spice.figures(spice.run_deck(CASES / "damp_output.sp", netlist, tmp_path / "run", "typical", 25))
    resistance, capacitance = found["resistance_5"][0], found["capacitance_5"][0] * 1e-15
    print(f"DAMP output {resistance:.2f} ohm and {capacitance * 1e15:.2f} fF per side, "
          f"bench {deck_value('RSP'):.2f} ohm and {deck_value('CSP') * 1e15:.2f} fF")
    assert deck_value("RSP") == pytest.approx(resistance, rel=0.01)
    assert deck_value("CSP") == pytest.approx(capacitance, rel=0.01)


@pytest.mark.parametrize("corner, temp", [("typical", 25), ("slow", 125), ("slow", -40), ("fast", -40)])
def test_common_mode_copy_gives_the_damps(tmp_path, corner, temp):
    copy = [line for line in DECK.read_text().splitlines() if re.match(r"X(MC|RC)\d", line)]
    assert len(copy) == 6, "the bench no longer holds the six devices of its DAMP half copy"
    deck = tmp_path / "common_mode.sp"
    deck.write_text("\n".join([
        "DAMP common mode against the quadrant switch bench's half copy",
        "VDD vdd 0 {vdd}",
        "VIB vib 0 {vdd}",
        "IB vib ibias 50u",
        "Xbias ibias vbg vbv vdd 0 bias",
        "RGP gp 0 450",
        "RGN gn 0 450",
        "Xdamp gp gn 0 0 vdd 0 vbg ibias dp dn vdd 0 damp",
        *copy,
        ".control",
        "set num_threads=1",
        "op",
        "let damp_v = v(dp)",
        "let copy_v = v(cm)",
        'echo "damp_v = $&damp_v"',
        'echo "copy_v = $&copy_v"',
        ".endc",
        ".end",
    ]) + "\n")

    netlist = cells(tmp_path, "damp", "bias")
    found = spice.figures(spice.run_deck(deck, netlist, tmp_path / "run", corner, temp))
    print(f"{corner} {temp} C: DAMP {found['damp_v'][0]:.5f} V, copy {found['copy_v'][0]:.5f} V")
    assert found["copy_v"][0] == pytest.approx(found["damp_v"][0], abs=0.5e-3)
    assert 0.6 < found["damp_v"][0] < 1.1


# a switch whose states differ misses both rows, with the weaker state's sense

@pytest.mark.parametrize("old, new, weaker", [
    ("XM4 OUT_P SIGN_N IN_N VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=4",
     "XM4 OUT_P SIGN_N IN_N VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=3", "crossed"),
    ("XM1 OUT_P SIGN IN_P VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=4",
     "XM1 OUT_P SIGN IN_P VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=3", "straight"),
], ids=["M4 narrower", "M1 narrower"])
def test_unequal_states_miss_both_rows(tmp_path, old, new, weaker):
    switch = (NETLISTS / "quadrant_switch.spice").read_text()
    assert old in switch, f"the schematic no longer holds '{old}'"
    changed = tmp_path / "quadrant_switch.spice"
    changed.write_text(switch.replace(old, new))
    netlist = cells(tmp_path / "run", changed, "vga", "bias", "summing_load")
    spice.run_deck(DECK, netlist, tmp_path / "run", "typical", 25)
    result = run_post(tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    print(f"{new.split()[0]} at m=3: phase {found['phase_error_deg']:.4f} deg, gain {found['gain_difference_db']:.4f} dB, "
          f"at 5 GHz {found['phase_error_5ghz_deg']:+.4f} deg and {found['gain_difference_5ghz_db']:+.4f} dB")
    assert found["phase_error_deg"] > own_limit("phase_error_deg")
    assert found["gain_difference_db"] > own_limit("gain_difference_db")

    # the gain difference is straight over crossed, so a weaker crossed state reads positive
    assert (found["gain_difference_5ghz_db"] > 0) == (weaker == "crossed")
