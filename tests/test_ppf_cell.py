# PPF cell bench against a hand calculation from R and C
import math
import re
import subprocess
import tomllib

import numpy
import pytest

from kinvec import spice
from tests.conftest import ROOT, printed, run_script

DECK = ROOT / "benches" / "ppf_cell.sp"
CONFIG = ROOT / "signoff" / "phase_shifter.toml"
SCHEMATIC = ROOT / "build" / "netlist" / "ppf.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ppf.spice"
LOAD_SWITCH = ".param damp_load=1"
TOLERANCE = 0.05

# The extractor writes 1e15 ohm for the open ends of a mesh
OPEN = 1e12

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$")


def laid_out(cell):
    """True when the sign-off configuration gives CELL a layout."""
    config = tomllib.loads(CONFIG.read_text())
    for entry in config.get("cell", []):
        if entry["name"] == cell and "layout" in entry:
            return bool(entry["layout"])
    return bool(config["library"].get("layout"))


@pytest.fixture(scope="module")
def ppf_netlist():
    if not laid_out("ppf"):
        print(f"the ppf has no layout yet, so {SCHEMATIC.relative_to(ROOT)} is used")
        assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing; run make netlist first"
        return SCHEMATIC

    command = ["signoff", "extract", "signoff/phase_shifter.toml", "ppf"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "signoff extract failed"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing"
    return EXTRACTED


# kit model values

def kit_models():
    return spice.kit_path() / "libs.tech" / "ngspice" / "models"


def section(text, start, end, where):
    begin = text.find(start)
    finish = text.find(end, begin + 1)
    if begin < 0 or finish < 0:
        raise AssertionError(f"{where} has no section from '{start}' to '{end}'")
    return text[begin:finish]


def kit_value(text, pattern, where):
    match = re.search(pattern, text, re.IGNORECASE)
    assert match, f"{where}: no match for {pattern!r}"
    return float(match.group(1))


def rppd_model():
    """Sheet resistance, width offsets and end resistance of rppd at the typical corner.

    rsh_rppd is the res_typ section of the kit's resistor corners (cornerRES.lib). The
    rppd subcircuit of the kit's resistor models (resistors_mod.lib) widens w by a fixed
    offset and sets the end resistance rz = rzspec / w for each of its two contacts. Its
    r3_cmc model adds xw (in um) to that width once more, as weff_um in r3_cmc.va does.
    """
    models = kit_models()
    corner = section((models / "cornerRES.lib").read_text(), ".LIB res_typ\n", ".ENDL res_typ", "cornerRES.lib")
    body = section((models / "resistors_mod.lib").read_text(), ".subckt rppd", ".ends rppd", "resistors_mod.lib")
    return {
        "rsh": kit_value(corner, r"rsh_rppd\s*=\s*([0-9.eE+-]+)", "res_typ"),
        "width_offset": kit_value(body, r"\+weff=w\+([0-9.eE+-]+)", "rppd weff"),
        "xw": kit_value(body, r"\+xw=([0-9.eE+-]+)", "res_rppd xw") * 1e-6,
        "rzspec": kit_value(body, r"\+rzspec=([0-9.eE+-]+)", "rppd rzspec"),
    }


def cmim_model():
    """Area and perimeter capacitance of cap_cmim at the typical corner.

    cap_carea is the cap_typ section of the kit's capacitor corners (cornerCAP.lib), per um2.
    CJSW, per um of edge, is the cmim_core model of the kit's capacitor models (capacitors_mod.lib).
    """
    models = kit_models()
    corner = section((models / "cornerCAP.lib").read_text(), ".LIB cap_typ\n", ".ENDL cap_typ", "cornerCAP.lib")
    body = section((models / "capacitors_mod.lib").read_text(), ".model cmim_core", "\n", "capacitors_mod.lib")
    return {
        "area": kit_value(corner, r"cap_carea\s*=\s*([0-9.eE+-]+)", "cap_typ"),
        "edge": kit_value(body, r"CJSW=([0-9.eE+-]+)", "cmim_core CJSW"),
    }


# devices of the ppf subcircuit

def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise AssertionError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def wiring(path):
    """The wiring resistors (R lines) of the ppf subcircuit of an rc extraction, as (a, b, ohm)."""
    found, inside = [], False
    for line in subcircuit_lines(path):
        words = line.split()
        if words[:2] == [".subckt", "ppf"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "rR":
            if len(words) < 4:
                raise AssertionError(f"cannot read the resistor {line!r}")
            found.append((words[1], words[2], spice_number(words[3])))
    return found


def devices(path, model):
    """Nets and parameters of every MODEL instance in the ppf subcircuit of PATH."""
    lines = subcircuit_lines(path)

    found, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "ppf"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "xX":
            plain = [word for word in words if "=" not in word]
            if plain[-1] != model:
                continue
            params = {key.lower(): spice_number(value) for key, value in
                      (word.split("=", 1) for word in words if "=" in word)}
            found.append((words[0], plain[1:-1], params))
    assert found, f"{path} holds no {model} in the ppf subcircuit"
    return found


def rppd_ohm(params, kit):
    if params.get("b", 0) != 0:
        raise AssertionError("a bent rppd is outside the hand formula")
    width = params["w"] + kit["width_offset"] + kit["xw"]
    body = kit["rsh"] * params["l"] / width
    ends = 2 * kit["rzspec"] / params["w"]
    return (body + ends) / params.get("m", 1)


def resistance(path, first, second):
    """Resistance of the rppd network between nets FIRST and SECOND, with every MOS open.

    In an rc extraction the wiring resistors join the pieces of each net, and FIRST and SECOND
    are the pieces that carry the port names, so the wiring counts in the result.
    """
    kit = rppd_model()
    branches = [(nets[0], nets[1], rppd_ohm(params, kit)) for _, nets, params in devices(path, "rppd")]
    branches += [(a, b, ohm) for a, b, ohm in wiring(path) if ohm < OPEN]
    nets = sorted({net for branch in branches for net in branch[:2]})
    assert first in nets and second in nets, f"no rppd reaches {first} and {second}"

    # solve the nodal equations with SECOND grounded and 1 A into FIRST
    index = {net: position for position, net in enumerate(nets)}
    matrix = numpy.zeros((len(nets), len(nets)))
    for a, b, ohm in branches:
        for x, y in ((a, b), (b, a)):
            matrix[index[x], index[x]] += 1 / ohm
            matrix[index[x], index[y]] -= 1 / ohm
    kept = [position for net, position in index.items() if net != second]
    current = numpy.zeros(len(kept))
    current[kept.index(index[first])] = 1.0
    reduced = matrix[numpy.ix_(kept, kept)]

    # nets cut off from SECOND float, so tie them down weakly
    reduced += numpy.eye(len(kept)) * 1e-12
    found = numpy.linalg.solve(reduced, current)[kept.index(index[first])]
    assert found < 1e9, f"no rppd path from {first} to {second}"
    return found


def capacitance(path, first, second):
    """cap_cmim between nets FIRST and SECOND, from area and perimeter."""
    kit = cmim_model()
    total = 0.0
    for _, nets, params in devices(path, "cap_cmim"):
        if {net.split("__")[0] for net in nets[:2]} == {first, second}:
            width, length = params["w"] * 1e6, params["l"] * 1e6
            total += params.get("m", 1) * (kit["area"] * width * length + kit["edge"] * 2 * (width + length))
    assert total > 0, f"no cap_cmim between {first} and {second}"
    return total


# hand calculation

def test_resistance_of_a_known_network(tmp_path):
    print("two legs in parallel, then one in series; the dead-end leg carries nothing")
    kit = rppd_model()
    leg = rppd_ohm({"w": 1e-6, "l": 7e-6}, kit)
    path = tmp_path / "network.spice"
    path.write_text("\n".join([
        ".subckt ppf A B VSS",
        "X1 A M VSS rppd w=1u l=7u m=2 b=0",
        "X2 M B VSS rppd w=1e-06 l=7e-06",
        "X3 M D VSS rppd w=1u l=7u",
        "X4 B VSS VSS sg13_lv_nmos w=1u l=0.13u",
        ".ends",
    ]))
    found = resistance(path, "A", "B")
    print(f"leg {leg:.2f} ohm, network {found:.2f} ohm")
    assert found == pytest.approx(1.5 * leg, rel=1e-6)


def test_bent_resistor_is_refused(tmp_path):
    path = tmp_path / "bent.spice"
    path.write_text(".subckt ppf A B VSS\nX1 A B VSS rppd w=1u l=7u b=1\n.ends\n")
    with pytest.raises(AssertionError, match="bent"):
        resistance(path, "A", "B")


def test_garbled_size_is_refused(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt ppf A B VSS\nX1 A B VSS rppd w=1x l=7u\n.ends\n")
    with pytest.raises(AssertionError, match="cannot read"):
        resistance(path, "A", "B")


def hand_centre(path):
    """Centre of code 0 from R1 and C1, after checking that the Q branch is the same.

    With every tuning leg off, I_P / IN_P = G / (G + sC + Y) and Q_P / IN_P = sC / (sC + G + Y),
    where Y is whatever loads I_P and Q_P alike: the DAMP input, the off tuning switches and the
    rppd edge capacitance. V_Q / V_I is then sC / G, so the image rejection is infinite at
    f = 1 / (2 pi R C) and no equal load enters the formula.
    """
    r_i = resistance(path, "IN_P", "I_P")
    r_q = resistance(path, "Q_P", "VSS")
    c_i = capacitance(path, "I_P", "VSS")
    c_q = capacitance(path, "Q_P", "IN_P")
    print(f"R1 {r_i:.2f} ohm, R2 {r_q:.2f} ohm, C1 {c_i * 1e15:.2f} fF, C2 {c_q * 1e15:.2f} fF")
    assert r_q == pytest.approx(r_i, rel=0.01) and c_q == pytest.approx(c_i, rel=0.01)
    return 1 / (2 * math.pi * r_i * c_i)


def run_bench(netlist, folder, damp_load):
    text = DECK.read_text()
    assert text.count(LOAD_SWITCH) == 1, f"the bench no longer holds '{LOAD_SWITCH}'"
    deck = folder / "ppf_cell.sp"
    folder.mkdir(parents=True)
    deck.write_text(text.replace(LOAD_SWITCH, f".param damp_load={damp_load}"))
    spice.run_deck(deck, netlist, folder / "run", "typical", 25)
    result = run_script("ppf_cell_post.py", folder / "run")
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)["centre_code0_ghz"] * 1e9


@pytest.mark.parametrize("damp_load", [0, 1], ids=["without the DAMP inputs", "as signed off"])
def test_code_0_centre_against_r_and_c(ppf_netlist, tmp_path, damp_load):
    expected = hand_centre(ppf_netlist)
    found = run_bench(ppf_netlist, tmp_path / "bench", damp_load)
    print(f"{ppf_netlist.name}, damp_load={damp_load}: bench {found / 1e9:.4f} GHz, "
          f"1/(2 pi R1 C1) {expected / 1e9:.4f} GHz, {100 * (found / expected - 1):+.2f} %")
    assert found == pytest.approx(expected, rel=TOLERANCE)



def test_klu_gives_the_default_solver_centres(tmp_path):
    text = DECK.read_text()
    assert text.count("option klu\n") == 1, "the bench no longer sets option klu"
    found = {}
    for name, deck_text in (("klu", text), ("default", text.replace("option klu\n", ""))):
        folder = tmp_path / name
        folder.mkdir()
        deck = folder / "ppf_cell.sp"
        deck.write_text(deck_text)
        spice.run_deck(deck, SCHEMATIC, folder / "run", "typical", 25)
        result = run_script("ppf_cell_post.py", folder / "run")
        assert result.returncode == 0, result.stderr
        found[name] = printed(result.stdout)
    for code in range(8):
        key = f"centre_code{code}_ghz"
        print(f"code {code}: KLU {found['klu'][key]:.4f} GHz, default {found['default'][key]:.4f} GHz")
        assert found["klu"][key] == pytest.approx(found["default"][key], rel=1e-4)


# The bench draws both DAMPs device for device; the I copy must hold the damp cell's devices

def device_sizes(lines):
    """Total multiplier by (model, w, l, ng) of the instance lines given."""
    found = {}
    for line in lines:
        fields = line.split()
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields[1:] if "=" not in field][-1]
        size = [float(params[name].rstrip("u")) for name in ("w", "l")]
        key = (model, *size, params.get("ng", "1"))
        found[key] = found.get(key, 0) + int(params.get("m", "1"))
    return found


def test_damp_copy_holds_the_cells_devices():
    deck = DECK.read_text().splitlines()
    copy = [line for line in deck if re.match(r"X(CI|RI|MI|MTI|RTI)\w* ", line)]
    cell = ROOT / "build" / "netlist" / "damp.spice"
    text = cell.read_text()
    body = text[text.index(".subckt damp"):text.index(".ends", text.index(".subckt damp"))].splitlines()[1:]
    # the copy ties each trim gate where its inverter holds it, so the inverters stay out
    devices = [line for line in body if line.startswith("X") and not re.match(r"XMI[H0-9][PN] ", line)]
    expected, found = device_sizes(devices), device_sizes(copy)
    for key in sorted(set(expected) | set(found)):
        print(f"  {key}: cell {expected.get(key, 0)}, copy {found.get(key, 0)}")
    assert found == expected
