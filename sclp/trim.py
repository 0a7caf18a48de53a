"""Production trim of the bias reference from the macro's supply current alone.

I_REF is BASE_STEPS + code trim steps, and the supply current rises by RATIO times I_REF. The program reads supply
current at codes 0 and 15, solves for the step, predicts the code that gives 1 uA, then reads the prediction and
its neighbours and keeps the one whose supply current lies nearest the target. Readings that the design cannot
give are refused rather than trimmed to.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

CODES = range(16)
TARGET_UA = 1.0
# Supply current per uA of I_REF, from the design's currents at the trim conditions (27 C, 1.2 V). The unit
# counts give 6.25: each ota mirrors its bias diode into a 0.5 uA tail, a 2.5 uA second stage and a 0.125 uA
# cascode bias, and each trim mirror's dump cascode gives one unit back per step. The schematic gives less: the
# rise in supply current from code 0 to 15 over the rise in I_REF, read by the trim bench, is 6.217 (tt), 6.213
# (ss) and 6.189 (ff). RATIO is the mean of the three, and the trim bench fails when the design's own figure (no
# mismatch) strays from it by more than RATIO_TOLERANCE.
RATIO = 6.21
RATIO_TOLERANCE = 0.01
# The 27 base units are worth 27.8 steps, not 27: the cascode's source falls by 17 mV from code 0 to 15, and
# the base units lose 0.9 % with it (bias_trim on the schematic, 27 C, at tt, ss and ff alike within 0.2).
BASE_STEPS = 27.8

# The macro's supply rises by 2.3 (ss) to 2.9 uA (ff) from code 0 to 15. A rise outside half to twice the nominal
# is a wrong unit, a wrong range or a garbled reading.
RISE_WINDOW_UA = tuple(RATIO * 15 * factor / (BASE_STEPS + 8) for factor in (0.5, 2.0))
# SCPI instruments report an overload as 9.9E+37
OVERLOAD = 9.9e37


class TrimError(Exception):
    pass


def reference(code, step_ua):
    return step_ua * (BASE_STEPS + code)


def check_reading(code, value):
    if not math.isfinite(value):
        raise TrimError(f"supply reading at code {code} is {value}, not a finite number")
    if abs(value) >= OVERLOAD:
        raise TrimError(f"supply reading at code {code} is {value:.4g}, the instrument's overload value")
    if not value > 0:
        raise TrimError(f"supply reading at code {code} is {value}")
    return value


def predict(supply_code0, supply_code15, ratio=RATIO, target_ua=TARGET_UA):
    """Trim step, predicted code and supply target from the readings at codes 0 and 15."""
    rise = supply_code15 - supply_code0
    if not rise > 0:
        raise TrimError(f"supply current does not rise from code 0 ({supply_code0:.4g} uA) "
                        f"to code 15 ({supply_code15:.4g} uA)")
    low, high = (ratio / RATIO * bound for bound in RISE_WINDOW_UA)
    if not low <= rise <= high:
        raise TrimError(f"supply current rises by {rise:.4g} uA from code 0 to code 15, outside the design's "
                        f"{low:.3g} to {high:.3g} uA: check the unit (uA) and the readings")
    step = rise / (15 * ratio)
    exact = target_ua / step - BASE_STEPS
    code = round(exact)
    if code not in CODES:
        raise TrimError(f"the readings predict code {exact:.1f}, outside 0 to 15: "
                        f"the reference cannot be trimmed to {target_ua} uA")
    target = supply_code0 + ratio * (target_ua - reference(0, step))
    return step, code, target


def choose(read, ratio=RATIO, target_ua=TARGET_UA):
    """Picks a code; read(code) returns the supply current in uA. Returns the code and every reading taken."""
    readings = {}

    def reading(code):
        if code not in readings:
            readings[code] = check_reading(code, float(read(code)))
        return readings[code]

    _, predicted, target = predict(reading(0), reading(15), ratio, target_ua)
    candidates = [code for code in (predicted - 1, predicted, predicted + 1) if code in CODES]
    best = min(candidates, key=lambda code: (abs(reading(code) - target), code))
    return best, readings, target


def read_table(path):
    """Tester readings as a CSV with the columns code and idd_ua."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    table = {}
    lines = {}
    with path.open(newline="") as handle:
        rows = csv.DictReader(handle)
        if not rows.fieldnames or not {"code", "idd_ua"} <= set(rows.fieldnames):
            raise TrimError(f"{path} needs the columns code and idd_ua")
        for number, row in enumerate(rows, start=2):
            try:
                code, value = int(row["code"]), float(row["idd_ua"])
            except (TypeError, ValueError):
                raise TrimError(f"{path} line {number}: cannot read {row}") from None
            if code not in CODES:
                raise TrimError(f"{path} line {number}: code {code} is not 0 to 15")
            if code in table:
                raise TrimError(f"{path} line {number}: code {code} was already read on line {lines[code]}")
            try:
                table[code] = check_reading(code, value)
            except TrimError as error:
                raise TrimError(f"{path} line {number}: {error}") from None
            lines[code] = number
    return table


def main():
    parser = argparse.ArgumentParser(description="Pick the trim code from tester readings of supply current.")
    parser.add_argument("readings", help="CSV with columns code and idd_ua")
    args = parser.parse_args()
    try:
        table = read_table(args.readings)

        def read(code):
            if code not in table:
                raise TrimError(f"{args.readings} has no reading at code {code}")
            return table[code]

        code, readings, target = choose(read)
    except TrimError as error:
        sys.exit(f"trim: {error}")
    print(f"code = {code}")
    print(f"idd_ua = {readings[code]:.4f}")
    print(f"target_idd_ua = {target:.4f}")


if __name__ == "__main__":
    main()
