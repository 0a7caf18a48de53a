"""Production trim of the bias reference from the macro's supply current alone.

I_REF follows (27 + code)/35 of its code-8 value, and the supply current rises by RATIO times I_REF. The program
reads supply current at codes 0 and 15, solves for the code-8 current, predicts the code that gives 1 uA, then reads
the prediction and its neighbours and keeps the one whose supply current lies nearest the target.
"""

import argparse
import csv
import sys
from pathlib import Path

CODES = range(16)
TARGET_UA = 1.0
# supply current per unit of I_REF: each ota draws its 1 uA bias diode, 0.5 uA tail,
# 2.5 uA second stage and 0.25 uA cascode bias
RATIO = 2 * (1.0 + 0.5 + 2.5 + 0.25)


class TrimError(Exception):
    pass


def reference(code, code8_ua):
    return code8_ua * (27 + code) / 35


def predict(supply_code0, supply_code15, ratio=RATIO, target_ua=TARGET_UA):
    """Code-8 reference, predicted code and supply target from the readings at codes 0 and 15."""
    step = supply_code15 - supply_code0
    if not step > 0:
        raise TrimError(f"supply current does not rise from code 0 ({supply_code0:.4g} uA) "
                        f"to code 15 ({supply_code15:.4g} uA)")
    code8 = step * 35 / (15 * ratio)
    code = min(max(round(35 * target_ua / code8 - 27), 0), 15)
    target = supply_code0 + ratio * (target_ua - reference(0, code8))
    return code8, code, target


def choose(read, ratio=RATIO, target_ua=TARGET_UA):
    """Picks a code; read(code) returns the supply current in uA. Returns the code and every reading taken."""
    readings = {}

    def reading(code):
        if code not in readings:
            value = float(read(code))
            if not value > 0:
                raise TrimError(f"supply reading at code {code} is {value}")
            readings[code] = value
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
            table[code] = value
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
