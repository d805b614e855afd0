# ngspice runs at the kit's corners, for studies outside signoff
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# the sign-off corners, and the cross corners that characterisation adds
CORNERS = {
    "typical": {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2},
    "slow": {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08},
    "fast": {"process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32},
    "sf": {"process": "sf", "res": "typ", "cap": "typ", "vdd": 1.2},
    "fs": {"process": "fs", "res": "typ", "cap": "typ", "vdd": 1.2},
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


def kit_path(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise SimulationError(f"kit {kit} is not installed under {root}")
    return path


def header(corner, temp, kit=KIT):
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    models = kit_path(kit) / "libs.tech" / "ngspice" / "models"
    values = CORNERS[corner]
    return "\n".join([
        f"* {corner}: {values['process']}, {values['vdd']} V, {temp} C, res {values['res']}, cap {values['cap']}",
        f".lib {models}/cornerMOSlv.lib mos_{values['process']}",
        f".lib {models}/cornerRES.lib res_{values['res']}",
        f".lib {models}/cornerCAP.lib cap_{values['cap']}",
        f".temp {temp}",
        f".param vdd={values['vdd']}",
    ])


def run_deck(deck, netlist, folder, corner, temp, kit=KIT):
    """Run DECK on NETLIST in FOLDER at one corner and temperature; return the log."""
    deck, netlist, folder = Path(deck), Path(netlist), Path(folder)
    for path in (deck, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    title, _, body = deck.read_text().partition("\n")

    # write the run's deck, with the corner's models and the cells ahead of the body
    text = "\n".join([title, header(corner, temp, kit), f".include {netlist.resolve()}", body])
    print(f"running {deck.name} at {corner} {temp} C in {folder}")
    return run_text(text, folder, "run", kit)


def run_text(text, folder, name, kit=KIT):
    """Run the deck TEXT as NAME.sp in FOLDER with one single-threaded ngspice; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(kit_path(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}:\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"ngspice reported errors in {folder}: {errors[:3]}")
    return log


def figures(text):
    """Collect the 'name = number' lines of a log; a value that is no number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} has the value {value!r}, which is no number") from None
        if number != number:
            raise SimulationError(f"figure {name} is NaN")
        found.setdefault(name, []).append(number)
    return found
