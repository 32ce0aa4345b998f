import math


class CompressionError(ValueError):
    pass


def _numbers(name, values):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise CompressionError(f"{name} are not numbers: {values!r}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise CompressionError(f"{name} hold a value that is not finite: {numbers}")
    return numbers


def compression_point_dbm(levels_dbm, gains_db, drop_db=1.0):
    """Input level at which the gain falls drop_db below the gain at the lowest level, interpolated in dB."""
    levels, gains = _numbers("levels", levels_dbm), _numbers("gains", gains_db)
    (drop_db,) = _numbers("drop", [drop_db])
    if not drop_db > 0:
        raise CompressionError(f"drop of {drop_db:g} dB, must be positive")
    if len(levels) != len(gains):
        raise CompressionError(f"{len(levels)} levels and {len(gains)} gains")
    if len(levels) < 2:
        raise CompressionError(f"{len(levels)} sweep points, need at least 2")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise CompressionError(f"levels do not rise strictly: {levels}")

    # First pair of points that straddles the target
    target = gains[0] - drop_db
    for i in range(1, len(levels)):
        if gains[i] <= target:
            fraction = (gains[i - 1] - target) / (gains[i - 1] - gains[i])
            return levels[i - 1] + fraction * (levels[i] - levels[i - 1])
    raise CompressionError(f"the gain never falls {drop_db:g} dB below {gains[0]:g} dB; least is {min(gains):g} dB")


def intercept_dbm(input_dbm, fundamental_db, im3_db):
    """Input third-order intercept from one two-tone run, with both output tones in dB of amplitude."""
    input_dbm, fundamental_db, im3_db = _numbers("two-tone figures", [input_dbm, fundamental_db, im3_db])
    if not im3_db < fundamental_db:
        raise CompressionError(f"IM3 at {im3_db:g} dB is not below the fundamental at {fundamental_db:g} dB")
    return input_dbm + (fundamental_db - im3_db) / 2
