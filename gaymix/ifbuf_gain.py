import math
import os
import sys
from pathlib import Path

import numpy as np

from gaymix.tone import IF_HZ
from gaymix.waveform import WaveformError, read_table

TABLE = "ifbuf_gain.txt"


class GainError(ValueError):
    pass


def gain_db(path, frequency=IF_HZ):
    """Output over the source's EMF in dB at one frequency of the deck's .ac table."""
    table = read_table(path, ["v(out)", "v(source)"], complex_columns=True)
    rows = np.flatnonzero(np.isclose(table["frequency"], frequency, rtol=1e-9, atol=0))
    if len(rows) != 1:
        raise GainError(f"{path}: no point at {frequency:g} Hz")
    output, source = table["v(out)"][rows[0]], table["v(source)"][rows[0]]
    if not abs(source) > 0 or not abs(output) > 0:
        raise GainError(f"{path}: no signal at {frequency:g} Hz")
    return 20 * math.log10(abs(output / source))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set: the deck's run folder is unknown")
    try:
        gain = gain_db(Path(os.environ["SIGNOFF_DIR"]) / TABLE)
    except (WaveformError, GainError) as error:
        sys.exit(str(error))
    print(f"gain_db = {gain:.6g}")


if __name__ == "__main__":
    main()
