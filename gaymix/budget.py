"""Error budget of the trimmed gain spread, from a sign-off run, the temperature run and the codes record."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gaymix.records import RecordError, indexed, made_by, read_record
from gaymix.trim_bench import NOMINAL_GAIN_DB, TRIM_TEMP, TRIM_VDD

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gaymix.limits.toml"
SCHEMATIC_RECORD = ROOT / "runs" / "schematic.txt"
CODES_RECORD = ROOT / "runs" / "codes.txt"
SIGNOFF_FOLDER = Path("build/signoff/gaymix")
TEMPERATURE_FOLDER = Path("build/temperature")

SAME_SEARCH_DB = 0.01  # runs that search under the same conditions must agree this closely
CLOSURE_DB = 0.01
COPY_DB = 1e-4  # values.csv against the log, both printed to about 6 figures
CODES = range(8)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOG_LINE = re.compile(r"(\w+) = (\S+)")
SEARCH_NAME = re.compile(r"search_code(\d+)_db")
SIGNOFF_POINT = "{corner}_vdd_{vdd:g}"
TEMPERATURE_POINT = re.compile(r"(\w+?)_temp_([^_]+)_vdd_([^_]+)")
MISMATCH_PLACE = re.compile(r"(\S+) temp=(\S+) vdd=(\S+), 3sigma of (\d+) samples")


class BudgetError(Exception):
    pass


@dataclass
class Place:
    corner: str
    temp: float
    vdd: float
    code: int
    search: dict  # code -> gain in dB at 27 C and 1.8 V
    gain: float
    spread: float = None  # printed by the sign-off run's trim bench


@dataclass
class ProcessTerm:
    process: str
    corners: list
    code: int
    process_db: float  # gain at code 3, 27 C and 1.8 V less the nominal gain
    residual_db: float  # the same at the chosen code
    agreement_db: float  # largest difference of the search figures between its places
    steps_from: str  # corner of the codes record
    step_db: float
    step_codes: tuple

    @property
    def half_step_db(self):
        return self.step_db / 2


@dataclass
class CornerTerm:
    corner: str
    process: str
    temp: float
    code: int
    runs_from: str  # corner of the temperature run
    supply_db: dict  # vdd -> gain at 27 C less the gain at 27 C and 1.8 V
    temperature_db: dict  # vdd -> gain at the corner's temperature less the gain at 27 C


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
    supply_db: float
    temperature_db: float
    measured_db: float

    @property
    def sum_db(self):
        return self.residual_db + self.supply_db + self.temperature_db

    @property
    def difference_db(self):
        return self.sum_db - self.measured_db

    @property
    def closes(self):
        return abs(self.difference_db) <= CLOSURE_DB


@dataclass
class Budget:
    processes: dict
    corners: list
    mismatch: list
    schematic_db: float
    extracted_db: float
    closures: list
    record: Path
    codes_record: Path
    supply: tuple  # low and high supply end in V

    @property
    def extraction_db(self):
        return self.schematic_db - self.extracted_db

    @property
    def open_places(self):
        return [closure for closure in self.closures if not closure.closes]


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


def stand_in(corner, available, corners, what):
    """The corner itself where it was run, or else the one run corner of the same process, res and cap."""
    if corner["name"] in available:
        return corner["name"]
    kind = [corner.get(key) for key in ("process", "res", "cap")]
    same = [other["name"] for other in corners
            if other["name"] in available and [other.get(key) for key in ("process", "res", "cap")] == kind]
    if len(same) != 1:
        raise BudgetError(f"{what} has {len(same)} corners of {corner['name']}'s process, res and cap "
                          f"({', '.join(same) or 'none'}), not one")
    return same[0]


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


def read_point(path, corner, temp, vdd, wanted=("code", "gain_db", "search_code3_db")):
    figures = read_log(path)
    for name in wanted:
        if name not in figures:
            raise BudgetError(f"{path}: no {name}")

    code = figures["code"]
    if code != int(code) or code not in CODES:
        raise BudgetError(f"{path}: code {code:g} is not a trim code")
    code = int(code)
    search = {int(SEARCH_NAME.fullmatch(name).group(1)): value
              for name, value in figures.items() if SEARCH_NAME.fullmatch(name)}
    if code not in search:
        raise BudgetError(f"{path}: code {code} chosen but no search_code{code}_db")
    return Place(corner, temp, vdd, code, search, figures["gain_db"], figures.get("spread_db"))


def read_place(folder, corner, vdd):
    path = folder / "spec" / "trim" / SIGNOFF_POINT.format(corner=corner["name"], vdd=vdd) / "command.log"
    return read_point(path, corner["name"], float(corner["temp"]), vdd,
                      ("code", "gain_db", "spread_db", "search_code3_db"))


def temperature_points(folder):
    """(corner, temp, vdd) -> Place of every trim run below the temperature run's folders."""
    if not folder.is_dir():
        raise BudgetError(f"{folder}: missing (temperature run, make temperature)")
    points = {}
    for run in sorted(folder.glob("*/spec/trim/*")):
        match = TEMPERATURE_POINT.fullmatch(run.name)
        if not match or not run.is_dir():
            raise BudgetError(f"{run}: not a CORNER_temp_T_vdd_V run folder")
        key = (match[1], number(match[2], str(run)), number(match[3], str(run)))
        if key in points:
            raise BudgetError(f"{run}: {match[1]} at {key[1]:g} C and {key[2]:g} V is run twice")
        points[key] = read_point(run / "command.log", *key)
    if not points:
        raise BudgetError(f"{folder}: no trim run folders (*/spec/trim/*)")
    return points


def temperature_point(points, corner, temp, vdd, folder):
    for (name, at_temp, at_vdd), place in points.items():
        if name == corner and math.isclose(at_temp, temp) and math.isclose(at_vdd, vdd):
            return place
    raise BudgetError(f"{folder}: no trim run of {corner} at {temp:g} C and {vdd:g} V")


def same_search(place, other, codes, what):
    for code in codes:
        if code not in other.search:
            raise BudgetError(f"{what}: no search_code{code}_db at {other.corner} {other.temp:g} C {other.vdd:g} V")
        if abs(place.search[code] - other.search[code]) > SAME_SEARCH_DB:
            raise BudgetError(f"{what}: search_code{code}_db is {other.search[code]:.5f} dB at {other.corner} "
                              f"{other.temp:g} C {other.vdd:g} V against {place.search[code]:.5f} dB in the sign-off "
                              f"run, more than {SAME_SEARCH_DB} dB apart, so the runs are not of one netlist")


# CODES RECORD

def code_steps(path):
    """corner -> gains at codes 0 to 7, at 27 C and 1.8 V, from the record of make codes."""
    try:
        target, netlist = made_by(path)
        if target != "codes" or netlist != "extracted core":
            raise BudgetError(f"{path}: made by make {target} on the {netlist}, not by make codes on the extracted core")
        gains = {}
        for line in read_record(path):
            if line.bench != "codes":
                raise BudgetError(f"{path}: a line of bench {line.bench}, not codes")
            temp, vdd = line.conditions.get("temp"), line.conditions.get("vdd")
            if temp != TRIM_TEMP or vdd != TRIM_VDD:
                raise BudgetError(f"{path}: codes {line.corner} at temp={temp} vdd={vdd}, "
                                  f"not at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
            if line.corner in gains:
                raise BudgetError(f"{path}: codes {line.corner} twice")
            found = dict(indexed(line, r"gain_code(\d+)_db", int))
            if sorted(found) != list(CODES):
                raise BudgetError(f"{path}: codes {line.corner} has gains at codes {sorted(found)}, not 0 to 7")
            gains[line.corner] = found
    except RecordError as error:
        raise BudgetError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
    return gains


def largest_step(gains):
    """(step in dB, lower code, upper code) of the largest step between adjacent codes."""
    steps = [(gains[code + 1] - gains[code], code, code + 1) for code in CODES[:-1]]
    return max(steps, key=lambda step: abs(step[0]))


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

def process_terms(corners, places, steps, codes_record):
    terms = {}
    for process in dict.fromkeys(corner["process"] for corner in corners):
        own_corners = [corner for corner in corners if corner["process"] == process]
        names = [corner["name"] for corner in own_corners]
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

        # Worst half step, from the codes record's line of this process
        steps_from = stand_in(own_corners[0], steps, corners, str(codes_record))
        for searched, gain in own[0].search.items():
            if abs(steps[steps_from][searched] - gain) > SAME_SEARCH_DB:
                raise BudgetError(f"{codes_record}: gain_code{searched}_db of {steps_from} is "
                                  f"{steps[steps_from][searched]:.5f} dB against the sign-off run's search "
                                  f"{gain:.5f} dB, more than {SAME_SEARCH_DB} dB apart, so the runs are not of one netlist")
        step, lower, upper = largest_step(steps[steps_from])

        def mean(searched):
            return sum(place.search[searched] for place in own) / len(own)

        terms[process] = ProcessTerm(process, names, code, mean(3) - NOMINAL_GAIN_DB, mean(code) - NOMINAL_GAIN_DB,
                                     agreement, steps_from, step, (lower, upper))
    return terms


def corner_terms(corners, ends, processes, points, folder):
    terms = []
    available = {name for name, _, _ in points}
    for corner in corners:
        runs_from = stand_in(corner, available, corners, str(folder))
        temp = float(corner["temp"])
        supply_db, temperature_db = {}, {}
        for place in ends[corner["name"]]:
            at_trim = temperature_point(points, runs_from, TRIM_TEMP, place.vdd, folder)
            at_corner = temperature_point(points, runs_from, temp, place.vdd, folder)
            for point in (at_trim, at_corner):
                if point.code != place.code:
                    raise BudgetError(f"{folder}: {point.corner} at {point.temp:g} C and {point.vdd:g} V holds code "
                                      f"{point.code}, the sign-off run's {corner['name']} code {place.code}")
                same_search(place, point, sorted({3, place.code}), str(folder))
            supply_db[place.vdd] = at_trim.gain - (NOMINAL_GAIN_DB + processes[corner["process"]].residual_db)
            temperature_db[place.vdd] = at_corner.gain - at_trim.gain
        terms.append(CornerTerm(corner["name"], corner["process"], temp, ends[corner["name"]][0].code, runs_from,
                                supply_db, temperature_db))
    return terms


def budget(folder, limits=LIMITS, record=SCHEMATIC_RECORD, temperature=TEMPERATURE_FOLDER, codes=CODES_RECORD):
    folder, record, temperature, codes = Path(folder), Path(record), Path(temperature), Path(codes)
    corners, supply, mismatch_places, samples = read_limits(Path(limits))
    values_path = folder / "spec" / "values.csv"
    rows = read_values(values_path)

    ends = {corner["name"]: [read_place(folder, corner, vdd) for vdd in supply] for corner in corners}
    for place in (place for pair in ends.values() for place in pair):
        copied = one_figure(rows, values_path, "gain_spread", f"{place.corner} vdd={place.vdd:g}")
        if abs(copied - place.spread) > COPY_DB:
            raise BudgetError(f"{values_path}: gain_spread at {place.corner} vdd={place.vdd:g} is {copied:g} dB, "
                              f"the trim log's spread_db {place.spread:g} dB")

    processes = process_terms(corners, [place for pair in ends.values() for place in pair], code_steps(codes), codes)
    terms = corner_terms(corners, ends, processes, temperature_points(temperature), temperature)

    # Closure against each place's spread
    closures = []
    for corner, term in zip(corners, terms):
        for place in ends[corner["name"]]:
            closures.append(Closure(place.corner, place.vdd, processes[corner["process"]].residual_db,
                                    term.supply_db[place.vdd], term.temperature_db[place.vdd], place.spread))

    return Budget(processes, terms, mismatch_terms(rows, values_path, mismatch_places, samples),
                  schematic_gain(record), one_figure(rows, values_path, "function_tt", "tt"), closures, record, codes,
                  tuple(supply))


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
    low, high = result.supply
    out = ["# Gain spread budget", "",
           f"Terms of the trimmed gain spread in dB on the extracted core, against the nominal gain of "
           f"{NOMINAL_GAIN_DB:g} dB. The code is chosen at {TRIM_TEMP:g} C and {TRIM_VDD:g} V and held at the "
           f"corner's supply and temperature.", "",
           f"The process and trim residual is the trimmed gain at {TRIM_TEMP:g} C and {TRIM_VDD:g} V less the "
           f"nominal gain, from the sign-off run's trim search. The trim residual of the budget is the worst half "
           f"step, half of the largest step between adjacent codes 0 to 7 at {TRIM_TEMP:g} C and {TRIM_VDD:g} V on "
           f"the process, taken from the codes record {shown(result.codes_record)} (make codes) rather than from the "
           f"trim search, which tries only the codes that it walks through.", "",
           f"The supply term is the trimmed gain at {TRIM_TEMP:g} C at one supply end less the trimmed gain at "
           f"{TRIM_TEMP:g} C and {TRIM_VDD:g} V. The temperature term is the trimmed gain at the corner's "
           f"temperature less the trimmed gain at {TRIM_TEMP:g} C, at the same supply end, process and code. Both "
           f"come from the temperature run (make temperature) and are given at each supply end, not averaged, so "
           f"that the terms of a place add up to its own spread.", ""]

    out += ["Trim residual by process:", ""]
    out += [table(["process", "code", "process, code 3", "process and trim residual", "largest step",
                   "between codes", "worst half step", "steps from"],
                  [[term.process, str(term.code), signed(term.process_db), signed(term.residual_db),
                    signed(term.step_db), f"{term.step_codes[0]} and {term.step_codes[1]}",
                    f"±{abs(term.half_step_db):.4f}", term.steps_from] for term in result.processes.values()]), ""]

    out += ["Supply and temperature by corner:", ""]
    out += [table(["corner", "process", "temp, C", "code", f"supply, {low:g} V", f"supply, {high:g} V",
                   f"temperature, {low:g} V", f"temperature, {high:g} V", "temperature run"],
                  [[term.corner, term.process, f"{term.temp:g}", str(term.code), signed(term.supply_db[low]),
                    signed(term.supply_db[high]), signed(term.temperature_db[low]), signed(term.temperature_db[high]),
                    term.runs_from] for term in result.corners]), ""]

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

    out += [f"Closure at each corner and supply end, against the sign-off run's gain_spread, within {CLOSURE_DB:g} dB:",
            ""]
    out += [table(["corner", "vdd, V", "process and trim residual", "supply", "temperature", "sum",
                   "measured spread", "difference"],
                  [[closure.corner, f"{closure.vdd:g}", signed(closure.residual_db), signed(closure.supply_db),
                    signed(closure.temperature_db), signed(closure.sum_db), signed(closure.measured_db),
                    signed(closure.difference_db, 5)] for closure in result.closures]), ""]
    for closure in result.open_places:
        out.append(f"{closure.corner} at {closure.vdd:g} V does not close: its terms add to {signed(closure.sum_db)} dB "
                   f"against a measured spread of {signed(closure.measured_db)} dB, {abs(closure.difference_db):.4f} dB "
                   f"apart.")
    if not result.open_places:
        out.append(f"Every place closes within {CLOSURE_DB:g} dB.")
    out.append("")

    # Notes
    notes = []
    for term in result.processes.values():
        if len(term.corners) > 1:
            notes.append(f"{term.process} searches at {TRIM_TEMP:g} C and {TRIM_VDD:g} V in each of its places "
                         f"({', '.join(term.corners)}), under the same conditions. The search figures agree within "
                         f"{term.agreement_db:.5f} dB, so one residual stands for {term.process}.")
    for term in result.corners:
        if term.runs_from != term.corner:
            notes.append(f"{term.corner} takes its temperature run from {term.runs_from}, which has the same process, "
                         f"res and cap, with the temperature and supply set by the run.")
    notes.append("The terms of a place add up to the temperature run's trimmed gain there less the nominal gain, so a "
                 "place closes when the temperature run repeats the sign-off run's gain. An open place points at runs "
                 "of different netlists or settings.")
    notes.append("Mismatch and extraction stand outside the closure. The mismatch row holds tt's samples, and the "
                 "nominal gain is taken on the extracted core, so the extraction moves it as much as the trimmed gain.")
    out += [f"- {note}" for note in notes]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaymix.budget")
    parser.add_argument("folder", nargs="?", type=Path, default=SIGNOFF_FOLDER, help="sign-off run of gaymix")
    parser.add_argument("--temperature", type=Path, default=TEMPERATURE_FOLDER, help="run of make temperature")
    parser.add_argument("--codes", type=Path, default=CODES_RECORD, help="record of make codes")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--schematic-record", type=Path, default=SCHEMATIC_RECORD)
    args = parser.parse_args(argv)
    try:
        result = budget(args.folder, args.limits, args.schematic_record, args.temperature, args.codes)
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    print(render(result))


if __name__ == "__main__":
    main()
