"""Two-phase charge equations of the biquad over a capacitance matrix of sc_core in each phase, with ideal OTAs."""

import numpy as np

from . import capacitors

# nets of sc_core that move with the signal; agnd, the supplies and the clock lines are fixed
NETS = ("vin", "u1", "u2", "vg1", "vg2", "top1", "top3", "top5", "top6", "top7", "bot15", "bot36")

# nets joined by closed gates in each phase
ISLANDS = {
    1: (("vin", "top6", "top7"), ("u2", "top3", "top5"), ("u1", "top1"), ("agnd", "bot36"), ("vg2", "bot15"),
        ("vg1",)),
    2: (("vin",), ("top7",), ("agnd", "top6", "top3", "top1", "top5", "bot15"), ("vg1", "bot36"), ("vg2",),
        ("u1",), ("u2",)),
}

STOPBAND_HZ = (12e3, 14e3, 16e3, 19e3)


class ChargeError(Exception):
    pass


def ideal_matrix(counts=capacitors.COUNTS, unit_pf=capacitors.UNIT_PF):
    """Maxwell matrix in farads of the counts table alone; a plate on agnd adds to the diagonal only."""
    index = {net: position for position, net in enumerate(NETS)}
    matrix = np.zeros((len(NETS), len(NETS)))
    for name, count in counts.items():
        value = count * unit_pf * 1e-12
        plates = [index.get(net) for net in capacitors.PLATES[name]]
        for a in plates:
            if a is None:
                continue
            matrix[a, a] += value
            for b in plates:
                if b is not None and b != a:
                    matrix[a, b] -= value
    return matrix


def _island_kind(island):
    if "vin" in island:
        return "input"
    if "agnd" in island:
        return "ground"
    if "vg1" in island or "vg2" in island:
        return "virtual"
    if "u1" in island or "u2" in island:
        return "output"
    return "floating"


def _phase_maps(phase):
    """Voltages of NETS as A x + b vin, where x are the island voltages that the phase leaves free."""
    islands = ISLANDS[phase]
    named = [net for island in islands for net in island]
    missing = sorted(set(NETS) - set(named))
    if missing or len(named) != len(set(named)):
        raise ChargeError(f"phase {phase} islands do not cover each net once (missing {missing})")
    free = [island for island in islands if _island_kind(island) in ("output", "floating")]
    conserved = [island for island in islands if _island_kind(island) in ("virtual", "floating")]
    index = {net: position for position, net in enumerate(NETS)}
    a = np.zeros((len(NETS), len(free)))
    b = np.zeros(len(NETS))
    for column, island in enumerate(free):
        for net in island:
            a[index[net], column] = 1.0
    for island in islands:
        if _island_kind(island) == "input":
            for net in island:
                b[index[net]] = 1.0
    sums = np.zeros((len(conserved), len(NETS)))
    for row, island in enumerate(conserved):
        for net in island:
            if net in index:
                sums[row, index[net]] = 1.0
    return a, b, sums


def check_matrix(matrix):
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (len(NETS), len(NETS)):
        raise ChargeError(f"capacitance matrix is {matrix.shape}, not {len(NETS)} by {len(NETS)}")
    if not np.all(np.isfinite(matrix)):
        raise ChargeError("capacitance matrix holds values that are not finite")
    if np.any(np.diag(matrix) < 0):
        raise ChargeError("capacitance matrix has a negative diagonal")
    return matrix


def response(frequency_hz, matrix1, matrix2, clock_hz=capacitors.CLOCK_HZ):
    """Output at the end of phase 2 over vin at the end of phase 1, in the sinusoidal steady state.

    Charge is conserved on every island that neither a source nor an OTA output drives, from the end of one
    phase to the end of the next. The virtual grounds sit at agnd, as with ideal OTAs.
    """
    matrix1, matrix2 = check_matrix(matrix1), check_matrix(matrix2)
    a1, b1, s1 = _phase_maps(1)
    a2, b2, s2 = _phase_maps(2)
    out = NETS.index("u2")
    result = []
    for frequency in np.atleast_1d(np.asarray(frequency_hz, dtype=float)):
        z = np.exp(2j * np.pi * frequency / clock_hz)
        half = np.exp(1j * np.pi * frequency / clock_hz)
        n1, n2 = a1.shape[1], a2.shape[1]
        system = np.zeros((n1 + n2, n1 + n2), dtype=complex)
        drive = np.zeros(n1 + n2, dtype=complex)

        # phase 1 of period n takes the charge of phase 2 of period n - 1
        system[:n1, :n1] = s1 @ matrix1 @ a1
        system[:n1, n1:] = -s1 @ matrix2 @ a2 / z
        drive[:n1] = -(s1 @ matrix1 @ b1) + s1 @ matrix2 @ b2 * half / z

        # phase 2 takes the charge of phase 1 of the same period
        system[n1:, n1:] = s2 @ matrix2 @ a2
        system[n1:, :n1] = -s2 @ matrix1 @ a1
        drive[n1:] = -(s2 @ matrix2 @ b2) * half + s2 @ matrix1 @ b1

        if system.shape[0] != system.shape[1] or abs(np.linalg.det(system)) == 0:
            raise ChargeError("charge equations have no single solution")
        solution = np.linalg.solve(system, drive)
        voltages = a2 @ solution[n1:] + b2 * half
        result.append(voltages[out])
    result = np.array(result)
    return result if np.ndim(frequency_hz) else result[0]


def figures(matrix1, matrix2):
    """1 kHz gain and least attenuation of the matrices, each beside the counts' own."""
    def summary(first, second):
        gain = 20 * np.log10(abs(response(1e3, first, second)))
        stop = 20 * np.log10(np.abs(response(STOPBAND_HZ, first, second)))
        return gain, float(np.min(gain - stop))

    ideal = ideal_matrix()
    gain, least = summary(matrix1, matrix2)
    ideal_gain, ideal_least = summary(ideal, ideal)
    return {"gain_1k_db": gain, "least_atten_db": least, "ideal_gain_1k_db": ideal_gain,
            "ideal_least_atten_db": ideal_least, "gain_shift_db": gain - ideal_gain,
            "atten_shift_db": least - ideal_least}
