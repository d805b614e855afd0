# Bench post-processing
from pathlib import Path


class AnalysisError(ValueError):
    pass


def read_tagged(path, tag, parse, codes, what, name=str):
    """{code: value} from the lines of a log that begin with TAG, every one of CODES exactly once.

    PARSE reads one line as (code, value). WHAT names the value and NAME shows a code in messages.
    """
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")

    # collect the tagged lines, each code once
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.split()[:1] != [tag]:
            continue
        code, value = parse(path, number, line)
        if code not in codes:
            raise AnalysisError(f"{path}:{number}: code {name(code)} is not one of the bench's codes")
        if code in found:
            raise AnalysisError(f"{path}:{number}: code {name(code)} is given twice")
        found[code] = value

    if not found:
        raise AnalysisError(f"{path}: no '{tag}' line")
    missing = [name(code) for code in codes if code not in found]
    if missing:
        raise AnalysisError(f"{path}: no {what} for code {', '.join(missing)}")
    return {code: found[code] for code in codes}
