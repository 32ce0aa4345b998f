import math


class PowerError(ValueError):
    pass


def _check(value, ohms):
    if not (math.isfinite(abs(value)) and abs(value) > 0):
        raise PowerError(f"voltage must be finite and non-zero, got {value}")
    if not (math.isfinite(ohms) and ohms > 0):
        raise PowerError(f"resistance must be finite and positive, got {ohms}")


def available_dbm(v_emf_peak, ohms=100.0):
    """Available power of an EMF of peak amplitude v_emf_peak behind ohms."""
    _check(v_emf_peak, ohms)
    return 10 * math.log10(abs(v_emf_peak) ** 2 / (8 * ohms) / 1e-3)


def emf_for_dbm(dbm, ohms=100.0):
    """Peak EMF behind ohms that makes dbm available."""
    if not math.isfinite(dbm):
        raise PowerError(f"power must be finite, got {dbm}")
    _check(1.0, ohms)
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def delivered_dbm(v_peak, ohms):
    """Power into a resistor of ohms from the peak voltage (or phasor) across it."""
    _check(v_peak, ohms)
    return 10 * math.log10(abs(v_peak) ** 2 / (2 * ohms) / 1e-3)
