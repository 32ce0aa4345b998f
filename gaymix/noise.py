import math

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def nf_dsb_db(density_a, density_b, source_a, source_b, conversion_gain, kelvin=300.15, port_ohms=25.0):
    """DSB noise figure from the held-state IF densities and the transient conversion gain."""
    inputs = {
        "density_a": density_a,
        "density_b": density_b,
        "source_a": source_a,
        "source_b": source_b,
        "conversion_gain": conversion_gain,
        "kelvin": kelvin,
        "port_ohms": port_ohms,
    }
    for name, value in inputs.items():
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"{name} must be finite and non-negative, got {value}")
    for name in ("conversion_gain", "kelvin", "port_ohms"):
        if inputs[name] == 0:
            raise NoiseError(f"{name} is zero")
    if source_a > density_a or source_b > density_b:
        raise NoiseError(
            f"source share exceeds the density: {source_a:.4g} of {density_a:.4g}, {source_b:.4g} of {density_b:.4g}"
        )

    # Both sidebands of the port noise land on the IF
    added = (density_a + density_b) / 2 - (source_a + source_b) / 2
    dsb_share = 2 * 4 * BOLTZMANN * kelvin * port_ohms * conversion_gain**2
    return 10 * math.log10(1 + added / dsb_share)
