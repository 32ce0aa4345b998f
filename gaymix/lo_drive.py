"""Conversion gain at code 3 at the nominal LO drive and at a lower one, from the run folders of signoff sim --at lo_amp."""

import math
import sys

from gaymix.samples import SampleError, figure, runs_by_value

LIMIT_DB = 0.5
SOURCE_OHMS = 100.0  # two 50 ohm sources in antiphase
LOG = "post.log"


class DriveError(ValueError):
    pass


def available_dbm(amplitude):
    """Power available from the antiphase LO sources, each of this EMF amplitude in V, in dBm."""
    if amplitude <= 0:
        raise DriveError(f"lo_amp={amplitude:g} is not a positive amplitude")
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def compare(folder, nominal, reduced):
    """(corner, gain at nominal, gain at reduced) of each corner run at both amplitudes, in dB."""
    try:
        places = runs_by_value(folder, "lo_amp")
    except SampleError as error:
        raise DriveError(str(error)) from None

    rows = []
    for corner, runs in sorted(places.items()):
        gains = []
        for amplitude in (nominal, reduced):
            if amplitude not in runs:
                raise DriveError(f"{folder}: {corner} has no run at lo_amp={amplitude}")
            log = runs[amplitude] / LOG
            if not log.is_file():
                raise DriveError(f"{runs[amplitude]}: no {LOG}")
            try:
                gains.append(figure(log.read_text(errors="replace"), "gain_db", str(log)))
            except SampleError as error:
                raise DriveError(str(error)) from None
        rows.append((corner, *gains))
    return rows


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m gaymix.lo_drive RUN_FOLDER NOMINAL_LO_AMP REDUCED_LO_AMP")
    folder, nominal, reduced = argv
    try:
        levels = [available_dbm(float(amplitude)) for amplitude in (nominal, reduced)]
        rows = compare(folder, nominal, reduced)
    except (DriveError, ValueError) as error:
        sys.exit(f"lo_drive: {error}")

    at_nominal, at_reduced = (f"{round(level, 2) + 0.0:+.2f} dBm" for level in levels)
    print(f"Conversion gain at code 3 with the LO at {at_nominal} (lo_amp={nominal}) and at {at_reduced} "
          f"(lo_amp={reduced}) available:")
    print()
    print(f"| corner | gain at {at_nominal}, dB | gain at {at_reduced}, dB | difference, dB | against {LIMIT_DB:g} dB |")
    print("|---|---|---|---|---|")
    for corner, gain, lower in rows:
        verdict = "within" if abs(lower - gain) <= LIMIT_DB else "outside"
        print(f"| {corner} | {gain:.4f} | {lower:.4f} | {lower - gain:+.4f} | {verdict} |")
    print()

    outside = [(corner, lower - gain) for corner, gain, lower in rows if abs(lower - gain) > LIMIT_DB]
    for corner, difference in outside:
        print(f"{corner}: the gain at {at_reduced} is {difference:+.4f} dB from the gain at {at_nominal}, "
              f"outside {LIMIT_DB:g} dB")
    if outside:
        sys.exit(1)
    corner, gain, lower = max(rows, key=lambda row: abs(row[2] - row[1]))
    corners = f"{len(rows)} corner" + "s" * (len(rows) != 1)
    print(f"within {LIMIT_DB:g} dB of the gain at {at_nominal} at {corners} (largest {lower - gain:+.4f} dB at {corner})")


if __name__ == "__main__":
    main(sys.argv[1:])
