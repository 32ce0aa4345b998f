"""Error budget of the trimmed gain spread, from a sign-off run's trim bench and rows."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gaymix.trim_bench import NOMINAL_GAIN_DB, TRIM_TEMP, TRIM_VDD

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gaymix.limits.toml"
SCHEMATIC_RECORD = ROOT / "runs" / "schematic.txt"
SIGNOFF_FOLDER = Path("build/signoff/gaymix")

SAME_SEARCH_DB = 0.01  # cold and hot places of one process search under the same conditions
CLOSURE_DB = 0.01
COPY_DB = 1e-4  # values.csv against the log, both printed to about 6 figures
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOG_LINE = re.compile(r"(\w+) = (\S+)")
SEARCH_NAME = re.compile(r"search_code(\d+)_db")
MISMATCH_PLACE = re.compile(r"(\S+) temp=(\S+) vdd=(\S+), 3sigma of (\d+) samples")


class BudgetError(Exception):
    pass


@dataclass
class Place:
    corner: str
    vdd: float
    code: int
    search: dict  # code -> gain in dB at 27 C and 1.8 V
    gain: float
    spread: float


@dataclass
class ProcessTerm:
    process: str
    corners: list
    code: int
    process_db: float
    residual_db: float
    agreement_db: float  # largest difference of the search figures between its places


@dataclass
class CornerTerm:
    corner: str
    process: str
    temp: float
    code: int
    span_db: float
    temperature_db: float


@dataclass
class MismatchTerm:
    place: str
    samples: int
    low_db: float
    high_db: float


@dataclass
class Closure:
    corner: str
    vdd: float
    residual_db: float
    temperature_db: float
    supply_db: float
    measured_db: float

    @property
    def sum_db(self):
        return self.residual_db + self.temperature_db + self.supply_db

    @property
    def difference_db(self):
        return self.sum_db - self.measured_db


@dataclass
class Budget:
    processes: dict
    corners: list
    mismatch: list
    schematic_db: float
    extracted_db: float
    closures: list
    record: Path
    supply: tuple  # low and high supply end in V

    @property
    def extraction_db(self):
        return self.schematic_db - self.extracted_db


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path, what):
    if not path.is_file():
        raise BudgetError(f"{path}: missing ({what})")
    return path.read_text()


# LIMITS

def as_list(value):
    return list(value) if isinstance(value, list) else [value]


def read_limits(path):
    try:
        limits = tomllib.loads(read_text(path, "limits file"))
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None

    corners = []
    for corner in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise BudgetError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
        corners.append(corner)
    if not corners:
        raise BudgetError(f"{path}: no [[corner]] entries")

    rows = {}
    for spec in limits.get("spec", []):
        if spec.get("name") in rows:
            raise BudgetError(f"{path}: row {spec['name']} twice")
        rows[spec.get("name")] = spec
    for name in ("gain_spread", "gain_spread_mismatch"):
        if name not in rows:
            raise BudgetError(f"{path}: no row {name}")

    supply = sorted(set(as_list(rows["gain_spread"].get("at", {}).get("vdd", []))))
    if len(supply) != 2:
        raise BudgetError(f"{path}: gain_spread must be at two supply ends, has {supply}")

    mismatch = rows["gain_spread_mismatch"]
    at = mismatch.get("at", {})
    if "temp" not in at or "vdd" not in at or "samples" not in mismatch:
        raise BudgetError(f"{path}: gain_spread_mismatch needs samples and temp and vdd in its at")
    mismatch_places = [(float(temp), float(vdd)) for temp in as_list(at["temp"]) for vdd in as_list(at["vdd"])]
    return corners, supply, mismatch_places, int(mismatch["samples"])


# TRIM BENCH LOGS

def read_log(path):
    figures = {}
    for index, line in enumerate(read_text(path, "trim bench log").splitlines(), 1):
        if not line.strip():
            continue
        match = LOG_LINE.fullmatch(line.strip())
        if not match:
            raise BudgetError(f"{path}:{index}: not a 'name = value' line: {line!r}")
        name, text = match.groups()
        if name in figures:
            raise BudgetError(f"{path}: {name} printed twice")
        figures[name] = number(text, f"{path}:{index}")
    return figures


def read_place(folder, corner, vdd):
    path = folder / "spec" / "trim" / f"{corner}_vdd_{vdd:g}" / "command.log"
    figures = read_log(path)
    for name in ("code", "gain_db", "spread_db", "search_code3_db"):
        if name not in figures:
            raise BudgetError(f"{path}: no {name}")

    code = figures["code"]
    if code != int(code) or not 0 <= code <= 7:
        raise BudgetError(f"{path}: code {code:g} is not a trim code")
    code = int(code)
    search = {int(SEARCH_NAME.fullmatch(name).group(1)): value
              for name, value in figures.items() if SEARCH_NAME.fullmatch(name)}
    if code not in search:
        raise BudgetError(f"{path}: code {code} chosen but no search_code{code}_db")
    return Place(corner, vdd, code, search, figures["gain_db"], figures["spread_db"])


# SIGN-OFF ROWS

def read_values(path):
    reader = csv.reader(io.StringIO(read_text(path, "sign-off figures"), newline=""))
    if next(reader, None) != VALUES_HEADER:
        raise BudgetError(f"{path}: first line is not {','.join(VALUES_HEADER)}")
    rows = []
    for fields in reader:
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise BudgetError(f"{path}:{reader.line_num}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        rows.append((reader.line_num, *fields))
    return rows


def figures_of(rows, path, row, where=None):
    found = []
    for line, name, place, text, unit, _ in rows:
        if name != row or (where is not None and place != where):
            continue
        if unit != "dB":
            raise BudgetError(f"{path}:{line}: {row} in {unit!r}, not dB")
        found.append((place, number(text, f"{path}:{line}")))
    return found


def one_figure(rows, path, row, where):
    found = figures_of(rows, path, row, where)
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} figures of {row} at {where}, not one")
    return found[0][1]


def mismatch_terms(rows, path, places, samples):
    by_place = {}
    for place, value in figures_of(rows, path, "gain_spread_mismatch"):
        by_place.setdefault(place, []).append(value)

    found = {}
    for place, values in by_place.items():
        match = MISMATCH_PLACE.fullmatch(place)
        if not match:
            raise BudgetError(f"{path}: gain_spread_mismatch place {place!r} not understood")
        key = (number(match.group(2), f"{path}: {place!r}"), number(match.group(3), f"{path}: {place!r}"))
        found.setdefault(key, []).append((place, values, int(match.group(4))))

    terms = []
    for temp, vdd in places:
        matches = found.get((temp, vdd), [])
        if len(matches) != 1:
            raise BudgetError(f"{path}: {len(matches)} gain_spread_mismatch places at {temp:g} C and {vdd:g} V, not one")
        place, values, count = matches[0]
        if len(values) != 2:
            raise BudgetError(f"{path}: {len(values)} gain_spread_mismatch figures at {place!r}, not two")
        if count != samples:
            raise BudgetError(f"{path}: {place!r} has {count} samples, the row asks for {samples}")
        terms.append(MismatchTerm(place.split(",")[0], count, min(values), max(values)))
    return terms


# RECORDED SCHEMATIC RUN

def schematic_gain(path):
    lines = [line for line in read_text(path, "schematic record").splitlines() if line.startswith("mixer tt:")]
    if len(lines) != 1:
        raise BudgetError(f"{path}: {len(lines)} 'mixer tt:' lines, not one")
    figures = {}
    for pair in lines[0].split(":", 1)[1].split(","):
        name, equals, text = pair.strip().partition("=")
        if not equals:
            raise BudgetError(f"{path}: {pair.strip()!r} in the mixer tt line is not name=value")
        if name in figures:
            raise BudgetError(f"{path}: {name} twice in the mixer tt line")
        figures[name] = text
    if "gain_db" not in figures:
        raise BudgetError(f"{path}: no gain_db in the mixer tt line")
    return number(figures["gain_db"], f"{path}: mixer tt gain_db")


# TERMS

def process_terms(corners, places):
    terms = {}
    for process in dict.fromkeys(corner["process"] for corner in corners):
        names = [corner["name"] for corner in corners if corner["process"] == process]
        own = [place for place in places if place.corner in names]
        codes = {place.code for place in own}
        if len(codes) != 1:
            chosen = ", ".join(f"{place.corner} {place.vdd:g} V code {place.code}" for place in own)
            raise BudgetError(f"{process}: one search at {TRIM_TEMP:g} C and {TRIM_VDD:g} V but different codes ({chosen})")
        code = codes.pop()

        agreement = 0.0
        for searched in sorted({3, code}):
            figures = [place.search[searched] for place in own]
            agreement = max(agreement, max(figures) - min(figures))
            if max(figures) - min(figures) > SAME_SEARCH_DB:
                listed = ", ".join(f"{place.corner} {place.vdd:g} V {place.search[searched]:.5f} dB" for place in own)
                raise BudgetError(f"{process}: search_code{searched}_db differs by more than {SAME_SEARCH_DB} dB "
                                  f"between places of the same run conditions ({listed})")

        def mean(searched):
            return sum(place.search[searched] for place in own) / len(own)

        terms[process] = ProcessTerm(process, names, code, mean(3) - NOMINAL_GAIN_DB, mean(code) - NOMINAL_GAIN_DB,
                                     agreement)
    return terms


def budget(folder, limits=LIMITS, record=SCHEMATIC_RECORD):
    folder, record = Path(folder), Path(record)
    corners, (low, high), mismatch_places, samples = read_limits(Path(limits))
    values_path = folder / "spec" / "values.csv"
    rows = read_values(values_path)

    ends = {}
    for corner in corners:
        ends[corner["name"]] = (read_place(folder, corner["name"], low), read_place(folder, corner["name"], high))
    processes = process_terms(corners, [place for pair in ends.values() for place in pair])

    # Supply and temperature at each corner
    corner_terms = []
    for corner in corners:
        at_low, at_high = ends[corner["name"]]
        code = at_low.code
        trimmed = (at_low.search[code] + at_high.search[code]) / 2
        corner_terms.append(CornerTerm(corner["name"], corner["process"], float(corner["temp"]), code,
                                       at_high.gain - at_low.gain, (at_low.gain + at_high.gain) / 2 - trimmed))

    # Closure against each place's spread
    closures = []
    for corner, term in zip(corners, corner_terms):
        for place, sign in zip(ends[corner["name"]], (-1, 1)):
            copied = one_figure(rows, values_path, "gain_spread", f"{place.corner} vdd={place.vdd:g}")
            if abs(copied - place.spread) > COPY_DB:
                raise BudgetError(f"{values_path}: gain_spread at {place.corner} vdd={place.vdd:g} is {copied:g} dB, "
                                  f"the trim log's spread_db {place.spread:g} dB")
            closures.append(Closure(place.corner, place.vdd, processes[corner["process"]].residual_db,
                                    term.temperature_db, sign * term.span_db / 2, place.spread))
    missed = [closure for closure in closures if abs(closure.difference_db) > CLOSURE_DB]
    if missed:
        listed = "; ".join(f"{closure.corner} {closure.vdd:g} V sums to {closure.sum_db:+.4f} dB against "
                           f"{closure.measured_db:+.4f} dB" for closure in missed)
        raise BudgetError(f"terms do not add to the measured spread within {CLOSURE_DB} dB: {listed}")

    return Budget(processes, corner_terms, mismatch_terms(rows, values_path, mismatch_places, samples),
                  schematic_gain(record), one_figure(rows, values_path, "function_tt", "tt"), closures, record,
                  (low, high))


# REPORT

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def signed(value, digits=4):
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def render(result):
    out = ["# Gain spread budget", "",
           f"Terms of the trimmed gain spread in dB on the extracted core, against the nominal gain of "
           f"{NOMINAL_GAIN_DB:g} dB. The code is chosen at {TRIM_TEMP:g} C and {TRIM_VDD:g} V and held at "
           f"the corner. The supply term is at the corner's temperature, and the temperature term is the mean "
           f"of the two supply ends less the trimmed gain at {TRIM_TEMP:g} C and {TRIM_VDD:g} V.", ""]

    low, high = result.supply
    lines = []
    for term in result.corners:
        process = result.processes[term.process]
        lines.append([term.corner, term.process, f"{term.temp:g}", str(term.code), signed(process.process_db),
                      signed(process.residual_db), f"±{abs(term.span_db) / 2:.4f}", signed(term.span_db),
                      signed(term.temperature_db)])
    out += [table(["corner", "process", "temp, C", "code", "process term", "trim step residual",
                   "supply, half span", f"supply, span {low:g} to {high:g} V", "temperature"], lines), ""]

    out += ["Mismatch, the gain_spread_mismatch row (3 sigma about the mean of the samples):", ""]
    out += [table(["place", "samples", "low", "high", "mean", "3 sigma"],
                  [[term.place, str(term.samples), signed(term.low_db), signed(term.high_db),
                    signed((term.low_db + term.high_db) / 2), f"{(term.high_db - term.low_db) / 2:.4f}"]
                   for term in result.mismatch]), ""]

    out += ["Extraction at tt, code 3:", ""]
    out += [table(["schematic gain", "extracted gain", "schematic less extracted"],
                  [[f"{result.schematic_db:.4f}", f"{result.extracted_db:.4f}", signed(result.extraction_db)]]), ""]
    out += [f"The extraction term comes from a recorded run outside CI. Its schematic gain is the mixer tt line "
            f"of {shown(result.record)}, and its extracted gain is this sign-off run's function_tt figure.", ""]

    out += ["Closure at each corner and supply end:", ""]
    out += [table(["corner", "vdd, V", "trim step residual", "temperature", "supply", "sum", "measured spread",
                   "difference"],
                  [[closure.corner, f"{closure.vdd:g}", signed(closure.residual_db),
                    signed(closure.temperature_db), signed(closure.supply_db), signed(closure.sum_db),
                    signed(closure.measured_db), signed(closure.difference_db, 5)] for closure in result.closures]),
            ""]

    # Notes
    notes = []
    shared = [term for term in result.processes.values() if len(term.corners) > 1]
    for term in shared:
        notes.append(f"{term.process} searches at {TRIM_TEMP:g} C and {TRIM_VDD:g} V in each of its places "
                     f"({', '.join(term.corners)}), under the same conditions. The search figures agree within "
                     f"{term.agreement_db:.5f} dB, so one process term and one residual stand for {term.process}.")
    for term in result.corners:
        if math.isclose(term.temp, TRIM_TEMP):
            notes.append(f"{term.corner} sits at {TRIM_TEMP:g} C, so its temperature term is only the gain's "
                         f"curvature over the supply.")
    notes.append("Each place's spread is the trim step residual plus the temperature term plus half the supply "
                 "span, signed by the supply end. The process term is inside the residual, which is what the trim "
                 "leaves of it.")
    notes.append("Mismatch and extraction stand outside the closure. The mismatch row holds tt's samples, and the "
                 "extraction is in both the trimmed gain and the nominal gain.")
    out += [f"- {note}" for note in notes]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaymix.budget")
    parser.add_argument("folder", nargs="?", type=Path, default=SIGNOFF_FOLDER, help="sign-off run of gaymix")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--schematic-record", type=Path, default=SCHEMATIC_RECORD)
    args = parser.parse_args(argv)
    try:
        result = budget(args.folder, args.limits, args.schematic_record)
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    print(render(result))


if __name__ == "__main__":
    main()
