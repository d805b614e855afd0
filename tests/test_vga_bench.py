# VGA gain and output impedance bench
import cmath
import math
import re
import shutil
import tomllib

import pytest

from kinvec import spice
from kinvec.analysis import AnalysisError
from kinvec.analysis.impedance import zout_change_pct
from kinvec.analysis.vga import CODES, gain_steps, read_vga
from tests.conftest import CASES, ROOT, printed, run_script

DECK = ROOT / "benches" / "vga.sp"
FREQ = 5e9
STEP_MIN = 0.5
STEP_MAX = 1.5
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("vga", "summing_load", "bias")]


def zout_limit():
    rows = tomllib.loads((ROOT / "signoff" / "phase_shifter.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "impedance.zout_change_pct")


def run_post(folder):
    return run_script("vga_post.py", folder)


def gains_from(steps, first=0.01, unit=0.08):
    """Gains of a fixed phase whose magnitudes rise from FIRST by STEPS times UNIT."""
    magnitudes = [first]
    for step in steps:
        magnitudes.append(magnitudes[-1] + step * unit)
    return [magnitude * cmath.exp(-0.7j) for magnitude in magnitudes]


def steps_with(values, total=15):
    """Fifteen steps summing to TOTAL, with VALUES at the given positions and the rest equal."""
    rest = (total - sum(values.values())) / (15 - len(values))
    return [values.get(position, rest) for position in range(15)]


def write_log(folder, gains, impedances):
    lines = ["", "Circuit: vga gain and output impedance bench", ""]
    for code, (gain, impedance) in enumerate(zip(gains, impedances)):
        lines.append("No. of Data Rows : 1")
        lines.append(f"vga_code {code} {gain.real:.9g} {gain.imag:.9g} {impedance.real:.9g} {impedance.imag:.9g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post_figures(folder, gains, impedances=None):
    write_log(folder, gains, impedances or [250 - 100j] * 16)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


# figures just past and just inside each limit

@pytest.mark.parametrize("figure, value, past", [
    ("gain_step_min", 0.49, True), ("gain_step_min", 0.51, False),
    ("gain_step_max", 1.51, True), ("gain_step_max", 1.49, False),
])
def test_gain_step_against_its_limit(tmp_path, figure, value, past):
    found = post_figures(tmp_path, gains_from(steps_with({6: value})))
    print(f"{figure} = {found[figure]} with one step of {value}")
    assert found[figure] == pytest.approx(value, abs=1e-4)
    missed = found[figure] < STEP_MIN if figure == "gain_step_min" else found[figure] > STEP_MAX
    assert missed == past


@pytest.mark.parametrize("low, high, past", [(94.99, 105.01, True), (95.01, 104.99, False)],
                         ids=["5.01 %", "4.99 %"])
def test_zout_change_against_its_limit(tmp_path, low, high, past):
    impedances = [(low if code % 2 else high) * cmath.exp(-0.37j) for code in CODES]
    found = post_figures(tmp_path, gains_from([1] * 15), impedances)
    print(f"{low} and {high} ohm: {found['zout_change_pct']} % against a limit of {zout_limit()} %")
    assert found["zout_change_pct"] == pytest.approx(5.01 if past else 4.99, abs=1e-4)
    assert (found["zout_change_pct"] > zout_limit()) == past


# least and greatest step

@pytest.mark.parametrize("first, second", [(0.6, 1.4), (1.4, 0.6)], ids=["low first", "high first"])
def test_least_and_greatest_step_in_either_order(tmp_path, first, second):
    steps = steps_with({2: first, 11: second})
    print(f"steps {first} at code 3 and {second} at code 12, the rest {steps[0]:.4f}")
    assert min(gain_steps(gains_from(steps))) == pytest.approx(0.6, rel=1e-9)
    assert max(gain_steps(gains_from(steps))) == pytest.approx(1.4, rel=1e-9)
    found = post_figures(tmp_path, gains_from(steps))
    assert found["gain_step_min"] == pytest.approx(0.6, abs=1e-4)
    assert found["gain_step_max"] == pytest.approx(1.4, abs=1e-4)


def test_falling_step_fails_the_least_step(tmp_path):
    found = post_figures(tmp_path, gains_from(steps_with({5: -0.2})))
    print(f"a gain that falls from code 5 to 6 gives gain_step_min = {found['gain_step_min']}")
    assert found["gain_step_min"] == pytest.approx(-0.2, abs=1e-4)
    assert found["gain_step_min"] < STEP_MIN


def test_full_scale_below_code_zero_fails(tmp_path):
    write_log(tmp_path, gains_from([1] * 15)[::-1], [250 - 100j] * 16)
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0 and "is not above" in result.stderr
    assert "gain_step_min" not in result.stdout


@pytest.mark.parametrize("gains, message", [
    (gains_from([1] * 14), "16 codes"),
    (gains_from([1] * 15)[:8] + [complex(math.nan, 0)] + gains_from([1] * 15)[9:], "not finite"),
    (["open"] + gains_from([1] * 15)[1:], "not a gain"),
], ids=["fifteen codes", "nan", "text"])
def test_bad_gains_fail(gains, message):
    with pytest.raises(AnalysisError, match=message) as error:
        gain_steps(gains)
    print(error.value)


# reader

def test_log_is_read():
    found = read_vga(CASES / "vga_good.txt")
    print(f"{len(found)} codes read")
    assert list(found) == CODES
    assert found[0] == (0.002 + 0.001j, 250 - 100j)
    assert found[15] == (1.05 - 0.75j, 254 - 101j)


@pytest.mark.parametrize("name, message", [
    ("vga_absent.txt", "no such file"),
    ("vga_empty.txt", "no 'vga_code' line"),
    ("vga_missing.txt", "no gain and impedance for code 9$"),
    ("vga_duplicate.txt", "code 5 is given twice"),
    ("vga_garbled.txt", "not a code, a gain and an impedance"),
    ("vga_nan.txt", "NaN"),
])
def test_bad_log_fails(tmp_path, name, message):
    with pytest.raises(AnalysisError, match=message) as error:
        read_vga(CASES / name)
    print(error.value)
    assert name in str(error.value)

    # the post-processing prints no figure from it
    if (CASES / name).is_file():
        shutil.copy(CASES / name, tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vga_post" in result.stderr and " = " not in result.stdout


@pytest.mark.parametrize("line, message", [
    ("vga_code 7 0.49 -0.35 250 -100 ohm", "expected 'vga_code CODE G_RE G_IM Z_RE Z_IM'"),
    ("vga_code 7 0.49 -0.35", "expected"),
    ("vga_code 7 0.49 -0.35 -250 100", "reversed"),
    ("vga_code 16 0.49 -0.35 250 -100", "code 16 is not one of"),
], ids=["extra field", "short", "negative real part", "unknown code"])
def test_bad_line_fails(tmp_path, line, message):
    text = (CASES / "vga_good.txt").read_text().replace("vga_code 7 0.49 -0.35 250 -100", line)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(AnalysisError, match=message) as error:
        read_vga(tmp_path / "run.log")
    print(error.value)


def test_post_prints_every_figure(tmp_path):
    shutil.copy(CASES / "vga_good.txt", tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)

    # the case's steps are 0.0860 from code 1 on, and 0.0838 from code 0 to 1
    ideal = (abs(1.05 - 0.75j) - abs(0.002 + 0.001j)) / 15
    first = (abs(0.07 - 0.05j) - abs(0.002 + 0.001j)) / ideal
    after = abs(0.07 - 0.05j) / ideal
    print(f"steps {first:.4f} and {after:.4f}, printed {found['gain_step_min']} and {found['gain_step_max']}")
    assert found["gain_step_min"] == pytest.approx(first, abs=1e-4)
    assert found["gain_step_max"] == pytest.approx(after, abs=1e-4)
    assert found["zout_change_pct"] == pytest.approx(zout_change_pct([250 - 100j] * 15 + [254 - 101j]), abs=1e-4)
    assert found["gain_code15_db"] == pytest.approx(20 * math.log10(abs(1.05 - 0.75j)), abs=1e-4)
    assert found["gain_code0_db"] == pytest.approx(20 * math.log10(abs(0.002 + 0.001j)), abs=1e-4)
    assert len(found) == len(CODES) + 3


# bench on a network of known gain and impedance

def network(code):
    """Gain and impedance of tests/cases/vga_network.spice at CODE."""
    admittance = 1 / 300 + 1 / 1000 + 2e-5 * code + 2j * math.pi * FREQ * 200e-15
    impedance = 1 / admittance
    return 5e-4 * (0.1 + code) * impedance, impedance


def test_bench_against_the_closed_form(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spice.run_deck(DECK, CASES / "vga_network.spice", tmp_path, "typical", 25)

    # compare every code, real and imaginary parts apart, so a sign error shows
    found = read_vga(tmp_path / "run.log")
    for code in CODES:
        (gain, impedance), (gain_expected, impedance_expected) = found[code], network(code)
        print(f"code {code}: G {gain:.4f}, closed form {gain_expected:.4f}; "
              f"Z {impedance:.3f} ohm, closed form {impedance_expected:.3f} ohm")
        for value, expected in ((gain, gain_expected), (impedance, impedance_expected)):
            assert value.real == pytest.approx(expected.real, rel=0.01)
            assert value.imag == pytest.approx(expected.imag, rel=0.01)

    # the figures from the post-processing
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed_figures = printed(result.stdout)
    steps = gain_steps([network(code)[0] for code in CODES])
    expected = {
        "gain_step_min": min(steps),
        "gain_step_max": max(steps),
        "zout_change_pct": zout_change_pct([network(code)[1] for code in CODES]),
        "gain_code15_db": 20 * math.log10(abs(network(15)[0])),
    }
    for name, value in expected.items():
        print(f"{name} {printed_figures[name]}, closed form {value:.4f}")
        assert printed_figures[name] == pytest.approx(value, rel=0.01)


# full-scale gain of the schematic against gm and the measured impedance

def test_full_scale_gain_against_gm_and_impedance(tmp_path):
    for path in NETLISTS:
        assert path.is_file(), f"{path} is missing; run make netlist first"
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in NETLISTS))

    # gm of x1's RF input device, and the bench's gain and impedance at code 15
    log = spice.run_deck(CASES / "vga_gm.sp", cells, tmp_path / "gm", "typical", 25)
    gm = spice.figures(log)["gm_ms"][0] * 1e-3
    spice.run_deck(DECK, cells, tmp_path / "bench", "typical", 25)
    gain, impedance = read_vga(tmp_path / "bench" / "run.log")[15]

    # Each input device sees half the differential input, so a unit's differential
    # transconductance is gm / 2. The product leaves out the coupling divider (the
    # 20 um cap_cmim against the gates of 16 units, about 15 % at 5 GHz) and the loss
    # at the switch source (under 10 %). Both only lower the gain, so the ratio must
    # lie between 0.7 and 1. A factor of 2 either way (0.4 or 1.6) falls outside.
    expected = 15 * gm / 2 * abs(impedance)
    ratio = abs(gain) / expected
    print(f"gm {gm * 1e3:.4f} mS, |Z| {abs(impedance):.2f} ohm, 15 gm/2 |Z| = {expected:.4f}, "
          f"|G(15)| = {abs(gain):.4f}, ratio {ratio:.3f}")
    assert 0.7 <= ratio <= 1.0

    # IN_P draws current from OUT_N, so the output follows the input within 90 degrees
    print(f"phase of G(15) {math.degrees(cmath.phase(gain)):.1f} degrees")
    assert gain.real > 0


# the bench's copy of the bias cell's VGA branch

@pytest.mark.parametrize("corner, temp", [("typical", 25), ("slow", 125), ("fast", -40)])
def test_bias_copy_gives_the_bias_cells_vbv(tmp_path, corner, temp):
    copy = [re.sub(r"\b(ibias|vbv|nv|pb)\b", r"\1_copy", line)
            for line in DECK.read_text().splitlines() if line.startswith("XMB")]
    assert len(copy) == 6, "the bench no longer holds the six devices of the bias cell's VGA branch"
    deck = tmp_path / "bias_copy.sp"
    deck.write_text("\n".join([
        "Bias cell against the vga bench's copy of its VGA branch",
        "VDD vdd 0 {vdd}",
        "VIB vib 0 {vdd}",
        "IB vib ibias 50u",
        "IBC vib ibias_copy 50u",
        "Xbias ibias vbg vbv vdd 0 bias",
        *copy,
        ".control",
        "set num_threads=1",
        "op",
        "let vbv_v = v(vbv)",
        "let copy_v = v(vbv_copy)",
        'echo "vbv_v = $&vbv_v"',
        'echo "copy_v = $&copy_v"',
        ".endc",
        ".end",
    ]) + "\n")
    netlist = tmp_path / "bias.spice"
    shutil.copy(ROOT / "build" / "netlist" / "bias.spice", netlist)
    found = spice.figures(spice.run_deck(deck, netlist, tmp_path / "run", corner, temp))
    print(f"{corner} {temp} C: bias cell VBV {found['vbv_v'][0]:.6f} V, bench copy {found['copy_v'][0]:.6f} V")
    assert found["copy_v"][0] == pytest.approx(found["vbv_v"][0], abs=1e-6)
    assert 0.3 < found["vbv_v"][0] < 0.9
