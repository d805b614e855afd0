# Shared test helpers
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ["kinvec", "layout", "xschem", "Makefile", "pyproject.toml"]


def copy_project(folder):
    """Copy the sources that a layout build reads into FOLDER."""
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    return folder


def run_script(script, folder):
    """Run a bench's post-processing script on a run folder, as signoff does."""
    command = [sys.executable, str(ROOT / "benches" / script)]
    print("running " + " ".join(command) + f" on {folder}")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def refused(result, script, message):
    """A post script's run that must fail on a bad log: non-zero exit, the reason on stderr, no figure."""
    print(result.stderr.strip())
    assert result.returncode != 0
    assert script in result.stderr and " = " not in result.stdout
    assert re.search(message, result.stderr.strip()), result.stderr


def port_labels(path):
    """Each port label of the top cell in the GDS at PATH with the pin layers it stands on."""
    from kinvec import tech

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = {}
    for name, (number, datatype) in tech.LAYERS.items():
        index = layout.find_layer(number, datatype) if name.endswith(".pin") else None
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append(name[:-len(".pin")])
    return found


def apply_patch(folder, patch):
    print(f"applying {patch}")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / patch)], cwd=folder, check=True)


def make(folder, *targets, check=True):
    command = ["make", "--no-print-directory", *targets, f"PYTHON={sys.executable}"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if check and result.returncode != 0:
        print(result.stdout[-3000:], result.stderr[-3000:])
        raise AssertionError(f"make {' '.join(targets)} failed in the copy")
    return result


@pytest.fixture(scope="session")
def clean_build(tmp_path_factory):
    folder = copy_project(tmp_path_factory.mktemp("clean"))
    make(folder, "layout")
    return folder / "build" / "gds"
