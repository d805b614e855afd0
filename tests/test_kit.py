# Kit selection
import os
import subprocess

import pytest

from kinvec import tech
from tests.conftest import ROOT, copy_project, make


def test_kit_name_refused():
    print("asking for kit nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.check_kit("nokit")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        tech.check_kit()


def test_make_with_wrong_kit_fails(tmp_path):
    copy_project(tmp_path)
    result = make(tmp_path, "layout", "CELLS=diffpair", "KINVEC_KIT=nokit", check=False)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "nokit" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / "diffpair.gds").exists()


def test_generator_with_wrong_kit_fails(tmp_path, clean_build):
    netlist = clean_build.parent / "netlist" / "diffpair.spice"
    gds = tmp_path / "diffpair.gds"
    environment = dict(os.environ, KINVEC_KIT="nokit", KLAYOUT_PYTHONPATH=str(ROOT))
    command = ["klayout", "-zz", "-r", "layout/diffpair.py", "-rd", f"netlist={netlist}", "-rd", f"gds={gds}"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "nokit" in result.stdout + result.stderr
    assert not gds.exists()
