"""Writes the rows table of doc/datasheet_rows.md from a sign-off run and signoff/pending; the file is generated.

Run as: python3 scripts/datasheet_table.py [--spec build/signoff/gaymix/spec] [--config signoff/gaymix.toml]
        [--pending signoff/pending] [--out doc/datasheet_rows.md]
"""

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Netlist behind each bench's figures
CORE_BENCHES = {"mixer", "if_band", "trim", "s11", "stability", "op", "isolation", "noise"}
BIAS_BENCHES = {"startup"}
MODEL_BENCHES = {"model"}

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit"]
STATUS = re.compile(r"(?P<word>not measured|measured|met|missed)(?: on the schematic)?(?P<stretch> \(stretch\))?")
PIPE = re.compile(r"(?<!\\)\|")


class TableError(ValueError):
    pass


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror or error})") from None


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_config(path):
    """The configuration's name, its [[spec]] rows with those of its includes, and whether the core is drawn."""
    config = _toml(path)
    included = config.get("include", [])
    parts = [_toml(ROOT / name) for name in ([included] if isinstance(included, str) else included)] + [config]
    rows = [row for part in parts for row in part.get("spec", [])]
    drawn = any(cell.get("name") == "core" and cell.get("layout") for part in parts for cell in part.get("cell", []))
    return config.get("name", Path(path).stem), rows, drawn


def read_table(path):
    """Rows of signoff's table.md as dicts under its column names."""
    lines = [line for line in _text(path).split("\n") if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    split = [[cell.strip().replace(r"\|", "|") for cell in PIPE.split(line.strip())[1:-1]] for line in lines]
    header = split[0]
    if missing := [name for name in TABLE_COLUMNS if name not in header]:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, cells in enumerate(split[2:], start=3):
        if len(cells) != len(header) or not lines[number - 1].startswith("|"):
            raise TableError(f"{path}: line {number} has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """(where, value, unit) of every figure in signoff's values.csv, by row."""
    reader = csv.DictReader(_text(path).splitlines())
    if missing := [name for name in VALUES_COLUMNS if name not in (reader.fieldnames or [])]:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    values = {}
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: line {number} has the value {entry['value']!r}") from None
        values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def read_pending(path, name):
    """(row pattern, reason) of the open list's rows keyed NAME:spec or NAME:spec:ROW for this configuration."""
    found = []
    for number, line in enumerate(_text(path).split("\n"), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise TableError(f"{path}: line {number} has a key and no reason")
        parts = key.split(":")
        if len(parts) in (2, 3) and fnmatch.fnmatchcase(name, parts[0]) and parts[1] == "spec":
            found.append((parts[2] if len(parts) == 3 else "*", reason.strip()))
    return found


def source(row, drawn):
    bench = row.get("figure", "").split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in CORE_BENCHES:
        return "extracted core" if drawn else "schematic"
    if bench in BIAS_BENCHES:
        return "schematic"
    raise TableError(f"row {row.get('name')}: no netlist is known for the bench of its figure {row.get('figure')!r}")


def _agrees(worst, value):
    """Whether value prints as worst, to worst's last digit."""
    try:
        exponent = Decimal(worst).as_tuple().exponent
    except InvalidOperation:
        return False
    if not isinstance(exponent, int):
        return False
    return abs(float(worst) - value) <= 0.5 * 10.0**exponent * (1 + 1e-9)


def datasheet_rows(spec_folder, config_path, pending_path):
    """One dict a row: name, limit, worst, where, unit, source, status, pending."""
    name, configured, drawn = read_config(config_path)
    table = read_table(Path(spec_folder) / "table.md")
    values = read_values(Path(spec_folder) / "values.csv")
    pending = read_pending(pending_path, name)

    by_words = {}
    for row in configured:
        by_words.setdefault(row.get("about") or row["name"], []).append(row)
    if repeated := [words for words, rows in by_words.items() if len(rows) > 1]:
        raise TableError(f"{config_path}: rows share the words {repeated[0]!r}, so the table cannot tell them apart")
    if unknown := sorted(set(values) - {row["name"] for row in configured}):
        raise TableError(f"{spec_folder}/values.csv: rows {', '.join(unknown)} are not in {config_path}")

    found = []
    for entry in table:
        if entry["Row"] not in by_words:
            raise TableError(f"{spec_folder}/table.md: no row of {config_path} reads {entry['Row']!r}")
        row = by_words[entry["Row"]][0]
        status = STATUS.fullmatch(entry["Status"])
        if not status:
            raise TableError(f"{spec_folder}/table.md: row {row['name']} has the status {entry['Status']!r}")

        # The table's worst must be a figure of values.csv at the same place
        printed = values.get(row["name"], [])
        if entry["Worst"]:
            if not any(where == entry["Where"] and _agrees(entry["Worst"], value) for where, value, _ in printed):
                raise TableError(f"{spec_folder}: row {row['name']} has no value {entry['Worst']} at {entry['Where']} in values.csv")
        elif printed:
            raise TableError(f"{spec_folder}: row {row['name']} has values in values.csv and none in table.md")
        if any(unit != entry["Unit"] for _, _, unit in printed):
            raise TableError(f"{spec_folder}: row {row['name']} is in {entry['Unit']} in table.md and not in values.csv")

        reasons = [reason for pattern, reason in pending if fnmatch.fnmatchcase(row["name"], pattern)]
        found.append({
            "name": row["name"],
            "limit": entry["Limit"],
            "worst": entry["Worst"],
            "where": entry["Where"],
            "unit": entry["Unit"],
            "source": source(row, drawn),
            "status": status["word"] + (status["stretch"] or ""),
            "pending": "pending: " + " ".join(reasons) if reasons else "",
        })

    if absent := [row["name"] for row in configured if row["name"] not in {one["name"] for one in found}]:
        raise TableError(f"{spec_folder}/table.md lacks rows {', '.join(absent)}; a signoff sim run holds only its benches' rows")
    return found


def markdown(rows, spec_folder, pending_path, run=None):
    columns = [("Row", "name"), ("Limit", "limit"), ("Worst", "worst"), ("Where", "where"), ("Unit", "unit"),
               ("Source", "source"), ("Status", "status"), ("Pending", "pending")]
    lines = [
        f"Generated by scripts/datasheet_table.py from the sign-off run in {spec_folder}"
        + (f" ({run})" if run else "") + f" and from {pending_path}.",
        "",
        "| " + " | ".join(title for title, _ in columns) + " |",
        "|---" * len(columns) + "|",
    ]
    for row in rows:
        lines.append("| " + " | ".join(row[key].replace("|", r"\|") for _, key in columns) + " |")
    lines += [
        "",
        "The source is the netlist that the configuration simulates for the row's bench. signoff's own table calls "
        "every figure of this configuration \"on the schematic\", so the status leaves those words out.",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Rows table of the datasheet from a sign-off run")
    parser.add_argument("--spec", default="build/signoff/gaymix/spec", help="the run's spec folder")
    parser.add_argument("--config", default="signoff/gaymix.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", help="words that name the run, for the first line")
    parser.add_argument("--out", default="doc/datasheet_rows.md")
    args = parser.parse_args(argv)
    try:
        rows = datasheet_rows(args.spec, args.config, args.pending)
    except TableError as error:
        sys.exit(f"{args.out} not written: {error}")
    Path(args.out).write_text(markdown(rows, args.spec, args.pending, args.run))
    print(f"{args.out}: {len(rows)} rows from {args.spec}")


if __name__ == "__main__":
    main(sys.argv[1:])
