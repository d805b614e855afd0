# Device sizes from the xschem netlist
import re

from kinvec.devices import Size

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
NUMBER = re.compile(r"^([0-9.eE+-]+?)([munp]?)$")

# Instance name prefix, node count and kind of line
LINES = {"XM": (4, "MOS"), "XR": (3, "resistor"), "XC": (2, "MIM")}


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


def _count(params, name, default, least, where):
    text = params.get(name, str(default))
    if not re.fullmatch(r"[0-9]+", text) or int(text) < least:
        raise NetlistError(f"{where}: {name} must be a whole number of at least {least}, not '{text}'")
    return int(text)


def from_netlist(path):
    """Map each MOS, resistor and MIM instance name (XM1, XR1, XC1) to its Size, read from a netlist that xschem wrote."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}; run 'make netlist' first") from None

    sizes = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        prefix = words[0][:2].upper() if words else ""
        if prefix not in LINES:
            continue
        nodes, kind = LINES[prefix]
        where = f"{path}:{number}"
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) != nodes + 1 or not {"w", "l"} <= params.keys():
            raise NetlistError(f"{where}: a {kind} line needs {nodes} nets, a model, w and l")
        sizes[words[0]] = Size(
            model=plain[nodes],
            w=_value(params["w"], where),
            l=_value(params["l"], where),
            ng=_count(params, "ng", 1, 1, where) if prefix == "XM" else 1,
            m=_count(params, "m", 1, 1, where),
            b=_count(params, "b", 0, 0, where) if prefix == "XR" else 0,
        )
    if not sizes:
        raise NetlistError(f"{path}: no MOS, resistor or MIM instance found")
    return sizes
