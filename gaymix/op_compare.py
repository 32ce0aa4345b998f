"""Op figures at two values of one deck parameter, corner by corner, from the run folders of signoff sim --at."""

import sys

from gaymix.bench import largest_changes, op_figures
from gaymix.samples import SampleError, runs_by_value

BOUND_MV = 1.0
BOUND_UA = 10.0


def compare(folder, parameter, value, reference):
    """(place, (mV, name), (uA, name)) of each place run at both values."""
    try:
        places = runs_by_value(folder, parameter)
    except SampleError as error:
        raise SystemExit(str(error)) from None

    rows = []
    for corner, runs in sorted(places.items()):
        missing = [wanted for wanted in (value, reference) if wanted not in runs]
        if missing:
            raise SystemExit(f"{folder}: {corner} has no run at {parameter}={missing[0]}")
        rows.append((corner, *largest_changes(op_figures(runs[value]), op_figures(runs[reference]))))
    return rows


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m gaymix.op_compare RUN_FOLDER PARAMETER VALUE REFERENCE")
    folder, parameter, value, reference = argv
    rows = compare(folder, parameter, value, reference)

    print(f"Op figures at {parameter}={value} against {parameter}={reference}, largest change:")
    print()
    print("| place | voltage, mV | figure | current, uA | figure |")
    print("|---|---|---|---|---|")
    for corner, (millivolts, volt_name), (microamps, amp_name) in rows:
        print(f"| {corner} | {millivolts:.4f} | {volt_name} | {microamps:.4f} | {amp_name} |")
    print()
    worst_mv = max(row[1][0] for row in rows)
    worst_ua = max(row[2][0] for row in rows)
    within = worst_mv <= BOUND_MV and worst_ua <= BOUND_UA
    verdict = "within" if within else "outside"
    count = f"{len(rows)} place" + "s" * (len(rows) != 1)
    print(f"{verdict} the bounds of {BOUND_MV:g} mV and {BOUND_UA:g} uA at {count} "
          f"(largest {worst_mv:.4f} mV and {worst_ua:.4f} uA)")
    if not within:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
