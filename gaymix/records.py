"""Records in runs/: the lines that `signoff sim` printed under a make target's header."""

import re
from collections import namedtuple
from pathlib import Path

Line = namedtuple("Line", "bench corner conditions figures")
Range = namedtuple("Range", "low high sigma")  # several values printed under one name

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = r"m?\d+(?:p\d+)?"  # an input level in a figure name: m22p5 is -22.5 dBm

HEADER = re.compile(r"# made by make (?P<target>[\w-]+): (?P<about>.+)")
NETLIST = re.compile(r"\b(?:extracted|schematic) core\b")
LABEL = re.compile(r"(?P<bench>\w+) (?P<corner>[\w+-]+)(?P<conditions>(?: [^\s:]+)*): (?P<figures>.*)")
FIGURE = re.compile(rf"(?P<name>\w+)=(?:(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER})(?:\(sigma (?P<sigma>{NUMBER})\))?)?|none)")
CONDITION = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")
CUT = re.compile(r".* and \d+ more")

# Lines that signoff sim prints beside the benches' own
ROW_LINE = re.compile(r"row [\w.+-]+, (?:not measured|measured|met|missed)(?: on the schematic)?: .*")
CLOSING_LINE = re.compile(r"Not a sign-off\. (?:Schematic of .+|Configured netlists|Extracted netlists); runs in \S+")


class RecordError(ValueError):
    pass


def _lines(path):
    path = Path(path)
    try:
        return path.read_text().split("\n")
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror or error})") from None


def _value(match):
    if match["low"] is None:
        return None
    if match["high"] is None:
        return float(match["low"])
    sigma = match["sigma"]
    return Range(float(match["low"]), float(match["high"]), None if sigma is None else float(sigma))


def _conditions(path, number, words):
    conditions = {}
    for word in words.split():
        if word == "mismatch":
            conditions["mismatch"] = True
            continue
        match = CONDITION.fullmatch(word)
        if not match or match["name"] in conditions:
            raise RecordError(f"{path}: line {number} has a condition '{word}' that is not NAME=VALUE, or is repeated")
        try:
            conditions[match["name"]] = float(match["value"])
        except ValueError:
            conditions[match["name"]] = match["value"]
    return conditions


def _figures(path, number, words):
    if CUT.fullmatch(words):
        raise RecordError(f"{path}: line {number} lost figures, since signoff prints only the first 30 of a bench")
    figures = {}
    for word in words.split(", "):
        match = FIGURE.fullmatch(word)
        if not match:
            raise RecordError(f"{path}: line {number} has '{word}', which is not NAME=NUMBER")
        if match["name"] in figures:
            raise RecordError(f"{path}: line {number} names {match['name']} twice")
        figures[match["name"]] = _value(match)
    return figures


def read_record(path):
    """(bench, corner, conditions, figures) of every bench line of a record.

    Comment lines, blank lines, signoff's row lines and its closing line are passed over. Any other line
    that is not a bench's figures fails, a failed run's line among them.
    """
    found = []
    for number, text in enumerate(_lines(path), start=1):
        text = text.rstrip()
        if not text or text.startswith("#") or ROW_LINE.fullmatch(text) or CLOSING_LINE.fullmatch(text):
            continue
        match = LABEL.fullmatch(text)
        if not match:
            raise RecordError(f"{path}: line {number} cannot be parsed: {text[:80]}")
        conditions = _conditions(path, number, match["conditions"])
        found.append(Line(match["bench"], match["corner"], conditions, _figures(path, number, match["figures"])))
    if not found:
        raise RecordError(f"{path}: no bench line")
    return found


def made_by(path):
    """The make target and the netlist that the record's first line names."""
    first = _lines(path)[0]
    match = HEADER.fullmatch(first.rstrip())
    netlists = NETLIST.findall(match["about"]) if match else []
    if not netlists:
        raise RecordError(f"{path}: the first line is not '# made by make TARGET: ..., extracted core' (or schematic core)")
    return match["target"], netlists[-1]


def level_dbm(word):
    """Input level of a figure name's level word: m40 is -40 dBm, m22p5 is -22.5 dBm, 3 is +3 dBm."""
    match = re.fullmatch(r"(m?)(\d+)(?:p(\d+))?", word)
    if not match:
        raise RecordError(f"'{word}' is not a level such as m40 or m22p5")
    magnitude = float(f"{match[2]}.{match[3] or 0}")
    return -magnitude if match[1] else magnitude


def number(line, name):
    """The single number printed as NAME on a line."""
    if name not in line.figures:
        raise RecordError(f"{line.bench} {line.corner} has no figure {name}")
    value = line.figures[name]
    if not isinstance(value, float):
        raise RecordError(f"{line.bench} {line.corner} has {name}={value}, not a single number")
    return value


def indexed(line, pattern, key):
    """(key, figure) pairs, sorted, for the figures whose names fully match pattern; its group is the key."""
    pairs = {}
    for name in line.figures:
        match = re.fullmatch(pattern, name)
        if not match:
            continue
        index = key(match[1])
        if index in pairs:
            raise RecordError(f"{line.bench} {line.corner} has two figures for {index} in {pattern}")
        pairs[index] = number(line, name)
    return sorted(pairs.items())
