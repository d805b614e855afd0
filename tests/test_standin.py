# Block stand-in
import hashlib
import json
import shutil
import subprocess
import sys

import pytest

from kinvec import spice
from tests.conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import standin  # noqa: E402

BLOCK = """* block
.subckt inner A B
R1 A B 1k
.ends inner
.subckt top IN OUT
+ VSS
x1 IN mid inner
x2 mid OUT inner
.ends
"""

EXTRACTED = """* inner, extracted by Magic
.subckt inner A B
R0 A A__1 2.5
R1 A__1 B 1k
C0 A__1 0 1f
.ends
"""

EXPECTED = """* block
* inner: extraction from inner.spice
.subckt inner A B
R0 A A__1 2.5
R1 A__1 B 1k
C0 A__1 0 1f
.ends
.subckt top IN OUT
+ VSS
x1 IN mid inner
x2 mid OUT inner
.ends
"""


# netlist substitution

def test_substitution_gives_the_expected_netlist():
    print("replace inner by its extraction")
    assert standin.substitute(BLOCK, "inner", EXTRACTED, "inner.spice") == EXPECTED


def test_substitution_keeps_continued_ports():
    print("replace top, whose .subckt line continues")
    extracted = ".subckt top IN OUT VSS\nR1 IN OUT 1\n.ends\n"
    found = standin.substitute(BLOCK, "TOP", extracted, "top.spice")
    assert ".subckt top IN OUT VSS\nR1 IN OUT 1\n.ends\n" in found
    assert "x1 IN mid inner" not in found and "R1 A B 1k" in found


@pytest.mark.parametrize("ports", ["B A", "A", "A B C"], ids=["swapped", "fewer", "more"])
def test_ports_that_differ_fail(ports):
    extracted = EXTRACTED.replace(".subckt inner A B", f".subckt inner {ports}")
    with pytest.raises(standin.StandinError, match="inner.spice: subcircuit inner has the ports") as error:
        standin.substitute(BLOCK, "inner", extracted, "inner.spice")
    print(error.value)


def test_extraction_without_the_cell_fails():
    with pytest.raises(standin.StandinError, match="other.spice: no subcircuit inner"):
        standin.substitute(BLOCK, "inner", EXTRACTED.replace("inner", "other"), "other.spice")


def test_cell_missing_from_the_block_fails():
    with pytest.raises(standin.StandinError, match="has no subcircuit vga"):
        standin.substitute(BLOCK, "vga", EXTRACTED, "vga.spice")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(".ends\n", ""), "has no .ends"),
    (EXTRACTED + ".ends\n", ".ends without .subckt"),
    (EXTRACTED + EXTRACTED, "defined twice"),
], ids=["unclosed", "stray ends", "twice"])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.substitute(BLOCK, "inner", text, "inner.spice")


def test_missing_extraction_names_the_file(tmp_path):
    schematic = tmp_path / "block.spice"
    schematic.write_text(BLOCK)
    with pytest.raises(standin.StandinError, match=f"{tmp_path}/inner.spice: no extraction of inner") as error:
        standin.standin_netlist(["inner"], extracted=tmp_path, schematic=schematic)
    print(error.value)


def test_missing_schematic_names_the_file(tmp_path):
    with pytest.raises(standin.StandinError, match="absent.spice: no such file"):
        standin.standin_netlist(["inner"], extracted=tmp_path, schematic=tmp_path / "absent.spice")


def test_command_fails_on_a_missing_extraction(tmp_path, monkeypatch, capsys):
    schematic = tmp_path / "block.spice"
    schematic.write_text(BLOCK)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "inputs": {"build/gds/inner.gds": ""}}')
    monkeypatch.setattr(standin, "SIGNOFF_RUN", tmp_path)
    monkeypatch.setattr(standin, "source_run", lambda cells, folder: "a run")
    monkeypatch.setattr(standin, "SCHEMATIC", schematic)
    print("the command on a cell without an extraction")
    assert standin.main(["inner", "--no-doc", "--folder", str(tmp_path / "runs")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert f"{tmp_path}/netlists/inner.spice: no extraction of inner" in message


def test_unreadable_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{ not json")
    with pytest.raises(standin.StandinError, match="report.json: cannot read"):
        standin.source_run([], tmp_path)
    with pytest.raises(standin.StandinError, match="report.json: cannot read"):
        standin.source_run([], tmp_path / "absent")
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    with pytest.raises(standin.StandinError, match="report.json: cannot read"):
        standin.source_run([], tmp_path)


def test_layout_changed_since_the_run_fails(tmp_path):
    layout = ROOT / "build" / "gds" / "summing_load.gds"
    assert layout.is_file(), "make builds the layouts first"
    digest = hashlib.sha256(layout.read_bytes()).hexdigest()
    report = {"verdict": "OPEN", "inputs": {"build/gds/summing_load.gds": digest}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    print(standin.source_run(["summing_load"], tmp_path))

    # a changed layout, and one that the run never read
    report["inputs"]["build/gds/summing_load.gds"] = "0" * 64
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(standin.StandinError, match="summing_load.gds has changed since the sign-off run"):
        standin.source_run(["summing_load"], tmp_path)
    with pytest.raises(standin.StandinError, match="the sign-off run read no build/gds/vga.gds"):
        standin.source_run(["vga"], tmp_path)


def test_commit_ignores_its_own_report(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=kinvec", "-c", "user.email=kinvec@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    # a repository with a source and the report
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "standin.md").write_text("old\n")
    (tmp_path / "source.py").write_text("one\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-qm", "first")
    clean = standin.commit(tmp_path)

    print("a changed report leaves the commit clean, a changed source does not")
    (tmp_path / "doc" / "standin.md").write_text("new\n")
    assert standin.commit(tmp_path) == clean and not clean.endswith("-dirty")
    (tmp_path / "source.py").write_text("two\n")
    assert standin.commit(tmp_path) == clean + "-dirty"


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="git cannot name the commit"):
        standin.commit(tmp_path)


# log reading

def log_lines(skip=None, extra=()):
    lines = [f"amplitude {state} {stage} 0.{state + 1}{index}"
             for state in range(3) for index, stage in enumerate(standin.STAGES) if (state, stage) != skip]
    return "\n".join(lines + list(extra))


def test_amplitudes_read_every_state():
    found = standin.amplitudes(log_lines())
    print(found[("both", "out")])
    assert found[("I only", "in")] == 0.10
    assert found[("both", "out")] == 0.39
    assert len(found) == 30


@pytest.mark.parametrize("skip, extra, message", [
    ((1, "damp_q"), (), "no amplitude"),
    (None, ("amplitude 3 out 0.1",), "garbled"),
    (None, ("amplitude 0 gain 0.1",), "garbled"),
    (None, ("amplitude 0 out 0.1x",), "garbled"),
    (None, ("amplitude 0 out nan",), "amplitude nan"),
    (None, ("amplitude 0 out 0",), "amplitude 0.0"),
], ids=["missing", "fourth state", "unknown stage", "not a number", "nan", "zero"])
def test_bad_amplitude_log_fails(skip, extra, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.amplitudes(log_lines(skip, extra))


def test_run_times_are_the_steps_between_marks():
    log = "\n".join(f"Total analysis time (seconds) = {mark}" for mark in (0.5, 0.7, 0.85, 1.3))
    found = standin.run_times(log)
    print(found)
    assert found == pytest.approx([0.2, 0.15, 0.45])
    assert min(found) == pytest.approx(0.15)
    with pytest.raises(standin.StandinError, match="four time marks"):
        standin.run_times(log + "\nTotal analysis time (seconds) = 2.0")


def test_table_keeps_each_state_to_its_branch():
    values = {(state, stage): 0.5 for state in standin.STATES for stage in standin.STAGES}
    result = {"amplitudes": values, "run_s": 0.1,
              "point": {key: 0.0 for key, _, _ in standin.POINT} | {"setting": "4, 4, 4"}}
    lowered = dict(result, amplitudes={key: 0.25 if key[1] == "out" else 0.5 for key in values})
    text = standin.table(result, lowered)
    print(text)
    assert "| I only | PPF output, Q |" not in text and "| Q only | DAMP output, I |" not in text
    assert "| both | PPF output, Q | 0.5000 | 0.5000 | +0.00 |" in text
    assert "| both | block output | 0.5000 | 0.2500 | -6.02 |" in text


def test_document_keeps_other_sections(tmp_path):
    path = tmp_path / "standin.md"
    standin.write_doc(["vga"], "table one", "made one", path)
    standin.write_doc(["ppf"], "table two", "made two", path)
    standin.write_doc(["vga"], "table three", "made three", path)
    text = path.read_text()
    print(text)
    assert text.count("## vga extracted") == 1 and "table three" in text and "table one" not in text
    assert "## ppf extracted" in text and "table two" in text


# one stage against a second simulation of that stage alone

def test_ppf_stage_against_the_ppf_alone(tmp_path):
    netlist = ROOT / "build" / "netlist" / "phase_shifter.spice"
    assert netlist.is_file(), "make builds the block's netlist first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    print("block on its schematic, I only")
    found, _ = standin.stage_amplitudes(netlist.read_text(), tmp_path / "block")
    block = found[("I only", "ppf_i")]

    print("PPF alone on both DAMPs")
    alone = tmp_path / "alone"
    log = spice.run_deck(CASES / "standin_ppf_alone.sp", netlist, alone, standin.CORNER, standin.TEMP)
    second = {name: values[0] for name, values in spice.figures(log).items()}
    print(f"PPF I output: block {block:.5f} V, alone {second['ppf_i']:.5f} V; Q alone {second['ppf_q']:.5f} V")
    assert block == pytest.approx(second["ppf_i"], rel=0.01)
