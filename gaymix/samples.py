"""Mean and standard deviation of one printed figure over a bench's mismatch samples."""

import math
import re
import sys
from pathlib import Path

LOG = "run.log"


class SampleError(ValueError):
    pass


def figure(text, name, source="log"):
    """The one value printed as `name = number` in a run's log, where .meas may add its window after it."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise SampleError(f"{source}: {name} is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise SampleError(f"{source}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise SampleError(f"{source}: {name} = {found[0]} is not finite")
    return value


def summary(values):
    """Mean and standard deviation (n - 1 in the divisor) of at least two values."""
    if len(values) < 2:
        raise SampleError(f"{len(values)} values, need at least two for a standard deviation")
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, deviation


def runs_by_value(folder, parameter):
    """{place: {value: run folder}} of the run folders that signoff sim --at parameter=... writes.

    A place is the corner with any further sweep in the folder's name, such as
    ss_cold vdd=1.71 for ss_cold_tsettle_34n_vdd_1.71.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder}: no such folder")
    places = {}
    for path in folder.iterdir():
        match = re.fullmatch(rf"(\w+?)_{re.escape(parameter)}_([^_]+)((?:_[a-z]+_[^_]+)*)", path.name)
        if match and path.is_dir():
            places.setdefault(match[1] + match[3].replace("_vdd_", " vdd="), {})[match[2]] = path
    if not places:
        raise SampleError(f"{folder}: no run folder at any {parameter}")
    return places


def sample_values(folder, name, count):
    """The figure from each run folder below folder, which must hold exactly count runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder}: no such folder")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if len(runs) != count:
        raise SampleError(f"{folder}: {len(runs)} runs, expected {count}")
    values = []
    for run in runs:
        log = run / LOG
        if not log.is_file():
            raise SampleError(f"{run}: no {LOG}")
        values.append(figure(log.read_text(errors="replace"), name, str(log)))
    return values


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m gaymix.samples RUN_FOLDER FIGURE COUNT")
    folder, name, count = argv
    try:
        values = sample_values(folder, name, int(count))
        mean, deviation = summary(values)
    except (SampleError, ValueError) as error:
        sys.exit(f"samples: {error}")
    print(f"# {name} over {len(values)} samples: mean={mean:.5g}, standard deviation={deviation:.5g} (n - 1 in the divisor)")


if __name__ == "__main__":
    main(sys.argv[1:])
