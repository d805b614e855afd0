# DAMP gain and trim bench
import cmath
import math
import re
import shutil
import subprocess

import pytest

from kinvec import spice
from kinvec.analysis import AnalysisError
from kinvec.analysis.damp import CODES, FREQUENCIES_GHZ, SETTINGS, figures, read_gains
from tests import decks
from tests.conftest import CASES, ROOT, printed, refused, run_script
from tests.decks import NETLISTS, cells

DECK = ROOT / "benches" / "damp.sp"
LOADS = ["bias", "quadrant_switch", "vga", "vga_unit", "summing_load"]


def run_post(folder):
    return run_script("damp_post.py", folder)


def deck_value(name):
    return decks.deck_value(DECK, name)


def own_limit(figure, bound):
    return decks.own_limit("damp", figure, bound)


def source_impedance(ghz):
    assert deck_value("RSN") == deck_value("RSP") and deck_value("CSN") == deck_value("CSP")
    return 1 / (1 / deck_value("RSP") + 2j * math.pi * ghz * 1e9 * deck_value("CSP"))


# logs of chosen steps

def gains_from(drops, turns, first_db=0.0):
    """Gains of the sixteen settings at each frequency, from each step's drop in dB and turn in degrees."""
    gains = {}
    for ghz in FREQUENCIES_GHZ:
        level, angle = first_db, -40.0
        for index, (code, half) in enumerate(SETTINGS):
            if index:
                level -= drops[ghz][index - 1]
                angle += turns[ghz][index - 1]
            gains[code, half, ghz] = 10 ** (level / 20) * cmath.exp(1j * math.radians(angle))
    return gains


def even(value, changed=None):
    """Fifteen equal steps at every frequency, with CHANGED = {(ghz, step): value} in place."""
    steps = {ghz: [value] * 15 for ghz in FREQUENCIES_GHZ}
    for (ghz, step), other in (changed or {}).items():
        steps[ghz][step] = other
    return steps


def write_log(folder, gains):
    lines = ["", "Circuit: damp gain and trim bench", ""]
    for code, half, ghz in CODES:
        gain = gains[code, half, ghz]
        lines.append(f"damp_gain {code} {half} {ghz:.6e} {gain.real:.12g} {gain.imag:.12g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post_figures(folder, gains):
    write_log(folder, gains)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


def by_hand(gains):
    """The figures straight from their definitions, apart from the analysis code."""
    db = {key: 20 * math.log10(abs(value)) for key, value in gains.items()}
    found = {"gain_db": db[4, 0, 5]}
    for ghz in FREQUENCIES_GHZ:
        found[f"gain_{ghz}ghz_db"] = db[4, 0, ghz]
        found[f"trim_up_{ghz}ghz_db"] = min(db[0, half, ghz] - db[4, half, ghz] for half in (0, 1))
        found[f"trim_down_{ghz}ghz_db"] = max(db[7, half, ghz] - db[4, half, ghz] for half in (0, 1))
        order = [(code, half) for code in range(8) for half in (0, 1)]
        pairs = list(zip(order, order[1:]))
        found[f"step_max_{ghz}ghz_db"] = max(abs(db[(*a, ghz)] - db[(*b, ghz)]) for a, b in pairs)
        found[f"phase_turn_{ghz}ghz_deg"] = max(
            abs(math.degrees(cmath.phase(gains[(*b, ghz)] / gains[(*a, ghz)]))) for a, b in pairs)
    found["trim_up_db"] = min(found[f"trim_up_{ghz}ghz_db"] for ghz in FREQUENCIES_GHZ)
    found["trim_down_db"] = max(found[f"trim_down_{ghz}ghz_db"] for ghz in FREQUENCIES_GHZ)
    found["step_max_db"] = max(found[f"step_max_{ghz}ghz_db"] for ghz in FREQUENCIES_GHZ)
    found["phase_turn_max_deg"] = max(found["phase_turn_4ghz_deg"], found["phase_turn_6ghz_deg"])
    return found


def test_post_against_the_definitions(tmp_path):
    drops = {4: [0.20 + 0.01 * step for step in range(15)], 5: [0.22] * 15, 6: [0.30 - 0.01 * step for step in range(15)]}
    turns = {4: [0.1 * (-1) ** step for step in range(15)], 5: [0.05] * 15, 6: [-0.02 * step for step in range(15)]}
    gains = gains_from(drops, turns, first_db=-2.0)
    found = post_figures(tmp_path, gains)
    for name, value in by_hand(gains).items():
        print(f"{name} = {found[name]:.6f}, closed form {value:.6f}")
        assert found[name] == pytest.approx(value, abs=2e-6), name


# figures just past and just inside each limit

def limit_case(figure, value):
    """Gains whose FIGURE reads VALUE while every other figure meets its row."""
    if figure == "trim_up_db":
        return gains_from(even(value / 8), even(0.0))
    if figure == "trim_down_db":
        return gains_from(even(-value / 6), even(0.0))
    if figure == "step_max_db":
        return gains_from(even(0.26, {(5, 7): value}), even(0.0))
    if figure == "phase_turn_max_deg":
        return gains_from(even(0.26), even(0.1, {(6, 3): -value}))
    if figure == "gain_db":
        return gains_from(even(0.26), even(0.0), first_db=value + 8 * 0.26)
    raise ValueError(figure)


@pytest.mark.parametrize("figure, bound, value, past", [
    ("trim_up_db", "min", 1.49, True), ("trim_up_db", "min", 1.51, False),
    ("trim_down_db", "max", -1.49, True), ("trim_down_db", "max", -1.51, False),
    ("step_max_db", "max", 0.61, True), ("step_max_db", "max", 0.59, False),
    ("phase_turn_max_deg", "max", 0.51, True), ("phase_turn_max_deg", "max", 0.49, False),
])
def test_figure_against_its_limit(tmp_path, figure, bound, value, past):
    found = post_figures(tmp_path, limit_case(figure, value))
    limit = own_limit(figure, bound)
    print(f"{figure} = {found[figure]} against a {bound} of {limit}")
    assert found[figure] == pytest.approx(value, abs=2e-6)
    missed = found[figure] < limit if bound == "min" else found[figure] > limit
    assert missed == past


@pytest.mark.parametrize("past", [True, False])
def test_gain_against_its_limit(tmp_path, past):
    limit = own_limit("gain_db", "min")
    value = limit - 0.01 if past else limit + 0.01
    found = post_figures(tmp_path, limit_case("gain_db", value))
    print(f"gain_db = {found['gain_db']} against a min of {limit}")
    assert found["gain_db"] == pytest.approx(value, abs=2e-6)
    assert (found["gain_db"] < limit) == past


# a trim that raises the gain with its code reads its range with the sense turned

def test_turned_sense_misses_both_range_rows(tmp_path):
    found = post_figures(tmp_path, gains_from(even(-0.25), even(0.0)))
    print(f"gain rising with the code: trim_up_db {found['trim_up_db']}, trim_down_db {found['trim_down_db']}")
    assert found["trim_up_db"] == pytest.approx(-2.0, abs=2e-6)
    assert found["trim_down_db"] == pytest.approx(1.5, abs=2e-6)
    assert found["trim_up_db"] < own_limit("trim_up_db", "min")
    assert found["trim_down_db"] > own_limit("trim_down_db", "max")


# least, greatest and largest with the worst value first and last

@pytest.mark.parametrize("worst", ["first", "last"])
def test_trim_range_worst_in_either_order(tmp_path, worst):
    # the narrowest range at 4 GHz or at 6 GHz, with the half-step leg off or on
    ghz, step_up, step_down = (4, 0, 14) if worst == "first" else (6, 8, 8)
    drops = even(0.25, {(ghz, step_up): 0.05, (ghz, step_down): 0.05})
    found = post_figures(tmp_path, gains_from(drops, even(0.0)))
    print(f"worst {worst}: trim_up_db {found['trim_up_db']}, trim_down_db {found['trim_down_db']}, "
          + ", ".join(f"{g} GHz {found[f'trim_up_{g}ghz_db']:.3f} / {found[f'trim_down_{g}ghz_db']:.3f}"
                      for g in FREQUENCIES_GHZ))
    assert found["trim_up_db"] == pytest.approx(found[f"trim_up_{ghz}ghz_db"], abs=1e-9)
    assert found["trim_up_db"] == pytest.approx(7 * 0.25 + 0.05, abs=2e-6)
    assert found["trim_down_db"] == pytest.approx(found[f"trim_down_{ghz}ghz_db"], abs=1e-9)
    assert found["trim_down_db"] == pytest.approx(-(5 * 0.25 + 0.05), abs=2e-6)
    for other in FREQUENCIES_GHZ:
        if other != ghz:
            assert found[f"trim_up_{other}ghz_db"] == pytest.approx(2.0, abs=2e-6)


@pytest.mark.parametrize("ghz, step", [(4, 0), (6, 14)], ids=["first", "last"])
def test_largest_step_in_either_order(tmp_path, ghz, step):
    for sign in (1, -1):
        found = post_figures(tmp_path, gains_from(even(0.2, {(ghz, step): 0.45 * sign}), even(0.0)))
        print(f"step {step} at {ghz} GHz of {0.45 * sign:+.2f} dB: step_max_db {found['step_max_db']}")
        assert found["step_max_db"] == pytest.approx(0.45, abs=2e-6)
        assert found[f"step_max_{ghz}ghz_db"] == pytest.approx(0.45, abs=2e-6)
        assert found["step_min_db"] == pytest.approx(min(0.2, 0.45 * sign), abs=2e-6)


@pytest.mark.parametrize("ghz, step", [(4, 0), (6, 14)], ids=["first", "last"])
def test_largest_turn_in_either_order(tmp_path, ghz, step):
    for sign in (1, -1):
        turns = even(0.1, {(ghz, step): 0.4 * sign, (5, 7): 0.9})
        found = post_figures(tmp_path, gains_from(even(0.2), turns))
        print(f"turn {step} at {ghz} GHz of {0.4 * sign:+.1f} deg: phase_turn_max_deg {found['phase_turn_max_deg']}")
        assert found["phase_turn_max_deg"] == pytest.approx(0.4, abs=2e-6)
        assert found[f"phase_turn_{ghz}ghz_deg"] == pytest.approx(0.4, abs=2e-6)

        # 5 GHz is printed but left out of the band-edge figure
        assert found["phase_turn_5ghz_deg"] == pytest.approx(0.9, abs=2e-6)


# missing and garbled logs

GOOD_LINE = "damp_gain 3 1 5.000000e+00 0.336194 -0.504658"


def good_log():
    lines = []
    for code, half, ghz in CODES:
        gain = 0.6 * 10 ** (-(2 * code + half) * 0.25 / 20) * cmath.exp(-0.9j)
        lines.append(f"damp_gain {code} {half} {ghz:.6e} {gain.real:.6g} {gain.imag:.6g}")
    text = "\n".join(lines) + "\n"
    return re.sub(r"^damp_gain 3 1 5\.000000e\+00 .*$", GOOD_LINE, text, flags=re.M)


@pytest.mark.parametrize("change, message", [
    (None, "no such file"),
    ("", "no 'damp_gain' line"),
    (GOOD_LINE.replace("damp_gain", "other_tag"), "no gain for code 3 with HALF 1 at 5 GHz$"),
    (GOOD_LINE + "\n" + GOOD_LINE, "3 with HALF 1 at 5 GHz is given twice"),
    (GOOD_LINE.replace("-0.504658", "-0.50x658"), "not a code, a half, a frequency and a gain"),
    (GOOD_LINE.replace(" -0.504658", ""), "expected 'damp_gain CODE HALF GHZ"),
    (GOOD_LINE.replace("0.336194", "nan"), "NaN"),
    (GOOD_LINE.replace("damp_gain 3 1", "damp_gain 8 1"), "8 with HALF 1 at 5 GHz is not one of"),
    (GOOD_LINE.replace("damp_gain 3 1", "damp_gain 3 2"), "3 with HALF 2 at 5 GHz is not one of"),
    (GOOD_LINE.replace("5.000000e+00", "5.500000e+00"), "not one of the bench's frequencies"),
    (GOOD_LINE.replace("0.336194 -0.504658", "0 0"), "zero or not finite"),
], ids=["absent", "empty", "missing", "duplicate", "garbled", "short", "nan", "unknown code",
        "unknown half", "off frequency", "zero"])
def test_bad_log_fails(tmp_path, change, message):
    text = good_log()
    assert GOOD_LINE in text
    if change is not None:
        (tmp_path / "run.log").write_text(text.replace(GOOD_LINE, change) if change else "Circuit: empty\n")

    # the post-processing exits with the reason and prints no figure
    refused(run_post(tmp_path), "damp_post", message)
    if change is not None:
        with pytest.raises(AnalysisError, match=message):
            figures(read_gains(tmp_path / "run.log"))


# bench on a network of known gain and phase

def network(code, half, ghz, vdd=1.2):
    """Differential output over the 1 V source of tests/cases/damp_network.spice."""
    omega = 2 * math.pi * ghz * 1e9
    units = half + 2 * (code & 1) + 4 * (code >> 1 & 1) + 9 * (code >> 2 & 1)
    gate = 1e3 / (1e3 + source_impedance(ghz))
    vga_input = 1 / (1 / 400 + 1j * omega * 150e-15)
    load = 1 / 500 + 1j * omega * 200e-15 + units * (1 / 3e3 + 1j * omega * 4e-15) + 1 / (100 + vga_input)
    return 2 * 10e-3 * gate / load


def test_bench_against_the_closed_form(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = cells(tmp_path, CASES / "damp_network.spice")
    spice.run_deck(DECK, netlist, tmp_path / "run", "typical", 25)

    # each setting's output against the closed form, magnitude and phase
    found = read_gains(tmp_path / "run" / "run.log")
    for (code, half, ghz), gain in found.items():
        expected = network(code, half, ghz)
        assert abs(gain) == pytest.approx(abs(expected), rel=0.005), (code, half, ghz)
        assert math.degrees(cmath.phase(gain / expected)) == pytest.approx(0, abs=0.05), (code, half, ghz)
    print(f"48 settings within 0.5 % of the closed form, code 4 at 5 GHz {found[4, 0, 5]:.5f}")

    # every figure of the post-processing within 0.5 %
    result = run_post(tmp_path / "run")
    assert result.returncode == 0, result.stderr
    printed_figures = printed(result.stdout)
    expected = by_hand({key: network(*key) for key in CODES})
    for name, value in expected.items():
        print(f"{name} {printed_figures[name]:.6f}, closed form {value:.6f}")
        assert printed_figures[name] == pytest.approx(value, rel=0.005), name

    # the double step between code 3 with HALF high and code 4 is the largest
    drops = [20 * math.log10(abs(network(*a, 5) / network(*b, 5))) for a, b in zip(SETTINGS, SETTINGS[1:])]
    assert max(drops) == drops[SETTINGS.index((4, 0)) - 1]
    assert expected["trim_up_db"] > 1 and expected["trim_down_db"] < -1 and expected["phase_turn_max_deg"] > 0.3


# the source against the PPF

def test_source_impedance_is_the_ppfs(tmp_path):
    netlist = cells(tmp_path, "ppf", "damp", "bias")
    found = spice.figures(spice.run_deck(CASES / "ppf_output.sp", netlist, tmp_path / "run", "typical", 25))
    resistance, capacitance = found["resistance_5"][0], found["capacitance_5"][0] * 1e-15
    print(f"PPF output {resistance:.2f} ohm and {capacitance * 1e15:.2f} fF per side, "
          f"bench {deck_value('RSP'):.2f} ohm and {deck_value('CSP') * 1e15:.2f} fF")
    assert deck_value("RSP") == pytest.approx(resistance, rel=0.01)
    assert deck_value("CSP") == pytest.approx(capacitance, rel=0.01)


# gain of the schematic against the pair's gm and the load

def test_gain_against_the_pairs_gm(tmp_path):
    netlist = cells(tmp_path, "damp", *LOADS)
    values = {name: numbers[0] for name, numbers in
              spice.figures(spice.run_deck(CASES / "damp_hand.sp", netlist, tmp_path / "hand", "typical", 25)).items()}
    print(", ".join(f"{name} {value:.4g}" for name, value in values.items()))

    # Each side drives gm times its gate voltage into the admittance at its output: R3 or R4,
    # the trim legs on at code 4, the pair's gds and the quadrant switch into the VGA. A
    # differential test current reads that admittance with the source off.
    gm = values["gm_ms"] * 1e-3
    assert values["gm_n_ms"] == pytest.approx(values["gm_ms"], rel=1e-6)
    gate = complex(values["gate_re"], values["gate_im"])
    load = complex(values["load_re_ms"], values["load_im_ms"]) * 1e-3
    expected = gm * gate / load

    # The conductance by parts, from copies of R3, the leg on at code 4 and the next stage
    # across OUT_P's voltage, and the pair's gds. The gate-drain capacitance feeds the output
    # back through the pair and adds the rest, about 8 % here.
    parts = values["r3_ms"] + values["leg_ms"] + values["next_ms"] + values["gds_ms"]
    print(f"R3 {values['r3_ms']:.3f}, leg {values['leg_ms']:.3f}, quadrant switch and VGA {values['next_ms']:.3f}, "
          f"gds {values['gds_ms']:.3f}: {parts:.3f} mS against {load.real * 1e3:.3f} mS at the output")
    assert 0.9 * load.real * 1e3 <= parts <= load.real * 1e3

    # the bench on the same cells, code 4 with HALF low at 5 GHz
    spice.run_deck(DECK, netlist, tmp_path / "bench", "typical", 25)
    found = read_gains(tmp_path / "bench" / "run.log")
    result = run_post(tmp_path / "bench")
    assert result.returncode == 0, result.stderr
    printed_figures = printed(result.stdout)

    # Within 10 % in magnitude and 10 degrees in phase. The gate-to-drain capacitance feeds the
    # gate forward, about 4 % here. A factor of 2 is 6 dB, and a swapped output turns the phase by 180.
    bench = found[4, 0, 5]
    turn = math.degrees(cmath.phase(bench / expected))
    print(f"bench {bench:.4f} ({printed_figures['gain_db']:.3f} dB), hand {expected:.4f} "
          f"({20 * math.log10(abs(expected)):.3f} dB), ratio {abs(bench / expected):.4f}, {turn:+.2f} deg")
    assert printed_figures["gain_db"] == pytest.approx(20 * math.log10(abs(bench)), abs=1e-5)
    assert abs(bench) == pytest.approx(abs(expected), rel=0.1)
    assert abs(turn) < 10

    # every trim leg is a load, so the gain falls from code 0 to code 7
    magnitudes = [abs(found[code, half, 5]) for code, half in SETTINGS]
    print("gain at 5 GHz in order of conductance: " + ", ".join(f"{value:.4f}" for value in magnitudes))
    assert all(high > low for high, low in zip(magnitudes, magnitudes[1:]))
    assert printed_figures["trim_up_db"] > 0 > printed_figures["trim_down_db"]


# KLU against the default solver on the extracted loads

def test_klu_agrees_with_the_default_solver(tmp_path):
    command = ["signoff", "extract", "signoff/phase_shifter.toml", "quadrant_switch", "vga", "bias", "summing_load"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "signoff extract failed"
    extracted = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("quadrant_switch", "vga", "bias", "summing_load")]
    netlist = cells(tmp_path, NETLISTS / "damp.spice", *extracted)

    # the bench as it stands, and again without its solver option
    text = DECK.read_text()
    assert "\noption klu\n" in text, "the damp bench no longer sets KLU"
    default = tmp_path / "damp_default.sp"
    default.write_text(text.replace("\noption klu\n", "\n"))
    spice.run_deck(DECK, netlist, tmp_path / "klu", "typical", 25)
    spice.run_deck(default, netlist, tmp_path / "default", "typical", 25)

    klu = read_gains(tmp_path / "klu" / "run.log")
    reference = read_gains(tmp_path / "default" / "run.log")
    worst = max(abs(klu[key] - reference[key]) / abs(reference[key]) for key in CODES)
    print(f"code 4 at 5 GHz: KLU {klu[4, 0, 5]:.6f}, default {reference[4, 0, 5]:.6f}; largest difference {worst:.2e}")
    assert worst <= 1e-4
