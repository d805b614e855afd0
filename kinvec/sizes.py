# Device sizes from the xschem netlist
import re

from kinvec.devices import Size

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
NUMBER = re.compile(r"^([0-9.eE+-]+?)([munp]?)$")


class NetlistError(ValueError):
    pass


def _value(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    try:
        number = float(match.group(1))
    except ValueError:
        raise NetlistError(f"{where}: cannot read the value '{text}'") from None
    return number * SCALE[match.group(2)]


def from_netlist(path):
    """Map each MOS instance name (XM1) to its Size, read from a netlist that xschem wrote."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}; run 'make netlist' first") from None

    sizes = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        where = f"{path}:{number}"
        params = dict(word.split("=", 1) for word in words if "=" in word)
        models = [word for word in words[1:] if "=" not in word]
        if len(models) < 5 or not {"w", "l"} <= params.keys():
            raise NetlistError(f"{where}: a MOS line needs four nets, a model, w and l")
        sizes[words[0]] = Size(
            model=models[4],
            w=_value(params["w"], where),
            l=_value(params["l"], where),
            ng=int(params.get("ng", "1")),
            m=int(params.get("m", "1")),
        )
    if not sizes:
        raise NetlistError(f"{path}: no MOS instance found")
    return sizes
