"""The bench antenna: a Thevenin source with a series loop inductance."""

import math

FREQUENCY = 868e6
EFFICIENCY = 0.8
RESISTANCE = 10.0
INDUCTANCE = 73e-9


def available_power(pav_dbm):
    return 1e-3 * 10 ** (pav_dbm / 10)


def source_amplitude(pav_dbm):
    """Peak open-circuit voltage V_A = sqrt(8 eta_A R_A P_av)."""
    return math.sqrt(8 * EFFICIENCY * RESISTANCE * available_power(pav_dbm))


def resonant_capacitance(conductance=0.0, inductance=INDUCTANCE, frequency=FREQUENCY):
    """Shunt capacitance that cancels the loop reactance, for a load G || C behind the series inductor.

    Solves omega L = omega C / (G^2 + omega^2 C^2) for the larger root, which is the one near 1/(omega^2 L).
    """
    omega = 2 * math.pi * frequency
    discriminant = 1 - 4 * (inductance * omega * conductance) ** 2
    if discriminant < 0:
        raise ValueError(f"a load of {conductance:g} S is too lossy to resonate with {inductance:g} H")
    return (1 + math.sqrt(discriminant)) / (2 * inductance * omega**2)
