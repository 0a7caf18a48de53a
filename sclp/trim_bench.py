"""The trim command bench: runs the trim program on the simulated macro and prints the trimmed currents."""

import sys

from . import macro, measure, trim


def mismatch(header):
    return "_mismatch" in header.read_text()


def trimmed(header, netlist, folder):
    """Trims the simulated macro at full rate as the trim program does on a tester: the code, the readings, the
    supply target and every (supply, I_REF) pair read."""
    currents = {}

    def read(code):
        currents[code] = macro.idle_currents(header, netlist, folder / f"code{code}", code)
        return currents[code][0]

    code, readings, target = trim.choose(read)
    ratio = (currents[15][0] - currents[0][0]) / (currents[15][1] - currents[0][1])
    print(f"ratio_idd_iref = {ratio:.4f}")
    # a mismatch sample has a ratio of its own, up to 1.3 % off, and is judged by its trimmed I_REF alone
    if not mismatch(header) and abs(ratio / trim.RATIO - 1) > trim.RATIO_TOLERANCE:
        raise trim.TrimError(f"the macro's supply rises by {ratio:.3f} uA per uA of I_REF, and the program "
                             f"assumes {trim.RATIO}: the ratio must follow the design")
    return code, readings, target, currents


def main():
    try:
        header, netlist, folder = macro.signoff_files()
        code, readings, target, currents = trimmed(header, netlist, folder)
    except (macro.SimulationError, measure.MeasurementError, trim.TrimError) as error:
        sys.exit(f"trim: {error}")
    for step, value in sorted(readings.items()):
        print(f"read code {step}: {value:.4f} uA, I_REF {currents[step][1]:.4f} uA")
    supply, reference = currents[code]
    print(f"code = {code}")
    print(f"target_idd_ua = {target:.4f}")
    print(f"idd_ua = {supply:.4f}")
    print(f"iref_ua = {reference:.4f}")


if __name__ == "__main__":
    main()
