import math
from dataclasses import dataclass, field


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    gain: float
    tried: dict = field(default_factory=dict)  # code -> gain in dB, every code evaluated


def walk_code(gain_of, target, start=3, low=0, high=7):
    """Code whose gain, rising with code, is nearest target (ties to the lower code), walking from start toward it."""
    if not math.isfinite(target):
        raise TrimError(f"target must be finite, got {target}")
    if int(low) != low or int(high) != high or low > high:
        raise TrimError(f"bad code range {low}..{high}")
    if int(start) != start or not low <= start <= high:
        raise TrimError(f"start code {start} is not in {low}..{high}")
    tried = {}

    def evaluate(code):
        if code not in tried:
            gain = float(gain_of(code))
            if not math.isfinite(gain):
                raise TrimError(f"code {code} gave a non-finite gain {gain}")
            tried[code] = gain
            ordered = sorted(tried.items())
            for (code_a, gain_a), (code_b, gain_b) in zip(ordered, ordered[1:]):
                if gain_b < gain_a:
                    raise TrimError(
                        f"gain falls with code: {gain_a:.4f} dB at {code_a}, {gain_b:.4f} dB at {code_b}"
                    )
        return tried[code]

    # First code reaching target, or the highest code
    code = int(start)
    if evaluate(code) < target:
        while code < high and evaluate(code) < target:
            code += 1
    else:
        while code > low and evaluate(code - 1) >= target:
            code -= 1

    # Nearer of it and the code below, ties to the lower
    if code > low and abs(evaluate(code - 1) - target) <= abs(evaluate(code) - target):
        code -= 1
    return TrimResult(code, evaluate(code), tried)
