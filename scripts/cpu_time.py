"""Time of each ngspice run under a sign-off build folder, from its deck's and log's file times."""

import sys
from pathlib import Path


def runs(folder):
    """(seconds, deck) for each deck that has a log beside it."""
    found = []
    for deck in sorted(Path(folder).rglob("*.sp")):
        log = deck.with_suffix(".log")
        if log.is_file():
            found.append((log.stat().st_mtime - deck.stat().st_mtime, deck))
    return found


def main(argv):
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        sys.exit("usage: cpu_time.py BUILD_FOLDER (a folder that signoff wrote)")
    found = runs(argv[0])
    if not found:
        sys.exit(f"no ngspice deck with a log under {argv[0]}")
    total = sum(seconds for seconds, _ in found)
    print(f"ngspice runs: {len(found)}, {total:.0f} s in all (single-threaded; wall time of each run, from its deck and log times)")
    for seconds, deck in sorted(found, reverse=True)[:8]:
        print(f"  {seconds:7.1f} s  {deck}")


if __name__ == "__main__":
    main(sys.argv[1:])
