"""Device contributions to the IF noise density in each held LO state, grouped by block."""

import math
import os
import re
import sys
from pathlib import Path

from gaymix import tone

STATES = ("a", "b")
TOP_COUNT = 3
SUM_TOLERANCE = 1e-3  # device powers against onoise_spectrum squared
POLY_TOLERANCE = 0.05

# Ordered: the first pattern that matches an instance path names its block
GROUPS = (
    ("injection", "injection legs (R_inj and their PMOS)", r"xdut\.xcore\.xpair\.x[mr]i\w+"),
    ("gm_pair", "gm_pair (M0 to M2, R_T)", r"xdut\.xcore\.x(pair|term)\..+"),
    ("quad", "quad (M3 to M6, R_LO)", r"xdut\.xcore\.x(quad|loterm)\..+"),
    ("load_pmos", "load PMOS", r"xdut\.xcore\.xload\.xm[78]"),
    ("load_rs", "load R_S, PMOS degeneration", r"xdut\.xcore\.xload\.xrs\d+"),
    ("load_rl", "load R_L", r"xdut\.xcore\.xload\.xrl\d+"),
    ("cmfb_ota", "CMFB OTA", r"xdut\.xcore\.xload\.xm(9|1[0-4])"),
    ("ifbuf", "ifbuf", r"xdut\.xbuf[pn]\..+"),
    ("bias", "bias", r"xdut\.xbias\..+"),
    ("rf_source_tmatch", "RF source and T-match", r"rsrf[pn]|xtm\..+"),
    ("lo_source_lmatch", "LO source and L-match", r"rslo[pn]|xlm\..+"),
    ("if_load", "IF load, 1 kohm", r"rl[pn]"),
    ("trim_pins", "trim pin resistors", r"rt\d"),
)

# Elements inside the kit's subcircuits, folded into the instance that holds them
KIT_INTERNAL = re.compile(r"msky130_fd_pr__\w+|rbody|rhead")
SEPARATORS = "._"


class NoiseSplitError(ValueError):
    pass


def read_point(path, frequency=tone.IF_HZ):
    """Every vector of a wrdata file at one frequency, as {name: value}."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseSplitError(f"{path}: cannot read ({error.strerror or error})") from None
    if len(lines) < 2:
        raise NoiseSplitError(f"{path}: needs a header line and at least one data row")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency":
        raise NoiseSplitError(f"{path}: first column is '{header[0]}', not frequency")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise NoiseSplitError(f"{path}: line {number} has {len(fields)} fields, the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseSplitError(f"{path}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseSplitError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)

    matches = [row for row in rows if math.isclose(row[0], frequency, rel_tol=1e-9)]
    if len(matches) != 1:
        raise NoiseSplitError(f"{path}: {len(matches)} rows at {frequency:g} Hz, need one")

    # wrdata repeats the scale column, and no other name may repeat
    point = {}
    for name, value in zip(header, matches[0]):
        if name in point and point[name] != value:
            raise NoiseSplitError(f"{path}: vector '{name}' appears twice with different values")
        point[name] = value
    return point


def instance_name(vector):
    """The netlist instance behind a device total, such as xdut.xcore.xpair.xm1 or rsrfp."""
    body = vector[len("onoise") + 1:]
    if re.match(r"[a-z]\.", body):
        body = body[2:]
    parts = body.split(".")
    if len(parts) > 1 and KIT_INTERNAL.fullmatch(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def device_powers(point):
    """Output noise power density in V^2/Hz of each instance, and the total."""
    if "onoise_spectrum" not in point:
        raise NoiseSplitError("no onoise_spectrum vector")
    total = point["onoise_spectrum"] ** 2
    names = {name for name in point if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise NoiseSplitError("no per-device onoise vectors")

    # A generator's vector extends its device's name after a separator
    def is_generator(name):
        return any(name[:index] in names for index, letter in enumerate(name) if letter in SEPARATORS)

    powers = {}
    for name in sorted(names):
        if is_generator(name):
            continue
        value = point[name]
        if value < 0:
            raise NoiseSplitError(f"{name} is negative")
        instance = instance_name(name)
        powers[instance] = powers.get(instance, 0.0) + value**2

    if total <= 0:
        raise NoiseSplitError("onoise_spectrum is zero")
    if not math.isclose(sum(powers.values()), total, rel_tol=SUM_TOLERANCE):
        raise NoiseSplitError(f"device powers add to {sum(powers.values()):.6g} V^2/Hz, onoise_spectrum gives {total:.6g}")
    return powers, total


def group_of(instance):
    for group, _, pattern in GROUPS:
        if re.fullmatch(pattern, instance):
            return group
    raise NoiseSplitError(f"device '{instance}' belongs to no block of the grouping table")


def largest(values, count):
    """The `count` largest entries of {name: value}, largest first; equal values by name."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


def split(point):
    """Block shares and the largest devices, each as a percentage of the total power."""
    powers, total = device_powers(point)
    groups = {group: 0.0 for group, _, _ in GROUPS}
    for instance, power in powers.items():
        groups[group_of(instance)] += power
    return {
        "density_nv": 1e9 * math.sqrt(total),
        "groups": {group: 100 * power / total for group, power in groups.items()},
        "top": [(instance, 100 * power / total) for instance, power in largest(powers, TOP_COUNT)],
    }


def split_figures(folder):
    results = {state: split(read_point(Path(folder) / f"noise_split_{state}.txt")) for state in STATES}
    figures = {}
    for state, result in results.items():
        figures[f"density_{state}_nv"] = result["density_nv"]
        for group, share in result["groups"].items():
            figures[f"share_{state}_{group}_pct"] = share
        for rank, (_, share) in enumerate(result["top"], start=1):
            figures[f"top{rank}_{state}_pct"] = share

    # Table for the record
    title = "share of the output noise power at 264 MHz"
    width = max([len(title)] + [len(label) for _, label, _ in GROUPS])
    lines = [f"{title:{width}}" + "".join(f"  {'state ' + state:>10}" for state in STATES)]
    for group, label, _ in GROUPS:
        lines.append(f"{label:{width}}" + "".join(f"  {results[state]['groups'][group]:8.3f} %" for state in STATES))
    lines.append(f"{'total density, nV/sqrt(Hz)':{width}}" + "".join(f"  {results[state]['density_nv']:10.3f}" for state in STATES))
    for state, result in results.items():
        ranking = ", ".join(f"{instance} {share:.2f} %" for instance, share in result["top"])
        lines.append(f"largest devices, state {state}: {ranking}")
    return figures, lines


def poly_noise_ratio(poly, plain):
    """(onoise x inoise) of the kit resistor over that of a plain one, each driven by a current source.

    For a resistor of impedance Z the product is 4kT Re(Z)/|Z|, whatever its value,
    so the ratio is 1 when the kit resistor makes its thermal noise and 0 when it is silent.
    """
    products = []
    for point in (poly, plain):
        for name in ("onoise_spectrum", "inoise_spectrum"):
            if name not in point:
                raise NoiseSplitError(f"no {name} vector")
            if not point[name] >= 0:
                raise NoiseSplitError(f"{name} is negative")
        products.append(point["onoise_spectrum"] * point["inoise_spectrum"])
    if products[1] == 0:
        raise NoiseSplitError("the plain resistor gives no noise")
    return products[0] / products[1]


def poly_figures(folder):
    ratio = poly_noise_ratio(read_point(Path(folder) / "poly_noise.txt"), read_point(Path(folder) / "plain_noise.txt"))
    if abs(ratio - 1) > POLY_TOLERANCE:
        raise NoiseSplitError(f"res_high_po gives {ratio:.4g} of a plain resistor's thermal noise in .noise")
    return {"poly_noise_ratio": ratio}, []


BENCHES = {"noise_split": split_figures, "poly_noise": poly_figures}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m gaymix.noise_split {{{','.join(BENCHES)}}}")
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set: the deck's run folder is unknown")
    try:
        figures, lines = BENCHES[argv[0]](Path(os.environ["SIGNOFF_DIR"]))
    except NoiseSplitError as error:
        sys.exit(str(error))
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
