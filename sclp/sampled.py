"""Transfers of the filter's charge equations, with OTA input errors and charge injected at the virtual grounds.

Q4 and Q2 are the charges on C4 and C2. Per clock period n, phase 1 then phase 2:

    u1[n] = Q4[n]/C4 + e1a[n]
    (1 + C5/C2) Q2[n] = Q2[n-1] - C7 (vin[n] - vin[n-1]) + C7 (e2a[n] - e2a[n-1]) - C1 (u1[n] - e2a[n]) + q2[n]
    u2[n] = Q2[n]/C2 + e2a[n]
    Q4[n+1] = Q4[n] + C6 vin[n] + C3 u2[n] + (C6 + C3) e1b[n] + q1[n]
    vout[n] = Q2[n]/C2 + e2b[n]

e1a, e2a are the OTA input errors in phase 1 and e1b, e2b in phase 2; q1 and q2 are charges into vg1 in phase 2
and into vg2 in phase 1. vout is read at the end of phase 2.
"""

import numpy as np

from . import capacitors

SOURCES = ("vin", "e1a", "e1b", "e2a", "e2b", "q1", "q2")


def transfers(frequency_hz, counts=capacitors.COUNTS, clock_hz=capacitors.CLOCK_HZ):
    """vout per unit of each source at each frequency (volts per volt, or per coulomb for q1 and q2)."""
    c = {name: value * 1e-12 for name, value in capacitors.capacitances(counts).items()}
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency_hz, dtype=float)) / clock_hz)
    result = {}
    for source in SOURCES:
        unit = {name: np.zeros_like(z) for name in SOURCES}
        unit[source] = np.ones_like(z)
        # unknowns Q4 and Q2: two linear equations per frequency
        a11 = z - 1
        a12 = -c["C3"] / c["C2"] * np.ones_like(z)
        b1 = c["C6"] * unit["vin"] + c["C3"] * unit["e2a"] + (c["C6"] + c["C3"]) * unit["e1b"] + unit["q1"]
        a21 = c["C1"] / c["C4"] * np.ones_like(z)
        a22 = 1 + c["C5"] / c["C2"] - 1 / z
        b2 = (-c["C7"] * unit["vin"] * (1 - 1 / z) + c["C7"] * unit["e2a"] * (1 - 1 / z)
              - c["C1"] * (unit["e1a"] - unit["e2a"]) + unit["q2"])
        determinant = a11 * a22 - a12 * a21
        q2 = (a11 * b2 - a21 * b1) / determinant
        result[source] = q2 / c["C2"] + unit["e2b"]
    return result
