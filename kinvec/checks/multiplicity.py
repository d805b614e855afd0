# Own-subcircuit multiplicity check
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TAGS = set("vGKVSEFLBAPTNC[]")
ATTRIBUTE = re.compile(r'([A-Za-z_][\w.\-]*)\s*=\s*("(?:[^"\\]|\\.)*"|[^\s"]*)')


class SchematicError(ValueError):
    pass


@dataclass
class Instance:
    symbol: str
    attributes: dict
    line: int


@dataclass
class Miss:
    path: str
    line: int
    name: str
    symbol: str
    value: str

    def __str__(self):
        return (f"{self.path}:{self.line}: instance {self.name} of own subcircuit {self.symbol} "
                f"has m={self.value}; repeat the instance instead")


def _tokens(text, path):
    """Split a schematic into (token, line, is_field) with brace fields unescaped."""
    tokens = []
    index = 0
    line = 1
    while index < len(text):
        char = text[index]
        if char == "\n":
            line += 1
            index += 1
        elif char.isspace():
            index += 1
        elif char == "{":
            start_line = line
            depth = 1
            index += 1
            field = []
            while depth:
                if index >= len(text):
                    raise SchematicError(f"{path}:{start_line}: a brace opened here is never closed")
                char = text[index]
                if char == "\\" and index + 1 < len(text):
                    field.append(text[index + 1])
                    line += text[index + 1] == "\n"
                    index += 2
                    continue
                if char == "{":
                    depth += 1
                elif char == "}":
                    depth -= 1
                    if not depth:
                        break
                line += char == "\n"
                field.append(char)
                index += 1
            tokens.append(("".join(field), start_line, True))
            index += 1
        elif char == "}":
            raise SchematicError(f"{path}:{line}: a closing brace with no opening one")
        else:
            start = index
            while index < len(text) and not text[index].isspace() and text[index] not in "{}":
                index += 1
            tokens.append((text[start:index], line, False))
    return tokens


def _records(tokens, path):
    """Group tokens into records, each led by its one-letter tag."""
    records = []
    for token, line, is_field in tokens:
        if not is_field and token in TAGS:
            records.append((token, line, []))
        elif not records:
            raise SchematicError(f"{path}:{line}: '{token[:20]}' stands before any record")
        elif not is_field and len(token) == 1 and token.isalpha():
            raise SchematicError(f"{path}:{line}: unknown record '{token}'")
        else:
            records[-1][2].append((token, is_field))
    return records


def attributes(text):
    """Read xschem key=value pairs; a quoted value keeps what lies inside its quotes."""
    pairs = {}
    for key, value in ATTRIBUTE.findall(text):
        if value.startswith('"') and value.endswith('"') and len(value) >= 2:
            value = value[1:-1]
        pairs[key] = value
    return pairs


def read_text(path):
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise SchematicError(f"{path}: not a text file") from None
    except OSError as error:
        raise SchematicError(f"{path}: {error.strerror}") from None


def read_schematic(path):
    """Return the instances of an xschem schematic or symbol file and the attributes of its K record."""
    path = Path(path)
    text = read_text(path)
    records = _records(_tokens(text, path), path)
    if not records or records[0][0] != "v":
        raise SchematicError(f"{path}: no xschem version record; not a schematic")

    instances = []
    header = {}
    for tag, line, fields in records:
        if tag == "K" and fields and fields[0][1]:
            header = attributes(fields[0][0])
        if tag != "C":
            continue
        shape = [is_field for _, is_field in fields]
        if shape != [True, False, False, False, False, True]:
            raise SchematicError(f"{path}:{line}: an instance needs a symbol, x, y, rotation, flip and attributes")
        for value, _ in fields[1:5]:
            try:
                float(value)
            except ValueError:
                raise SchematicError(f"{path}:{line}: an instance has a non-numeric placement") from None
        instances.append(Instance(fields[0][0], attributes(fields[5][0]), line))
    return instances, header


def own_symbol(schematic, reference):
    """Return the project's own symbol file that REFERENCE names, or None for a library symbol."""
    folder = Path(schematic).parent
    for candidate in (folder / reference, folder / Path(reference).name):
        if candidate.is_file():
            return candidate
    return None


def template(symbol):
    """Return the default attributes of an own subcircuit symbol, or None for any other type."""
    _, header = read_schematic(symbol)
    if header.get("type") != "subcircuit":
        return None
    return attributes(header.get("template", ""))


def check(path):
    """Return every instance of an own subcircuit in PATH that carries an m attribute."""
    instances, _ = read_schematic(path)
    misses = []
    for instance in instances:
        symbol = own_symbol(path, instance.symbol)
        defaults = template(symbol) if symbol else None
        if defaults is None:
            continue

        # Check the symbol's defaults too, since an instance inherits them
        merged = {**defaults, **instance.attributes}
        for key, value in merged.items():
            if key.lower() == "m":
                name = merged.get("name", "?")
                misses.append(Miss(str(path), instance.line, name, instance.symbol, value))
    return misses


def deck_lines(path):
    """Return (line number, words) for every element line of a SPICE deck, continuations joined."""
    path = Path(path)
    text = read_text(path)

    # skip the title line, comments and control blocks
    lines, control = [], False
    for number, line in enumerate(text.splitlines()[1:], start=2):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".control":
            control = True
        elif words[0].lower() == ".endc":
            control = False
        elif control:
            continue
        elif words[0].startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: a continuation line with no line before it")
            lines[-1][1].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
        else:
            lines.append((number, words))
    return lines


def check_deck(path, symbols):
    """Return every X line of a deck that gives m= to a subcircuit the deck defines or SYMBOLS holds."""
    lines = deck_lines(path)
    local = {words[1] for _, words in lines if words[0].lower() == ".subckt" and len(words) > 1}
    misses = []
    for number, words in lines:
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        if not names:
            raise SchematicError(f"{path}:{number}: instance {words[0]} names no subcircuit")
        subcircuit = names[-1]
        symbol = Path(symbols) / f"{subcircuit}.sym"
        own = subcircuit in local or (symbol.is_file() and template(symbol) is not None)
        if not own:
            continue
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() == "m":
                misses.append(Miss(str(path), number, words[0], subcircuit, value))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kinvec.checks.multiplicity",
        description="Fail on any m= given to an instance of the project's own subcircuits, in schematics or decks.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.sch|FILE.sp")
    parser.add_argument("--symbols", default="xschem", help="folder of the own symbols that decks instantiate")
    arguments = parser.parse_args(argv)

    failed = False
    broken = False
    for path in arguments.files:
        try:
            misses = check_deck(path, arguments.symbols) if path.endswith(".sp") else check(path)
        except SchematicError as error:
            print(f"multiplicity: error: {error}", file=sys.stderr, flush=True)
            broken = True
            continue
        for miss in misses:
            print(f"multiplicity: {miss}", flush=True)
        failed |= bool(misses)
        if not misses:
            print(f"multiplicity: {path}: pass", flush=True)

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
